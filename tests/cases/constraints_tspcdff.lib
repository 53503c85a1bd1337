/* Hand-written for tests/test_constraints.py: one ixo_tspcdff_1 with 2 by 2 constraint tables. */
library (constraints_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (ixo_tspcdff_1) {
    area : 18.1;
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.075;
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_2) {
          index_1 ("0.0186, 0.14");
          values ("0.06, 0.16");
        }
        fall_constraint (MPW_2) {
          index_1 ("0.0186, 0.14");
          values ("0.05, 0.15");
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.3");
          index_2 ("0.0186, 0.14");
          values ("0.01, 0.05", "-0.04, 0.02");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.3");
          index_2 ("0.0186, 0.14");
          values ("-0.03, -0.06", "-0.07, -0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.3");
          index_2 ("0.0186, 0.14");
          values ("-0.004, -0.036", "0.056, 0.012");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.0186, 0.3");
          index_2 ("0.0186, 0.14");
          values ("0.047, 0.084", "0.1, 0.131");
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
