library (csa_slice_tt_27) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (csa_slice) {
    area : 198.2331;
    pin (OUT) {
      direction : output;
      timing () {
        related_pin : "SAE";
        timing_type : rising_edge;
        cell_rise (slew_load) {
          index_1 ("0.0400, 0.1000, 0.2000");
          index_2 ("0.0020, 0.0050, 0.0150");
          values ( \
            "0.4559, 0.4641, 0.4848", \
            "0.4694, 0.4776", \
            "0.4905, 0.4988, 0.5193"\
          );
        }
      }
    }
  }
}
