/*
 lo_case_conv: a converter cell on its own, two combinational arcs of Y over a 3x3 grid.
*/

library (localclockcells_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (lo_case_conv) {
    area : 217.7280;
    dont_use : true;
    pin (INP) {
      direction : input;
      capacitance : 0.011;
    }
    pin (INN) {
      direction : input;
      capacitance : 0.015;
    }
    pin (VBN) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "INP&!INN";
      timing () {
        related_pin : "INP";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.061, 0.072, 0.103", \
            "0.065, 0.0764, 0.108", \
            "0.081, 0.093, 0.125" \
          );
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.031, 0.052, 0.121", \
            "0.033, 0.054, 0.123", \
            "0.041, 0.061, 0.129" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.066, 0.077, 0.109", \
            "0.071, 0.0817, 0.114", \
            "0.088, 0.099, 0.131" \
          );
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.027, 0.046, 0.108", \
            "0.029, 0.048, 0.111", \
            "0.036, 0.055, 0.117" \
          );
        }
      }
      timing () {
        related_pin : "INN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.063, 0.074, 0.105", \
            "0.068, 0.0789, 0.111", \
            "0.084, 0.096, 0.128" \
          );
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.001, 0.01, 0.04");
          values ( \
            "0.069, 0.080, 0.112", \
            "0.074, 0.0851, 0.117", \
            "0.091, 0.102, 0.134" \
          );
        }
      }
    }
  }
}
