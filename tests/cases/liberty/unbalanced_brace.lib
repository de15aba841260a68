library (unbalanced) {
  time_unit : "1ns";
  cell (gus_bit1r1w) {
    pin (RWL) { direction : input; capacitance : 0.001;
    pin (RBL) { direction : output; }
  }
}
