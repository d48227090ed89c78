/* aglay_dlat_1 in the latch form, written for tests/test_verilog.py; its table values are invented, not measured */
library (latch_typ_1p20V_25C) {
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
  cell (aglay_dlat_1) {
    area : 12.9024;
    cell_leakage_power : 402;
    pin (D) {
      direction : input;
      capacitance : 0.0051;
      rise_capacitance : 0.0051;
      fall_capacitance : 0.0051;
      max_transition : 1.5;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0312, 0.0252, 0.0192, 0.0132, 0.0072, 0.0012, -0.0048", \
            "0.0422, 0.0362, 0.0302, 0.0242, 0.0182, 0.0122, 0.0062", \
            "0.0532, 0.0472, 0.0412, 0.0352, 0.0292, 0.0232, 0.0172", \
            "0.0642, 0.0582, 0.0522, 0.0462, 0.0402, 0.0342, 0.0282", \
            "0.0752, 0.0692, 0.0632, 0.0572, 0.0512, 0.0452, 0.0392", \
            "0.0862, 0.0802, 0.0742, 0.0682, 0.0622, 0.0562, 0.0502", \
            "0.0972, 0.0912, 0.0852, 0.0792, 0.0732, 0.0672, 0.0612" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.0455, 0.0389, 0.0323, 0.0257, 0.0191, 0.0125, 0.0059", \
            "0.0587, 0.0521, 0.0455, 0.0389, 0.0323, 0.0257, 0.0191", \
            "0.0719, 0.0653, 0.0587, 0.0521, 0.0455, 0.0389, 0.0323", \
            "0.0851, 0.0785, 0.0719, 0.0653, 0.0587, 0.0521, 0.0455", \
            "0.0983, 0.0917, 0.0851, 0.0785, 0.0719, 0.0653, 0.0587", \
            "0.1115, 0.1049, 0.0983, 0.0917, 0.0851, 0.0785, 0.0719", \
            "0.1247, 0.1181, 0.1115, 0.1049, 0.0983, 0.0917, 0.0851" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "-0.0253, -0.0163, -0.0073, 0.0017, 0.0107, 0.0197, 0.0287", \
            "-0.0323, -0.0233, -0.0143, -0.0053, 0.0037, 0.0127, 0.0217", \
            "-0.0393, -0.0303, -0.0213, -0.0123, -0.0033, 0.0057, 0.0147", \
            "-0.0463, -0.0373, -0.0283, -0.0193, -0.0103, -0.0013, 0.0077", \
            "-0.0533, -0.0443, -0.0353, -0.0263, -0.0173, -0.0083, 0.0007", \
            "-0.0603, -0.0513, -0.0423, -0.0333, -0.0243, -0.0153, -0.0063", \
            "-0.0673, -0.0583, -0.0493, -0.0403, -0.0313, -0.0223, -0.0133" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.0034, 0.0133, 0.0232, 0.0331, 0.043, 0.0529, 0.0628", \
            "-0.005, 0.0049, 0.0148, 0.0247, 0.0346, 0.0445, 0.0544", \
            "-0.0134, -0.0035, 0.0064, 0.0163, 0.0262, 0.0361, 0.046", \
            "-0.0218, -0.0119, -0.002, 0.0079, 0.0178, 0.0277, 0.0376", \
            "-0.0302, -0.0203, -0.0104, -0.0005, 0.0094, 0.0193, 0.0292", \
            "-0.0386, -0.0287, -0.0188, -0.0089, 0.001, 0.0109, 0.0208", \
            "-0.047, -0.0371, -0.0272, -0.0173, -0.0074, 0.0025, 0.0124" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0052;
      rise_capacitance : 0.0052;
      fall_capacitance : 0.0052;
      max_transition : 1.5;
      min_pulse_width () {
        constraint_high : 0.0915;
        constraint_low : 0.1203;
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          values ( \
            "0.013, 0.03, 0.047, 0.064, 0.081, 0.098, 0.115", \
            "0.0237, 0.0414, 0.0591, 0.0768, 0.0945, 0.1122, 0.1299", \
            "0.0344, 0.0528, 0.0712, 0.0896, 0.108, 0.1264, 0.1448", \
            "0.0451, 0.0642, 0.0833, 0.1024, 0.1215, 0.1406, 0.1597", \
            "0.0558, 0.0756, 0.0954, 0.1152, 0.135, 0.1548, 0.1746", \
            "0.0665, 0.087, 0.1075, 0.128, 0.1485, 0.169, 0.1895", \
            "0.0772, 0.0984, 0.1196, 0.1408, 0.162, 0.1832, 0.2044" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "-0.0128, 0.0106, 0.034, 0.0574, 0.0808, 0.1042, 0.1276", \
            "-0.0101, 0.0135, 0.0371, 0.0607, 0.0843, 0.1079, 0.1315", \
            "-0.0074, 0.0164, 0.0402, 0.064, 0.0878, 0.1116, 0.1354", \
            "-0.0047, 0.0193, 0.0433, 0.0673, 0.0913, 0.1153, 0.1393", \
            "-0.002, 0.0222, 0.0464, 0.0706, 0.0948, 0.119, 0.1432", \
            "0.0007, 0.0251, 0.0495, 0.0739, 0.0983, 0.1227, 0.1471", \
            "0.0034, 0.028, 0.0526, 0.0772, 0.1018, 0.1264, 0.151" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0342, 0.0495, 0.0648, 0.0801, 0.0954, 0.1107, 0.126", \
            "0.0467, 0.0629, 0.0791, 0.0953, 0.1115, 0.1277, 0.1439", \
            "0.0592, 0.0763, 0.0934, 0.1105, 0.1276, 0.1447, 0.1618", \
            "0.0717, 0.0897, 0.1077, 0.1257, 0.1437, 0.1617, 0.1797", \
            "0.0842, 0.1031, 0.122, 0.1409, 0.1598, 0.1787, 0.1976", \
            "0.0967, 0.1165, 0.1363, 0.1561, 0.1759, 0.1957, 0.2155", \
            "0.1092, 0.1299, 0.1506, 0.1713, 0.192, 0.2127, 0.2334" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "-0.0043, 0.0109, 0.0261, 0.0413, 0.0565, 0.0717, 0.0869", \
            "-0.0019, 0.0135, 0.0289, 0.0443, 0.0597, 0.0751, 0.0905", \
            "0.0005, 0.0161, 0.0317, 0.0473, 0.0629, 0.0785, 0.0941", \
            "0.0029, 0.0187, 0.0345, 0.0503, 0.0661, 0.0819, 0.0977", \
            "0.0053, 0.0213, 0.0373, 0.0533, 0.0693, 0.0853, 0.1013", \
            "0.0077, 0.0239, 0.0401, 0.0563, 0.0725, 0.0887, 0.1049", \
            "0.0101, 0.0265, 0.0429, 0.0593, 0.0757, 0.0921, 0.1085" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          values ( \
            "0.0271, 0.0441, 0.0611, 0.0781, 0.0951, 0.1121, 0.1291", \
            "0.0378, 0.0555, 0.0732, 0.0909, 0.1086, 0.1263, 0.144", \
            "0.0485, 0.0669, 0.0853, 0.1037, 0.1221, 0.1405, 0.1589", \
            "0.0592, 0.0783, 0.0974, 0.1165, 0.1356, 0.1547, 0.1738", \
            "0.0699, 0.0897, 0.1095, 0.1293, 0.1491, 0.1689, 0.1887", \
            "0.0806, 0.1011, 0.1216, 0.1421, 0.1626, 0.1831, 0.2036", \
            "0.0913, 0.1125, 0.1337, 0.1549, 0.1761, 0.1973, 0.2185" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "-0.0128, 0.0106, 0.034, 0.0574, 0.0808, 0.1042, 0.1276", \
            "-0.0101, 0.0135, 0.0371, 0.0607, 0.0843, 0.1079, 0.1315", \
            "-0.0074, 0.0164, 0.0402, 0.064, 0.0878, 0.1116, 0.1354", \
            "-0.0047, 0.0193, 0.0433, 0.0673, 0.0913, 0.1153, 0.1393", \
            "-0.002, 0.0222, 0.0464, 0.0706, 0.0948, 0.119, 0.1432", \
            "0.0007, 0.0251, 0.0495, 0.0739, 0.0983, 0.1227, 0.1471", \
            "0.0034, 0.028, 0.0526, 0.0772, 0.1018, 0.1264, 0.151" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.0454, 0.0607, 0.076, 0.0913, 0.1066, 0.1219, 0.1372", \
            "0.0579, 0.0741, 0.0903, 0.1065, 0.1227, 0.1389, 0.1551", \
            "0.0704, 0.0875, 0.1046, 0.1217, 0.1388, 0.1559, 0.173", \
            "0.0829, 0.1009, 0.1189, 0.1369, 0.1549, 0.1729, 0.1909", \
            "0.0954, 0.1143, 0.1332, 0.1521, 0.171, 0.1899, 0.2088", \
            "0.1079, 0.1277, 0.1475, 0.1673, 0.1871, 0.2069, 0.2267", \
            "0.1204, 0.1411, 0.1618, 0.1825, 0.2032, 0.2239, 0.2446" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "-0.0043, 0.0109, 0.0261, 0.0413, 0.0565, 0.0717, 0.0869", \
            "-0.0019, 0.0135, 0.0289, 0.0443, 0.0597, 0.0751, 0.0905", \
            "0.0005, 0.0161, 0.0317, 0.0473, 0.0629, 0.0785, 0.0941", \
            "0.0029, 0.0187, 0.0345, 0.0503, 0.0661, 0.0819, 0.0977", \
            "0.0053, 0.0213, 0.0373, 0.0533, 0.0693, 0.0853, 0.1013", \
            "0.0077, 0.0239, 0.0401, 0.0563, 0.0725, 0.0887, 0.1049", \
            "0.0101, 0.0265, 0.0429, 0.0593, 0.0757, 0.0921, 0.1085" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
}
