/* a dynamic divider without dont_use, for the storage check's tests */
library (storage_dynamic) {
  cell (dff_tgms_x1) {
    area : 43.5456;
  }
  cell (div2) {
    area : 34.4736;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
  }
}
