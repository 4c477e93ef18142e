/* ucp_bidir_cc at typ for tests/test_bidir_arcs.py: the corners of each table of the committed
   characterisation, with only the pins and arcs that the check reads or must tell apart; the values
   are cut from lib/ by tests/cases/bidir_arcs_cut.py */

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
      capacitance : 0.795939;
      rise_capacitance : 0.803558;
      fall_capacitance : 0.78832;
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          values ( \
            "2.27299, 3.19331", \
            "2.57684, 3.49718" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "0.606723, 2.05715", \
            "0.606856, 2.05688" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          values ( \
            "1.88811, 2.7715", \
            "2.28555, 3.16979" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "0.484511, 1.99758", \
            "0.488233, 1.99815" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          values ( \
            "2.56718, 3.52449", \
            "2.89045, 3.84778" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "3.93848, 23.7292", \
            "3.93848, 23.7196" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          values ( \
            "2.05416, 2.98988", \
            "2.5712, 3.50707" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          values ( \
            "3.94243, 23.6929", \
            "3.94189, 23.6918" \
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
            "0.0742438, 0.390239", \
            "0.274425, 0.506596" \
          );
        }
        cell_fall (delay_ucp_bidir_cc) {
          values ( \
            "0.140413, 0.22056", \
            "0.348632, 0.445643" \
          );
        }
        fall_transition (delay_ucp_bidir_cc) {
          values ( \
            "0.164224, 0.315511", \
            "0.277276, 0.407678" \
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
            "2.512, 2.68161", \
            "2.98421, 3.1528" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_loop) {
          values ( \
            "0.0823792, 0.393595", \
            "0.0855848, 0.394543" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_loop) {
          values ( \
            "1.98955, 2.06846", \
            "2.39149, 2.46991" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_loop) {
          values ( \
            "0.147179, 0.295709", \
            "0.143623, 0.290933" \
          );
        }
      }
    }
  }
}
