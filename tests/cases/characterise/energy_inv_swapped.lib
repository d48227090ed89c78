library (energy_case) {
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03");
    index_2 ("0.0005, 0.0015");
  }
  cell (aglay_inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        fall_power (energy_2x2) {
          values ("0.00356, 0.00364", "0.00345, 0.0035");
        }
        rise_power (energy_2x2) {
          values ("-0.0006, -0.00053", "-0.00074, -0.00069");
        }
      }
    }
  }
}
