/* ----------------------------------------------------------------------------
 * tables.lib  a made-up two-input cell for the Liberty comparison of
 * exsumma.convergence, in the form that exsumma.characterise writes
 * ---------------------------------------------------------------------------- */
library (exs_test_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0648, 0.3");
  }
  cell (exs_test_xor) {
    area : 1;
    pin (Y) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.1, 0.2", \
            "0.11, 0.21" \
          );
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.02, 0.06", \
            "0.025, 0.065" \
          );
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.09, 0.19", \
            "0.1, 0.2" \
          );
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.018, 0.05", \
            "0.022, 0.055" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.08, 0.3, 1.2", \
            "0.09, 0.31, 1.21" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.02, 0.3, 1.4", \
            "0.021, 0.31, 1.41" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.07, 0.25, 1.0", \
            "0.08, 0.26, 1.01" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0648, 0.3");
          values ( \
            "0.018, 0.2, 1.0", \
            "0.019, 0.21, 1.01" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
  }
}
