/* Synthetic library: transitions that swing between the index ends and never settle */
library (swinging) {
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.1");
    index_2 ("0.001, 0.011");
  }
  cell (inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (grid) {
          values ("0.1, 0.2", \
                  "1.1, 1.2");
        }
        cell_fall (grid) {
          values ("0.05, 0.15", \
                  "0.55, 0.65");
        }
        rise_transition (grid) {
          values ("1.1, 1.1", \
                  "0.1, 0.1");
        }
        fall_transition (grid) {
          values ("0.1, 0.1", \
                  "1.1, 1.1");
        }
      }
    }
  }
}
