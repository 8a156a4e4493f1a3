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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00826137, 0.00924336, 0.0156437, 0.0235403, 0.0393782, 0.0708672, 0.13374, 0.259555, 0.531857", \
            "0.0100599, 0.0109948, 0.0174635, 0.0254564, 0.0412376, 0.0726304, 0.135579, 0.261297, 0.533829", \
            "0.0139915, 0.0151288, 0.0215482, 0.0296109, 0.0454947, 0.0769267, 0.139461, 0.264842, 0.537671", \
            "0.0188013, 0.0205386, 0.0297354, 0.0381664, 0.054069, 0.0856439, 0.148371, 0.273478, 0.545708", \
            "0.0258764, 0.028584, 0.0433203, 0.0569439, 0.07689, 0.108676, 0.171591, 0.297012, 0.567971", \
            "0.0315404, 0.0351076, 0.0547521, 0.0733418, 0.100959, 0.140136, 0.20325, 0.3289, 0.600493", \
            "0.0383389, 0.0430768, 0.0694395, 0.0948419, 0.133404, 0.18913, 0.266775, 0.392721, 0.664543", \
            "0.0452609, 0.0515896, 0.0870748, 0.121568, 0.17478, 0.253587, 0.365663, 0.520261, 0.792657", \
            "0.0500603, 0.0584396, 0.105939, 0.152609, 0.225226, 0.334396, 0.493726, 0.718488, 1.0483", \
            "0.0480871, 0.0589451, 0.121738, 0.184411, 0.282813, 0.432171, 0.653546, 0.974148, 1.45547" \
          );
        }
        rise_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00667585, 0.00789799, 0.0168939, 0.0284292, 0.0514765, 0.097627, 0.189802, 0.374226, 0.774082", \
            "0.00667113, 0.00796741, 0.0169095, 0.0284331, 0.0514749, 0.0976297, 0.189882, 0.374435, 0.774148", \
            "0.00869602, 0.00960214, 0.0171435, 0.0284317, 0.0514927, 0.0976062, 0.189838, 0.374443, 0.774023", \
            "0.0138757, 0.0150251, 0.0212642, 0.0303264, 0.0515753, 0.0976285, 0.18981, 0.374417, 0.77421", \
            "0.0230362, 0.0248463, 0.0347712, 0.0439286, 0.0600648, 0.0996218, 0.189916, 0.37445, 0.773945", \
            "0.0324837, 0.0350012, 0.0484801, 0.0610629, 0.0796992, 0.112462, 0.19283, 0.374465, 0.774006", \
            "0.0479509, 0.0513828, 0.0699609, 0.08747, 0.113683, 0.151261, 0.217528, 0.378966, 0.774262", \
            "0.0737641, 0.0783062, 0.103915, 0.128335, 0.165341, 0.21898, 0.294783, 0.427546, 0.781149", \
            "0.118259, 0.12438, 0.159225, 0.19308, 0.244614, 0.320848, 0.429561, 0.581514, 0.87244", \
            "0.19887, 0.206531, 0.252686, 0.298828, 0.370374, 0.477038, 0.631592, 0.850713, 1.17663" \
          );
        }
        cell_fall (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00759795, 0.00837706, 0.0137103, 0.0202837, 0.0335381, 0.0598868, 0.112518, 0.217818, 0.445868", \
            "0.00948527, 0.0103049, 0.0157028, 0.022368, 0.0355344, 0.0617527, 0.114445, 0.219651, 0.4478", \
            "0.013515, 0.0145139, 0.020069, 0.0268109, 0.0400764, 0.0663103, 0.118559, 0.22342, 0.451842", \
            "0.0186988, 0.020261, 0.0284606, 0.0358723, 0.049179, 0.075567, 0.128049, 0.232558, 0.460218", \
            "0.0269953, 0.0294881, 0.0428798, 0.0551292, 0.0729161, 0.0999361, 0.152572, 0.257486, 0.483896", \
            "0.0343737, 0.0377128, 0.0558773, 0.0727777, 0.0976425, 0.132621, 0.186055, 0.291106, 0.51822", \
            "0.0445347, 0.0490434, 0.0738846, 0.0974245, 0.132585, 0.182793, 0.252161, 0.358422, 0.585815", \
            "0.05813, 0.0642275, 0.0982229, 0.130779, 0.180248, 0.252266, 0.353289, 0.491495, 0.721051", \
            "0.0761409, 0.0843066, 0.130318, 0.175087, 0.243892, 0.345657, 0.491416, 0.694059, 0.988732", \
            "0.100555, 0.111273, 0.172613, 0.233343, 0.327928, 0.469736, 0.676394, 0.969794, 1.40375" \
          );
        }
        fall_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0053676, 0.00631326, 0.0134397, 0.0225718, 0.0409337, 0.077496, 0.150828, 0.297284, 0.615117", \
            "0.00531425, 0.00638166, 0.0134545, 0.0226039, 0.0409285, 0.0775083, 0.150833, 0.297506, 0.614645", \
            "0.0073217, 0.00795585, 0.013782, 0.0226346, 0.0409525, 0.0775865, 0.15073, 0.297502, 0.61503", \
            "0.0120004, 0.012905, 0.0179088, 0.0247788, 0.0412075, 0.0775682, 0.150818, 0.297461, 0.615169", \
            "0.0208072, 0.022318, 0.0304426, 0.0378349, 0.0500761, 0.0801911, 0.150809, 0.297502, 0.614748", \
            "0.0302217, 0.0323125, 0.0435775, 0.0538261, 0.0689215, 0.0937998, 0.154932, 0.297456, 0.614754", \
            "0.0458137, 0.048774, 0.0646571, 0.0792448, 0.100753, 0.131306, 0.180824, 0.304647, 0.615233", \
            "0.0719757, 0.0761167, 0.0988442, 0.119728, 0.150539, 0.194606, 0.256215, 0.355651, 0.626172", \
            "0.117002, 0.122919, 0.154945, 0.184991, 0.229363, 0.292922, 0.382268, 0.505761, 0.723759", \
            "0.199008, 0.206487, 0.250122, 0.292658, 0.356568, 0.448531, 0.577848, 0.757366, 1.02232" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00538818, 0.00543642, 0.00559239, 0.00563423, 0.00566693, 0.00569181, 0.00568791, 0.00572035, 0.00573962", \
            "0.0051722, 0.00521921, 0.00541023, 0.00548242, 0.00561611, 0.00566119, 0.00567836, 0.00568735, 0.00567494", \
            "0.00507557, 0.00510767, 0.00525952, 0.00537101, 0.00546179, 0.00544721, 0.00566093, 0.00566887, 0.00567098", \
            "0.00515976, 0.00516316, 0.00519933, 0.00527372, 0.0053781, 0.00543797, 0.00539706, 0.00565831, 0.00567361", \
            "0.00562804, 0.00559565, 0.00547476, 0.00542142, 0.00540199, 0.00543374, 0.00545117, 0.00527814, 0.00443413", \
            "0.0064338, 0.00637214, 0.00609383, 0.00591113, 0.0057391, 0.00561153, 0.00554923, 0.00545237, 0.00489611", \
            "0.00822446, 0.00812282, 0.00762039, 0.00723586, 0.00679415, 0.00636826, 0.00600659, 0.0057533, 0.00540033", \
            "0.0120372, 0.0118873, 0.0110923, 0.0104101, 0.00954076, 0.00856865, 0.00762658, 0.00680265, 0.00611308", \
            "0.0199212, 0.0197159, 0.0185692, 0.0175039, 0.0160087, 0.0141548, 0.0121158, 0.0101329, 0.00826722", \
            "0.0359846, 0.0357207, 0.034177, 0.0326518, 0.0303612, 0.0272194, 0.0233871, 0.0192104, 0.0149317" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-0.000549903, -0.000505095, -0.000369443, -0.00033103, -0.000287052, -0.000266222, -0.000250438, -0.000266507, -0.000280699", \
            "-0.000770569, -0.00071269, -0.000520539, -0.000423423, -0.000354658, -0.00031015, -0.000270603, -0.000257653, -0.00024774", \
            "-0.000908109, -0.000873925, -0.000683526, -0.0005517, -0.000445518, -0.000355712, -0.000319074, -0.000284053, -0.000259983", \
            "-0.000882057, -0.000871994, -0.000783908, -0.000680686, -0.000557147, -0.000440913, -0.000367777, -0.000317108, -0.000299651", \
            "-0.000480119, -0.000509015, -0.000603373, -0.000623371, -0.000591018, -0.000511212, -0.000423191, -0.000350844, -0.000301527", \
            "0.000276515, 0.000211636, -6.22113e-05, -0.000222711, -0.00035045, -0.000404119, -0.000388056, -0.000347156, -0.000308701", \
            "0.00201681, 0.00190376, 0.0013594, 0.000966751, 0.000551469, 0.000191284, -4.93784e-05, -0.000169803, -0.000223483", \
            "0.00578268, 0.00561195, 0.00471461, 0.00396487, 0.00305224, 0.00211026, 0.00127332, 0.000648321, 0.000234091", \
            "0.0136285, 0.013393, 0.0120799, 0.0108683, 0.00920575, 0.00723186, 0.00522726, 0.00343226, 0.00196614", \
            "0.029665, 0.0293625, 0.0275902, 0.0258372, 0.0232215, 0.0197059, 0.0155995, 0.0114624, 0.00754986" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00355479;
      rise_capacitance : 0.00355418;
      fall_capacitance : 0.00355539;
      max_transition : 2.5074;
      rise_capacitance_range (0.00351219, 0.00358915);
      fall_capacitance_range (0.00351622, 0.00359166);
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00607825, 0.00785547, 0.0143141, 0.022231, 0.0380623, 0.0695477, 0.132442, 0.258211, 0.530391", \
            "0.00792926, 0.00965184, 0.0161436, 0.0241622, 0.0399313, 0.0713639, 0.134236, 0.260034, 0.532392", \
            "0.0110514, 0.0134999, 0.020263, 0.0283088, 0.0441839, 0.0756173, 0.138149, 0.264166, 0.536399", \
            "0.0144418, 0.0181219, 0.0281519, 0.0368973, 0.0527738, 0.0843418, 0.147081, 0.272237, 0.544961", \
            "0.0192696, 0.0249036, 0.0408519, 0.0550689, 0.0755192, 0.107384, 0.170308, 0.295725, 0.567483", \
            "0.0229692, 0.0303196, 0.0514714, 0.0708177, 0.0990952, 0.138791, 0.20199, 0.327599, 0.599185", \
            "0.0270272, 0.036764, 0.0650544, 0.0914295, 0.130839, 0.187291, 0.265449, 0.391434, 0.663261", \
            "0.0303335, 0.0432507, 0.0811951, 0.116957, 0.171281, 0.250976, 0.363802, 0.518955, 0.791389", \
            "0.0304796, 0.0474174, 0.098105, 0.146414, 0.220446, 0.330858, 0.491136, 0.716659, 1.04702", \
            "0.0231954, 0.0446287, 0.111339, 0.176129, 0.276408, 0.42729, 0.649992, 0.971518, 1.45368" \
          );
        }
        rise_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00408162, 0.00631865, 0.0152517, 0.0267695, 0.0498163, 0.0959694, 0.188201, 0.3727, 0.77215", \
            "0.00431807, 0.00632091, 0.0152635, 0.0267608, 0.0498202, 0.0959552, 0.188154, 0.372697, 0.772238", \
            "0.00722459, 0.00856015, 0.0156725, 0.0267421, 0.0498015, 0.0959682, 0.188207, 0.372719, 0.772429", \
            "0.0111125, 0.0135186, 0.0201632, 0.0290136, 0.0500167, 0.0959382, 0.188221, 0.372728, 0.77226", \
            "0.0185805, 0.0224511, 0.033239, 0.042789, 0.0588878, 0.0981609, 0.188234, 0.372754, 0.772231", \
            "0.0265472, 0.0317687, 0.0463404, 0.0594313, 0.0785389, 0.111309, 0.19126, 0.372809, 0.772273", \
            "0.0399196, 0.0469686, 0.0669479, 0.0852613, 0.112072, 0.150122, 0.216269, 0.377305, 0.772562", \
            "0.0629307, 0.0723066, 0.0998445, 0.125228, 0.163042, 0.217426, 0.293553, 0.426149, 0.779643", \
            "0.104037, 0.116296, 0.153627, 0.188602, 0.24137, 0.318477, 0.427999, 0.580456, 0.871221", \
            "0.182379, 0.196425, 0.245214, 0.293005, 0.36596, 0.473741, 0.629319, 0.84912, 1.17559" \
          );
        }
        cell_fall (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00573873, 0.00721212, 0.0125715, 0.0191709, 0.0324126, 0.0587742, 0.11139, 0.216703, 0.44476", \
            "0.00764764, 0.00911742, 0.0145628, 0.0212668, 0.0344106, 0.0606413, 0.113339, 0.21852, 0.446679", \
            "0.010874, 0.0130667, 0.0189403, 0.0256948, 0.0389561, 0.0652162, 0.117445, 0.222291, 0.450715", \
            "0.014736, 0.0180679, 0.0270486, 0.0347806, 0.0480888, 0.0744696, 0.126932, 0.23144, 0.459117", \
            "0.020861, 0.0260783, 0.0406339, 0.0534258, 0.0716859, 0.0988368, 0.151464, 0.256371, 0.482782", \
            "0.0262602, 0.0331886, 0.0528345, 0.070479, 0.0959561, 0.131405, 0.184983, 0.290015, 0.517118", \
            "0.0336684, 0.0429922, 0.0697566, 0.0942208, 0.130247, 0.181116, 0.250964, 0.35735, 0.584704", \
            "0.043595, 0.0561076, 0.0925827, 0.126433, 0.176986, 0.249878, 0.351633, 0.490332, 0.719959", \
            "0.056951, 0.073482, 0.122738, 0.169126, 0.239393, 0.342359, 0.489053, 0.692414, 0.987571", \
            "0.0759989, 0.0971663, 0.162301, 0.225213, 0.32182, 0.465156, 0.673032, 0.967386, 1.40213" \
          );
        }
        fall_transition (delay_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.00333263, 0.00504441, 0.0121099, 0.0213246, 0.0396143, 0.076251, 0.149438, 0.296041, 0.613785", \
            "0.0035474, 0.00510553, 0.0121106, 0.0213163, 0.0396343, 0.0762646, 0.14957, 0.296184, 0.613414", \
            "0.00610016, 0.0071889, 0.0126587, 0.0212861, 0.0396013, 0.0761905, 0.149493, 0.29618, 0.613767", \
            "0.00977837, 0.0117872, 0.0170974, 0.0237612, 0.0400042, 0.0762106, 0.149428, 0.296175, 0.613869", \
            "0.0171382, 0.0203739, 0.0292165, 0.0369825, 0.0492961, 0.0791619, 0.149567, 0.296172, 0.613509", \
            "0.0251337, 0.0296138, 0.0418423, 0.0525854, 0.0681078, 0.0928671, 0.153789, 0.296193, 0.613354", \
            "0.0386239, 0.0449421, 0.0622752, 0.0774606, 0.0994182, 0.130411, 0.180025, 0.303518, 0.613908", \
            "0.0618665, 0.0707199, 0.0953927, 0.117162, 0.148743, 0.193306, 0.255242, 0.354639, 0.624965", \
            "0.103637, 0.115305, 0.149938, 0.181266, 0.226737, 0.291019, 0.380959, 0.504866, 0.722856", \
            "0.182272, 0.196464, 0.242876, 0.28707, 0.352438, 0.445737, 0.575902, 0.756024, 1.0215" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "0.0175589, 0.0181024, 0.0188801, 0.0190672, 0.0192069, 0.0193083, 0.019283, 0.0194058, 0.0192414", \
            "0.016833, 0.0172817, 0.0181475, 0.0184616, 0.0190076, 0.0191869, 0.0192075, 0.0192065, 0.0191886", \
            "0.0168524, 0.0169956, 0.0175901, 0.0180445, 0.0184044, 0.0183421, 0.0191837, 0.0191907, 0.019149", \
            "0.0173882, 0.0173554, 0.0174393, 0.0177075, 0.0181047, 0.0183275, 0.0181422, 0.0191695, 0.0192017", \
            "0.0196097, 0.0192794, 0.0186645, 0.0184011, 0.018271, 0.0183565, 0.018393, 0.0176739, 0.0191489", \
            "0.0231181, 0.0225433, 0.0212465, 0.0204341, 0.0196807, 0.0191142, 0.0188206, 0.0183973, 0.0161393", \
            "0.0306391, 0.0297571, 0.0274997, 0.0258423, 0.0239785, 0.0222055, 0.0206976, 0.0196366, 0.0181852", \
            "0.0463159, 0.0450667, 0.0415888, 0.0386971, 0.0350795, 0.031085, 0.0272406, 0.0238842, 0.0210758", \
            "0.0783246, 0.0766708, 0.0717427, 0.0672828, 0.0611135, 0.0535444, 0.0452767, 0.0372699, 0.0297478", \
            "0.143049, 0.14099, 0.13446, 0.128132, 0.11874, 0.105974, 0.0904806, 0.0736563, 0.0564638" \
          );
        }
        fall_power (energy_8x8_1200ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.004, 0.018, 0.036, 0.072, 0.144, 0.288, 0.576, 1.2");
          values ( \
            "-0.00419671, -0.00364532, -0.00295768, -0.00278741, -0.00261422, -0.00253318, -0.00247122, -0.00253586, -0.00259317", \
            "-0.00499753, -0.00445641, -0.00355954, -0.00314119, -0.00287238, -0.00269743, -0.0025481, -0.00249907, -0.00246054", \
            "-0.00520934, -0.00497028, -0.00418712, -0.00364523, -0.00321638, -0.00286825, -0.00272919, -0.00259823, -0.00250739", \
            "-0.00483425, -0.00481769, -0.00451421, -0.00411869, -0.00363615, -0.00319093, -0.00290735, -0.00271959, -0.00264918", \
            "-0.00282031, -0.00314205, -0.00365948, -0.00379704, -0.00371167, -0.00342786, -0.00310465, -0.00283474, -0.00264418", \
            "0.000555941, -6.31986e-05, -0.00137548, -0.00210747, -0.00268809, -0.00295516, -0.00293356, -0.00280176, -0.00266679", \
            "0.0079554, 0.00696286, 0.00449143, 0.00277738, 0.00100743, -0.000511115, -0.00153161, -0.00205985, -0.00230845", \
            "0.0235256, 0.022101, 0.0181582, 0.0149656, 0.0111429, 0.00725277, 0.00382257, 0.00126155, -0.000445813", \
            "0.055457, 0.0535648, 0.0479143, 0.0428362, 0.035955, 0.027873, 0.0197261, 0.0124611, 0.00653111", \
            "0.120138, 0.117789, 0.110289, 0.103014, 0.0922806, 0.0779722, 0.061351, 0.0446698, 0.0289291" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0127623;
      rise_capacitance : 0.0127596;
      fall_capacitance : 0.0127651;
      max_transition : 2.5074;
      rise_capacitance_range (0.0126059, 0.0128955);
      fall_capacitance_range (0.0125042, 0.0128255);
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0262212, 0.029075, 0.0370953, 0.0456766, 0.0619189, 0.0936749, 0.156727, 0.282555, 0.555047", \
            "0.0282419, 0.0311112, 0.0391093, 0.047724, 0.0638277, 0.0954453, 0.158559, 0.284387, 0.556893", \
            "0.0326107, 0.0354758, 0.0434641, 0.0520912, 0.0682834, 0.0999512, 0.162685, 0.28816, 0.561014", \
            "0.0416062, 0.0444314, 0.0523489, 0.0609655, 0.0771843, 0.108872, 0.171548, 0.296782, 0.568828", \
            "0.060453, 0.0636877, 0.0722105, 0.0809505, 0.0971435, 0.128843, 0.192045, 0.317991, 0.590201", \
            "0.077751, 0.0814698, 0.0911052, 0.100311, 0.116625, 0.148287, 0.211318, 0.337327, 0.608837", \
            "0.102138, 0.106411, 0.117744, 0.128073, 0.144903, 0.176358, 0.239225, 0.365098, 0.6384", \
            "0.135864, 0.140631, 0.154145, 0.166549, 0.185244, 0.217127, 0.279601, 0.405138, 0.678174", \
            "0.181987, 0.187242, 0.203082, 0.218432, 0.241105, 0.275768, 0.338826, 0.464567, 0.736998", \
            "0.24518, 0.250817, 0.269296, 0.288036, 0.316609, 0.358548, 0.425681, 0.554197, 0.829415" \
          );
        }
        rise_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00860468, 0.0108041, 0.0189275, 0.0297816, 0.0522839, 0.0981098, 0.190318, 0.374758, 0.774592", \
            "0.00862864, 0.0108498, 0.0189217, 0.0297859, 0.0522833, 0.0981419, 0.190377, 0.374868, 0.774574", \
            "0.00860726, 0.0108663, 0.0189327, 0.029809, 0.0522934, 0.0981238, 0.190376, 0.374687, 0.774709", \
            "0.00877683, 0.0109336, 0.0190483, 0.0298432, 0.0522934, 0.0981521, 0.190253, 0.374903, 0.774512", \
            "0.0119319, 0.0139404, 0.021023, 0.0310302, 0.0527736, 0.0982474, 0.190295, 0.374864, 0.774562", \
            "0.0156343, 0.0177167, 0.0243937, 0.0335342, 0.0541439, 0.0987597, 0.190455, 0.374792, 0.774649", \
            "0.0213854, 0.0235505, 0.0305368, 0.0386519, 0.0574297, 0.10031, 0.191239, 0.375012, 0.774706", \
            "0.0305878, 0.0327484, 0.0405082, 0.0483723, 0.0647683, 0.104298, 0.193021, 0.376141, 0.77529", \
            "0.0450709, 0.0471066, 0.0554892, 0.0646499, 0.0803846, 0.11523, 0.199202, 0.379156, 0.776281", \
            "0.0676361, 0.0706674, 0.0787939, 0.0899707, 0.107528, 0.140084, 0.216513, 0.391572, 0.784495" \
          );
        }
        cell_fall (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0296911, 0.0326204, 0.040549, 0.0484721, 0.0626756, 0.0895154, 0.142431, 0.248109, 0.47645", \
            "0.0315506, 0.0344866, 0.0423931, 0.0503512, 0.0644238, 0.0911202, 0.144163, 0.249827, 0.47791", \
            "0.0356462, 0.0385752, 0.0464674, 0.0544527, 0.0685894, 0.0953548, 0.148045, 0.253333, 0.481752", \
            "0.0441882, 0.0470834, 0.0549341, 0.0629213, 0.0771305, 0.103982, 0.156744, 0.261721, 0.489402", \
            "0.0625632, 0.0657399, 0.0741527, 0.0824068, 0.0967166, 0.123619, 0.176578, 0.28205, 0.50849", \
            "0.0788147, 0.0823729, 0.0917672, 0.100591, 0.115369, 0.142472, 0.195382, 0.300933, 0.528962", \
            "0.100523, 0.104529, 0.115399, 0.125288, 0.140912, 0.168244, 0.221183, 0.32666, 0.555496", \
            "0.128312, 0.132862, 0.145532, 0.157256, 0.174838, 0.203305, 0.256173, 0.36135, 0.589755", \
            "0.162291, 0.167308, 0.182106, 0.19637, 0.217513, 0.249286, 0.303749, 0.409453, 0.637655", \
            "0.200851, 0.206452, 0.223623, 0.240884, 0.267362, 0.305986, 0.365938, 0.475278, 0.707186" \
          );
        }
        fall_transition (delay_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.00931581, 0.0113237, 0.0181533, 0.0267278, 0.0441775, 0.0801429, 0.153082, 0.299644, 0.616944", \
            "0.0092947, 0.0113233, 0.0181634, 0.0267342, 0.0441871, 0.0801441, 0.153106, 0.29951, 0.617259", \
            "0.00929756, 0.0113101, 0.018151, 0.0267511, 0.0442281, 0.0801253, 0.153126, 0.299524, 0.617263", \
            "0.00933871, 0.0114383, 0.018222, 0.0268026, 0.0442232, 0.0801427, 0.153134, 0.299386, 0.617122", \
            "0.0123746, 0.0142536, 0.0203086, 0.0281905, 0.0449109, 0.0803489, 0.153056, 0.299664, 0.617319", \
            "0.0162295, 0.0180797, 0.0239068, 0.031385, 0.0471912, 0.0815518, 0.15347, 0.29963, 0.617278", \
            "0.022265, 0.0241213, 0.0300376, 0.0368241, 0.0512414, 0.0840231, 0.154907, 0.300375, 0.617204", \
            "0.031555, 0.0332973, 0.0395909, 0.04658, 0.0594458, 0.0896296, 0.157689, 0.30171, 0.618262", \
            "0.0462256, 0.0478767, 0.0545533, 0.0622483, 0.075304, 0.102074, 0.165981, 0.306458, 0.620681", \
            "0.0694444, 0.070192, 0.0786035, 0.0869369, 0.101896, 0.127528, 0.185719, 0.321845, 0.631201" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0312971, 0.0317982, 0.0334689, 0.0344914, 0.0353633, 0.0368167, 0.0362161, 0.0362491, 0.0362379", \
            "0.0309259, 0.0314457, 0.0330041, 0.0340625, 0.0349977, 0.0363678, 0.03629, 0.0360511, 0.0361059", \
            "0.0304918, 0.0309603, 0.0324238, 0.0334882, 0.0345502, 0.0359071, 0.0358174, 0.0352459, 0.0355117", \
            "0.0302522, 0.0305404, 0.0316386, 0.0326064, 0.0336789, 0.0336881, 0.0349567, 0.0350742, 0.0352081", \
            "0.0317065, 0.031496, 0.0317727, 0.0323488, 0.0332154, 0.0339269, 0.0352324, 0.027022, 0.0364883", \
            "0.034847, 0.0340407, 0.0336225, 0.033885, 0.0344665, 0.0352176, 0.036535, 0.032051, 0.0364616", \
            "0.0421536, 0.0404573, 0.0387594, 0.0384372, 0.0385672, 0.0391256, 0.0396193, 0.0381356, 0.0422559", \
            "0.0577634, 0.0549748, 0.0510266, 0.0497696, 0.0491077, 0.0490351, 0.0494337, 0.0509518, 0.0601276", \
            "0.0894118, 0.0855562, 0.0783221, 0.0751432, 0.0731349, 0.0719469, 0.0715905, 0.0725185, 0.0780116", \
            "0.151792, 0.14754, 0.136287, 0.129799, 0.124889, 0.121505, 0.119529, 0.118794, 0.119587" \
          );
        }
        fall_power (energy_8x8_2400ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.008, 0.036, 0.072, 0.144, 0.288, 0.576, 1.152, 2.4");
          values ( \
            "0.0483012, 0.0487523, 0.0504358, 0.0514295, 0.0522041, 0.052792, 0.0527086, 0.0515476, 0.0538635", \
            "0.0478909, 0.04833, 0.0499742, 0.0509724, 0.0518448, 0.0523335, 0.0521453, 0.0521618, 0.0532499", \
            "0.0474675, 0.0478792, 0.049379, 0.0503781, 0.0512004, 0.0515008, 0.0516631, 0.0514909, 0.0526084", \
            "0.0472692, 0.0474909, 0.0486674, 0.0496183, 0.0505427, 0.051145, 0.0513125, 0.0523742, 0.0525809", \
            "0.049058, 0.0486978, 0.0490318, 0.0497251, 0.0506526, 0.0515764, 0.0524605, 0.0535624, 0.0526934", \
            "0.0526909, 0.0516166, 0.0510591, 0.0513889, 0.052087, 0.0529621, 0.0536922, 0.0551677, 0.0582317", \
            "0.0606298, 0.058648, 0.0564836, 0.0562002, 0.0564679, 0.0571018, 0.0578785, 0.058736, 0.0597535", \
            "0.0768182, 0.0738812, 0.0691892, 0.0677582, 0.0672091, 0.0673335, 0.0678848, 0.0683956, 0.0689724", \
            "0.10869, 0.105075, 0.0970753, 0.0934166, 0.0912658, 0.0903233, 0.0902035, 0.0905787, 0.09088", \
            "0.171139, 0.166864, 0.155599, 0.148336, 0.142856, 0.139713, 0.138084, 0.137612, 0.137776" \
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
      fall_capacitance_range (0.00956826, 0.0100567);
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
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0310483, 0.0336749, 0.0406436, 0.0474969, 0.0596533, 0.0823565, 0.12707, 0.215958, 0.408039", \
            "0.0330158, 0.035657, 0.0426004, 0.0494969, 0.0615036, 0.084053, 0.128758, 0.217669, 0.409899", \
            "0.0373133, 0.0399527, 0.0468927, 0.053814, 0.0658778, 0.0884888, 0.132802, 0.221518, 0.413801", \
            "0.0463325, 0.0489596, 0.0558661, 0.0627691, 0.0748657, 0.0975837, 0.141942, 0.230222, 0.421791", \
            "0.067726, 0.0705806, 0.0779512, 0.0850181, 0.097144, 0.11982, 0.164439, 0.252592, 0.445482", \
            "0.0884394, 0.0916729, 0.10011, 0.107925, 0.120576, 0.143335, 0.187851, 0.276714, 0.469598", \
            "0.118756, 0.122388, 0.132255, 0.141364, 0.155219, 0.178396, 0.222773, 0.311365, 0.503854", \
            "0.163398, 0.167394, 0.178892, 0.189908, 0.206128, 0.230929, 0.275334, 0.363586, 0.555641", \
            "0.230156, 0.234472, 0.247751, 0.261068, 0.281038, 0.310144, 0.356573, 0.444996, 0.636727", \
            "0.333017, 0.337629, 0.352631, 0.368676, 0.393489, 0.43018, 0.483669, 0.575278, 0.769768" \
          );
        }
        rise_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0102388, 0.0119442, 0.0177462, 0.0250593, 0.0402973, 0.0719803, 0.136859, 0.267325, 0.549424", \
            "0.010225, 0.0120079, 0.0177676, 0.0250686, 0.0403042, 0.0719848, 0.136928, 0.267213, 0.549826", \
            "0.0102661, 0.0119928, 0.0177442, 0.025089, 0.0403367, 0.0720704, 0.13685, 0.267198, 0.549772", \
            "0.0102894, 0.0120655, 0.0178224, 0.0251365, 0.0402965, 0.0719879, 0.136922, 0.267328, 0.54954", \
            "0.0132316, 0.0147838, 0.0198121, 0.0264713, 0.0409731, 0.0722913, 0.136966, 0.267319, 0.550033", \
            "0.0174954, 0.0190955, 0.0242008, 0.0302508, 0.0435944, 0.0734718, 0.137224, 0.267382, 0.550089", \
            "0.0241392, 0.0257853, 0.0309816, 0.036938, 0.0487994, 0.0765753, 0.138745, 0.267861, 0.549832", \
            "0.0344112, 0.0360268, 0.0416586, 0.0479482, 0.059126, 0.0834867, 0.142186, 0.26906, 0.550941", \
            "0.0504872, 0.0517022, 0.0580039, 0.0651828, 0.0770978, 0.0987984, 0.151807, 0.27424, 0.552536", \
            "0.0754201, 0.0767771, 0.0834429, 0.091897, 0.105736, 0.128505, 0.175897, 0.290218, 0.562655" \
          );
        }
        cell_fall (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0300754, 0.0328843, 0.0405605, 0.0484483, 0.0626609, 0.0895359, 0.142499, 0.248169, 0.476469", \
            "0.0320112, 0.0348242, 0.0424837, 0.0503966, 0.064485, 0.0912252, 0.144306, 0.24998, 0.478117", \
            "0.036156, 0.0389691, 0.0466145, 0.0545473, 0.0686911, 0.0955102, 0.148245, 0.253597, 0.481867", \
            "0.0446469, 0.0474283, 0.0550172, 0.0629308, 0.077138, 0.104042, 0.156852, 0.261848, 0.489476", \
            "0.0626963, 0.06571, 0.0737436, 0.0818551, 0.096103, 0.123044, 0.176076, 0.281678, 0.507693", \
            "0.0782522, 0.0815879, 0.0904824, 0.0990926, 0.113723, 0.140799, 0.193729, 0.299297, 0.527481", \
            "0.0979287, 0.101629, 0.111798, 0.121397, 0.136792, 0.164026, 0.21689, 0.322374, 0.550879", \
            "0.120263, 0.124341, 0.136086, 0.147412, 0.16463, 0.192842, 0.245578, 0.350682, 0.579124", \
            "0.141207, 0.145585, 0.158992, 0.172564, 0.193176, 0.224577, 0.278567, 0.384065, 0.612165", \
            "0.150572, 0.155202, 0.170511, 0.1865, 0.211957, 0.249988, 0.309093, 0.417437, 0.648651" \
          );
        }
        fall_transition (delay_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.00965363, 0.0117277, 0.018482, 0.0270707, 0.044562, 0.0806132, 0.153583, 0.30016, 0.617758", \
            "0.00964885, 0.011703, 0.0185022, 0.0270804, 0.0445687, 0.0806186, 0.153622, 0.300008, 0.617678", \
            "0.00968646, 0.0117268, 0.0184686, 0.0271019, 0.044625, 0.0805923, 0.153634, 0.300019, 0.617755", \
            "0.00971772, 0.0118114, 0.0185669, 0.0271518, 0.0446165, 0.0806225, 0.153643, 0.299893, 0.617795", \
            "0.0126267, 0.014542, 0.0206208, 0.0284966, 0.0452797, 0.0808005, 0.153572, 0.300177, 0.617823", \
            "0.0165536, 0.0183549, 0.0242653, 0.0316023, 0.0475011, 0.08198, 0.154006, 0.300103, 0.617757", \
            "0.0228134, 0.0245826, 0.0305165, 0.0372663, 0.0517878, 0.0845261, 0.155423, 0.300799, 0.617838", \
            "0.0326611, 0.0343678, 0.0404989, 0.0472873, 0.0603609, 0.0902078, 0.158012, 0.302156, 0.618815", \
            "0.048151, 0.0493856, 0.0559699, 0.0633624, 0.0766307, 0.103246, 0.166337, 0.306878, 0.620762", \
            "0.0719897, 0.0739161, 0.0805627, 0.088818, 0.102962, 0.129383, 0.186568, 0.321415, 0.631573" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.0792095, 0.0793533, 0.0819179, 0.0841004, 0.0862069, 0.0896966, 0.0918055, 0.0887306, 0.0885062", \
            "0.0783965, 0.0785926, 0.080945, 0.0831329, 0.0853938, 0.0887858, 0.0889409, 0.0880838, 0.0875823", \
            "0.077458, 0.0775819, 0.0798269, 0.0820398, 0.084207, 0.0870354, 0.0886107, 0.0867637, 0.0871861", \
            "0.0768801, 0.0768189, 0.0785543, 0.080519, 0.0830387, 0.0848229, 0.0865249, 0.0858791, 0.0861432", \
            "0.0809547, 0.0796484, 0.0791584, 0.080071, 0.0816416, 0.0830391, 0.0816272, 0.0659731, 0.0867895", \
            "0.08924, 0.0863963, 0.0837355, 0.0837334, 0.0845252, 0.0858739, 0.0901142, 0.0797137, 0.0886369", \
            "0.106852, 0.102138, 0.0955166, 0.0936124, 0.0930855, 0.0938956, 0.0950762, 0.0955393, 0.12751", \
            "0.142115, 0.135438, 0.123156, 0.118019, 0.115019, 0.113874, 0.114346, 0.114809, 0.133421", \
            "0.211116, 0.202784, 0.183908, 0.172973, 0.165202, 0.160734, 0.158706, 0.158021, 0.180514", \
            "0.345442, 0.335694, 0.310793, 0.29118, 0.273722, 0.262696, 0.256337, 0.252906, 0.252787" \
          );
        }
        fall_power (energy_8x8_4800ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.016, 0.072, 0.144, 0.288, 0.576, 1.152, 2.304, 4.8");
          values ( \
            "0.106391, 0.107318, 0.110987, 0.113739, 0.11613, 0.118036, 0.11807, 0.115922, 0.119819", \
            "0.105768, 0.106686, 0.110302, 0.112993, 0.115622, 0.117292, 0.117142, 0.117656, 0.118887", \
            "0.105083, 0.105966, 0.109261, 0.111882, 0.114392, 0.115616, 0.116328, 0.116416, 0.118504", \
            "0.104725, 0.105227, 0.107737, 0.110037, 0.112613, 0.114608, 0.115586, 0.118149, 0.118486", \
            "0.108405, 0.107684, 0.108268, 0.109768, 0.112057, 0.114643, 0.117113, 0.120451, 0.118028", \
            "0.116136, 0.113814, 0.112424, 0.11297, 0.11453, 0.116795, 0.1189, 0.12294, 0.129843", \
            "0.133496, 0.128983, 0.123837, 0.122856, 0.123171, 0.124621, 0.126755, 0.129465, 0.131027", \
            "0.168873, 0.162201, 0.150842, 0.147037, 0.145195, 0.145067, 0.146365, 0.147726, 0.14877", \
            "0.238283, 0.229568, 0.21069, 0.201061, 0.195102, 0.192009, 0.191219, 0.191681, 0.192728", \
            "0.37217, 0.362161, 0.335862, 0.317327, 0.302638, 0.293506, 0.288401, 0.286505, 0.28618" \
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
      fall_capacitance_range (0.0184799, 0.0197096);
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
