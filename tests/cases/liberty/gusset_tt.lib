library (gusset_tt) {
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
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  operating_conditions (gusset_tt) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : gusset_tt;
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
          values ("0.0422, 0.1422", "0.2422, 0.3422");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0412, 0.1412", "0.2412, 0.3412");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0462, 0.1462", "0.2462, 0.3462");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0452, 0.1452", "0.2452, 0.3452");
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
          values ("0.0432, 0.1432", "0.2432, 0.3432");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0442, 0.1442", "0.2442, 0.3442");
        }
      }
      timing () {
        related_pin : "WWL";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0472, 0.1472", "0.2472, 0.3472");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ("0.0482, 0.1482", "0.2482, 0.3482");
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
          values ("0.0112, 0.1112", "0.2112, 0.3112");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0902, 0.1902", "0.2902, 0.3902");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0122, 0.1122", "0.2122, 0.3122");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0912, 0.1912", "0.2912, 0.3912");
        }
      }
      timing () {
        related_pin : "RWL";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0172, 0.1172", "0.2172, 0.3172");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0902, 0.1902", "0.2902, 0.3902");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0182, 0.1182", "0.2182, 0.3182");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0912, 0.1912", "0.2912, 0.3912");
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
          values ("0.0132, 0.1132", "0.2132, 0.3132");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0902, 0.1902", "0.2902, 0.3902");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0142, 0.1142", "0.2142, 0.3142");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0912, 0.1912", "0.2912, 0.3912");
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
          values ("0.0152, 0.1152", "0.2152, 0.3152");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0902, 0.1902", "0.2902, 0.3902");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0162, 0.1162", "0.2162, 0.3162");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0912, 0.1912", "0.2912, 0.3912");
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
          values ("0.0212, 0.1212", "0.2212, 0.3212");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0902, 0.1902", "0.2902, 0.3902");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0222, 0.1222", "0.2222, 0.3222");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0912, 0.1912", "0.2912, 0.3912");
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
          values ("0.0232, 0.1232", "0.2232, 0.3232");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0902, 0.1902", "0.2902, 0.3902");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0242, 0.1242", "0.2242, 0.3242");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0912, 0.1912", "0.2912, 0.3912");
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
          values ("0.0252, 0.1252", "0.2252, 0.3252");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0902, 0.1902", "0.2902, 0.3902");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0262, 0.1262", "0.2262, 0.3262");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.005");
          values ("0.0912, 0.1912", "0.2912, 0.3912");
        }
      }
    }
  }
}
