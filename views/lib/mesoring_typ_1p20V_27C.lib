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
            "0.00435702, 0.00452142, 0.00461741, 0.00468889, 0.00467455, 0.0048099, 0.00481624, 0.00482169", \
            "0.004275, 0.00439322, 0.00449524, 0.00460285, 0.00466123, 0.00464994, 0.00480544, 0.00483008", \
            "0.00432399, 0.0043471, 0.00439311, 0.00447864, 0.00457818, 0.00463913, 0.00456903, 0.00408367", \
            "0.00451139, 0.00445538, 0.00444242, 0.00446219, 0.00452668, 0.00460095, 0.00461942, 0.00434646", \
            "0.00500692, 0.00483381, 0.00472775, 0.00463784, 0.0045887, 0.00460021, 0.00462299, 0.00453963", \
            "0.00617473, 0.00582032, 0.00556566, 0.00528651, 0.00503133, 0.00483764, 0.00473814, 0.00464638", \
            "0.0087517, 0.00813634, 0.00764156, 0.00704525, 0.00641026, 0.00581973, 0.00533324, 0.00498948", \
            "0.0142048, 0.0132612, 0.0124226, 0.0113104, 0.0100156, 0.00866269, 0.00739703, 0.00627807" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-0.000621463, -0.00044095, -0.000345968, -0.00027388, -0.000218232, -0.000202853, -0.000177997, -0.000164252", \
            "-0.000728446, -0.000578049, -0.000466289, -0.000362211, -0.000277628, -0.000234811, -0.000204148, -0.000195578", \
            "-0.000714164, -0.000664471, -0.000592705, -0.000485868, -0.000376219, -0.000291531, -0.000235453, -0.000213871", \
            "-0.000544589, -0.000583886, -0.000576904, -0.000526334, -0.000436153, -0.000341401, -0.000269991, -0.000223176", \
            "-6.65472e-05, -0.000232321, -0.000326445, -0.000393513, -0.000402553, -0.000356178, -0.000293181, -0.000241476", \
            "0.00108613, 0.000726721, 0.000473777, 0.000206906, -2.05188e-05, -0.000159904, -0.000208218, -0.000207956", \
            "0.00364982, 0.00301814, 0.00251116, 0.00190652, 0.0012821, 0.000727682, 0.000322338, 7.07923e-05", \
            "0.00909345, 0.00812196, 0.00725663, 0.0061107, 0.0047848, 0.0034388, 0.00222507, 0.0012383" \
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
            "0.0139174, 0.0145783, 0.0149498, 0.0152134, 0.0151397, 0.0156564, 0.0156614, 0.0156555", \
            "0.0137346, 0.0141487, 0.0145251, 0.0149162, 0.0151169, 0.0150408, 0.0156422, 0.0156915", \
            "0.0140586, 0.0140822, 0.0142168, 0.0145052, 0.0148469, 0.0150408, 0.0147277, 0.0156555", \
            "0.0149076, 0.0145836, 0.0144843, 0.0145051, 0.0147004, 0.0149351, 0.0149581, 0.0138314", \
            "0.0170309, 0.0161878, 0.0156968, 0.0152772, 0.0150183, 0.014995, 0.0150204, 0.0146353", \
            "0.0219028, 0.0202604, 0.0191421, 0.0179452, 0.0168577, 0.0160172, 0.0155506, 0.0151151", \
            "0.0324636, 0.0297124, 0.0275823, 0.0250776, 0.0224481, 0.0200164, 0.0180041, 0.0165427", \
            "0.0545677, 0.0504573, 0.0469082, 0.0422799, 0.0369685, 0.0314612, 0.0263253, 0.0217739" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "-0.0035779, -0.00282806, -0.00245432, -0.00218026, -0.00197756, -0.001925, -0.00183469, -0.00178514", \
            "-0.00386525, -0.00330631, -0.00288313, -0.00249627, -0.00219041, -0.00203648, -0.00192837, -0.00189574", \
            "-0.00364919, -0.00353068, -0.00329113, -0.00291658, -0.0025292, -0.00223134, -0.00203303, -0.00195882", \
            "-0.00285756, -0.0031215, -0.003151, -0.00301004, -0.00271376, -0.00239258, -0.0021487, -0.00198583", \
            "-0.0007898, -0.00161325, -0.00206208, -0.00239929, -0.00250591, -0.00239226, -0.00220123, -0.00203749", \
            "0.00403454, 0.00236462, 0.00124344, 8.87558e-05, -0.000897103, -0.00153042, -0.00179953, -0.00186373", \
            "0.0145544, 0.0117292, 0.00954514, 0.00699389, 0.00439911, 0.00210099, 0.000400738, -0.00068711", \
            "0.0366308, 0.0323982, 0.0287407, 0.0239659, 0.0185205, 0.0130306, 0.00809351, 0.00406139" \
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
            "0.0252946, 0.0266314, 0.027473, 0.0281398, 0.0286238, 0.0294477, 0.0288288, 0.0290495", \
            "0.0248714, 0.0260206, 0.0268202, 0.027613, 0.0283741, 0.0284373, 0.0283967, 0.0281734", \
            "0.0244015, 0.0251764, 0.0258301, 0.0265665, 0.0270984, 0.0266911, 0.0253246, 0.0272253", \
            "0.0247335, 0.0252121, 0.0257123, 0.0264283, 0.0271594, 0.027615, 0.0253484, 0.0183332", \
            "0.0262442, 0.026245, 0.0265436, 0.0270915, 0.0277663, 0.028487, 0.0298481, 0.0205048", \
            "0.0303621, 0.0295426, 0.0294925, 0.0297333, 0.0302496, 0.0308636, 0.0310594, 0.0283762", \
            "0.0400057, 0.0376566, 0.0370092, 0.0367651, 0.0369119, 0.037341, 0.0380661, 0.0364148", \
            "0.0610403, 0.0559216, 0.0541017, 0.0530345, 0.0525296, 0.0525148, 0.0528954, 0.0536562" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0387414, 0.0401391, 0.0409495, 0.0415541, 0.0417809, 0.0421034, 0.0414256, 0.0425491", \
            "0.0383234, 0.0395697, 0.0403722, 0.0410502, 0.0414041, 0.0413876, 0.0415386, 0.0422369", \
            "0.0379552, 0.0388424, 0.0395836, 0.0403705, 0.0410003, 0.0414459, 0.0415146, 0.0411944", \
            "0.0383865, 0.0388957, 0.0395045, 0.0402738, 0.0410066, 0.0415655, 0.0418657, 0.0433928", \
            "0.0400929, 0.0400167, 0.0403749, 0.0410004, 0.0417294, 0.0423791, 0.0427968, 0.0441957", \
            "0.0445573, 0.0434377, 0.0433872, 0.0437087, 0.0443014, 0.044951, 0.0454586, 0.0462165", \
            "0.0546457, 0.0517569, 0.050984, 0.0507667, 0.0510159, 0.0515277, 0.052057, 0.0525912", \
            "0.0758221, 0.070524, 0.0682997, 0.0670493, 0.0665991, 0.0667078, 0.0671234, 0.0674923" \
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
            "0.0623839, 0.0648534, 0.0667405, 0.0684195, 0.0695299, 0.0719547, 0.0704347, 0.070645", \
            "0.0616104, 0.0638081, 0.0655332, 0.0672854, 0.0691098, 0.0702385, 0.0696186, 0.0695892", \
            "0.0608689, 0.062279, 0.0636465, 0.0653135, 0.0666903, 0.0667343, 0.0670743, 0.0681489", \
            "0.0618886, 0.062425, 0.0633629, 0.0648595, 0.0663839, 0.0671059, 0.0651539, 0.0394925", \
            "0.0657851, 0.064925, 0.0652749, 0.0663023, 0.0676347, 0.0690971, 0.0747291, 0.0583797", \
            "0.07591, 0.0723754, 0.0716393, 0.0717439, 0.0726191, 0.0739555, 0.0758435, 0.0786941", \
            "0.0984006, 0.0903998, 0.0876237, 0.0862631, 0.0860403, 0.0866843, 0.0878043, 0.0916869", \
            "0.144653, 0.131355, 0.124377, 0.119891, 0.117744, 0.117086, 0.117378, 0.1176" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0857813, 0.0888894, 0.0910682, 0.0929577, 0.0939152, 0.0948352, 0.0935678, 0.0962253", \
            "0.0850344, 0.0877924, 0.0898479, 0.0918393, 0.0930792, 0.0933626, 0.0940109, 0.0956782", \
            "0.0842418, 0.0861086, 0.087843, 0.0899159, 0.0918193, 0.0932983, 0.0937387, 0.0930666", \
            "0.0850989, 0.0861029, 0.0874326, 0.0893165, 0.0913522, 0.0930763, 0.0941636, 0.0981652", \
            "0.0886696, 0.0883703, 0.0890518, 0.0904458, 0.0923166, 0.094212, 0.095477, 0.0991609", \
            "0.0982466, 0.0955564, 0.0952276, 0.0957613, 0.0971119, 0.0988805, 0.100521, 0.102901", \
            "0.120154, 0.113239, 0.1111, 0.110226, 0.110508, 0.1117, 0.113207, 0.115122", \
            "0.166416, 0.153336, 0.147506, 0.143963, 0.142332, 0.142221, 0.143143, 0.14455" \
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
