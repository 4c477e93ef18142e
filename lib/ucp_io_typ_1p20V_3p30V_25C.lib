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
}
