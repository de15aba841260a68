library (non_number) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.005");
  }
  cell (gus_bit1r1w) {
    pin (RBL) { direction : output;
      timing () {
        related_pin : "RWL";
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.05, 0.06", "0.07, fast");
        }
      }
    }
  }
}
