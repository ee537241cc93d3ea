/* A small library for the tests of pilot.timing.liberty and pilot.timing.verilog: one dynamic N-cell
   and one static cell whose tables are 2 by 2, and one filler. The figures are made up. */
library (small_tt_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1");
    index_2 ("0.005, 0.05");
  }
  cell (nd_1) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.05, 0.1");
          values ( \
            "0.2, 0.3", \
            "0.4, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.05, 0.1");
          values ( \
            "-0.1, -0.1", \
            "-0.1, -0.1" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.05, 0.1");
          values ("1, 2");
        }
      }
    }
    pin (CKB) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
      timing () {
        related_pin : "CKB";
        when : "A";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "1, 1", \
            "1, 1" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CK & A";
      data_in : "!A";
      preset : "CKB";
    }
  }
  cell (ao_1) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (C) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B | C)";
      timing () {
        related_pin : "A";
        when : "B & !C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.2, 0.3", \
            "0.4, 0.5" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "!A & !B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.2, 0.2", \
            "0.2, 0.2" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.1, 0.1", \
            "0.1, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "A & !B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.3, 0.3", \
            "0.3, 0.3" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.1, 0.1", \
            "0.1, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.3, 0.3", \
            "0.3, 0.3" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.1, 0.1", \
            "0.1, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.25, 0.25", \
            "0.25, 0.25" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.05, 0.1");
          index_2 ("0.005, 0.05");
          values ( \
            "0.15, 0.15", \
            "0.15, 0.15" \
          );
        }
      }
    }
  }
  cell (fill_1) {
    area : 1;
  }
}
