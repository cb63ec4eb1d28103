/* a small library written for the reader's tests */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (inv_case) {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
  }
}
