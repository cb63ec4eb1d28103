library (serialiser_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (mux2_ser) {
    area : 20.0;
    latch (IQ, IQN) {
      enable : "!CK";
      data_in : "D1";
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          values ("0.061, 0.134, 1.01");
        }
      }
    }
    pin (D0) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.011, -0.007, 0.020");
        }
        fall_constraint (constraint_3x3) {
          values ("0.021, 0.039, 0.060");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.049, -0.070, -0.150");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.063, -0.111, -0.210");
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.005;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.054, 0.099, 0.150");
        }
        fall_constraint (constraint_3x3) {
          values ("0.038, 0.046, 0.070");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("0.011, 0.001, -0.050");
        }
        fall_constraint (constraint_3x3) {
          values ("0.006, 0.008, 0.050");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "(CK&IQ) | (!CK&D0)";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          values ("0.061, 0.066, 0.078, 0.124, 0.125, 0.208, 0.344");
        }
        cell_fall (delay_7x7) {
          values ("0.091, 0.097, 0.110, 0.159, 0.154, 0.226, 0.340");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          values ("0.088, 0.093, 0.105, 0.153, 0.152, 0.235, 0.372");
        }
        cell_fall (delay_7x7) {
          values ("0.079, 0.084, 0.097, 0.138, 0.142, 0.213, 0.327");
        }
      }
      timing () {
        related_pin : "D0";
        timing_sense : positive_unate;
        when : "!CK";
        cell_rise (delay_7x7) {
          values ("0.081, 0.086, 0.099, 0.145, 0.145, 0.228, 0.365");
        }
        cell_fall (delay_7x7) {
          values ("0.091, 0.097, 0.110, 0.156, 0.154, 0.225, 0.339");
        }
      }
    }
  }
}
