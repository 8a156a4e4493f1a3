/* kit_twins_typ_1p20V_27C: written by mesoring characterise (mesoring/characterise/writer.py) from ngspice runs
   on the netlists that signoff extract writes; regenerate it, do not edit it. */
library (kit_twins_typ_1p20V_27C) {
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
  cell (sg13g2_inv_1) {
    area : 5.4432;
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
            "0.0115775, 0.0130967, 0.0230929, 0.0355319, 0.0604668, 0.110113, 0.209355, 0.40763, 0.837469", \
            "0.0133666, 0.0148866, 0.0250379, 0.0376053, 0.062465, 0.111992, 0.211258, 0.409708, 0.839423", \
            "0.017688, 0.0191763, 0.0293143, 0.0420071, 0.0670134, 0.116596, 0.215381, 0.413402, 0.843684", \
            "0.0249722, 0.0271425, 0.0383344, 0.0510079, 0.0761097, 0.125897, 0.224973, 0.422665, 0.85217", \
            "0.0360291, 0.0396831, 0.0584773, 0.0749794, 0.100472, 0.150337, 0.24968, 0.44786, 0.875945", \
            "0.0451544, 0.0501833, 0.0765399, 0.0999237, 0.133282, 0.183982, 0.283352, 0.481728, 0.910695", \
            "0.0566265, 0.0635402, 0.100508, 0.134253, 0.182871, 0.250097, 0.35114, 0.549599, 0.979084", \
            "0.0698585, 0.0792938, 0.13053, 0.178458, 0.249375, 0.348843, 0.483933, 0.685746, 1.11533", \
            "0.0830972, 0.095836, 0.165871, 0.232596, 0.33352, 0.479301, 0.680581, 0.95138, 1.38767", \
            "0.0922968, 0.109217, 0.203646, 0.295142, 0.435613, 0.643284, 0.93894, 1.34402, 1.92336" \
          );
        }
        rise_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00949126, 0.0114972, 0.0254831, 0.0434913, 0.0795154, 0.151538, 0.295675, 0.583571, 1.20779", \
            "0.00949939, 0.0114633, 0.0254604, 0.0434919, 0.0795168, 0.151556, 0.295599, 0.583891, 1.20802", \
            "0.010179, 0.0118686, 0.0254884, 0.0434915, 0.0795002, 0.151534, 0.295621, 0.583889, 1.20829", \
            "0.0155986, 0.016776, 0.0271394, 0.0436087, 0.0795213, 0.15158, 0.295618, 0.583895, 1.20819", \
            "0.0268908, 0.0291142, 0.0406363, 0.0524913, 0.0822528, 0.151581, 0.295691, 0.583776, 1.20828", \
            "0.0385766, 0.0417253, 0.0578813, 0.0722451, 0.0962659, 0.15613, 0.295606, 0.583801, 1.20831", \
            "0.0569128, 0.0614128, 0.085075, 0.105859, 0.135572, 0.184048, 0.303873, 0.583922, 1.20829", \
            "0.0862297, 0.0926616, 0.126809, 0.157626, 0.201581, 0.262508, 0.359481, 0.599681, 1.20845", \
            "0.1348, 0.143622, 0.191884, 0.23664, 0.302032, 0.392964, 0.516089, 0.710676, 1.23475", \
            "0.219434, 0.231122, 0.297291, 0.360494, 0.455116, 0.590726, 0.775342, 1.02326, 1.44792" \
          );
        }
        cell_fall (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0100686, 0.0112555, 0.0191461, 0.0290119, 0.0488549, 0.0883874, 0.167398, 0.325398, 0.667707", \
            "0.0120211, 0.0132392, 0.0212728, 0.0312433, 0.0509731, 0.0903611, 0.169427, 0.32739, 0.669727", \
            "0.0165475, 0.0177525, 0.0258586, 0.0359518, 0.0558105, 0.0952245, 0.173763, 0.33122, 0.674018", \
            "0.0238019, 0.0257086, 0.0353695, 0.0454855, 0.0654463, 0.105035, 0.183819, 0.340949, 0.682893", \
            "0.035644, 0.0389011, 0.0555126, 0.0699623, 0.0910937, 0.130763, 0.209788, 0.367385, 0.70791", \
            "0.0461132, 0.0506664, 0.0742737, 0.0949895, 0.124269, 0.1661, 0.245129, 0.402973, 0.744244", \
            "0.0603107, 0.0667134, 0.100507, 0.130819, 0.173995, 0.233057, 0.316331, 0.474113, 0.81575", \
            "0.0789578, 0.0878526, 0.135677, 0.179642, 0.2436, 0.332076, 0.450853, 0.617016, 0.958551", \
            "0.102814, 0.115039, 0.181602, 0.244091, 0.337089, 0.468782, 0.648026, 0.886189, 1.24427", \
            "0.13297, 0.14949, 0.240522, 0.327783, 0.459755, 0.65138, 0.918988, 1.27982, 1.78935" \
          );
        }
        fall_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00709744, 0.00856437, 0.0189588, 0.0323194, 0.0591026, 0.112596, 0.219706, 0.433782, 0.89796", \
            "0.00704731, 0.00854348, 0.0189636, 0.0323005, 0.0590996, 0.11262, 0.219747, 0.433948, 0.897925", \
            "0.0079315, 0.00910003, 0.0189672, 0.0323335, 0.0591094, 0.112625, 0.219742, 0.433944, 0.897697", \
            "0.0128585, 0.0138886, 0.0209762, 0.0326857, 0.0590746, 0.1126, 0.219735, 0.43392, 0.897884", \
            "0.0233525, 0.0251018, 0.0341073, 0.0424656, 0.0629075, 0.11271, 0.219751, 0.433924, 0.897807", \
            "0.0345814, 0.0371782, 0.0500392, 0.0612439, 0.0781088, 0.119192, 0.21977, 0.43396, 0.897925", \
            "0.0526759, 0.0565418, 0.0759735, 0.0924938, 0.115692, 0.149682, 0.231943, 0.433979, 0.898051", \
            "0.0820073, 0.0876723, 0.116859, 0.14211, 0.177311, 0.224815, 0.292952, 0.457716, 0.89795", \
            "0.130828, 0.138997, 0.18182, 0.219903, 0.273964, 0.346554, 0.442941, 0.579266, 0.939503", \
            "0.215772, 0.226834, 0.28783, 0.344009, 0.425313, 0.537128, 0.685356, 0.879049, 1.17467" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00399753, 0.00403298, 0.00412654, 0.00414713, 0.0041657, 0.00417751, 0.00417238, 0.00419824, 0.00421809", \
            "0.00384164, 0.00388257, 0.00402279, 0.00406205, 0.00413906, 0.00416143, 0.00417031, 0.00417544, 0.00416889", \
            "0.00372928, 0.00376459, 0.00391023, 0.00399365, 0.00405373, 0.00403267, 0.00416226, 0.00416704, 0.00417129", \
            "0.00369061, 0.00370498, 0.00380384, 0.00389128, 0.00398269, 0.00402871, 0.00400758, 0.00415864, 0.00417848", \
            "0.00377602, 0.00377208, 0.00378125, 0.00381459, 0.00388332, 0.00396438, 0.00400961, 0.00392943, 0.00343567", \
            "0.00399199, 0.00397144, 0.00390112, 0.0038783, 0.00388367, 0.0039298, 0.00398511, 0.00398822, 0.00370446", \
            "0.00452798, 0.00448247, 0.00429201, 0.00417611, 0.00407456, 0.00401018, 0.00400249, 0.00400619, 0.00390723", \
            "0.00575377, 0.00567156, 0.00529372, 0.00502698, 0.00473643, 0.00446877, 0.00425924, 0.00414054, 0.00402838", \
            "0.0084033, 0.0082748, 0.0076303, 0.00711944, 0.00650861, 0.0058609, 0.00525753, 0.00475484, 0.00438948", \
            "0.0139402, 0.0137584, 0.0127811, 0.0119225, 0.010791, 0.0094799, 0.00811369, 0.00683423, 0.00569847" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-0.00030299, -0.000274486, -0.000198259, -0.000180398, -0.000154205, -0.000146075, -0.000135965, -0.000150599, -0.000162963", \
            "-0.00045285, -0.000407334, -0.000278682, -0.000224252, -0.000192638, -0.000170893, -0.000146569, -0.00014128, -0.000135029", \
            "-0.000583751, -0.000546396, -0.000384601, -0.000301085, -0.000237824, -0.000189839, -0.000176799, -0.000154674, -0.000142442", \
            "-0.000651337, -0.000629693, -0.000500495, -0.000403381, -0.000313523, -0.000240898, -0.000204473, -0.00017763, -0.000169842", \
            "-0.000592956, -0.000593072, -0.000560521, -0.000503186, -0.000414429, -0.000322367, -0.000251038, -0.00020326, -0.00018601", \
            "-0.000391354, -0.000409847, -0.000465101, -0.000470357, -0.000436543, -0.000366122, -0.000289425, -0.000230911, -0.000191739", \
            "0.000130803, 8.54287e-05, -9.90703e-05, -0.000204278, -0.000285325, -0.000312585, -0.000286982, -0.000242178, -0.000203456", \
            "0.00134433, 0.00126069, 0.000876921, 0.000610917, 0.000331058, 8.86401e-05, -6.98166e-05, -0.000139429, -0.000158222", \
            "0.00398364, 0.00385214, 0.0031903, 0.00266616, 0.00204599, 0.00140737, 0.000837329, 0.000412427, 0.000138208", \
            "0.0095133, 0.009327, 0.00832106, 0.00743501, 0.00626889, 0.00492553, 0.00356461, 0.00233502, 0.00132721" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00309418;
      rise_capacitance : 0.00309389;
      fall_capacitance : 0.00309446;
      max_transition : 2.5074;
      rise_capacitance_range (0.00305642, 0.00311669);
      fall_capacitance_range (0.00305942, 0.00312521);
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 77.9375;
    leakage_power () {
      value : 41.9397;
      when : "!A&!B";
    }
    leakage_power () {
      value : 63.7052;
      when : "!A&B";
    }
    leakage_power () {
      value : 37.2801;
      when : "A&!B";
    }
    leakage_power () {
      value : 168.825;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0144249, 0.0159059, 0.0258589, 0.0383449, 0.0632471, 0.112902, 0.212137, 0.410543, 0.840283", \
            "0.0162035, 0.0177364, 0.0278894, 0.0404698, 0.0653495, 0.114913, 0.214134, 0.412592, 0.84247", \
            "0.0203874, 0.0218939, 0.0321649, 0.0448938, 0.0699114, 0.119505, 0.218317, 0.416342, 0.846591", \
            "0.0285867, 0.0304944, 0.0410614, 0.0538368, 0.0790058, 0.128821, 0.227911, 0.425588, 0.855074", \
            "0.0416041, 0.0448085, 0.0620968, 0.0778867, 0.103267, 0.153235, 0.252617, 0.450789, 0.878922", \
            "0.0524252, 0.0568919, 0.0812541, 0.103659, 0.136189, 0.186758, 0.286258, 0.484629, 0.913647", \
            "0.0658733, 0.0720974, 0.106655, 0.139104, 0.18662, 0.252968, 0.353913, 0.552458, 0.982001", \
            "0.0808972, 0.0895175, 0.13795, 0.184445, 0.254055, 0.352454, 0.486722, 0.688478, 1.11819", \
            "0.0944295, 0.106274, 0.173332, 0.238738, 0.338491, 0.483241, 0.683794, 0.953996, 1.39028", \
            "0.0994031, 0.11541, 0.207218, 0.297842, 0.438024, 0.64567, 0.941329, 1.34638, 1.92557" \
          );
        }
        rise_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0123032, 0.0143066, 0.0283301, 0.0463352, 0.0823725, 0.154422, 0.298508, 0.5867, 1.21063", \
            "0.0123456, 0.0143405, 0.0283113, 0.0463377, 0.0823713, 0.154422, 0.298523, 0.586721, 1.2112", \
            "0.0124476, 0.0143508, 0.0283391, 0.0463414, 0.0823675, 0.154426, 0.298533, 0.586733, 1.21119", \
            "0.016934, 0.0181985, 0.029337, 0.0463579, 0.0823791, 0.154414, 0.298545, 0.586715, 1.21115", \
            "0.0297736, 0.0316772, 0.0420664, 0.0542258, 0.0845367, 0.154428, 0.298526, 0.586722, 1.21119", \
            "0.0430536, 0.0457148, 0.0602564, 0.0738514, 0.097959, 0.158403, 0.298543, 0.586735, 1.21123", \
            "0.063955, 0.0678723, 0.0891466, 0.108624, 0.137346, 0.185695, 0.30631, 0.586788, 1.2112", \
            "0.0971644, 0.102756, 0.133825, 0.162811, 0.20503, 0.26454, 0.361331, 0.601985, 1.21131", \
            "0.151018, 0.159081, 0.20371, 0.246144, 0.309, 0.397387, 0.518642, 0.712623, 1.23709", \
            "0.242527, 0.253467, 0.316249, 0.377255, 0.468986, 0.600704, 0.781741, 1.02683, 1.45032" \
          );
        }
        cell_fall (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0215894, 0.0237427, 0.0383401, 0.0566856, 0.0934154, 0.16665, 0.313021, 0.605731, 1.2399", \
            "0.0227105, 0.0249427, 0.0398089, 0.0583392, 0.0950158, 0.168136, 0.314615, 0.60729, 1.24146", \
            "0.0261217, 0.0283553, 0.0434192, 0.0621515, 0.0990467, 0.17231, 0.318411, 0.610907, 1.24525", \
            "0.0342065, 0.0363556, 0.0512805, 0.0701071, 0.107199, 0.180699, 0.327056, 0.619125, 1.25316", \
            "0.0493755, 0.0529687, 0.0728797, 0.0922034, 0.129232, 0.202888, 0.349544, 0.642116, 1.27478", \
            "0.0630986, 0.0679602, 0.0950362, 0.120777, 0.160181, 0.233618, 0.3803, 0.673091, 1.30659", \
            "0.0822956, 0.0889189, 0.126329, 0.16232, 0.216511, 0.296328, 0.442528, 0.735244, 1.36911", \
            "0.108929, 0.117918, 0.16919, 0.219408, 0.296165, 0.407982, 0.56887, 0.860523, 1.49404", \
            "0.145806, 0.158002, 0.227694, 0.296727, 0.403949, 0.563128, 0.790594, 1.11369, 1.74492", \
            "0.197606, 0.213835, 0.308066, 0.402138, 0.549625, 0.772137, 1.09681, 1.55574, 2.25161" \
          );
        }
        fall_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0170639, 0.0197607, 0.0387442, 0.0631542, 0.111925, 0.209492, 0.404607, 0.794802, 1.64029", \
            "0.0170696, 0.0197579, 0.0387657, 0.0631388, 0.111921, 0.209467, 0.404595, 0.794831, 1.6402", \
            "0.0170544, 0.0197861, 0.0387689, 0.0631589, 0.111936, 0.209466, 0.404588, 0.794845, 1.64033", \
            "0.0195285, 0.0216774, 0.0387627, 0.0631603, 0.11192, 0.209495, 0.404617, 0.794844, 1.64032", \
            "0.0319195, 0.0342279, 0.047618, 0.0670076, 0.112153, 0.209512, 0.40462, 0.79482, 1.64033", \
            "0.0449434, 0.0480273, 0.0652908, 0.082376, 0.120027, 0.209939, 0.404613, 0.794852, 1.64025", \
            "0.0655429, 0.0699099, 0.0939447, 0.116699, 0.15217, 0.22623, 0.405453, 0.794783, 1.64031", \
            "0.0983203, 0.104387, 0.138345, 0.170763, 0.219329, 0.291947, 0.438635, 0.796571, 1.64032", \
            "0.151799, 0.160283, 0.207747, 0.253592, 0.323265, 0.424218, 0.571412, 0.863517, 1.64266", \
            "0.242887, 0.254414, 0.32001, 0.38413, 0.482636, 0.627519, 0.833622, 1.13012, 1.76778" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0166603, 0.0181189, 0.0280977, 0.0406058, 0.0656404, 0.115407, 0.214724, 0.413209, 0.84312", \
            "0.0185778, 0.0200634, 0.0301196, 0.042706, 0.0676028, 0.117206, 0.216553, 0.415012, 0.844952", \
            "0.0228435, 0.0243494, 0.0345162, 0.0472017, 0.0722199, 0.121825, 0.220677, 0.418666, 0.848972", \
            "0.0317401, 0.0333861, 0.0435664, 0.0563088, 0.0814282, 0.131198, 0.230295, 0.427944, 0.857481", \
            "0.0477847, 0.0505242, 0.0659454, 0.0806934, 0.105885, 0.155787, 0.255117, 0.453229, 0.881344", \
            "0.0616681, 0.0655076, 0.0872304, 0.108088, 0.139235, 0.189464, 0.28887, 0.487168, 0.916125", \
            "0.0795809, 0.0849327, 0.115928, 0.14615, 0.19155, 0.256206, 0.356713, 0.555089, 0.984543", \
            "0.101021, 0.108471, 0.152023, 0.195469, 0.261998, 0.357752, 0.490113, 0.691323, 1.12087", \
            "0.124109, 0.134371, 0.194731, 0.255771, 0.351159, 0.491964, 0.689446, 0.957516, 1.39312", \
            "0.144445, 0.158307, 0.240872, 0.325271, 0.458748, 0.6602, 0.950881, 1.35234, 1.92908" \
          );
        }
        rise_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0151712, 0.0171875, 0.0312721, 0.0493392, 0.0854397, 0.15753, 0.301714, 0.590081, 1.21452", \
            "0.0152043, 0.017215, 0.0312799, 0.0493397, 0.0854381, 0.157538, 0.301758, 0.590003, 1.21461", \
            "0.0152064, 0.0172243, 0.0312571, 0.0493446, 0.0854036, 0.157537, 0.301744, 0.590025, 1.21465", \
            "0.0183354, 0.0198899, 0.0319948, 0.0493624, 0.0854367, 0.157562, 0.301764, 0.589986, 1.21461", \
            "0.031154, 0.0329559, 0.0432252, 0.0563374, 0.0873398, 0.157565, 0.301709, 0.590086, 1.21466", \
            "0.0448916, 0.0474716, 0.0615673, 0.0750574, 0.1001, 0.161314, 0.301785, 0.590096, 1.2147", \
            "0.066462, 0.0702437, 0.0909312, 0.110084, 0.138696, 0.187832, 0.309318, 0.590092, 1.21467", \
            "0.0995424, 0.105121, 0.135988, 0.164777, 0.206598, 0.265833, 0.363499, 0.605059, 1.21473", \
            "0.151095, 0.159191, 0.204705, 0.24756, 0.310667, 0.398836, 0.520101, 0.714801, 1.24016", \
            "0.23491, 0.246671, 0.312127, 0.374685, 0.468173, 0.601297, 0.782962, 1.02819, 1.45276" \
          );
        }
        cell_fall (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0238413, 0.0259206, 0.040339, 0.0586121, 0.0953235, 0.16855, 0.314908, 0.607616, 1.24175", \
            "0.0257602, 0.0279049, 0.0424755, 0.0608984, 0.0975013, 0.1706, 0.317075, 0.609742, 1.24393", \
            "0.0299242, 0.0320888, 0.0468367, 0.0654045, 0.102159, 0.175336, 0.321172, 0.61351, 1.24813", \
            "0.0378419, 0.039992, 0.0547802, 0.073453, 0.110384, 0.183807, 0.330251, 0.621913, 1.2572", \
            "0.05383, 0.0568279, 0.0746804, 0.0938448, 0.130917, 0.204523, 0.351132, 0.643803, 1.2767", \
            "0.0685634, 0.0726604, 0.0960645, 0.119685, 0.158915, 0.232686, 0.379485, 0.672372, 1.30612", \
            "0.0880874, 0.0940566, 0.127387, 0.15948, 0.20954, 0.289264, 0.43635, 0.72951, 1.36379", \
            "0.114025, 0.122534, 0.170384, 0.216266, 0.285729, 0.389418, 0.550308, 0.843957, 1.47859", \
            "0.151917, 0.16356, 0.229914, 0.294657, 0.393422, 0.538199, 0.749291, 1.07235, 1.70785", \
            "0.205977, 0.221969, 0.313351, 0.403488, 0.542434, 0.748021, 1.04357, 1.46931, 2.16568" \
          );
        }
        fall_transition (delay_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.0170432, 0.0197809, 0.0387473, 0.0631455, 0.111939, 0.2095, 0.404614, 0.794851, 1.64001", \
            "0.0170678, 0.0197777, 0.0387633, 0.0631434, 0.111944, 0.209496, 0.404555, 0.794757, 1.64024", \
            "0.0170418, 0.0197873, 0.0387452, 0.0631553, 0.111919, 0.209503, 0.404567, 0.794829, 1.6403", \
            "0.0178006, 0.0202995, 0.0387708, 0.0631629, 0.111942, 0.209499, 0.404589, 0.794829, 1.64035", \
            "0.0255552, 0.0280034, 0.0436675, 0.0653519, 0.112011, 0.209506, 0.404625, 0.794798, 1.64034", \
            "0.0361861, 0.0389782, 0.0560491, 0.0756035, 0.11735, 0.209893, 0.404602, 0.794849, 1.64024", \
            "0.0560645, 0.0594916, 0.0797047, 0.101432, 0.14029, 0.221603, 0.405678, 0.794859, 1.64035", \
            "0.089837, 0.0943866, 0.120766, 0.147672, 0.192287, 0.270033, 0.430243, 0.797117, 1.64022", \
            "0.141711, 0.14814, 0.18584, 0.223249, 0.281543, 0.373465, 0.529079, 0.84754, 1.64357", \
            "0.223696, 0.232872, 0.287019, 0.340934, 0.423737, 0.547179, 0.734953, 1.04714, 1.7393" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00503395, 0.00506225, 0.00514234, 0.00517237, 0.00517904, 0.00518805, 0.0051826, 0.00520831, 0.00522662", \
            "0.00488441, 0.00492499, 0.00506348, 0.00510276, 0.00518215, 0.00520941, 0.00520969, 0.00521671, 0.00521102", \
            "0.00473202, 0.0047764, 0.00494991, 0.00504072, 0.00510331, 0.00508305, 0.00521364, 0.00522631, 0.00522422", \
            "0.00462594, 0.0046535, 0.00480747, 0.00492288, 0.00503046, 0.00508148, 0.00506207, 0.0052155, 0.00523141", \
            "0.00464408, 0.00464932, 0.00470571, 0.00478306, 0.00489677, 0.00500635, 0.00506242, 0.00498509, 0.0044958", \
            "0.0048126, 0.00480111, 0.00477257, 0.00478652, 0.00484515, 0.00494237, 0.00502724, 0.00504027, 0.00475977", \
            "0.00527961, 0.00524556, 0.0051, 0.00501604, 0.00496043, 0.00495888, 0.00500896, 0.00504503, 0.00495773", \
            "0.00639111, 0.00632518, 0.0060073, 0.00577532, 0.00552639, 0.00531664, 0.005183, 0.00513254, 0.00505965", \
            "0.00884169, 0.00873518, 0.00817614, 0.00771399, 0.00715114, 0.00655908, 0.00603339, 0.00563038, 0.00535589", \
            "0.0140153, 0.0138617, 0.0130047, 0.012221, 0.011163, 0.00991863, 0.00863238, 0.00746845, 0.00648356" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "-2.05248e-05, -2.69948e-07, 6.36279e-05, 8.10771e-05, 0.00010788, 0.000116688, 0.000127208, 0.00011282, 0.000100985", \
            "-0.000167391, -0.000130947, -1.8353e-05, 3.52801e-05, 6.69165e-05, 9.01267e-05, 0.000115723, 0.000121856, 0.000128605", \
            "-0.000320748, -0.000286949, -0.000131999, -4.81725e-05, 1.75278e-05, 6.94497e-05, 8.32008e-05, 0.00010714, 0.000120771", \
            "-0.000429562, -0.000403797, -0.000265527, -0.000163399, -6.71886e-05, 1.20608e-05, 5.27686e-05, 8.19497e-05, 9.14194e-05", \
            "-0.000421112, -0.00041555, -0.000362083, -0.000291186, -0.000188974, -8.40789e-05, -2.63934e-06, 5.17871e-05, 7.19461e-05", \
            "-0.000265231, -0.00027496, -0.000299329, -0.000287411, -0.000234739, -0.000145998, -5.33521e-05, 1.67267e-05, 6.32903e-05", \
            "0.000176761, 0.000145477, 1.19497e-05, -6.6776e-05, -0.000122588, -0.000124732, -7.54314e-05, -1.08956e-05, 4.22843e-05", \
            "0.00124777, 0.00118324, 0.000879078, 0.00066018, 0.000423135, 0.000217682, 9.37915e-05, 5.60014e-05, 6.44285e-05", \
            "0.00364899, 0.00353887, 0.00297422, 0.0025231, 0.00198389, 0.00141559, 0.000903061, 0.000529653, 0.000304505", \
            "0.0087742, 0.0086091, 0.00770422, 0.00690114, 0.00585129, 0.0046488, 0.00340896, 0.00227631, 0.00135749" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "0.00610848, 0.00611481, 0.00614386, 0.00614759, 0.00616954, 0.00619406, 0.00620471, 0.0062501, 0.00629502", \
            "0.00600272, 0.00601509, 0.00606433, 0.00607285, 0.00613362, 0.00615406, 0.00617909, 0.00619728, 0.00621343", \
            "0.00588879, 0.0059104, 0.00598985, 0.00603456, 0.00606798, 0.00603625, 0.00616898, 0.00617927, 0.0062074", \
            "0.00579516, 0.00581176, 0.00589937, 0.00596443, 0.00602781, 0.00605352, 0.00602642, 0.00617922, 0.00621937", \
            "0.00580117, 0.0058057, 0.00584222, 0.00589003, 0.00595899, 0.00602589, 0.00605624, 0.0059703, 0.0054813", \
            "0.00595143, 0.00594388, 0.00592141, 0.00592452, 0.00595475, 0.00600892, 0.0060556, 0.00604814, 0.00576203", \
            "0.00638821, 0.00636411, 0.00624917, 0.00617291, 0.00611022, 0.0060806, 0.00608906, 0.00608862, 0.00598383", \
            "0.00743948, 0.00739372, 0.00714774, 0.00694347, 0.00670562, 0.00648797, 0.00632406, 0.00623082, 0.00612268", \
            "0.00974794, 0.00967718, 0.00926894, 0.00888556, 0.00836655, 0.00778061, 0.00723748, 0.0067974, 0.00647481", \
            "0.0145855, 0.014488, 0.0138993, 0.0133024, 0.012407, 0.0112295, 0.00992806, 0.00872162, 0.00768082" \
          );
        }
        fall_power (energy_8x8_300ff) {
          index_1 ("0.003, 0.008, 0.0186, 0.04, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0005, 0.001, 0.0045, 0.009, 0.018, 0.036, 0.072, 0.144, 0.3");
          values ( \
            "4.46069e-05, 5.29788e-05, 8.93275e-05, 9.76607e-05, 0.000117688, 0.000121988, 0.000130497, 0.000127906, 0.000154405", \
            "-4.32511e-05, -2.3412e-05, 3.58763e-05, 6.82759e-05, 8.4966e-05, 0.00010068, 0.000121669, 0.000126029, 0.000127788", \
            "-0.000160484, -0.000138942, -4.11129e-05, 1.12869e-05, 5.37483e-05, 8.78729e-05, 9.4028e-05, 0.000114214, 0.000124975", \
            "-0.000258173, -0.000237164, -0.00013601, -6.71119e-05, -4.32635e-06, 4.97699e-05, 7.19708e-05, 9.29845e-05, 9.78379e-05", \
            "-0.000331478, -0.000318982, -0.000248365, -0.00018281, -0.000101757, -2.40606e-05, 3.40272e-05, 7.34381e-05, 7.61205e-05", \
            "-0.000316747, -0.000311653, -0.000275158, -0.00023325, -0.000167049, -8.60507e-05, -1.12958e-05, 4.21766e-05, 7.82781e-05", \
            "-0.0001162, -0.00012707, -0.000161653, -0.000169301, -0.000156352, -0.000113741, -4.99004e-05, 1.09496e-05, 5.50164e-05", \
            "0.000666558, 0.00061848, 0.000408145, 0.000277131, 0.0001552, 6.6888e-05, 2.96051e-05, 3.66333e-05, 6.2016e-05", \
            "0.00276933, 0.00266988, 0.0021649, 0.00177606, 0.00134318, 0.00093121, 0.000592521, 0.000360732, 0.000226475", \
            "0.00740517, 0.00725069, 0.00640312, 0.00565387, 0.00468622, 0.00361966, 0.00259375, 0.00171716, 0.00103472" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0033079;
      rise_capacitance : 0.0033078;
      fall_capacitance : 0.00330801;
      max_transition : 2.5074;
      rise_capacitance_range (0.00326686, 0.00333264);
      fall_capacitance_range (0.00327268, 0.00334396);
    }
    pin (B) {
      direction : input;
      capacitance : 0.00312502;
      rise_capacitance : 0.00315477;
      fall_capacitance : 0.00309527;
      max_transition : 2.5074;
      rise_capacitance_range (0.00307907, 0.00327187);
      fall_capacitance_range (0.00307947, 0.00315521);
    }
  }
}
