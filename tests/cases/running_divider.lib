/* a divider's rising-edge arcs written for the tests of the running-divider bench */
library (running_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (div2) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ( \
            "0.2, 0.21, 0.3", \
            "0.25, 0.26, 0.35" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.01, 0.02");
          values ( \
            "0.22, 0.23, 0.32", \
            "0.24, 0.25, 0.34" \
          );
        }
        rise_transition (missing_template) {
          values ( \
            "0.02, 0.03, 0.1", \
            "0.02, 0.03, 0.1" \
          );
        }
      }
    }
  }
}
