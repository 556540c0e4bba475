/* Garbled: the second row of values holds one value (line 16) */
library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    index_1 ("0.1, 0.3");
    index_2 ("0.002, 0.010");
  }
  cell (wiscell_array8x8) {
    pin (DOUT0) {
      direction : output;
      timing () {
        related_pin : "WL0";
        cell_rise (delay_2x2) {
          values ("0.5, 0.8", \
                  "0.7");
        }
      }
    }
  }
}
