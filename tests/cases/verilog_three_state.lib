/* One three-state cell with no arcs, for tests/test_verilog.py */

library (verilog_three_state) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  cell (ucp_bidir_cc) {
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.002;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.002;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "c2p_en";
      capacitance : 0.7;
    }
  }
}
