/* One cell and one arc, with the syntax our own writer does not use:
   comments, a table that takes its indices from the template, and continued lines. */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2");
    index_2 ("0.001, 0.005");
  }
  cell (gus_bit1r1w) {
    area : 26.6112; /* um2 */
    pin (RWL) { direction : input; capacitance : 0.001; }
    pin (RBL) { direction : output; function : "IQ"; three_state : "!RWL";
      timing () {
        related_pin : "RWL";
        timing_type : three_state_enable;
        cell_rise (delay_3x2) {
          values ("0.011, 0.012", \
                  "0.021, 0.022", \
                  "0.031, 0.032");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.04, 0.08, 0.16");
          index_2 ("0.002, 0.004");
          values ("-0.5, 1e-3", "2.5E-2, 0.07", "0.08, 0.09");
        }
      }
    }
  }
}
