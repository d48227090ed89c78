/* aglay_dand2_1 in the domino form, written for tests/test_verilog.py; its table values are invented, not measured */
library (domino_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1.5;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
    index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.022, 0.047, 0.1");
  }
  lu_table_template (constraint_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
    index_2 ("0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5");
  }
  cell (aglay_dand2_1) {
    area : 8;
    cell_leakage_power : 310;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0034;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.0034;
      max_transition : 1.5;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0021;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_7x7) {
          values ( \
            "0.006, 0.004, 0, -0.008, -0.028, -0.068, -0.143", \
            "0.012, 0.01, 0.006, -0.002, -0.022, -0.062, -0.137", \
            "0.024, 0.022, 0.018, 0.01, -0.01, -0.05, -0.125", \
            "0.048, 0.046, 0.042, 0.034, 0.014, -0.026, -0.101", \
            "0.108, 0.106, 0.102, 0.094, 0.074, 0.034, -0.041", \
            "0.228, 0.226, 0.222, 0.214, 0.194, 0.154, 0.079", \
            "0.453, 0.451, 0.447, 0.439, 0.419, 0.379, 0.304" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "-0.0235, -0.0195, -0.0115, 0.0045, 0.0445, 0.1245, 0.2745", \
            "-0.0245, -0.0205, -0.0125, 0.0035, 0.0435, 0.1235, 0.2735", \
            "-0.0265, -0.0225, -0.0145, 0.0015, 0.0415, 0.1215, 0.2715", \
            "-0.0305, -0.0265, -0.0185, -0.0025, 0.0375, 0.1175, 0.2675", \
            "-0.0405, -0.0365, -0.0285, -0.0125, 0.0275, 0.1075, 0.2575", \
            "-0.0605, -0.0565, -0.0485, -0.0325, 0.0075, 0.0875, 0.2375", \
            "-0.098, -0.094, -0.086, -0.07, -0.03, 0.05, 0.2" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0022;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_7x7) {
          values ( \
            "-0.028, -0.03, -0.034, -0.042, -0.062, -0.102, -0.177", \
            "-0.022, -0.024, -0.028, -0.036, -0.056, -0.096, -0.171", \
            "-0.01, -0.012, -0.016, -0.024, -0.044, -0.084, -0.159", \
            "0.014, 0.012, 0.008, 0, -0.02, -0.06, -0.135", \
            "0.074, 0.072, 0.068, 0.06, 0.04, 0, -0.075", \
            "0.194, 0.192, 0.188, 0.18, 0.16, 0.12, 0.045", \
            "0.419, 0.417, 0.413, 0.405, 0.385, 0.345, 0.27" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0115, 0.0155, 0.0235, 0.0395, 0.0795, 0.1595, 0.3095", \
            "0.0105, 0.0145, 0.0225, 0.0385, 0.0785, 0.1585, 0.3085", \
            "0.0085, 0.0125, 0.0205, 0.0365, 0.0765, 0.1565, 0.3065", \
            "0.0045, 0.0085, 0.0165, 0.0325, 0.0725, 0.1525, 0.3025", \
            "-0.0055, -0.0015, 0.0065, 0.0225, 0.0625, 0.1425, 0.2925", \
            "-0.0255, -0.0215, -0.0135, 0.0025, 0.0425, 0.1225, 0.2725", \
            "-0.063, -0.059, -0.051, -0.035, 0.005, 0.085, 0.235" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "CLK & A & B";
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0668, 0.0729, 0.0881, 0.1247, 0.1979, 0.3504, 0.6737", \
            "0.0701, 0.0762, 0.0915, 0.1281, 0.2013, 0.3538, 0.6771", \
            "0.077, 0.0831, 0.0983, 0.1349, 0.2081, 0.3606, 0.6839", \
            "0.0905, 0.0966, 0.1119, 0.1485, 0.2217, 0.3742, 0.6975", \
            "0.1245, 0.1306, 0.1459, 0.1825, 0.2557, 0.4082, 0.7315", \
            "0.1925, 0.1986, 0.2139, 0.2505, 0.3237, 0.4762, 0.7995", \
            "0.3201, 0.3261, 0.3414, 0.378, 0.4512, 0.6037, 0.927" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0264, 0.0362, 0.0607, 0.1195, 0.2371, 0.4821, 1.0015", \
            "0.0274, 0.0372, 0.0617, 0.1205, 0.2381, 0.4831, 1.0025", \
            "0.0294, 0.0392, 0.0637, 0.1225, 0.2401, 0.4851, 1.0045", \
            "0.0334, 0.0432, 0.0677, 0.1265, 0.2441, 0.4891, 1.0085", \
            "0.0434, 0.0532, 0.0777, 0.1365, 0.2541, 0.4991, 1.0185", \
            "0.0634, 0.0732, 0.0977, 0.1565, 0.2741, 0.5191, 1.0385", \
            "0.1009, 0.1107, 0.1352, 0.194, 0.3116, 0.5566, 1.076" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0519, 0.0693, 0.1131, 0.2181, 0.4281, 0.8656, 1.7931", \
            "0.0561, 0.0736, 0.1173, 0.2223, 0.4323, 0.8698, 1.7973", \
            "0.0645, 0.0819, 0.1257, 0.2307, 0.4407, 0.8782, 1.8057", \
            "0.0813, 0.0988, 0.1425, 0.2475, 0.4575, 0.895, 1.8225", \
            "0.1232, 0.1407, 0.1845, 0.2895, 0.4995, 0.937, 1.8645", \
            "0.2073, 0.2248, 0.2685, 0.3735, 0.5835, 1.021, 1.9485", \
            "0.3647, 0.3822, 0.426, 0.531, 0.741, 1.1785, 2.106" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0339, 0.0649, 0.1424, 0.3284, 0.7004, 1.4754, 3.1184", \
            "0.0347, 0.0657, 0.1432, 0.3292, 0.7012, 1.4762, 3.1192", \
            "0.0363, 0.0673, 0.1448, 0.3308, 0.7028, 1.4778, 3.1208", \
            "0.0395, 0.0705, 0.148, 0.334, 0.706, 1.481, 3.124", \
            "0.0475, 0.0785, 0.156, 0.342, 0.714, 1.489, 3.132", \
            "0.0635, 0.0945, 0.172, 0.358, 0.73, 1.505, 3.148", \
            "0.0935, 0.1245, 0.202, 0.388, 0.76, 1.535, 3.178" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_7x7) {
          values ( \
            "0.0593, 0.0655, 0.0807, 0.1173, 0.1905, 0.343, 0.6663", \
            "0.0639, 0.0701, 0.0853, 0.1219, 0.1951, 0.3476, 0.6709", \
            "0.0731, 0.0793, 0.0945, 0.1311, 0.2043, 0.3568, 0.6801", \
            "0.0915, 0.0977, 0.1129, 0.1495, 0.2227, 0.3752, 0.6985", \
            "0.1376, 0.1436, 0.1589, 0.1955, 0.2687, 0.4212, 0.7445", \
            "0.2296, 0.2356, 0.2509, 0.2875, 0.3607, 0.5132, 0.8365", \
            "0.4021, 0.4082, 0.4234, 0.46, 0.5332, 0.6857, 1.009" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0275, 0.0373, 0.0618, 0.1206, 0.2382, 0.4832, 1.0026", \
            "0.0287, 0.0385, 0.063, 0.1218, 0.2394, 0.4844, 1.0038", \
            "0.0311, 0.0409, 0.0654, 0.1242, 0.2418, 0.4868, 1.0062", \
            "0.0359, 0.0457, 0.0702, 0.129, 0.2466, 0.4916, 1.011", \
            "0.0479, 0.0577, 0.0822, 0.141, 0.2586, 0.5036, 1.023", \
            "0.0719, 0.0817, 0.1062, 0.165, 0.2826, 0.5276, 1.047", \
            "0.1169, 0.1267, 0.1512, 0.21, 0.3276, 0.5726, 1.092" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_7x7) {
          values ( \
            "0.0636, 0.0697, 0.0849, 0.1215, 0.1947, 0.3472, 0.6705", \
            "0.0685, 0.0747, 0.0899, 0.1265, 0.1997, 0.3522, 0.6755", \
            "0.0786, 0.0847, 0.0999, 0.1365, 0.2097, 0.3622, 0.6855", \
            "0.0985, 0.1047, 0.1199, 0.1565, 0.2297, 0.3822, 0.7055", \
            "0.1485, 0.1546, 0.1699, 0.2065, 0.2797, 0.4322, 0.7555", \
            "0.2485, 0.2546, 0.2699, 0.3065, 0.3797, 0.5322, 0.8555", \
            "0.436, 0.4421, 0.4574, 0.494, 0.5672, 0.7197, 1.043" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0285, 0.0383, 0.0628, 0.1216, 0.2392, 0.4842, 1.0036", \
            "0.0297, 0.0395, 0.064, 0.1228, 0.2404, 0.4854, 1.0048", \
            "0.0321, 0.0419, 0.0664, 0.1252, 0.2428, 0.4878, 1.0072", \
            "0.0369, 0.0467, 0.0712, 0.13, 0.2476, 0.4926, 1.012", \
            "0.0489, 0.0587, 0.0832, 0.142, 0.2596, 0.5046, 1.024", \
            "0.0729, 0.0827, 0.1072, 0.166, 0.2836, 0.5286, 1.048", \
            "0.1179, 0.1277, 0.1522, 0.211, 0.3286, 0.5736, 1.093" \
          );
        }
      }
    }
  }
}
