library (garbled) {
  cell (inv_x1) {
    area : 9.6768;
    pin (A) {
      direction : input;
      capacitance 0.003;
    }
  }
}
