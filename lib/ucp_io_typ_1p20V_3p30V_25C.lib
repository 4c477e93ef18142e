/* ucp_io_typ_1p20V_3p30V_25C: written by ucp/views/characterise.py from the extracted netlists; do not edit */

library (ucp_io_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  voltage_map (GND, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1.2;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ucp_io_typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ucp_io_typ_1p20V_3p30V_25C;
  input_voltage (pad) {
    vih : 3.3;
    vil : 0;
    vimax : 3.3;
    vimin : 0;
  }
  input_voltage (core) {
    vih : 1.2;
    vil : 0;
    vimax : 1.2;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 3.3;
    vol : 0;
    vomax : 3.3;
    vomin : 0;
  }
  output_voltage (core) {
    voh : 1.2;
    vol : 0;
    vomax : 1.2;
    vomin : 0;
  }
  lu_table_template (delay_ucp_in_cc) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  power_lut_template (power_ucp_in_cc) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  lu_table_template (delay_ucp_in_gg) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  power_lut_template (power_ucp_in_gg) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  lu_table_template (delay_ucp_bidir_cc) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  power_lut_template (power_ucp_bidir_cc) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  lu_table_template (delay_ucp_bidir_cc_drive) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  power_lut_template (power_ucp_bidir_cc_drive) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  lu_table_template (delay_ucp_bidir_cc_loop) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.33, 2.5");
    index_2 ("0.024, 0.096, 0.24");
  }
  cell (ucp_in_cc) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 212.885;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 47.1069;
      when : "!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 226.491;
      when : "!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 9.62951;
      when : "pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 142.543;
      when : "pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 28.3682;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 184.517;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      input_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_transition : 3.5;
      capacitance : 0.685259;
      rise_capacitance : 0.692879;
      fall_capacitance : 0.677639;
    }
    pin (p2c) {
      direction : output;
      output_voltage : "core";
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.7479;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.169273, 0.189134, 0.228104, 0.266458, 0.304458, 0.342228", \
            "0.191522, 0.210417, 0.247838, 0.28516, 0.322486, 0.359815", \
            "0.218885, 0.237198, 0.274308, 0.311827, 0.34907, 0.38602", \
            "0.229733, 0.247609, 0.283932, 0.321042, 0.358495, 0.396077", \
            "0.252701, 0.269862, 0.304903, 0.34089, 0.377675, 0.414829", \
            "0.271471, 0.288415, 0.322519, 0.357773, 0.393898, 0.430641", \
            "0.326014, 0.343079, 0.375556, 0.408589, 0.442734, 0.477822", \
            "0.361048, 0.378724, 0.411166, 0.443026, 0.475924, 0.509916" \
          );
        }
        rise_transition (delay_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0742904, 0.108683, 0.178913, 0.249318, 0.319645, 0.390407", \
            "0.0791043, 0.111832, 0.180792, 0.250501, 0.320781, 0.391062", \
            "0.0986992, 0.129664, 0.193881, 0.260124, 0.329016, 0.398744", \
            "0.107438, 0.137434, 0.20056, 0.266004, 0.333277, 0.402723", \
            "0.128426, 0.156714, 0.216353, 0.27964, 0.344943, 0.412452", \
            "0.148257, 0.175124, 0.232423, 0.293203, 0.356866, 0.422668", \
            "0.217697, 0.241222, 0.29223, 0.347092, 0.405472, 0.465881", \
            "0.274397, 0.295303, 0.34286, 0.39431, 0.449169, 0.506262" \
          );
        }
        cell_fall (delay_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.140434, 0.150092, 0.168348, 0.185975, 0.203373, 0.220632", \
            "0.160906, 0.17087, 0.189176, 0.206408, 0.223231, 0.239912", \
            "0.187368, 0.197629, 0.215948, 0.232949, 0.249442, 0.265849", \
            "0.198841, 0.209331, 0.227898, 0.244745, 0.260875, 0.276749", \
            "0.223451, 0.234544, 0.25388, 0.271156, 0.287394, 0.302991", \
            "0.244035, 0.255659, 0.275818, 0.293619, 0.310257, 0.32606", \
            "0.306111, 0.319202, 0.341877, 0.361709, 0.379876, 0.39695", \
            "0.348726, 0.362732, 0.38707, 0.408324, 0.427636, 0.445728" \
          );
        }
        fall_transition (delay_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.164242, 0.18049, 0.214002, 0.24766, 0.28148, 0.315478", \
            "0.15525, 0.171263, 0.203747, 0.236309, 0.269048, 0.302022", \
            "0.14295, 0.157842, 0.189616, 0.221851, 0.254438, 0.287418", \
            "0.145398, 0.158593, 0.187485, 0.21801, 0.249706, 0.281907", \
            "0.160185, 0.172142, 0.197881, 0.224742, 0.252665, 0.281575", \
            "0.176541, 0.18853, 0.213714, 0.239846, 0.266528, 0.293961", \
            "0.233933, 0.246718, 0.273804, 0.301375, 0.329162, 0.356421", \
            "0.27727, 0.290771, 0.319396, 0.348939, 0.378464, 0.407429" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : iovdd;
        rise_power (power_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "-2.53419, -2.53424, -2.53433, -2.53436, -2.5344, -2.53441", \
            "-2.50556, -2.5056, -2.50566, -2.50571, -2.50576, -2.50578", \
            "-2.42753, -2.4275, -2.42752, -2.42752, -2.42753, -2.42755", \
            "-2.38444, -2.38441, -2.3844, -2.38441, -2.38442, -2.38441", \
            "-2.27253, -2.27254, -2.2725, -2.27246, -2.27249, -2.27249", \
            "-2.15792, -2.15791, -2.15785, -2.15782, -2.15782, -2.15779", \
            "-1.68938, -1.68929, -1.68915, -1.68905, -1.68897, -1.68886", \
            "-1.25362, -1.25346, -1.25328, -1.25312, -1.25302, -1.25289" \
          );
        }
        fall_power (power_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "3.01163, 3.01158, 3.01158, 3.01153, 3.01156, 3.01155", \
            "3.04681, 3.04678, 3.0468, 3.04683, 3.04679, 3.04679", \
            "3.13218, 3.13226, 3.13243, 3.13257, 3.13264, 3.13268", \
            "3.17765, 3.17767, 3.17781, 3.17789, 3.17796, 3.17804", \
            "3.29375, 3.29373, 3.29371, 3.29379, 3.29391, 3.29393", \
            "3.41121, 3.41119, 3.41115, 3.4111, 3.4112, 3.41122", \
            "3.88568, 3.88568, 3.88568, 3.88566, 3.88566, 3.88568", \
            "4.324, 4.32402, 4.32406, 4.32407, 4.32404, 4.32405" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : vdd;
        rise_power (power_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0927071, 0.0959654, 0.102773, 0.109444, 0.11591, 0.122216", \
            "0.108991, 0.110836, 0.115581, 0.120975, 0.126634, 0.132391", \
            "0.140456, 0.140459, 0.142291, 0.145612, 0.149789, 0.154473", \
            "0.155693, 0.154998, 0.155692, 0.158164, 0.161603, 0.165715", \
            "0.19262, 0.190583, 0.189022, 0.189515, 0.191517, 0.194401", \
            "0.228169, 0.225123, 0.221731, 0.220785, 0.221435, 0.223137", \
            "0.361522, 0.355762, 0.347675, 0.342357, 0.339017, 0.337222", \
            "0.476283, 0.468917, 0.457976, 0.450079, 0.444273, 0.440219" \
          );
        }
        fall_power (power_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.235693, 0.248472, 0.274419, 0.299527, 0.323553, 0.346527", \
            "0.206447, 0.219239, 0.243829, 0.266904, 0.288746, 0.309566", \
            "0.162884, 0.173192, 0.195176, 0.217453, 0.2393, 0.260453", \
            "0.159316, 0.167228, 0.184608, 0.203013, 0.22187, 0.240979", \
            "0.169125, 0.174648, 0.186688, 0.19922, 0.211952, 0.224846", \
            "0.186201, 0.191011, 0.201474, 0.212289, 0.223167, 0.233908", \
            "0.264719, 0.268771, 0.27803, 0.287925, 0.298026, 0.308147", \
            "0.339264, 0.343067, 0.352004, 0.361841, 0.372069, 0.382541" \
          );
        }
      }
    }
  }
  cell (ucp_in_gg) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 213.139;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 47.3615;
      when : "!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 226.491;
      when : "!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 9.88231;
      when : "pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 142.543;
      when : "pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 28.6219;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 184.517;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      input_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_transition : 3.5;
      capacitance : 0.616238;
      rise_capacitance : 0.616234;
      fall_capacitance : 0.616242;
    }
    pin (p2c) {
      direction : output;
      output_voltage : "core";
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.748;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.168924, 0.188815, 0.227815, 0.266195, 0.304204, 0.341985", \
            "0.19114, 0.210062, 0.247512, 0.284859, 0.3222, 0.359515", \
            "0.218394, 0.236732, 0.273884, 0.311437, 0.348707, 0.385672", \
            "0.229201, 0.247106, 0.283503, 0.320615, 0.3581, 0.395708", \
            "0.2521, 0.269278, 0.304362, 0.340439, 0.377198, 0.414405", \
            "0.270802, 0.287783, 0.321904, 0.357191, 0.393347, 0.430118", \
            "0.325192, 0.342244, 0.37475, 0.407786, 0.442036, 0.477207", \
            "0.360101, 0.377748, 0.410169, 0.442028, 0.475042, 0.509088" \
          );
        }
        rise_transition (delay_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.074183, 0.108732, 0.178964, 0.249453, 0.319605, 0.390429", \
            "0.0789388, 0.11173, 0.18077, 0.250682, 0.320926, 0.391344", \
            "0.0983023, 0.129422, 0.193699, 0.260094, 0.32926, 0.398896", \
            "0.107106, 0.137155, 0.200326, 0.265883, 0.333195, 0.402759", \
            "0.128119, 0.156242, 0.216054, 0.279255, 0.344809, 0.412269", \
            "0.147746, 0.174693, 0.232047, 0.29296, 0.356485, 0.422478", \
            "0.217064, 0.240615, 0.291681, 0.346702, 0.404877, 0.465597", \
            "0.27365, 0.294709, 0.342251, 0.393863, 0.448634, 0.505761" \
          );
        }
        cell_fall (delay_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.139955, 0.149528, 0.167856, 0.185495, 0.20286, 0.220172", \
            "0.160349, 0.170326, 0.18865, 0.205879, 0.222705, 0.239382", \
            "0.186754, 0.197, 0.215319, 0.232306, 0.248793, 0.26519", \
            "0.198205, 0.208683, 0.227227, 0.244118, 0.260236, 0.276077", \
            "0.222742, 0.23384, 0.253149, 0.270425, 0.286634, 0.302199", \
            "0.243278, 0.254893, 0.275048, 0.292867, 0.309459, 0.325279", \
            "0.305166, 0.318264, 0.340933, 0.360746, 0.378924, 0.395973", \
            "0.347679, 0.361681, 0.385991, 0.407233, 0.426528, 0.444599" \
          );
        }
        fall_transition (delay_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.164122, 0.180401, 0.213893, 0.2476, 0.28142, 0.315431", \
            "0.155081, 0.171097, 0.203618, 0.236185, 0.268964, 0.301925", \
            "0.142835, 0.157689, 0.189409, 0.221618, 0.254239, 0.287264", \
            "0.145124, 0.158529, 0.187398, 0.217946, 0.249492, 0.281842", \
            "0.160055, 0.171966, 0.197843, 0.224648, 0.252505, 0.281366", \
            "0.17648, 0.188536, 0.213682, 0.239792, 0.266461, 0.293891", \
            "0.233596, 0.246665, 0.273801, 0.301212, 0.329147, 0.356328", \
            "0.276946, 0.290436, 0.319255, 0.348807, 0.378329, 0.407639" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : iovdd;
        rise_power (power_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "-1.31618, -1.31623, -1.31632, -1.31637, -1.31639, -1.3164", \
            "-1.28742, -1.28746, -1.28752, -1.28758, -1.28762, -1.28764", \
            "-1.20922, -1.20921, -1.20921, -1.20922, -1.20922, -1.20923", \
            "-1.16608, -1.16603, -1.16603, -1.16604, -1.16605, -1.16604", \
            "-1.05404, -1.05401, -1.05399, -1.05397, -1.05396, -1.05399", \
            "-0.93928, -0.939284, -0.93924, -0.939253, -0.939216, -0.939155", \
            "-0.470416, -0.470318, -0.470173, -0.470087, -0.469978, -0.469894", \
            "-0.0343713, -0.0342352, -0.0340408, -0.0338695, -0.0337735, -0.0336402" \
          );
        }
        fall_power (power_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "1.79272, 1.79267, 1.79263, 1.79263, 1.7926, 1.79259", \
            "1.82788, 1.82787, 1.8279, 1.82791, 1.8279, 1.8279", \
            "1.9134, 1.91346, 1.91363, 1.91379, 1.91385, 1.91389", \
            "1.9589, 1.95893, 1.95905, 1.95914, 1.95922, 1.95926", \
            "2.07505, 2.07504, 2.07503, 2.07509, 2.07521, 2.0752", \
            "2.19255, 2.19254, 2.19251, 2.19248, 2.19254, 2.19256", \
            "2.66709, 2.6671, 2.66712, 2.66709, 2.6671, 2.66712", \
            "3.10548, 3.10551, 3.10555, 3.10555, 3.10552, 3.10553" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : vdd;
        rise_power (power_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0951107, 0.0983973, 0.105258, 0.11195, 0.118444, 0.124749", \
            "0.11137, 0.113243, 0.118024, 0.12344, 0.129124, 0.13491", \
            "0.142744, 0.142765, 0.14464, 0.147992, 0.152206, 0.156905", \
            "0.157937, 0.157276, 0.158036, 0.160511, 0.163978, 0.168121", \
            "0.194793, 0.192789, 0.191261, 0.191832, 0.193838, 0.196751", \
            "0.230276, 0.227267, 0.223902, 0.222981, 0.223665, 0.22542", \
            "0.363478, 0.357726, 0.349673, 0.344367, 0.341115, 0.33938", \
            "0.478102, 0.470746, 0.459783, 0.451905, 0.446222, 0.442216" \
          );
        }
        fall_power (power_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.233025, 0.245798, 0.271757, 0.296906, 0.320937, 0.343935", \
            "0.203584, 0.216419, 0.241051, 0.264157, 0.286035, 0.306868", \
            "0.160054, 0.17035, 0.192304, 0.214581, 0.236422, 0.257589", \
            "0.156574, 0.164476, 0.181814, 0.200201, 0.219053, 0.238133", \
            "0.166474, 0.171999, 0.184029, 0.196533, 0.209261, 0.222122", \
            "0.183588, 0.188409, 0.198882, 0.209677, 0.220541, 0.231282", \
            "0.262181, 0.266226, 0.275485, 0.285336, 0.295475, 0.305605", \
            "0.336748, 0.340556, 0.349487, 0.359318, 0.369543, 0.380025" \
          );
        }
      }
    }
  }
  cell (ucp_clamp_iovdd) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 16.9186;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
      is_pad : true;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 16.9186;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : vdd;
    }
  }
  cell (ucp_fill10) {
    area : 1800;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 0;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : vdd;
    }
  }
  cell (ucp_ground_iovss) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 196.02;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
      is_pad : true;
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 196.02;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : vdd;
    }
  }
  cell (ucp_ground_vss) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 196.02;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
      is_pad : true;
    }
    leakage_power () {
      value : 196.02;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : vdd;
    }
  }
  cell (ucp_clamp_vdd) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 3.01893;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
      is_pad : true;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 0;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 3.01893;
      related_pg_pin : vdd;
    }
  }
  cell (ucp_fill1) {
    area : 180;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 0;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : vdd;
    }
  }
  cell (ucp_fill2) {
    area : 360;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 0;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : vdd;
    }
  }
  cell (ucp_fill5) {
    area : 900;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 0;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : vdd;
    }
  }
  cell (ucp_corner) {
    area : 32400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 0;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : vdd;
    }
  }
  cell (ucp_bidir_cc) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 2.48129e+06;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    leakage_power () {
      value : 2.48057e+06;
      when : "!c2p_en&!c2p";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 738.866;
      when : "!c2p_en&!c2p";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 2.48057e+06;
      when : "!c2p_en&c2p";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 562.597;
      when : "!c2p_en&c2p";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 2.48064e+06;
      when : "c2p_en&!c2p";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 858.901;
      when : "c2p_en&!c2p";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 2.48057e+06;
      when : "c2p_en&c2p";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 659.429;
      when : "c2p_en&c2p";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 2.48059e+06;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 704.948;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "!c2p_en";
      drive_current : 4;
      output_voltage : "pad";
      max_capacitance : 4.5784;
      is_pad : true;
      input_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_transition : 3.5;
      capacitance : 0.795939;
      rise_capacitance : 0.803558;
      fall_capacitance : 0.78832;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.42736, 2.52491, 2.61959, 2.71149, 2.97491, 3.22718", \
            "2.45003, 2.54708, 2.64142, 2.73308, 2.99606, 3.2481", \
            "2.4693, 2.56589, 2.65989, 2.75131, 3.01384, 3.26562", \
            "2.51418, 2.60965, 2.70284, 2.79368, 3.05515, 3.30637", \
            "2.59261, 2.68495, 2.77578, 2.86488, 3.12319, 3.37265", \
            "2.71243, 2.79975, 2.88617, 2.97198, 3.22409, 3.47005", \
            "2.88585, 2.96768, 3.04729, 3.12761, 3.3689, 3.60848" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.582865, 0.747686, 0.909329, 1.06917, 1.54863, 2.03319", \
            "0.58434, 0.748558, 0.910038, 1.06968, 1.54857, 2.03253", \
            "0.585643, 0.74972, 0.910763, 1.07013, 1.54883, 2.03222", \
            "0.589058, 0.752184, 0.9122, 1.07138, 1.5488, 2.03193", \
            "0.600422, 0.760677, 0.918712, 1.07586, 1.54984, 2.03081", \
            "0.625862, 0.779813, 0.933887, 1.088, 1.55565, 2.03159", \
            "0.677843, 0.822447, 0.969679, 1.11859, 1.5741, 2.04161" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.94485, 2.04203, 2.13389, 2.2239, 2.49378, 2.76568", \
            "1.96625, 2.06337, 2.15511, 2.2451, 2.51474, 2.78659", \
            "1.98446, 2.08142, 2.17303, 2.26286, 2.53218, 2.8038", \
            "2.02451, 2.12121, 2.2124, 2.30184, 2.57024, 2.84135", \
            "2.09138, 2.18755, 2.27797, 2.36693, 2.63351, 2.90355", \
            "2.19377, 2.28911, 2.37864, 2.46619, 2.72963, 2.99773", \
            "2.33601, 2.42981, 2.51776, 2.60317, 2.86037, 3.1245" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.508361, 0.658006, 0.815242, 0.977202, 1.4808, 1.99919", \
            "0.509306, 0.658789, 0.815797, 0.977758, 1.48123, 1.99949", \
            "0.51109, 0.660139, 0.817048, 0.978753, 1.48165, 2.0001", \
            "0.51572, 0.663922, 0.820112, 0.98144, 1.48376, 2.00125", \
            "0.524775, 0.671245, 0.826354, 0.986778, 1.48725, 2.00378", \
            "0.543903, 0.686733, 0.839504, 0.99823, 1.49535, 2.00941", \
            "0.583624, 0.720217, 0.868146, 1.02364, 1.51388, 2.0231" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.27299, 2.4124, 2.53139, 2.63913, 2.92838, 3.19331", \
            "2.29308, 2.43254, 2.55144, 2.65918, 2.94844, 3.2135", \
            "2.30854, 2.44795, 2.56682, 2.67461, 2.96396, 3.22897", \
            "2.34265, 2.48202, 2.601, 2.7087, 2.99808, 3.26303", \
            "2.39651, 2.53578, 2.65478, 2.76256, 3.0519, 3.31689", \
            "2.47374, 2.61305, 2.73207, 2.83982, 3.12906, 3.39406", \
            "2.57684, 2.71621, 2.83513, 2.94294, 3.23223, 3.49718" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.606723, 0.779343, 0.943576, 1.10358, 1.57986, 2.05715", \
            "0.606706, 0.779288, 0.943616, 1.1036, 1.57981, 2.05716", \
            "0.606616, 0.779408, 0.943577, 1.10367, 1.57982, 2.05672", \
            "0.606379, 0.779599, 0.943043, 1.10369, 1.57987, 2.05723", \
            "0.606501, 0.779033, 0.943293, 1.10351, 1.57996, 2.05677", \
            "0.606383, 0.779024, 0.943528, 1.1038, 1.57987, 2.05683", \
            "0.606856, 0.779284, 0.943488, 1.10395, 1.57968, 2.05688" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.88811, 2.00384, 2.10794, 2.20679, 2.49192, 2.7715", \
            "1.91253, 2.02827, 2.13236, 2.23132, 2.51646, 2.79611", \
            "1.93514, 2.0509, 2.15497, 2.25391, 2.53899, 2.81869", \
            "1.98216, 2.09786, 2.20202, 2.30096, 2.58613, 2.86574", \
            "2.05045, 2.16622, 2.27044, 2.36938, 2.65456, 2.93427", \
            "2.14788, 2.26374, 2.36794, 2.46686, 2.75213, 3.03184", \
            "2.28555, 2.40145, 2.50572, 2.60472, 2.8901, 3.16979" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.484511, 0.641199, 0.802144, 0.966727, 1.47613, 1.99758", \
            "0.484635, 0.641578, 0.802089, 0.966894, 1.47617, 1.99762", \
            "0.484604, 0.64168, 0.802237, 0.966811, 1.47621, 1.99764", \
            "0.484906, 0.641679, 0.802432, 0.967004, 1.47628, 1.99794", \
            "0.485321, 0.641854, 0.802635, 0.967174, 1.47636, 1.99798", \
            "0.486459, 0.642823, 0.802855, 0.96748, 1.47647, 1.99803", \
            "0.488233, 0.643941, 0.80383, 0.968065, 1.47686, 1.99815" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.56718, 2.66694, 2.77006, 2.87537, 3.19772, 3.52449", \
            "2.59072, 2.69048, 2.7936, 2.89892, 3.22127, 3.54803", \
            "2.61217, 2.71189, 2.81504, 2.92036, 3.24275, 3.56949", \
            "2.65565, 2.75537, 2.85854, 2.96383, 3.28619, 3.61296", \
            "2.71561, 2.81532, 2.91849, 3.02379, 3.34617, 3.67291", \
            "2.79338, 2.89308, 2.99626, 3.10158, 3.42397, 3.75071", \
            "2.89045, 2.99016, 3.09335, 3.19865, 3.52102, 3.84778" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "3.93848, 6.13541, 8.33094, 10.5316, 17.1262, 23.7292", \
            "3.93848, 6.13547, 8.33071, 10.5347, 17.1268, 23.7293", \
            "3.93848, 6.13546, 8.33072, 10.533, 17.13, 23.7292", \
            "3.93848, 6.13391, 8.33072, 10.5348, 17.126, 23.7292", \
            "3.93791, 6.13524, 8.3308, 10.5331, 17.1261, 23.7215", \
            "3.93849, 6.13542, 8.3308, 10.5338, 17.1266, 23.7293", \
            "3.93848, 6.1339, 8.33079, 10.533, 17.1262, 23.7196" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.05416, 2.1529, 2.25149, 2.35278, 2.66741, 2.98988", \
            "2.07842, 2.17717, 2.27563, 2.37707, 2.69164, 3.01398", \
            "2.10063, 2.19935, 2.29785, 2.39921, 2.7137, 3.03625", \
            "2.15121, 2.24996, 2.34852, 2.44984, 2.76438, 3.08689", \
            "2.23724, 2.33589, 2.43453, 2.53592, 2.85051, 3.17292", \
            "2.37361, 2.47244, 2.57097, 2.67237, 2.98696, 3.30941", \
            "2.5712, 2.66997, 2.76863, 2.86992, 3.18457, 3.50707" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "3.94243, 6.1273, 8.31904, 10.5164, 17.1047, 23.6929", \
            "3.94238, 6.12763, 8.31912, 10.5167, 17.1048, 23.6941", \
            "3.94135, 6.12736, 8.31901, 10.515, 17.1049, 23.6939", \
            "3.94232, 6.12733, 8.31912, 10.5155, 17.1049, 23.6945", \
            "3.94169, 6.12622, 8.32227, 10.515, 17.1047, 23.6917", \
            "3.94249, 6.12758, 8.31953, 10.5151, 17.1052, 23.6947", \
            "3.94189, 6.12664, 8.31974, 10.5167, 17.1048, 23.6918" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : iovdd;
        rise_power (power_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "21.7339, 20.8322, 20.1855, 19.6946, 18.7624, 18.2463", \
            "21.8533, 20.9387, 20.282, 19.7838, 18.8331, 18.3084", \
            "21.9715, 21.0447, 20.3782, 19.8735, 18.9026, 18.3657", \
            "22.2576, 21.2998, 20.6095, 20.0854, 19.0721, 18.5048", \
            "23.1427, 22.0992, 21.338, 20.7559, 19.61, 18.9521", \
            "24.9295, 23.7284, 22.8324, 22.1365, 20.7327, 19.8988", \
            "28.2677, 26.8092, 25.6942, 24.8058, 22.9543, 21.8018" \
          );
        }
        fall_power (power_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "14.0005, 13.2485, 12.7609, 12.4211, 11.8469, 11.5904", \
            "14.0638, 13.304, 12.8107, 12.4659, 11.8823, 11.6197", \
            "14.1911, 13.4153, 12.9102, 12.5563, 11.9532, 11.6789", \
            "14.5221, 13.7033, 13.1685, 12.7908, 12.1385, 11.8334", \
            "15.1428, 14.2449, 13.6553, 13.228, 12.4876, 12.1243", \
            "16.4103, 15.3594, 14.6517, 14.1392, 13.2096, 12.7287", \
            "18.937, 17.6241, 16.6995, 16.0115, 14.7156, 13.9955" \
          );
        }
      }
      internal_power () {
        related_pin : "c2p";
        related_pg_pin : vdd;
        rise_power (power_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.219216, 0.239841, 0.258971, 0.276799, 0.325851, 0.371742", \
            "0.217425, 0.237999, 0.257127, 0.274982, 0.324065, 0.369974", \
            "0.216559, 0.237081, 0.256201, 0.274074, 0.323194, 0.369119", \
            "0.215784, 0.236169, 0.255275, 0.273175, 0.322367, 0.368352", \
            "0.216748, 0.236648, 0.2557, 0.273642, 0.323073, 0.369176", \
            "0.22222, 0.240989, 0.259716, 0.277672, 0.327507, 0.373859", \
            "0.238271, 0.25467, 0.272266, 0.289891, 0.340021, 0.386847" \
          );
        }
        fall_power (power_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.298924, 0.293905, 0.297351, 0.304646, 0.333816, 0.366142", \
            "0.296715, 0.291716, 0.29516, 0.302417, 0.33162, 0.363919", \
            "0.295893, 0.290975, 0.29442, 0.301712, 0.330905, 0.363211", \
            "0.294874, 0.290522, 0.29352, 0.300787, 0.329978, 0.362298", \
            "0.295169, 0.290899, 0.2941, 0.301422, 0.330487, 0.362799", \
            "0.298698, 0.294996, 0.298426, 0.305486, 0.334602, 0.3672", \
            "0.310126, 0.307629, 0.311167, 0.317919, 0.346962, 0.37951" \
          );
        }
      }
    }
    pin (p2c) {
      direction : output;
      output_voltage : "core";
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.7479;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.169179, 0.189041, 0.22801, 0.266372, 0.304368, 0.342143", \
            "0.19143, 0.210326, 0.247746, 0.285072, 0.322394, 0.359716", \
            "0.218793, 0.237097, 0.274201, 0.31172, 0.348975, 0.385914", \
            "0.229637, 0.247515, 0.283868, 0.32095, 0.358402, 0.396003", \
            "0.252611, 0.269767, 0.304806, 0.34085, 0.377583, 0.414736", \
            "0.271335, 0.288332, 0.322427, 0.35767, 0.393805, 0.430547", \
            "0.325911, 0.342979, 0.375383, 0.408475, 0.442555, 0.477823", \
            "0.360916, 0.378603, 0.411069, 0.442946, 0.47583, 0.50984" \
          );
        }
        rise_transition (delay_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0742438, 0.108796, 0.178917, 0.249404, 0.3196, 0.390239", \
            "0.0790704, 0.111876, 0.180845, 0.250727, 0.320926, 0.390993", \
            "0.0985954, 0.129627, 0.193897, 0.260213, 0.3291, 0.399204", \
            "0.107425, 0.137435, 0.200582, 0.266014, 0.33336, 0.402845", \
            "0.128554, 0.156681, 0.21629, 0.279437, 0.345037, 0.412452", \
            "0.148156, 0.175184, 0.232381, 0.293078, 0.356867, 0.422658", \
            "0.217805, 0.241193, 0.292206, 0.347128, 0.405289, 0.465992", \
            "0.274425, 0.295437, 0.342744, 0.394648, 0.44915, 0.506596" \
          );
        }
        cell_fall (delay_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.140413, 0.149992, 0.168262, 0.185898, 0.203268, 0.22056", \
            "0.160808, 0.170771, 0.18908, 0.206306, 0.223144, 0.2398", \
            "0.187268, 0.197542, 0.215871, 0.232864, 0.249376, 0.265754", \
            "0.198748, 0.209217, 0.227791, 0.244697, 0.26077, 0.276669", \
            "0.223357, 0.234451, 0.253786, 0.271064, 0.287267, 0.302887", \
            "0.243943, 0.255563, 0.275733, 0.293547, 0.310157, 0.325966", \
            "0.306012, 0.31911, 0.3418, 0.361636, 0.379765, 0.39687", \
            "0.348632, 0.362644, 0.386972, 0.408231, 0.427538, 0.445643" \
          );
        }
        fall_transition (delay_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.164224, 0.180474, 0.213962, 0.247676, 0.281559, 0.315511", \
            "0.155265, 0.171246, 0.203757, 0.23631, 0.269053, 0.301979", \
            "0.142965, 0.157798, 0.189602, 0.221849, 0.254438, 0.287471", \
            "0.145202, 0.15863, 0.187545, 0.218106, 0.249711, 0.281953", \
            "0.16006, 0.172155, 0.197877, 0.224734, 0.252587, 0.281582", \
            "0.176577, 0.188685, 0.213875, 0.239937, 0.26654, 0.293911", \
            "0.233839, 0.246741, 0.273988, 0.301595, 0.329092, 0.356593", \
            "0.277276, 0.290621, 0.319432, 0.348938, 0.378436, 0.407678" \
          );
        }
      }
      timing () {
        related_pin : "c2p";
        when : "c2p_en";
        sdf_cond : "c2p_en == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ucp_bidir_cc_loop) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.024, 0.096, 0.24");
          values ( \
            "2.512, 2.56891, 2.68161", \
            "2.60067, 2.65754, 2.77019", \
            "2.98421, 3.04062, 3.1528" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_loop) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.024, 0.096, 0.24");
          values ( \
            "0.0823792, 0.183072, 0.393595", \
            "0.0825669, 0.183118, 0.393548", \
            "0.0855848, 0.184568, 0.394543" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_loop) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.024, 0.096, 0.24");
          values ( \
            "1.98955, 2.01772, 2.06846", \
            "2.07015, 2.09836, 2.14907", \
            "2.39149, 2.41959, 2.46991" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_loop) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.024, 0.096, 0.24");
          values ( \
            "0.147179, 0.196198, 0.295709", \
            "0.146772, 0.195679, 0.295241", \
            "0.143623, 0.191818, 0.290933" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : iovdd;
        rise_power (power_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "-3.38752, -3.38759, -3.38767, -3.38771, -3.38774, -3.38774", \
            "-3.35893, -3.35897, -3.35905, -3.35909, -3.35913, -3.35916", \
            "-3.28092, -3.2809, -3.28091, -3.28092, -3.28094, -3.28093", \
            "-3.23784, -3.23782, -3.23781, -3.23781, -3.23783, -3.23783", \
            "-3.1259, -3.12591, -3.12589, -3.12587, -3.12587, -3.12588", \
            "-3.01129, -3.01128, -3.01124, -3.01123, -3.01121, -3.01119", \
            "-2.54277, -2.54267, -2.54256, -2.54245, -2.54234, -2.54226", \
            "-2.107, -2.10686, -2.10666, -2.10651, -2.10641, -2.10628" \
          );
        }
        fall_power (power_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "3.86504, 3.8651, 3.86503, 3.86504, 3.86499, 3.865", \
            "3.90027, 3.90026, 3.90023, 3.90028, 3.90028, 3.90024", \
            "3.98563, 3.98571, 3.98589, 3.98602, 3.98614, 3.98614", \
            "4.03111, 4.03112, 4.03124, 4.03134, 4.03141, 4.03147", \
            "4.14718, 4.14718, 4.14716, 4.14723, 4.14732, 4.14738", \
            "4.26464, 4.26463, 4.26459, 4.26456, 4.26463, 4.26462", \
            "4.73908, 4.73909, 4.73909, 4.73907, 4.73906, 4.73908", \
            "5.17741, 5.17743, 5.17748, 5.17747, 5.17744, 5.17745" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : vdd;
        rise_power (power_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.092465, 0.0957243, 0.102534, 0.109209, 0.115678, 0.121976", \
            "0.108752, 0.1106, 0.115341, 0.120738, 0.126396, 0.13216", \
            "0.140221, 0.140214, 0.142044, 0.145362, 0.14955, 0.154207", \
            "0.155451, 0.154759, 0.155482, 0.15793, 0.161364, 0.165457", \
            "0.192388, 0.19035, 0.188781, 0.189324, 0.191299, 0.194164", \
            "0.227911, 0.224894, 0.221495, 0.22054, 0.221208, 0.222909", \
            "0.361289, 0.35553, 0.347367, 0.342096, 0.33872, 0.337049", \
            "0.476007, 0.468653, 0.457736, 0.449831, 0.444036, 0.439989" \
          );
        }
        fall_power (power_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.235943, 0.24871, 0.27465, 0.299783, 0.323832, 0.346795", \
            "0.206681, 0.219488, 0.244076, 0.267145, 0.28899, 0.3098", \
            "0.163115, 0.173436, 0.195421, 0.217689, 0.239564, 0.260685", \
            "0.159545, 0.167466, 0.184836, 0.203255, 0.222113, 0.241222", \
            "0.169357, 0.174893, 0.186928, 0.199458, 0.212181, 0.225087", \
            "0.186438, 0.191265, 0.201728, 0.212526, 0.223411, 0.234134", \
            "0.26496, 0.269011, 0.278288, 0.288173, 0.298266, 0.308393", \
            "0.3395, 0.343302, 0.352252, 0.362081, 0.372297, 0.382738" \
          );
        }
      }
    }
    pin (c2p) {
      direction : input;
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_transition : 2.5;
      capacitance : 0.0272664;
      rise_capacitance : 0.0274078;
      fall_capacitance : 0.0271251;
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_transition : 2.5;
      capacitance : 0.0230956;
      rise_capacitance : 0.0241924;
      fall_capacitance : 0.0219988;
    }
  }
}
