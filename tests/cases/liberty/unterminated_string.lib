library (unterminated) {
  time_unit : "1ns;
  cell (gus_bit1r1w) {
    area : 26.6112;
  }
}
