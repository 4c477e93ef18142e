/* Slow corner whose smallest disable cell_rise lies just below the typical largest, for tests/test_verilog.py */

library (verilog_bidir_slow_below) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2.5");
    index_2 ("1, 10");
  }
  cell (ucp_bidir_cc) {
    area : 20000;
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
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "!c2p_en";
      capacitance : 0.8;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("2.0, 3.0", \
                  "2.5, 3.5");
        }
        rise_transition (delay_2x2) {
          values ("0.5, 2.0", \
                  "0.6, 2.1");
        }
        cell_fall (delay_2x2) {
          values ("1.8, 2.8", \
                  "2.2, 3.2");
        }
        fall_transition (delay_2x2) {
          values ("0.4, 1.9", \
                  "0.5, 2.0");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          values ("2.1, 3.1", \
                  "2.6, 3.6");
        }
        rise_transition (delay_2x2) {
          values ("0.5, 2.0", \
                  "0.6, 2.1");
        }
        cell_fall (delay_2x2) {
          values ("1.9, 2.9", \
                  "2.3, 3.3");
        }
        fall_transition (delay_2x2) {
          values ("0.4, 1.9", \
                  "0.5, 2.0");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          values ("2.999, 3.3", \
                  "3.2, 3.5");
        }
        cell_fall (delay_2x2) {
          values ("2.0, 2.4", \
                  "2.2, 2.6");
        }
      }
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.17, 0.25", \
                  "0.2, 0.3");
        }
        rise_transition (delay_2x2) {
          values ("0.07, 0.3", \
                  "0.1, 0.35");
        }
        cell_fall (delay_2x2) {
          values ("0.14, 0.22", \
                  "0.18, 0.26");
        }
        fall_transition (delay_2x2) {
          values ("0.16, 0.3", \
                  "0.2, 0.35");
        }
      }
    }
    pin (c2p) {
      direction : input;
      capacitance : 0.03;
    }
    pin (c2p_en) {
      direction : input;
      capacitance : 0.025;
    }
  }
}
