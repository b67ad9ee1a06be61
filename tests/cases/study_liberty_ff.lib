/* CRSABL_AND2 with capacitance in fF, A and A_N 0.06 fF apart */
library (study_femtofarads) {
  capacitive_load_unit (1, ff);
  cell (CRSABL_AND2) {
    pin (A) {
      capacitance : 1.00;
    }
    pin (A_N) {
      capacitance : 1.06;
    }
    pin (B) {
      capacitance : 0.90;
    }
    pin (B_N) {
      capacitance : 0.94;
    }
  }
}
