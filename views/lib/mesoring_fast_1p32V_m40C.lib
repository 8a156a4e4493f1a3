/* mesoring_fast_1p32V_m40C: written by mesoring characterise (mesoring/characterise/writer.py) from ngspice runs
   on the netlists that signoff extract writes; regenerate it, do not edit it. */
library (mesoring_fast_1p32V_m40C) {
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
    cell_leakage_power : 108.447;
    leakage_power () {
      value : 65.702;
      when : "!A";
    }
    leakage_power () {
      value : 151.191;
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
            "0.0153873, 0.0218061, 0.0298883, 0.0457906, 0.0772391, 0.139781, 0.265166, 0.538006", \
            "0.0208255, 0.0300024, 0.0384236, 0.0543457, 0.0859397, 0.148679, 0.273805, 0.546038", \
            "0.0289223, 0.043625, 0.0572263, 0.0771507, 0.108946, 0.17188, 0.297317, 0.568296", \
            "0.0354709, 0.0550809, 0.0736537, 0.101243, 0.140398, 0.203518, 0.329196, 0.600807", \
            "0.0434954, 0.0697986, 0.0951737, 0.133712, 0.18941, 0.267038, 0.392997, 0.664838", \
            "0.0520638, 0.087475, 0.121934, 0.175115, 0.253898, 0.365943, 0.52052, 0.792932", \
            "0.0589939, 0.106404, 0.153022, 0.225593, 0.334732, 0.494034, 0.718768, 1.04857", \
            "0.059604, 0.122284, 0.184892, 0.283231, 0.43255, 0.653881, 0.97446, 1.45574" \
          );
        }
        rise_transition (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00954565, 0.0171743, 0.0284756, 0.0515517, 0.0976562, 0.189883, 0.374501, 0.774093", \
            "0.0150517, 0.0212598, 0.0303213, 0.0515985, 0.0976864, 0.189855, 0.374468, 0.774273", \
            "0.0249163, 0.0348075, 0.0439429, 0.0600782, 0.0996395, 0.189975, 0.374511, 0.774016", \
            "0.0350892, 0.0485415, 0.0610898, 0.0796938, 0.112466, 0.192856, 0.374522, 0.774074", \
            "0.0515206, 0.0700479, 0.0875319, 0.1137, 0.151285, 0.217523, 0.379021, 0.774327", \
            "0.0784984, 0.104067, 0.128447, 0.165412, 0.218995, 0.294799, 0.427559, 0.781182", \
            "0.124659, 0.159384, 0.193216, 0.244714, 0.320911, 0.429581, 0.581503, 0.872425", \
            "0.206812, 0.252937, 0.299025, 0.370502, 0.477141, 0.631646, 0.850737, 1.17663" \
          );
        }
        cell_fall (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0147483, 0.0202895, 0.0270537, 0.0403372, 0.0665855, 0.11884, 0.223704, 0.452129", \
            "0.0205207, 0.0286949, 0.0360945, 0.0494226, 0.0758287, 0.128321, 0.232836, 0.460496", \
            "0.0297881, 0.0431519, 0.0553761, 0.0731486, 0.100174, 0.152828, 0.257756, 0.484173", \
            "0.0380485, 0.0561725, 0.0730533, 0.0978907, 0.132856, 0.186292, 0.29136, 0.51849", \
            "0.0494326, 0.0742183, 0.0977228, 0.132862, 0.183046, 0.252396, 0.358659, 0.586077", \
            "0.0646884, 0.0985979, 0.131125, 0.180551, 0.252546, 0.35354, 0.491724, 0.721294", \
            "0.084863, 0.130773, 0.175481, 0.24424, 0.345962, 0.491693, 0.694311, 0.988963", \
            "0.111949, 0.173138, 0.233805, 0.328331, 0.470089, 0.6767, 0.970076, 1.404" \
          );
        }
        fall_transition (delay_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00794626, 0.0137863, 0.0226777, 0.0409923, 0.0776377, 0.150794, 0.297548, 0.615067", \
            "0.0128831, 0.017853, 0.024757, 0.0412194, 0.0776228, 0.150877, 0.297502, 0.615214", \
            "0.022325, 0.0304266, 0.0378357, 0.0500487, 0.0801661, 0.150843, 0.29755, 0.614782", \
            "0.0323609, 0.0435829, 0.0538259, 0.0688713, 0.0937674, 0.154961, 0.297494, 0.614814", \
            "0.0488785, 0.0647088, 0.0792685, 0.100743, 0.131289, 0.180794, 0.304647, 0.615281", \
            "0.076279, 0.098945, 0.119762, 0.150542, 0.194592, 0.256194, 0.355643, 0.626183", \
            "0.123124, 0.155094, 0.18509, 0.229408, 0.292946, 0.382258, 0.505736, 0.723726", \
            "0.206782, 0.250349, 0.292826, 0.35668, 0.448591, 0.577872, 0.757359, 1.02228" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00530525, 0.00547438, 0.00559858, 0.00570137, 0.0056955, 0.00591463, 0.00592627, 0.00592706", \
            "0.00535366, 0.00540059, 0.00548571, 0.00560369, 0.00567636, 0.00564482, 0.00591175, 0.00593101", \
            "0.00578082, 0.00566616, 0.00561889, 0.00560975, 0.0056551, 0.00568626, 0.00552366, 0.00468625", \
            "0.00655439, 0.00628101, 0.00610306, 0.00593737, 0.00582088, 0.00577284, 0.00568997, 0.00514295", \
            "0.008302, 0.00780387, 0.0074225, 0.00698569, 0.00656705, 0.00621687, 0.0059777, 0.00563925", \
            "0.0120633, 0.0112723, 0.0105928, 0.00972728, 0.00876005, 0.00782458, 0.00701385, 0.0063388", \
            "0.0198889, 0.0187459, 0.0176831, 0.0161911, 0.014341, 0.0123072, 0.0103322, 0.00847974", \
            "0.0358906, 0.0343503, 0.0328282, 0.03054, 0.0274016, 0.0235732, 0.0194018, 0.015131" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-0.000992569, -0.000783372, -0.000638654, -0.000521715, -0.000423958, -0.000383579, -0.000346478, -0.000320683", \
            "-0.00100035, -0.000898822, -0.00078357, -0.00064624, -0.0005181, -0.00043694, -0.000382028, -0.000361685", \
            "-0.000644429, -0.000731075, -0.000743281, -0.000698825, -0.000604457, -0.000503399, -0.000422013, -0.000366887", \
            "7.23733e-05, -0.000195422, -0.000350564, -0.000469526, -0.000510165, -0.000479264, -0.000425751, -0.000378516", \
            "0.00176061, 0.0012213, 0.000832808, 0.000423511, 7.26601e-05, -0.000154457, -0.00025994, -0.000300682", \
            "0.00546503, 0.00457215, 0.00382589, 0.00291782, 0.00198221, 0.00115492, 0.000543728, 0.00014532", \
            "0.0132425, 0.0119334, 0.0107249, 0.00906633, 0.00709725, 0.00509918, 0.00331397, 0.00186272", \
            "0.0292083, 0.02744, 0.0256899, 0.0230776, 0.0195661, 0.0154649, 0.0113343, 0.00743236" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00373114;
      rise_capacitance : 0.00373052;
      fall_capacitance : 0.00373175;
      max_transition : 2.5074;
      rise_capacitance_range (0.00370189, 0.00376573);
      fall_capacitance_range (0.00368974, 0.00376831);
    }
  }
  cell (inv_x4) {
    area : 16.9344;
    cell_leakage_power : 433.786;
    leakage_power () {
      value : 262.808;
      when : "!A";
    }
    leakage_power () {
      value : 604.764;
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
            "0.0135819, 0.0203333, 0.0283828, 0.0442648, 0.0757008, 0.138233, 0.264254, 0.536488", \
            "0.0182292, 0.0282321, 0.0369678, 0.0528476, 0.0844221, 0.147163, 0.272322, 0.545049", \
            "0.0250402, 0.0409559, 0.0551568, 0.075594, 0.107459, 0.170386, 0.295807, 0.567571", \
            "0.0304874, 0.051598, 0.0709223, 0.0991831, 0.138865, 0.202064, 0.327679, 0.599268", \
            "0.0369679, 0.0652076, 0.0915591, 0.130944, 0.187378, 0.265523, 0.39151, 0.66334", \
            "0.0435059, 0.0813847, 0.117116, 0.171409, 0.251084, 0.36389, 0.519029, 0.791464", \
            "0.0477421, 0.0983482, 0.146609, 0.220608, 0.330988, 0.491242, 0.716746, 1.04709", \
            "0.0450398, 0.111649, 0.176377, 0.276605, 0.427453, 0.650122, 0.971626, 1.45376" \
          );
        }
        rise_transition (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00856329, 0.0156999, 0.0267772, 0.0498382, 0.0960113, 0.188245, 0.372762, 0.772481", \
            "0.0135761, 0.0201884, 0.0290357, 0.0500561, 0.0959838, 0.188261, 0.372767, 0.772297", \
            "0.0225149, 0.0332778, 0.0428073, 0.058903, 0.0981947, 0.188278, 0.372799, 0.772278", \
            "0.0318554, 0.0463918, 0.0594671, 0.0785661, 0.111328, 0.191296, 0.372851, 0.772319", \
            "0.047089, 0.0670245, 0.0853198, 0.112112, 0.150145, 0.216293, 0.377348, 0.772607", \
            "0.0724848, 0.0999432, 0.125307, 0.163099, 0.217461, 0.293581, 0.426179, 0.779678", \
            "0.116537, 0.153767, 0.188709, 0.241445, 0.318537, 0.428034, 0.580475, 0.871242", \
            "0.196672, 0.245421, 0.293154, 0.36607, 0.473827, 0.629374, 0.849156, 1.17561" \
          );
        }
        cell_fall (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0131384, 0.0190003, 0.0257589, 0.0390237, 0.0652866, 0.117517, 0.222365, 0.45079", \
            "0.0181646, 0.0271223, 0.0348417, 0.0481529, 0.0745374, 0.127004, 0.231513, 0.45919", \
            "0.0262085, 0.0407307, 0.0535062, 0.0717522, 0.0988999, 0.151533, 0.256442, 0.482855", \
            "0.0333466, 0.0529474, 0.0705729, 0.0960362, 0.131471, 0.185048, 0.290083, 0.517189", \
            "0.0431938, 0.0699001, 0.0943381, 0.130342, 0.181194, 0.25103, 0.357415, 0.584774", \
            "0.0563557, 0.0927612, 0.126579, 0.177107, 0.249975, 0.351711, 0.490396, 0.720025", \
            "0.0738082, 0.122966, 0.169317, 0.239542, 0.342482, 0.489149, 0.692492, 0.987635", \
            "0.0975673, 0.1626, 0.225459, 0.32201, 0.465308, 0.673163, 0.967483, 1.40221" \
          );
        }
        fall_transition (delay_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00718426, 0.0126686, 0.0213134, 0.0396398, 0.07623, 0.149523, 0.296214, 0.613798", \
            "0.0118085, 0.0171052, 0.0237727, 0.0400241, 0.076239, 0.149457, 0.296208, 0.613902", \
            "0.0204116, 0.0292436, 0.0369929, 0.0493025, 0.079179, 0.149598, 0.296207, 0.613539", \
            "0.0296783, 0.0418831, 0.0526042, 0.0681184, 0.0928815, 0.15381, 0.296224, 0.613392", \
            "0.0450454, 0.0623325, 0.0774955, 0.0994395, 0.130422, 0.180031, 0.30354, 0.613942", \
            "0.0708804, 0.0954814, 0.11722, 0.148782, 0.193331, 0.255259, 0.354651, 0.62499", \
            "0.115517, 0.150057, 0.18136, 0.226797, 0.291061, 0.380984, 0.504879, 0.722868", \
            "0.196722, 0.243038, 0.287209, 0.352536, 0.445805, 0.57595, 0.756049, 1.02151" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0172014, 0.0178116, 0.018276, 0.0186459, 0.0185902, 0.0194332, 0.0194454, 0.019413", \
            "0.0175558, 0.0176491, 0.0179265, 0.0183344, 0.0185678, 0.0183891, 0.019423, 0.0194525", \
            "0.0194723, 0.0188653, 0.0186076, 0.0184861, 0.0185836, 0.0186306, 0.0179195, 0.0193997", \
            "0.0227309, 0.0214423, 0.0206349, 0.0198879, 0.0193307, 0.019049, 0.0186375, 0.0163901", \
            "0.0299384, 0.0276898, 0.0260376, 0.0241805, 0.0224128, 0.0209154, 0.0198663, 0.0184228", \
            "0.0452409, 0.0417725, 0.0388863, 0.0352749, 0.0312856, 0.0274479, 0.024102, 0.0213002", \
            "0.0768372, 0.0719193, 0.0674653, 0.0613023, 0.0537397, 0.0454774, 0.0374785, 0.029959", \
            "0.141148, 0.134628, 0.128307, 0.118922, 0.106163, 0.0906747, 0.0738569, 0.056675" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "-0.00503263, -0.00423387, -0.00368167, -0.00324434, -0.00288989, -0.0027478, -0.00261513, -0.00252288", \
            "-0.00488848, -0.00457339, -0.00416797, -0.00367439, -0.00321964, -0.00292977, -0.00273853, -0.00266594", \
            "-0.00322187, -0.00373023, -0.00386055, -0.00376506, -0.00346946, -0.00313581, -0.00285874, -0.00266365", \
            "-0.000149644, -0.00145235, -0.00217835, -0.00275096, -0.00300717, -0.00297355, -0.00283166, -0.00268973", \
            "0.0068686, 0.00440759, 0.00269963, 0.000936397, -0.000573636, -0.00158286, -0.00209897, -0.00233726", \
            "0.0219982, 0.0180664, 0.0148805, 0.0110646, 0.00718163, 0.00376023, 0.00121069, -0.000483873", \
            "0.0534529, 0.047814, 0.042743, 0.0358692, 0.0277945, 0.0196549, 0.0123988, 0.00648119", \
            "0.117667, 0.110179, 0.102912, 0.0921867, 0.077886, 0.0612719, 0.0445987, 0.0288674" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0129122;
      rise_capacitance : 0.0129095;
      fall_capacitance : 0.0129149;
      max_transition : 2.5074;
      rise_capacitance_range (0.0128089, 0.0130455);
      fall_capacitance_range (0.0126518, 0.0129759);
    }
  }
  cell (buf_x8) {
    area : 36.288;
    cell_leakage_power : 1192.91;
    leakage_power () {
      value : 1406.63;
      when : "!A";
    }
    leakage_power () {
      value : 979.189;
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
            "0.0354758, 0.0434641, 0.0520912, 0.0682834, 0.0999512, 0.162685, 0.28816, 0.561014", \
            "0.0444314, 0.0523489, 0.0609655, 0.0771843, 0.108872, 0.171548, 0.296782, 0.568828", \
            "0.0636877, 0.0722105, 0.0809505, 0.0971435, 0.128843, 0.192045, 0.317991, 0.590201", \
            "0.0814698, 0.0911052, 0.100311, 0.116625, 0.148287, 0.211318, 0.337327, 0.608837", \
            "0.106411, 0.117744, 0.128073, 0.144903, 0.176358, 0.239225, 0.365098, 0.6384", \
            "0.140631, 0.154145, 0.166549, 0.185244, 0.217127, 0.279601, 0.405138, 0.678174", \
            "0.187242, 0.203082, 0.218432, 0.241105, 0.275768, 0.338826, 0.464567, 0.736998", \
            "0.250817, 0.269296, 0.288036, 0.316609, 0.358548, 0.425681, 0.554197, 0.829415" \
          );
        }
        rise_transition (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0108663, 0.0189327, 0.029809, 0.0522934, 0.0981238, 0.190376, 0.374687, 0.774709", \
            "0.0109336, 0.0190483, 0.0298432, 0.0522934, 0.0981521, 0.190253, 0.374903, 0.774512", \
            "0.0139404, 0.021023, 0.0310302, 0.0527736, 0.0982474, 0.190295, 0.374864, 0.774562", \
            "0.0177167, 0.0243937, 0.0335342, 0.0541439, 0.0987597, 0.190455, 0.374792, 0.774649", \
            "0.0235505, 0.0305368, 0.0386519, 0.0574297, 0.10031, 0.191239, 0.375012, 0.774706", \
            "0.0327484, 0.0405082, 0.0483723, 0.0647683, 0.104298, 0.193021, 0.376141, 0.77529", \
            "0.0471066, 0.0554892, 0.0646499, 0.0803846, 0.11523, 0.199202, 0.379156, 0.776281", \
            "0.0706674, 0.0787939, 0.0899707, 0.107528, 0.140084, 0.216513, 0.391572, 0.784495" \
          );
        }
        cell_fall (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0385752, 0.0464674, 0.0544527, 0.0685894, 0.0953548, 0.148045, 0.253333, 0.481752", \
            "0.0470834, 0.0549341, 0.0629213, 0.0771305, 0.103982, 0.156744, 0.261721, 0.489402", \
            "0.0657399, 0.0741527, 0.0824068, 0.0967166, 0.123619, 0.176578, 0.28205, 0.50849", \
            "0.0823729, 0.0917672, 0.100591, 0.115369, 0.142472, 0.195382, 0.300933, 0.528962", \
            "0.104529, 0.115399, 0.125288, 0.140912, 0.168244, 0.221183, 0.32666, 0.555496", \
            "0.132862, 0.145532, 0.157256, 0.174838, 0.203305, 0.256173, 0.36135, 0.589755", \
            "0.167308, 0.182106, 0.19637, 0.217513, 0.249286, 0.303749, 0.409453, 0.637655", \
            "0.206452, 0.223623, 0.240884, 0.267362, 0.305986, 0.365938, 0.475278, 0.707186" \
          );
        }
        fall_transition (delay_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0113101, 0.018151, 0.0267511, 0.0442281, 0.0801253, 0.153126, 0.299524, 0.617263", \
            "0.0114383, 0.018222, 0.0268026, 0.0442232, 0.0801427, 0.153134, 0.299386, 0.617122", \
            "0.0142536, 0.0203086, 0.0281905, 0.0449109, 0.0803489, 0.153056, 0.299664, 0.617319", \
            "0.0180797, 0.0239068, 0.031385, 0.0471912, 0.0815518, 0.15347, 0.29963, 0.617278", \
            "0.0241213, 0.0300376, 0.0368241, 0.0512414, 0.0840231, 0.154907, 0.300375, 0.617204", \
            "0.0332973, 0.0395909, 0.04658, 0.0594458, 0.0896296, 0.157689, 0.30171, 0.618262", \
            "0.0478767, 0.0545533, 0.0622483, 0.075304, 0.102074, 0.165981, 0.306458, 0.620681", \
            "0.070192, 0.0786035, 0.0869369, 0.101896, 0.127528, 0.185719, 0.321845, 0.631201" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0309603, 0.0324238, 0.0334882, 0.0345502, 0.0359071, 0.0358174, 0.0352459, 0.0355117", \
            "0.0305404, 0.0316386, 0.0326064, 0.0336789, 0.0336881, 0.0349567, 0.0350742, 0.0352081", \
            "0.031496, 0.0317727, 0.0323488, 0.0332154, 0.0339269, 0.0352324, 0.027022, 0.0364883", \
            "0.0340407, 0.0336225, 0.033885, 0.0344665, 0.0352176, 0.036535, 0.032051, 0.0364616", \
            "0.0404573, 0.0387594, 0.0384372, 0.0385672, 0.0391256, 0.0396193, 0.0381356, 0.0422559", \
            "0.0549748, 0.0510266, 0.0497696, 0.0491077, 0.0490351, 0.0494337, 0.0509518, 0.0601276", \
            "0.0855562, 0.0783221, 0.0751432, 0.0731349, 0.0719469, 0.0715905, 0.0725185, 0.0780116", \
            "0.14754, 0.136287, 0.129799, 0.124889, 0.121505, 0.119529, 0.118794, 0.119587" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0478792, 0.049379, 0.0503781, 0.0512004, 0.0515008, 0.0516631, 0.0514909, 0.0526084", \
            "0.0474909, 0.0486674, 0.0496183, 0.0505427, 0.051145, 0.0513125, 0.0523742, 0.0525809", \
            "0.0486978, 0.0490318, 0.0497251, 0.0506526, 0.0515764, 0.0524605, 0.0535624, 0.0526934", \
            "0.0516166, 0.0510591, 0.0513889, 0.052087, 0.0529621, 0.0536922, 0.0551677, 0.0582317", \
            "0.058648, 0.0564836, 0.0562002, 0.0564679, 0.0571018, 0.0578785, 0.058736, 0.0597535", \
            "0.0738812, 0.0691892, 0.0677582, 0.0672091, 0.0673335, 0.0678848, 0.0683956, 0.0689724", \
            "0.105075, 0.0970753, 0.0934166, 0.0912658, 0.0903233, 0.0902035, 0.0905787, 0.09088", \
            "0.166864, 0.155599, 0.148336, 0.142856, 0.139713, 0.138084, 0.137612, 0.137776" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00977633;
      rise_capacitance : 0.00977439;
      fall_capacitance : 0.00977826;
      max_transition : 2.5074;
      rise_capacitance_range (0.0095272, 0.00987811);
      fall_capacitance_range (0.00969015, 0.0100567);
    }
  }
  cell (clkbuf_x16) {
    area : 62.8992;
    cell_leakage_power : 2654.2;
    leakage_power () {
      value : 3014.46;
      when : "!A";
    }
    leakage_power () {
      value : 2293.95;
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
            "0.0399527, 0.0468927, 0.053814, 0.0658778, 0.0884888, 0.132802, 0.221518, 0.413801", \
            "0.0489596, 0.0558661, 0.0627691, 0.0748657, 0.0975837, 0.141942, 0.230222, 0.421791", \
            "0.0705806, 0.0779512, 0.0850181, 0.097144, 0.11982, 0.164439, 0.252592, 0.445482", \
            "0.0916729, 0.10011, 0.107925, 0.120576, 0.143335, 0.187851, 0.276714, 0.469598", \
            "0.122388, 0.132255, 0.141364, 0.155219, 0.178396, 0.222773, 0.311365, 0.503854", \
            "0.167394, 0.178892, 0.189908, 0.206128, 0.230929, 0.275334, 0.363586, 0.555641", \
            "0.234472, 0.247751, 0.261068, 0.281038, 0.310144, 0.356573, 0.444996, 0.636727", \
            "0.337629, 0.352631, 0.368676, 0.393489, 0.43018, 0.483669, 0.575278, 0.769768" \
          );
        }
        rise_transition (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0119928, 0.0177442, 0.025089, 0.0403367, 0.0720704, 0.13685, 0.267198, 0.549772", \
            "0.0120655, 0.0178224, 0.0251365, 0.0402965, 0.0719879, 0.136922, 0.267328, 0.54954", \
            "0.0147838, 0.0198121, 0.0264713, 0.0409731, 0.0722913, 0.136966, 0.267319, 0.550033", \
            "0.0190955, 0.0242008, 0.0302508, 0.0435944, 0.0734718, 0.137224, 0.267382, 0.550089", \
            "0.0257853, 0.0309816, 0.036938, 0.0487994, 0.0765753, 0.138745, 0.267861, 0.549832", \
            "0.0360268, 0.0416586, 0.0479482, 0.059126, 0.0834867, 0.142186, 0.26906, 0.550941", \
            "0.0517022, 0.0580039, 0.0651828, 0.0770978, 0.0987984, 0.151807, 0.27424, 0.552536", \
            "0.0767771, 0.0834429, 0.091897, 0.105736, 0.128505, 0.175897, 0.290218, 0.562655" \
          );
        }
        cell_fall (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0389691, 0.0466145, 0.0545473, 0.0686911, 0.0955102, 0.148245, 0.253597, 0.481867", \
            "0.0474283, 0.0550172, 0.0629308, 0.077138, 0.104042, 0.156852, 0.261848, 0.489476", \
            "0.06571, 0.0737436, 0.0818551, 0.096103, 0.123044, 0.176076, 0.281678, 0.507693", \
            "0.0815879, 0.0904824, 0.0990926, 0.113723, 0.140799, 0.193729, 0.299297, 0.527481", \
            "0.101629, 0.111798, 0.121397, 0.136792, 0.164026, 0.21689, 0.322374, 0.550879", \
            "0.124341, 0.136086, 0.147412, 0.16463, 0.192842, 0.245578, 0.350682, 0.579124", \
            "0.145585, 0.158992, 0.172564, 0.193176, 0.224577, 0.278567, 0.384065, 0.612165", \
            "0.155202, 0.170511, 0.1865, 0.211957, 0.249988, 0.309093, 0.417437, 0.648651" \
          );
        }
        fall_transition (delay_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0117268, 0.0184686, 0.0271019, 0.044625, 0.0805923, 0.153634, 0.300019, 0.617755", \
            "0.0118114, 0.0185669, 0.0271518, 0.0446165, 0.0806225, 0.153643, 0.299893, 0.617795", \
            "0.014542, 0.0206208, 0.0284966, 0.0452797, 0.0808005, 0.153572, 0.300177, 0.617823", \
            "0.0183549, 0.0242653, 0.0316023, 0.0475011, 0.08198, 0.154006, 0.300103, 0.617757", \
            "0.0245826, 0.0305165, 0.0372663, 0.0517878, 0.0845261, 0.155423, 0.300799, 0.617838", \
            "0.0343678, 0.0404989, 0.0472873, 0.0603609, 0.0902078, 0.158012, 0.302156, 0.618815", \
            "0.0493856, 0.0559699, 0.0633624, 0.0766307, 0.103246, 0.166337, 0.306878, 0.620762", \
            "0.0739161, 0.0805627, 0.088818, 0.102962, 0.129383, 0.186568, 0.321415, 0.631573" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0775819, 0.0798269, 0.0820398, 0.084207, 0.0870354, 0.0886107, 0.0867637, 0.0871861", \
            "0.0768189, 0.0785543, 0.080519, 0.0830387, 0.0848229, 0.0865249, 0.0858791, 0.0861432", \
            "0.0796484, 0.0791584, 0.080071, 0.0816416, 0.0830391, 0.0816272, 0.0659731, 0.0867895", \
            "0.0863963, 0.0837355, 0.0837334, 0.0845252, 0.0858739, 0.0901142, 0.0797137, 0.0886369", \
            "0.102138, 0.0955166, 0.0936124, 0.0930855, 0.0938956, 0.0950762, 0.0955393, 0.12751", \
            "0.135438, 0.123156, 0.118019, 0.115019, 0.113874, 0.114346, 0.114809, 0.133421", \
            "0.202784, 0.183908, 0.172973, 0.165202, 0.160734, 0.158706, 0.158021, 0.180514", \
            "0.335694, 0.310793, 0.29118, 0.273722, 0.262696, 0.256337, 0.252906, 0.252787" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.105966, 0.109261, 0.111882, 0.114392, 0.115616, 0.116328, 0.116416, 0.118504", \
            "0.105227, 0.107737, 0.110037, 0.112613, 0.114608, 0.115586, 0.118149, 0.118486", \
            "0.107684, 0.108268, 0.109768, 0.112057, 0.114643, 0.117113, 0.120451, 0.118028", \
            "0.113814, 0.112424, 0.11297, 0.11453, 0.116795, 0.1189, 0.12294, 0.129843", \
            "0.128983, 0.123837, 0.122856, 0.123171, 0.124621, 0.126755, 0.129465, 0.131027", \
            "0.162201, 0.150842, 0.147037, 0.145195, 0.145067, 0.146365, 0.147726, 0.14877", \
            "0.229568, 0.21069, 0.201061, 0.195102, 0.192009, 0.191219, 0.191681, 0.192728", \
            "0.362161, 0.335862, 0.317327, 0.302638, 0.293506, 0.288401, 0.286505, 0.28618" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0191134;
      rise_capacitance : 0.0191114;
      fall_capacitance : 0.0191155;
      max_transition : 2.5074;
      rise_capacitance_range (0.0185399, 0.0192145);
      fall_capacitance_range (0.0189454, 0.0197096);
    }
  }
  cell (tiehi) {
    area : 9.6768;
    cell_leakage_power : 43.0484;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (tielo) {
    area : 9.6768;
    cell_leakage_power : 79.475;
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
