/* mesoring_drives_slow_1p08V_125C: written by mesoring characterise (mesoring/characterise/writer.py) from ngspice runs
   on the netlists that signoff extract writes; regenerate it, do not edit it. */
library (mesoring_drives_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_8x8_600ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
  }
  power_lut_template (energy_8x8_600ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
  }
  lu_table_template (delay_8x8_1200ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
  }
  power_lut_template (energy_8x8_1200ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
  }
  lu_table_template (delay_8x8_2400ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
  }
  power_lut_template (energy_8x8_2400ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
  }
  lu_table_template (delay_8x8_4800ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
  }
  power_lut_template (energy_8x8_4800ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
  }
  cell (inv_x2) {
    area : 12.096;
    cell_leakage_power : 606.774;
    leakage_power () {
      value : 263.572;
      when : "!A";
    }
    leakage_power () {
      value : 949.976;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0149777, 0.0186139, 0.0342189, 0.0536975, 0.092653, 0.170344, 0.325582, 0.636102, 1.3088", \
            "0.0166416, 0.0203669, 0.0362615, 0.0558872, 0.0947714, 0.172324, 0.327643, 0.638119, 1.31087", \
            "0.0209917, 0.0246319, 0.0406705, 0.0604958, 0.0995558, 0.177153, 0.331944, 0.641938, 1.31528", \
            "0.0299352, 0.0340795, 0.0499301, 0.0698531, 0.109106, 0.186951, 0.342068, 0.651794, 1.32414", \
            "0.0443675, 0.0517598, 0.0748647, 0.0952436, 0.134538, 0.212615, 0.368081, 0.678323, 1.34931", \
            "0.0565649, 0.0672246, 0.100723, 0.128818, 0.169748, 0.247824, 0.403425, 0.713955, 1.38577", \
            "0.0719632, 0.0873078, 0.13679, 0.178751, 0.23685, 0.318936, 0.474522, 0.785227, 1.45763", \
            "0.0899219, 0.111564, 0.18354, 0.246481, 0.334519, 0.453022, 0.617507, 0.928129, 1.60077", \
            "0.108781, 0.138641, 0.240417, 0.332457, 0.46488, 0.645677, 0.885075, 1.21431, 1.88673", \
            "0.124373, 0.16469, 0.305237, 0.435725, 0.628996, 0.901223, 1.26778, 1.74919, 2.45971" \
          );
        }
        rise_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0109588, 0.0155828, 0.0372038, 0.0649897, 0.120591, 0.23179, 0.453972, 0.898529, 1.86197", \
            "0.0109868, 0.0156068, 0.0371985, 0.0649885, 0.1206, 0.231775, 0.454127, 0.898595, 1.86184", \
            "0.0109954, 0.0156139, 0.0372127, 0.0649905, 0.120587, 0.231779, 0.454131, 0.89893, 1.86226", \
            "0.0150087, 0.0180891, 0.0372178, 0.0649881, 0.120584, 0.231786, 0.454133, 0.898933, 1.86256", \
            "0.0278707, 0.0319381, 0.046057, 0.0681348, 0.120604, 0.231776, 0.454149, 0.898909, 1.86256", \
            "0.0414174, 0.0473317, 0.0658816, 0.0832901, 0.126805, 0.231781, 0.454141, 0.898949, 1.86262", \
            "0.0628914, 0.0719394, 0.0996119, 0.122816, 0.158027, 0.244297, 0.45416, 0.898892, 1.86251", \
            "0.0966439, 0.110175, 0.153016, 0.188251, 0.236785, 0.307735, 0.479364, 0.898997, 1.86257", \
            "0.151296, 0.170829, 0.235072, 0.29007, 0.365006, 0.464577, 0.607096, 0.949327, 1.86247", \
            "0.244599, 0.271427, 0.363556, 0.446404, 0.563175, 0.718078, 0.920174, 1.20566, 1.95347" \
          );
        }
        cell_fall (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0136344, 0.0166744, 0.0298495, 0.046353, 0.0794415, 0.145457, 0.277385, 0.541229, 1.11289", \
            "0.0154072, 0.0185709, 0.0320107, 0.0486383, 0.0816288, 0.147485, 0.279467, 0.543327, 1.115", \
            "0.019844, 0.0229901, 0.0366373, 0.0534447, 0.0865893, 0.152471, 0.283884, 0.547145, 1.1194", \
            "0.0286842, 0.0325491, 0.0462173, 0.0631424, 0.0964607, 0.162562, 0.294274, 0.557233, 1.12852", \
            "0.0435485, 0.0502931, 0.0713305, 0.0893085, 0.122685, 0.188961, 0.320992, 0.584483, 1.15423", \
            "0.0569108, 0.0666496, 0.097211, 0.122818, 0.158945, 0.225178, 0.357296, 0.621036, 1.19163", \
            "0.0750061, 0.0891815, 0.134578, 0.172926, 0.225861, 0.2984, 0.430343, 0.694166, 1.2653", \
            "0.0985206, 0.118834, 0.185673, 0.243512, 0.324051, 0.432101, 0.57754, 0.840873, 1.41209", \
            "0.128407, 0.156866, 0.252768, 0.338463, 0.460447, 0.625915, 0.84427, 1.13552, 1.70559", \
            "0.165807, 0.204778, 0.339025, 0.462352, 0.642688, 0.89379, 1.22951, 1.66862, 2.29513" \
          );
        }
        fall_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00874409, 0.012422, 0.029618, 0.0517903, 0.096098, 0.184703, 0.361993, 0.716504, 1.48429", \
            "0.00874155, 0.0124025, 0.0296306, 0.0517919, 0.0960984, 0.184703, 0.361942, 0.716441, 1.48457", \
            "0.00874043, 0.0124248, 0.0296421, 0.0517912, 0.0961005, 0.184709, 0.361946, 0.716466, 1.48449", \
            "0.0128877, 0.0151202, 0.0297437, 0.0517689, 0.0961072, 0.184723, 0.361934, 0.716432, 1.4846", \
            "0.0247334, 0.0281366, 0.0392427, 0.0556597, 0.0962823, 0.18473, 0.361978, 0.716516, 1.48453", \
            "0.0377486, 0.0427677, 0.0582059, 0.0716699, 0.103832, 0.18501, 0.361996, 0.716518, 1.48455", \
            "0.0588617, 0.0667205, 0.0902155, 0.109431, 0.136858, 0.200401, 0.362548, 0.716539, 1.48462", \
            "0.0925842, 0.104825, 0.142014, 0.171819, 0.212041, 0.267632, 0.393443, 0.717439, 1.48458", \
            "0.147411, 0.165696, 0.223461, 0.271123, 0.334514, 0.41719, 0.528948, 0.779351, 1.48534", \
            "0.240599, 0.266576, 0.352634, 0.427029, 0.528581, 0.659773, 0.827523, 1.05158, 1.60013" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00611541, 0.00622343, 0.00634865, 0.00637103, 0.00638813, 0.00639988, 0.00638682, 0.00642575, 0.00645355", \
            "0.0058775, 0.00601523, 0.00623362, 0.00627824, 0.00636414, 0.00638583, 0.00639, 0.00639227, 0.0063801", \
            "0.00569318, 0.00581627, 0.00608531, 0.00620079, 0.00627254, 0.00623568, 0.00638565, 0.00638793, 0.00638764", \
            "0.00557966, 0.00565821, 0.00590145, 0.00605699, 0.0061875, 0.00623942, 0.00622144, 0.00638032, 0.00640487", \
            "0.0055794, 0.00560505, 0.00572789, 0.00585611, 0.00601372, 0.00614945, 0.00621269, 0.00612965, 0.00559044", \
            "0.00570342, 0.00569392, 0.00571931, 0.00578154, 0.00590189, 0.00604832, 0.00615962, 0.00618241, 0.00587433", \
            "0.00607176, 0.00601328, 0.00590044, 0.00586838, 0.00588333, 0.0059669, 0.00608262, 0.00615294, 0.00607597", \
            "0.00697447, 0.00684273, 0.00651941, 0.0063341, 0.00617582, 0.00608324, 0.00608308, 0.00613396, 0.00611855", \
            "0.00902185, 0.00878113, 0.0081184, 0.00767789, 0.00721418, 0.00679533, 0.00647819, 0.00630875, 0.00622314", \
            "0.0134327, 0.0130523, 0.0118859, 0.0110156, 0.0100132, 0.00898199, 0.00803305, 0.00727177, 0.00673688" \
          );
        }
        fall_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "-0.000908962, -0.000814422, -0.000708355, -0.000686, -0.000651522, -0.000644178, -0.000628718, -0.000651956, -0.000668431", \
            "-0.00113469, -0.000998075, -0.000798671, -0.000730736, -0.00069941, -0.000675407, -0.000642078, -0.000635172, -0.000623354", \
            "-0.00134462, -0.00121618, -0.000936455, -0.000823954, -0.000749283, -0.000688731, -0.000681917, -0.000649779, -0.000633337", \
            "-0.00148955, -0.00139505, -0.00111911, -0.000962263, -0.000840518, -0.000749035, -0.000710591, -0.000681905, -0.000675345", \
            "-0.00151408, -0.00147885, -0.00131929, -0.00116764, -0.000999397, -0.000861466, -0.000770064, -0.000713618, -0.000695627", \
            "-0.00138471, -0.00139095, -0.00134782, -0.00125974, -0.00111614, -0.000959434, -0.000833893, -0.000752258, -0.000702594", \
            "-0.000998851, -0.00105467, -0.00116254, -0.00118557, -0.00114608, -0.00103832, -0.000908635, -0.000803117, -0.000731848", \
            "-6.10616e-05, -0.000185344, -0.000503804, -0.000691084, -0.000847755, -0.000921046, -0.000897122, -0.000824485, -0.000751567", \
            "0.0020325, 0.00181427, 0.0011848, 0.000744784, 0.000268078, -0.000166149, -0.000472981, -0.000622159, -0.000666297", \
            "0.00649246, 0.00615685, 0.00509459, 0.00426362, 0.00326245, 0.00219613, 0.00120181, 0.000421517, -9.99581e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00619286;
      rise_capacitance : 0.00619243;
      fall_capacitance : 0.00619329;
      max_transition : 2.5074;
      rise_capacitance_range (0.00612144, 0.0062347);
      fall_capacitance_range (0.00612708, 0.00625374);
    }
  }
  cell (inv_x8) {
    area : 26.6112;
    cell_leakage_power : 2427.09;
    leakage_power () {
      value : 1054.29;
      when : "!A";
    }
    leakage_power () {
      value : 3799.9;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0137527, 0.0183784, 0.0339915, 0.0535514, 0.0924239, 0.170131, 0.325368, 0.635881, 1.30862", \
            "0.0154013, 0.0201259, 0.0360334, 0.0556587, 0.0945428, 0.172049, 0.327411, 0.637884, 1.3106", \
            "0.0198153, 0.0243994, 0.0404418, 0.0602695, 0.0993271, 0.176923, 0.331952, 0.642603, 1.31492", \
            "0.0283934, 0.0338573, 0.0497045, 0.0696273, 0.108881, 0.186725, 0.341841, 0.651912, 1.32412", \
            "0.0416729, 0.0513455, 0.074609, 0.0950256, 0.134317, 0.21239, 0.367854, 0.678095, 1.3492", \
            "0.0527366, 0.0666461, 0.100371, 0.128558, 0.169528, 0.247603, 0.403199, 0.713729, 1.38555", \
            "0.0665502, 0.0864887, 0.136275, 0.178382, 0.236584, 0.318717, 0.474301, 0.785001, 1.45741", \
            "0.0823914, 0.110408, 0.182807, 0.245931, 0.334136, 0.452758, 0.617289, 0.927907, 1.60054", \
            "0.0984917, 0.137064, 0.239382, 0.331673, 0.46432, 0.645284, 0.884807, 1.2141, 1.88651", \
            "0.110654, 0.16253, 0.303778, 0.434613, 0.628178, 0.900642, 1.26739, 1.74892, 2.45949" \
          );
        }
        rise_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00954224, 0.0153457, 0.0369333, 0.0647271, 0.120338, 0.231519, 0.4537, 0.898336, 1.86158", \
            "0.00956907, 0.015332, 0.0369511, 0.0647325, 0.120345, 0.231529, 0.453888, 0.898253, 1.8617", \
            "0.00958573, 0.0153395, 0.036947, 0.0647424, 0.120321, 0.231517, 0.453887, 0.898598, 1.86174", \
            "0.0142416, 0.0178951, 0.0369664, 0.0647413, 0.120318, 0.231531, 0.453881, 0.898669, 1.86234", \
            "0.0264084, 0.0317519, 0.045874, 0.0679143, 0.120341, 0.231512, 0.453895, 0.898654, 1.86231", \
            "0.0393427, 0.0470432, 0.0657121, 0.0831235, 0.126599, 0.231516, 0.45389, 0.898691, 1.86236", \
            "0.059647, 0.0715024, 0.0993793, 0.122653, 0.157885, 0.244075, 0.453909, 0.89863, 1.86225", \
            "0.0918474, 0.109497, 0.152616, 0.187985, 0.23662, 0.307595, 0.479156, 0.89874, 1.86231", \
            "0.144589, 0.169802, 0.234459, 0.289634, 0.364733, 0.464394, 0.60695, 0.949119, 1.8622", \
            "0.235695, 0.26997, 0.362659, 0.445723, 0.562714, 0.717807, 0.919999, 1.20552, 1.95326" \
          );
        }
        cell_fall (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0125984, 0.0164749, 0.029655, 0.0461583, 0.0792452, 0.145261, 0.27719, 0.541033, 1.1127", \
            "0.0143569, 0.0183653, 0.0318161, 0.0484447, 0.0814332, 0.147289, 0.279271, 0.543131, 1.1148", \
            "0.0188454, 0.0227906, 0.0364431, 0.0532498, 0.0863939, 0.152276, 0.283689, 0.54695, 1.11921", \
            "0.0272751, 0.0323268, 0.0460265, 0.0629502, 0.0962683, 0.162368, 0.294079, 0.557038, 1.12832", \
            "0.0411096, 0.0499216, 0.0710994, 0.089122, 0.122495, 0.188768, 0.320798, 0.584289, 1.15404", \
            "0.05341, 0.0661261, 0.0968919, 0.122585, 0.158757, 0.224988, 0.357104, 0.620843, 1.19143", \
            "0.0699826, 0.0884176, 0.134115, 0.172582, 0.225623, 0.298214, 0.430154, 0.693974, 1.26511", \
            "0.0913983, 0.117749, 0.184992, 0.243014, 0.323704, 0.431864, 0.577354, 0.840683, 1.41189", \
            "0.118563, 0.15534, 0.251797, 0.337728, 0.459926, 0.625559, 0.844026, 1.13533, 1.7054", \
            "0.152539, 0.202701, 0.337639, 0.461297, 0.641933, 0.893261, 1.22916, 1.66838, 2.29495" \
          );
        }
        fall_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00762582, 0.0122202, 0.029423, 0.051584, 0.0958954, 0.184492, 0.361787, 0.716298, 1.48409", \
            "0.00761203, 0.0121982, 0.0294319, 0.0515868, 0.0958958, 0.184503, 0.361742, 0.71624, 1.48436", \
            "0.00766184, 0.0122013, 0.0294334, 0.0515884, 0.0958911, 0.184499, 0.361735, 0.716264, 1.48428", \
            "0.0123575, 0.0150069, 0.0295401, 0.0515699, 0.0959025, 0.184521, 0.361734, 0.716232, 1.4844", \
            "0.0235067, 0.0279592, 0.0391311, 0.0554976, 0.0960837, 0.184528, 0.361769, 0.71631, 1.48433", \
            "0.0359411, 0.0425406, 0.0580797, 0.0715675, 0.103686, 0.18481, 0.361794, 0.716311, 1.48435", \
            "0.0560334, 0.0663592, 0.0900227, 0.109288, 0.136754, 0.20024, 0.362349, 0.716333, 1.48441", \
            "0.0882548, 0.104226, 0.141699, 0.171606, 0.211912, 0.26753, 0.393286, 0.717245, 1.48438", \
            "0.141077, 0.164779, 0.222926, 0.270781, 0.334291, 0.417047, 0.52885, 0.779199, 1.48514", \
            "0.231723, 0.265237, 0.351854, 0.426445, 0.528216, 0.659535, 0.827382, 1.05149, 1.59998" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0238123, 0.0244485, 0.024961, 0.0251109, 0.0251212, 0.0252142, 0.0249727, 0.0251047, 0.0250668", \
            "0.022859, 0.0236168, 0.0245011, 0.0246799, 0.0250239, 0.0251299, 0.0251075, 0.0250831, 0.02511", \
            "0.022181, 0.0228264, 0.0239098, 0.024372, 0.0246588, 0.024512, 0.025103, 0.0250722, 0.0250235", \
            "0.0218051, 0.022205, 0.0231787, 0.0238, 0.0243206, 0.024527, 0.0244527, 0.025072, 0.0250989", \
            "0.021877, 0.0220053, 0.0224927, 0.0230028, 0.02363, 0.0241701, 0.0244209, 0.0240888, 0.0250769", \
            "0.0224318, 0.022369, 0.0224642, 0.0227096, 0.0231877, 0.0237688, 0.0242119, 0.0243041, 0.0230675", \
            "0.0239756, 0.0236569, 0.0231957, 0.023063, 0.0231184, 0.0234479, 0.023905, 0.0241841, 0.0238762", \
            "0.0276941, 0.0269894, 0.02568, 0.0249329, 0.0242942, 0.0239184, 0.0239144, 0.0241168, 0.0240465", \
            "0.0360339, 0.0347664, 0.0320889, 0.030316, 0.0284536, 0.0267722, 0.0255013, 0.0248138, 0.0244627", \
            "0.0538577, 0.0518807, 0.0471789, 0.0436808, 0.0396584, 0.0355253, 0.031724, 0.0286702, 0.0265263" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "-0.00383896, -0.00327854, -0.00284702, -0.00275721, -0.00262095, -0.00259196, -0.00253017, -0.00262313, -0.00268906", \
            "-0.00478121, -0.00401605, -0.00320776, -0.00293519, -0.00281047, -0.00271475, -0.00258327, -0.00255592, -0.00250871", \
            "-0.00557095, -0.00488495, -0.0037579, -0.00330711, -0.00300884, -0.00276879, -0.00274067, -0.00261365, -0.00254843", \
            "-0.00607118, -0.00559124, -0.00448535, -0.00385793, -0.00337176, -0.00300829, -0.00285458, -0.00274055, -0.0027125", \
            "-0.00607466, -0.00591191, -0.00527809, -0.00467386, -0.00400361, -0.00345451, -0.00309093, -0.0028664, -0.00279421", \
            "-0.00550766, -0.00555096, -0.00538538, -0.00503658, -0.0044663, -0.00384326, -0.00334429, -0.00301987, -0.00282195", \
            "-0.00389146, -0.00419491, -0.00463656, -0.00473345, -0.00458016, -0.00415415, -0.00363991, -0.00322124, -0.00293813", \
            "-4.2922e-05, -0.000703111, -0.0019924, -0.00274811, -0.00338051, -0.00367909, -0.00358891, -0.00330323, -0.00301508", \
            "0.00845928, 0.00731526, 0.00477458, 0.00300466, 0.00109004, -0.000653079, -0.00188627, -0.00248892, -0.0026706", \
            "0.0264518, 0.024711, 0.0204317, 0.0170933, 0.0130769, 0.00880301, 0.00481918, 0.00169208, -0.000400206" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0241936;
      rise_capacitance : 0.0241919;
      fall_capacitance : 0.0241954;
      max_transition : 2.5074;
      rise_capacitance_range (0.0239132, 0.0243546);
      fall_capacitance_range (0.0236942, 0.0242886);
    }
  }
  cell (inv_x16) {
    area : 48.384;
    cell_leakage_power : 4854.19;
    leakage_power () {
      value : 2108.58;
      when : "!A";
    }
    leakage_power () {
      value : 7599.8;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0135882, 0.0183863, 0.0339215, 0.0535749, 0.0924361, 0.170185, 0.325382, 0.635872, 1.30861", \
            "0.0152404, 0.0201319, 0.0360435, 0.0556708, 0.0945548, 0.172303, 0.327422, 0.637896, 1.31065", \
            "0.0196609, 0.0244039, 0.0404504, 0.0602797, 0.0993386, 0.176936, 0.332101, 0.642717, 1.31533", \
            "0.0281791, 0.0338613, 0.0497114, 0.0696361, 0.108892, 0.186737, 0.341853, 0.652056, 1.32507", \
            "0.0412882, 0.0513453, 0.0746147, 0.0950324, 0.134326, 0.2124, 0.367865, 0.678107, 1.35043", \
            "0.0521936, 0.06664, 0.100373, 0.128563, 0.169536, 0.247611, 0.40321, 0.71374, 1.38556", \
            "0.0657464, 0.0864723, 0.136272, 0.178384, 0.236589, 0.318725, 0.47431, 0.785012, 1.45742", \
            "0.0812733, 0.110378, 0.182795, 0.245927, 0.334138, 0.452763, 0.617297, 0.927916, 1.60055", \
            "0.0969691, 0.137013, 0.239357, 0.331659, 0.464315, 0.645288, 0.884809, 1.2141, 1.88652", \
            "0.108609, 0.162454, 0.303733, 0.434584, 0.628163, 0.900637, 1.26739, 1.74893, 2.4595" \
          );
        }
        rise_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.00935866, 0.0153341, 0.0369453, 0.0647149, 0.120307, 0.231511, 0.453694, 0.898274, 1.86168", \
            "0.0093442, 0.0153203, 0.0369394, 0.0647318, 0.120333, 0.231518, 0.453893, 0.898327, 1.86159", \
            "0.00936339, 0.0153277, 0.0369353, 0.0647306, 0.120309, 0.231505, 0.453903, 0.898655, 1.86163", \
            "0.0141248, 0.0178814, 0.0369546, 0.0647295, 0.120306, 0.231519, 0.453869, 0.898644, 1.86221", \
            "0.0261931, 0.0317375, 0.0458599, 0.0679001, 0.120329, 0.2315, 0.453884, 0.898643, 1.86223", \
            "0.0389979, 0.0470247, 0.0656981, 0.0831093, 0.126585, 0.231504, 0.453878, 0.898679, 1.86235", \
            "0.0591795, 0.071478, 0.0993615, 0.122639, 0.15787, 0.244061, 0.453897, 0.898618, 1.86224", \
            "0.0911419, 0.109461, 0.152593, 0.187966, 0.236604, 0.30758, 0.479142, 0.898728, 1.8623", \
            "0.14359, 0.169753, 0.234427, 0.289609, 0.364714, 0.46438, 0.606941, 0.949104, 1.86219", \
            "0.234333, 0.269901, 0.362615, 0.445689, 0.562689, 0.717788, 0.919984, 1.20551, 1.95325" \
          );
        }
        cell_fall (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0124645, 0.0164827, 0.0296652, 0.0461689, 0.0792562, 0.145272, 0.277201, 0.541044, 1.11271", \
            "0.0142146, 0.0183713, 0.0318254, 0.0484548, 0.0814439, 0.1473, 0.279282, 0.543142, 1.11481", \
            "0.018712, 0.022795, 0.0364511, 0.0532593, 0.0864042, 0.152287, 0.2837, 0.546961, 1.11922", \
            "0.0270792, 0.0323307, 0.046033, 0.0629584, 0.0962778, 0.162378, 0.29409, 0.557049, 1.12833", \
            "0.0407607, 0.0499208, 0.0711042, 0.0891283, 0.122503, 0.188777, 0.320809, 0.584299, 1.15405", \
            "0.0529122, 0.0661199, 0.0968938, 0.12259, 0.158764, 0.224997, 0.357113, 0.620853, 1.19144", \
            "0.0692266, 0.0884023, 0.134112, 0.172584, 0.225629, 0.298221, 0.430162, 0.693984, 1.26512", \
            "0.0903531, 0.11772, 0.18498, 0.24301, 0.323705, 0.431869, 0.577361, 0.840691, 1.4119", \
            "0.117104, 0.155292, 0.251773, 0.337714, 0.459921, 0.62556, 0.844031, 1.13534, 1.7054", \
            "0.150594, 0.202627, 0.337597, 0.46127, 0.641918, 0.893256, 1.22916, 1.66838, 2.29495" \
          );
        }
        fall_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.00745913, 0.0122109, 0.0294135, 0.0515747, 0.0958861, 0.184482, 0.361777, 0.716288, 1.48408", \
            "0.00746229, 0.0121889, 0.0294225, 0.0515775, 0.0958864, 0.184494, 0.361733, 0.716231, 1.48435", \
            "0.00754175, 0.0121919, 0.0294241, 0.051579, 0.0958818, 0.184489, 0.361726, 0.716255, 1.48428", \
            "0.012256, 0.014995, 0.0295295, 0.0515604, 0.0958932, 0.184512, 0.361725, 0.716223, 1.48439", \
            "0.023321, 0.0279454, 0.0391185, 0.0554861, 0.0960734, 0.184518, 0.36176, 0.716301, 1.48432", \
            "0.0356558, 0.0425231, 0.0580664, 0.0715547, 0.103673, 0.1848, 0.361785, 0.716301, 1.48434", \
            "0.0556094, 0.0663362, 0.0900063, 0.109274, 0.136741, 0.200228, 0.362339, 0.716324, 1.4844", \
            "0.0875997, 0.104194, 0.141678, 0.171589, 0.211897, 0.267518, 0.393274, 0.717235, 1.48436", \
            "0.140116, 0.164734, 0.222897, 0.270759, 0.334273, 0.417032, 0.528837, 0.779187, 1.48513", \
            "0.23043, 0.265172, 0.351813, 0.426414, 0.528193, 0.659517, 0.827367, 1.05148, 1.59997" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0473478, 0.0487139, 0.0496638, 0.0501732, 0.0499583, 0.0502415, 0.0499421, 0.0495074, 0.0490861", \
            "0.0454469, 0.0470449, 0.0488224, 0.0491665, 0.0498718, 0.0501874, 0.0499858, 0.0497989, 0.0496692", \
            "0.0441119, 0.0454594, 0.0476353, 0.0485637, 0.0491394, 0.0488502, 0.0499965, 0.0499284, 0.049885", \
            "0.0433841, 0.0442147, 0.0461694, 0.0474163, 0.0484597, 0.0488779, 0.0487326, 0.0499712, 0.0499819", \
            "0.04355, 0.0438143, 0.0447926, 0.045817, 0.0470754, 0.0481588, 0.0486669, 0.0479939, 0.0499486", \
            "0.0446719, 0.0445411, 0.0447341, 0.0452272, 0.0461863, 0.0473541, 0.0482444, 0.0484247, 0.0459513", \
            "0.0477876, 0.0471174, 0.0461961, 0.0459321, 0.0460456, 0.0467079, 0.0476264, 0.0481846, 0.0475688", \
            "0.0552527, 0.0537833, 0.0511634, 0.0496693, 0.0483939, 0.0476468, 0.0476429, 0.0480392, 0.0479094", \
            "0.0719767, 0.0693387, 0.0639827, 0.0604366, 0.0567129, 0.0533511, 0.0508082, 0.049444, 0.0487526", \
            "0.107676, 0.10357, 0.0941639, 0.0871671, 0.0791213, 0.0708563, 0.0632514, 0.0571568, 0.0528798" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "-0.00756665, -0.00637513, -0.00550708, -0.00532665, -0.0050554, -0.00499757, -0.0048739, -0.00505979, -0.00519161", \
            "-0.00947123, -0.00785587, -0.00623076, -0.00568368, -0.00543331, -0.00524142, -0.00498003, -0.00492543, -0.00483094", \
            "-0.0110351, -0.00959785, -0.00733466, -0.00642973, -0.00583122, -0.00535177, -0.00529331, -0.00504051, -0.00491032", \
            "-0.0120108, -0.0110138, -0.00879405, -0.00753478, -0.00655881, -0.00583122, -0.00552165, -0.0052931, -0.00523421", \
            "-0.0119938, -0.0116569, -0.0103845, -0.00917192, -0.00782702, -0.00672524, -0.00599587, -0.00554555, -0.00539939", \
            "-0.0108393, -0.0109352, -0.0106014, -0.00990055, -0.00875593, -0.00750551, -0.00650437, -0.0058535, -0.00545589", \
            "-0.0075969, -0.00822305, -0.00910523, -0.00929721, -0.00898748, -0.00813118, -0.00709849, -0.00625803, -0.0056895", \
            "0.000136195, -0.00123874, -0.00381746, -0.00532802, -0.006591, -0.00718511, -0.00700046, -0.00642493, -0.0058453", \
            "0.0171787, 0.0147993, 0.0097168, 0.00617683, 0.0023483, -0.00113612, -0.00359934, -0.00480041, -0.00515928", \
            "0.0532087, 0.0495928, 0.0410321, 0.0343545, 0.0263215, 0.0177743, 0.00980841, 0.00355753, -0.00062252" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0479681;
      rise_capacitance : 0.0479646;
      fall_capacitance : 0.0479716;
      max_transition : 2.5074;
      rise_capacitance_range (0.0474119, 0.0482844);
      fall_capacitance_range (0.0457931, 0.0485068);
    }
  }
  cell (buf_x2) {
    area : 16.9344;
    cell_leakage_power : 910.231;
    leakage_power () {
      value : 1081.89;
      when : "!A";
    }
    leakage_power () {
      value : 738.572;
      when : "A";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0613178, 0.0661687, 0.0843514, 0.104828, 0.144421, 0.222471, 0.377985, 0.688726, 1.36163", \
            "0.0634675, 0.0683277, 0.086508, 0.107035, 0.146468, 0.224325, 0.379811, 0.690894, 1.36441", \
            "0.0680603, 0.0729195, 0.0910991, 0.111679, 0.151186, 0.229021, 0.383924, 0.694428, 1.36841", \
            "0.0776011, 0.0824449, 0.100554, 0.121126, 0.160699, 0.238707, 0.39397, 0.704052, 1.37682", \
            "0.10357, 0.108346, 0.12629, 0.14682, 0.186463, 0.264655, 0.420154, 0.730442, 1.40101", \
            "0.136138, 0.141249, 0.159508, 0.179938, 0.219513, 0.297739, 0.453395, 0.764025, 1.43429", \
            "0.184377, 0.190647, 0.21123, 0.232247, 0.271827, 0.349733, 0.505263, 0.816138, 1.48948", \
            "0.250917, 0.259071, 0.284544, 0.307591, 0.347517, 0.425209, 0.580433, 0.890737, 1.56394", \
            "0.338971, 0.34948, 0.382741, 0.41102, 0.454026, 0.531396, 0.685744, 0.995731, 1.66791", \
            "0.454191, 0.46706, 0.510368, 0.547471, 0.59983, 0.680871, 0.834299, 1.14311, 1.81463" \
          );
        }
        rise_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0192143, 0.0233189, 0.0431516, 0.0699781, 0.124962, 0.235812, 0.458109, 0.902662, 1.86598", \
            "0.019226, 0.0233246, 0.0431437, 0.0699771, 0.124966, 0.23591, 0.458063, 0.902699, 1.8659", \
            "0.0192401, 0.0233302, 0.043142, 0.0699704, 0.124964, 0.235921, 0.458219, 0.902605, 1.86616", \
            "0.019258, 0.0233491, 0.0431722, 0.069974, 0.124963, 0.235943, 0.458208, 0.902853, 1.86626", \
            "0.0194825, 0.0235742, 0.0432958, 0.0700421, 0.124982, 0.235952, 0.458234, 0.902926, 1.86622", \
            "0.0229794, 0.0265102, 0.0445533, 0.0704802, 0.125054, 0.235958, 0.458242, 0.902969, 1.86629", \
            "0.0315342, 0.0348004, 0.0506546, 0.0743621, 0.126723, 0.236406, 0.458262, 0.903011, 1.86647", \
            "0.0457434, 0.0494196, 0.0638642, 0.0839615, 0.131984, 0.238915, 0.459438, 0.903189, 1.86651", \
            "0.0675228, 0.071851, 0.0875982, 0.105117, 0.145695, 0.24515, 0.462544, 0.905102, 1.86705", \
            "0.099941, 0.105128, 0.125025, 0.143714, 0.178017, 0.263819, 0.470406, 0.909544, 1.8696" \
          );
        }
        cell_fall (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0690369, 0.0741609, 0.0922517, 0.111023, 0.145574, 0.212316, 0.344609, 0.608518, 1.18109", \
            "0.0710472, 0.0761829, 0.0942854, 0.1131, 0.147487, 0.214012, 0.346332, 0.610399, 1.18265", \
            "0.0754129, 0.0805449, 0.0986599, 0.117528, 0.151984, 0.218485, 0.350221, 0.613685, 1.18684", \
            "0.0846275, 0.0897367, 0.107802, 0.126689, 0.161203, 0.227855, 0.359886, 0.623214, 1.19531", \
            "0.109865, 0.11491, 0.13286, 0.15177, 0.186392, 0.253216, 0.385551, 0.649413, 1.21973", \
            "0.142074, 0.147358, 0.165586, 0.18456, 0.219236, 0.286132, 0.418552, 0.68258, 1.25267", \
            "0.189372, 0.195605, 0.216173, 0.236245, 0.271592, 0.33845, 0.470723, 0.734903, 1.30717", \
            "0.252551, 0.260369, 0.285187, 0.307529, 0.344236, 0.411577, 0.544085, 0.807572, 1.37945", \
            "0.332052, 0.341892, 0.373328, 0.400303, 0.440806, 0.509271, 0.641089, 0.904698, 1.47582", \
            "0.428447, 0.440372, 0.480552, 0.51508, 0.564057, 0.63803, 0.770342, 1.03294, 1.60357" \
          );
        }
        fall_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0209668, 0.0246579, 0.0409701, 0.0619132, 0.104779, 0.192408, 0.369315, 0.723709, 1.49154", \
            "0.0209799, 0.0246518, 0.0409795, 0.0619027, 0.104774, 0.192424, 0.369294, 0.7236, 1.49158", \
            "0.0209884, 0.0246723, 0.0409709, 0.0619145, 0.104773, 0.192424, 0.369339, 0.723584, 1.49165", \
            "0.0210066, 0.0246939, 0.0409937, 0.0619227, 0.104765, 0.192432, 0.369372, 0.723605, 1.49154", \
            "0.0211554, 0.0248771, 0.0411567, 0.0620036, 0.104814, 0.19241, 0.369377, 0.723827, 1.49161", \
            "0.0240981, 0.0273632, 0.0424256, 0.0626663, 0.105003, 0.192486, 0.369383, 0.723774, 1.49186", \
            "0.0324791, 0.0355882, 0.0493571, 0.0680029, 0.108055, 0.193553, 0.369475, 0.723832, 1.49191", \
            "0.0466945, 0.050004, 0.0627827, 0.0790783, 0.115755, 0.19813, 0.371717, 0.724502, 1.4919", \
            "0.0684044, 0.0724622, 0.0858716, 0.100598, 0.132076, 0.207336, 0.376606, 0.727548, 1.49327", \
            "0.101054, 0.106065, 0.122299, 0.137632, 0.165382, 0.230126, 0.388074, 0.733588, 1.49703" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0055336, 0.00563552, 0.00593359, 0.00608611, 0.00620519, 0.00626309, 0.00625532, 0.00662322, 0.00630632", \
            "0.00548962, 0.00559124, 0.00588551, 0.00604312, 0.00615646, 0.00621372, 0.00621427, 0.00668369, 0.00625229", \
            "0.00541838, 0.00551633, 0.00580999, 0.0059731, 0.00608299, 0.00613895, 0.00619049, 0.00659294, 0.00618531", \
            "0.00532187, 0.00541701, 0.00568281, 0.00583976, 0.00596229, 0.00604913, 0.00614398, 0.00631639, 0.00608263", \
            "0.00516723, 0.00523871, 0.00545065, 0.00559843, 0.00574644, 0.00586353, 0.00591593, 0.00590906, 0.00580706", \
            "0.00511759, 0.00516764, 0.00533669, 0.00546805, 0.00561888, 0.00574406, 0.00579258, 0.00582027, 0.00476355", \
            "0.00522085, 0.00524317, 0.00535501, 0.0054625, 0.00560091, 0.00574715, 0.00587311, 0.0059062, 0.00502552", \
            "0.00564496, 0.00562595, 0.00565755, 0.00572368, 0.00583422, 0.00597128, 0.00610544, 0.00621306, 0.00641022", \
            "0.00674999, 0.00665461, 0.00655455, 0.00656171, 0.00662009, 0.00672519, 0.0068574, 0.00698229, 0.00722265", \
            "0.00927544, 0.00905445, 0.00871359, 0.00861772, 0.00858981, 0.00863107, 0.00872635, 0.00884801, 0.00887129" \
          );
        }
        fall_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00929859, 0.00940825, 0.00971341, 0.0098538, 0.00995133, 0.0100093, 0.0100194, 0.0100622, 0.00975117", \
            "0.00924218, 0.00935226, 0.00966122, 0.0098028, 0.00991343, 0.00996279, 0.00998461, 0.00994253, 0.00981176", \
            "0.00916439, 0.00927456, 0.00957892, 0.00973026, 0.00983017, 0.00984991, 0.00992118, 0.0098532, 0.00983769", \
            "0.0090657, 0.00916669, 0.00945361, 0.00960907, 0.00972137, 0.00976684, 0.00977546, 0.00973089, 0.00979598", \
            "0.00892936, 0.00900423, 0.00923967, 0.00939607, 0.00953673, 0.00962729, 0.00965771, 0.0096238, 0.00955914", \
            "0.00889159, 0.00894197, 0.00913032, 0.0092789, 0.00943621, 0.00956434, 0.00965187, 0.00966098, 0.00974363", \
            "0.00900521, 0.00902224, 0.00914165, 0.00926367, 0.00941721, 0.00956514, 0.00967768, 0.00975463, 0.0098359", \
            "0.00944054, 0.00940878, 0.00942776, 0.00950327, 0.00962847, 0.00977672, 0.00990909, 0.0100094, 0.0100069", \
            "0.0105499, 0.0104378, 0.0102994, 0.0103014, 0.0103684, 0.0104878, 0.010623, 0.0107343, 0.0108307", \
            "0.0130591, 0.0128311, 0.0124199, 0.0123015, 0.0122689, 0.0123193, 0.0124247, 0.0125418, 0.0126541" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00339055;
      rise_capacitance : 0.00339033;
      fall_capacitance : 0.00339077;
      max_transition : 2.5074;
      rise_capacitance_range (0.00333527, 0.00341462);
      fall_capacitance_range (0.00333905, 0.00341276);
    }
  }
  cell (clkbuf_x4) {
    area : 21.7728;
    cell_leakage_power : 2011.41;
    leakage_power () {
      value : 2815.45;
      when : "!A";
    }
    leakage_power () {
      value : 1207.37;
      when : "A";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0916948, 0.0978675, 0.115532, 0.13271, 0.162717, 0.218954, 0.32956, 0.549999, 1.02728", \
            "0.0938653, 0.100048, 0.117706, 0.134926, 0.164763, 0.220819, 0.331431, 0.551827, 1.02922", \
            "0.0984623, 0.104647, 0.122319, 0.139579, 0.16949, 0.225515, 0.335554, 0.555221, 1.03349", \
            "0.107939, 0.114122, 0.131788, 0.149048, 0.178993, 0.23515, 0.345469, 0.564957, 1.04209", \
            "0.133819, 0.139994, 0.157597, 0.174816, 0.20476, 0.261004, 0.371618, 0.591914, 1.06754", \
            "0.169955, 0.176078, 0.193612, 0.210798, 0.240732, 0.297016, 0.407708, 0.627953, 1.10389", \
            "0.234232, 0.241305, 0.260749, 0.278643, 0.30862, 0.364655, 0.475208, 0.695673, 1.17225", \
            "0.327619, 0.336517, 0.361073, 0.382487, 0.415146, 0.471667, 0.581401, 0.800975, 1.27794", \
            "0.458854, 0.469637, 0.501085, 0.528556, 0.567726, 0.62766, 0.736971, 0.955328, 1.43056", \
            "0.643009, 0.65539, 0.6944, 0.730129, 0.780729, 0.851133, 0.963211, 1.17961, 1.65296" \
          );
        }
        rise_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0292127, 0.0328257, 0.0461314, 0.0633265, 0.0996279, 0.176006, 0.332425, 0.647464, 1.33031", \
            "0.0292191, 0.0328312, 0.0461359, 0.0633096, 0.0996069, 0.176035, 0.332536, 0.64746, 1.33039", \
            "0.0292265, 0.0328246, 0.0461446, 0.0633145, 0.0996178, 0.176032, 0.332601, 0.647425, 1.33038", \
            "0.0292211, 0.0328382, 0.0461516, 0.0633273, 0.0996334, 0.176013, 0.332605, 0.647514, 1.33038", \
            "0.0292232, 0.0328772, 0.0462405, 0.0633962, 0.099645, 0.176038, 0.332611, 0.647545, 1.33037", \
            "0.0296764, 0.0333101, 0.0465511, 0.0636427, 0.0997673, 0.176054, 0.332561, 0.647581, 1.33025", \
            "0.0393428, 0.0423493, 0.0532737, 0.0680242, 0.101854, 0.17661, 0.332583, 0.647599, 1.33046", \
            "0.0579487, 0.0612063, 0.0721757, 0.0850759, 0.113937, 0.182598, 0.334285, 0.647842, 1.33025", \
            "0.0869448, 0.0904846, 0.103114, 0.116004, 0.140731, 0.199834, 0.342408, 0.650905, 1.33132", \
            "0.131051, 0.134905, 0.1497, 0.16489, 0.189188, 0.238585, 0.363535, 0.660154, 1.33575" \
          );
        }
        cell_fall (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0873239, 0.0938887, 0.113674, 0.133875, 0.169793, 0.237407, 0.370167, 0.634375, 1.20698", \
            "0.0895082, 0.0960818, 0.11587, 0.136097, 0.171871, 0.239292, 0.372057, 0.636301, 1.20847", \
            "0.0941026, 0.10068, 0.120483, 0.140754, 0.176583, 0.243976, 0.376185, 0.639864, 1.21252", \
            "0.103488, 0.110061, 0.129843, 0.150114, 0.185983, 0.25352, 0.385985, 0.649451, 1.22139", \
            "0.128753, 0.135292, 0.154957, 0.175175, 0.211072, 0.278745, 0.411525, 0.675655, 1.24644", \
            "0.163002, 0.169475, 0.189034, 0.209216, 0.245126, 0.312868, 0.445757, 0.709989, 1.28071", \
            "0.219053, 0.226421, 0.247649, 0.268501, 0.304591, 0.372125, 0.504955, 0.769445, 1.34172", \
            "0.295269, 0.304162, 0.329369, 0.352588, 0.390425, 0.458482, 0.59083, 0.854508, 1.42647", \
            "0.390864, 0.401704, 0.433068, 0.460986, 0.503065, 0.572795, 0.704609, 0.967648, 1.53806", \
            "0.501489, 0.513995, 0.552914, 0.588289, 0.639346, 0.715494, 0.847827, 1.10904, 1.67818" \
          );
        }
        fall_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0281197, 0.0325736, 0.0489813, 0.0696653, 0.111842, 0.198642, 0.375013, 0.729223, 1.49706", \
            "0.0281255, 0.0325748, 0.0489729, 0.06966, 0.111852, 0.198644, 0.374997, 0.729257, 1.49715", \
            "0.0281236, 0.0325694, 0.0489614, 0.0696615, 0.111839, 0.198647, 0.375044, 0.729337, 1.49706", \
            "0.0281188, 0.0325792, 0.0490002, 0.0696705, 0.111863, 0.198645, 0.375007, 0.729269, 1.49704", \
            "0.0281614, 0.0326363, 0.0490779, 0.0697468, 0.111894, 0.198645, 0.375014, 0.72936, 1.49723", \
            "0.0290155, 0.0333434, 0.0495359, 0.0700423, 0.112046, 0.198683, 0.375014, 0.72937, 1.49727", \
            "0.0382396, 0.0419916, 0.0560648, 0.0745939, 0.114303, 0.199328, 0.375106, 0.729341, 1.49742", \
            "0.0549632, 0.0588556, 0.071894, 0.0882722, 0.124285, 0.204922, 0.377068, 0.729701, 1.49739", \
            "0.0820276, 0.0861326, 0.09972, 0.114461, 0.145268, 0.218102, 0.383929, 0.732938, 1.4983", \
            "0.123771, 0.127656, 0.143653, 0.159213, 0.186781, 0.248056, 0.400206, 0.741104, 1.50259" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0131598, 0.0132757, 0.0137203, 0.0140735, 0.0144309, 0.0146715, 0.0148261, 0.0146883, 0.0149346", \
            "0.0131195, 0.0132358, 0.0136713, 0.0140315, 0.0143787, 0.0146207, 0.014784, 0.0147595, 0.0150642", \
            "0.0130474, 0.0131617, 0.0136027, 0.0139651, 0.0143107, 0.0145558, 0.0146856, 0.0146493, 0.0149993", \
            "0.0129484, 0.0130635, 0.013491, 0.0138412, 0.0141876, 0.0144444, 0.0145591, 0.0148846, 0.0147832", \
            "0.0128015, 0.0129056, 0.0132728, 0.0135776, 0.0139155, 0.0142108, 0.0144594, 0.0150721, 0.0146208", \
            "0.0127498, 0.0128098, 0.0130834, 0.0133445, 0.0136655, 0.0139943, 0.0142979, 0.0147238, 0.0143071", \
            "0.0129994, 0.0129604, 0.0130624, 0.0132421, 0.0135074, 0.0138096, 0.0140074, 0.013915, 0.0138956", \
            "0.013908, 0.0136718, 0.0134848, 0.0135345, 0.0137049, 0.0139587, 0.0142505, 0.0144863, 0.0144011", \
            "0.0161247, 0.0155822, 0.0148253, 0.0146394, 0.0146206, 0.0147538, 0.0150013, 0.0152295, 0.0156282", \
            "0.0207043, 0.0198255, 0.0181163, 0.0174624, 0.0171058, 0.0169961, 0.0170817, 0.0172818, 0.0174774" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0169194, 0.0170852, 0.0176473, 0.0180637, 0.0184448, 0.01872, 0.0188602, 0.0190211, 0.0187303", \
            "0.0168835, 0.0170486, 0.0176132, 0.018028, 0.0184315, 0.0186969, 0.0188447, 0.0189498, 0.0185986", \
            "0.0168326, 0.0169984, 0.0175575, 0.0179834, 0.0183738, 0.0185999, 0.0188112, 0.0188869, 0.0186142", \
            "0.0167496, 0.0169118, 0.0174553, 0.0178743, 0.018274, 0.0185353, 0.0186753, 0.0187717, 0.0185975", \
            "0.0166191, 0.0167576, 0.0172105, 0.0175794, 0.0179803, 0.0183092, 0.0185042, 0.0185002, 0.0183429", \
            "0.0165655, 0.0166492, 0.0169871, 0.0173043, 0.0176987, 0.0180763, 0.0183477, 0.0184665, 0.018557", \
            "0.016779, 0.0167682, 0.0169285, 0.0171575, 0.0174974, 0.0178897, 0.0182427, 0.0185131, 0.0186087", \
            "0.0175847, 0.0173977, 0.0172853, 0.0173739, 0.0175992, 0.0179369, 0.0183058, 0.0186096, 0.018876", \
            "0.0195914, 0.0191299, 0.0185248, 0.0183856, 0.0184143, 0.0186149, 0.018931, 0.0192623, 0.0195556", \
            "0.0238936, 0.0230847, 0.0216447, 0.0210912, 0.020784, 0.020726, 0.0208806, 0.0211567, 0.0214421" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00397944;
      rise_capacitance : 0.00397911;
      fall_capacitance : 0.00397978;
      max_transition : 2.5074;
      rise_capacitance_range (0.00389595, 0.00400042);
      fall_capacitance_range (0.00389008, 0.00398939);
    }
  }
}
