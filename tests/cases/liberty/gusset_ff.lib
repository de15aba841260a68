library (gusset_ff) {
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
  nom_temperature : -40.0;
  nom_voltage : 1.32;
  operating_conditions (gusset_ff) {
    process : 1;
    temperature : -40.0;
    voltage : 1.32;
  }
  default_operating_conditions : gusset_ff;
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
          values ("0.0421, 0.1421", "0.2421, 0.3421");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0411, 0.1411", "0.2411, 0.3411");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0461, 0.1461", "0.2461, 0.3461");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0451, 0.1451", "0.2451, 0.3451");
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
          values ("0.0431, 0.1431", "0.2431, 0.3431");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0441, 0.1441", "0.2441, 0.3441");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0471, 0.1471", "0.2471, 0.3471");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0481, 0.1481", "0.2481, 0.3481");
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
          values ("0.0111, 0.1111", "0.2111, 0.3111");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0901, 0.1901", "0.2901, 0.3901");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0121, 0.1121", "0.2121, 0.3121");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0911, 0.1911", "0.2911, 0.3911");
        }
      }
      timing () {
        related_pin : "RWL";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0171, 0.1171", "0.2171, 0.3171");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0901, 0.1901", "0.2901, 0.3901");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0181, 0.1181", "0.2181, 0.3181");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0911, 0.1911", "0.2911, 0.3911");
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
          values ("0.0131, 0.1131", "0.2131, 0.3131");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0901, 0.1901", "0.2901, 0.3901");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0141, 0.1141", "0.2141, 0.3141");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0911, 0.1911", "0.2911, 0.3911");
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
          values ("0.0151, 0.1151", "0.2151, 0.3151");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0901, 0.1901", "0.2901, 0.3901");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0161, 0.1161", "0.2161, 0.3161");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0911, 0.1911", "0.2911, 0.3911");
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
          values ("0.0211, 0.1211", "0.2211, 0.3211");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0901, 0.1901", "0.2901, 0.3901");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0221, 0.1221", "0.2221, 0.3221");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0911, 0.1911", "0.2911, 0.3911");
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
          values ("0.0231, 0.1231", "0.2231, 0.3231");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0901, 0.1901", "0.2901, 0.3901");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0241, 0.1241", "0.2241, 0.3241");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0911, 0.1911", "0.2911, 0.3911");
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
          values ("0.0251, 0.1251", "0.2251, 0.3251");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0901, 0.1901", "0.2901, 0.3901");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0261, 0.1261", "0.2261, 0.3261");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0911, 0.1911", "0.2911, 0.3911");
        }
      }
    }
  }
}
