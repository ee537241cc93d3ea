/* the four dynamic cells with the groups that pilot.timing.constraint_levels reads; the figure
   of each table at the point of 0.15 ns differs from every other figure of the file */
library (pilot_carry_tt_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (pc_ninv_1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ("0.11, 0.12, 0.13", "0.14, 0.16, 0.17", "0.18, 0.19, 0.2");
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
          index_1 ("0.02, 0.15, 0.6");
          values ("0.21, 0.26, 1.01");
        }
      }
    }
    pin (CKB) {
      direction : input;
      timing () {
        related_pin : "CKB";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("1.41, 1.44, 1.51");
        }
      }
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.3;
    }
  }
  cell (pc_pinv_1) {
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ("1.61, 1.62, 1.63", "1.64, 1.65, 1.66", "1.67, 1.68, 1.69");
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
          index_1 ("0.02, 0.15, 0.6");
          values ("1.68, 1.7, 1.72");
        }
      }
    }
    pin (CKB) {
      direction : input;
      timing () {
        related_pin : "CKB";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("1.37, 1.39, 1.42");
        }
      }
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.25;
    }
  }
  cell (pc_ncarry_1) {
    pin (G) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ("0.101, 0.102, 0.103", "0.104, 0.162, 0.106", "0.107, 0.108, 0.109");
        }
      }
    }
    pin (P) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ("0.111, 0.112, 0.113", "0.114, 0.148, 0.116", "0.117, 0.118, 0.119");
        }
      }
    }
    pin (C) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ("0.121, 0.122, 0.123", "0.124, 0.145, 0.126", "0.127, 0.128, 0.129");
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
          index_1 ("0.02, 0.15, 0.6");
          values ("0.22, 0.27, 1.02");
        }
      }
    }
    pin (CKB) {
      direction : input;
      timing () {
        related_pin : "CKB";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("1.42, 1.45, 1.52");
        }
      }
    }
    pin (CB) {
      direction : output;
      max_capacitance : 0.3;
    }
  }
  cell (pc_pcarry_1) {
    pin (GB) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ("1.601, 1.602, 1.603", "1.604, 1.66, 1.606", "1.607, 1.608, 1.609");
        }
      }
    }
    pin (PB) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ("1.611, 1.612, 1.613", "1.614, 1.655, 1.616", "1.617, 1.618, 1.619");
        }
      }
    }
    pin (CB) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ("1.621, 1.622, 1.623", "1.624, 1.649, 1.626", "1.627, 1.628, 1.629");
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
          index_1 ("0.02, 0.15, 0.6");
          values ("1.75, 1.77, 1.79");
        }
      }
    }
    pin (CKB) {
      direction : input;
      timing () {
        related_pin : "CKB";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("1.43, 1.46, 1.53");
        }
      }
    }
    pin (C) {
      direction : output;
      max_capacitance : 0.3;
    }
  }
}
