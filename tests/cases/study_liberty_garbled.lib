/* CRSABL_AND2 whose A_N capacitance has a letter O for a zero */
library (study_garbled) {
  capacitive_load_unit (1, pf);
  cell (CRSABL_AND2) {
    pin (A) {
      capacitance : 0.00090;
    }
    pin (A_N) {
      capacitance : 0.00O93;
    }
    pin (B) {
      capacitance : 0.00087;
    }
    pin (B_N) {
      capacitance : 0.00091;
    }
  }
}
