library (inv_x1_ns_pf) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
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
    cell_leakage_power : 62;
    leakage_power () {
      value : 40;
      when : "!A";
    }
    leakage_power () {
      value : 84;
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
          index_1 ("0.02, 0.08");
          index_2 ("0.002, 0.012");
          values ("0.03, 0.05", "0.05, 0.09");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.002, 0.012");
          values ("0.02, 0.06", "0.04, 0.08");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.002, 0.012");
          values ("0.025, 0.045", "0.045, 0.085");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.002, 0.012");
          values ("0.015, 0.045", "0.035, 0.065");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.002, 0.012");
          values ("0.004, 0.0045", "0.0042, 0.0047");
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.002, 0.012");
          values ("-0.0005, -0.0004", "-0.0006, -0.0003");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0036;
    }
  }
}
