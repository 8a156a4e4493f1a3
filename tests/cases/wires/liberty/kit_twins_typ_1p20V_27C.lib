library (kit_twins_typ_1p20V_27C) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 27;
  nom_voltage : 1.2;
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0036;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
