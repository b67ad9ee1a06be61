/* CRSABL_AND2 without the pin A_N */
library (study_no_a_n) {
  capacitive_load_unit (1, pf);
  cell (CRSABL_AND2) {
    pin (A) {
      capacitance : 0.00090;
    }
    pin (B) {
      capacitance : 0.00087;
    }
    pin (B_N) {
      capacitance : 0.00091;
    }
  }
}
