/* a cell that the storage table does not know, for the storage check's tests */
library (storage_unknown) {
  cell (dff_case_x1) {
    area : 10;
    dont_use : true;
  }
}
