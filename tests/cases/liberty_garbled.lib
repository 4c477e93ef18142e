/* An attribute without its colon */

library (liberty_garbled) {
  time_unit : "1ns";
  cell (ucp_in_cc) {
    area : 14400;
    pin (pad) {
      direction : input;
      capacitance 0.25;
    }
  }
}
