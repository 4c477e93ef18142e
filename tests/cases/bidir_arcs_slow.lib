/* ucp_bidir_cc at slow for tests/test_bidir_arcs.py: the corners of each table of the committed
   characterisation, with only the pins and arcs that the check reads or must tell apart */

library (bidir_arcs_slow) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125;
  nom_voltage : 1.08;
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
      capacitance : 0.811777;
      rise_capacitance : 0.815658;
      fall_capacitance : 0.807897;
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          values ( \
            "4.31303, 5.74065", \
            "4.70158, 6.12891" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "0.952809, 3.1996", \
            "0.953177, 3.19942" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          values ( \
            "4.21138, 5.57845", \
            "4.73221, 6.10011" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "0.77168, 3.14886", \
            "0.775768, 3.14874" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          values ( \
            "4.42381, 5.38349", \
            "4.88001, 5.8397" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "3.99306, 23.7744", \
            "3.99346, 23.7744" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          values ( \
            "3.92665, 4.9034", \
            "4.57017, 5.53198" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "4.02737, 23.7336", \
            "4.02769, 23.7291" \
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
            "0.24154, 0.524882", \
            "0.565124, 0.848213" \
          );
        }
        rise_transition (delay_ucp_bidir_cc) {
          values ( \
            "0.115407, 0.606639", \
            "0.24538, 0.676971" \
          );
        }
        cell_fall (delay_ucp_bidir_cc) {
          values ( \
            "0.200221, 0.339078", \
            "0.395761, 0.53478" \
          );
        }
        fall_transition (delay_ucp_bidir_cc) {
          values ( \
            "0.313001, 0.577533", \
            "0.348531, 0.551576" \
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
            "4.57388, 4.85548", \
            "5.12427, 5.40538" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_loop) {
          values ( \
            "0.124596, 0.611659", \
            "0.124954, 0.611356" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_loop) {
          values ( \
            "4.20094, 4.33089", \
            "4.72249, 4.85209" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_loop) {
          values ( \
            "0.258107, 0.509577", \
            "0.255438, 0.506754" \
          );
        }
      }
    }
  }
}
