/* A table with a row too short for its indices */

library (liberty_table_mismatch) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 3.5");
    index_2 ("0.024, 0.24");
  }
  cell (ucp_in_cc) {
    pin (p2c) {
      direction : output;
      timing () {
        related_pin : "pad";
        cell_rise (delay_2x2) {
          values ("0.10, 0.20", \
                  "0.15");
        }
      }
    }
  }
}
