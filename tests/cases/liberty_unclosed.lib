/* A cell group that is never closed */

library (liberty_unclosed) {
  time_unit : "1ns";
  cell (liberty_open) {
    area : 14400;
    pin (pad) {
      direction : input;
    }
}
