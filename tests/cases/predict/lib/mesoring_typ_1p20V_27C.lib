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
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0126366, 0.0141255, 0.0241169, 0.0365704, 0.0614933, 0.111161, 0.210401, 0.408682, 0.838511", \
            "0.0143686, 0.0159029, 0.0260419, 0.038633, 0.0634838, 0.113035, 0.212289, 0.410747, 0.840498", \
            "0.0186621, 0.0201328, 0.0302985, 0.0430081, 0.0680257, 0.117626, 0.216424, 0.414439, 0.844718", \
            "0.0263666, 0.0284242, 0.0392839, 0.0519912, 0.0771121, 0.126916, 0.226005, 0.423694, 0.853204", \
            "0.0382252, 0.0416874, 0.0598286, 0.0760346, 0.101439, 0.151327, 0.250688, 0.448883, 0.876989", \
            "0.0480779, 0.052862, 0.0783656, 0.10133, 0.13434, 0.184948, 0.284351, 0.482733, 0.911728", \
            "0.060542, 0.067139, 0.103021, 0.13619, 0.18431, 0.251146, 0.352097, 0.550586, 0.980098", \
            "0.0750736, 0.0841019, 0.133916, 0.181137, 0.25138, 0.350302, 0.484985, 0.68672, 1.11633", \
            "0.0900622, 0.102229, 0.170445, 0.236245, 0.336316, 0.481327, 0.68205, 0.952439, 1.38863", \
            "0.101453, 0.117668, 0.209875, 0.300043, 0.439403, 0.646092, 0.940971, 1.34549, 1.9244" \
          );
        }
        rise_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0105203, 0.0125207, 0.0264865, 0.0445091, 0.0805145, 0.152567, 0.296707, 0.584618, 1.20879", \
            "0.0105214, 0.0125047, 0.0265099, 0.0445181, 0.0805168, 0.15255, 0.296655, 0.584918, 1.20907", \
            "0.0109657, 0.0126922, 0.0265205, 0.0445178, 0.080549, 0.152583, 0.296683, 0.584921, 1.20934", \
            "0.016174, 0.0172988, 0.0279199, 0.044588, 0.0805334, 0.152586, 0.296685, 0.584918, 1.20925", \
            "0.0280124, 0.0301189, 0.0412474, 0.0532057, 0.0831123, 0.152579, 0.296726, 0.584844, 1.20934", \
            "0.0402037, 0.0431656, 0.0587618, 0.0728364, 0.096992, 0.157011, 0.296666, 0.584865, 1.20937", \
            "0.0592559, 0.0635631, 0.086424, 0.106753, 0.136253, 0.184694, 0.30473, 0.584961, 1.20934", \
            "0.0895596, 0.0957324, 0.128797, 0.159129, 0.20261, 0.2632, 0.360192, 0.600547, 1.20948", \
            "0.139422, 0.14792, 0.194766, 0.238803, 0.303668, 0.394019, 0.516731, 0.71135, 1.23561", \
            "0.225334, 0.23657, 0.301247, 0.363604, 0.45744, 0.592235, 0.776352, 1.02395, 1.44865" \
          );
        }
        cell_fall (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0109187, 0.0120821, 0.0199812, 0.0298347, 0.0496883, 0.089217, 0.16823, 0.326237, 0.668542", \
            "0.0128466, 0.0140631, 0.0221, 0.0320724, 0.0518093, 0.0911882, 0.170263, 0.328221, 0.670566", \
            "0.0173488, 0.018549, 0.0266693, 0.0367641, 0.0566332, 0.0960561, 0.174594, 0.33205, 0.674859", \
            "0.025027, 0.0268224, 0.0361512, 0.0462772, 0.0662474, 0.105857, 0.184642, 0.341785, 0.683723", \
            "0.0375984, 0.0406824, 0.0566922, 0.0708841, 0.0918783, 0.131565, 0.2106, 0.368217, 0.708744", \
            "0.0487599, 0.0530845, 0.0759138, 0.0962171, 0.125181, 0.166885, 0.245936, 0.40379, 0.745071", \
            "0.0639308, 0.0700226, 0.102784, 0.132563, 0.17525, 0.233972, 0.317113, 0.474914, 0.816575", \
            "0.0839106, 0.0923996, 0.13882, 0.182091, 0.245413, 0.333346, 0.45177, 0.617796, 0.95936", \
            "0.109529, 0.12118, 0.185981, 0.247493, 0.339589, 0.470599, 0.649303, 0.887116, 1.24506", \
            "0.141911, 0.157624, 0.246487, 0.332385, 0.463306, 0.653955, 0.920832, 1.28113, 1.79027" \
          );
        }
        fall_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00782902, 0.00928284, 0.0197038, 0.033097, 0.0598364, 0.113379, 0.220441, 0.434522, 0.898711", \
            "0.00784668, 0.00933152, 0.0196932, 0.0331051, 0.0598284, 0.11336, 0.220514, 0.43471, 0.898708", \
            "0.00840005, 0.0096706, 0.0197023, 0.0330993, 0.0598617, 0.113415, 0.220494, 0.434708, 0.898501", \
            "0.0133493, 0.0143059, 0.0214982, 0.0334042, 0.0598761, 0.113404, 0.22048, 0.43467, 0.898624", \
            "0.0242013, 0.0258634, 0.0345334, 0.0428666, 0.0634394, 0.113434, 0.220528, 0.434699, 0.898602", \
            "0.0359014, 0.0383128, 0.0507451, 0.0616804, 0.0785603, 0.11979, 0.220546, 0.434712, 0.898712", \
            "0.0546769, 0.058271, 0.0769945, 0.0932132, 0.116149, 0.150073, 0.232547, 0.434756, 0.898816", \
            "0.0849827, 0.0903741, 0.118491, 0.143317, 0.178022, 0.225262, 0.293376, 0.458312, 0.898743", \
            "0.135102, 0.142828, 0.184258, 0.221742, 0.27522, 0.34733, 0.443421, 0.579677, 0.940113", \
            "0.221522, 0.232237, 0.291412, 0.346661, 0.427201, 0.538364, 0.68611, 0.87951, 1.17511" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00443931, 0.00447129, 0.00456208, 0.00458309, 0.00460142, 0.00461371, 0.00460894, 0.00463504, 0.00465489", \
            "0.00427617, 0.00431573, 0.00445491, 0.00449573, 0.00457406, 0.00459775, 0.00460639, 0.00461104, 0.00460689", \
            "0.00415056, 0.00418669, 0.00433528, 0.00442181, 0.00448537, 0.00446611, 0.00459846, 0.00460384, 0.00460809", \
            "0.00409667, 0.00411307, 0.00421922, 0.00431152, 0.00440857, 0.00445855, 0.00444174, 0.00459424, 0.00461768", \
            "0.00416948, 0.00416769, 0.00418404, 0.00422307, 0.00429852, 0.0043869, 0.00443837, 0.00436263, 0.00387247", \
            "0.00437544, 0.0043577, 0.00429688, 0.00427922, 0.00429131, 0.00434512, 0.00440811, 0.00441782, 0.00413766", \
            "0.00489742, 0.00485582, 0.00467895, 0.00456959, 0.0044744, 0.00441734, 0.00441781, 0.00442859, 0.00433683", \
            "0.0061029, 0.00602642, 0.00566852, 0.00541122, 0.00512859, 0.00486801, 0.00466604, 0.00455574, 0.00445198", \
            "0.0087277, 0.00860628, 0.00798766, 0.00749036, 0.00689117, 0.00625234, 0.00565629, 0.00516164, 0.00480588", \
            "0.0142366, 0.0140623, 0.0131155, 0.0122746, 0.0111596, 0.0098615, 0.00850465, 0.00723383, 0.00610647" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-0.000272796, -0.000246149, -0.000172951, -0.000154845, -0.000126791, -0.000118005, -0.000107721, -0.000122253, -0.000134559", \
            "-0.000426609, -0.000383434, -0.000256608, -0.00020123, -0.000167819, -0.000145057, -0.000118861, -0.000113138, -0.00010673", \
            "-0.000568343, -0.000531651, -0.000367951, -0.000281874, -0.000216062, -0.000164725, -0.000151247, -0.000127504, -0.000114448", \
            "-0.000651229, -0.000628565, -0.000492437, -0.000391044, -0.00029673, -0.000219257, -0.000180845, -0.000152288, -0.00014512", \
            "-0.000608641, -0.000606789, -0.00056565, -0.000502427, -0.000406751, -0.000308008, -0.000231449, -0.000180386, -0.000161895", \
            "-0.000418422, -0.000433876, -0.000479014, -0.000478067, -0.000436976, -0.000358532, -0.000274569, -0.000210831, -0.000168807", \
            "8.82853e-05, 4.72362e-05, -0.000122905, -0.000221026, -0.000294661, -0.000313716, -0.000279364, -0.000227047, -0.000183099", \
            "0.00128071, 0.00120301, 0.00083981, 0.000583878, 0.000312672, 7.83639e-05, -7.13237e-05, -0.00013181, -0.00014269", \
            "0.00389447, 0.00376984, 0.00313458, 0.00262497, 0.00201701, 0.00138804, 0.000826566, 0.000410763, 0.000146284", \
            "0.00939542, 0.00921662, 0.00824163, 0.00737384, 0.00622495, 0.00489547, 0.00354478, 0.00232396, 0.00132596" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00342999;
      rise_capacitance : 0.00342972;
      fall_capacitance : 0.00343026;
      max_transition : 2.5074;
      rise_capacitance_range (0.00338955, 0.00345372);
      fall_capacitance_range (0.00339257, 0.00346062);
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00906023, 0.0118404, 0.021943, 0.0344082, 0.0593418, 0.108999, 0.208192, 0.40649, 0.836343", \
            "0.0108441, 0.0136341, 0.0238655, 0.0364695, 0.0613387, 0.110909, 0.210137, 0.408523, 0.838264", \
            "0.0152859, 0.0179425, 0.0281304, 0.0408454, 0.0658765, 0.115461, 0.21426, 0.41288, 0.842612", \
            "0.0208833, 0.0253598, 0.0371558, 0.0498567, 0.0749662, 0.124757, 0.223838, 0.42176, 0.85124", \
            "0.0292272, 0.0366811, 0.0566438, 0.0736559, 0.0993418, 0.149213, 0.24856, 0.446733, 0.874976", \
            "0.035906, 0.0460491, 0.0739419, 0.0980607, 0.131974, 0.182843, 0.282214, 0.480608, 0.909562", \
            "0.0440357, 0.0578328, 0.0968067, 0.131525, 0.180972, 0.248812, 0.350019, 0.548475, 0.977957", \
            "0.0528238, 0.0715069, 0.125309, 0.17453, 0.246573, 0.346918, 0.482647, 0.684608, 1.1142", \
            "0.0602929, 0.0853345, 0.158664, 0.227091, 0.329467, 0.47642, 0.678644, 0.950086, 1.38655", \
            "0.0624186, 0.0952913, 0.193934, 0.287567, 0.429922, 0.639113, 0.936077, 1.34209, 1.9221" \
          );
        }
        rise_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00631991, 0.00980521, 0.0238104, 0.0417992, 0.0778119, 0.149884, 0.29394, 0.581929, 1.20613", \
            "0.00634648, 0.00983061, 0.0237928, 0.041792, 0.0778123, 0.149893, 0.293961, 0.582147, 1.2062", \
            "0.00781882, 0.01041, 0.0238098, 0.0417932, 0.0778387, 0.149895, 0.293935, 0.582141, 1.20661", \
            "0.0131073, 0.0158554, 0.0257113, 0.0420208, 0.077806, 0.149895, 0.293952, 0.582217, 1.20661", \
            "0.0227436, 0.0272974, 0.0394346, 0.0513018, 0.0807166, 0.149912, 0.293991, 0.582083, 1.20658", \
            "0.0326335, 0.0391068, 0.0562785, 0.0710217, 0.0950976, 0.154582, 0.293985, 0.582079, 1.2066", \
            "0.0485033, 0.0576498, 0.0827314, 0.104151, 0.134418, 0.182825, 0.30239, 0.582225, 1.20657", \
            "0.0745093, 0.0873283, 0.123394, 0.155161, 0.199914, 0.261223, 0.358306, 0.598189, 1.20677", \
            "0.1187, 0.136293, 0.186971, 0.232872, 0.299513, 0.391108, 0.514935, 0.70944, 1.23327", \
            "0.19854, 0.221357, 0.290416, 0.355266, 0.451421, 0.588137, 0.773658, 1.02199, 1.44662" \
          );
        }
        cell_fall (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00805182, 0.0102499, 0.0182305, 0.0280983, 0.047949, 0.0874817, 0.166491, 0.324486, 0.666801", \
            "0.00998664, 0.0122169, 0.0203441, 0.0303311, 0.0500661, 0.0894549, 0.168516, 0.326485, 0.668814", \
            "0.0143617, 0.0167363, 0.0249176, 0.0350163, 0.0549008, 0.0943068, 0.172855, 0.330316, 0.673102", \
            "0.0201797, 0.0241276, 0.0344211, 0.0445461, 0.0645299, 0.104116, 0.182913, 0.340033, 0.681989", \
            "0.0295119, 0.0361848, 0.0538663, 0.0688028, 0.0901809, 0.129842, 0.20888, 0.36648, 0.706997", \
            "0.0376016, 0.0468565, 0.0719364, 0.0933074, 0.123118, 0.165176, 0.244209, 0.402061, 0.743335", \
            "0.0484845, 0.0613473, 0.0971116, 0.128345, 0.17228, 0.231918, 0.315418, 0.473203, 0.814832", \
            "0.0626346, 0.0804194, 0.130826, 0.176029, 0.241028, 0.330348, 0.449714, 0.616107, 0.957634", \
            "0.0806732, 0.104838, 0.174786, 0.238944, 0.333261, 0.466197, 0.646293, 0.88504, 1.24335", \
            "0.10357, 0.135707, 0.231115, 0.320408, 0.454344, 0.647554, 0.916368, 1.27806, 1.78824" \
          );
        }
        fall_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00476529, 0.00734095, 0.0176969, 0.0310899, 0.057854, 0.111394, 0.21849, 0.432581, 0.896734", \
            "0.00472995, 0.00729934, 0.0177092, 0.0310997, 0.0578604, 0.111407, 0.218488, 0.432702, 0.896655", \
            "0.00629947, 0.00812362, 0.0177238, 0.0310905, 0.0578338, 0.111362, 0.218503, 0.432694, 0.896485", \
            "0.0109045, 0.0130405, 0.0200072, 0.0315949, 0.0578649, 0.111394, 0.218506, 0.432689, 0.89667", \
            "0.0200261, 0.0237075, 0.0332026, 0.0417307, 0.0618857, 0.111489, 0.21848, 0.432661, 0.896523", \
            "0.0296931, 0.0350976, 0.0488377, 0.0603442, 0.0773696, 0.118194, 0.218499, 0.432727, 0.896652", \
            "0.0454371, 0.0534365, 0.0741016, 0.0911967, 0.114826, 0.14886, 0.230924, 0.432714, 0.896806", \
            "0.071592, 0.0830752, 0.114057, 0.140189, 0.175959, 0.223912, 0.292114, 0.456655, 0.896668", \
            "0.116057, 0.132372, 0.177585, 0.216903, 0.271828, 0.34524, 0.441996, 0.578457, 0.938418", \
            "0.196208, 0.21801, 0.281861, 0.339525, 0.422158, 0.535128, 0.683983, 0.878134, 1.17381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0143859, 0.014813, 0.0152909, 0.015387, 0.0154676, 0.0155081, 0.0154862, 0.0155186, 0.0153195", \
            "0.0137767, 0.0141813, 0.0148522, 0.0150359, 0.0153574, 0.0154541, 0.015486, 0.0154838, 0.0154395", \
            "0.0134619, 0.0137401, 0.0143885, 0.0147523, 0.0150098, 0.0149321, 0.0154476, 0.0154538, 0.0154395", \
            "0.0134584, 0.0135651, 0.0139686, 0.0143372, 0.01472, 0.0149141, 0.0148332, 0.0154346, 0.0154755", \
            "0.0139513, 0.0138942, 0.0139114, 0.01404, 0.0143204, 0.0146525, 0.0148404, 0.0145213, 0.0154395", \
            "0.0149458, 0.0147468, 0.0144171, 0.0143134, 0.0143276, 0.0145144, 0.0147395, 0.0147553, 0.0136154", \
            "0.0172825, 0.0168745, 0.0160252, 0.0155306, 0.0151062, 0.0148395, 0.014809, 0.0148248, 0.0144313", \
            "0.0224469, 0.0217522, 0.0201024, 0.0189802, 0.0177796, 0.0166873, 0.0158396, 0.0153634, 0.0149111", \
            "0.0333592, 0.0323198, 0.0295599, 0.0274251, 0.0249156, 0.0222825, 0.0198448, 0.0178253, 0.0163627", \
            "0.0558542, 0.0544312, 0.0503115, 0.0467569, 0.0421239, 0.0368077, 0.0312956, 0.0261549, 0.0215939" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "-0.0027969, -0.00240371, -0.00201228, -0.0019305, -0.00182167, -0.00178766, -0.0017471, -0.00180498, -0.00185428", \
            "-0.00344091, -0.0029868, -0.00235113, -0.00210797, -0.00197765, -0.00188781, -0.00178958, -0.00176802, -0.00174295", \
            "-0.00387547, -0.00353367, -0.00279699, -0.00243036, -0.00216125, -0.00196201, -0.00191097, -0.00182151, -0.00177262", \
            "-0.00397926, -0.00381242, -0.00326517, -0.00285029, -0.00247118, -0.00217102, -0.00202052, -0.00191415, -0.00188254", \
            "-0.00355791, -0.00358923, -0.00347874, -0.00324613, -0.00288061, -0.00250193, -0.00221055, -0.0020162, -0.00194438", \
            "-0.00260816, -0.00279348, -0.00306398, -0.00309887, -0.00296575, -0.00267896, -0.0023664, -0.00212863, -0.00196954", \
            "-0.000312897, -0.000720709, -0.00155087, -0.00200401, -0.00234711, -0.00246203, -0.00235808, -0.00217561, -0.00201804", \
            "0.00481645, 0.00410978, 0.00243185, 0.00130657, 0.000147153, -0.000844883, -0.00148675, -0.00176568, -0.00183878", \
            "0.015704, 0.0146367, 0.0118026, 0.00961358, 0.00705746, 0.00445769, 0.00215321, 0.000444323, -0.000653988", \
            "0.0381858, 0.0367209, 0.0324785, 0.0288153, 0.0240349, 0.0185843, 0.0130893, 0.00814576, 0.00410431" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0122632;
      rise_capacitance : 0.012262;
      fall_capacitance : 0.0122644;
      max_transition : 2.5074;
      rise_capacitance_range (0.0121138, 0.0123528);
      fall_capacitance_range (0.0116129, 0.0123182);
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0389358, 0.0431588, 0.0551815, 0.0684179, 0.0938601, 0.143794, 0.24319, 0.441797, 0.871674", \
            "0.0410827, 0.0453185, 0.0573214, 0.0706062, 0.0958808, 0.145651, 0.24517, 0.44364, 0.873403", \
            "0.0456654, 0.0498998, 0.061899, 0.0752061, 0.100556, 0.150348, 0.249301, 0.447266, 0.877751", \
            "0.0551444, 0.0593562, 0.0712878, 0.0845786, 0.109993, 0.159971, 0.259292, 0.45683, 0.886537", \
            "0.0794095, 0.0837463, 0.0956465, 0.10887, 0.134247, 0.184277, 0.283647, 0.481208, 0.910252", \
            "0.104241, 0.109344, 0.122406, 0.135864, 0.161166, 0.211024, 0.31053, 0.509225, 0.940857", \
            "0.139477, 0.145726, 0.161182, 0.175547, 0.200971, 0.250672, 0.349857, 0.548418, 0.978385", \
            "0.187483, 0.194994, 0.214273, 0.231041, 0.257607, 0.306897, 0.405689, 0.60384, 1.03383", \
            "0.251824, 0.26055, 0.284488, 0.305629, 0.336262, 0.386415, 0.484294, 0.681761, 1.11137", \
            "0.337764, 0.347531, 0.376561, 0.403671, 0.442545, 0.498995, 0.59764, 0.794879, 1.2236" \
          );
        }
        rise_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0124691, 0.0157753, 0.0284195, 0.0456194, 0.0810711, 0.15284, 0.296905, 0.585063, 1.20938", \
            "0.0124557, 0.015761, 0.0284353, 0.0456173, 0.0810752, 0.152893, 0.296852, 0.585052, 1.20942", \
            "0.0124404, 0.0157778, 0.0284183, 0.045605, 0.0810568, 0.152874, 0.296858, 0.584952, 1.20931", \
            "0.0124583, 0.0158007, 0.028467, 0.0456221, 0.081074, 0.152914, 0.296887, 0.585003, 1.20934", \
            "0.0142652, 0.0171999, 0.0290202, 0.0458423, 0.0811385, 0.152915, 0.296911, 0.585075, 1.20933", \
            "0.0188443, 0.0216271, 0.0321932, 0.0477061, 0.0818132, 0.153004, 0.296903, 0.585124, 1.2094", \
            "0.0263327, 0.0293372, 0.0390351, 0.0526053, 0.0845202, 0.154182, 0.297326, 0.585166, 1.20946", \
            "0.0378295, 0.0413241, 0.0515096, 0.0631038, 0.0909871, 0.157137, 0.298737, 0.585929, 1.20962", \
            "0.0555074, 0.0590053, 0.071243, 0.0828844, 0.106354, 0.165216, 0.302225, 0.587792, 1.2108", \
            "0.0834815, 0.0867082, 0.100765, 0.115361, 0.137913, 0.187397, 0.313846, 0.593285, 1.21389" \
          );
        }
        cell_fall (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0458543, 0.0503015, 0.0621805, 0.0740546, 0.0953302, 0.135616, 0.214947, 0.373373, 0.716055", \
            "0.047814, 0.0522689, 0.0641387, 0.0760553, 0.0971738, 0.137281, 0.216664, 0.374929, 0.717952", \
            "0.0520876, 0.0565349, 0.0684027, 0.0803539, 0.101545, 0.141632, 0.220585, 0.378507, 0.721655", \
            "0.0610649, 0.0654914, 0.0773139, 0.0892759, 0.110516, 0.150776, 0.230044, 0.387728, 0.730123", \
            "0.0846708, 0.089081, 0.100872, 0.112858, 0.13417, 0.174519, 0.253872, 0.411611, 0.753048", \
            "0.109279, 0.114343, 0.127253, 0.139739, 0.161305, 0.201615, 0.28103, 0.43938, 0.782614", \
            "0.143133, 0.14914, 0.164168, 0.177813, 0.200222, 0.240922, 0.320277, 0.478327, 0.821081", \
            "0.187154, 0.194228, 0.212474, 0.228416, 0.25271, 0.294037, 0.373211, 0.531227, 0.873465", \
            "0.242407, 0.250584, 0.272911, 0.292596, 0.321006, 0.364876, 0.444081, 0.601377, 0.943443", \
            "0.309231, 0.318515, 0.345495, 0.370429, 0.406206, 0.457221, 0.539839, 0.697705, 1.03923" \
          );
        }
        fall_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0140965, 0.0170379, 0.027068, 0.0396517, 0.0652388, 0.117757, 0.22434, 0.438411, 0.902315", \
            "0.0141014, 0.0170576, 0.0270374, 0.0396489, 0.0652327, 0.117731, 0.224427, 0.438495, 0.902494", \
            "0.0141041, 0.0170667, 0.027056, 0.0396359, 0.065237, 0.117755, 0.224423, 0.438506, 0.902341", \
            "0.0141345, 0.017078, 0.0271073, 0.0396519, 0.0652263, 0.117735, 0.22442, 0.438446, 0.902323", \
            "0.0152668, 0.0179707, 0.0276007, 0.0399612, 0.0653612, 0.117771, 0.224333, 0.438515, 0.902394", \
            "0.0198922, 0.0224666, 0.0311795, 0.0425138, 0.0666804, 0.118178, 0.224453, 0.438485, 0.902339", \
            "0.0276157, 0.0302398, 0.038392, 0.0486758, 0.0711724, 0.120769, 0.225481, 0.438666, 0.902556", \
            "0.0395381, 0.0424187, 0.0508398, 0.0601289, 0.0799386, 0.126125, 0.228297, 0.440278, 0.90305", \
            "0.0575321, 0.0604666, 0.0702345, 0.0795624, 0.0974054, 0.137593, 0.234355, 0.443358, 0.904967", \
            "0.0854765, 0.0889597, 0.0997857, 0.110684, 0.128927, 0.164611, 0.251059, 0.452453, 0.9099" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0252735, 0.0258152, 0.0272351, 0.0280538, 0.0287362, 0.0290954, 0.0299828, 0.0294288, 0.0292895", \
            "0.0250699, 0.0256143, 0.0269875, 0.0278283, 0.0285118, 0.0288554, 0.0296745, 0.0292488, 0.0292776", \
            "0.0247707, 0.0252946, 0.0266314, 0.027473, 0.0281398, 0.0286238, 0.0294477, 0.0288288, 0.0290495", \
            "0.0244021, 0.0248714, 0.0260206, 0.0268202, 0.027613, 0.0283741, 0.0284373, 0.0283967, 0.0281734", \
            "0.0241594, 0.0244015, 0.0251764, 0.0258301, 0.0265665, 0.0270984, 0.0266911, 0.0253246, 0.0272253", \
            "0.0246948, 0.0247335, 0.0252121, 0.0257123, 0.0264283, 0.0271594, 0.027615, 0.0253484, 0.0183332", \
            "0.0265809, 0.0262442, 0.026245, 0.0265436, 0.0270915, 0.0277663, 0.028487, 0.0298481, 0.0205048", \
            "0.031367, 0.0303621, 0.0295426, 0.0294925, 0.0297333, 0.0302496, 0.0308636, 0.0310594, 0.0283762", \
            "0.0419397, 0.0400057, 0.0376566, 0.0370092, 0.0367651, 0.0369119, 0.037341, 0.0380661, 0.0364148", \
            "0.063816, 0.0610403, 0.0559216, 0.0541017, 0.0530345, 0.0525296, 0.0525148, 0.0528954, 0.0536562" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.038785, 0.0393366, 0.0407916, 0.0415616, 0.0421597, 0.0425349, 0.0427385, 0.0422193, 0.0420136", \
            "0.0385302, 0.0390744, 0.0405243, 0.0413043, 0.0419526, 0.0422874, 0.0425303, 0.0418409, 0.0426505", \
            "0.0382037, 0.0387414, 0.0401391, 0.0409495, 0.0415541, 0.0417809, 0.0421034, 0.0414256, 0.0425491", \
            "0.0378553, 0.0383234, 0.0395697, 0.0403722, 0.0410502, 0.0414041, 0.0413876, 0.0415386, 0.0422369", \
            "0.0377219, 0.0379552, 0.0388424, 0.0395836, 0.0403705, 0.0410003, 0.0414459, 0.0415146, 0.0411944", \
            "0.0384218, 0.0383865, 0.0388957, 0.0395045, 0.0402738, 0.0410066, 0.0415655, 0.0418657, 0.0433928", \
            "0.0405973, 0.0400929, 0.0400167, 0.0403749, 0.0410004, 0.0417294, 0.0423791, 0.0427968, 0.0441957", \
            "0.0457637, 0.0445573, 0.0434377, 0.0433872, 0.0437087, 0.0443014, 0.044951, 0.0454586, 0.0462165", \
            "0.0566457, 0.0546457, 0.0517569, 0.050984, 0.0507667, 0.0510159, 0.0515277, 0.052057, 0.0525912", \
            "0.0786312, 0.0758221, 0.070524, 0.0682997, 0.0670493, 0.0665991, 0.0667078, 0.0671234, 0.0674923" \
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
      fall_capacitance_range (0.00922842, 0.00955608);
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0462732, 0.0502014, 0.0604666, 0.07076, 0.0894069, 0.124971, 0.195228, 0.335363, 0.638746", \
            "0.0483667, 0.052305, 0.0625491, 0.0728956, 0.0913728, 0.126751, 0.197106, 0.337331, 0.640569", \
            "0.0528627, 0.0568027, 0.0670518, 0.0774244, 0.0959668, 0.131342, 0.201148, 0.340831, 0.644645", \
            "0.0622445, 0.0661784, 0.0763957, 0.0867619, 0.105333, 0.140863, 0.211041, 0.350375, 0.653464", \
            "0.0875434, 0.0914418, 0.101594, 0.11193, 0.130492, 0.16603, 0.236165, 0.375734, 0.677474", \
            "0.116107, 0.120658, 0.131955, 0.142702, 0.161321, 0.196726, 0.267014, 0.407224, 0.70968", \
            "0.157726, 0.163194, 0.176903, 0.189151, 0.208717, 0.244208, 0.314116, 0.454056, 0.757801", \
            "0.216783, 0.223223, 0.24016, 0.255178, 0.277296, 0.313578, 0.382996, 0.522477, 0.825492", \
            "0.300902, 0.308183, 0.328693, 0.347607, 0.374842, 0.414658, 0.484043, 0.622491, 0.924934", \
            "0.423789, 0.431747, 0.456092, 0.479641, 0.51443, 0.56311, 0.63699, 0.775021, 1.07635" \
          );
        }
        rise_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0148309, 0.0173604, 0.0260432, 0.0374829, 0.0615301, 0.111523, 0.213021, 0.416666, 0.857935", \
            "0.0148275, 0.0173834, 0.0260404, 0.0374823, 0.06154, 0.111535, 0.212967, 0.416625, 0.857712", \
            "0.0148105, 0.0173715, 0.0260601, 0.0374722, 0.0615501, 0.11153, 0.213017, 0.416625, 0.857833", \
            "0.014853, 0.0174013, 0.0260905, 0.0374859, 0.0615823, 0.111541, 0.21305, 0.41661, 0.857593", \
            "0.0156583, 0.0180032, 0.0264981, 0.0377714, 0.0616784, 0.111564, 0.213048, 0.416528, 0.857933", \
            "0.0207476, 0.0229199, 0.0301938, 0.0402199, 0.0627572, 0.11176, 0.213002, 0.416602, 0.857988", \
            "0.0293274, 0.0316537, 0.0387514, 0.0476285, 0.0677474, 0.114139, 0.21366, 0.416792, 0.857926", \
            "0.0424784, 0.0449279, 0.0529175, 0.0612812, 0.0784765, 0.120378, 0.216509, 0.417658, 0.858318", \
            "0.0622184, 0.0648037, 0.0739034, 0.0830912, 0.0992169, 0.134729, 0.223135, 0.420817, 0.859845", \
            "0.0928144, 0.0952429, 0.104991, 0.116744, 0.134392, 0.165624, 0.242681, 0.429346, 0.863987" \
          );
        }
        cell_fall (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0462257, 0.0504768, 0.0619782, 0.0737911, 0.0950652, 0.1354, 0.214781, 0.37329, 0.716006", \
            "0.0482786, 0.0525372, 0.0640313, 0.0758746, 0.0970058, 0.137168, 0.216594, 0.374878, 0.717876", \
            "0.0526495, 0.0569082, 0.0684003, 0.080273, 0.10147, 0.141617, 0.220634, 0.378627, 0.721702", \
            "0.0616587, 0.0659, 0.0773387, 0.0892052, 0.110447, 0.150774, 0.23011, 0.387839, 0.730239", \
            "0.0850269, 0.0892333, 0.100592, 0.11244, 0.133727, 0.174146, 0.253592, 0.41138, 0.752814", \
            "0.10922, 0.113986, 0.126293, 0.138546, 0.160013, 0.200363, 0.279875, 0.438287, 0.781811", \
            "0.141916, 0.1475, 0.161668, 0.174954, 0.197119, 0.237738, 0.317135, 0.475264, 0.817978", \
            "0.182604, 0.189108, 0.206178, 0.221585, 0.245463, 0.286518, 0.365595, 0.523616, 0.865845", \
            "0.228827, 0.236214, 0.256836, 0.275828, 0.303647, 0.347054, 0.425987, 0.583106, 0.925049", \
            "0.273679, 0.281847, 0.306302, 0.330024, 0.364893, 0.41519, 0.497106, 0.654452, 0.995649" \
          );
        }
        fall_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0146499, 0.0176176, 0.0275495, 0.0401588, 0.0658459, 0.118485, 0.225115, 0.439236, 0.903148", \
            "0.0146512, 0.0176285, 0.0275267, 0.0401583, 0.0658426, 0.118463, 0.225206, 0.439274, 0.903312", \
            "0.0146401, 0.0176133, 0.0275557, 0.0401537, 0.0658339, 0.118485, 0.225199, 0.439283, 0.903171", \
            "0.0146378, 0.0176568, 0.027581, 0.0401642, 0.0658221, 0.118448, 0.225196, 0.439219, 0.903089", \
            "0.015706, 0.0184631, 0.0280888, 0.0404631, 0.0659676, 0.118497, 0.22512, 0.4393, 0.903178", \
            "0.0202674, 0.0228927, 0.0315581, 0.042978, 0.0672238, 0.118903, 0.225214, 0.439255, 0.903108", \
            "0.0280105, 0.0306623, 0.0387853, 0.0490545, 0.0716987, 0.121462, 0.226163, 0.439467, 0.903359", \
            "0.0403924, 0.0430882, 0.0514221, 0.0606684, 0.0804982, 0.126658, 0.229121, 0.440867, 0.903786", \
            "0.0594433, 0.0621472, 0.071249, 0.0809733, 0.0981741, 0.138744, 0.235237, 0.444242, 0.905758", \
            "0.0885215, 0.091708, 0.101733, 0.112938, 0.131013, 0.16639, 0.252711, 0.453074, 0.910772" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0627231, 0.0634904, 0.0660799, 0.0679333, 0.0697156, 0.0708188, 0.0703945, 0.0720067, 0.0718334", \
            "0.0622828, 0.0630651, 0.0655483, 0.0674438, 0.0691935, 0.0702991, 0.0723988, 0.0713347, 0.0713414", \
            "0.0616369, 0.0623839, 0.0648534, 0.0667405, 0.0684195, 0.0695299, 0.0719547, 0.0704347, 0.070645", \
            "0.0608892, 0.0616104, 0.0638081, 0.0655332, 0.0672854, 0.0691098, 0.0702385, 0.0696186, 0.0695892", \
            "0.0605686, 0.0608689, 0.062279, 0.0636465, 0.0653135, 0.0666903, 0.0667343, 0.0670743, 0.0681489", \
            "0.0621884, 0.0618886, 0.062425, 0.0633629, 0.0648595, 0.0663839, 0.0671059, 0.0651539, 0.0394925", \
            "0.0672197, 0.0657851, 0.064925, 0.0652749, 0.0663023, 0.0676347, 0.0690971, 0.0747291, 0.0583797", \
            "0.0789822, 0.07591, 0.0723754, 0.0716393, 0.0717439, 0.0726191, 0.0739555, 0.0758435, 0.0786941", \
            "0.103151, 0.0984006, 0.0903998, 0.0876237, 0.0862631, 0.0860403, 0.0866843, 0.0878043, 0.0916869", \
            "0.151099, 0.144653, 0.131355, 0.124377, 0.119891, 0.117744, 0.117086, 0.117378, 0.1176" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0855578, 0.0866804, 0.0899121, 0.0920524, 0.0938953, 0.0951694, 0.0959462, 0.0947416, 0.0948521", \
            "0.0851859, 0.086291, 0.089514, 0.0916526, 0.0936332, 0.094817, 0.0956081, 0.0942044, 0.0963496", \
            "0.0846751, 0.0857813, 0.0888894, 0.0910682, 0.0929577, 0.0939152, 0.0948352, 0.0935678, 0.0962253", \
            "0.0840543, 0.0850344, 0.0877924, 0.0898479, 0.0918393, 0.0930792, 0.0933626, 0.0940109, 0.0956782", \
            "0.083751, 0.0842418, 0.0861086, 0.087843, 0.0899159, 0.0918193, 0.0932983, 0.0937387, 0.0930666", \
            "0.0851574, 0.0850989, 0.0861029, 0.0874326, 0.0893165, 0.0913522, 0.0930763, 0.0941636, 0.0981652", \
            "0.0897481, 0.0886696, 0.0883703, 0.0890518, 0.0904458, 0.0923166, 0.094212, 0.095477, 0.0991609", \
            "0.10099, 0.0982466, 0.0955564, 0.0952276, 0.0957613, 0.0971119, 0.0988805, 0.100521, 0.102901", \
            "0.124972, 0.120154, 0.113239, 0.1111, 0.110226, 0.110508, 0.1117, 0.113207, 0.115122", \
            "0.172922, 0.166416, 0.153336, 0.147506, 0.143963, 0.142332, 0.142221, 0.143143, 0.14455" \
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
      rise_capacitance_range (0.0175243, 0.0184627);
      fall_capacitance_range (0.0180173, 0.0186767);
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
