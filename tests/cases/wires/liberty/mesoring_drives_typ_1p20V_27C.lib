library (mesoring_drives_typ_1p20V_27C) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 27;
  nom_voltage : 1.2;
  cell (inv_x2) {
    area : 11.6;
    pin (A) {
      direction : input;
      capacitance : 0.0055;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
