/* ucp_io_slow_1p08V_3p00V_125C: written by ucp/views/characterise.py from the extracted netlists; do not edit */

library (ucp_io_slow_1p08V_3p00V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.08);
  voltage_map (iovdd, 3);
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ucp_io_slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ucp_io_slow_1p08V_3p00V_125C;
  input_voltage (pad) {
    vih : 3;
    vil : 0;
    vimax : 3;
    vimin : 0;
  }
  input_voltage (core) {
    vih : 1.08;
    vil : 0;
    vimax : 1.08;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 3;
    vol : 0;
    vomax : 3;
    vomin : 0;
  }
  output_voltage (core) {
    voh : 1.08;
    vol : 0;
    vomax : 1.08;
    vomin : 0;
  }
  lu_table_template (delay_ucp_in_gg) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  power_lut_template (power_ucp_in_gg) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  lu_table_template (delay_ucp_in_cc) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  power_lut_template (power_ucp_in_cc) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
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
    cell_leakage_power : 6000.12;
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
      value : 7528.28;
      when : "!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1983.54;
      when : "!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 1923.66;
      when : "pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 564.772;
      when : "pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 4725.97;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1274.15;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      input_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_transition : 3.5;
      capacitance : 0.627841;
      rise_capacitance : 0.627834;
      fall_capacitance : 0.627849;
    }
    pin (p2c) {
      direction : output;
      output_voltage : "core";
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.4687;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.241258, 0.275101, 0.339793, 0.402336, 0.463833, 0.524738", \
            "0.268198, 0.301154, 0.364824, 0.427022, 0.488407, 0.549328", \
            "0.293273, 0.325413, 0.387889, 0.449396, 0.510434, 0.571141", \
            "0.313303, 0.345988, 0.40837, 0.469556, 0.530336, 0.590906", \
            "0.32955, 0.362531, 0.426446, 0.4879, 0.548679, 0.609224", \
            "0.364962, 0.39736, 0.461459, 0.524988, 0.58802, 0.649599", \
            "0.395633, 0.427608, 0.491268, 0.554808, 0.618189, 0.681386", \
            "0.44827, 0.479604, 0.542565, 0.605991, 0.669666, 0.733414", \
            "0.493254, 0.524517, 0.586821, 0.649996, 0.713756, 0.777848", \
            "0.564128, 0.595755, 0.657076, 0.719695, 0.783275, 0.847528" \
          );
        }
        rise_transition (delay_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.115276, 0.169697, 0.278689, 0.387973, 0.497488, 0.606587", \
            "0.115909, 0.170327, 0.279044, 0.388185, 0.497622, 0.606753", \
            "0.119437, 0.172703, 0.280625, 0.38886, 0.497776, 0.607473", \
            "0.127379, 0.178694, 0.285389, 0.392923, 0.500713, 0.609411", \
            "0.134399, 0.185023, 0.290198, 0.397849, 0.505498, 0.613205", \
            "0.148544, 0.198064, 0.301529, 0.408306, 0.515835, 0.624579", \
            "0.16209, 0.210023, 0.311061, 0.416525, 0.524687, 0.633111", \
            "0.186468, 0.232454, 0.329731, 0.431331, 0.537328, 0.645417", \
            "0.208354, 0.252717, 0.347202, 0.446481, 0.550111, 0.656048", \
            "0.244608, 0.286485, 0.376792, 0.472921, 0.573419, 0.677" \
          );
        }
        cell_fall (delay_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.199703, 0.215355, 0.246467, 0.277237, 0.307863, 0.338507", \
            "0.219617, 0.234808, 0.264461, 0.293444, 0.322193, 0.350834", \
            "0.23623, 0.252262, 0.282086, 0.310543, 0.338526, 0.36631", \
            "0.24711, 0.263232, 0.293492, 0.322795, 0.351257, 0.379099", \
            "0.257846, 0.273723, 0.303354, 0.33167, 0.359658, 0.387656", \
            "0.282237, 0.298438, 0.327403, 0.354511, 0.380615, 0.406519", \
            "0.302692, 0.319389, 0.349028, 0.375915, 0.401511, 0.426591", \
            "0.335102, 0.352817, 0.383763, 0.411472, 0.437481, 0.462459", \
            "0.360086, 0.378713, 0.411039, 0.439625, 0.466342, 0.491788", \
            "0.394442, 0.414313, 0.448756, 0.479092, 0.506944, 0.533389" \
          );
        }
        fall_transition (delay_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.31282, 0.34144, 0.400306, 0.459455, 0.518421, 0.577536", \
            "0.282028, 0.309021, 0.36486, 0.421253, 0.477894, 0.534891", \
            "0.269592, 0.296671, 0.351657, 0.406704, 0.462008, 0.517576", \
            "0.256669, 0.284354, 0.340268, 0.395811, 0.451027, 0.506399", \
            "0.246278, 0.273408, 0.328863, 0.384654, 0.440238, 0.495871", \
            "0.237599, 0.26092, 0.311199, 0.363834, 0.417689, 0.472041", \
            "0.24666, 0.267905, 0.313148, 0.360598, 0.409687, 0.460503", \
            "0.274567, 0.294909, 0.337313, 0.38156, 0.426342, 0.472761", \
            "0.302377, 0.323197, 0.366309, 0.409974, 0.454372, 0.499282", \
            "0.348298, 0.369914, 0.414897, 0.460332, 0.505912, 0.551269" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : iovdd;
        rise_power (power_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "-1.14637, -1.1464, -1.14642, -1.14642, -1.14642, -1.14642", \
            "-1.13923, -1.13927, -1.13934, -1.13936, -1.13938, -1.13939", \
            "-1.12563, -1.12566, -1.12571, -1.12575, -1.12577, -1.12579", \
            "-1.10916, -1.10919, -1.10922, -1.10926, -1.10929, -1.10931", \
            "-1.0911, -1.09113, -1.09115, -1.09117, -1.0912, -1.09122", \
            "-1.04212, -1.04212, -1.04215, -1.04217, -1.04217, -1.04219", \
            "-0.990455, -0.990447, -0.990463, -0.990476, -0.990479, -0.990487", \
            "-0.883862, -0.883858, -0.883881, -0.883894, -0.883886, -0.883896", \
            "-0.775272, -0.775245, -0.775234, -0.775249, -0.775246, -0.77525", \
            "-0.573535, -0.573487, -0.573464, -0.573424, -0.573401, -0.573382" \
          );
        }
        fall_power (power_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "1.5168, 1.51679, 1.5168, 1.51679, 1.51681, 1.51683", \
            "1.52813, 1.52811, 1.52811, 1.52813, 1.52812, 1.52813", \
            "1.54443, 1.54444, 1.54446, 1.54446, 1.54448, 1.54447", \
            "1.56269, 1.56272, 1.56275, 1.56277, 1.56279, 1.56282", \
            "1.582, 1.58208, 1.58215, 1.58218, 1.58218, 1.58218", \
            "1.63306, 1.63311, 1.63317, 1.63326, 1.63327, 1.63328", \
            "1.68601, 1.68601, 1.68613, 1.68619, 1.68616, 1.68619", \
            "1.79412, 1.79414, 1.7941, 1.79419, 1.79423, 1.79424", \
            "1.90372, 1.90371, 1.9037, 1.9037, 1.90379, 1.90376", \
            "2.10647, 2.10649, 2.10648, 2.10647, 2.10648, 2.10652" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : vdd;
        rise_power (power_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0694232, 0.0731403, 0.0798579, 0.0857639, 0.0911929, 0.096335", \
            "0.0749577, 0.07815, 0.084269, 0.0899818, 0.0953651, 0.100507", \
            "0.0820093, 0.0845638, 0.0898863, 0.0951757, 0.100333, 0.105361", \
            "0.0885963, 0.090724, 0.095477, 0.100437, 0.105404, 0.110314", \
            "0.0950071, 0.0967203, 0.100966, 0.105644, 0.11044, 0.115235", \
            "0.110613, 0.111545, 0.114662, 0.118547, 0.122841, 0.127371", \
            "0.125718, 0.126019, 0.128157, 0.131476, 0.135298, 0.139436", \
            "0.154734, 0.154026, 0.154584, 0.156727, 0.159735, 0.163282", \
            "0.182522, 0.181026, 0.180324, 0.181432, 0.183664, 0.186675", \
            "0.231387, 0.228694, 0.226085, 0.225701, 0.226687, 0.228581" \
          );
        }
        fall_power (power_ucp_in_gg) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.248851, 0.261984, 0.289055, 0.315478, 0.340845, 0.365198", \
            "0.21028, 0.221791, 0.245463, 0.268619, 0.290903, 0.312349", \
            "0.190483, 0.202343, 0.225363, 0.247222, 0.268068, 0.28805", \
            "0.170499, 0.183103, 0.207395, 0.22996, 0.250985, 0.270823", \
            "0.154066, 0.166009, 0.189882, 0.212692, 0.234146, 0.254383", \
            "0.136443, 0.144558, 0.162026, 0.180342, 0.198904, 0.217495", \
            "0.136193, 0.142336, 0.155578, 0.169323, 0.183403, 0.197835", \
            "0.148348, 0.153251, 0.163632, 0.174311, 0.184954, 0.1955", \
            "0.164731, 0.169255, 0.178894, 0.188733, 0.198581, 0.208245", \
            "0.197241, 0.201559, 0.210755, 0.220285, 0.229879, 0.239394" \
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
    cell_leakage_power : 5999.91;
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
      value : 7528.06;
      when : "!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1983.54;
      when : "!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 1923.45;
      when : "pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 564.772;
      when : "pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 4725.76;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1274.15;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : input;
      is_pad : true;
      input_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_transition : 3.5;
      capacitance : 0.694919;
      rise_capacitance : 0.6988;
      fall_capacitance : 0.691039;
    }
    pin (p2c) {
      direction : output;
      output_voltage : "core";
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.4687;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.241648, 0.275445, 0.340094, 0.402636, 0.464108, 0.524999", \
            "0.268575, 0.301498, 0.365134, 0.427312, 0.488708, 0.549588", \
            "0.2937, 0.325803, 0.388239, 0.449712, 0.510719, 0.571431", \
            "0.313797, 0.346426, 0.408762, 0.469901, 0.530687, 0.591242", \
            "0.330088, 0.363023, 0.426869, 0.488287, 0.54903, 0.609561", \
            "0.365598, 0.39795, 0.461973, 0.525455, 0.588448, 0.649991", \
            "0.396358, 0.428268, 0.491852, 0.555343, 0.618685, 0.681819", \
            "0.449111, 0.480403, 0.5433, 0.606647, 0.670245, 0.733977", \
            "0.494211, 0.525427, 0.587657, 0.650759, 0.714443, 0.778499", \
            "0.565243, 0.596784, 0.658067, 0.720611, 0.784109, 0.84833" \
          );
        }
        rise_transition (delay_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.115392, 0.169821, 0.278592, 0.388014, 0.497505, 0.606911", \
            "0.116013, 0.170246, 0.279076, 0.3882, 0.497668, 0.607017", \
            "0.119381, 0.172725, 0.280452, 0.38927, 0.49818, 0.607579", \
            "0.12754, 0.178726, 0.285149, 0.392907, 0.500443, 0.608727", \
            "0.134726, 0.185245, 0.290437, 0.397557, 0.505155, 0.613444", \
            "0.148928, 0.198317, 0.301703, 0.408232, 0.516291, 0.624483", \
            "0.162533, 0.210464, 0.311389, 0.416683, 0.524676, 0.633637", \
            "0.187103, 0.23295, 0.329992, 0.431714, 0.537182, 0.645841", \
            "0.209018, 0.253272, 0.347654, 0.446969, 0.550312, 0.656215", \
            "0.245592, 0.287096, 0.377453, 0.473275, 0.57369, 0.677096" \
          );
        }
        cell_fall (delay_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.200284, 0.216077, 0.247159, 0.27789, 0.308473, 0.339103", \
            "0.220386, 0.235578, 0.265115, 0.294139, 0.322863, 0.351605", \
            "0.237057, 0.253055, 0.282874, 0.311303, 0.339277, 0.367074", \
            "0.248031, 0.264115, 0.294366, 0.32368, 0.352146, 0.379937", \
            "0.258695, 0.274609, 0.304236, 0.332603, 0.360637, 0.388613", \
            "0.283226, 0.299402, 0.328437, 0.355449, 0.381626, 0.40751", \
            "0.303713, 0.320431, 0.350081, 0.376862, 0.402583, 0.427704", \
            "0.336225, 0.353971, 0.384938, 0.412664, 0.438648, 0.463592", \
            "0.361372, 0.379945, 0.412339, 0.440942, 0.467611, 0.493095", \
            "0.395864, 0.415747, 0.450256, 0.480569, 0.508418, 0.534861" \
          );
        }
        fall_transition (delay_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.313015, 0.341602, 0.400404, 0.459508, 0.518546, 0.577453", \
            "0.282177, 0.309159, 0.364983, 0.421368, 0.478027, 0.534911", \
            "0.269911, 0.296913, 0.351856, 0.406887, 0.462099, 0.517809", \
            "0.257104, 0.284716, 0.340638, 0.396056, 0.451224, 0.506628", \
            "0.246735, 0.273765, 0.329246, 0.384981, 0.440598, 0.496036", \
            "0.237637, 0.261165, 0.31137, 0.364001, 0.417978, 0.472377", \
            "0.246885, 0.268264, 0.313342, 0.36079, 0.409883, 0.460955", \
            "0.274768, 0.294983, 0.33746, 0.381712, 0.426601, 0.472773", \
            "0.30249, 0.323461, 0.366464, 0.41011, 0.454309, 0.499272", \
            "0.348533, 0.370368, 0.414944, 0.460591, 0.505979, 0.551569" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : iovdd;
        rise_power (power_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "-2.16137, -2.1614, -2.16143, -2.16143, -2.16143, -2.16143", \
            "-2.15432, -2.15437, -2.15443, -2.15445, -2.15448, -2.15449", \
            "-2.14079, -2.14082, -2.14087, -2.14091, -2.14093, -2.14095", \
            "-2.12438, -2.1244, -2.12444, -2.12448, -2.1245, -2.12453", \
            "-2.10636, -2.10638, -2.1064, -2.10644, -2.10646, -2.10649", \
            "-2.05744, -2.0575, -2.05753, -2.05754, -2.05754, -2.05755", \
            "-2.0059, -2.00591, -2.00592, -2.00595, -2.00595, -2.00597", \
            "-1.89948, -1.89947, -1.89947, -1.89951, -1.8995, -1.89948", \
            "-1.79101, -1.791, -1.79097, -1.79098, -1.79098, -1.79099", \
            "-1.58948, -1.58945, -1.58942, -1.58939, -1.58937, -1.58935" \
          );
        }
        fall_power (power_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "2.5327, 2.53271, 2.53275, 2.53272, 2.53277, 2.53272", \
            "2.54402, 2.54406, 2.54403, 2.54403, 2.54403, 2.54403", \
            "2.56033, 2.56032, 2.56037, 2.56034, 2.56035, 2.56036", \
            "2.57856, 2.57856, 2.57861, 2.57863, 2.57865, 2.57865", \
            "2.59783, 2.59788, 2.59795, 2.598, 2.59799, 2.598", \
            "2.64883, 2.64887, 2.64893, 2.64898, 2.64903, 2.64907", \
            "2.70174, 2.70175, 2.70185, 2.70187, 2.70189, 2.70192", \
            "2.80984, 2.80986, 2.80982, 2.80991, 2.80995, 2.80991", \
            "2.91938, 2.91939, 2.91937, 2.91937, 2.91941, 2.91945", \
            "3.12208, 3.1221, 3.12208, 3.12208, 3.12208, 3.12214" \
          );
        }
      }
      internal_power () {
        related_pin : "pad";
        related_pg_pin : vdd;
        rise_power (power_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0675008, 0.0711882, 0.0778793, 0.0837841, 0.0892018, 0.094331", \
            "0.0730321, 0.0762055, 0.0823009, 0.0880004, 0.0933762, 0.0985137", \
            "0.0801117, 0.082646, 0.0879436, 0.0932064, 0.0983662, 0.103383", \
            "0.0867271, 0.0888325, 0.0935521, 0.0984974, 0.103443, 0.108348", \
            "0.0931617, 0.0948552, 0.0990517, 0.103716, 0.108494, 0.113294", \
            "0.108816, 0.109724, 0.1128, 0.116663, 0.120948, 0.125451", \
            "0.123966, 0.12423, 0.126331, 0.129621, 0.133427, 0.137542", \
            "0.153029, 0.1523, 0.152829, 0.154928, 0.157898, 0.161438", \
            "0.180879, 0.179349, 0.178613, 0.179687, 0.181876, 0.184873", \
            "0.229823, 0.227072, 0.224443, 0.224013, 0.224963, 0.226846" \
          );
        }
        fall_power (power_ucp_in_cc) {
          index_1 ("0.12, 0.24, 0.36, 0.48, 0.6, 0.9, 1.2, 1.8, 2.4, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.250931, 0.26406, 0.291083, 0.317476, 0.342835, 0.3671", \
            "0.212417, 0.22391, 0.247567, 0.270705, 0.292978, 0.314398", \
            "0.192731, 0.204549, 0.227534, 0.24937, 0.270189, 0.290182", \
            "0.172855, 0.185424, 0.209677, 0.232185, 0.253194, 0.273019", \
            "0.156393, 0.168339, 0.192174, 0.214983, 0.236423, 0.256621", \
            "0.138645, 0.146763, 0.164261, 0.18255, 0.201178, 0.219791", \
            "0.138318, 0.144483, 0.157722, 0.171462, 0.185577, 0.200033", \
            "0.15042, 0.155318, 0.165719, 0.176394, 0.187025, 0.197567", \
            "0.166778, 0.171317, 0.180944, 0.190788, 0.200605, 0.210304", \
            "0.199268, 0.203579, 0.212763, 0.222296, 0.231885, 0.241431" \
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
    cell_leakage_power : 3819.71;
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
      value : 3819.71;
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
    cell_leakage_power : 169.371;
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
      value : 169.371;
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
    cell_leakage_power : 169.371;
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
      value : 169.371;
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
    cell_leakage_power : 882.181;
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
      value : 882.181;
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
