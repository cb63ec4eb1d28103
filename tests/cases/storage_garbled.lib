/* a library cut short inside a cell, for the storage check's tests */
library (storage_garbled) {
  cell (dff_tspc_x1) {
    area : 21.7728;
    dont_use : true
