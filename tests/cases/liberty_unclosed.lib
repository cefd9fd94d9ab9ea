library (csa_slice_tt_27) {
  time_unit : "1ns";
  cell (csa_slice) {
    area : 198.2331;
    pin (EN) {
      direction : input;
      capacitance : 0.020051;
    }
