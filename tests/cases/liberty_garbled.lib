library (csa_slice_tt_27) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (csa_slice) {
    area : 198.2331;
    pin (SAE) {
      direction : input
      capacitance : 0.019237;
    }
  }
}
