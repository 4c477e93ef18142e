/* ucp_bidir_cc at slow for tests/test_bidir_arcs.py: the corners of each table of the committed
   characterisation, with only the pins and arcs that the check reads or must tell apart; the values
   are cut from lib/ by tests/cases/bidir_arcs_cut.py */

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
      capacitance : 0.812201;
      rise_capacitance : 0.816072;
      fall_capacitance : 0.80833;
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          values ( \
            "4.38079, 5.81236", \
            "4.77324, 6.20148" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "0.954802, 3.20035", \
            "0.954901, 3.20027" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          values ( \
            "4.23774, 5.62025", \
            "4.75848, 6.14186" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "0.815984, 3.16349", \
            "0.820669, 3.16406" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          values ( \
            "4.91422, 5.87359", \
            "5.36965, 6.32895" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "3.99377, 23.7747", \
            "3.99302, 23.7747" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          values ( \
            "4.00625, 4.96935", \
            "4.63509, 5.59897" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "4.02846, 23.7349", \
            "4.02863, 23.7301" \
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
            "0.115407, 0.606645", \
            "0.245383, 0.676967" \
          );
        }
        cell_fall (delay_ucp_bidir_cc) {
          values ( \
            "0.200239, 0.339079", \
            "0.395749, 0.534781" \
          );
        }
        fall_transition (delay_ucp_bidir_cc) {
          values ( \
            "0.312993, 0.577531", \
            "0.348476, 0.551576" \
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
            "4.87922, 5.16017", \
            "5.44356, 5.7246" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_loop) {
          values ( \
            "0.125726, 0.612046", \
            "0.129392, 0.613564" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_loop) {
          values ( \
            "4.23855, 4.36828", \
            "4.78587, 4.91539" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_loop) {
          values ( \
            "0.256737, 0.508146", \
            "0.254543, 0.505698" \
          );
        }
      }
    }
  }
}
