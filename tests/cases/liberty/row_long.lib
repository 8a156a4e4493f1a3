library (row_long) {
  cell (inv_x1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.04");
          index_2 ("0.001, 0.004");
          values ("0.0103, 0.0182", "0.0261, 0.0391, 0.0555");
        }
      }
    }
  }
}
