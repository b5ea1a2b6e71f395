library (small) {
  cell (cml_dff_1) {
    pin (Q) {
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "20.000000, 30.000000" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "8.000000, 12.000000" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "6.000000, 7.000000" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "LEAST, 10.000000" \
          );
        }
      }
    }
  }
}
