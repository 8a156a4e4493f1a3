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
  lu_table_template (delay_8x8_300ff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
  }
  power_lut_template (energy_8x8_300ff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0195194, 0.0218081, 0.0372628, 0.0567267, 0.0956713, 0.173376, 0.328642, 0.639134, 1.31184", \
            "0.0212646, 0.0236236, 0.0393233, 0.0589214, 0.0977914, 0.17535, 0.330658, 0.641173, 1.3139", \
            "0.0255035, 0.0278683, 0.0437562, 0.0635364, 0.10258, 0.18018, 0.334952, 0.644951, 1.31834", \
            "0.0349169, 0.0372137, 0.0530092, 0.0728943, 0.112129, 0.189978, 0.345081, 0.654809, 1.32716", \
            "0.0532736, 0.0573252, 0.0783034, 0.0982631, 0.13756, 0.215622, 0.371096, 0.681337, 1.35233", \
            "0.0693571, 0.0752251, 0.105643, 0.132385, 0.172748, 0.250816, 0.406438, 0.716957, 1.38879", \
            "0.0903253, 0.0989166, 0.14406, 0.184009, 0.24049, 0.321913, 0.477506, 0.788235, 1.46064", \
            "0.115766, 0.128075, 0.194287, 0.254363, 0.340002, 0.456715, 0.620474, 0.931125, 1.60378", \
            "0.144365, 0.161512, 0.25582, 0.344086, 0.473125, 0.651254, 0.888832, 1.21727, 1.88974", \
            "0.1724, 0.195792, 0.326751, 0.452358, 0.641161, 0.909638, 1.27348, 1.75298, 2.46269" \
          );
        }
        rise_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0165595, 0.0196332, 0.0412549, 0.0690362, 0.12462, 0.235817, 0.458065, 0.902632, 1.86598", \
            "0.016558, 0.0196462, 0.0412532, 0.0690364, 0.124622, 0.235802, 0.458213, 0.902756, 1.86594", \
            "0.0165657, 0.0196466, 0.0412584, 0.069045, 0.124641, 0.235799, 0.458211, 0.90296, 1.86644", \
            "0.018738, 0.0211657, 0.0412474, 0.0690488, 0.124642, 0.235834, 0.45821, 0.902959, 1.8666", \
            "0.032636, 0.0349012, 0.0488503, 0.0716369, 0.124652, 0.235821, 0.458207, 0.902883, 1.86657", \
            "0.0483284, 0.0515307, 0.0685301, 0.0859894, 0.130252, 0.235835, 0.458215, 0.902974, 1.86665", \
            "0.0734831, 0.0784054, 0.103438, 0.125594, 0.160635, 0.247776, 0.458228, 0.902986, 1.86661", \
            "0.112634, 0.120122, 0.158943, 0.192432, 0.239669, 0.310323, 0.482706, 0.903017, 1.86655", \
            "0.174365, 0.185377, 0.244313, 0.296617, 0.369327, 0.467483, 0.609569, 0.952744, 1.8666", \
            "0.276347, 0.291985, 0.377401, 0.456484, 0.570153, 0.722699, 0.923065, 1.20804, 1.95686" \
          );
        }
        cell_fall (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0174787, 0.0193975, 0.0324636, 0.0489572, 0.0820413, 0.148055, 0.279991, 0.54384, 1.11552", \
            "0.0193729, 0.0213675, 0.034642, 0.0512482, 0.084225, 0.150087, 0.282062, 0.545925, 1.1176", \
            "0.0237801, 0.0257979, 0.039289, 0.0560574, 0.0891932, 0.155063, 0.286474, 0.549743, 1.12201", \
            "0.0334106, 0.0353859, 0.04887, 0.0657621, 0.0990629, 0.165155, 0.296871, 0.559825, 1.13111", \
            "0.05172, 0.0554036, 0.0744914, 0.0919101, 0.125272, 0.191556, 0.323579, 0.587079, 1.15684", \
            "0.0686745, 0.074027, 0.101739, 0.1261, 0.161522, 0.22775, 0.359875, 0.623621, 1.19422", \
            "0.0920754, 0.0999582, 0.141304, 0.177771, 0.22923, 0.300966, 0.432916, 0.696748, 1.26789", \
            "0.122919, 0.134385, 0.195682, 0.250812, 0.329117, 0.435501, 0.5801, 0.843458, 1.41467", \
            "0.1625, 0.178769, 0.267316, 0.349307, 0.468092, 0.631123, 0.847738, 1.13807, 1.70815", \
            "0.212449, 0.234874, 0.359681, 0.478029, 0.654117, 0.901719, 1.23474, 1.6721, 2.29769" \
          );
        }
        fall_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0131603, 0.0156233, 0.032841, 0.0549863, 0.0993186, 0.18794, 0.365198, 0.719717, 1.48773", \
            "0.0131707, 0.0156324, 0.0328513, 0.0549907, 0.0993156, 0.187953, 0.365201, 0.719671, 1.48783", \
            "0.0131764, 0.0156296, 0.0328551, 0.0549939, 0.0993205, 0.18794, 0.365211, 0.719643, 1.48769", \
            "0.0155737, 0.0173834, 0.0328418, 0.0550144, 0.0993267, 0.187949, 0.365204, 0.719673, 1.48778", \
            "0.0286139, 0.0304932, 0.0412252, 0.058351, 0.0993895, 0.187955, 0.365213, 0.719733, 1.48768", \
            "0.0435024, 0.04623, 0.0603155, 0.073532, 0.10649, 0.188101, 0.365167, 0.719746, 1.48771", \
            "0.0679465, 0.0721744, 0.0933243, 0.111648, 0.138667, 0.202959, 0.365664, 0.71974, 1.48778", \
            "0.106815, 0.113468, 0.146953, 0.175176, 0.214346, 0.269297, 0.396017, 0.720507, 1.48773", \
            "0.168784, 0.178893, 0.231429, 0.276616, 0.338102, 0.419505, 0.530618, 0.782028, 1.48845", \
            "0.271087, 0.285844, 0.365045, 0.435848, 0.534321, 0.663483, 0.829854, 1.05337, 1.60263" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00359423, 0.00361136, 0.0036558, 0.00366498, 0.00367213, 0.00367779, 0.00367206, 0.00369132, 0.00370629", \
            "0.00349307, 0.00351982, 0.00360204, 0.00361994, 0.00366089, 0.00367152, 0.00367301, 0.00367403, 0.00366849", \
            "0.00338769, 0.0034198, 0.0035306, 0.00358191, 0.00361552, 0.00359601, 0.00367148, 0.00367186, 0.00367172", \
            "0.00330509, 0.00332794, 0.00343824, 0.00351039, 0.00357284, 0.0035975, 0.00358905, 0.0036686, 0.00368358", \
            "0.0032717, 0.00328141, 0.00334383, 0.00340687, 0.00348433, 0.00355176, 0.00358381, 0.00354218, 0.0032742", \
            "0.00331236, 0.00331249, 0.00333136, 0.00336478, 0.00342593, 0.00349974, 0.00355641, 0.00356911, 0.0034156", \
            "0.00346726, 0.00345455, 0.00341214, 0.00340102, 0.00341206, 0.00345627, 0.00351576, 0.00355275, 0.00351481", \
            "0.00387459, 0.00384257, 0.00370721, 0.00362427, 0.00355193, 0.00351007, 0.00351339, 0.00354056, 0.00353501", \
            "0.00483336, 0.00477061, 0.00448318, 0.00428093, 0.0040615, 0.00386012, 0.00370673, 0.00362525, 0.00358515", \
            "0.00695511, 0.00685025, 0.00632897, 0.00592409, 0.00544546, 0.00494395, 0.00447812, 0.00410352, 0.00383986" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-8.38906e-05, -7.05635e-05, -3.33395e-05, -2.36557e-05, -6.2331e-06, -2.61419e-06, 5.13592e-06, -6.60136e-06, -1.53016e-05", \
            "-0.000175747, -0.000148843, -7.60274e-05, -4.62883e-05, -3.08756e-05, -1.91465e-05, -1.71903e-06, 1.80296e-06, 7.73053e-06", \
            "-0.000282579, -0.000253802, -0.000140964, -9.1062e-05, -5.60461e-05, -2.58064e-05, -2.24812e-05, -5.79675e-06, 2.63535e-06", \
            "-0.000379262, -0.000352374, -0.000230731, -0.000159138, -0.000101601, -5.61589e-05, -3.74636e-05, -2.2547e-05, -2.0007e-05", \
            "-0.000428794, -0.000416293, -0.000336847, -0.000263485, -0.000181621, -0.000113446, -6.75891e-05, -3.90934e-05, -3.04461e-05", \
            "-0.000389842, -0.00038844, -0.000359819, -0.000314199, -0.000242077, -0.000163633, -0.000100264, -5.87929e-05, -3.37879e-05", \
            "-0.000227303, -0.000239513, -0.000278961, -0.000284932, -0.000261574, -0.000205565, -0.000139181, -8.51487e-05, -4.874e-05", \
            "0.000200014, 0.000168958, 3.47177e-05, -4.87279e-05, -0.000119668, -0.000151437, -0.000136227, -9.75896e-05, -5.94904e-05", \
            "0.00119004, 0.00113202, 0.000855958, 0.000653202, 0.000427646, 0.000219156, 7.13631e-05, 6.42693e-07, -1.86404e-05", \
            "0.00334922, 0.00325564, 0.00277697, 0.00238759, 0.00190874, 0.0013899, 0.000902128, 0.000517942, 0.00026157" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00331212;
      rise_capacitance : 0.0033119;
      fall_capacitance : 0.00331233;
      max_transition : 2.5074;
      rise_capacitance_range (0.0032745, 0.00333533);
      fall_capacitance_range (0.00327733, 0.00334063);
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0138273, 0.0181056, 0.0336934, 0.0531613, 0.092114, 0.16981, 0.325043, 0.635558, 1.30825", \
            "0.0154936, 0.0198615, 0.0357436, 0.0553579, 0.0942362, 0.171788, 0.327102, 0.637574, 1.31033", \
            "0.0199051, 0.0241559, 0.040165, 0.0599803, 0.0990251, 0.176615, 0.331407, 0.641927, 1.31472", \
            "0.0285248, 0.0336289, 0.0494454, 0.0693513, 0.108593, 0.186427, 0.341536, 0.651257, 1.32361", \
            "0.0419984, 0.0509885, 0.0743367, 0.0947745, 0.13405, 0.212103, 0.367555, 0.67779, 1.34877", \
            "0.0532761, 0.0662003, 0.100043, 0.128281, 0.169271, 0.247329, 0.402909, 0.713429, 1.38524", \
            "0.0673847, 0.0859075, 0.135857, 0.178043, 0.2363, 0.31846, 0.474027, 0.784711, 1.4571", \
            "0.0836416, 0.109688, 0.182275, 0.245492, 0.333786, 0.452477, 0.617032, 0.927631, 1.60025", \
            "0.100281, 0.136129, 0.238699, 0.331121, 0.463878, 0.644927, 0.884518, 1.21384, 1.88623", \
            "0.113127, 0.161354, 0.302909, 0.433908, 0.627605, 0.900186, 1.26703, 1.74864, 2.45923" \
          );
        }
        rise_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00982089, 0.0152371, 0.0368288, 0.064622, 0.120224, 0.231413, 0.453598, 0.898142, 1.8616", \
            "0.00984659, 0.0152126, 0.0368401, 0.0646243, 0.120229, 0.231391, 0.453745, 0.898221, 1.86148", \
            "0.00986226, 0.0152108, 0.0368186, 0.0646331, 0.120207, 0.231396, 0.453746, 0.898544, 1.86176", \
            "0.0144657, 0.0178395, 0.036852, 0.0646331, 0.120208, 0.231416, 0.453769, 0.898558, 1.86209", \
            "0.0267588, 0.0317092, 0.0458696, 0.0678494, 0.120218, 0.231388, 0.453783, 0.898541, 1.86219", \
            "0.039804, 0.0469653, 0.0657079, 0.0831272, 0.126553, 0.231392, 0.453779, 0.898575, 1.86224", \
            "0.0603282, 0.0713509, 0.099333, 0.122644, 0.157889, 0.244007, 0.453798, 0.898508, 1.86213", \
            "0.0928097, 0.109222, 0.152478, 0.18792, 0.236613, 0.307603, 0.479105, 0.898623, 1.8622", \
            "0.145913, 0.169343, 0.234207, 0.289475, 0.364667, 0.464375, 0.606957, 0.949069, 1.86208", \
            "0.237467, 0.269354, 0.362274, 0.445438, 0.562541, 0.717744, 0.919986, 1.20553, 1.95321" \
          );
        }
        cell_fall (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0126467, 0.0162293, 0.0293945, 0.0458935, 0.078976, 0.144991, 0.276921, 0.540763, 1.11243", \
            "0.0144273, 0.0181309, 0.0315625, 0.0481847, 0.0811668, 0.14702, 0.279002, 0.542861, 1.11453", \
            "0.0189173, 0.0225772, 0.0362013, 0.0529949, 0.0861311, 0.15201, 0.283422, 0.54668, 1.11894", \
            "0.0274028, 0.0320921, 0.0458022, 0.0627115, 0.0960159, 0.162106, 0.293814, 0.55677, 1.12805", \
            "0.0414145, 0.0495959, 0.0708558, 0.0889039, 0.122258, 0.188516, 0.320539, 0.584023, 1.15377", \
            "0.0539189, 0.0657257, 0.0965986, 0.122339, 0.158533, 0.224749, 0.356852, 0.620582, 1.19116", \
            "0.0707601, 0.087896, 0.133743, 0.17227, 0.225372, 0.297989, 0.429913, 0.693721, 1.26485", \
            "0.0925765, 0.117073, 0.184508, 0.242621, 0.32339, 0.43161, 0.577128, 0.84044, 1.41164", \
            "0.120277, 0.154459, 0.251175, 0.337215, 0.459519, 0.625238, 0.843767, 1.13511, 1.70515", \
            "0.154904, 0.201559, 0.336821, 0.460632, 0.641411, 0.89285, 1.22883, 1.66812, 2.29472" \
          );
        }
        fall_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00783917, 0.0121213, 0.0293372, 0.0514881, 0.095804, 0.184392, 0.361693, 0.716204, 1.484", \
            "0.00781755, 0.0121202, 0.029342, 0.0514916, 0.0958044, 0.184415, 0.361654, 0.716152, 1.48427", \
            "0.00786252, 0.0121016, 0.0293331, 0.0514962, 0.0957925, 0.1844, 0.36164, 0.716175, 1.4842", \
            "0.0125436, 0.0150083, 0.0294778, 0.0514852, 0.0958089, 0.184431, 0.361647, 0.716145, 1.48431", \
            "0.0238042, 0.0279284, 0.039144, 0.0554703, 0.0960035, 0.184438, 0.361673, 0.716216, 1.48424", \
            "0.0363665, 0.042491, 0.0580876, 0.0716019, 0.103671, 0.184729, 0.361705, 0.716216, 1.48426", \
            "0.0566432, 0.066245, 0.0900012, 0.10929, 0.136779, 0.200209, 0.362267, 0.716241, 1.48432", \
            "0.0891564, 0.103993, 0.141616, 0.171577, 0.211931, 0.267557, 0.393264, 0.717169, 1.48429", \
            "0.142358, 0.164388, 0.222754, 0.270688, 0.334258, 0.417057, 0.528882, 0.779187, 1.48506", \
            "0.233458, 0.264668, 0.351543, 0.426222, 0.528111, 0.659494, 0.827396, 1.05152, 1.59997" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0116279, 0.0119021, 0.0121473, 0.0121903, 0.012224, 0.012215, 0.0122207, 0.0122985, 0.0123498", \
            "0.0111647, 0.0114969, 0.0119235, 0.0120083, 0.0121772, 0.0122193, 0.012227, 0.012237, 0.0122418", \
            "0.0108293, 0.0111135, 0.0116373, 0.0118605, 0.0119983, 0.0119223, 0.0122194, 0.0122024, 0.0121986", \
            "0.0106333, 0.0108126, 0.0112836, 0.0115841, 0.0118354, 0.011933, 0.0118921, 0.0122066, 0.0122201", \
            "0.0106645, 0.0107211, 0.0109541, 0.0111999, 0.0115026, 0.0117621, 0.0118811, 0.0117085, 0.0106322", \
            "0.0109372, 0.010907, 0.0109467, 0.0110621, 0.0112909, 0.0115707, 0.0117825, 0.0118205, 0.0111935", \
            "0.011704, 0.0115551, 0.0113179, 0.0112463, 0.0112663, 0.011421, 0.0116371, 0.011768, 0.0116033", \
            "0.0135537, 0.0132263, 0.0125648, 0.0121869, 0.011862, 0.0116671, 0.0116532, 0.0117409, 0.0116993", \
            "0.01771, 0.0171211, 0.0157742, 0.0148838, 0.0139479, 0.013101, 0.0124574, 0.0121045, 0.0119128", \
            "0.0266051, 0.0256859, 0.0233253, 0.0215715, 0.0195554, 0.017484, 0.0155769, 0.0140435, 0.0129662" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "-0.00175118, -0.0015133, -0.00130562, -0.00126233, -0.00119558, -0.00118168, -0.001151, -0.00119762, -0.00123064", \
            "-0.00220675, -0.00187063, -0.00148096, -0.00134877, -0.00128846, -0.0012418, -0.00117715, -0.00116382, -0.00114036", \
            "-0.00260383, -0.00229295, -0.00174728, -0.00152913, -0.00138463, -0.00126784, -0.00125461, -0.00119205, -0.00116", \
            "-0.002851, -0.00263509, -0.0020994, -0.00179572, -0.00156051, -0.00138415, -0.00131006, -0.0012544, -0.00124071", \
            "-0.00285714, -0.00278516, -0.0024809, -0.00218924, -0.00186539, -0.00159995, -0.0014241, -0.00131527, -0.00128099", \
            "-0.00257693, -0.00259989, -0.00252629, -0.00236049, -0.00208672, -0.00178663, -0.00154591, -0.00138922, -0.00129337", \
            "-0.0017758, -0.00191751, -0.00214531, -0.00219987, -0.00213249, -0.00193135, -0.00168572, -0.00148493, -0.00134883", \
            "0.000140137, -0.000166896, -0.000817988, -0.0012004, -0.00152311, -0.00168206, -0.00164909, -0.00151776, -0.00138246", \
            "0.00437975, 0.00384789, 0.00257042, 0.00168132, 0.000719057, -0.000159281, -0.000785716, -0.00109931, -0.00120221", \
            "0.0133619, 0.0125523, 0.0104045, 0.00873074, 0.0067179, 0.00457575, 0.0025769, 0.00100345, -5.57513e-05" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.011792;
      rise_capacitance : 0.0117911;
      fall_capacitance : 0.0117929;
      max_transition : 2.5074;
      rise_capacitance_range (0.0116536, 0.0118702);
      fall_capacitance_range (0.0116607, 0.0119182);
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0629506, 0.0695296, 0.0882, 0.108868, 0.148577, 0.226705, 0.382262, 0.693242, 1.36607", \
            "0.0651455, 0.0717349, 0.0904027, 0.111112, 0.150659, 0.228597, 0.384149, 0.694884, 1.36766", \
            "0.0698056, 0.0763958, 0.0950678, 0.115818, 0.155439, 0.233357, 0.38833, 0.698404, 1.37178", \
            "0.0794173, 0.085997, 0.104615, 0.125357, 0.165035, 0.243102, 0.398409, 0.708297, 1.3809", \
            "0.105528, 0.112032, 0.130499, 0.151203, 0.190927, 0.269163, 0.42475, 0.735125, 1.40592", \
            "0.139147, 0.146013, 0.164619, 0.185212, 0.224858, 0.303116, 0.458768, 0.76937, 1.43934", \
            "0.189634, 0.198088, 0.219197, 0.240367, 0.279908, 0.357729, 0.513252, 0.824102, 1.49734", \
            "0.259851, 0.270747, 0.296923, 0.320303, 0.360309, 0.437792, 0.592727, 0.902933, 1.57606", \
            "0.35383, 0.367454, 0.401544, 0.430367, 0.473708, 0.550874, 0.704781, 1.01432, 1.68625", \
            "0.478041, 0.494215, 0.537974, 0.575724, 0.628865, 0.71002, 0.862649, 1.17057, 1.8415" \
          );
        }
        rise_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0196939, 0.0247677, 0.0442819, 0.0708192, 0.125582, 0.23633, 0.45862, 0.903066, 1.86646", \
            "0.0197011, 0.0247684, 0.0442712, 0.0708204, 0.125586, 0.236444, 0.458506, 0.903278, 1.86631", \
            "0.0197031, 0.024769, 0.0442764, 0.0708304, 0.125582, 0.236451, 0.45868, 0.903219, 1.86668", \
            "0.0196881, 0.0247821, 0.044287, 0.070842, 0.125584, 0.236428, 0.458713, 0.903373, 1.86664", \
            "0.0198681, 0.0249575, 0.0444213, 0.0708765, 0.125603, 0.236442, 0.45876, 0.90348, 1.86663", \
            "0.0233243, 0.0275731, 0.0454772, 0.0712964, 0.12567, 0.236474, 0.458749, 0.90339, 1.86678", \
            "0.0325708, 0.0366806, 0.0522289, 0.0754651, 0.127357, 0.236855, 0.458752, 0.903453, 1.86693", \
            "0.0478847, 0.0524952, 0.0666674, 0.0862661, 0.133499, 0.239574, 0.459815, 0.903659, 1.86712", \
            "0.0716515, 0.0770618, 0.0926057, 0.109555, 0.148833, 0.247052, 0.463411, 0.905417, 1.8676", \
            "0.107737, 0.113835, 0.133106, 0.151167, 0.184266, 0.267971, 0.472396, 0.910367, 1.87019" \
          );
        }
        cell_fall (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0714228, 0.0784262, 0.0973132, 0.116572, 0.151533, 0.218498, 0.350901, 0.614921, 1.18763", \
            "0.073492, 0.0805074, 0.0994037, 0.1187, 0.153499, 0.220255, 0.352695, 0.61676, 1.1889", \
            "0.0779381, 0.0849503, 0.10386, 0.123207, 0.158064, 0.224799, 0.356652, 0.620126, 1.19318", \
            "0.087225, 0.0942185, 0.113087, 0.132447, 0.167356, 0.234239, 0.366372, 0.62974, 1.20187", \
            "0.112573, 0.119497, 0.138253, 0.157621, 0.192613, 0.259651, 0.392097, 0.656041, 1.22649", \
            "0.145796, 0.152861, 0.171695, 0.191089, 0.226131, 0.29323, 0.425727, 0.689792, 1.25992", \
            "0.195745, 0.204127, 0.225301, 0.245705, 0.281279, 0.348182, 0.480533, 0.744772, 1.31693", \
            "0.263211, 0.273587, 0.299121, 0.321877, 0.358949, 0.426376, 0.558634, 0.822024, 1.39381", \
            "0.349166, 0.36197, 0.394121, 0.421662, 0.462722, 0.531437, 0.662978, 0.92613, 1.49679", \
            "0.454839, 0.470022, 0.510722, 0.545901, 0.595601, 0.670017, 0.801975, 1.06377, 1.63356" \
          );
        }
        fall_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0221396, 0.0268605, 0.0432167, 0.0640558, 0.106655, 0.194012, 0.370738, 0.725045, 1.49304", \
            "0.0221428, 0.026851, 0.0432063, 0.064056, 0.106655, 0.194031, 0.370764, 0.725107, 1.49287", \
            "0.0221408, 0.0268605, 0.043219, 0.0640501, 0.10665, 0.19403, 0.370817, 0.725093, 1.49309", \
            "0.0221467, 0.0268752, 0.0432451, 0.0640612, 0.106673, 0.194037, 0.370825, 0.725101, 1.49299", \
            "0.0222124, 0.0270068, 0.0433828, 0.0641291, 0.106678, 0.19402, 0.370826, 0.725235, 1.49332", \
            "0.0247891, 0.0289526, 0.0443042, 0.0646554, 0.106901, 0.19409, 0.370842, 0.725254, 1.49333", \
            "0.0340905, 0.0380008, 0.0516864, 0.0700926, 0.109809, 0.195028, 0.370911, 0.725246, 1.49318", \
            "0.0496525, 0.0537648, 0.0663483, 0.0823727, 0.118639, 0.200076, 0.373059, 0.725724, 1.49338", \
            "0.0737793, 0.0783092, 0.091662, 0.105939, 0.136881, 0.211005, 0.378781, 0.728963, 1.49436", \
            "0.110381, 0.115177, 0.130754, 0.145964, 0.173131, 0.235827, 0.391913, 0.735871, 1.49851" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0202729, 0.0207316, 0.02183, 0.0224405, 0.0229376, 0.023212, 0.0232908, 0.023442, 0.023437", \
            "0.0201645, 0.0206239, 0.0217091, 0.0223361, 0.0228155, 0.0230899, 0.0231536, 0.0235608, 0.0233722", \
            "0.019988, 0.0204361, 0.0215194, 0.022159, 0.0226318, 0.0229008, 0.0230563, 0.0234095, 0.0231992", \
            "0.0197411, 0.0201821, 0.0211804, 0.0217941, 0.022299, 0.0226554, 0.0229772, 0.0234092, 0.022875", \
            "0.0193516, 0.0196872, 0.0204849, 0.0210504, 0.0216276, 0.0221255, 0.0224917, 0.0226634, 0.0220644", \
            "0.0192497, 0.0194701, 0.0200918, 0.020585, 0.0211591, 0.0216343, 0.0217899, 0.0220793, 0.0184671", \
            "0.0196654, 0.0197239, 0.0201117, 0.0205042, 0.0210267, 0.0215862, 0.0220603, 0.0221856, 0.0190594", \
            "0.0212051, 0.0209875, 0.02102, 0.0212435, 0.0216454, 0.0221562, 0.02268, 0.0230029, 0.0245747", \
            "0.0251425, 0.0244107, 0.0238058, 0.0237681, 0.0239453, 0.024319, 0.0248083, 0.0252964, 0.0258422", \
            "0.033894, 0.032419, 0.0305546, 0.0300584, 0.0298683, 0.0299644, 0.0302873, 0.0307474, 0.03098" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0308405, 0.0313192, 0.032457, 0.0330414, 0.0334776, 0.0337478, 0.0338391, 0.0340585, 0.0330719", \
            "0.0307034, 0.0311796, 0.0323282, 0.0329128, 0.033387, 0.0336322, 0.0337526, 0.0337435, 0.0331308", \
            "0.0305064, 0.0309846, 0.0321195, 0.0327335, 0.0331734, 0.0333322, 0.0335994, 0.0335225, 0.0332315", \
            "0.0302518, 0.0307021, 0.0317794, 0.0324, 0.0328749, 0.0331124, 0.0332045, 0.0331485, 0.0331536", \
            "0.0299006, 0.0302468, 0.0311302, 0.0317341, 0.0322933, 0.0326777, 0.0328436, 0.032732, 0.0325253", \
            "0.0298442, 0.0300567, 0.0307465, 0.0313084, 0.031917, 0.0324225, 0.0327589, 0.0328433, 0.0330489", \
            "0.0303376, 0.0303472, 0.0307444, 0.0311919, 0.0317724, 0.0323459, 0.0327964, 0.0330931, 0.0333043", \
            "0.0319898, 0.0316746, 0.0316197, 0.0318689, 0.0323215, 0.0328799, 0.0333954, 0.0337755, 0.0339285", \
            "0.0360093, 0.0351861, 0.0343714, 0.0342904, 0.034488, 0.0349112, 0.035418, 0.0358591, 0.0362686", \
            "0.0446548, 0.0431885, 0.0411191, 0.0404635, 0.040212, 0.0403271, 0.0406897, 0.0411221, 0.0415058" \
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
      rise_capacitance_range (0.00893654, 0.00910823);
      fall_capacitance_range (0.00888961, 0.00909977);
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0752951, 0.081469, 0.0974661, 0.113564, 0.142709, 0.198518, 0.308979, 0.529312, 1.00642", \
            "0.0774286, 0.0836124, 0.0996033, 0.115748, 0.144724, 0.200359, 0.310818, 0.53127, 1.00832", \
            "0.0819828, 0.088174, 0.104172, 0.12036, 0.149401, 0.205012, 0.314905, 0.534629, 1.01224", \
            "0.0914538, 0.0976386, 0.113614, 0.129799, 0.158873, 0.214621, 0.324821, 0.544238, 1.02111", \
            "0.11745, 0.123601, 0.139492, 0.155632, 0.184733, 0.240596, 0.351092, 0.571265, 1.04653", \
            "0.153129, 0.159283, 0.175161, 0.191269, 0.220342, 0.276194, 0.386651, 0.606704, 1.08239", \
            "0.210854, 0.21846, 0.23692, 0.254059, 0.283361, 0.338847, 0.449144, 0.669571, 1.14663", \
            "0.293487, 0.303078, 0.326531, 0.346892, 0.378355, 0.434132, 0.543765, 0.763208, 1.24019", \
            "0.409105, 0.420834, 0.450977, 0.477084, 0.514387, 0.572598, 0.681411, 0.899873, 1.37537", \
            "0.572085, 0.585604, 0.623295, 0.657348, 0.705247, 0.772707, 0.883094, 1.0997, 1.5735" \
          );
        }
        rise_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0236774, 0.0275205, 0.0407922, 0.0584311, 0.0956843, 0.173099, 0.33016, 0.645286, 1.32811", \
            "0.0236878, 0.0275129, 0.0407779, 0.0584458, 0.0956882, 0.173123, 0.330161, 0.645223, 1.3282", \
            "0.0236845, 0.0275272, 0.0407902, 0.0584404, 0.0956962, 0.173126, 0.33022, 0.64519, 1.32813", \
            "0.0236966, 0.0275169, 0.0408092, 0.058469, 0.0956982, 0.173119, 0.330252, 0.645179, 1.32827", \
            "0.0237453, 0.0276025, 0.0409304, 0.0585259, 0.095758, 0.173136, 0.330227, 0.64535, 1.32805", \
            "0.0255218, 0.0290189, 0.0416543, 0.0589297, 0.0959111, 0.173177, 0.330258, 0.645343, 1.32823", \
            "0.0360485, 0.0392477, 0.0498254, 0.0646376, 0.0986453, 0.173937, 0.330257, 0.645397, 1.32811", \
            "0.0532855, 0.0567756, 0.0672915, 0.0800859, 0.109487, 0.179245, 0.332135, 0.645705, 1.32827", \
            "0.07989, 0.0838022, 0.0957658, 0.108463, 0.133079, 0.193513, 0.338616, 0.648705, 1.32931", \
            "0.120006, 0.123841, 0.138597, 0.153584, 0.177432, 0.227442, 0.356149, 0.656471, 1.33342" \
          );
        }
        cell_fall (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.071999, 0.0787023, 0.0970199, 0.116189, 0.151175, 0.218234, 0.350724, 0.614801, 1.18751", \
            "0.0741628, 0.0808754, 0.0991994, 0.118398, 0.153234, 0.220097, 0.352608, 0.616737, 1.18898", \
            "0.078735, 0.0854489, 0.103784, 0.123028, 0.157921, 0.22476, 0.35671, 0.620307, 1.1934", \
            "0.0881164, 0.0948185, 0.11311, 0.132353, 0.167296, 0.234289, 0.366517, 0.629966, 1.20214", \
            "0.113361, 0.119996, 0.138141, 0.157349, 0.19235, 0.25952, 0.392084, 0.656096, 1.2265", \
            "0.146174, 0.152898, 0.171041, 0.190223, 0.225233, 0.292456, 0.425112, 0.689289, 1.25946", \
            "0.195229, 0.203097, 0.22322, 0.243237, 0.278613, 0.345575, 0.478063, 0.742426, 1.3147", \
            "0.26055, 0.270064, 0.294012, 0.316121, 0.352733, 0.419979, 0.552263, 0.815725, 1.38763", \
            "0.340051, 0.351777, 0.381734, 0.408306, 0.448518, 0.516739, 0.648082, 0.911179, 1.48185", \
            "0.42873, 0.442455, 0.479869, 0.513572, 0.562161, 0.635706, 0.767001, 1.02846, 1.59804" \
          );
        }
        fall_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0230215, 0.0278049, 0.0440641, 0.0649744, 0.107766, 0.195309, 0.372102, 0.726432, 1.49444", \
            "0.0230166, 0.0278056, 0.044073, 0.0649785, 0.107752, 0.195316, 0.372138, 0.726497, 1.49423", \
            "0.0230232, 0.0278007, 0.0440632, 0.0649648, 0.107763, 0.195316, 0.37218, 0.726488, 1.4944", \
            "0.0230293, 0.0278186, 0.0440909, 0.0649786, 0.107773, 0.195314, 0.372177, 0.72649, 1.49441", \
            "0.0231092, 0.0279269, 0.0442263, 0.0650732, 0.10779, 0.195292, 0.372177, 0.726576, 1.49441", \
            "0.0255786, 0.0298238, 0.0451647, 0.0655775, 0.108002, 0.195371, 0.372186, 0.726599, 1.49468", \
            "0.0346695, 0.0387061, 0.0523268, 0.0708302, 0.110792, 0.196259, 0.372228, 0.726612, 1.49455", \
            "0.0502234, 0.0543432, 0.0668704, 0.0830729, 0.119384, 0.201203, 0.374232, 0.72703, 1.49473", \
            "0.0750479, 0.0795217, 0.0926804, 0.106896, 0.137709, 0.212059, 0.379959, 0.730143, 1.49577", \
            "0.11287, 0.117907, 0.133381, 0.148162, 0.175008, 0.238046, 0.393535, 0.737234, 1.49997" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0498514, 0.0505863, 0.0526805, 0.0541012, 0.0554101, 0.0562222, 0.0567142, 0.0585282, 0.0568351", \
            "0.049616, 0.0503555, 0.0524082, 0.0538646, 0.055127, 0.0559391, 0.0564658, 0.0576749, 0.0568025", \
            "0.0492311, 0.0499515, 0.0520181, 0.0534852, 0.0547369, 0.0555532, 0.0559255, 0.0573722, 0.0572235", \
            "0.0487099, 0.0494368, 0.0513954, 0.0527977, 0.0540677, 0.0549651, 0.0553957, 0.0573932, 0.056294", \
            "0.0480013, 0.0486028, 0.0502015, 0.0514321, 0.0527518, 0.0539321, 0.055189, 0.0561496, 0.0541865", \
            "0.0478856, 0.0482302, 0.0494141, 0.050472, 0.0517366, 0.0529082, 0.0535668, 0.0546462, 0.0544219", \
            "0.0490694, 0.0489698, 0.0495404, 0.0502851, 0.0513888, 0.0526252, 0.0536056, 0.0537887, 0.0500003", \
            "0.0530448, 0.0521118, 0.0515934, 0.0519104, 0.0526587, 0.0537332, 0.0548712, 0.0559723, 0.0621956", \
            "0.0625991, 0.0603761, 0.0578561, 0.0573317, 0.0574224, 0.0580605, 0.0590873, 0.0600588, 0.0601909", \
            "0.08261, 0.0788775, 0.0729314, 0.0707946, 0.0697048, 0.0695059, 0.0699928, 0.070867, 0.0716039" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0681388, 0.0691177, 0.071673, 0.0732933, 0.0746492, 0.0755677, 0.0759604, 0.0765598, 0.0744405", \
            "0.0679415, 0.0689114, 0.0714824, 0.0730976, 0.0745493, 0.0754148, 0.0758815, 0.0759073, 0.0747533", \
            "0.0676502, 0.0686292, 0.0711646, 0.0728352, 0.0742216, 0.0748976, 0.0756903, 0.0756053, 0.0751731", \
            "0.067233, 0.0681666, 0.0705738, 0.0722159, 0.0736648, 0.0745337, 0.0749497, 0.0748909, 0.0751377", \
            "0.066552, 0.0672779, 0.0692047, 0.0706866, 0.0722397, 0.0734576, 0.0741014, 0.0740736, 0.0737215", \
            "0.0664004, 0.0668442, 0.0683009, 0.0696038, 0.0711733, 0.0726488, 0.07375, 0.0741635, 0.0748125", \
            "0.0673993, 0.0674216, 0.0682066, 0.0691782, 0.0705682, 0.0721132, 0.0734658, 0.074434, 0.0751879", \
            "0.0709755, 0.0702266, 0.0699984, 0.0704592, 0.0714439, 0.0728275, 0.0742753, 0.0754793, 0.0759532", \
            "0.0796809, 0.0778038, 0.0758154, 0.0754653, 0.0757504, 0.0766671, 0.0779686, 0.0792488, 0.0804347", \
            "0.0986473, 0.0952803, 0.0902174, 0.0884375, 0.0875474, 0.0875637, 0.0883306, 0.0894833, 0.0907468" \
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
      rise_capacitance_range (0.0173087, 0.0177058);
      fall_capacitance_range (0.017381, 0.0177892);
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
