/* A closing brace too many */

library (liberty_extra_brace) {
  time_unit : "1ns";
  cell (liberty_in) {
    area : 14400;
  }
  }
}
