/* Test case for glowswing.verilog: a flip-flop and a latch with small tables whose entries name their place */
library (verilog_seq_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.004, 0.016, 0.032");
    index_2 ("0.005, 0.010, 0.020");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.004, 0.016, 0.032");
    index_2 ("0.004, 0.016, 0.032");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.004, 0.032");
    index_2 ("0.004, 0.032");
  }
  cell (cml_dff_1) {
    area : 520;
    cell_leakage_power : 13500;
    leakage_power () {
      value : 13500;
      when : "D&!D_N&CK&!CK_N";
    }
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : VCC;
    }
    pg_pin (VEE) {
      pg_type : primary_ground;
      voltage_name : VEE;
    }
    pg_pin (VB) {
      pg_type : internal_power;
      voltage_name : VB;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0090;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.004, 0.016, 0.032");
          values ("0.0021, 0.0022, 0.0023", \
                  "0.0024, 0.0031, 0.0025", \
                  "0.0026, 0.0027, 0.0028");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.004, 0.016, 0.032");
          values ("0.0011, 0.0012, 0.0013", \
                  "0.0014, 0.0015, 0.0016", \
                  "0.0017, 0.0018, 0.0019");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.004, 0.016, 0.032");
          values ("0.0041, 0.0042, 0.0043", \
                  "0.0044, 0.0045, 0.0046", \
                  "0.0047, 0.0048, 0.0049");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.004, 0.016, 0.032");
          values ("0.0051, 0.0052, 0.0053", \
                  "0.0054, 0.0055, 0.0056", \
                  "0.0057, 0.0058, 0.0059");
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.0091;
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0120;
      max_transition : 0.032;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 0.0121;
      max_transition : 0.032;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.020;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0081, 0.0082, 0.0083", \
                  "0.0091, 0.0092, 0.0093", \
                  "0.0101, 0.0102, 0.0103");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.004, 0.015, 0.006", \
                  "0.010, 0.017, 0.024", \
                  "0.020, 0.022, 0.030");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0111, 0.0112, 0.0113", \
                  "0.0121, 0.0122, 0.0123", \
                  "0.0131, 0.0132, 0.0133");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.004, 0.005, 0.006", \
                  "0.010, 0.012, 0.024", \
                  "0.020, 0.022, 0.030");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.020;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0084, 0.0085, 0.0086", \
                  "0.0094, 0.0095, 0.0096", \
                  "0.0104, 0.0105, 0.0106");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.004, 0.015, 0.006", \
                  "0.010, 0.017, 0.024", \
                  "0.020, 0.022, 0.030");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0114, 0.0115, 0.0116", \
                  "0.0124, 0.0125, 0.0126", \
                  "0.0134, 0.0135, 0.0136");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.004, 0.005, 0.006", \
                  "0.010, 0.012, 0.024", \
                  "0.020, 0.022, 0.030");
        }
      }
    }
  }
  cell (cml_latch_1) {
    area : 260;
    cell_leakage_power : 9100;
    leakage_power () {
      value : 9100;
      when : "D&!D_N&CK&!CK_N";
    }
    pg_pin (VCC) {
      pg_type : primary_power;
      voltage_name : VCC;
    }
    pg_pin (VEE) {
      pg_type : primary_ground;
      voltage_name : VEE;
    }
    pg_pin (VB) {
      pg_type : internal_power;
      voltage_name : VB;
    }
    latch (IQ, IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0085;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.004, 0.032");
          index_2 ("0.004, 0.032");
          values ("0.0032, 0.0034", \
                  "0.0036, 0.0038");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.004, 0.032");
          index_2 ("0.004, 0.032");
          values ("0.0031, 0.0033", \
                  "0.0035, 0.0037");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.004, 0.032");
          index_2 ("0.004, 0.032");
          values ("0.0012, 0.0011", \
                  "0.0014, 0.0013");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.004, 0.032");
          index_2 ("0.004, 0.032");
          values ("0.0016, 0.0015", \
                  "0.0018, 0.0017");
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.0086;
    }
    pin (CK) {
      direction : input;
      capacitance : 0.0120;
      max_transition : 0.032;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 0.0121;
      max_transition : 0.032;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.020;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0051, 0.0052, 0.0053", \
                  "0.0061, 0.0062, 0.0063", \
                  "0.0071, 0.0072, 0.0073");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.005, 0.009, 0.012", \
                  "0.010, 0.014, 0.024", \
                  "0.020, 0.022, 0.030");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0056, 0.0057, 0.0058", \
                  "0.0066, 0.0067, 0.0068", \
                  "0.0076, 0.0077, 0.0078");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.005, 0.011, 0.012", \
                  "0.010, 0.014, 0.024", \
                  "0.020, 0.022, 0.030");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0071, 0.0072, 0.0073", \
                  "0.0081, 0.0082, 0.0083", \
                  "0.0091, 0.0092, 0.0093");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.005, 0.030, 0.012", \
                  "0.010, 0.031, 0.024", \
                  "0.020, 0.032, 0.034");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0076, 0.0077, 0.0078", \
                  "0.0086, 0.0087, 0.0088", \
                  "0.0096, 0.0097, 0.0098");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.005, 0.009, 0.012", \
                  "0.010, 0.014, 0.024", \
                  "0.020, 0.022, 0.030");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.020;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0054, 0.0055, 0.0056", \
                  "0.0064, 0.0065, 0.0066", \
                  "0.0074, 0.0075, 0.0076");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.005, 0.009, 0.012", \
                  "0.010, 0.014, 0.024", \
                  "0.020, 0.022, 0.030");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0059, 0.0060, 0.0061", \
                  "0.0069, 0.0070, 0.0071", \
                  "0.0079, 0.0080, 0.0081");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.005, 0.011, 0.012", \
                  "0.010, 0.014, 0.024", \
                  "0.020, 0.022, 0.030");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0074, 0.0075, 0.0076", \
                  "0.0084, 0.0085, 0.0086", \
                  "0.0094, 0.0095, 0.0096");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.005, 0.030, 0.012", \
                  "0.010, 0.031, 0.024", \
                  "0.020, 0.032, 0.034");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.0079, 0.0080, 0.0081", \
                  "0.0089, 0.0090, 0.0091", \
                  "0.0099, 0.0100, 0.0101");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.004, 0.016, 0.032");
          index_2 ("0.005, 0.010, 0.020");
          values ("0.005, 0.009, 0.012", \
                  "0.010, 0.014, 0.024", \
                  "0.020, 0.022, 0.030");
        }
      }
    }
  }
}
