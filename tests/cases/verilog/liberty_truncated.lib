/* ---------------------------------------------------------------------------
   liberty_truncated.lib  file cut off inside a cell_fall group
   --------------------------------------------------------------------------- */

library (exs_test_typ_1p20V_25C) {
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (exs_test_tie) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0866, 0.1066");
          index_2 ("0.001, 0.0134");
          values ( \
            "0.111, 0.112", \
            "0.121, 0.122", \
            "0.131, 0.132" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0866, 0.1066");
          index_2 ("0.001, 0.0134");
