library (rows_short) {
  cell (inv_x1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.04");
          index_2 ("0.001, 0.004");
          values ("0.0121, 0.0214");
        }
      }
    }
  }
}
