/* mesoring_drives_typ_1p20V_27C: written by mesoring characterise (mesoring/characterise/writer.py) from ngspice runs
   on the netlists that signoff extract writes; regenerate it, do not edit it. */
library (mesoring_drives_typ_1p20V_27C) {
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
    cell_leakage_power : 124.114;
    leakage_power () {
      value : 79.4036;
      when : "!A";
    }
    leakage_power () {
      value : 168.825;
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
            "0.00977425, 0.0121625, 0.0222789, 0.034744, 0.0596835, 0.10933, 0.208539, 0.406838, 0.83669", \
            "0.0115707, 0.0139374, 0.0241934, 0.0367973, 0.0616759, 0.111214, 0.210482, 0.408917, 0.838538", \
            "0.0159846, 0.0182232, 0.0284361, 0.0411702, 0.0662086, 0.115801, 0.21459, 0.412878, 0.842863", \
            "0.0220745, 0.0257643, 0.037456, 0.0501585, 0.0752812, 0.12509, 0.224178, 0.421884, 0.851376", \
            "0.0311206, 0.0372778, 0.057054, 0.073984, 0.0996415, 0.149526, 0.248885, 0.447069, 0.875154", \
            "0.0384153, 0.0468127, 0.0744704, 0.0984755, 0.1323, 0.183148, 0.28253, 0.480936, 0.909901", \
            "0.0473614, 0.0588455, 0.0975088, 0.132079, 0.18139, 0.249134, 0.350321, 0.548792, 0.978288", \
            "0.0572646, 0.0728356, 0.126217, 0.175264, 0.247127, 0.347341, 0.48297, 0.684916, 1.11452", \
            "0.0661706, 0.0870712, 0.159865, 0.228054, 0.330208, 0.476989, 0.679069, 0.950411, 1.38685", \
            "0.0699534, 0.0974823, 0.195495, 0.288847, 0.430896, 0.639871, 0.936641, 1.34251, 1.92242" \
          );
        }
        rise_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0070895, 0.0100691, 0.0240576, 0.0420339, 0.0780681, 0.150131, 0.294187, 0.582173, 1.20639", \
            "0.00704347, 0.0100381, 0.0240533, 0.042041, 0.0780687, 0.150136, 0.294204, 0.582444, 1.20651", \
            "0.0082666, 0.0106018, 0.0240309, 0.042053, 0.0780723, 0.150133, 0.294165, 0.582454, 1.20691", \
            "0.0137547, 0.0159854, 0.0258793, 0.0422374, 0.0780588, 0.150143, 0.294183, 0.582463, 1.20694", \
            "0.0237887, 0.0275297, 0.0395604, 0.0514153, 0.0809056, 0.150157, 0.294241, 0.582313, 1.20683", \
            "0.0341183, 0.0395046, 0.0564696, 0.0711596, 0.095228, 0.154788, 0.294217, 0.582325, 1.20685", \
            "0.0505945, 0.0582418, 0.0830603, 0.104355, 0.134546, 0.182964, 0.302583, 0.582473, 1.20683", \
            "0.0774349, 0.0881512, 0.123889, 0.155515, 0.20013, 0.26138, 0.358423, 0.598382, 1.20701", \
            "0.122826, 0.137383, 0.187695, 0.233393, 0.299854, 0.391349, 0.515063, 0.709577, 1.23345", \
            "0.203831, 0.222838, 0.2914, 0.356007, 0.451949, 0.5885, 0.773868, 1.02214, 1.44677" \
          );
        }
        cell_fall (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00866374, 0.0105226, 0.0185009, 0.0283734, 0.0482247, 0.0877588, 0.166769, 0.324766, 0.667079", \
            "0.0105528, 0.0124654, 0.0206076, 0.0306001, 0.0503383, 0.0897306, 0.168795, 0.326763, 0.669094", \
            "0.0150589, 0.0169798, 0.0251703, 0.0352823, 0.0551689, 0.094583, 0.173131, 0.330593, 0.673383", \
            "0.0212244, 0.0244816, 0.0346612, 0.0448001, 0.0647908, 0.104387, 0.183186, 0.340311, 0.682265", \
            "0.0312034, 0.0367072, 0.0542266, 0.0690843, 0.0904261, 0.130102, 0.209147, 0.366751, 0.707275", \
            "0.0398871, 0.0475599, 0.0724135, 0.0936781, 0.123408, 0.165427, 0.244471, 0.40233, 0.743609", \
            "0.0515836, 0.062284, 0.0977493, 0.128828, 0.172655, 0.232198, 0.315667, 0.473464, 0.815103", \
            "0.0668847, 0.0816516, 0.131662, 0.17668, 0.241527, 0.330727, 0.449995, 0.616357, 0.957898", \
            "0.0863611, 0.106516, 0.175926, 0.239824, 0.333944, 0.466697, 0.646673, 0.885324, 1.24361", \
            "0.111006, 0.137855, 0.232608, 0.32161, 0.455256, 0.648234, 0.916876, 1.27844, 1.78851" \
          );
        }
        fall_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0052619, 0.00752225, 0.0178662, 0.0312761, 0.0580403, 0.111567, 0.218664, 0.432752, 0.89691", \
            "0.00531274, 0.00749135, 0.0178661, 0.0312785, 0.0580448, 0.111582, 0.218673, 0.432883, 0.896842", \
            "0.00653444, 0.00821135, 0.0178891, 0.0312571, 0.0580271, 0.11153, 0.218683, 0.432876, 0.896654", \
            "0.0114127, 0.0131291, 0.0200798, 0.0317305, 0.0580362, 0.111565, 0.218684, 0.432867, 0.896844", \
            "0.020853, 0.0238816, 0.0332874, 0.0417935, 0.0620026, 0.111663, 0.218668, 0.432846, 0.896712", \
            "0.0309158, 0.0353766, 0.0489909, 0.0604396, 0.0774125, 0.118305, 0.218686, 0.432905, 0.89684", \
            "0.047319, 0.053876, 0.0743482, 0.0913255, 0.114905, 0.148932, 0.231042, 0.4329, 0.896987", \
            "0.0742622, 0.0837983, 0.11443, 0.140444, 0.176119, 0.223995, 0.292193, 0.456781, 0.896857", \
            "0.119863, 0.133399, 0.178193, 0.21732, 0.272103, 0.345381, 0.442084, 0.578529, 0.938546", \
            "0.201275, 0.219372, 0.282754, 0.340161, 0.422586, 0.535387, 0.684138, 0.878213, 1.17389" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.00756849, 0.00773929, 0.00798277, 0.00803267, 0.00807388, 0.00809907, 0.00808988, 0.00813969, 0.00817937", \
            "0.00724207, 0.00741375, 0.00775753, 0.00785349, 0.00801711, 0.0080657, 0.00808502, 0.00809529, 0.00808217", \
            "0.00706034, 0.007183, 0.0075168, 0.00770493, 0.00783915, 0.0078035, 0.0080682, 0.00806769, 0.00807977", \
            "0.00703814, 0.00708543, 0.0072972, 0.00748832, 0.00768746, 0.00779017, 0.00775379, 0.00805928, 0.00808456", \
            "0.00726394, 0.00724271, 0.0072583, 0.00732859, 0.00747648, 0.00765119, 0.00775138, 0.00759726, 0.00661454", \
            "0.00774187, 0.00766359, 0.00750619, 0.00745888, 0.00747262, 0.00757413, 0.00769615, 0.00771003, 0.00714732", \
            "0.00888494, 0.00872015, 0.00830474, 0.00806207, 0.00785512, 0.00772888, 0.0077225, 0.00773878, 0.00755047", \
            "0.0114343, 0.0111491, 0.0103364, 0.00978109, 0.00918618, 0.00864557, 0.0082288, 0.00799908, 0.00778436", \
            "0.0168517, 0.016421, 0.0150559, 0.0139962, 0.0127482, 0.0114373, 0.0102242, 0.00922167, 0.00849936", \
            "0.0280573, 0.0274635, 0.0254202, 0.0236525, 0.0213447, 0.0186936, 0.0159442, 0.0133793, 0.0111101" \
          );
        }
        fall_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "-0.00143179, -0.00127556, -0.00107607, -0.00103375, -0.00097762, -0.00095987, -0.000939353, -0.000968154, -0.000992737", \
            "-0.00176473, -0.00157573, -0.00125048, -0.00112546, -0.00105805, -0.00101176, -0.000961114, -0.000949913, -0.000937188", \
            "-0.00200369, -0.00185936, -0.00148125, -0.00129218, -0.00115334, -0.00104995, -0.0010236, -0.000977525, -0.000952309", \
            "-0.00208326, -0.00200907, -0.00172506, -0.00151046, -0.00131415, -0.00115836, -0.00108025, -0.00102539, -0.00100949", \
            "-0.00190054, -0.00190714, -0.00184346, -0.00172037, -0.00152916, -0.00133168, -0.00117988, -0.00107893, -0.00104113", \
            "-0.0014431, -0.00151536, -0.00164254, -0.00165424, -0.00157996, -0.0014275, -0.00126299, -0.00113826, -0.00105531", \
            "-0.000322352, -0.000487088, -0.000892354, -0.00111363, -0.0012788, -0.00132797, -0.00126658, -0.00116712, -0.00108251", \
            "0.00220756, 0.00191773, 0.00109153, 0.000535034, -3.868e-05, -0.000527938, -0.000840283, -0.000970143, -0.000998131", \
            "0.00761105, 0.00716879, 0.00576701, 0.00468054, 0.00340978, 0.00211621, 0.000970988, 0.000125336, -0.000413661", \
            "0.018809, 0.0181971, 0.0160931, 0.0142712, 0.0118902, 0.00917274, 0.00643186, 0.00396716, 0.00195584" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00642849;
      rise_capacitance : 0.0064279;
      fall_capacitance : 0.00642908;
      max_transition : 2.5074;
      rise_capacitance_range (0.00635157, 0.00647428);
      fall_capacitance_range (0.00635642, 0.0064891);
    }
  }
  cell (inv_x8) {
    area : 26.6112;
    cell_leakage_power : 496.457;
    leakage_power () {
      value : 317.614;
      when : "!A";
    }
    leakage_power () {
      value : 675.3;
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
            "0.0089988, 0.0120035, 0.0221319, 0.0346596, 0.0595377, 0.109223, 0.208406, 0.406744, 0.836463", \
            "0.010779, 0.0137891, 0.0240462, 0.036654, 0.0615308, 0.1112, 0.210343, 0.408732, 0.83838", \
            "0.015221, 0.0180843, 0.0282919, 0.0410244, 0.0660637, 0.115655, 0.214629, 0.413273, 0.842741", \
            "0.0207378, 0.0255535, 0.0373134, 0.0500193, 0.0751405, 0.124945, 0.224032, 0.421945, 0.852011", \
            "0.0289221, 0.0369397, 0.0568417, 0.0738258, 0.0995031, 0.149385, 0.248743, 0.446925, 0.876028", \
            "0.0354707, 0.0463607, 0.0741797, 0.0982628, 0.132144, 0.183008, 0.282388, 0.480793, 0.909755", \
            "0.0433794, 0.0582282, 0.0971011, 0.131772, 0.181173, 0.24898, 0.350183, 0.548651, 0.978144", \
            "0.0518951, 0.0719944, 0.125666, 0.174835, 0.24682, 0.347121, 0.482816, 0.684776, 1.11438", \
            "0.0590146, 0.08595, 0.159112, 0.227469, 0.329773, 0.476672, 0.678848, 0.950256, 1.38671", \
            "0.0607381, 0.096043, 0.194491, 0.28804, 0.430299, 0.639425, 0.936327, 1.34229, 1.92227" \
          );
        }
        rise_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00615891, 0.00989516, 0.0238902, 0.0418617, 0.0778979, 0.149958, 0.294015, 0.582108, 1.20639", \
            "0.00616153, 0.0098926, 0.0238788, 0.0418631, 0.0778952, 0.149961, 0.294071, 0.582174, 1.20636", \
            "0.00768551, 0.0104345, 0.0238765, 0.0418776, 0.0779103, 0.149969, 0.294067, 0.582246, 1.20624", \
            "0.0129482, 0.0158848, 0.0257492, 0.0420814, 0.0778833, 0.149974, 0.294022, 0.582268, 1.20672", \
            "0.0224745, 0.0273484, 0.0394577, 0.0513122, 0.0807545, 0.149989, 0.294071, 0.582153, 1.20667", \
            "0.0322506, 0.0392293, 0.0563234, 0.0710402, 0.0951174, 0.154636, 0.294055, 0.582152, 1.20668", \
            "0.0479704, 0.0578299, 0.0828176, 0.104199, 0.134438, 0.182849, 0.302439, 0.582303, 1.20665", \
            "0.0737747, 0.0875886, 0.123543, 0.155262, 0.199965, 0.261256, 0.358318, 0.598237, 1.20684", \
            "0.117758, 0.136634, 0.187182, 0.233028, 0.299607, 0.391164, 0.514955, 0.709461, 1.23331", \
            "0.197372, 0.221824, 0.29072, 0.355492, 0.451577, 0.588239, 0.773705, 1.02202, 1.44665" \
          );
        }
        cell_fall (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00801308, 0.0103972, 0.0183846, 0.0282564, 0.0481083, 0.0876422, 0.166652, 0.324648, 0.666962", \
            "0.00994087, 0.0123463, 0.0204916, 0.0304844, 0.0502227, 0.0896142, 0.168677, 0.326646, 0.668977", \
            "0.0143152, 0.0168594, 0.0250554, 0.0351654, 0.0550537, 0.0944657, 0.173014, 0.330476, 0.673265", \
            "0.0200454, 0.0243005, 0.0345487, 0.0446852, 0.0646764, 0.10427, 0.18307, 0.340194, 0.682149", \
            "0.0292387, 0.03641, 0.0540394, 0.0689483, 0.0903148, 0.129988, 0.209032, 0.366636, 0.707157", \
            "0.037164, 0.0471411, 0.0721502, 0.0934855, 0.123269, 0.165314, 0.244356, 0.402215, 0.743492", \
            "0.047865, 0.0617078, 0.0973782, 0.12856, 0.17246, 0.232064, 0.315555, 0.47335, 0.814987", \
            "0.0617478, 0.0808717, 0.131153, 0.176298, 0.241249, 0.33053, 0.44986, 0.616245, 0.957783", \
            "0.079435, 0.105431, 0.175217, 0.239289, 0.333543, 0.466418, 0.646475, 0.885188, 1.24349", \
            "0.101916, 0.136445, 0.231649, 0.320852, 0.454697, 0.647833, 0.916593, 1.27825, 1.78838" \
          );
        }
        fall_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00464095, 0.00740061, 0.0177419, 0.0311499, 0.0579136, 0.111447, 0.218543, 0.432632, 0.896788", \
            "0.00458047, 0.00733733, 0.0177545, 0.031156, 0.0579191, 0.111461, 0.218547, 0.432758, 0.896714", \
            "0.00616582, 0.00813168, 0.0177738, 0.0311404, 0.0578969, 0.111412, 0.21856, 0.432751, 0.896535", \
            "0.0107735, 0.0130438, 0.0200059, 0.0316247, 0.057917, 0.111446, 0.218561, 0.432744, 0.896723", \
            "0.0197685, 0.0237446, 0.0332054, 0.0417255, 0.0619049, 0.111541, 0.218541, 0.43272, 0.896584", \
            "0.0293913, 0.0351678, 0.0488643, 0.0603516, 0.0773532, 0.118211, 0.218559, 0.432782, 0.896712", \
            "0.0449735, 0.0535607, 0.074158, 0.0912108, 0.114824, 0.148857, 0.230945, 0.432773, 0.896862", \
            "0.0709236, 0.0832959, 0.114155, 0.140249, 0.175986, 0.223911, 0.292116, 0.456679, 0.896728", \
            "0.115151, 0.132688, 0.177762, 0.217013, 0.271896, 0.345257, 0.441997, 0.578455, 0.938443", \
            "0.195049, 0.21843, 0.282129, 0.339709, 0.422274, 0.535186, 0.684007, 0.87813, 1.17381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0294177, 0.0304079, 0.0313962, 0.0316999, 0.0317512, 0.0317951, 0.0316696, 0.0317956, 0.0312751", \
            "0.0281986, 0.0291085, 0.0304955, 0.0308802, 0.0315352, 0.0317879, 0.0317423, 0.0317116, 0.0315151", \
            "0.0275709, 0.0281988, 0.0295378, 0.030291, 0.030826, 0.0306826, 0.0317064, 0.0317235, 0.0316231", \
            "0.0275882, 0.0278269, 0.0286673, 0.0294294, 0.0302223, 0.0306322, 0.0304848, 0.0316755, 0.0317551", \
            "0.02859, 0.0284707, 0.0285246, 0.0288005, 0.029387, 0.0300813, 0.0304787, 0.0298514, 0.031671", \
            "0.0305992, 0.0301666, 0.0295237, 0.0293296, 0.0293785, 0.0297788, 0.0302578, 0.0303073, 0.0280589", \
            "0.0352883, 0.0344123, 0.0327288, 0.0317498, 0.0309155, 0.0304038, 0.0303692, 0.0304271, 0.0296667", \
            "0.0456467, 0.0441522, 0.0408712, 0.0386374, 0.0362479, 0.0340778, 0.032404, 0.0314827, 0.0306143", \
            "0.0675068, 0.0652715, 0.0597724, 0.0555146, 0.0505067, 0.0452526, 0.0403928, 0.0363779, 0.0334814", \
            "0.112535, 0.109477, 0.101259, 0.0941637, 0.0849103, 0.0742897, 0.0632787, 0.0530082, 0.0439318" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "-0.00604306, -0.00513112, -0.00432106, -0.00415103, -0.00392858, -0.00385819, -0.00377623, -0.00389148, -0.00398986", \
            "-0.00735155, -0.00633229, -0.00501738, -0.00451593, -0.00424745, -0.00406291, -0.00386274, -0.00381836, -0.00376755", \
            "-0.00819876, -0.00745624, -0.00593784, -0.00518095, -0.00462638, -0.00421592, -0.00410998, -0.00392777, -0.00382775", \
            "-0.00840958, -0.00803943, -0.00690639, -0.00604941, -0.00526602, -0.00464674, -0.00433499, -0.00411698, -0.00405147", \
            "-0.00755083, -0.0076126, -0.00736743, -0.00687958, -0.00611953, -0.00533418, -0.00473062, -0.00432917, -0.00417814", \
            "-0.00563842, -0.00603201, -0.00655402, -0.00660721, -0.00631609, -0.00571224, -0.00505953, -0.00456444, -0.00423436", \
            "-0.00102173, -0.00189903, -0.00354148, -0.00443526, -0.00510342, -0.00530709, -0.00506833, -0.00467613, -0.00434141", \
            "0.00926727, 0.00774695, 0.00441068, 0.00217159, -0.000133641, -0.00209888, -0.00335574, -0.00388243, -0.00400034", \
            "0.0310786, 0.0287841, 0.0231371, 0.0187716, 0.0136726, 0.00848702, 0.00389739, 0.000506827, -0.00165674", \
            "0.0760812, 0.0729344, 0.0644726, 0.0571598, 0.0476129, 0.0367254, 0.02575, 0.0158824, 0.00782882" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0251361;
      rise_capacitance : 0.0251337;
      fall_capacitance : 0.0251385;
      max_transition : 2.5074;
      rise_capacitance_range (0.0248337, 0.0253168);
      fall_capacitance_range (0.0240153, 0.0252704);
    }
  }
  cell (inv_x16) {
    area : 48.384;
    cell_leakage_power : 992.915;
    leakage_power () {
      value : 635.229;
      when : "!A";
    }
    leakage_power () {
      value : 1350.6;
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
            "0.00889193, 0.0120078, 0.0220827, 0.0346566, 0.0595325, 0.109236, 0.208432, 0.40671, 0.836551", \
            "0.0106758, 0.013792, 0.0240519, 0.0366602, 0.0615381, 0.111285, 0.210431, 0.408852, 0.838641", \
            "0.0151034, 0.0180866, 0.0282963, 0.0410303, 0.0660704, 0.115662, 0.214742, 0.41332, 0.843156", \
            "0.0205471, 0.0255548, 0.0373171, 0.0500239, 0.0751463, 0.124952, 0.22404, 0.422073, 0.852326", \
            "0.0286032, 0.036936, 0.0568433, 0.0738295, 0.0995077, 0.149391, 0.24875, 0.446932, 0.876358", \
            "0.0350393, 0.0463519, 0.0741782, 0.0982643, 0.132148, 0.183013, 0.282394, 0.4808, 0.909772", \
            "0.0427893, 0.0582067, 0.0970947, 0.131771, 0.181175, 0.248984, 0.350188, 0.548657, 0.978151", \
            "0.0511011, 0.071968, 0.125653, 0.174828, 0.246818, 0.347123, 0.48282, 0.684781, 1.11438", \
            "0.0579551, 0.0859102, 0.159089, 0.227454, 0.329765, 0.47667, 0.67885, 0.95026, 1.38672", \
            "0.0593836, 0.0959884, 0.194457, 0.288015, 0.430284, 0.639417, 0.936325, 1.34229, 1.92227" \
          );
        }
        rise_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.00604063, 0.00988762, 0.0238848, 0.0418598, 0.0779141, 0.149949, 0.294046, 0.582021, 1.2062", \
            "0.00600862, 0.00988505, 0.0238713, 0.0418929, 0.0778877, 0.149923, 0.294076, 0.582105, 1.20627", \
            "0.00759455, 0.0104257, 0.0238689, 0.04187, 0.0779027, 0.149961, 0.294075, 0.582284, 1.20618", \
            "0.0128173, 0.0158776, 0.0257407, 0.042073, 0.0778758, 0.149966, 0.294015, 0.582227, 1.2065", \
            "0.0222666, 0.0273379, 0.0394502, 0.0513033, 0.0807459, 0.149981, 0.294063, 0.582145, 1.20674", \
            "0.0319164, 0.0392151, 0.056314, 0.0710323, 0.0951089, 0.154628, 0.294048, 0.582144, 1.20667", \
            "0.0475308, 0.0578173, 0.0828055, 0.104189, 0.13443, 0.18284, 0.302431, 0.582295, 1.20665", \
            "0.0732048, 0.087562, 0.123526, 0.155249, 0.199955, 0.261248, 0.358309, 0.598229, 1.20683", \
            "0.117028, 0.136599, 0.187159, 0.233011, 0.299594, 0.391154, 0.514947, 0.709452, 1.2333", \
            "0.19647, 0.221777, 0.290688, 0.355467, 0.451559, 0.588226, 0.773695, 1.02201, 1.44664" \
          );
        }
        cell_fall (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.00793108, 0.0104015, 0.0183905, 0.0282627, 0.0481147, 0.0876488, 0.166659, 0.324655, 0.666969", \
            "0.00985843, 0.0123491, 0.0204968, 0.0304903, 0.0502289, 0.0896206, 0.168684, 0.326653, 0.668984", \
            "0.0142125, 0.0168617, 0.0250596, 0.0351707, 0.0550597, 0.094472, 0.173021, 0.330483, 0.673272", \
            "0.0198784, 0.0243013, 0.034552, 0.0446896, 0.0646816, 0.104276, 0.183076, 0.3402, 0.682156", \
            "0.0289447, 0.0364065, 0.0540406, 0.0689513, 0.090319, 0.129993, 0.209038, 0.366642, 0.707164", \
            "0.0367792, 0.0471329, 0.0721486, 0.0934868, 0.123272, 0.165319, 0.244362, 0.40222, 0.743499", \
            "0.047293, 0.0616926, 0.0973722, 0.128559, 0.172461, 0.232068, 0.31556, 0.473355, 0.814993", \
            "0.0609931, 0.0808472, 0.131141, 0.176292, 0.241247, 0.330532, 0.449864, 0.616249, 0.957788", \
            "0.0784059, 0.105393, 0.175195, 0.239276, 0.333536, 0.466416, 0.646477, 0.885192, 1.2435", \
            "0.10058, 0.136391, 0.231616, 0.320829, 0.454682, 0.647826, 0.91659, 1.27825, 1.78838" \
          );
        }
        fall_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.00454749, 0.00739497, 0.017736, 0.0311444, 0.057908, 0.111441, 0.218537, 0.432627, 0.896782", \
            "0.00447417, 0.00733171, 0.0177487, 0.0311504, 0.0579136, 0.111455, 0.218541, 0.432753, 0.896709", \
            "0.00609662, 0.00812435, 0.0177682, 0.0311347, 0.0578914, 0.111407, 0.218554, 0.432746, 0.896529", \
            "0.0106698, 0.0130372, 0.0199985, 0.0316178, 0.0579113, 0.111441, 0.218555, 0.432738, 0.896717", \
            "0.0195997, 0.0237349, 0.0331981, 0.0417183, 0.0618976, 0.111535, 0.218535, 0.432714, 0.896578", \
            "0.0290951, 0.0351553, 0.0488549, 0.0603439, 0.0773456, 0.118203, 0.218553, 0.432776, 0.896707", \
            "0.0446759, 0.0535434, 0.0741466, 0.0912013, 0.114816, 0.14885, 0.230938, 0.432767, 0.896857", \
            "0.070417, 0.083271, 0.114139, 0.140237, 0.175976, 0.223903, 0.292109, 0.456673, 0.896722", \
            "0.11445, 0.132654, 0.177741, 0.216996, 0.271883, 0.345247, 0.441989, 0.578448, 0.938435", \
            "0.194166, 0.218385, 0.282099, 0.339687, 0.422257, 0.535174, 0.683997, 0.878122, 1.1738" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0584618, 0.0605851, 0.0625035, 0.0632737, 0.0631711, 0.0636501, 0.0634382, 0.0631952, 0.0632342", \
            "0.0560718, 0.0579794, 0.0607659, 0.0615121, 0.0628519, 0.0634113, 0.0630676, 0.0631351, 0.0631022", \
            "0.0548513, 0.0561557, 0.0588447, 0.0603552, 0.0614299, 0.0611493, 0.0631992, 0.0627631, 0.0632102", \
            "0.0549152, 0.0554109, 0.0570974, 0.0586284, 0.060219, 0.0610436, 0.0607511, 0.063123, 0.0632821", \
            "0.0569509, 0.0566982, 0.0568093, 0.0573634, 0.0585425, 0.0599347, 0.060739, 0.0594989, 0.063126", \
            "0.0609948, 0.0600905, 0.0588059, 0.0584192, 0.0585207, 0.0593249, 0.0602948, 0.0603987, 0.0582418", \
            "0.0704131, 0.0685803, 0.0652158, 0.0632584, 0.0615923, 0.0605724, 0.0605104, 0.0606383, 0.0591173", \
            "0.0911731, 0.0880645, 0.0815002, 0.0770324, 0.0722547, 0.0679168, 0.0645776, 0.0627254, 0.0610005", \
            "0.134949, 0.130305, 0.119305, 0.110788, 0.100772, 0.0902652, 0.0805479, 0.0725158, 0.0667229", \
            "0.225065, 0.21872, 0.202281, 0.188087, 0.169581, 0.148338, 0.126313, 0.105788, 0.0876236" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "-0.0119763, -0.0100411, -0.00841249, -0.00807084, -0.00762723, -0.00748643, -0.00732234, -0.00755278, -0.00774948", \
            "-0.0145913, -0.0124515, -0.00980918, -0.00880272, -0.008264, -0.00789397, -0.0074954, -0.00740669, -0.00730495", \
            "-0.0162492, -0.0147032, -0.0116558, -0.0101367, -0.00902372, -0.00820321, -0.00798823, -0.00762516, -0.00742529", \
            "-0.0166402, -0.0158725, -0.0135987, -0.011879, -0.0103066, -0.0090662, -0.00843936, -0.00800233, -0.00786758", \
            "-0.0148901, -0.0150195, -0.0145257, -0.0135459, -0.0120205, -0.0104444, -0.00923343, -0.0084282, -0.00812342", \
            "-0.0110303, -0.011858, -0.0129006, -0.0130046, -0.012418, -0.0112048, -0.00989434, -0.0089006, -0.0082375", \
            "-0.00177072, -0.00359123, -0.00687632, -0.00866279, -0.00999659, -0.0103995, -0.00991647, -0.00912708, -0.00845378", \
            "0.0188643, 0.0157026, 0.00902829, 0.00455006, -5.93785e-05, -0.00398727, -0.00649652, -0.00754442, -0.00777495", \
            "0.0625447, 0.0577793, 0.0464828, 0.0377505, 0.0275522, 0.0171821, 0.00800538, 0.00122866, -0.00309244", \
            "0.152611, 0.146083, 0.129156, 0.114528, 0.0954332, 0.073658, 0.0517081, 0.0319758, 0.0158732" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.049853;
      rise_capacitance : 0.0498483;
      fall_capacitance : 0.0498578;
      max_transition : 2.5074;
      rise_capacitance_range (0.0492529, 0.0502119);
      fall_capacitance_range (0.0481226, 0.0503995);
    }
  }
  cell (buf_x2) {
    area : 16.9344;
    cell_leakage_power : 186.172;
    leakage_power () {
      value : 208.527;
      when : "!A";
    }
    leakage_power () {
      value : 163.816;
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
            "0.0378203, 0.0409301, 0.0526189, 0.0657284, 0.0910736, 0.140977, 0.240354, 0.439197, 0.869028", \
            "0.0399281, 0.0430473, 0.0547231, 0.0678799, 0.0930619, 0.142808, 0.242302, 0.441216, 0.871008", \
            "0.0444628, 0.0475753, 0.0592362, 0.0724205, 0.0976944, 0.147443, 0.246488, 0.444754, 0.875344", \
            "0.0538932, 0.0569831, 0.0685581, 0.081723, 0.107085, 0.157045, 0.256321, 0.453962, 0.883671", \
            "0.0774795, 0.0807113, 0.0923561, 0.105459, 0.130793, 0.180796, 0.28025, 0.477701, 0.907089", \
            "0.10104, 0.104822, 0.117558, 0.130903, 0.156242, 0.206111, 0.305618, 0.504334, 0.936023", \
            "0.134198, 0.13887, 0.153892, 0.168051, 0.193435, 0.243257, 0.342575, 0.541189, 0.971167", \
            "0.178932, 0.184692, 0.203487, 0.219935, 0.246284, 0.29572, 0.394716, 0.593133, 1.02311", \
            "0.238353, 0.245249, 0.268902, 0.289596, 0.319837, 0.370045, 0.468398, 0.666265, 1.09608", \
            "0.317263, 0.325148, 0.354251, 0.38104, 0.419412, 0.475572, 0.574921, 0.772984, 1.20225" \
          );
        }
        rise_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0122151, 0.0148779, 0.0277205, 0.0450937, 0.080676, 0.152597, 0.296564, 0.58475, 1.20882", \
            "0.0122189, 0.0148786, 0.0277317, 0.0450901, 0.0806861, 0.152617, 0.296633, 0.584793, 1.2092", \
            "0.0121817, 0.0148835, 0.0277284, 0.0450755, 0.0807153, 0.152625, 0.296615, 0.584811, 1.20893", \
            "0.0122329, 0.0149299, 0.0277606, 0.0450983, 0.0807194, 0.152586, 0.296669, 0.584685, 1.20924", \
            "0.0142306, 0.0165265, 0.0284181, 0.0453407, 0.0807544, 0.152607, 0.296651, 0.584805, 1.2089", \
            "0.0183574, 0.0205628, 0.0313239, 0.0471627, 0.0814774, 0.152777, 0.296699, 0.58478, 1.20919", \
            "0.0253525, 0.0277497, 0.0374922, 0.0514151, 0.0837999, 0.153836, 0.297158, 0.584779, 1.20901", \
            "0.0358701, 0.0386764, 0.048897, 0.0609107, 0.089363, 0.156309, 0.298517, 0.585701, 1.20952", \
            "0.0518703, 0.0550248, 0.0672626, 0.0791541, 0.103348, 0.163412, 0.301389, 0.587521, 1.21051", \
            "0.0767314, 0.080254, 0.0945259, 0.109444, 0.132775, 0.183473, 0.312213, 0.593129, 1.21328" \
          );
        }
        cell_fall (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0440154, 0.0472506, 0.0585734, 0.0700862, 0.091044, 0.131144, 0.210381, 0.368886, 0.7115", \
            "0.0459205, 0.0491638, 0.0604785, 0.072038, 0.0928391, 0.132741, 0.212031, 0.370285, 0.713103", \
            "0.0501367, 0.0533737, 0.0646807, 0.0762788, 0.0971558, 0.137064, 0.215927, 0.3738, 0.716851", \
            "0.0590805, 0.0622913, 0.0735446, 0.0851602, 0.106099, 0.146184, 0.225384, 0.382972, 0.725375", \
            "0.0821475, 0.0854079, 0.0967235, 0.10839, 0.12941, 0.169596, 0.248866, 0.406527, 0.748158", \
            "0.105219, 0.108983, 0.121475, 0.13372, 0.155135, 0.195295, 0.274655, 0.432996, 0.776689", \
            "0.13669, 0.141187, 0.155743, 0.169087, 0.191222, 0.231816, 0.311277, 0.469373, 0.812113", \
            "0.177099, 0.182545, 0.200331, 0.215883, 0.239789, 0.280906, 0.360159, 0.518409, 0.86082", \
            "0.22726, 0.23369, 0.255689, 0.275027, 0.302921, 0.346427, 0.425777, 0.583397, 0.925895", \
            "0.286902, 0.294442, 0.32143, 0.346106, 0.381243, 0.431742, 0.514518, 0.673267, 1.01545" \
          );
        }
        fall_transition (delay_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0132762, 0.0155552, 0.0255163, 0.0381341, 0.0638806, 0.116648, 0.223447, 0.437385, 0.901442", \
            "0.01329, 0.0155502, 0.0254961, 0.0381422, 0.063868, 0.116644, 0.223378, 0.437558, 0.901485", \
            "0.013308, 0.015582, 0.0255201, 0.0381589, 0.063904, 0.116652, 0.223418, 0.437579, 0.901252", \
            "0.013317, 0.0156031, 0.0255581, 0.0381894, 0.0639037, 0.116624, 0.223426, 0.437573, 0.901494", \
            "0.0148192, 0.0168363, 0.0262259, 0.038525, 0.0640206, 0.116652, 0.22346, 0.437484, 0.901328", \
            "0.0190313, 0.021028, 0.0297058, 0.0412107, 0.0654964, 0.117128, 0.223482, 0.43743, 0.901306", \
            "0.0259354, 0.0280793, 0.0362865, 0.046731, 0.0695516, 0.119593, 0.224566, 0.437716, 0.90166", \
            "0.0367484, 0.0391002, 0.0475688, 0.0570835, 0.0772381, 0.124044, 0.22711, 0.439241, 0.902083", \
            "0.0530079, 0.0555141, 0.0654108, 0.0750892, 0.0930206, 0.134487, 0.232205, 0.442189, 0.904124", \
            "0.0778859, 0.0809197, 0.0923879, 0.103946, 0.122679, 0.158984, 0.247814, 0.450938, 0.908364" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0068325, 0.00695637, 0.00734669, 0.00755158, 0.0077166, 0.00780181, 0.00802811, 0.00793246, 0.00792931", \
            "0.00674981, 0.00687464, 0.00725008, 0.00746111, 0.00762527, 0.00770989, 0.00808575, 0.00775726, 0.00776608", \
            "0.00663076, 0.0067486, 0.00711028, 0.00732802, 0.00748367, 0.00762, 0.00792855, 0.00758925, 0.00768691", \
            "0.0064838, 0.00658492, 0.0068927, 0.00710313, 0.00730606, 0.00746651, 0.00757215, 0.00744764, 0.00738091", \
            "0.00635941, 0.00642008, 0.00663539, 0.00681126, 0.00700566, 0.00715364, 0.00708011, 0.00649121, 0.00698365", \
            "0.00649092, 0.00651455, 0.00665743, 0.00679417, 0.0069827, 0.00716991, 0.00731646, 0.00661236, 0.00541281", \
            "0.00699511, 0.0069638, 0.00699802, 0.00708808, 0.00724013, 0.00741822, 0.00761757, 0.00783867, 0.00712632", \
            "0.0083203, 0.00819276, 0.00805816, 0.00806734, 0.00814751, 0.0082914, 0.00845739, 0.00853569, 0.00817014", \
            "0.0113815, 0.0110835, 0.0106318, 0.0105187, 0.0104907, 0.0105514, 0.0106866, 0.0108201, 0.010541", \
            "0.017882, 0.0174, 0.0164459, 0.0160769, 0.0158463, 0.0157543, 0.0157787, 0.0158582, 0.0158611" \
          );
        }
        fall_power (energy_8x8_600ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.002, 0.009, 0.018, 0.036, 0.072, 0.144, 0.288, 0.6");
          values ( \
            "0.0116381, 0.0117717, 0.0121679, 0.0123528, 0.0124874, 0.0125716, 0.0126178, 0.0123731, 0.0124876", \
            "0.0115342, 0.0116674, 0.0120622, 0.0122525, 0.0124046, 0.0124736, 0.0125155, 0.0122835, 0.0126109", \
            "0.011408, 0.011538, 0.0119151, 0.0121158, 0.0122547, 0.0122869, 0.0123441, 0.0121173, 0.0125201", \
            "0.0112731, 0.0113816, 0.0117154, 0.0119195, 0.0120845, 0.0121512, 0.0121153, 0.0122041, 0.0123908", \
            "0.0111924, 0.0112544, 0.0114994, 0.0116954, 0.0118981, 0.012062, 0.0121909, 0.012195, 0.0120682", \
            "0.011354, 0.0113742, 0.0115328, 0.0116971, 0.0118999, 0.0120874, 0.0122307, 0.0123256, 0.0128786", \
            "0.0119186, 0.0118676, 0.0118978, 0.0120066, 0.0121787, 0.0123707, 0.0125373, 0.0126111, 0.013086", \
            "0.0133297, 0.0131667, 0.0129864, 0.0130044, 0.0131084, 0.0132733, 0.0134482, 0.013592, 0.0138529", \
            "0.0164649, 0.0161461, 0.0156084, 0.0154734, 0.0154601, 0.0155486, 0.0156956, 0.0158349, 0.0160249", \
            "0.0230744, 0.0225985, 0.0214664, 0.0210371, 0.0208089, 0.0207464, 0.0208059, 0.0209317, 0.0210435" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0035084;
      rise_capacitance : 0.00350812;
      fall_capacitance : 0.00350867;
      max_transition : 2.5074;
      rise_capacitance_range (0.00342974, 0.00360521);
      fall_capacitance_range (0.00343987, 0.00358181);
    }
  }
  cell (clkbuf_x4) {
    area : 21.7728;
    cell_leakage_power : 383.007;
    leakage_power () {
      value : 467.541;
      when : "!A";
    }
    leakage_power () {
      value : 298.472;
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
            "0.0560477, 0.0599398, 0.0712205, 0.0821925, 0.101411, 0.137258, 0.207639, 0.348164, 0.651404", \
            "0.0581721, 0.0620718, 0.0733315, 0.0843523, 0.103403, 0.139062, 0.2095, 0.349826, 0.653103", \
            "0.0626858, 0.0665918, 0.0778605, 0.0889088, 0.108017, 0.14368, 0.213573, 0.353302, 0.657194", \
            "0.0720407, 0.0759446, 0.0872011, 0.0982437, 0.117383, 0.153156, 0.223353, 0.362886, 0.666131", \
            "0.0975164, 0.101384, 0.112567, 0.123576, 0.142715, 0.178572, 0.248932, 0.388763, 0.69043", \
            "0.129237, 0.133477, 0.145395, 0.1566, 0.175723, 0.211476, 0.281809, 0.421924, 0.722915", \
            "0.176322, 0.181381, 0.195761, 0.208647, 0.228906, 0.264803, 0.334768, 0.474799, 0.778349", \
            "0.243259, 0.249179, 0.266886, 0.282716, 0.305915, 0.343056, 0.4127, 0.552047, 0.854968", \
            "0.337966, 0.344637, 0.365934, 0.385813, 0.414418, 0.455913, 0.526018, 0.66436, 0.966326", \
            "0.474952, 0.482282, 0.507005, 0.531585, 0.568051, 0.619095, 0.694668, 0.832457, 1.13301" \
          );
        }
        rise_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0181917, 0.0205874, 0.0292986, 0.0405246, 0.0639855, 0.113345, 0.214434, 0.417995, 0.859167", \
            "0.0181981, 0.0205783, 0.0293403, 0.0405266, 0.0639952, 0.113345, 0.214373, 0.417984, 0.858906", \
            "0.0181974, 0.0205716, 0.0293309, 0.0405242, 0.0640208, 0.113339, 0.214375, 0.41784, 0.858955", \
            "0.0182114, 0.0205991, 0.0293662, 0.0405234, 0.0640173, 0.113327, 0.214387, 0.417877, 0.859241", \
            "0.0183694, 0.0207884, 0.0295296, 0.0406724, 0.0640677, 0.113369, 0.214471, 0.418005, 0.859017", \
            "0.0228413, 0.0248221, 0.0323934, 0.0424835, 0.0648217, 0.113517, 0.214497, 0.418013, 0.859115", \
            "0.0320613, 0.0342575, 0.0416794, 0.0505212, 0.0704525, 0.116037, 0.215132, 0.41807, 0.859228", \
            "0.0464871, 0.0488275, 0.0569476, 0.0656412, 0.0826899, 0.123524, 0.218273, 0.4191, 0.859208", \
            "0.0683699, 0.0707349, 0.0798872, 0.0896601, 0.105806, 0.14038, 0.226878, 0.422793, 0.860962", \
            "0.101928, 0.103685, 0.114043, 0.125289, 0.143326, 0.175152, 0.249442, 0.433239, 0.865655" \
          );
        }
        cell_fall (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0559005, 0.0600592, 0.0725105, 0.0850272, 0.106994, 0.147775, 0.227371, 0.385627, 0.72864", \
            "0.0579703, 0.0621372, 0.0745815, 0.0871245, 0.108952, 0.149561, 0.229181, 0.3876, 0.730724", \
            "0.0623524, 0.0665184, 0.0789703, 0.0915429, 0.113429, 0.154018, 0.233181, 0.391258, 0.734697", \
            "0.0713491, 0.0755092, 0.0879273, 0.10049, 0.122411, 0.163144, 0.242597, 0.400362, 0.74306", \
            "0.0952963, 0.0994027, 0.111716, 0.124242, 0.146195, 0.187027, 0.26668, 0.424758, 0.765913", \
            "0.122989, 0.12746, 0.140463, 0.153243, 0.17523, 0.216052, 0.295758, 0.454246, 0.796206", \
            "0.161288, 0.166471, 0.181417, 0.19537, 0.218307, 0.259464, 0.338931, 0.497196, 0.840368", \
            "0.210052, 0.216077, 0.23396, 0.250188, 0.275142, 0.317134, 0.396522, 0.554482, 0.896665", \
            "0.267316, 0.274066, 0.295459, 0.315401, 0.344627, 0.389504, 0.469064, 0.626073, 0.96775", \
            "0.326963, 0.334433, 0.359385, 0.384044, 0.420532, 0.472948, 0.556148, 0.713007, 1.05351" \
          );
        }
        fall_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0178772, 0.0206713, 0.0307367, 0.043256, 0.068629, 0.120756, 0.227034, 0.441017, 0.904883", \
            "0.0178805, 0.020661, 0.0307539, 0.0432624, 0.0686304, 0.120729, 0.227079, 0.44105, 0.905023", \
            "0.0178777, 0.0206681, 0.0307536, 0.0432743, 0.068615, 0.120757, 0.227059, 0.441041, 0.905076", \
            "0.0178773, 0.020671, 0.0307845, 0.0432882, 0.0686338, 0.120747, 0.227062, 0.441084, 0.904997", \
            "0.0181515, 0.0209375, 0.0309972, 0.0434736, 0.0686982, 0.120789, 0.227049, 0.440915, 0.905083", \
            "0.0224846, 0.0249757, 0.0338599, 0.0453712, 0.0696527, 0.121078, 0.227153, 0.440961, 0.905099", \
            "0.030888, 0.0333425, 0.0418245, 0.052264, 0.074659, 0.123747, 0.227975, 0.441168, 0.904841", \
            "0.0444132, 0.0469244, 0.0555749, 0.0651967, 0.0850076, 0.130248, 0.23158, 0.442711, 0.905123", \
            "0.0652004, 0.0676901, 0.0772892, 0.0872219, 0.104835, 0.144402, 0.239077, 0.446313, 0.907418", \
            "0.0975767, 0.0997586, 0.110247, 0.121854, 0.139928, 0.174773, 0.258631, 0.456426, 0.912754" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0165935, 0.0166883, 0.0172106, 0.0176605, 0.0181348, 0.0184715, 0.0185894, 0.0189067, 0.0186997", \
            "0.0165173, 0.0166136, 0.0171148, 0.0175718, 0.0180436, 0.0183755, 0.018497, 0.0189847, 0.0187357", \
            "0.0163916, 0.0164857, 0.016991, 0.0174478, 0.0179056, 0.0182291, 0.0185138, 0.019035, 0.0186037", \
            "0.0162407, 0.0163338, 0.0168023, 0.0172223, 0.0176728, 0.0180851, 0.0185413, 0.019263, 0.0184476", \
            "0.0161294, 0.0161655, 0.016482, 0.0168159, 0.0172455, 0.0177058, 0.0180949, 0.0184577, 0.0177396", \
            "0.0164843, 0.0163767, 0.0164666, 0.0166809, 0.0170294, 0.0173793, 0.0174744, 0.0176849, 0.0125795", \
            "0.0176655, 0.0172991, 0.016986, 0.0170355, 0.0172536, 0.0175771, 0.0179602, 0.0180975, 0.0136833", \
            "0.0204347, 0.0196842, 0.0186072, 0.0183418, 0.0183092, 0.0184912, 0.0188106, 0.0190499, 0.0204389", \
            "0.0260165, 0.0248619, 0.0225966, 0.02172, 0.0212497, 0.0211088, 0.0212314, 0.0215511, 0.0220701", \
            "0.0367909, 0.0352837, 0.0316032, 0.02955, 0.0281781, 0.0274709, 0.0271987, 0.0272436, 0.0273366" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0212405, 0.0214117, 0.0220979, 0.0226383, 0.023151, 0.023529, 0.0237222, 0.0237726, 0.0232562", \
            "0.0211719, 0.0213415, 0.0220275, 0.0225656, 0.0231102, 0.0234715, 0.023705, 0.023574, 0.0235866", \
            "0.0210772, 0.0212474, 0.0219172, 0.0224648, 0.0229834, 0.0232931, 0.0236109, 0.0234676, 0.0237125", \
            "0.0209492, 0.0211091, 0.0217275, 0.0222422, 0.0227715, 0.0231474, 0.0233119, 0.0233374, 0.0236752", \
            "0.0208556, 0.0209384, 0.0213599, 0.0217784, 0.0222979, 0.0227783, 0.0231015, 0.0232293, 0.0231618", \
            "0.0211707, 0.0211238, 0.0213191, 0.0216264, 0.0220857, 0.0226051, 0.0230704, 0.0232879, 0.0238324", \
            "0.0222347, 0.0219428, 0.0217729, 0.0219021, 0.0222192, 0.0226791, 0.0231558, 0.0235853, 0.024169", \
            "0.0248481, 0.0241564, 0.0233059, 0.0231476, 0.023223, 0.0235229, 0.0239536, 0.0243675, 0.0246774", \
            "0.0303021, 0.0291842, 0.027142, 0.0264558, 0.0261236, 0.0261155, 0.0263727, 0.0267537, 0.0270792", \
            "0.0410485, 0.0395372, 0.0358997, 0.0341484, 0.0330395, 0.0324803, 0.0323493, 0.032533, 0.0328203" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00412321;
      rise_capacitance : 0.00412288;
      fall_capacitance : 0.00412354;
      max_transition : 2.5074;
      rise_capacitance_range (0.00406608, 0.00419792);
      fall_capacitance_range (0.00406822, 0.00416437);
    }
  }
}
