/* Test input of the precharge bench's load reader: the same loads as precharge_loads.lib, written in fF */
library (precharge_loads_ff) {
  capacitive_load_unit (1, ff);
  cell (SABL_AND2) {
    pin (Y) { direction : output; max_capacitance : 20; }
    pin (Y_N) { direction : output; max_capacitance : 20; }
  }
  cell (CRSABL_AND2) {
    pin (Y) { direction : output; max_capacitance : 15; }
    pin (Y_N) { direction : output; max_capacitance : 15; }
  }
}
