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
      value : 659.424;
      when : "c2p_en&c2p";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 2.48059e+06;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 704.947;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : inout;
      function : "c2p";
      three_state : "!c2p_en";
      drive_current : 4;
      output_voltage : "pad";
      max_capacitance : 4.7506;
      is_pad : true;
      input_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_transition : 3.5;
      capacitance : 0.795532;
      rise_capacitance : 0.80318;
      fall_capacitance : 0.787884;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.32933, 2.44013, 2.54346, 2.6414, 2.91538, 3.17318", \
            "2.35142, 2.46173, 2.56477, 2.66251, 2.93616, 3.19378", \
            "2.3702, 2.47997, 2.5827, 2.68023, 2.95351, 3.21097", \
            "2.41388, 2.5225, 2.62448, 2.7215, 2.99393, 3.25093", \
            "2.48891, 2.5941, 2.69389, 2.78941, 3.05925, 3.31492", \
            "2.60317, 2.70201, 2.7976, 2.89014, 3.15474, 3.40764", \
            "2.77043, 2.8599, 2.94823, 3.03549, 3.29032, 3.53783" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.55855, 0.733739, 0.902117, 1.06734, 1.55664, 2.04264", \
            "0.558807, 0.733744, 0.901998, 1.06713, 1.55603, 2.0423", \
            "0.559463, 0.733897, 0.901886, 1.06676, 1.5557, 2.04185", \
            "0.5608, 0.734515, 0.901774, 1.06625, 1.55446, 2.04106", \
            "0.565295, 0.736779, 0.90242, 1.06563, 1.55168, 2.03849", \
            "0.578917, 0.744891, 0.907266, 1.06804, 1.54867, 2.03376", \
            "0.613964, 0.770623, 0.926464, 1.08198, 1.55236, 2.03019" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.94417, 2.04245, 2.13544, 2.22671, 2.49928, 2.77292", \
            "1.9655, 2.06365, 2.15661, 2.24772, 2.5202, 2.79367", \
            "1.98339, 2.08141, 2.17422, 2.26526, 2.53738, 2.81074", \
            "2.02318, 2.12077, 2.21318, 2.30378, 2.57504, 2.84797", \
            "2.08927, 2.1863, 2.27805, 2.36797, 2.63773, 2.90965", \
            "2.1906, 2.28663, 2.37748, 2.46621, 2.73289, 3.00296", \
            "2.33037, 2.42504, 2.51389, 2.60039, 2.86118, 3.12738" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.489044, 0.642327, 0.801947, 0.965983, 1.47358, 1.99459", \
            "0.489863, 0.642921, 0.802322, 0.966342, 1.47387, 1.99495", \
            "0.491382, 0.644126, 0.803431, 0.967218, 1.47446, 1.99513", \
            "0.495427, 0.647356, 0.806022, 0.969477, 1.47553, 1.99624", \
            "0.503529, 0.653661, 0.811409, 0.973997, 1.47892, 1.99823", \
            "0.520508, 0.66737, 0.822885, 0.983943, 1.48564, 2.00254", \
            "0.556798, 0.69741, 0.848451, 1.00646, 1.50175, 2.01434" \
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
            "2.23882, 2.37813, 2.49696, 2.60467, 2.89395, 3.15884", \
            "2.25891, 2.39813, 2.51702, 2.6248, 2.91398, 3.17898", \
            "2.27428, 2.41358, 2.53245, 2.64011, 2.92941, 3.19431", \
            "2.30836, 2.44766, 2.56651, 2.6742, 2.96345, 3.22837", \
            "2.36211, 2.50133, 2.62028, 2.72802, 3.01726, 3.2822", \
            "2.43937, 2.57858, 2.6975, 2.80514, 3.09445, 3.35939", \
            "2.54261, 2.68178, 2.80069, 2.90838, 3.19759, 3.46256" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.60521, 0.778706, 0.942413, 1.10324, 1.57932, 2.05684", \
            "0.60564, 0.77869, 0.942407, 1.10322, 1.5794, 2.05649", \
            "0.605774, 0.778739, 0.942444, 1.10318, 1.57918, 2.05671", \
            "0.605298, 0.778705, 0.942499, 1.103, 1.57943, 2.05627", \
            "0.605314, 0.778725, 0.942482, 1.10323, 1.5793, 2.05629", \
            "0.605366, 0.778242, 0.942844, 1.10324, 1.57943, 2.05641", \
            "0.605596, 0.778641, 0.94246, 1.10321, 1.57936, 2.05659" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.91163, 2.02549, 2.12878, 2.22733, 2.51192, 2.79154", \
            "1.93614, 2.04998, 2.15331, 2.25187, 2.5364, 2.81611", \
            "1.95879, 2.07262, 2.17583, 2.27446, 2.55905, 2.83868", \
            "2.0057, 2.11952, 2.22289, 2.32145, 2.60619, 2.88571", \
            "2.07417, 2.18804, 2.2914, 2.38995, 2.67463, 2.95424", \
            "2.17159, 2.28551, 2.38888, 2.48741, 2.77227, 3.0519", \
            "2.30923, 2.42328, 2.52658, 2.62533, 2.91016, 3.18985" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.474291, 0.631973, 0.793962, 0.959766, 1.47122, 1.9948", \
            "0.474277, 0.632097, 0.794001, 0.959879, 1.47119, 1.99479", \
            "0.474484, 0.632155, 0.794153, 0.959885, 1.47122, 1.99425", \
            "0.474442, 0.632396, 0.794243, 0.959966, 1.47128, 1.99448", \
            "0.475145, 0.632813, 0.794468, 0.960123, 1.47123, 1.99483", \
            "0.476015, 0.633398, 0.794862, 0.96047, 1.47162, 1.99441", \
            "0.478028, 0.634488, 0.795754, 0.961048, 1.47155, 1.99506" \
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
            "2.38732, 2.48698, 2.59007, 2.69536, 3.01762, 3.34437", \
            "2.41086, 2.51051, 2.61362, 2.71888, 3.04115, 3.36788", \
            "2.43229, 2.53194, 2.63507, 2.74032, 3.06259, 3.38931", \
            "2.47592, 2.57555, 2.67865, 2.78389, 3.10615, 3.4329", \
            "2.53596, 2.6356, 2.73873, 2.84399, 3.16626, 3.49301", \
            "2.61373, 2.71336, 2.81649, 2.92179, 3.24401, 3.57074", \
            "2.71132, 2.81095, 2.91407, 3.01933, 3.3416, 3.66832" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "3.93779, 6.13482, 8.32985, 10.5339, 17.1236, 23.7289", \
            "3.93779, 6.13346, 8.33369, 10.5342, 17.1253, 23.7282", \
            "3.93777, 6.13483, 8.33361, 10.5318, 17.1297, 23.7261", \
            "3.93715, 6.13484, 8.33329, 10.5341, 17.1243, 23.7266", \
            "3.93691, 6.13487, 8.33247, 10.5287, 17.124, 23.7289", \
            "3.93715, 6.13486, 8.33052, 10.5341, 17.1234, 23.728", \
            "3.93776, 6.13485, 8.33002, 10.5342, 17.1303, 23.7289" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.02756, 2.12637, 2.22507, 2.32648, 2.64123, 2.96387", \
            "2.05171, 2.15075, 2.24916, 2.35069, 2.66549, 2.98804", \
            "2.07399, 2.17278, 2.27146, 2.3729, 2.68766, 3.01029", \
            "2.12467, 2.22351, 2.32203, 2.42352, 2.73829, 3.06094", \
            "2.21059, 2.30958, 2.40833, 2.50982, 2.82455, 3.14705", \
            "2.3476, 2.44639, 2.54502, 2.64652, 2.96139, 3.28398", \
            "2.54545, 2.64436, 2.74298, 2.84449, 3.1593, 3.48194" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "3.94116, 6.1255, 8.31991, 10.5131, 17.1034, 23.6906", \
            "3.94003, 6.12646, 8.31868, 10.5158, 17.1025, 23.692", \
            "3.94113, 6.12522, 8.31872, 10.5131, 17.1025, 23.6922", \
            "3.94003, 6.12605, 8.32166, 10.5133, 17.1038, 23.6919", \
            "3.93997, 6.12749, 8.3187, 10.5166, 17.1033, 23.6894", \
            "3.94145, 6.12629, 8.31825, 10.5132, 17.1039, 23.6926", \
            "3.94085, 6.12655, 8.32082, 10.5142, 17.104, 23.6935" \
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
            "19.1229, 18.5413, 18.1463, 17.864, 17.3674, 17.1374", \
            "19.2098, 18.6171, 18.2125, 17.9235, 17.4151, 17.1736", \
            "19.3004, 18.6959, 18.2819, 17.9866, 17.4628, 17.2152", \
            "19.5159, 18.8836, 18.4487, 18.1363, 17.5771, 17.3032", \
            "20.1829, 19.4695, 18.9744, 18.609, 17.9419, 17.5991", \
            "21.5743, 20.7046, 20.0847, 19.62, 18.7377, 18.253", \
            "24.3106, 23.1786, 22.3422, 21.697, 20.4093, 19.656" \
          );
        }
        fall_power (power_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "12.8527, 12.2357, 11.8483, 11.5868, 11.1687, 11.0088", \
            "12.9104, 12.286, 11.8926, 11.6269, 11.2003, 11.0348", \
            "13.0259, 12.3858, 11.9811, 11.7069, 11.2632, 11.0871", \
            "13.3234, 12.6455, 12.2119, 11.9152, 11.4262, 11.2223", \
            "13.8883, 13.1353, 12.6476, 12.3084, 11.7356, 11.4788", \
            "15.0459, 14.1493, 13.5459, 13.1228, 12.3793, 12.0157", \
            "17.3956, 16.2306, 15.4241, 14.8368, 13.7463, 13.1653" \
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
            "0.22153, 0.242659, 0.261415, 0.278797, 0.326863, 0.372293", \
            "0.219674, 0.240803, 0.25958, 0.276976, 0.325087, 0.370526", \
            "0.218728, 0.239861, 0.258656, 0.276089, 0.324227, 0.369674", \
            "0.217763, 0.238894, 0.257757, 0.275212, 0.323445, 0.36894", \
            "0.218115, 0.239203, 0.258175, 0.275755, 0.324238, 0.369847", \
            "0.222248, 0.242952, 0.262057, 0.27985, 0.328793, 0.374614", \
            "0.235754, 0.254963, 0.273845, 0.291801, 0.341471, 0.387714" \
          );
        }
        fall_power (power_ucp_bidir_cc_drive) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.299337, 0.293847, 0.297319, 0.304649, 0.333827, 0.366101", \
            "0.297203, 0.291647, 0.295101, 0.302412, 0.331612, 0.363893", \
            "0.296334, 0.290929, 0.29437, 0.301666, 0.330875, 0.363174", \
            "0.295591, 0.290029, 0.293479, 0.300787, 0.329978, 0.362277", \
            "0.295593, 0.29058, 0.293976, 0.301267, 0.330492, 0.36277", \
            "0.299112, 0.294724, 0.298098, 0.305466, 0.334753, 0.367199", \
            "0.310582, 0.307314, 0.310865, 0.317818, 0.347211, 0.379258" \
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
            "0.169179, 0.189041, 0.228009, 0.266362, 0.304368, 0.342143", \
            "0.19143, 0.210326, 0.247744, 0.285069, 0.322395, 0.359717", \
            "0.218793, 0.237105, 0.274201, 0.31172, 0.348975, 0.385914", \
            "0.229637, 0.247515, 0.283868, 0.32095, 0.358402, 0.395992", \
            "0.252608, 0.269767, 0.304806, 0.340849, 0.377583, 0.414765", \
            "0.271357, 0.288332, 0.322427, 0.35767, 0.393805, 0.430547", \
            "0.32591, 0.342979, 0.375383, 0.408475, 0.442663, 0.477824", \
            "0.360916, 0.378603, 0.411069, 0.442946, 0.47583, 0.50984" \
          );
        }
        rise_transition (delay_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0742473, 0.108796, 0.179, 0.249111, 0.319599, 0.390232", \
            "0.0790689, 0.111897, 0.180762, 0.25063, 0.320936, 0.391005", \
            "0.0985961, 0.129661, 0.193899, 0.260214, 0.329112, 0.398817", \
            "0.107429, 0.137435, 0.200588, 0.266013, 0.333357, 0.402358", \
            "0.128437, 0.156681, 0.216277, 0.279439, 0.345037, 0.412401", \
            "0.1482, 0.175184, 0.232385, 0.293078, 0.356847, 0.42266", \
            "0.217804, 0.241191, 0.292207, 0.347129, 0.405331, 0.465978", \
            "0.274426, 0.295437, 0.34275, 0.394649, 0.449157, 0.50657" \
          );
        }
        cell_fall (delay_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.140414, 0.149939, 0.16825, 0.185888, 0.203262, 0.220544", \
            "0.16081, 0.170776, 0.189099, 0.20633, 0.223144, 0.239794", \
            "0.187267, 0.197526, 0.215871, 0.232863, 0.249361, 0.265746", \
            "0.198752, 0.209216, 0.227791, 0.244689, 0.260793, 0.276652", \
            "0.223354, 0.23445, 0.253752, 0.271066, 0.287267, 0.30285", \
            "0.243942, 0.255563, 0.275733, 0.293541, 0.310147, 0.325978", \
            "0.306008, 0.319109, 0.3418, 0.361637, 0.379811, 0.396863", \
            "0.348633, 0.362643, 0.386971, 0.408222, 0.427548, 0.445619" \
          );
        }
        fall_transition (delay_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.164225, 0.180512, 0.213966, 0.247663, 0.281541, 0.315509", \
            "0.155259, 0.171256, 0.203725, 0.236333, 0.269053, 0.301996", \
            "0.142968, 0.157882, 0.189512, 0.221856, 0.254419, 0.28747", \
            "0.145398, 0.158631, 0.187552, 0.218112, 0.249729, 0.281918", \
            "0.16006, 0.172159, 0.197933, 0.224723, 0.252586, 0.281488", \
            "0.176535, 0.188685, 0.213876, 0.239934, 0.26658, 0.293859", \
            "0.233768, 0.246723, 0.273988, 0.301605, 0.32916, 0.356399", \
            "0.277235, 0.290615, 0.31934, 0.348944, 0.378419, 0.407729" \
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
            "2.39877, 2.45575, 2.56862", \
            "2.48623, 2.54322, 2.65607", \
            "2.86169, 2.91842, 3.03092" \
          );
        }
        rise_transition (delay_ucp_bidir_cc_loop) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.024, 0.096, 0.24");
          values ( \
            "0.0825227, 0.183177, 0.393698", \
            "0.0823716, 0.182977, 0.393501", \
            "0.0833207, 0.183435, 0.393803" \
          );
        }
        cell_fall (delay_ucp_bidir_cc_loop) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.024, 0.096, 0.24");
          values ( \
            "1.98661, 2.01475, 2.06555", \
            "2.06643, 2.09455, 2.14535", \
            "2.38315, 2.41122, 2.46165" \
          );
        }
        fall_transition (delay_ucp_bidir_cc_loop) {
          index_1 ("0.02, 0.33, 2.5");
          index_2 ("0.024, 0.096, 0.24");
          values ( \
            "0.147951, 0.197114, 0.296659", \
            "0.14754, 0.196634, 0.296145", \
            "0.144311, 0.192669, 0.292024" \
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
            "-3.38145, -3.38152, -3.3816, -3.38164, -3.38168, -3.38168", \
            "-3.35288, -3.35292, -3.353, -3.35304, -3.35308, -3.3531", \
            "-3.27487, -3.27485, -3.27486, -3.27486, -3.27488, -3.27488", \
            "-3.23179, -3.23177, -3.23176, -3.23176, -3.23178, -3.23177", \
            "-3.11987, -3.11986, -3.11984, -3.11983, -3.11983, -3.11984", \
            "-3.00524, -3.00524, -3.0052, -3.00519, -3.00517, -3.00515", \
            "-2.53674, -2.53664, -2.53653, -2.53642, -2.53631, -2.53623", \
            "-2.10098, -2.10084, -2.10063, -2.10048, -2.10038, -2.10025" \
          );
        }
        fall_power (power_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "3.85893, 3.859, 3.85896, 3.85889, 3.85888, 3.85887", \
            "3.89418, 3.89416, 3.89417, 3.89417, 3.89416, 3.89414", \
            "3.97954, 3.97962, 3.97979, 3.97993, 3.98002, 3.98004", \
            "4.02503, 4.02504, 4.02517, 4.02526, 4.02533, 4.0254", \
            "4.14113, 4.1411, 4.1411, 4.14116, 4.14125, 4.14126", \
            "4.25858, 4.25857, 4.25853, 4.2585, 4.25854, 4.25856", \
            "4.73304, 4.73305, 4.73305, 4.73304, 4.73304, 4.73305", \
            "5.17139, 5.1714, 5.17146, 5.17145, 5.17143, 5.17141" \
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
            "0.0924642, 0.0957235, 0.102534, 0.109205, 0.115677, 0.121975", \
            "0.108751, 0.110599, 0.115342, 0.120738, 0.126395, 0.132159", \
            "0.140221, 0.14022, 0.142043, 0.145362, 0.149549, 0.154218", \
            "0.15545, 0.154758, 0.155482, 0.157929, 0.161363, 0.165474", \
            "0.192377, 0.190349, 0.188781, 0.189323, 0.191298, 0.194188", \
            "0.227926, 0.224893, 0.221494, 0.220539, 0.221209, 0.222909", \
            "0.361287, 0.355529, 0.347366, 0.342095, 0.338797, 0.337049", \
            "0.476006, 0.468652, 0.457736, 0.44983, 0.444035, 0.439989" \
          );
        }
        fall_power (power_ucp_bidir_cc) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.235943, 0.248724, 0.27464, 0.29978, 0.323827, 0.346788", \
            "0.206683, 0.219486, 0.244074, 0.267151, 0.288991, 0.309799", \
            "0.163115, 0.173433, 0.195397, 0.21769, 0.239546, 0.260679", \
            "0.159557, 0.167467, 0.184844, 0.203258, 0.222115, 0.241224", \
            "0.169359, 0.174893, 0.186929, 0.199453, 0.212182, 0.225066", \
            "0.186443, 0.191266, 0.201728, 0.212525, 0.223393, 0.234132", \
            "0.264967, 0.269012, 0.278289, 0.288176, 0.29826, 0.308389", \
            "0.339497, 0.343303, 0.352251, 0.362076, 0.372303, 0.382766" \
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
      capacitance : 0.0272672;
      rise_capacitance : 0.0274089;
      fall_capacitance : 0.0271255;
    }
    pin (c2p_en) {
      direction : input;
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_transition : 2.5;
      capacitance : 0.0230968;
      rise_capacitance : 0.0241947;
      fall_capacitance : 0.0219989;
    }
  }
}
