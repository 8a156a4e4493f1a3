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
            "0.00356523, 0.00368884, 0.00374618, 0.003784, 0.00376698, 0.00384396, 0.00384466, 0.00384452", \
            "0.00346517, 0.00358724, 0.00366699, 0.00373624, 0.00376566, 0.00375991, 0.00384032, 0.00385638", \
            "0.0034118, 0.0034822, 0.00355235, 0.00363823, 0.00371344, 0.00375078, 0.00371282, 0.00344592", \
            "0.00343994, 0.00346434, 0.00350313, 0.00357216, 0.00365482, 0.00371895, 0.00373651, 0.00358624", \
            "0.00357956, 0.00354101, 0.00353375, 0.00355062, 0.00360294, 0.00367138, 0.00371583, 0.00368329", \
            "0.00396512, 0.00383304, 0.00375268, 0.00368434, 0.00364863, 0.00366027, 0.00369716, 0.00369917", \
            "0.00489083, 0.00460636, 0.00440621, 0.00418969, 0.00399242, 0.0038453, 0.00377213, 0.00374175", \
            "0.00696773, 0.00644961, 0.00604667, 0.00557052, 0.00507193, 0.00461042, 0.00424176, 0.00398674" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-0.000319553, -0.000194098, -0.000138827, -0.000100294, -6.78198e-05, -6.355e-05, -4.63505e-05, -3.75404e-05", \
            "-0.00042725, -0.000292859, -0.000213751, -0.000150146, -0.000100734, -7.97281e-05, -6.37354e-05, -6.0531e-05", \
            "-0.00049947, -0.000410671, -0.000329368, -0.000238852, -0.000163603, -0.000113093, -8.19155e-05, -7.16817e-05", \
            "-0.000475215, -0.00044012, -0.000387982, -0.000307144, -0.000219817, -0.000149603, -0.000103797, -7.62582e-05", \
            "-0.000329019, -0.000364221, -0.000365756, -0.000335368, -0.00027017, -0.00019481, -0.000134075, -9.33243e-05", \
            "7.70714e-05, -5.40877e-05, -0.000134607, -0.000200799, -0.00022523, -0.000200594, -0.000152939, -0.000107913", \
            "0.00103785, 0.000764492, 0.000563874, 0.000341456, 0.000137863, -2.42292e-06, -6.35914e-05, -7.3378e-05", \
            "0.00315908, 0.00268307, 0.00229556, 0.00181914, 0.00130354, 0.000820757, 0.000444162, 0.000197979" \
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
            "0.0112628, 0.0117969, 0.0120249, 0.012166, 0.0120919, 0.0123901, 0.0123709, 0.0123714", \
            "0.0109553, 0.0114358, 0.0117425, 0.0119992, 0.0121004, 0.0120616, 0.0123783, 0.0123929", \
            "0.010858, 0.0110977, 0.0113492, 0.0116587, 0.0119252, 0.0120474, 0.0118781, 0.0107942", \
            "0.0110409, 0.0110858, 0.0112058, 0.0114409, 0.0117273, 0.0119456, 0.0119879, 0.0113663", \
            "0.0116859, 0.0114533, 0.0113852, 0.0114099, 0.0115711, 0.0117948, 0.0119311, 0.0117761", \
            "0.0133532, 0.0126968, 0.0123217, 0.0120005, 0.0118107, 0.0118033, 0.0118986, 0.0118613", \
            "0.0172428, 0.0159024, 0.0150151, 0.0140825, 0.0132403, 0.0126011, 0.0122557, 0.0120748", \
            "0.0258011, 0.0234487, 0.0216988, 0.0196866, 0.017619, 0.0157162, 0.0141871, 0.0131066" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "-0.00232363, -0.00176774, -0.00154527, -0.00139796, -0.00127936, -0.00126539, -0.00120237, -0.00117002", \
            "-0.00267299, -0.00212703, -0.00181731, -0.00157726, -0.00139772, -0.00132181, -0.00126527, -0.00125112", \
            "-0.00283012, -0.00251797, -0.00221987, -0.00188907, -0.00161796, -0.00143842, -0.00132746, -0.00129196", \
            "-0.00264831, -0.00256874, -0.0023975, -0.00211668, -0.00180947, -0.00156328, -0.00140314, -0.0013053", \
            "-0.00196923, -0.00219219, -0.00224278, -0.00216953, -0.00196094, -0.00170812, -0.00150197, -0.00136242", \
            "-0.000222345, -0.000868591, -0.00124785, -0.00156628, -0.0017191, -0.00167849, -0.00153992, -0.00139911", \
            "0.00378784, 0.00251609, 0.00163008, 0.000671289, -0.00020258, -0.00082274, -0.0011286, -0.00122389", \
            "0.0124868, 0.0103457, 0.00867563, 0.0066663, 0.0045278, 0.00253354, 0.000966424, -8.45303e-05" \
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
            "0.0204361, 0.0215194, 0.022159, 0.0226318, 0.0229008, 0.0230563, 0.0234095, 0.0231992", \
            "0.0201821, 0.0211804, 0.0217941, 0.022299, 0.0226554, 0.0229772, 0.0234092, 0.022875", \
            "0.0196872, 0.0204849, 0.0210504, 0.0216276, 0.0221255, 0.0224917, 0.0226634, 0.0220644", \
            "0.0194701, 0.0200918, 0.020585, 0.0211591, 0.0216343, 0.0217899, 0.0220793, 0.0184671", \
            "0.0197239, 0.0201117, 0.0205042, 0.0210267, 0.0215862, 0.0220603, 0.0221856, 0.0190594", \
            "0.0209875, 0.02102, 0.0212435, 0.0216454, 0.0221562, 0.02268, 0.0230029, 0.0245747", \
            "0.0244107, 0.0238058, 0.0237681, 0.0239453, 0.024319, 0.0248083, 0.0252964, 0.0258422", \
            "0.032419, 0.0305546, 0.0300584, 0.0298683, 0.0299644, 0.0302873, 0.0307474, 0.03098" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0309846, 0.0321195, 0.0327335, 0.0331734, 0.0333322, 0.0335994, 0.0335225, 0.0332315", \
            "0.0307021, 0.0317794, 0.0324, 0.0328749, 0.0331124, 0.0332045, 0.0331485, 0.0331536", \
            "0.0302468, 0.0311302, 0.0317341, 0.0322933, 0.0326777, 0.0328436, 0.032732, 0.0325253", \
            "0.0300567, 0.0307465, 0.0313084, 0.031917, 0.0324225, 0.0327589, 0.0328433, 0.0330489", \
            "0.0303472, 0.0307444, 0.0311919, 0.0317724, 0.0323459, 0.0327964, 0.0330931, 0.0333043", \
            "0.0316746, 0.0316197, 0.0318689, 0.0323215, 0.0328799, 0.0333954, 0.0337755, 0.0339285", \
            "0.0351861, 0.0343714, 0.0342904, 0.034488, 0.0349112, 0.035418, 0.0358591, 0.0362686", \
            "0.0431885, 0.0411191, 0.0404635, 0.040212, 0.0403271, 0.0406897, 0.0411221, 0.0415058" \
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
            "0.0499515, 0.0520181, 0.0534852, 0.0547369, 0.0555532, 0.0559255, 0.0573722, 0.0572235", \
            "0.0494368, 0.0513954, 0.0527977, 0.0540677, 0.0549651, 0.0553957, 0.0573932, 0.056294", \
            "0.0486028, 0.0502015, 0.0514321, 0.0527518, 0.0539321, 0.055189, 0.0561496, 0.0541865", \
            "0.0482302, 0.0494141, 0.050472, 0.0517366, 0.0529082, 0.0535668, 0.0546462, 0.0544219", \
            "0.0489698, 0.0495404, 0.0502851, 0.0513888, 0.0526252, 0.0536056, 0.0537887, 0.0500003", \
            "0.0521118, 0.0515934, 0.0519104, 0.0526587, 0.0537332, 0.0548712, 0.0559723, 0.0621956", \
            "0.0603761, 0.0578561, 0.0573317, 0.0574224, 0.0580605, 0.0590873, 0.0600588, 0.0601909", \
            "0.0788775, 0.0729314, 0.0707946, 0.0697048, 0.0695059, 0.0699928, 0.070867, 0.0716039" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0686292, 0.0711646, 0.0728352, 0.0742216, 0.0748976, 0.0756903, 0.0756053, 0.0751731", \
            "0.0681666, 0.0705738, 0.0722159, 0.0736648, 0.0745337, 0.0749497, 0.0748909, 0.0751377", \
            "0.0672779, 0.0692047, 0.0706866, 0.0722397, 0.0734576, 0.0741014, 0.0740736, 0.0737215", \
            "0.0668442, 0.0683009, 0.0696038, 0.0711733, 0.0726488, 0.07375, 0.0741635, 0.0748125", \
            "0.0674216, 0.0682066, 0.0691782, 0.0705682, 0.0721132, 0.0734658, 0.074434, 0.0751879", \
            "0.0702266, 0.0699984, 0.0704592, 0.0714439, 0.0728275, 0.0742753, 0.0754793, 0.0759532", \
            "0.0778038, 0.0758154, 0.0754653, 0.0757504, 0.0766671, 0.0779686, 0.0792488, 0.0804347", \
            "0.0952803, 0.0902174, 0.0884375, 0.0875474, 0.0875637, 0.0883306, 0.0894833, 0.0907468" \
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
