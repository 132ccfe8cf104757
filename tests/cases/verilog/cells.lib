/* ---------------------------------------------------------------------------
   cells.lib  Liberty cells for the specify writer tests
   --------------------------------------------------------------------------- */

/* A cell_rise of 0.1RC and a cell_fall of 0.2RC sit at row R and column C,
   counted from 1, so that a delay names its table point. */

library (exs_test_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }

  /* A has the upper transition and the lower load nearer, B the reverse */
  cell (exs_test_near) {
    area : 1.0;
    pin (Y) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.05, 0.09, 0.1, 0.3294");
          index_2 ("0.001, 0.022, 0.03");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133", \
            "0.141, 0.142, 0.143", \
            "0.151, 0.152, 0.153" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.05, 0.09, 0.1, 0.3294");
          index_2 ("0.001, 0.022, 0.03");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233", \
            "0.241, 0.242, 0.243", \
            "0.251, 0.252, 0.253" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.095, 0.11");
          index_2 ("0.001, 0.01, 0.02, 0.025, 0.039");
          values ( \
            "0.111, 0.112, 0.113, 0.114, 0.115", \
            "0.121, 0.122, 0.123, 0.124, 0.125", \
            "0.131, 0.132, 0.133, 0.134, 0.135" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.095, 0.11");
          index_2 ("0.001, 0.01, 0.02, 0.025, 0.039");
          values ( \
            "0.211, 0.212, 0.213, 0.214, 0.215", \
            "0.221, 0.222, 0.223, 0.224, 0.225", \
            "0.231, 0.232, 0.233, 0.234, 0.235" \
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

  /* 0.0866 and 0.1066 lie exactly 0.01 ns either side, 0.0134 and 0.0334
     exactly 0.01 pF. In binary floating point the upper point looks nearer. */
  cell (exs_test_tie) {
    area : 1.0;
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0866, 0.1066, 0.174");
          index_2 ("0.001, 0.0134, 0.0334, 0.039");
          values ( \
            "0.111, 0.112, 0.113, 0.114", \
            "0.121, 0.122, 0.123, 0.124", \
            "0.131, 0.132, 0.133, 0.134", \
            "0.141, 0.142, 0.143, 0.144" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0866, 0.1066, 0.174");
          index_2 ("0.001, 0.0134, 0.0334, 0.039");
          values ( \
            "0.211, 0.212, 0.213, 0.214", \
            "0.221, 0.222, 0.223, 0.224", \
            "0.231, 0.232, 0.233, 0.234", \
            "0.241, 0.242, 0.243, 0.244" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }

  /* the when-groups of A hold larger and smaller values than its default */
  cell (exs_test_when) {
    area : 1.0;
    pin (Y) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.911, 0.912", "0.921, 0.922");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.811, 0.812", "0.821, 0.822");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.111, 0.112", "0.121, 0.122");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.211, 0.212", "0.221, 0.222");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.011, 0.012", "0.021, 0.022");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.051, 0.052", "0.061, 0.062");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.311, 0.312", "0.321, 0.322");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.411, 0.412", "0.421, 0.422");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (TIMING_DELAY_2x2) {
          values ("1.0, 1.1", "1.2, 1.3");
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

  /* B reaches Y only through a when-group */
  cell (exs_test_no_default) {
    area : 1.0;
    pin (Y) {
      direction : "output";
      function : "(A&B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.111, 0.112", "0.121, 0.122");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.211, 0.212", "0.221, 0.222");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.111, 0.112", "0.121, 0.122");
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ("0.211, 0.212", "0.221, 0.222");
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

  cell (exs_test_no_fall) {
    area : 1.0;
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          values ("0.111, 0.112", "0.121, 0.122");
        }
        rise_transition (TIMING_DELAY_2x2) {
          values ("0.011, 0.012", "0.021, 0.022");
        }
        fall_transition (TIMING_DELAY_2x2) {
          values ("0.011, 0.012", "0.021, 0.022");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }

  /* one arc per table point for the committed model of the mirror adder */
  cell (exs_fa_mirror_1) {
    area : 40.0;
    pin (CO) {
      direction : "output";
      function : "((A&B)|(A&CI)|(B&CI))";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) { values ("0.1, 0.1", "0.1, 0.101"); }
        cell_fall (TIMING_DELAY_2x2) { values ("0.2, 0.2", "0.2, 0.201"); }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) { values ("0.1, 0.1", "0.1, 0.102"); }
        cell_fall (TIMING_DELAY_2x2) { values ("0.2, 0.2", "0.2, 0.202"); }
      }
      timing () {
        related_pin : "CI";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) { values ("0.1, 0.1", "0.1, 0.103"); }
        cell_fall (TIMING_DELAY_2x2) { values ("0.2, 0.2", "0.2, 0.203"); }
      }
    }
    pin (S) {
      direction : "output";
      function : "(A^B^CI)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) { values ("0.1, 0.1", "0.1, 0.104"); }
        cell_fall (TIMING_DELAY_2x2) { values ("0.2, 0.2", "0.2, 0.204"); }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) { values ("0.1, 0.1", "0.1, 0.105"); }
        cell_fall (TIMING_DELAY_2x2) { values ("0.2, 0.2", "0.2, 0.205"); }
      }
      timing () {
        related_pin : "CI";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) { values ("0.1, 0.1", "0.1, 0.106"); }
        cell_fall (TIMING_DELAY_2x2) { values ("0.2, 0.2", "0.2, 0.206"); }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.004;
    }
  }
}
