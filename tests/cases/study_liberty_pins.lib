/* Matched input pins 0.06 fF, 0.04 fF and 0.05 fF apart, in either order */
library (study_pins) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.4");
    index_2 ("0.001, 0.04");
  }
  cell (APART_A_N_ABOVE) {
    area : 10;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00100;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00106;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00100;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.00104;
    }
    pin (Y) {
      direction : output;
      function : "A & B";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          values ( \
            "0.02, 0.05", \
            "0.03, 0.07" \
          );
        }
      }
    }
  }
  cell (APART_A_ABOVE) {
    pin (A) {
      capacitance : 1.06e-3;
    }
    pin (A_N) {
      capacitance : 1.00e-3;
    }
    pin (B) {
      capacitance : 1.04e-3;
    }
    pin (B_N) {
      capacitance : 1.00e-3;
    }
  }
  cell (CLOSE_A_N_ABOVE) {
    pin (A) {
      capacitance : 0.00100;
    }
    pin (A_N) {
      capacitance : 0.00104;
    }
    pin (B) {
      capacitance : 0.00100;
    }
    pin (B_N) {
      capacitance : 0.00106;
    }
  }
  cell (CLOSE_A_ABOVE) {
    pin (A) {
      capacitance : 0.00104;
    }
    pin (A_N) {
      capacitance : 0.00100;
    }
    pin (B) {
      capacitance : 0.00106;
    }
    pin (B_N) {
      capacitance : 0.00100;
    }
  }
  cell (AT_TARGET) {
    pin (A, B_N) {
      capacitance : 0.00105;
    }
    pin (A_N) {
      capacitance : 0.00100;
    }
    pin ("B") {
      capacitance : 0.00100;
    }
  }
}
