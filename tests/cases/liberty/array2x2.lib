/* A 2x2 cut of the array's Liberty, a test input of the reader.
   DOUT0's tables carry their indices inline; DOUT1's take them from the template. */
library (wiscell_array8x8__tt_1v80_27c) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.8);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.002, 0.006, 0.010");
  }
  cell (other_cell) {
    pin (DOUT0) { timing () { related_pin : "WL0"; cell_fall (delay_2x3) { values ("1, 2, 3", "4, 5, 6"); } } }
  }
  cell (wiscell_array8x8) {
    area : 1720.885;
    pin (WL0) {
      direction : input;
      timing () { related_pin : "WL0"; timing_type : min_pulse_width; rise_constraint (scalar) { values ("0.190"); } }
    }
    pin (WL1) { direction : input; }
    pin (DIN0) {
      direction : input;
      timing () { related_pin : "WL0"; timing_type : setup_rising; rise_constraint (scalar) { values ("0.2"); } fall_constraint (scalar) { values ("0.2"); } }
      timing () { related_pin : "WL0"; timing_type : hold_falling; rise_constraint (scalar) { values ("0"); } fall_constraint (scalar) { values ("0"); } }
    }
    pin (PRE_B) { direction : input; }
    pin (DOUT0) {
      direction : output;
      timing () {
        related_pin : "WL0";
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006, 0.010");
          values ( \
          "0.50, 0.60, 0.80" \
          "0.70, 0.84, 1.10");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.002, 0.006, 0.010");
          values ( \
          "0.10, 0.20, 0.30" \
          "0.12, 0.22, 0.32");
        }
      }
      timing () {
        related_pin : "WL1";
        timing_type : rising_edge;
        cell_rise (delay_2x3) { index_1 ("0.1, 0.3"); index_2 ("0.002, 0.006, 0.010"); values ("0.52, 0.62, 0.82", "0.72, 0.86, 1.12"); }
        rise_transition (delay_2x3) { index_1 ("0.1, 0.3"); index_2 ("0.002, 0.006, 0.010"); values ("0.10, 0.20, 0.30", "0.12, 0.22, 0.32"); }
      }
      timing () {
        related_pin : "PRE_B";
        timing_type : falling_edge;
        cell_fall (delay_2x3) { index_1 ("0.1, 0.3"); index_2 ("0.002, 0.006, 0.010"); values ("0.30, 0.36, 0.48", "0.40, 0.46, 0.58"); }
        fall_transition (delay_2x3) { index_1 ("0.1, 0.3"); index_2 ("0.002, 0.006, 0.010"); values ("0.08, 0.14, 0.20", "0.09, 0.15, 0.21"); }
      }
    }
    pin (DOUT1) {
      direction : output;
      timing () {
        related_pin : "WL0";
        timing_type : rising_edge;
        cell_rise (delay_2x3) { values ("0.50, 0.60, 0.80", \
                                        "0.70, 0.84, 1.10"); }
        rise_transition (delay_2x3) { values ("0.10, 0.20, 0.30", "0.12, 0.22, 0.32"); }
      }
      timing () {
        related_pin : "WL1";
        timing_type : rising_edge;
        cell_rise (delay_2x3) { values ("0.52, 0.62, 0.82", "0.72, 0.86, 1.12"); }
        rise_transition (delay_2x3) { values ("0.10, 0.20, 0.30", "0.12, 0.22, 0.32"); }
      }
      timing () {
        related_pin : "PRE_B";
        timing_type : falling_edge;
        cell_fall (delay_2x3) { values ("0.30, 0.36, 0.48", "0.40, 0.46, 0.58"); }
        fall_transition (delay_2x3) { values ("0.08, 0.14, 0.20", "0.09, 0.15, 0.21"); }
      }
    }
  }
}
