/* The WL0 arc holds cell_fall for cell_rise, and the PRE_B arc cell_rise for cell_fall */
library (swapped) {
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
        cell_fall (delay_2x2) { values ("0.5, 0.8", "0.7, 1.1"); }
        rise_transition (delay_2x2) { values ("0.1, 0.3", "0.12, 0.32"); }
      }
      timing () {
        related_pin : "PRE_B";
        cell_rise (delay_2x2) { values ("0.3, 0.48", "0.4, 0.58"); }
        fall_transition (delay_2x2) { values ("0.08, 0.2", "0.09, 0.21"); }
      }
    }
  }
}
