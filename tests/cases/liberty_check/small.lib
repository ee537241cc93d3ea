/* pc_ninv_1's groups that pilot.timing.liberty_check reads, cut from lib/pilot_carry_tt_1p20V_25C.lib at commit 2f8eedf */
library (pilot_carry_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  default_max_transition : 1.6;
  default_cell_leakage_power : 0;
  operating_conditions (pilot_carry_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : pilot_carry_tt_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
  }
  power_lut_template (passive_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.15, 0.6");
    index_2 ("0.02, 0.15, 0.6");
  }
  lu_table_template (width_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.15, 0.6");
  }
  cell (pc_ninv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.00631838;
      rise_capacitance : 0.00651368;
      rise_capacitance_range (0.00610246, 0.00732687);
      fall_capacitance : 0.00612307;
      fall_capacitance_range (0.00611956, 0.00612658);
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.411621, 0.449219, 0.58252", \
            "0.462891, 0.500488, 0.633789", \
            "0.644043, 0.681641, 0.811523" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "-0.269531, -0.3125, -0.472656", \
            "-0.324219, -0.363281, -0.523438", \
            "-0.515625, -0.554688, -0.703125" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00728564;
      rise_capacitance : 0.00734661;
      rise_capacitance_range (0.00724853, 0.00744469);
      fall_capacitance : 0.00722467;
      fall_capacitance_range (0.00722467, 0.00722467);
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("0.40625, 0.492188, 1.001");
        }
      }
    }
    pin (CKB) {
      direction : input;
      capacitance : 0.0121737;
      rise_capacitance : 0.0121431;
      rise_capacitance_range (0.0121052, 0.0122083);
      fall_capacitance : 0.0122043;
      fall_capacitance_range (0.0122043, 0.0122043);
      max_transition : 1.6;
      timing () {
        related_pin : "CKB";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("2.85352, 2.85938, 2.91797");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.519517, 0.521959, 0.525421, 0.531134, 0.540119, 0.555168, 0.578142, 0.59723", \
            "0.530804, 0.53319, 0.536702, 0.542366, 0.551401, 0.56644, 0.589426, 0.608566", \
            "0.550789, 0.553066, 0.556586, 0.562313, 0.571555, 0.586278, 0.609338, 0.628514", \
            "0.592905, 0.595247, 0.598757, 0.60451, 0.613725, 0.628524, 0.651601, 0.670765", \
            "0.677677, 0.679992, 0.683551, 0.689275, 0.698476, 0.713306, 0.736423, 0.755604", \
            "0.832843, 0.835117, 0.838625, 0.844343, 0.853507, 0.868287, 0.891411, 0.910612", \
            "1.09021, 1.09248, 1.09599, 1.10168, 1.11084, 1.12568, 1.14904, 1.16842" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0874036, 0.0878792, 0.0888443, 0.0907265, 0.0945144, 0.101822, 0.116731, 0.132311", \
            "0.0873714, 0.0878467, 0.0888552, 0.0907191, 0.0944475, 0.101873, 0.116709, 0.132137", \
            "0.0873677, 0.0878854, 0.0888433, 0.0907506, 0.0944929, 0.101793, 0.116796, 0.132325", \
            "0.0873773, 0.087891, 0.0888784, 0.0907377, 0.0944766, 0.101866, 0.116726, 0.132359", \
            "0.087403, 0.0879233, 0.0888945, 0.0907529, 0.0945001, 0.101908, 0.11677, 0.132371", \
            "0.0875165, 0.0879954, 0.0889546, 0.0908516, 0.0945938, 0.101968, 0.116807, 0.132493", \
            "0.090331, 0.0907262, 0.091663, 0.0935014, 0.0970849, 0.104436, 0.118956, 0.134485" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0832062, 0.0834621, 0.0837201, 0.0841634, 0.0847656, 0.0856517, 0.0871603, 0.088454", \
            "0.0832274, 0.083447, 0.0837186, 0.0841457, 0.0847446, 0.0856395, 0.0871121, 0.0884295", \
            "0.0832276, 0.0834576, 0.0837167, 0.0841403, 0.0847161, 0.0855982, 0.0870861, 0.0883827", \
            "0.0833554, 0.0835806, 0.0838088, 0.0842105, 0.0847708, 0.0856275, 0.0871169, 0.0884263", \
            "0.083961, 0.0841181, 0.0842667, 0.0845883, 0.0850806, 0.0858811, 0.0873552, 0.0886776", \
            "0.0859902, 0.0858762, 0.0857772, 0.0858884, 0.0862301, 0.0869172, 0.0883392, 0.0896859", \
            "-0.0922101, 0.0276138, 0.0883356, 0.0888375, 0.0886918, 0.0891518, 0.0905108, 0.0918765" \
          );
        }
      }
    }
    }
    latch (IQ, IQN) {
      enable : "CK & A";
      data_in : "!A";
      preset : "CKB";
    }
}
