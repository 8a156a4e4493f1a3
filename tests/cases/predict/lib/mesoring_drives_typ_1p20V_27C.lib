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
}
