/* One input pad cell, in the forms of Liberty that the reader takes */

library (liberty_pad) {
  comment : "a string with // and /* inside; and a semicolon";
  time_unit : "1ps";   // delays in ps, read back in ns
  capacitive_load_unit (1, ff);
  voltage_map (iovdd, 3.3);
  voltage_map (vdd, 1.2);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3");
  }
  cell (liberty_in) {
    area : 14400;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
    }
    pin (pad) {
      direction : input;
      capacitance : 220.5;
      rise_capacitance_range (195.3, \
                              241.6);
      internal_power () {
        rise_power (passive_3) {
          values ("1, 2, 3");
        }
        fall_power (passive_3) {
          values (1, 2, 3);
        }
      }
    }
    pin (p2c) {
      direction : "output";
      function : "!(pad & !pad) | pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate
        timing_type : combinational;
        /* Own indices, in ps and fF, override the template's */
        cell_rise (delay_3x2) {
          index_1 ("120, 600, 3500");
          index_2 ("24, 240");
          values ( \
            "82.9, 234.1", \
            "83.0, 234.2", \
            "83.1, 234.3" \
          );
        }
        cell_fall (delay_3x2) {
          values ("449.6, 614.1", "615.1, 779.2", "2223.3, 2387.4");
        }
      }
    }
  }
}
