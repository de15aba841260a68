library (gusset_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125.0;
  nom_voltage : 1.08;
  operating_conditions (gusset_ss) {
    process : 1;
    temperature : 125.0;
    voltage : 1.08;
  }
  default_operating_conditions : gusset_ss;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.005");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.2");
    index_2 ("0.05, 0.2");
  }
  cell (gus_bit1r1w) {
    area : 26.6112;
    cell_leakage_power : 100;
    leakage_power () { when : "IQ"; value : 100; }
    leakage_power () { when : "!IQ"; value : 100; }
    latch (IQ, IQN) {
      enable : "WWL";
      data_in : "WBL";
    }
    pin (WWL) { direction : input; capacitance : 0.001; }
    pin (RWL) { direction : input; capacitance : 0.001; }
    pin (WBL) { direction : input; capacitance : 0.001;
      timing () {
        related_pin : "WWL";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0423, 0.1423", "0.2423, 0.3423");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0413, 0.1413", "0.2413, 0.3413");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0463, 0.1463", "0.2463, 0.3463");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0453, 0.1453", "0.2453, 0.3453");
        }
      }
    }
    pin (WBL_B) { direction : input; capacitance : 0.001;
      timing () {
        related_pin : "WWL";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0433, 0.1433", "0.2433, 0.3433");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0443, 0.1443", "0.2443, 0.3443");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0473, 0.1473", "0.2473, 0.3473");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0483, 0.1483", "0.2483, 0.3483");
        }
      }
    }
    pin (RBL) { direction : output; function : "IQ"; three_state : "!RWL"; capacitance : 0.001;
      timing () {
        related_pin : "RWL";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0113, 0.1113", "0.2113, 0.3113");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0903, 0.1903", "0.2903, 0.3903");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0123, 0.1123", "0.2123, 0.3123");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0913, 0.1913", "0.2913, 0.3913");
        }
      }
      timing () {
        related_pin : "RWL";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0173, 0.1173", "0.2173, 0.3173");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0903, 0.1903", "0.2903, 0.3903");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0183, 0.1183", "0.2183, 0.3183");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0913, 0.1913", "0.2913, 0.3913");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : rising_edge;
        timing_sense : non_unate;
        when : "RWL";
        sdf_cond : "RWL";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0133, 0.1133", "0.2133, 0.3133");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0903, 0.1903", "0.2903, 0.3903");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0143, 0.1143", "0.2143, 0.3143");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0913, 0.1913", "0.2913, 0.3913");
        }
      }
      timing () {
        related_pin : "WBL";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "RWL&WWL";
        sdf_cond : "RWL&WWL";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0153, 0.1153", "0.2153, 0.3153");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0903, 0.1903", "0.2903, 0.3903");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0163, 0.1163", "0.2163, 0.3163");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0913, 0.1913", "0.2913, 0.3913");
        }
      }
    }
    pin (RBL_B) { direction : output; function : "IQN"; three_state : "!RWL"; capacitance : 0.001;
      timing () {
        related_pin : "RWL";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0213, 0.1213", "0.2213, 0.3213");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0903, 0.1903", "0.2903, 0.3903");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0223, 0.1223", "0.2223, 0.3223");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0913, 0.1913", "0.2913, 0.3913");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : rising_edge;
        timing_sense : non_unate;
        when : "RWL";
        sdf_cond : "RWL";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0233, 0.1233", "0.2233, 0.3233");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0903, 0.1903", "0.2903, 0.3903");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0243, 0.1243", "0.2243, 0.3243");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0913, 0.1913", "0.2913, 0.3913");
        }
      }
      timing () {
        related_pin : "WBL";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "RWL&WWL";
        sdf_cond : "RWL&WWL";
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0253, 0.1253", "0.2253, 0.3253");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0903, 0.1903", "0.2903, 0.3903");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0263, 0.1263", "0.2263, 0.3263");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0913, 0.1913", "0.2913, 0.3913");
        }
      }
    }
  }
}
