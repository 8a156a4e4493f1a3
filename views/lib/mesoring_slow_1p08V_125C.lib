/* mesoring_slow_1p08V_125C: written by mesoring characterise (mesoring/characterise/writer.py) from ngspice runs
   on the netlists that signoff extract writes; regenerate it, do not edit it. */
library (mesoring_slow_1p08V_125C) {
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
  lu_table_template (delay_8x8_300ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
  }
  power_lut_template (energy_8x8_300ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
  }
  lu_table_template (delay_8x8_1200ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
  }
  power_lut_template (energy_8x8_1200ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
  }
  lu_table_template (delay_8x8_2400ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
  }
  power_lut_template (energy_8x8_2400ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
  }
  lu_table_template (delay_8x8_4800ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
  }
  power_lut_template (energy_8x8_4800ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
  }
  cell (inv_x1) {
    area : 9.6768;
    cell_leakage_power : 303.455;
    leakage_power () {
      value : 131.915;
      when : "!A";
    }
    leakage_power () {
      value : 474.996;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.028485, 0.0444609, 0.0642881, 0.103366, 0.180987, 0.335777, 0.645773, 1.31917", \
            "0.0377805, 0.0536596, 0.0736042, 0.112885, 0.190768, 0.345895, 0.655634, 1.32799", \
            "0.0580706, 0.0789481, 0.0988992, 0.138251, 0.216365, 0.371878, 0.682142, 1.35315", \
            "0.0761082, 0.106392, 0.133055, 0.173393, 0.251516, 0.407192, 0.717743, 1.3896", \
            "0.0999619, 0.14494, 0.184781, 0.241174, 0.322564, 0.478212, 0.788994, 1.46143", \
            "0.129297, 0.195342, 0.255274, 0.340795, 0.457405, 0.621128, 0.931838, 1.60454", \
            "0.162965, 0.257047, 0.345169, 0.474074, 0.65206, 0.889528, 1.21793, 1.89046", \
            "0.197522, 0.328173, 0.453627, 0.642276, 0.910588, 1.2743, 1.75368, 2.46335" \
          );
        }
        rise_transition (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0197856, 0.0413781, 0.06917, 0.124782, 0.235957, 0.45835, 0.903094, 1.86659", \
            "0.0211324, 0.0413922, 0.0691754, 0.124786, 0.235977, 0.458356, 0.903094, 1.86673", \
            "0.0348382, 0.0487831, 0.0716275, 0.124794, 0.235947, 0.458356, 0.903028, 1.8667", \
            "0.0514944, 0.0684132, 0.0858815, 0.13028, 0.235964, 0.45836, 0.903107, 1.86679", \
            "0.0784205, 0.103357, 0.12549, 0.160487, 0.247753, 0.458376, 0.903131, 1.86675", \
            "0.120303, 0.158956, 0.192351, 0.239546, 0.310205, 0.482682, 0.903151, 1.86668", \
            "0.18575, 0.244515, 0.296693, 0.369288, 0.467332, 0.609451, 0.952737, 1.86675", \
            "0.292607, 0.377755, 0.456703, 0.570213, 0.722647, 0.92292, 1.20786, 1.95683" \
          );
        }
        cell_fall (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0263523, 0.0399159, 0.0567264, 0.0898814, 0.155766, 0.287187, 0.550458, 1.12273", \
            "0.0358854, 0.0494449, 0.0663876, 0.0997286, 0.165843, 0.297579, 0.560536, 1.13182", \
            "0.0560675, 0.0750798, 0.0924693, 0.125889, 0.192213, 0.324264, 0.587781, 1.15755", \
            "0.0748147, 0.102411, 0.1267, 0.16209, 0.228372, 0.360536, 0.624308, 1.19493", \
            "0.100913, 0.142099, 0.178465, 0.229851, 0.30154, 0.433541, 0.697413, 1.26858", \
            "0.135521, 0.19661, 0.251638, 0.329842, 0.436125, 0.580677, 0.844088, 1.41534", \
            "0.180122, 0.26845, 0.350303, 0.468946, 0.631849, 0.848372, 1.13865, 1.70878", \
            "0.236538, 0.361051, 0.479218, 0.655154, 0.902583, 1.23547, 1.67274, 2.29827" \
          );
        }
        fall_transition (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0157274, 0.0329683, 0.0551212, 0.099435, 0.188041, 0.365324, 0.71977, 1.48782", \
            "0.0173334, 0.0329678, 0.0551267, 0.0994322, 0.188064, 0.36532, 0.719795, 1.48789", \
            "0.0303981, 0.041072, 0.0583102, 0.0994564, 0.188073, 0.365322, 0.719841, 1.48778", \
            "0.0460962, 0.0601518, 0.0733384, 0.106434, 0.188165, 0.365292, 0.719858, 1.48781", \
            "0.072129, 0.0931743, 0.111487, 0.13847, 0.202881, 0.365733, 0.719846, 1.48789", \
            "0.113604, 0.146888, 0.175051, 0.214174, 0.269121, 0.395965, 0.720566, 1.48783", \
            "0.17916, 0.231534, 0.276611, 0.337964, 0.419303, 0.530401, 0.781989, 1.48856", \
            "0.286363, 0.365325, 0.435976, 0.534335, 0.663366, 0.829659, 1.05318, 1.60258" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00356133, 0.00368053, 0.00375186, 0.00377872, 0.00393339, 0.00378186, 0.00396519, 0.0037694", \
            "0.00346686, 0.00358847, 0.003674, 0.00372261, 0.003823, 0.00380336, 0.00386518, 0.00378943", \
            "0.00341442, 0.00348391, 0.00354927, 0.00364455, 0.00370002, 0.00374087, 0.00372478, 0.00342014", \
            "0.0034376, 0.00346269, 0.00349749, 0.00357276, 0.00365473, 0.00371973, 0.00371972, 0.00360284", \
            "0.00358221, 0.00354248, 0.00352997, 0.00354689, 0.00360258, 0.00366509, 0.00370719, 0.00367791", \
            "0.00396486, 0.00383056, 0.00375125, 0.00368197, 0.00365326, 0.00366022, 0.00369634, 0.00369676", \
            "0.00488976, 0.00460495, 0.00440642, 0.00419132, 0.00399204, 0.00384614, 0.00377241, 0.0037384", \
            "0.00696918, 0.00645088, 0.00604658, 0.00556941, 0.00507125, 0.00461161, 0.00423979, 0.00398574" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-0.000323916, -0.000193748, -0.000141643, -9.63915e-05, -0.000198739, -1.0704e-05, -0.000120461, 9.28249e-06", \
            "-0.000425562, -0.000292547, -0.000215797, -0.000141648, -0.000148493, -0.000113406, -8.26387e-05, -1.99105e-05", \
            "-0.000500663, -0.000410271, -0.000329115, -0.000242346, -0.000155556, -0.000106661, -8.91776e-05, -5.41056e-05", \
            "-0.000472726, -0.000439293, -0.000387439, -0.000307316, -0.000219773, -0.00015003, -9.42259e-05, -8.51602e-05", \
            "-0.000331263, -0.000365494, -0.000363093, -0.000334512, -0.000270062, -0.000192273, -0.000130192, -9.07828e-05", \
            "7.72555e-05, -5.23025e-05, -0.000133589, -0.000199247, -0.000226282, -0.000200585, -0.000152726, -0.000107202", \
            "0.00103851, 0.000765378, 0.000563741, 0.000340421, 0.000138084, -2.53897e-06, -6.37334e-05, -7.32832e-05", \
            "0.00315824, 0.00268232, 0.00229561, 0.00181979, 0.00130393, 0.000820099, 0.000444097, 0.000197725" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00348856;
      rise_capacitance : 0.00348834;
      fall_capacitance : 0.00348878;
      max_transition : 2.5074;
      rise_capacitance_range (0.00346168, 0.00351281);
      fall_capacitance_range (0.00346264, 0.00351117);
    }
  }
  cell (inv_x4) {
    area : 16.9344;
    cell_leakage_power : 1213.55;
    leakage_power () {
      value : 527.145;
      when : "!A";
    }
    leakage_power () {
      value : 1899.95;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0243316, 0.04036, 0.0601824, 0.0992351, 0.176829, 0.331621, 0.642142, 1.31493", \
            "0.0337938, 0.0496293, 0.0695453, 0.108794, 0.186634, 0.341748, 0.651471, 1.32382", \
            "0.0512543, 0.074532, 0.0949525, 0.134238, 0.212303, 0.367763, 0.678002, 1.34899", \
            "0.06654, 0.100283, 0.128479, 0.169453, 0.247521, 0.403111, 0.713637, 1.38545", \
            "0.086361, 0.136172, 0.178292, 0.236503, 0.318642, 0.474219, 0.784913, 1.45731", \
            "0.110263, 0.182687, 0.245823, 0.334044, 0.452678, 0.617214, 0.927824, 1.60045", \
            "0.136891, 0.239243, 0.33155, 0.464213, 0.64519, 0.884722, 1.21402, 1.88643", \
            "0.162328, 0.303613, 0.434469, 0.628048, 0.900532, 1.2673, 1.74884, 2.45942" \
          );
        }
        rise_transition (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0153194, 0.0369297, 0.0647299, 0.120303, 0.231501, 0.453852, 0.898644, 1.86187", \
            "0.0178997, 0.0369525, 0.0647291, 0.120304, 0.231516, 0.453867, 0.89866, 1.8622", \
            "0.0317607, 0.0458897, 0.0679163, 0.120325, 0.231495, 0.453882, 0.898641, 1.8623", \
            "0.047044, 0.0657296, 0.0831429, 0.126606, 0.231499, 0.453877, 0.898677, 1.86234", \
            "0.071496, 0.0993909, 0.12267, 0.157904, 0.244075, 0.453896, 0.898614, 1.86223", \
            "0.109468, 0.15261, 0.187993, 0.236638, 0.307616, 0.479161, 0.898725, 1.8623", \
            "0.169748, 0.234435, 0.289625, 0.364741, 0.464409, 0.606973, 0.949124, 1.86219", \
            "0.269888, 0.362618, 0.445694, 0.562701, 0.717816, 0.920016, 1.20554, 1.95327" \
          );
        }
        cell_fall (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0227304, 0.0363708, 0.0531724, 0.0863133, 0.152194, 0.283607, 0.546866, 1.11912", \
            "0.0322635, 0.0459608, 0.0628787, 0.0961915, 0.162288, 0.293998, 0.556956, 1.12824", \
            "0.0498391, 0.0710308, 0.0890581, 0.122424, 0.188691, 0.320719, 0.584207, 1.15396", \
            "0.0660322, 0.0968143, 0.122516, 0.158691, 0.224916, 0.357027, 0.620763, 1.19135", \
            "0.0883039, 0.134024, 0.1725, 0.225553, 0.298147, 0.430081, 0.693897, 1.26503", \
            "0.117613, 0.184883, 0.242919, 0.323622, 0.431792, 0.577287, 0.84061, 1.41182", \
            "0.155177, 0.251669, 0.337614, 0.459828, 0.625475, 0.843953, 1.13527, 1.70532", \
            "0.202505, 0.337484, 0.461162, 0.641818, 0.893163, 1.22907, 1.6683, 2.29488" \
          );
        }
        fall_transition (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.012184, 0.02942, 0.0515771, 0.0958778, 0.184485, 0.361722, 0.716253, 1.48427", \
            "0.0150235, 0.0295325, 0.0515605, 0.0958906, 0.18451, 0.361724, 0.716222, 1.48439", \
            "0.0279672, 0.039151, 0.0555049, 0.0960765, 0.184517, 0.361757, 0.716298, 1.48432", \
            "0.0425514, 0.0580992, 0.071593, 0.103698, 0.184803, 0.361783, 0.716299, 1.48434", \
            "0.0663605, 0.0900386, 0.109307, 0.136777, 0.200247, 0.362341, 0.716322, 1.4844", \
            "0.104209, 0.141706, 0.171621, 0.211936, 0.267553, 0.393297, 0.717239, 1.48436", \
            "0.164739, 0.222919, 0.270787, 0.334306, 0.417069, 0.528875, 0.779212, 1.48513", \
            "0.265169, 0.351827, 0.426428, 0.528219, 0.659548, 0.827405, 1.05151, 1.59999" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0112452, 0.0117611, 0.0120485, 0.0121446, 0.0127581, 0.0121412, 0.0124992, 0.011317", \
            "0.0109627, 0.0114407, 0.0117706, 0.0119446, 0.0123297, 0.0122354, 0.0124777, 0.0123092", \
            "0.0108639, 0.011104, 0.0113376, 0.0116836, 0.0118722, 0.012008, 0.0119257, 0.0106915", \
            "0.0110316, 0.0110808, 0.0111855, 0.0114432, 0.0117269, 0.0119486, 0.0119214, 0.0114322", \
            "0.0116963, 0.0114591, 0.0113717, 0.0113966, 0.0115698, 0.0117705, 0.0118973, 0.0117549", \
            "0.0133522, 0.0126871, 0.0123161, 0.0119915, 0.0118271, 0.0118031, 0.0118954, 0.0118519", \
            "0.0172387, 0.015897, 0.015016, 0.014089, 0.0132389, 0.0126039, 0.0122568, 0.0120623", \
            "0.0258066, 0.0234536, 0.0216985, 0.0196822, 0.0176163, 0.0157208, 0.0141809, 0.0131032" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "-0.00234201, -0.00176538, -0.00155643, -0.00138278, -0.00179754, -0.00105566, -0.00149649, -0.000983604", \
            "-0.00266693, -0.0021265, -0.0018277, -0.00154165, -0.00158708, -0.00145726, -0.00134148, -0.0010867", \
            "-0.00283652, -0.00251773, -0.00221702, -0.0019045, -0.001583, -0.00141143, -0.00135768, -0.00121936", \
            "-0.00263848, -0.00256484, -0.002392, -0.00211765, -0.00180925, -0.00156518, -0.00136161, -0.00134368", \
            "-0.00197802, -0.0021972, -0.00223208, -0.00216449, -0.00196034, -0.00169548, -0.00148346, -0.00135057", \
            "-0.000221629, -0.000861581, -0.00124383, -0.0015601, -0.00172515, -0.00167843, -0.00153861, -0.00139494", \
            "0.00379039, 0.00251956, 0.00162956, 0.000667179, -0.000201699, -0.000823595, -0.00112921, -0.00122063", \
            "0.0124836, 0.0103428, 0.00867583, 0.00666889, 0.00452939, 0.00253091, 0.00096738, -8.44427e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0119419;
      rise_capacitance : 0.011941;
      fall_capacitance : 0.0119428;
      max_transition : 2.5074;
      rise_capacitance_range (0.011848, 0.012021);
      fall_capacitance_range (0.0118043, 0.0120142);
    }
  }
  cell (buf_x8) {
    area : 36.288;
    cell_leakage_power : 3337.35;
    leakage_power () {
      value : 4195.41;
      when : "!A";
    }
    leakage_power () {
      value : 2479.28;
      when : "A";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0763958, 0.0950678, 0.115818, 0.155439, 0.233357, 0.38833, 0.698404, 1.37178", \
            "0.085997, 0.104615, 0.125357, 0.165035, 0.243102, 0.398409, 0.708297, 1.3809", \
            "0.112032, 0.130499, 0.151203, 0.190927, 0.269163, 0.42475, 0.735125, 1.40592", \
            "0.146013, 0.164619, 0.185212, 0.224858, 0.303116, 0.458768, 0.76937, 1.43934", \
            "0.198088, 0.219197, 0.240367, 0.279908, 0.357729, 0.513252, 0.824102, 1.49734", \
            "0.270747, 0.296923, 0.320303, 0.360309, 0.437792, 0.592727, 0.902933, 1.57606", \
            "0.367454, 0.401544, 0.430367, 0.473708, 0.550874, 0.704781, 1.01432, 1.68625", \
            "0.494215, 0.537974, 0.575724, 0.628865, 0.71002, 0.862649, 1.17057, 1.8415" \
          );
        }
        rise_transition (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.024769, 0.0442764, 0.0708304, 0.125582, 0.236451, 0.45868, 0.903219, 1.86668", \
            "0.0247821, 0.044287, 0.070842, 0.125584, 0.236428, 0.458713, 0.903373, 1.86664", \
            "0.0249575, 0.0444213, 0.0708765, 0.125603, 0.236442, 0.45876, 0.90348, 1.86663", \
            "0.0275731, 0.0454772, 0.0712964, 0.12567, 0.236474, 0.458749, 0.90339, 1.86678", \
            "0.0366806, 0.0522289, 0.0754651, 0.127357, 0.236855, 0.458752, 0.903453, 1.86693", \
            "0.0524952, 0.0666674, 0.0862661, 0.133499, 0.239574, 0.459815, 0.903659, 1.86712", \
            "0.0770618, 0.0926057, 0.109555, 0.148833, 0.247052, 0.463411, 0.905417, 1.8676", \
            "0.113835, 0.133106, 0.151167, 0.184266, 0.267971, 0.472396, 0.910367, 1.87019" \
          );
        }
        cell_fall (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0849503, 0.10386, 0.123207, 0.158064, 0.224799, 0.356652, 0.620126, 1.19318", \
            "0.0942185, 0.113087, 0.132447, 0.167356, 0.234239, 0.366372, 0.62974, 1.20187", \
            "0.119497, 0.138253, 0.157621, 0.192613, 0.259651, 0.392097, 0.656041, 1.22649", \
            "0.152861, 0.171695, 0.191089, 0.226131, 0.29323, 0.425727, 0.689792, 1.25992", \
            "0.204127, 0.225301, 0.245705, 0.281279, 0.348182, 0.480533, 0.744772, 1.31693", \
            "0.273587, 0.299121, 0.321877, 0.358949, 0.426376, 0.558634, 0.822024, 1.39381", \
            "0.36197, 0.394121, 0.421662, 0.462722, 0.531437, 0.662978, 0.92613, 1.49679", \
            "0.470022, 0.510722, 0.545901, 0.595601, 0.670017, 0.801975, 1.06377, 1.63356" \
          );
        }
        fall_transition (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0268605, 0.043219, 0.0640501, 0.10665, 0.19403, 0.370817, 0.725093, 1.49309", \
            "0.0268752, 0.0432451, 0.0640612, 0.106673, 0.194037, 0.370825, 0.725101, 1.49299", \
            "0.0270068, 0.0433828, 0.0641291, 0.106678, 0.19402, 0.370826, 0.725235, 1.49332", \
            "0.0289526, 0.0443042, 0.0646554, 0.106901, 0.19409, 0.370842, 0.725254, 1.49333", \
            "0.0380008, 0.0516864, 0.0700926, 0.109809, 0.195028, 0.370911, 0.725246, 1.49318", \
            "0.0537648, 0.0663483, 0.0823727, 0.118639, 0.200076, 0.373059, 0.725724, 1.49338", \
            "0.0783092, 0.091662, 0.105939, 0.136881, 0.211005, 0.378781, 0.728963, 1.49436", \
            "0.115177, 0.130754, 0.145964, 0.173131, 0.235827, 0.391913, 0.735871, 1.49851" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0204372, 0.021531, 0.0221512, 0.0226275, 0.0220375, 0.0226224, 0.0236031, 0.0145288", \
            "0.0201822, 0.0211795, 0.0217886, 0.0222537, 0.0223826, 0.0232062, 0.0233897, 0.0236947", \
            "0.0196907, 0.0204865, 0.0210458, 0.0216311, 0.0220959, 0.0224473, 0.0228597, 0.0226325", \
            "0.0194234, 0.0200863, 0.0205803, 0.0211593, 0.0216342, 0.021793, 0.0219305, 0.0187968", \
            "0.0197156, 0.020108, 0.0204927, 0.021026, 0.0215867, 0.0220732, 0.0222026, 0.019056", \
            "0.0209882, 0.0210269, 0.0212475, 0.021651, 0.0221568, 0.0226801, 0.0230046, 0.0245782", \
            "0.0244133, 0.0238093, 0.0237676, 0.0239413, 0.0243199, 0.0248077, 0.0252959, 0.0258502", \
            "0.0324156, 0.0305517, 0.0300586, 0.0298709, 0.029966, 0.0302847, 0.030749, 0.0309803" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0309732, 0.0320969, 0.0327529, 0.0331516, 0.0339013, 0.0335016, 0.0334783, 0.033463", \
            "0.0307053, 0.0317831, 0.0324276, 0.0328191, 0.0333208, 0.0343537, 0.0330436, 0.029678", \
            "0.030255, 0.0311365, 0.0317186, 0.0323591, 0.0327259, 0.0324826, 0.03298, 0.0311389", \
            "0.0300072, 0.0307327, 0.0312759, 0.0319209, 0.0324217, 0.0327662, 0.0326373, 0.033213", \
            "0.0303574, 0.0307516, 0.0311609, 0.0317508, 0.0323437, 0.0327595, 0.0330426, 0.033274", \
            "0.0316737, 0.0316098, 0.031863, 0.0323122, 0.0328998, 0.0333951, 0.0337707, 0.0339136", \
            "0.0351819, 0.0343658, 0.0342913, 0.0344947, 0.0349097, 0.0354206, 0.0358605, 0.0362477", \
            "0.0431944, 0.0411242, 0.0404631, 0.0402073, 0.0403243, 0.0406945, 0.0411168, 0.0415011" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00904722;
      rise_capacitance : 0.00904657;
      fall_capacitance : 0.00904786;
      max_transition : 2.5074;
      rise_capacitance_range (0.00894892, 0.00910823);
      fall_capacitance_range (0.00890858, 0.00909977);
    }
  }
  cell (clkbuf_x16) {
    area : 62.8992;
    cell_leakage_power : 8447.69;
    leakage_power () {
      value : 11395.7;
      when : "!A";
    }
    leakage_power () {
      value : 5499.69;
      when : "A";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 4.8;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.088174, 0.104172, 0.12036, 0.149401, 0.205012, 0.314905, 0.534629, 1.01224", \
            "0.0976386, 0.113614, 0.129799, 0.158873, 0.214621, 0.324821, 0.544238, 1.02111", \
            "0.123601, 0.139492, 0.155632, 0.184733, 0.240596, 0.351092, 0.571265, 1.04653", \
            "0.159283, 0.175161, 0.191269, 0.220342, 0.276194, 0.386651, 0.606704, 1.08239", \
            "0.21846, 0.23692, 0.254059, 0.283361, 0.338847, 0.449144, 0.669571, 1.14663", \
            "0.303078, 0.326531, 0.346892, 0.378355, 0.434132, 0.543765, 0.763208, 1.24019", \
            "0.420834, 0.450977, 0.477084, 0.514387, 0.572598, 0.681411, 0.899873, 1.37537", \
            "0.585604, 0.623295, 0.657348, 0.705247, 0.772707, 0.883094, 1.0997, 1.5735" \
          );
        }
        rise_transition (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0275272, 0.0407902, 0.0584404, 0.0956962, 0.173126, 0.33022, 0.64519, 1.32813", \
            "0.0275169, 0.0408092, 0.058469, 0.0956982, 0.173119, 0.330252, 0.645179, 1.32827", \
            "0.0276025, 0.0409304, 0.0585259, 0.095758, 0.173136, 0.330227, 0.64535, 1.32805", \
            "0.0290189, 0.0416543, 0.0589297, 0.0959111, 0.173177, 0.330258, 0.645343, 1.32823", \
            "0.0392477, 0.0498254, 0.0646376, 0.0986453, 0.173937, 0.330257, 0.645397, 1.32811", \
            "0.0567756, 0.0672915, 0.0800859, 0.109487, 0.179245, 0.332135, 0.645705, 1.32827", \
            "0.0838022, 0.0957658, 0.108463, 0.133079, 0.193513, 0.338616, 0.648705, 1.32931", \
            "0.123841, 0.138597, 0.153584, 0.177432, 0.227442, 0.356149, 0.656471, 1.33342" \
          );
        }
        cell_fall (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0854489, 0.103784, 0.123028, 0.157921, 0.22476, 0.35671, 0.620307, 1.1934", \
            "0.0948185, 0.11311, 0.132353, 0.167296, 0.234289, 0.366517, 0.629966, 1.20214", \
            "0.119996, 0.138141, 0.157349, 0.19235, 0.25952, 0.392084, 0.656096, 1.2265", \
            "0.152898, 0.171041, 0.190223, 0.225233, 0.292456, 0.425112, 0.689289, 1.25946", \
            "0.203097, 0.22322, 0.243237, 0.278613, 0.345575, 0.478063, 0.742426, 1.3147", \
            "0.270064, 0.294012, 0.316121, 0.352733, 0.419979, 0.552263, 0.815725, 1.38763", \
            "0.351777, 0.381734, 0.408306, 0.448518, 0.516739, 0.648082, 0.911179, 1.48185", \
            "0.442455, 0.479869, 0.513572, 0.562161, 0.635706, 0.767001, 1.02846, 1.59804" \
          );
        }
        fall_transition (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0278007, 0.0440632, 0.0649648, 0.107763, 0.195316, 0.37218, 0.726488, 1.4944", \
            "0.0278186, 0.0440909, 0.0649786, 0.107773, 0.195314, 0.372177, 0.72649, 1.49441", \
            "0.0279269, 0.0442263, 0.0650732, 0.10779, 0.195292, 0.372177, 0.726576, 1.49441", \
            "0.0298238, 0.0451647, 0.0655775, 0.108002, 0.195371, 0.372186, 0.726599, 1.49468", \
            "0.0387061, 0.0523268, 0.0708302, 0.110792, 0.196259, 0.372228, 0.726612, 1.49455", \
            "0.0543432, 0.0668704, 0.0830729, 0.119384, 0.201203, 0.374232, 0.72703, 1.49473", \
            "0.0795217, 0.0926804, 0.106896, 0.137709, 0.212059, 0.379959, 0.730143, 1.49577", \
            "0.117907, 0.133381, 0.148162, 0.175008, 0.238046, 0.393535, 0.737234, 1.49997" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0499601, 0.0520624, 0.0534529, 0.054762, 0.0541699, 0.0547733, 0.056417, 0.0565789", \
            "0.049435, 0.0513907, 0.0527675, 0.054115, 0.0545199, 0.055368, 0.0572085, 0.0579637", \
            "0.0486001, 0.0501998, 0.0514343, 0.0527368, 0.0538388, 0.0552092, 0.0564196, 0.0544527", \
            "0.0481778, 0.0494045, 0.0504522, 0.0517391, 0.0529072, 0.0535894, 0.0530721, 0.0542292", \
            "0.0489521, 0.049548, 0.0501929, 0.0513647, 0.0526252, 0.0536208, 0.0538293, 0.0500306", \
            "0.0521135, 0.0516102, 0.0519199, 0.0526727, 0.0537505, 0.0548711, 0.0559731, 0.0622094", \
            "0.0603825, 0.0578645, 0.0573305, 0.0574126, 0.0580626, 0.0590852, 0.0600579, 0.0601753", \
            "0.0788692, 0.0729243, 0.0707951, 0.069711, 0.0695097, 0.0699865, 0.0708729, 0.0715971" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0686016, 0.071114, 0.0728775, 0.0741768, 0.0760433, 0.075392, 0.0729091, 0.0785437", \
            "0.0681743, 0.0705818, 0.0722796, 0.0735432, 0.0749719, 0.078733, 0.0743573, 0.0643793", \
            "0.067301, 0.0692192, 0.0706445, 0.072427, 0.0736332, 0.0728321, 0.0742723, 0.0672202", \
            "0.0667241, 0.0682647, 0.0695198, 0.0711829, 0.072647, 0.0737663, 0.0737342, 0.0751304", \
            "0.0674462, 0.0682238, 0.0691004, 0.0705125, 0.0721077, 0.0733721, 0.0743068, 0.0751141", \
            "0.0702242, 0.0699741, 0.070445, 0.0714214, 0.0728771, 0.0742746, 0.0754668, 0.0759157", \
            "0.0777935, 0.0758015, 0.0754674, 0.0757669, 0.0766635, 0.0779749, 0.0792522, 0.0803775", \
            "0.0952944, 0.09023, 0.0884366, 0.0875361, 0.0875567, 0.0883422, 0.0894709, 0.0907339" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0176336;
      rise_capacitance : 0.0176319;
      fall_capacitance : 0.0176352;
      max_transition : 2.5074;
      rise_capacitance_range (0.0174317, 0.0177058);
      fall_capacitance_range (0.0173965, 0.0177892);
    }
  }
  cell (tiehi) {
    area : 9.6768;
    cell_leakage_power : 5.18981;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (tielo) {
    area : 9.6768;
    cell_leakage_power : 3.98613;
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
  cell (fill) {
    area : 2.4192;
    cell_leakage_power : 0;
  }
}
