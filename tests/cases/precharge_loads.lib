/* Test input of the precharge bench's load reader: max_capacitance of Y and Y_N in pF, 0.02 pF for SABL_AND2
   and 0.015 pF for CRSABL_AND2 */
library (precharge_loads) {
  capacitive_load_unit (1, pf);
  cell (SABL_AND2) {
    pin (Y) { direction : output; max_capacitance : 0.02; }
    pin (Y_N) { direction : output; max_capacitance : 0.02; }
  }
  cell (CRSABL_AND2) {
    pin (Y) { direction : output; max_capacitance : 0.015; }
    pin (Y_N) { direction : output; max_capacitance : 0.015; }
  }
}
