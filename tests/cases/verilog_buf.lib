/* Test case for glowswing.verilog: a buffer with 3 x 3 tables whose entries name their place */
library (verilog_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.002, 0.008, 0.032");
    index_2 ("0.004, 0.008, 0.016");
  }
  cell (case_buf) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.0079;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.002, 0.008, 0.032");
          index_2 ("0.004, 0.008, 0.016");
          values ("0.0011, 0.0012, 0.0013", \
                  "0.0021, 0.0022, 0.0023", \
                  "0.0031, 0.0032, 0.0033");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.002, 0.008, 0.032");
          index_2 ("0.004, 0.008, 0.016");
          values ("0.003, 0.009, 0.004", \
                  "0.005, 0.010, 0.011", \
                  "0.030, 0.031, 0.032");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.002, 0.008, 0.032");
          index_2 ("0.004, 0.008, 0.016");
          values ("0.0041, 0.0042, 0.0043", \
                  "0.0051, 0.0052, 0.0053", \
                  "0.0061, 0.0062, 0.0063");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.002, 0.008, 0.032");
          index_2 ("0.004, 0.008, 0.016");
          values ("0.003, 0.003, 0.004", \
                  "0.005, 0.010, 0.011", \
                  "0.030, 0.031, 0.032");
        }
      }
    }
  }
  cell (case_fill) {
    area : 1;
  }
}
