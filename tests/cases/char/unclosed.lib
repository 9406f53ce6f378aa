/* Synthetic library: transitions that settle at once, delays linear in slew */
library (fixed_point) {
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
      