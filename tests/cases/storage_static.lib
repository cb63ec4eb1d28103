/* a static flip-flop without dont_use and a dynamic one with it, for the storage check's tests */
library (storage_static) {
  cell (dff_tgms_x1) {
    area : 43.5456;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (dff_tspc_x1) {
    area : 21.7728;
    dont_use : true;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
