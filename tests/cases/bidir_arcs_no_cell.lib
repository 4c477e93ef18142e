/* A library without ucp_bidir_cc for tests/test_bidir_arcs.py */

library (bidir_arcs_no_cell) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (ucp_in_cc) {
    area : 14400;
    pin (pad) {
      direction : input;
      is_pad : true;
      capacitance : 0.685259;
    }
  }
}
