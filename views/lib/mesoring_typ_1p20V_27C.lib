/* mesoring_typ_1p20V_27C: written by mesoring characterise (mesoring/characterise/writer.py) from ngspice runs
   on the netlists that signoff extract writes; regenerate it, do not edit it. */
library (mesoring_typ_1p20V_27C) {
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typ_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_27C;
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
    cell_leakage_power : 62.0572;
    leakage_power () {
      value : 39.7019;
      when : "!A";
    }
    leakage_power () {
      value : 84.4126;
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
            "0.020508, 0.030714, 0.0434609, 0.0685082, 0.118132, 0.216945, 0.414961, 0.845241", \
            "0.0288481, 0.0396684, 0.0524098, 0.0775688, 0.127403, 0.226514, 0.424208, 0.853726", \
            "0.0422052, 0.0602809, 0.0764461, 0.101855, 0.15178, 0.251173, 0.449386, 0.87751", \
            "0.0534513, 0.0788777, 0.101794, 0.134754, 0.185365, 0.284809, 0.483215, 0.912238", \
            "0.0677981, 0.103594, 0.136716, 0.184779, 0.251563, 0.352522, 0.551041, 0.980587", \
            "0.0848826, 0.134574, 0.181737, 0.251914, 0.350775, 0.485403, 0.687146, 1.11679", \
            "0.103132, 0.171197, 0.236928, 0.336928, 0.481859, 0.682525, 0.952861, 1.38906", \
            "0.118733, 0.210757, 0.300828, 0.440097, 0.646704, 0.941506, 1.34596, 1.92482" \
          );
        }
        rise_transition (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0127046, 0.0266114, 0.0446157, 0.0806375, 0.152685, 0.296783, 0.585011, 1.20944", \
            "0.0172522, 0.0279266, 0.0446178, 0.0806109, 0.152663, 0.296787, 0.585006, 1.20935", \
            "0.0301473, 0.0412111, 0.053159, 0.0831096, 0.152654, 0.296818, 0.584947, 1.20944", \
            "0.0432718, 0.0587714, 0.072805, 0.0969523, 0.157023, 0.296769, 0.584965, 1.20947", \
            "0.0637142, 0.0864865, 0.106763, 0.136212, 0.184639, 0.304777, 0.585054, 1.20944", \
            "0.0959435, 0.128961, 0.159217, 0.202643, 0.26317, 0.360155, 0.600564, 1.20958", \
            "0.148275, 0.195019, 0.238944, 0.303774, 0.39404, 0.516711, 0.711305, 1.23563", \
            "0.23707, 0.301548, 0.363835, 0.45764, 0.592315, 0.776368, 1.02392, 1.44862" \
          );
        }
        cell_fall (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0188616, 0.0270291, 0.0371468, 0.057041, 0.0964744, 0.175016, 0.332475, 0.675292", \
            "0.0271836, 0.0364746, 0.0466295, 0.0666294, 0.106262, 0.185056, 0.342211, 0.684148", \
            "0.0411252, 0.0570842, 0.0712464, 0.0922274, 0.131942, 0.210998, 0.368635, 0.709168", \
            "0.0536126, 0.0763511, 0.0966195, 0.125541, 0.167238, 0.246319, 0.404193, 0.745488", \
            "0.0706443, 0.103297, 0.133018, 0.175657, 0.234336, 0.317467, 0.475296, 0.816983", \
            "0.0931173, 0.139418, 0.182635, 0.245881, 0.333756, 0.452135, 0.61815, 0.959748", \
            "0.122042, 0.186685, 0.248126, 0.340132, 0.471075, 0.649715, 0.887485, 1.24542", \
            "0.158668, 0.247352, 0.333119, 0.463955, 0.654517, 0.921316, 1.28156, 1.79062" \
          );
        }
        fall_transition (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00966801, 0.0197627, 0.0331556, 0.0599187, 0.113488, 0.220555, 0.434774, 0.898581", \
            "0.0142309, 0.0214967, 0.0334395, 0.0599488, 0.11348, 0.220539, 0.434732, 0.898683", \
            "0.0257939, 0.0344322, 0.0427991, 0.0634252, 0.113475, 0.220599, 0.43477, 0.89868", \
            "0.0383148, 0.0506906, 0.0615986, 0.0784929, 0.119773, 0.220615, 0.434773, 0.898787", \
            "0.0583755, 0.0769895, 0.093156, 0.116061, 0.149993, 0.232548, 0.434827, 0.898883", \
            "0.0905313, 0.118537, 0.14333, 0.177956, 0.225167, 0.293298, 0.458291, 0.898819", \
            "0.14313, 0.18439, 0.221823, 0.275233, 0.347303, 0.443332, 0.579597, 0.940093", \
            "0.232671, 0.291642, 0.346809, 0.427277, 0.538387, 0.686057, 0.879412, 1.17502" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00434658, 0.00450783, 0.0046254, 0.00468188, 0.00488355, 0.00472627, 0.00497156, 0.00472467", \
            "0.00427866, 0.00439544, 0.00450564, 0.00458436, 0.0047333, 0.00470595, 0.00483946, 0.00471788", \
            "0.0043255, 0.00434918, 0.00438797, 0.00448744, 0.0045598, 0.00462578, 0.00458525, 0.00404793", \
            "0.00450857, 0.00445417, 0.00443668, 0.00446312, 0.00452654, 0.00460204, 0.00459637, 0.00436956", \
            "0.0050102, 0.00483565, 0.0047237, 0.00463402, 0.00458814, 0.00459103, 0.0046108, 0.00453218", \
            "0.0061744, 0.00581715, 0.00556383, 0.00528366, 0.00503618, 0.00483757, 0.00473692, 0.00464289", \
            "0.00875032, 0.0081345, 0.00764183, 0.00704738, 0.00640979, 0.0058206, 0.00533364, 0.00498428", \
            "0.0142067, 0.0132629, 0.0124225, 0.011309, 0.0100147, 0.00866419, 0.00739517, 0.0062765" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-0.000637465, -0.000450052, -0.000346367, -0.000270078, -0.000383283, -0.000135844, -0.000273761, -0.000106309", \
            "-0.00072497, -0.000576406, -0.00046432, -0.000355875, -0.000337706, -0.000277211, -0.000227357, -0.00014734", \
            "-0.000716165, -0.000665048, -0.000593465, -0.000488694, -0.0003689, -0.000284676, -0.000243511, -0.000192633", \
            "-0.000541489, -0.000582592, -0.000573368, -0.000526441, -0.000436124, -0.000341803, -0.000259801, -0.00023254", \
            "-6.93702e-05, -0.000233931, -0.000322987, -0.000391078, -0.000402457, -0.000354341, -0.00029001, -0.000239156", \
            "0.00108636, 0.000728996, 0.000475077, 0.000208903, -2.33374e-05, -0.000159897, -0.000208159, -0.000207777", \
            "0.00365066, 0.00301928, 0.00251099, 0.00190519, 0.00128238, 0.00072723, 0.000322168, 6.9652e-05", \
            "0.00909239, 0.00812101, 0.0072567, 0.00611154, 0.00478532, 0.00343795, 0.00222591, 0.00123784" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00360643;
      rise_capacitance : 0.00360616;
      fall_capacitance : 0.00360669;
      max_transition : 2.5074;
      rise_capacitance_range (0.00357727, 0.00363038);
      fall_capacitance_range (0.00357743, 0.00363735);
    }
  }
  cell (inv_x4) {
    area : 16.9344;
    cell_leakage_power : 248.228;
    leakage_power () {
      value : 158.807;
      when : "!A";
    }
    leakage_power () {
      value : 337.65;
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
            "0.0180451, 0.0282449, 0.0409709, 0.066007, 0.115596, 0.214397, 0.41302, 0.84275", \
            "0.0255024, 0.0372684, 0.0499718, 0.0750885, 0.124888, 0.223973, 0.421897, 0.851376", \
            "0.0368783, 0.056789, 0.0737776, 0.0994559, 0.149334, 0.248688, 0.446866, 0.87511", \
            "0.0462922, 0.0741207, 0.0982101, 0.132095, 0.18296, 0.282336, 0.480737, 0.909696", \
            "0.0581442, 0.097034, 0.131712, 0.18112, 0.248932, 0.350134, 0.548598, 0.978087", \
            "0.0719038, 0.125592, 0.174766, 0.246759, 0.347067, 0.482768, 0.684726, 1.11432", \
            "0.0858438, 0.159026, 0.227392, 0.329704, 0.476611, 0.678794, 0.950208, 1.38666", \
            "0.0959211, 0.194393, 0.287951, 0.430222, 0.639355, 0.936266, 1.34224, 1.92222" \
          );
        }
        rise_transition (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0104372, 0.0238694, 0.041866, 0.0779019, 0.14996, 0.294007, 0.582204, 1.20668", \
            "0.0158873, 0.0257508, 0.0420769, 0.0778716, 0.149963, 0.294014, 0.582281, 1.20667", \
            "0.0273497, 0.0394618, 0.0513212, 0.0807561, 0.149979, 0.29406, 0.582145, 1.20665", \
            "0.0392172, 0.0563242, 0.0710458, 0.0951233, 0.154634, 0.294047, 0.582141, 1.20667", \
            "0.0578148, 0.0828114, 0.104199, 0.134444, 0.182854, 0.302437, 0.582293, 1.20664", \
            "0.0875574, 0.123527, 0.155253, 0.199965, 0.261258, 0.358326, 0.598236, 1.20683", \
            "0.136593, 0.187158, 0.233011, 0.2996, 0.391161, 0.514961, 0.709467, 1.23331", \
            "0.221766, 0.290684, 0.355466, 0.451561, 0.588231, 0.773706, 1.02202, 1.44665" \
          );
        }
        cell_fall (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0168244, 0.0250148, 0.0351205, 0.055007, 0.0944169, 0.172965, 0.330427, 0.673215", \
            "0.0242551, 0.0345118, 0.044644, 0.0646322, 0.104223, 0.183022, 0.340144, 0.6821", \
            "0.0363569, 0.0539961, 0.0689071, 0.0902752, 0.129944, 0.208986, 0.366588, 0.707108", \
            "0.0470788, 0.0720974, 0.0934383, 0.123226, 0.165273, 0.244312, 0.402168, 0.743444", \
            "0.0616351, 0.0973176, 0.128508, 0.172412, 0.232023, 0.315514, 0.473305, 0.814939", \
            "0.0807876, 0.131088, 0.176238, 0.241195, 0.330482, 0.449819, 0.616204, 0.957738", \
            "0.105329, 0.175135, 0.239219, 0.33348, 0.466364, 0.646427, 0.885146, 1.24345", \
            "0.136325, 0.231554, 0.320769, 0.454625, 0.647771, 0.916538, 1.2782, 1.78834" \
          );
        }
        fall_transition (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00813962, 0.0177684, 0.0311352, 0.057888, 0.111407, 0.218553, 0.432744, 0.89653", \
            "0.0130517, 0.0200159, 0.0316262, 0.057911, 0.11144, 0.218554, 0.432737, 0.896717", \
            "0.0237481, 0.0332149, 0.0417363, 0.0619095, 0.111535, 0.218532, 0.432712, 0.896575", \
            "0.0351664, 0.0488693, 0.0603599, 0.0773671, 0.118216, 0.218551, 0.432775, 0.896704", \
            "0.0535518, 0.0741585, 0.0912195, 0.114835, 0.148868, 0.230949, 0.432765, 0.896855", \
            "0.0832723, 0.114152, 0.14025, 0.175991, 0.223922, 0.292125, 0.456682, 0.89672", \
            "0.132652, 0.177745, 0.217005, 0.271894, 0.345266, 0.442007, 0.578465, 0.938446", \
            "0.218382, 0.2821, 0.339692, 0.422266, 0.535188, 0.684013, 0.878141, 1.17382" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0138723, 0.0145235, 0.014982, 0.0151853, 0.0159761, 0.0151136, 0.015044, 0.0139366", \
            "0.0137455, 0.014157, 0.014565, 0.0148436, 0.0154051, 0.0152639, 0.0156309, 0.0161274", \
            "0.0140647, 0.0140881, 0.0141984, 0.0145388, 0.0147756, 0.0149882, 0.0147919, 0.0155136", \
            "0.0148962, 0.0145789, 0.0144652, 0.0145084, 0.0146999, 0.0149393, 0.0148678, 0.0139224", \
            "0.0170437, 0.0161949, 0.0156809, 0.0152633, 0.0150163, 0.0149606, 0.0149736, 0.0146065", \
            "0.0219015, 0.0202481, 0.0191349, 0.0179339, 0.0168759, 0.0160169, 0.0155461, 0.015102", \
            "0.0324583, 0.0297053, 0.0275834, 0.025086, 0.0224462, 0.0200196, 0.0180057, 0.0165244", \
            "0.0545747, 0.0504637, 0.0469078, 0.0422741, 0.0369649, 0.0314671, 0.0263185, 0.021769" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "-0.00364339, -0.00285639, -0.00245857, -0.00216446, -0.00263176, -0.00165571, -0.00221753, -0.00155376", \
            "-0.00386409, -0.00330172, -0.00288228, -0.00246409, -0.00242902, -0.00221158, -0.00202378, -0.00169628", \
            "-0.0036572, -0.00353439, -0.00329026, -0.00293147, -0.00249265, -0.00220037, -0.0020685, -0.00186773", \
            "-0.00284528, -0.00311639, -0.00313607, -0.00301098, -0.00271356, -0.00239464, -0.00209992, -0.00203024", \
            "-0.000800883, -0.00161959, -0.00204839, -0.00238944, -0.00250527, -0.00237982, -0.00218185, -0.00202421", \
            "0.00403545, 0.00237357, 0.00124858, 9.66935e-05, -0.000908442, -0.00153036, -0.0017984, -0.0018601", \
            "0.0145577, 0.0117336, 0.00954447, 0.0069886, 0.00440025, 0.00209917, 0.000399977, -0.00068596", \
            "0.0366267, 0.0323945, 0.028741, 0.0239692, 0.0185226, 0.0130272, 0.00809691, 0.00406117" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0124131;
      rise_capacitance : 0.0124119;
      fall_capacitance : 0.0124143;
      max_transition : 2.5074;
      rise_capacitance_range (0.0123103, 0.012503);
      fall_capacitance_range (0.0121906, 0.0124685);
    }
  }
  cell (buf_x8) {
    area : 36.288;
    cell_leakage_power : 682.63;
    leakage_power () {
      value : 794.407;
      when : "!A";
    }
    leakage_power () {
      value : 570.853;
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
            "0.0498998, 0.061899, 0.0752061, 0.100556, 0.150348, 0.249301, 0.447266, 0.877751", \
            "0.0593562, 0.0712878, 0.0845786, 0.109993, 0.159971, 0.259292, 0.45683, 0.886537", \
            "0.0837463, 0.0956465, 0.10887, 0.134247, 0.184277, 0.283647, 0.481208, 0.910252", \
            "0.109344, 0.122406, 0.135864, 0.161166, 0.211024, 0.31053, 0.509225, 0.940857", \
            "0.145726, 0.161182, 0.175547, 0.200971, 0.250672, 0.349857, 0.548418, 0.978385", \
            "0.194994, 0.214273, 0.231041, 0.257607, 0.306897, 0.405689, 0.60384, 1.03383", \
            "0.26055, 0.284488, 0.305629, 0.336262, 0.386415, 0.484294, 0.681761, 1.11137", \
            "0.347531, 0.376561, 0.403671, 0.442545, 0.498995, 0.59764, 0.794879, 1.2236" \
          );
        }
        rise_transition (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0157778, 0.0284183, 0.045605, 0.0810568, 0.152874, 0.296858, 0.584952, 1.20931", \
            "0.0158007, 0.028467, 0.0456221, 0.081074, 0.152914, 0.296887, 0.585003, 1.20934", \
            "0.0171999, 0.0290202, 0.0458423, 0.0811385, 0.152915, 0.296911, 0.585075, 1.20933", \
            "0.0216271, 0.0321932, 0.0477061, 0.0818132, 0.153004, 0.296903, 0.585124, 1.2094", \
            "0.0293372, 0.0390351, 0.0526053, 0.0845202, 0.154182, 0.297326, 0.585166, 1.20946", \
            "0.0413241, 0.0515096, 0.0631038, 0.0909871, 0.157137, 0.298737, 0.585929, 1.20962", \
            "0.0590053, 0.071243, 0.0828844, 0.106354, 0.165216, 0.302225, 0.587792, 1.2108", \
            "0.0867082, 0.100765, 0.115361, 0.137913, 0.187397, 0.313846, 0.593285, 1.21389" \
          );
        }
        cell_fall (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0565349, 0.0684027, 0.0803539, 0.101545, 0.141632, 0.220585, 0.378507, 0.721655", \
            "0.0654914, 0.0773139, 0.0892759, 0.110516, 0.150776, 0.230044, 0.387728, 0.730123", \
            "0.089081, 0.100872, 0.112858, 0.13417, 0.174519, 0.253872, 0.411611, 0.753048", \
            "0.114343, 0.127253, 0.139739, 0.161305, 0.201615, 0.28103, 0.43938, 0.782614", \
            "0.14914, 0.164168, 0.177813, 0.200222, 0.240922, 0.320277, 0.478327, 0.821081", \
            "0.194228, 0.212474, 0.228416, 0.25271, 0.294037, 0.373211, 0.531227, 0.873465", \
            "0.250584, 0.272911, 0.292596, 0.321006, 0.364876, 0.444081, 0.601377, 0.943443", \
            "0.318515, 0.345495, 0.370429, 0.406206, 0.457221, 0.539839, 0.697705, 1.03923" \
          );
        }
        fall_transition (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0170667, 0.027056, 0.0396359, 0.065237, 0.117755, 0.224423, 0.438506, 0.902341", \
            "0.017078, 0.0271073, 0.0396519, 0.0652263, 0.117735, 0.22442, 0.438446, 0.902323", \
            "0.0179707, 0.0276007, 0.0399612, 0.0653612, 0.117771, 0.224333, 0.438515, 0.902394", \
            "0.0224666, 0.0311795, 0.0425138, 0.0666804, 0.118178, 0.224453, 0.438485, 0.902339", \
            "0.0302398, 0.038392, 0.0486758, 0.0711724, 0.120769, 0.225481, 0.438666, 0.902556", \
            "0.0424187, 0.0508398, 0.0601289, 0.0799386, 0.126125, 0.228297, 0.440278, 0.90305", \
            "0.0604666, 0.0702345, 0.0795624, 0.0974054, 0.137593, 0.234355, 0.443358, 0.904967", \
            "0.0889597, 0.0997857, 0.110684, 0.128927, 0.164611, 0.251059, 0.452453, 0.9099" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0252766, 0.0266514, 0.0275353, 0.0280705, 0.026581, 0.0268187, 0.0268163, 0.0287751", \
            "0.0248643, 0.0260288, 0.0268338, 0.0275065, 0.0279478, 0.0276288, 0.025712, 0.0235469", \
            "0.0244631, 0.0251886, 0.0258136, 0.0265745, 0.0269732, 0.0265664, 0.0254363, 0.028981", \
            "0.024744, 0.0252064, 0.0256841, 0.0264286, 0.0271596, 0.027613, 0.0253963, 0.018161", \
            "0.0262337, 0.0262389, 0.0265567, 0.0270968, 0.0277662, 0.0284966, 0.0298812, 0.0205332", \
            "0.0303631, 0.0295514, 0.0294975, 0.029741, 0.0302389, 0.0308636, 0.0310609, 0.0283849", \
            "0.040009, 0.0376611, 0.0370085, 0.0367599, 0.036913, 0.0373392, 0.0380654, 0.0364245", \
            "0.0610361, 0.0559178, 0.0541019, 0.0530378, 0.0525317, 0.0525113, 0.0529001, 0.0536564" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0387716, 0.0401371, 0.04102, 0.0415131, 0.0413879, 0.0417053, 0.0410513, 0.0408777", \
            "0.0383437, 0.0395809, 0.0402692, 0.0412293, 0.041427, 0.039972, 0.0440665, 0.042721", \
            "0.0380051, 0.0388578, 0.0395525, 0.0404314, 0.040808, 0.0412739, 0.0417445, 0.0411774", \
            "0.0383728, 0.0388755, 0.0394409, 0.0402804, 0.0410056, 0.0415729, 0.0417285, 0.043549", \
            "0.040105, 0.040024, 0.0403581, 0.0409853, 0.0417264, 0.0423211, 0.0427177, 0.0441362", \
            "0.044556, 0.0434249, 0.0433797, 0.0436969, 0.0443196, 0.0449507, 0.0454511, 0.0461897", \
            "0.0546403, 0.0517495, 0.0509851, 0.0507756, 0.0510139, 0.0515309, 0.0520585, 0.0525602", \
            "0.075829, 0.0705306, 0.0682992, 0.0670431, 0.0665953, 0.0667143, 0.0671173, 0.0674908" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00940058;
      rise_capacitance : 0.00939983;
      fall_capacitance : 0.00940133;
      max_transition : 2.5074;
      rise_capacitance_range (0.00920875, 0.00958725);
      fall_capacitance_range (0.009233, 0.00955608);
    }
  }
  cell (clkbuf_x16) {
    area : 62.8992;
    cell_leakage_power : 1608.62;
    leakage_power () {
      value : 1918.58;
      when : "!A";
    }
    leakage_power () {
      value : 1298.67;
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
            "0.0568027, 0.0670518, 0.0774244, 0.0959668, 0.131342, 0.201148, 0.340831, 0.644645", \
            "0.0661784, 0.0763957, 0.0867619, 0.105333, 0.140863, 0.211041, 0.350375, 0.653464", \
            "0.0914418, 0.101594, 0.11193, 0.130492, 0.16603, 0.236165, 0.375734, 0.677474", \
            "0.120658, 0.131955, 0.142702, 0.161321, 0.196726, 0.267014, 0.407224, 0.70968", \
            "0.163194, 0.176903, 0.189151, 0.208717, 0.244208, 0.314116, 0.454056, 0.757801", \
            "0.223223, 0.24016, 0.255178, 0.277296, 0.313578, 0.382996, 0.522477, 0.825492", \
            "0.308183, 0.328693, 0.347607, 0.374842, 0.414658, 0.484043, 0.622491, 0.924934", \
            "0.431747, 0.456092, 0.479641, 0.51443, 0.56311, 0.63699, 0.775021, 1.07635" \
          );
        }
        rise_transition (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0173715, 0.0260601, 0.0374722, 0.0615501, 0.11153, 0.213017, 0.416625, 0.857833", \
            "0.0174013, 0.0260905, 0.0374859, 0.0615823, 0.111541, 0.21305, 0.41661, 0.857593", \
            "0.0180032, 0.0264981, 0.0377714, 0.0616784, 0.111564, 0.213048, 0.416528, 0.857933", \
            "0.0229199, 0.0301938, 0.0402199, 0.0627572, 0.11176, 0.213002, 0.416602, 0.857988", \
            "0.0316537, 0.0387514, 0.0476285, 0.0677474, 0.114139, 0.21366, 0.416792, 0.857926", \
            "0.0449279, 0.0529175, 0.0612812, 0.0784765, 0.120378, 0.216509, 0.417658, 0.858318", \
            "0.0648037, 0.0739034, 0.0830912, 0.0992169, 0.134729, 0.223135, 0.420817, 0.859845", \
            "0.0952429, 0.104991, 0.116744, 0.134392, 0.165624, 0.242681, 0.429346, 0.863987" \
          );
        }
        cell_fall (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0569082, 0.0684003, 0.080273, 0.10147, 0.141617, 0.220634, 0.378627, 0.721702", \
            "0.0659, 0.0773387, 0.0892052, 0.110447, 0.150774, 0.23011, 0.387839, 0.730239", \
            "0.0892333, 0.100592, 0.11244, 0.133727, 0.174146, 0.253592, 0.41138, 0.752814", \
            "0.113986, 0.126293, 0.138546, 0.160013, 0.200363, 0.279875, 0.438287, 0.781811", \
            "0.1475, 0.161668, 0.174954, 0.197119, 0.237738, 0.317135, 0.475264, 0.817978", \
            "0.189108, 0.206178, 0.221585, 0.245463, 0.286518, 0.365595, 0.523616, 0.865845", \
            "0.236214, 0.256836, 0.275828, 0.303647, 0.347054, 0.425987, 0.583106, 0.925049", \
            "0.281847, 0.306302, 0.330024, 0.364893, 0.41519, 0.497106, 0.654452, 0.995649" \
          );
        }
        fall_transition (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0176133, 0.0275557, 0.0401537, 0.0658339, 0.118485, 0.225199, 0.439283, 0.903171", \
            "0.0176568, 0.027581, 0.0401642, 0.0658221, 0.118448, 0.225196, 0.439219, 0.903089", \
            "0.0184631, 0.0280888, 0.0404631, 0.0659676, 0.118497, 0.22512, 0.4393, 0.903178", \
            "0.0228927, 0.0315581, 0.042978, 0.0672238, 0.118903, 0.225214, 0.439255, 0.903108", \
            "0.0306623, 0.0387853, 0.0490545, 0.0716987, 0.121462, 0.226163, 0.439467, 0.903359", \
            "0.0430882, 0.0514221, 0.0606684, 0.0804982, 0.126658, 0.229121, 0.440867, 0.903786", \
            "0.0621472, 0.071249, 0.0809733, 0.0981741, 0.138744, 0.235237, 0.444242, 0.905758", \
            "0.091708, 0.101733, 0.112938, 0.131013, 0.16639, 0.252711, 0.453074, 0.910772" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0624175, 0.0648582, 0.0666914, 0.0684328, 0.0695964, 0.0771927, 0.0715802, 0.0219803", \
            "0.0616363, 0.0637976, 0.0654794, 0.0672799, 0.0685737, 0.0703368, 0.0698586, 0.0682909", \
            "0.0609458, 0.0623027, 0.0636067, 0.0653456, 0.066302, 0.0656568, 0.0670247, 0.065238", \
            "0.0618966, 0.0623399, 0.0632065, 0.064867, 0.0663836, 0.0671058, 0.0651895, 0.0396473", \
            "0.0657594, 0.0649102, 0.0653068, 0.0663136, 0.067631, 0.0690876, 0.0747299, 0.0583366", \
            "0.0759122, 0.0723966, 0.0716514, 0.0717626, 0.0725924, 0.0739554, 0.0758365, 0.0786655", \
            "0.0984087, 0.0904104, 0.0876221, 0.0862506, 0.086043, 0.0866799, 0.0878023, 0.0916184", \
            "0.144642, 0.131346, 0.124377, 0.119899, 0.117749, 0.117078, 0.117386, 0.117613" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0858611, 0.0887441, 0.0912982, 0.0930053, 0.0913106, 0.0965097, 0.0909961, 0.0889021", \
            "0.0850406, 0.0878541, 0.0896035, 0.0930155, 0.092586, 0.0904802, 0.101465, 0.112254", \
            "0.0843666, 0.0861486, 0.0877649, 0.0900596, 0.0913832, 0.0929209, 0.0942155, 0.093093", \
            "0.0850673, 0.0860531, 0.0872662, 0.0893331, 0.0913493, 0.0930944, 0.0938152, 0.0985635", \
            "0.088699, 0.0883874, 0.0890097, 0.0904085, 0.0923081, 0.094062, 0.0952645, 0.0990094", \
            "0.0982429, 0.0955236, 0.0952073, 0.0957306, 0.0971543, 0.0988779, 0.100499, 0.102832", \
            "0.12014, 0.113219, 0.1111, 0.110244, 0.110502, 0.111707, 0.11321, 0.115042", \
            "0.166432, 0.153347, 0.147499, 0.143944, 0.142316, 0.142233, 0.143125, 0.144536" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0183518;
      rise_capacitance : 0.0183502;
      fall_capacitance : 0.0183535;
      max_transition : 2.5074;
      rise_capacitance_range (0.0180675, 0.0184627);
      fall_capacitance_range (0.0180179, 0.0186767);
    }
  }
  cell (tiehi) {
    area : 9.6768;
    cell_leakage_power : 15.8866;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (tielo) {
    area : 9.6768;
    cell_leakage_power : 20.8817;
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
