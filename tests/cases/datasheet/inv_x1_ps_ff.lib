library (inv_x1_ps_ff) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 27;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (inv_x1) {
    area : 9.6768;
    cell_leakage_power : 0.062;
    leakage_power () {
      value : 0.04;
      when : "!A";
    }
    leakage_power () {
      value : 0.084;
      when : "A";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("20, 80");
          index_2 ("2, 12");
          values ("30, 50", "50, 90");
        }
        rise_transition (delay_2x2) {
          index_1 ("20, 80");
          index_2 ("2, 12");
          values ("20, 60", "40, 80");
        }
        cell_fall (delay_2x2) {
          index_1 ("20, 80");
          index_2 ("2, 12");
          values ("25, 45", "45, 85");
        }
        fall_transition (delay_2x2) {
          index_1 ("20, 80");
          index_2 ("2, 12");
          values ("15, 45", "35, 65");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("20, 80");
          index_2 ("2, 12");
          values ("4, 4.5", "4.2, 4.7");
        }
        fall_power (energy_2x2) {
          index_1 ("20, 80");
          index_2 ("2, 12");
          values ("-0.5, -0.4", "-0.6, -0.3");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 3.6;
    }
  }
}
