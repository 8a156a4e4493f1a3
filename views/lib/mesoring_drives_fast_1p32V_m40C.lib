/* mesoring_drives_fast_1p32V_m40C: written by mesoring characterise (mesoring/characterise/writer.py) from ngspice runs
   on the netlists that signoff extract writes; regenerate it, do not edit it. */
library (mesoring_drives_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_m40C;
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
    cell_leakage_power : 216.893;
    leakage_power () {
      value : 131.404;
      when : "!A";
    }
    leakage_power () {
      value : 302.382;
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
            "0.00650969, 0.00804899, 0.0145163, 0.022444, 0.0382788, 0.0697547, 0.132654, 0.258415, 0.530743", \
            "0.00837481, 0.00984575, 0.016339, 0.0243673, 0.0401431, 0.0715158, 0.13448, 0.260217, 0.532764", \
            "0.0117105, 0.0137276, 0.02045, 0.0285019, 0.0443913, 0.0758291, 0.138373, 0.264249, 0.536627", \
            "0.0153772, 0.0184389, 0.0283721, 0.0370839, 0.052966, 0.0845476, 0.147289, 0.272401, 0.544721", \
            "0.0206544, 0.0253277, 0.0411565, 0.0553165, 0.0757188, 0.10758, 0.170509, 0.295932, 0.567087", \
            "0.0247542, 0.030866, 0.0518612, 0.0711267, 0.099342, 0.138988, 0.202182, 0.327804, 0.599396", \
            "0.0293335, 0.0374446, 0.0655447, 0.0918304, 0.131151, 0.187535, 0.265644, 0.391631, 0.663464", \
            "0.0333581, 0.0441216, 0.081822, 0.117469, 0.171679, 0.251294, 0.36405, 0.519149, 0.791584", \
            "0.0344325, 0.0485447, 0.0989298, 0.147073, 0.220967, 0.33126, 0.49145, 0.716902, 1.04721", \
            "0.0280741, 0.0460733, 0.112413, 0.176974, 0.277081, 0.427818, 0.650395, 0.971837, 1.45392" \
          );
        }
        rise_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00458018, 0.00643837, 0.0153909, 0.026912, 0.0499808, 0.0961187, 0.188303, 0.372712, 0.772603", \
            "0.00463326, 0.00648987, 0.0154109, 0.0269009, 0.0499839, 0.0960996, 0.188399, 0.37289, 0.772774", \
            "0.00751868, 0.00859847, 0.0157897, 0.0268984, 0.0499406, 0.0961255, 0.188391, 0.372784, 0.772767", \
            "0.0117211, 0.0137105, 0.0202648, 0.0291139, 0.0501647, 0.0961026, 0.188369, 0.372886, 0.772766", \
            "0.0195063, 0.0226818, 0.0333851, 0.0428711, 0.0589676, 0.0982929, 0.188395, 0.372917, 0.772373", \
            "0.0277753, 0.0320828, 0.0465323, 0.0595696, 0.0786468, 0.1114, 0.191401, 0.372965, 0.772439", \
            "0.0415487, 0.0474034, 0.0672305, 0.0854784, 0.112226, 0.150216, 0.216374, 0.377462, 0.772724", \
            "0.0650338, 0.0729444, 0.100234, 0.12552, 0.163254, 0.217566, 0.293664, 0.42627, 0.779779", \
            "0.106766, 0.117157, 0.154145, 0.189006, 0.241652, 0.318701, 0.428138, 0.580541, 0.871317", \
            "0.18546, 0.19751, 0.245969, 0.293557, 0.366379, 0.474058, 0.629527, 0.849261, 1.17567" \
          );
        }
        cell_fall (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00611797, 0.0073887, 0.0127558, 0.0193531, 0.0325932, 0.0589583, 0.111576, 0.216887, 0.444943", \
            "0.00802939, 0.00927304, 0.0147384, 0.0214427, 0.0345938, 0.0608242, 0.113521, 0.218706, 0.446865", \
            "0.0114692, 0.0132663, 0.0191051, 0.0258604, 0.0391319, 0.0653938, 0.117625, 0.222477, 0.450902", \
            "0.0155887, 0.0183552, 0.0272512, 0.0349412, 0.0482545, 0.0746421, 0.127113, 0.231624, 0.459299", \
            "0.0221448, 0.0264882, 0.0409179, 0.0536524, 0.0718629, 0.0990008, 0.151639, 0.256551, 0.482965", \
            "0.0279306, 0.0337017, 0.0531825, 0.0707567, 0.0961811, 0.131582, 0.18515, 0.290188, 0.517297", \
            "0.0358747, 0.0436651, 0.0702163, 0.0945839, 0.130529, 0.181336, 0.251139, 0.357516, 0.584881", \
            "0.0465182, 0.0569541, 0.0931728, 0.126902, 0.177361, 0.250165, 0.351851, 0.490502, 0.720128", \
            "0.0607823, 0.0746142, 0.12351, 0.169762, 0.239875, 0.342739, 0.489337, 0.692633, 0.987741", \
            "0.0808932, 0.0985745, 0.163333, 0.22605, 0.322452, 0.465647, 0.673421, 0.967675, 1.40235" \
          );
        }
        fall_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00361289, 0.00513082, 0.0122606, 0.021447, 0.0397459, 0.0763661, 0.149574, 0.296156, 0.613912", \
            "0.00384253, 0.00521318, 0.0122449, 0.0214324, 0.0397628, 0.0763814, 0.149688, 0.29631, 0.613526", \
            "0.00632942, 0.00720255, 0.0127193, 0.0213911, 0.0397375, 0.0763297, 0.149606, 0.296305, 0.613883", \
            "0.0102276, 0.0118766, 0.0171453, 0.023825, 0.0400926, 0.0763196, 0.14955, 0.296296, 0.613991", \
            "0.017888, 0.0205261, 0.0293276, 0.0370426, 0.0493459, 0.0792432, 0.149682, 0.296299, 0.613622", \
            "0.0261687, 0.029882, 0.0420024, 0.0526751, 0.0681689, 0.0929395, 0.153879, 0.29631, 0.61349", \
            "0.0400775, 0.0453247, 0.0624971, 0.0776061, 0.0995201, 0.130471, 0.180074, 0.303612, 0.614033", \
            "0.063852, 0.0713007, 0.0957272, 0.117396, 0.148905, 0.193416, 0.25532, 0.354707, 0.625068", \
            "0.106252, 0.116078, 0.150386, 0.181621, 0.226971, 0.29119, 0.381068, 0.504934, 0.72292", \
            "0.185561, 0.19741, 0.243483, 0.287588, 0.352819, 0.445985, 0.576079, 0.756135, 1.02155" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0092274, 0.00944931, 0.00984512, 0.00994198, 0.0100141, 0.0100647, 0.0100566, 0.0101181, 0.0101619", \
            "0.00883356, 0.00902477, 0.00946904, 0.00963256, 0.00991036, 0.0100026, 0.0100394, 0.0100455, 0.0100497", \
            "0.00879144, 0.0088656, 0.00917745, 0.00941331, 0.00960201, 0.00957627, 0.0100037, 0.0100085, 0.0100008", \
            "0.00904492, 0.00903774, 0.0090894, 0.00923246, 0.00944109, 0.00956175, 0.0094757, 0.00999265, 0.0100259", \
            "0.0101227, 0.00998714, 0.00969104, 0.00956561, 0.00950971, 0.00956305, 0.00959185, 0.00924023, 0.010018", \
            "0.0118454, 0.0116114, 0.0109748, 0.0105753, 0.0102061, 0.00993263, 0.00979642, 0.00959661, 0.00847619", \
            "0.0155715, 0.0152073, 0.0140928, 0.0132717, 0.0123474, 0.0114677, 0.0107243, 0.0102064, 0.00949122", \
            "0.0233689, 0.0228493, 0.0211267, 0.0196898, 0.0178896, 0.0159002, 0.013986, 0.0123183, 0.0109246", \
            "0.0393299, 0.0386372, 0.0361914, 0.0339716, 0.0308973, 0.0271213, 0.0229961, 0.0190013, 0.0152474", \
            "0.0716498, 0.0707828, 0.0675357, 0.0643833, 0.0596994, 0.0533269, 0.0455888, 0.0371865, 0.0285962" \
          );
        }
        fall_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "-0.00213847, -0.00191647, -0.00156637, -0.00147817, -0.00138893, -0.00134696, -0.00131549, -0.0013474, -0.00137582", \
            "-0.00256317, -0.0023357, -0.00187626, -0.0016609, -0.00152222, -0.00143195, -0.00135495, -0.00132956, -0.00130991", \
            "-0.00271316, -0.00260756, -0.00220241, -0.00192272, -0.00170085, -0.00152024, -0.00144859, -0.00138083, -0.00133389", \
            "-0.00255596, -0.00254234, -0.00237886, -0.00217189, -0.00192066, -0.00168864, -0.00154137, -0.00144412, -0.00140789", \
            "-0.00159346, -0.00171811, -0.00196495, -0.00202595, -0.00197319, -0.00181998, -0.00164841, -0.0015066, -0.00140747", \
            "6.19142e-05, -0.000189508, -0.000831474, -0.00118979, -0.0014713, -0.00159393, -0.00157142, -0.0014958, -0.0014219", \
            "0.00371939, 0.00331016, 0.00209147, 0.00124349, 0.000367124, -0.000382727, -0.000881571, -0.00113382, -0.00124826", \
            "0.0114569, 0.0108642, 0.00891188, 0.00732634, 0.00542528, 0.00348949, 0.00178418, 0.000515297, -0.000325884", \
            "0.0273722, 0.0265796, 0.0237751, 0.0212483, 0.0178197, 0.0137898, 0.00972598, 0.00610347, 0.00315091", \
            "0.0596653, 0.0586751, 0.0549463, 0.0513222, 0.045969, 0.0388276, 0.0305283, 0.0221977, 0.014338" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00667797;
      rise_capacitance : 0.00667659;
      fall_capacitance : 0.00667934;
      max_transition : 2.5074;
      rise_capacitance_range (0.00659684, 0.00674521);
      fall_capacitance_range (0.00654978, 0.00674472);
    }
  }
  cell (inv_x8) {
    area : 26.6112;
    cell_leakage_power : 867.573;
    leakage_power () {
      value : 525.616;
      when : "!A";
    }
    leakage_power () {
      value : 1209.53;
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
            "0.00603815, 0.00795588, 0.0144266, 0.022365, 0.0381878, 0.0696715, 0.132581, 0.258332, 0.530678", \
            "0.00789071, 0.00975003, 0.0162495, 0.0242765, 0.0400513, 0.0715931, 0.134353, 0.260241, 0.532677", \
            "0.0109878, 0.0136123, 0.0203616, 0.0284137, 0.0442995, 0.0757373, 0.138453, 0.264266, 0.536972", \
            "0.0142993, 0.0182644, 0.0282628, 0.0369965, 0.0528785, 0.0844566, 0.147199, 0.272631, 0.545301", \
            "0.0190172, 0.0250787, 0.0409899, 0.0551889, 0.0756241, 0.10749, 0.17042, 0.295842, 0.567923", \
            "0.0226171, 0.0305303, 0.0516357, 0.0709568, 0.0992154, 0.138895, 0.202095, 0.327714, 0.599371", \
            "0.0265447, 0.037015, 0.0652484, 0.0915973, 0.130979, 0.18741, 0.265553, 0.391542, 0.663375", \
            "0.0296835, 0.0435597, 0.0814301, 0.117158, 0.171447, 0.251119, 0.363923, 0.519059, 0.791496", \
            "0.029612, 0.0478056, 0.0984009, 0.146656, 0.22065, 0.331025, 0.491277, 0.716778, 1.04712", \
            "0.0220925, 0.0451155, 0.111712, 0.17643, 0.276653, 0.427496, 0.650159, 0.971661, 1.4538" \
          );
        }
        rise_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00395732, 0.00635183, 0.0152936, 0.0267951, 0.0498865, 0.0959598, 0.188271, 0.372755, 0.772523", \
            "0.00422208, 0.00637795, 0.0153093, 0.0268022, 0.049873, 0.0960184, 0.188194, 0.372702, 0.772574", \
            "0.0070799, 0.00855485, 0.0156984, 0.0267808, 0.0498422, 0.0960177, 0.188159, 0.37284, 0.772664", \
            "0.0109856, 0.0135854, 0.0201887, 0.0290335, 0.0500607, 0.0959911, 0.188266, 0.3726, 0.772394", \
            "0.0183516, 0.0225237, 0.0332813, 0.0428058, 0.0588988, 0.0981974, 0.188285, 0.372806, 0.772296", \
            "0.0262432, 0.0318668, 0.0463976, 0.0594701, 0.0785677, 0.111326, 0.191299, 0.372858, 0.772329", \
            "0.0395308, 0.0471054, 0.067034, 0.0853271, 0.112116, 0.150145, 0.216293, 0.377354, 0.772614", \
            "0.0623806, 0.0725106, 0.0999557, 0.125316, 0.163105, 0.217463, 0.293584, 0.42618, 0.779682", \
            "0.103331, 0.116571, 0.153786, 0.188724, 0.241454, 0.318544, 0.428036, 0.580474, 0.87124", \
            "0.181645, 0.19672, 0.24545, 0.293174, 0.366085, 0.473839, 0.62938, 0.849158, 1.1756" \
          );
        }
        cell_fall (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00570814, 0.00730593, 0.0126755, 0.0192751, 0.032516, 0.0588805, 0.111497, 0.21681, 0.444866", \
            "0.0076175, 0.00919665, 0.0146583, 0.021366, 0.0345152, 0.0607465, 0.113444, 0.218627, 0.446787", \
            "0.0108275, 0.0131648, 0.0190263, 0.025786, 0.0390536, 0.0653177, 0.117549, 0.222398, 0.450823", \
            "0.0146067, 0.0181962, 0.0271504, 0.0348669, 0.0481802, 0.0745668, 0.127036, 0.231546, 0.459222", \
            "0.0206209, 0.0262451, 0.0407626, 0.0535355, 0.0717789, 0.0989266, 0.151563, 0.256473, 0.482887", \
            "0.0259119, 0.0333868, 0.052981, 0.0706038, 0.0960657, 0.131498, 0.185075, 0.290113, 0.51722", \
            "0.0331998, 0.0432404, 0.0699383, 0.0943726, 0.130373, 0.181223, 0.251058, 0.357442, 0.584804", \
            "0.0429544, 0.0564082, 0.0928039, 0.126617, 0.177142, 0.250007, 0.35174, 0.490423, 0.720053", \
            "0.0561, 0.0738721, 0.123015, 0.169362, 0.239581, 0.342517, 0.48918, 0.692521, 0.987662", \
            "0.0749111, 0.0976414, 0.162659, 0.225512, 0.322054, 0.465347, 0.673198, 0.967515, 1.40224" \
          );
        }
        fall_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00325181, 0.00506696, 0.0121633, 0.0213628, 0.0396573, 0.0762854, 0.149482, 0.296075, 0.613825", \
            "0.00345262, 0.0051383, 0.012144, 0.0213515, 0.0396758, 0.0762999, 0.149606, 0.296224, 0.613446", \
            "0.00599204, 0.00717438, 0.0126633, 0.021316, 0.0396465, 0.0762372, 0.149527, 0.296219, 0.613802", \
            "0.00964411, 0.0118068, 0.0171007, 0.0237685, 0.0400228, 0.0762419, 0.14946, 0.296212, 0.613907", \
            "0.016935, 0.0204116, 0.0292438, 0.0369882, 0.0492965, 0.0791766, 0.149601, 0.296212, 0.613542", \
            "0.0248801, 0.0296862, 0.0418857, 0.0526013, 0.068114, 0.0928785, 0.15381, 0.296228, 0.613399", \
            "0.0382805, 0.0450579, 0.062337, 0.0774957, 0.0994375, 0.130417, 0.180024, 0.30354, 0.613947", \
            "0.0613794, 0.0709016, 0.095491, 0.117224, 0.148784, 0.19333, 0.255256, 0.354647, 0.62499", \
            "0.102991, 0.115546, 0.15007, 0.181371, 0.226801, 0.291063, 0.380983, 0.504876, 0.722863", \
            "0.181538, 0.196758, 0.243057, 0.287227, 0.352547, 0.445811, 0.575952, 0.756048, 1.0215" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.035884, 0.0371303, 0.0387333, 0.0391718, 0.0393445, 0.0395644, 0.0394493, 0.0391074, 0.0387071", \
            "0.0344473, 0.0354439, 0.0372312, 0.0378966, 0.0389973, 0.0394496, 0.0393584, 0.0393714, 0.0393671", \
            "0.0344874, 0.0348355, 0.0360744, 0.0370162, 0.0377684, 0.0376649, 0.0393377, 0.0393714, 0.0392747", \
            "0.0356052, 0.0355408, 0.0357372, 0.0363034, 0.0371321, 0.0376108, 0.0372626, 0.0392657, 0.0393803", \
            "0.0400782, 0.0393692, 0.0381616, 0.0376523, 0.0374198, 0.0376265, 0.0377338, 0.0363221, 0.0393406", \
            "0.0471224, 0.045884, 0.0433116, 0.0417007, 0.0402141, 0.0391114, 0.03856, 0.0377476, 0.0351561", \
            "0.0621928, 0.0602965, 0.0558032, 0.052502, 0.0487913, 0.0452637, 0.0422796, 0.0401894, 0.0373207", \
            "0.0935836, 0.0908987, 0.0839653, 0.0781955, 0.0709761, 0.0630015, 0.0553353, 0.0486502, 0.0430755", \
            "0.157642, 0.154088, 0.144257, 0.135351, 0.123028, 0.107906, 0.091385, 0.0753926, 0.0603667", \
            "0.28713, 0.28271, 0.269671, 0.257031, 0.238265, 0.212748, 0.181776, 0.148149, 0.113772" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "-0.00898042, -0.00770373, -0.00628553, -0.00593158, -0.0055771, -0.00541019, -0.00528457, -0.00541274, -0.00552688", \
            "-0.0105716, -0.00937249, -0.00752179, -0.00665863, -0.00610609, -0.00574627, -0.00544149, -0.00534063, -0.00526235", \
            "-0.0109679, -0.010437, -0.00881942, -0.00770184, -0.00681623, -0.00609855, -0.00581215, -0.00554405, -0.00535772", \
            "-0.0102, -0.0101561, -0.00951238, -0.00868969, -0.00768902, -0.00676726, -0.00618015, -0.00579398, -0.00564738", \
            "-0.00613923, -0.00682842, -0.00783735, -0.00809072, -0.00788792, -0.00728272, -0.00660291, -0.00604006, -0.00564468", \
            "0.000641802, -0.000687254, -0.00328679, -0.0047334, -0.00587031, -0.00637022, -0.0062888, -0.00599303, -0.00570106", \
            "0.0154807, 0.0133459, 0.00842902, 0.00501706, 0.00149628, -0.001515, -0.00352052, -0.00453857, -0.00500303", \
            "0.0466642, 0.0436019, 0.0357431, 0.0293743, 0.0217469, 0.0139868, 0.00715309, 0.00206709, -0.00130716", \
            "0.110573, 0.106508, 0.0952348, 0.0850955, 0.0713513, 0.0552064, 0.0389334, 0.0244305, 0.0126092", \
            "0.239978, 0.234934, 0.219963, 0.205431, 0.183983, 0.155384, 0.122161, 0.0888209, 0.0573684" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0261341;
      rise_capacitance : 0.0261286;
      fall_capacitance : 0.0261396;
      max_transition : 2.5074;
      rise_capacitance_range (0.0258148, 0.0264017);
      fall_capacitance_range (0.0249112, 0.0262821);
    }
  }
  cell (inv_x16) {
    area : 48.384;
    cell_leakage_power : 1735.14;
    leakage_power () {
      value : 1051.23;
      when : "!A";
    }
    leakage_power () {
      value : 2419.05;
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
            "0.00597385, 0.007958, 0.0144389, 0.0224449, 0.0382369, 0.0697493, 0.132571, 0.258388, 0.53069", \
            "0.00782304, 0.0097516, 0.0162526, 0.0242618, 0.040097, 0.0716281, 0.13454, 0.260379, 0.532768", \
            "0.0108861, 0.0136136, 0.020364, 0.0284168, 0.0443035, 0.0757418, 0.138735, 0.264477, 0.537045", \
            "0.0141451, 0.0182634, 0.0282646, 0.036999, 0.0528817, 0.0844606, 0.147203, 0.273002, 0.545422", \
            "0.0187801, 0.0250738, 0.0409891, 0.0551899, 0.0756266, 0.107493, 0.170424, 0.29585, 0.568052", \
            "0.0223242, 0.0305216, 0.0516323, 0.0709559, 0.0992166, 0.138898, 0.202098, 0.327718, 0.599376", \
            "0.0261442, 0.0370017, 0.0652416, 0.0915936, 0.130978, 0.187412, 0.265556, 0.391545, 0.663378", \
            "0.0291372, 0.0435402, 0.0814186, 0.117151, 0.171443, 0.251118, 0.363925, 0.519061, 0.7915", \
            "0.0289029, 0.0477779, 0.0983831, 0.146643, 0.220642, 0.331021, 0.491276, 0.716779, 1.04713", \
            "0.0212021, 0.0450778, 0.111686, 0.176412, 0.276639, 0.427488, 0.650155, 0.97166, 1.4538" \
          );
        }
        rise_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.00384716, 0.00634696, 0.0152884, 0.0268259, 0.0498445, 0.0960139, 0.188201, 0.372682, 0.772381", \
            "0.00416458, 0.00637307, 0.0153045, 0.0268234, 0.0498762, 0.0959824, 0.188268, 0.372679, 0.772426", \
            "0.00700584, 0.00854967, 0.0156924, 0.0267759, 0.0498372, 0.0960129, 0.188199, 0.372836, 0.772639", \
            "0.0108698, 0.0135797, 0.0201841, 0.0290279, 0.0500556, 0.0959863, 0.188261, 0.372827, 0.772472", \
            "0.0181807, 0.022516, 0.0332758, 0.0428013, 0.0588934, 0.0981923, 0.18828, 0.372801, 0.772518", \
            "0.0260481, 0.0318564, 0.0463909, 0.0594648, 0.0785633, 0.11132, 0.191294, 0.372853, 0.772324", \
            "0.039217, 0.0470914, 0.0670244, 0.0853198, 0.112111, 0.150141, 0.216288, 0.377349, 0.772609", \
            "0.0619748, 0.0724905, 0.0999435, 0.125306, 0.163098, 0.217458, 0.293579, 0.426175, 0.779677", \
            "0.102805, 0.116544, 0.153769, 0.188711, 0.241444, 0.318537, 0.428031, 0.580469, 0.871234", \
            "0.181078, 0.196684, 0.245426, 0.293157, 0.366071, 0.473828, 0.629372, 0.849152, 1.1756" \
          );
        }
        cell_fall (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.00565247, 0.00730827, 0.0126793, 0.0192791, 0.0325201, 0.0588848, 0.111503, 0.216815, 0.444871", \
            "0.00756564, 0.00919807, 0.0146615, 0.0213696, 0.0345193, 0.0607507, 0.113448, 0.218632, 0.446791", \
            "0.010737, 0.0131658, 0.0190287, 0.025789, 0.0390573, 0.0653216, 0.117553, 0.222402, 0.450827", \
            "0.0144661, 0.0181952, 0.027152, 0.0348693, 0.0481832, 0.0745704, 0.12704, 0.23155, 0.459226", \
            "0.0203997, 0.0262404, 0.0407618, 0.0535364, 0.0717811, 0.0989295, 0.151566, 0.256477, 0.482891", \
            "0.0256255, 0.0333787, 0.0529779, 0.070603, 0.0960667, 0.131501, 0.185078, 0.290116, 0.517224", \
            "0.0327889, 0.0432273, 0.0699319, 0.0943692, 0.130373, 0.181224, 0.25106, 0.357445, 0.584808", \
            "0.0424275, 0.0563892, 0.0927931, 0.12661, 0.177138, 0.250006, 0.351741, 0.490425, 0.720056", \
            "0.0554093, 0.0738443, 0.122999, 0.16935, 0.239574, 0.342513, 0.489179, 0.692523, 0.987665", \
            "0.0740334, 0.0976047, 0.162635, 0.225493, 0.322042, 0.46534, 0.673194, 0.967515, 1.40224" \
          );
        }
        fall_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.00319383, 0.0050632, 0.0121596, 0.0213589, 0.0396535, 0.0762815, 0.149479, 0.296071, 0.613822", \
            "0.0033782, 0.00513449, 0.0121403, 0.0213476, 0.0396721, 0.076296, 0.149601, 0.29622, 0.613442", \
            "0.00593858, 0.00716987, 0.0126584, 0.021312, 0.0396427, 0.0762335, 0.149523, 0.296215, 0.613798", \
            "0.00955967, 0.0118018, 0.0170967, 0.0237638, 0.0400181, 0.0762379, 0.149456, 0.296209, 0.613903", \
            "0.0167879, 0.0204044, 0.0292386, 0.0369835, 0.0492917, 0.0791719, 0.149597, 0.296209, 0.613538", \
            "0.0246158, 0.0296759, 0.0418791, 0.0525959, 0.0681094, 0.092874, 0.153805, 0.296224, 0.613395", \
            "0.037999, 0.0450448, 0.0623284, 0.077489, 0.0994322, 0.130413, 0.180019, 0.303535, 0.613943", \
            "0.0610092, 0.0708825, 0.095479, 0.117215, 0.148777, 0.193325, 0.255252, 0.354642, 0.624986", \
            "0.102507, 0.115521, 0.150054, 0.181358, 0.226792, 0.291056, 0.380977, 0.504871, 0.722859", \
            "0.180932, 0.196728, 0.243036, 0.287209, 0.352534, 0.445802, 0.575945, 0.756042, 1.0215" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0713152, 0.073977, 0.0773419, 0.0782088, 0.0784777, 0.0791974, 0.0789696, 0.0786504, 0.0767939", \
            "0.0685158, 0.0705967, 0.0741858, 0.0754277, 0.0777873, 0.0785321, 0.0787067, 0.0785711, 0.0792886", \
            "0.0686597, 0.0693764, 0.0718639, 0.0737552, 0.0752661, 0.0750645, 0.0782978, 0.0784391, 0.0785758", \
            "0.0709266, 0.0707873, 0.0711853, 0.0723216, 0.0739856, 0.0749522, 0.0742586, 0.0783599, 0.0784966", \
            "0.0799256, 0.0784453, 0.0760309, 0.0750143, 0.0745531, 0.0749745, 0.0751956, 0.0738981, 0.0783512", \
            "0.0940475, 0.0914762, 0.0863307, 0.083111, 0.0801405, 0.0779377, 0.0768454, 0.0752179, 0.070035", \
            "0.124251, 0.120303, 0.111315, 0.104712, 0.0972908, 0.0902397, 0.0842767, 0.0801147, 0.0743906", \
            "0.187084, 0.181511, 0.167642, 0.156101, 0.141659, 0.125713, 0.110385, 0.0970231, 0.0858606", \
            "0.31526, 0.307893, 0.288225, 0.270412, 0.245766, 0.215519, 0.182482, 0.150495, 0.120456", \
            "0.574296, 0.565139, 0.539058, 0.513775, 0.47624, 0.425203, 0.363266, 0.295995, 0.227268" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "-0.0178919, -0.0151451, -0.0122957, -0.0115846, -0.0108767, -0.0105425, -0.0102905, -0.010547, -0.0107752", \
            "-0.0209973, -0.0184917, -0.0147751, -0.0130426, -0.0119343, -0.0112127, -0.010605, -0.0104031, -0.0102463", \
            "-0.0217273, -0.0206234, -0.0173782, -0.0151358, -0.0133589, -0.0119221, -0.0113448, -0.0108099, -0.0104371", \
            "-0.0201498, -0.0200635, -0.0187702, -0.0171187, -0.0151099, -0.0132625, -0.012083, -0.0113087, -0.0110104", \
            "-0.0119691, -0.0134076, -0.0154242, -0.0159275, -0.0155167, -0.0142993, -0.0129336, -0.0118037, -0.0110087", \
            "0.00164528, -0.00112371, -0.00632289, -0.00921534, -0.0114858, -0.0124799, -0.0123104, -0.011713, -0.0111242", \
            "0.0313701, 0.0269451, 0.0171089, 0.0102847, 0.00324438, -0.00277473, -0.00677994, -0.0088096, -0.00973189", \
            "0.0938163, 0.0874602, 0.0717386, 0.0589999, 0.0437447, 0.0282257, 0.0145617, 0.00439561, -0.00234558", \
            "0.221706, 0.213277, 0.190725, 0.170444, 0.142954, 0.110664, 0.078119, 0.0491167, 0.0254805", \
            "0.480583, 0.470134, 0.440183, 0.411117, 0.368219, 0.311021, 0.244574, 0.177894, 0.114993" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0518489;
      rise_capacitance : 0.0518379;
      fall_capacitance : 0.05186;
      max_transition : 2.5074;
      rise_capacitance_range (0.0512214, 0.0523818);
      fall_capacitance_range (0.049103, 0.0522484);
    }
  }
  cell (buf_x2) {
    area : 16.9344;
    cell_leakage_power : 325.339;
    leakage_power () {
      value : 368.084;
      when : "!A";
    }
    leakage_power () {
      value : 282.595;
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
            "0.0253568, 0.0274494, 0.0352, 0.0436405, 0.0598133, 0.0915109, 0.154857, 0.280563, 0.552787", \
            "0.0273437, 0.0294517, 0.037166, 0.0456484, 0.0616895, 0.0932582, 0.156498, 0.282206, 0.5547", \
            "0.0316801, 0.0337811, 0.04148, 0.049974, 0.0661088, 0.0977606, 0.160634, 0.285947, 0.558725", \
            "0.0405703, 0.0426343, 0.0502613, 0.0587469, 0.0748725, 0.106533, 0.169211, 0.294404, 0.565723", \
            "0.0583327, 0.0607448, 0.069029, 0.0776847, 0.0938553, 0.125559, 0.188711, 0.314975, 0.586385", \
            "0.0744851, 0.0772896, 0.086632, 0.0956813, 0.111924, 0.143638, 0.206705, 0.332676, 0.604326", \
            "0.0970788, 0.100357, 0.111451, 0.121531, 0.138232, 0.169743, 0.232749, 0.358603, 0.631384", \
            "0.128146, 0.131938, 0.145276, 0.157417, 0.175867, 0.20776, 0.270462, 0.39627, 0.668825", \
            "0.170381, 0.174663, 0.190585, 0.205785, 0.228111, 0.262634, 0.326175, 0.452465, 0.725151", \
            "0.228276, 0.232881, 0.251695, 0.270494, 0.298924, 0.34055, 0.407982, 0.537538, 0.813774" \
          );
        }
        rise_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00840543, 0.0100968, 0.0183325, 0.0293205, 0.051963, 0.0979268, 0.190057, 0.374434, 0.774033", \
            "0.00842962, 0.0101704, 0.0183377, 0.0293249, 0.0519651, 0.0979345, 0.190136, 0.37463, 0.774402", \
            "0.00845019, 0.0101757, 0.0183072, 0.0293315, 0.051956, 0.0979064, 0.190157, 0.374594, 0.774156", \
            "0.00862244, 0.0103301, 0.0184461, 0.0293493, 0.0519853, 0.097933, 0.190152, 0.374529, 0.774394", \
            "0.0117212, 0.0132918, 0.0204335, 0.0305723, 0.0524277, 0.0979799, 0.190117, 0.374537, 0.774425", \
            "0.0150746, 0.0166967, 0.0235227, 0.0327834, 0.0537395, 0.098601, 0.190385, 0.374675, 0.774301", \
            "0.0203028, 0.0221572, 0.0291034, 0.0373685, 0.0564639, 0.0998749, 0.191022, 0.375039, 0.774591", \
            "0.02861, 0.030444, 0.0381224, 0.0463661, 0.0631376, 0.103257, 0.192373, 0.375998, 0.775065", \
            "0.0416973, 0.0436352, 0.0525304, 0.0617091, 0.0775744, 0.113461, 0.198237, 0.379256, 0.77647", \
            "0.0625835, 0.064846, 0.073669, 0.0853379, 0.103751, 0.136024, 0.214857, 0.391758, 0.784549" \
          );
        }
        cell_fall (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0283989, 0.0305363, 0.0380903, 0.0457676, 0.0597496, 0.0864814, 0.139372, 0.244959, 0.473221", \
            "0.0302174, 0.0323633, 0.0398903, 0.0476054, 0.0614587, 0.0880473, 0.141017, 0.246641, 0.474673", \
            "0.0342852, 0.0364187, 0.0439288, 0.0516736, 0.0656036, 0.0922535, 0.144904, 0.250105, 0.478521", \
            "0.0427622, 0.0448681, 0.0523335, 0.0600878, 0.0740829, 0.100819, 0.153474, 0.258428, 0.48596", \
            "0.0599495, 0.0623342, 0.0704704, 0.0785585, 0.0927587, 0.119538, 0.172485, 0.278128, 0.503971", \
            "0.074882, 0.0775917, 0.0866904, 0.0953074, 0.109898, 0.136957, 0.189854, 0.295399, 0.523539", \
            "0.0946671, 0.097784, 0.108353, 0.118026, 0.133386, 0.160605, 0.21354, 0.319198, 0.547639", \
            "0.119748, 0.123299, 0.135841, 0.147349, 0.164575, 0.192854, 0.245825, 0.351189, 0.579955", \
            "0.149793, 0.153844, 0.168721, 0.182869, 0.203616, 0.235083, 0.289745, 0.395954, 0.624622", \
            "0.182902, 0.187641, 0.205077, 0.222322, 0.248562, 0.286896, 0.346899, 0.457159, 0.690162" \
          );
        }
        fall_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00880329, 0.0103638, 0.0171551, 0.025769, 0.0433499, 0.0793827, 0.152548, 0.298998, 0.616282", \
            "0.00880822, 0.0103288, 0.0171289, 0.0257714, 0.0433413, 0.079388, 0.152429, 0.299058, 0.616714", \
            "0.00878505, 0.0103668, 0.0171725, 0.0257813, 0.0433736, 0.0794188, 0.15251, 0.299065, 0.616692", \
            "0.00890357, 0.0104815, 0.0172686, 0.0258505, 0.0433477, 0.0794013, 0.152531, 0.298973, 0.616477", \
            "0.0119192, 0.0133292, 0.0194426, 0.0273578, 0.0442237, 0.0796762, 0.152579, 0.299103, 0.616732", \
            "0.015342, 0.0167685, 0.0227656, 0.0301111, 0.0461659, 0.0808115, 0.15304, 0.298879, 0.616585", \
            "0.0207423, 0.0222862, 0.0282552, 0.0352019, 0.0498168, 0.0829225, 0.154232, 0.299702, 0.616875", \
            "0.0289685, 0.0306564, 0.0372401, 0.0440094, 0.057344, 0.0879192, 0.156471, 0.301045, 0.617831", \
            "0.0421514, 0.0437734, 0.051084, 0.0587035, 0.0716061, 0.0994082, 0.164361, 0.305349, 0.619769", \
            "0.0633182, 0.0645681, 0.0732787, 0.0821667, 0.0964569, 0.122929, 0.183381, 0.320366, 0.630679" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00834216, 0.00847669, 0.00894944, 0.00921387, 0.00940339, 0.00983839, 0.00958821, 0.00962645, 0.00961426", \
            "0.00819978, 0.00833474, 0.00877282, 0.00904201, 0.00928287, 0.00966546, 0.00955257, 0.00950765, 0.00948354", \
            "0.00802727, 0.00814636, 0.0085492, 0.00883529, 0.00910889, 0.00941861, 0.00943509, 0.00921988, 0.00931595", \
            "0.00790395, 0.0079788, 0.0082799, 0.00853022, 0.00878771, 0.00873879, 0.00898495, 0.00903902, 0.00896344", \
            "0.00823274, 0.00823081, 0.00835298, 0.00851341, 0.00874423, 0.00897106, 0.00930302, 0.00743517, 0.00968544", \
            "0.00905924, 0.00896833, 0.0089316, 0.00902299, 0.00919257, 0.00938284, 0.00967915, 0.00902834, 0.00968537", \
            "0.0110886, 0.0108614, 0.0105562, 0.010515, 0.010578, 0.0107489, 0.0109607, 0.0106874, 0.0109234", \
            "0.0156097, 0.0151965, 0.0144192, 0.0141766, 0.0140618, 0.0140869, 0.0142367, 0.0143449, 0.017597", \
            "0.0250704, 0.0244697, 0.0229477, 0.0223322, 0.0218919, 0.0216645, 0.02164, 0.0218895, 0.023452", \
            "0.0442495, 0.043385, 0.0411036, 0.039708, 0.0386367, 0.0379205, 0.0375093, 0.0372901, 0.0380528" \
          );
        }
        fall_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0143676, 0.0145104, 0.0149902, 0.0152283, 0.0154032, 0.0155314, 0.0154043, 0.0151675, 0.0158904", \
            "0.0142044, 0.0143428, 0.0148048, 0.0150563, 0.0152647, 0.0153525, 0.0152227, 0.0153748, 0.0154591", \
            "0.0140422, 0.0141696, 0.0145846, 0.0148404, 0.0150292, 0.0150567, 0.0151186, 0.0151247, 0.0153558", \
            "0.0139471, 0.0140312, 0.0143596, 0.0146082, 0.0148411, 0.0149976, 0.0150184, 0.0153421, 0.0153661", \
            "0.0143752, 0.0143561, 0.0144992, 0.0146939, 0.0149414, 0.0151836, 0.0153836, 0.0158616, 0.0154833", \
            "0.0153119, 0.0151902, 0.0151445, 0.0152589, 0.0154614, 0.0156854, 0.0158511, 0.0163534, 0.0171481", \
            "0.0175055, 0.0172261, 0.0168538, 0.0168336, 0.016937, 0.0171259, 0.0173403, 0.0176293, 0.0176882", \
            "0.0222147, 0.0217283, 0.0208148, 0.0205651, 0.0204908, 0.0205645, 0.0207374, 0.0208434, 0.0209036", \
            "0.0318117, 0.0311325, 0.0294858, 0.02876, 0.0283503, 0.0281948, 0.0282017, 0.0282998, 0.0283463", \
            "0.0510466, 0.0502446, 0.0477409, 0.046197, 0.0450525, 0.0444108, 0.0441009, 0.0440471, 0.0440663" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00363314;
      rise_capacitance : 0.00363261;
      fall_capacitance : 0.00363368;
      max_transition : 2.5074;
      rise_capacitance_range (0.00358787, 0.00368248);
      fall_capacitance_range (0.00356558, 0.00373695);
    }
  }
  cell (clkbuf_x4) {
    area : 21.7728;
    cell_leakage_power : 631.952;
    leakage_power () {
      value : 730.202;
      when : "!A";
    }
    leakage_power () {
      value : 533.701;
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
            "0.0374697, 0.0400371, 0.0476689, 0.0550323, 0.0676859, 0.0907207, 0.135449, 0.224446, 0.416594", \
            "0.0394579, 0.0420349, 0.0496476, 0.057051, 0.0695577, 0.092417, 0.137234, 0.226234, 0.418531", \
            "0.0437533, 0.046331, 0.053948, 0.061371, 0.0739267, 0.0968247, 0.141213, 0.229769, 0.422347", \
            "0.05273, 0.0553035, 0.0629021, 0.0703221, 0.0829085, 0.105926, 0.150569, 0.238729, 0.431008", \
            "0.0757562, 0.0784217, 0.0861707, 0.0936214, 0.1062, 0.129175, 0.173784, 0.262113, 0.453555", \
            "0.0992043, 0.102187, 0.111048, 0.119294, 0.132435, 0.155536, 0.200157, 0.289149, 0.481671", \
            "0.133399, 0.136737, 0.147041, 0.156645, 0.171187, 0.194949, 0.239487, 0.328201, 0.520521", \
            "0.183277, 0.186933, 0.198794, 0.210304, 0.227409, 0.253159, 0.297907, 0.386072, 0.57826", \
            "0.257099, 0.261059, 0.274587, 0.288321, 0.30928, 0.339626, 0.386897, 0.474999, 0.666547", \
            "0.369486, 0.373683, 0.388819, 0.405196, 0.430903, 0.468834, 0.523837, 0.615357, 0.808776" \
          );
        }
        rise_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0125068, 0.0141481, 0.020063, 0.0273162, 0.0422055, 0.0735385, 0.137969, 0.268282, 0.550388", \
            "0.0125148, 0.0141691, 0.020018, 0.0273247, 0.0422009, 0.0735132, 0.138001, 0.268246, 0.55093", \
            "0.0125145, 0.0141608, 0.0200771, 0.0273448, 0.0422866, 0.0735468, 0.137997, 0.268084, 0.550708", \
            "0.0125413, 0.0141562, 0.0201288, 0.0273307, 0.0422464, 0.0735351, 0.137994, 0.268066, 0.551028", \
            "0.0146174, 0.0160731, 0.0213797, 0.0282122, 0.042633, 0.0737019, 0.137976, 0.268214, 0.550992", \
            "0.0193001, 0.0207744, 0.0260563, 0.0322498, 0.0454982, 0.0748896, 0.138293, 0.268256, 0.550909", \
            "0.0267342, 0.028136, 0.0336658, 0.0398338, 0.0517032, 0.078729, 0.140112, 0.268481, 0.551202", \
            "0.0380399, 0.039428, 0.0452346, 0.0516311, 0.0629877, 0.0867232, 0.144163, 0.270293, 0.551613", \
            "0.0555079, 0.0567105, 0.0625663, 0.0698969, 0.0822432, 0.103914, 0.155328, 0.275828, 0.554263", \
            "0.0828076, 0.084395, 0.0901988, 0.0983933, 0.112745, 0.136042, 0.181295, 0.292523, 0.563625" \
          );
        }
        cell_fall (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0362057, 0.0389218, 0.0471963, 0.055537, 0.0702025, 0.0973972, 0.15043, 0.256329, 0.484749", \
            "0.0381507, 0.0408745, 0.0491331, 0.0574958, 0.0720383, 0.0990799, 0.152171, 0.257876, 0.486313", \
            "0.0422964, 0.0450179, 0.0532763, 0.0616567, 0.0762591, 0.103328, 0.15612, 0.261515, 0.490027", \
            "0.0508119, 0.053521, 0.061737, 0.0701082, 0.0847422, 0.111949, 0.164946, 0.269948, 0.498019", \
            "0.0709743, 0.0737995, 0.0822585, 0.0906822, 0.10532, 0.132554, 0.18567, 0.290868, 0.518087", \
            "0.0893634, 0.0924441, 0.10178, 0.110815, 0.125917, 0.153293, 0.206296, 0.312023, 0.540745", \
            "0.113062, 0.116456, 0.127051, 0.137177, 0.153197, 0.180939, 0.233971, 0.339378, 0.568347", \
            "0.140958, 0.144707, 0.156813, 0.16864, 0.18669, 0.215627, 0.268555, 0.373667, 0.601837", \
            "0.169337, 0.173333, 0.187114, 0.201034, 0.222648, 0.255081, 0.309571, 0.414602, 0.642169", \
            "0.188825, 0.192971, 0.208427, 0.224747, 0.250997, 0.290388, 0.350399, 0.458123, 0.68822" \
          );
        }
        fall_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0117325, 0.0136721, 0.0205262, 0.0290663, 0.0463516, 0.0820017, 0.154775, 0.301172, 0.618731", \
            "0.01174, 0.0136422, 0.0205396, 0.02907, 0.0463533, 0.0820312, 0.154673, 0.301167, 0.618584", \
            "0.0117572, 0.0136674, 0.0205518, 0.0290697, 0.0464277, 0.0819607, 0.154745, 0.301164, 0.618814", \
            "0.0117519, 0.0136823, 0.0205964, 0.0291219, 0.0464246, 0.0820321, 0.154763, 0.301255, 0.618831", \
            "0.0141257, 0.015835, 0.0221382, 0.0301343, 0.0468645, 0.0822271, 0.154796, 0.301022, 0.618771", \
            "0.0183535, 0.0200744, 0.0261941, 0.0336116, 0.0493354, 0.0834239, 0.155097, 0.30122, 0.618855", \
            "0.0252922, 0.0268129, 0.0329442, 0.0399988, 0.0543622, 0.0866066, 0.15674, 0.301616, 0.618529", \
            "0.0361274, 0.0375703, 0.0437793, 0.0508793, 0.0639659, 0.0931586, 0.160293, 0.303346, 0.619438", \
            "0.052828, 0.0541969, 0.0603721, 0.0683572, 0.0815045, 0.107789, 0.169334, 0.308266, 0.622346", \
            "0.079171, 0.0804275, 0.0868235, 0.0947729, 0.109988, 0.136086, 0.190953, 0.323156, 0.631583" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0211739, 0.0210406, 0.021412, 0.0219003, 0.0224626, 0.0229027, 0.0232074, 0.0242077, 0.0231004", \
            "0.0210271, 0.0209025, 0.021238, 0.0217245, 0.022287, 0.0227377, 0.0238476, 0.0234315, 0.0230741", \
            "0.0208343, 0.020702, 0.0210289, 0.0215195, 0.022056, 0.0225436, 0.0237684, 0.0229484, 0.0228364", \
            "0.0206753, 0.0205278, 0.0207775, 0.0212031, 0.0217682, 0.0224604, 0.0228827, 0.0226619, 0.0222159", \
            "0.0214595, 0.0211006, 0.0208783, 0.0210357, 0.0213972, 0.0216446, 0.0212986, 0.0193856, 0.0213051", \
            "0.023474, 0.0227621, 0.021885, 0.021796, 0.0218841, 0.0222265, 0.0224283, 0.019726, 0.0230605", \
            "0.0276562, 0.0265053, 0.0245295, 0.0238902, 0.023642, 0.0237733, 0.0240055, 0.0250281, 0.0182554", \
            "0.0357891, 0.0342007, 0.0307316, 0.0291362, 0.0281624, 0.0277301, 0.0277471, 0.0276887, 0.035956", \
            "0.0513004, 0.0493609, 0.0441945, 0.041003, 0.0386592, 0.0372408, 0.036574, 0.0365341, 0.0349912", \
            "0.0808602, 0.0786356, 0.0718604, 0.0666221, 0.0617859, 0.0583822, 0.0563268, 0.0552705, 0.0560297" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0265186, 0.0265768, 0.0272777, 0.0279338, 0.0285862, 0.0291295, 0.0294218, 0.0288113, 0.0295213", \
            "0.0264067, 0.0264613, 0.0271527, 0.027797, 0.0285051, 0.0290143, 0.0291992, 0.0289163, 0.0297553", \
            "0.0262679, 0.0263236, 0.026973, 0.0276073, 0.0282554, 0.0287021, 0.0289436, 0.0287028, 0.0295826", \
            "0.0261522, 0.0261695, 0.0266857, 0.0272385, 0.027898, 0.0283821, 0.0286341, 0.0291162, 0.0294642", \
            "0.0269312, 0.0266844, 0.026736, 0.0270572, 0.0275992, 0.0282502, 0.0288936, 0.0292604, 0.0291596", \
            "0.0287757, 0.0281614, 0.0276119, 0.0276725, 0.0280047, 0.0285447, 0.0291561, 0.0298693, 0.0316459", \
            "0.0328242, 0.031716, 0.0300941, 0.029712, 0.0296856, 0.0299944, 0.0304758, 0.0309594, 0.0321289", \
            "0.0409339, 0.0393359, 0.0360452, 0.0348185, 0.0341753, 0.0340166, 0.0342215, 0.0346719, 0.0351948", \
            "0.0564873, 0.0544533, 0.0492574, 0.0463812, 0.0445109, 0.0434975, 0.0431296, 0.0432669, 0.0435601", \
            "0.0859793, 0.0837674, 0.076698, 0.0714806, 0.067035, 0.0643467, 0.0628234, 0.0621671, 0.0620976" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00427552;
      rise_capacitance : 0.00427554;
      fall_capacitance : 0.0042755;
      max_transition : 2.5074;
      rise_capacitance_range (0.00421388, 0.00433614);
      fall_capacitance_range (0.00419863, 0.00438711);
    }
  }
}
