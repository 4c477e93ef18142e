/* Slow corner with every table's entries in reverse order */

library (verilog_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 3.5");
    index_2 ("0.024, 0.24");
  }
  cell (ucp_in_cc) {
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
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.50, 0.35", \
                  "0.40, 0.299");
        }
        cell_fall (delay_2x2) {
          values ("0.599, 0.62", \
                  "0.70, 0.80");
        }
      }
    }
    pin (pad) {
      direction : input;
      capacitance : 0.24;
    }
  }
}
