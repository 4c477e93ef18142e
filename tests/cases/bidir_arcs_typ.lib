/* ucp_bidir_cc at typ for tests/test_bidir_arcs.py: the corners of each table of the committed
   characterisation, with only the pins and arcs that the check reads or must tell apart */

library (bidir_arcs_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_ucp_bidir_cc) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 3.5");
    index_2 ("0.024, 0.24");
  }
  lu_table_template (delay_ucp_bidir_cc_drive) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2.5");
    index_2 ("1, 10");
  }
  lu_table_template (delay_ucp_bidir_cc_loop) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 2.5");
    index_2 ("0.024, 0.24");
  }
  cell (ucp_bidir_cc) {
    area : 14400;
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "!c2p_en";
      is_pad : true;
      capacitance : 0.795532;
      rise_capacitance : 0.80318;
      fall_capacitance : 0.787884;
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          values ( \
            "2.23882, 3.15884", \
            "2.54261, 3.46256" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "0.60521, 2.05684", \
            "0.605596, 2.05659" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          values ( \
            "1.91163, 2.79154", \
            "2.30923, 3.18985" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "0.474291, 1.9948", \
            "0.478028, 1.99506" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          values ( \
            "2.38732, 3.34437", \
            "2.71132, 3.66832" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "3.93779, 23.7289", \
            "3.93776, 23.7289" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          values ( \
            "2.02756, 2.96357", \
            "2.54552, 3.48171" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "3.94116, 23.6906", \
            "3.94085, 23.6935" \
          );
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
        cell_rise (delay_ucp_bidir_cc) {
          values ( \
            "0.169179, 0.342143", \
            "0.360916, 0.50984" \
          );
        }
        rise_transition (delay_ucp_bidir_cc) {
          values ( \
            "0.0742473, 0.390232", \
            "0.274426, 0.50657" \
          );
        }
        cell_fall (delay_ucp_bidir_cc) {
          values ( \
            "0.140414, 0.220544", \
            "0.348633, 0.445619" \
          );
        }
        fall_transition (delay_ucp_bidir_cc) {
          values ( \
            "0.164225, 0.315509", \
            "0.277235, 0.407729" \
          );
        }
      }
      timing () {
        related_pin : "c2p";
        when : "c2p_en";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ucp_bidir_cc_loop) {
          values ( \
            "2.39877, 2.56862", \
            "2.86169, 3.03092" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_loop) {
          values ( \
            "0.0825227, 0.393698", \
            "0.0833207, 0.393803" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_loop) {
          values ( \
            "1.98661, 2.06555", \
            "2.38315, 2.46165" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_loop) {
          values ( \
            "0.147951, 0.296659", \
            "0.144311, 0.292024" \
          );
        }
      }
    }
  }
}
