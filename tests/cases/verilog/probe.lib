/* Verilog delay reader case: one cell with one arc, 2 x 2 tables around the 50 ps and 5 fF point */
library (probe) {
  cell (probe_buf) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (t2x2) {
          index_1 ("0.02, 0.05");
          index_2 ("0.001, 0.005");
          values ( \
            "0.010, 0.020", \
            "0.030, 0.0705" \
          );
        }
        cell_fall (t2x2) {
          index_1 ("0.02, 0.05");
          index_2 ("0.001, 0.005");
          values ( \
            "0.011, 0.021", \
            "0.031, 0.0775" \
          );
        }
      }
    }
  }
  cell (probe_tie) {
    area : 1;
    pin (Y) { direction : output; function : "1"; }
  }
}
