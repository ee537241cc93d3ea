/* pc_ninv_1, pc_ncarry_1 and pc_pcarry_1 as in pcarry.lib; pc_a21oi_1's function, its arc from A1 and the
   internal energy of its arcs from A1 and A2 cut from the typical Liberty file that pilot.timing.characterise
   made from the extracted drawn cell */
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
  cell (pc_ncarry_1) {
    pin (G) {
      direction : input;
      capacitance : 0.000760043;
      rise_capacitance : 0.000816567;
      fall_capacitance : 0.000703518;
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.0390625, 0.0664062, 0.138184", \
            "0.090332, 0.114258, 0.158691", \
            "0.168945, 0.196289, 0.227051" \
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
            "-0.0234375, -0.0351562, -0.03125", \
            "-0.0625, -0.0742188, -0.0625", \
            "-0.136719, -0.152344, -0.144531" \
          );
        }
      }
    }
    pin (P) {
      direction : input;
      capacitance : 0.00154376;
      rise_capacitance : 0.00173024;
      fall_capacitance : 0.00135727;
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.0424805, 0.0766602, 0.182617", \
            "0.0869141, 0.117676, 0.189453", \
            "0.134766, 0.162109, 0.220215" \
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
            "-0.0234375, -0.0429688, -0.0546875", \
            "-0.0585938, -0.078125, -0.078125", \
            "-0.101562, -0.117188, -0.117188" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.00152207;
      rise_capacitance : 0.00166894;
      fall_capacitance : 0.00137521;
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.0356445, 0.0664062, 0.14502", \
            "0.0732422, 0.100586, 0.151855", \
            "0.100586, 0.134766, 0.179199" \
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
            "-0.015625, -0.0273438, -0.0117188", \
            "-0.0351562, -0.0429688, -0.0273438", \
            "-0.0625, -0.078125, -0.0664062" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.00425804;
      rise_capacitance : 0.00472635;
      fall_capacitance : 0.00378973;
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("0.05, 0.251, 1.001");
        }
      }
    }
    pin (CKB) {
      direction : input;
      capacitance : 0.00255496;
      rise_capacitance : 0.00255366;
      fall_capacitance : 0.00255625;
      max_transition : 1.6;
      timing () {
        related_pin : "CKB";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("1.3418, 1.33887, 1.30078");
        }
      }
    }
    pin (CB) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "G";
        when : "!P & !C";
        sdf_cond : "P == 1'b0 && C == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0986506, 0.100224, 0.102424, 0.105871, 0.111192, 0.119625, 0.133436, 0.145403", \
            "0.111211, 0.112706, 0.114961, 0.118409, 0.123726, 0.13216, 0.145908, 0.15797", \
            "0.131845, 0.133361, 0.135644, 0.139085, 0.144393, 0.152789, 0.166416, 0.178742", \
            "0.16835, 0.169745, 0.171945, 0.175428, 0.180901, 0.189552, 0.203547, 0.216021", \
            "0.217418, 0.218932, 0.22111, 0.224634, 0.230092, 0.238748, 0.25282, 0.265237", \
            "0.283839, 0.285539, 0.288023, 0.291664, 0.297359, 0.306353, 0.320772, 0.333335", \
            "0.369071, 0.370951, 0.373646, 0.377755, 0.383981, 0.393534, 0.408568, 0.421712" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0140686, 0.0147719, 0.0158144, 0.0181173, 0.022563, 0.0311987, 0.049252, 0.0658979", \
            "0.0143435, 0.0145709, 0.0158647, 0.018172, 0.0225539, 0.0312148, 0.048704, 0.0657152", \
            "0.0143919, 0.0146789, 0.0158789, 0.0181601, 0.0225949, 0.0314762, 0.0493429, 0.0658475", \
            "0.014658, 0.0148318, 0.0160535, 0.0182032, 0.0226472, 0.0315492, 0.0487117, 0.0664812", \
            "0.0154871, 0.0157067, 0.0168333, 0.0190307, 0.0233787, 0.0318763, 0.049601, 0.066728", \
            "0.0181598, 0.018086, 0.019025, 0.0212387, 0.025394, 0.0339781, 0.0515189, 0.0683542", \
            "0.0225614, 0.0227393, 0.0236762, 0.0257347, 0.0296537, 0.0374532, 0.054791, 0.0722701" \
          );
        }
      }
      timing () {
        related_pin : "P";
        when : "!G & C";
        sdf_cond : "G == 1'b0 && C == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.104698, 0.10625, 0.108549, 0.111995, 0.11735, 0.125797, 0.139456, 0.151724", \
            "0.116266, 0.117824, 0.120079, 0.123569, 0.128919, 0.13735, 0.150987, 0.163251", \
            "0.132028, 0.133496, 0.135756, 0.139208, 0.144566, 0.153072, 0.166688, 0.179031", \
            "0.158848, 0.16016, 0.162312, 0.165973, 0.171492, 0.179917, 0.193722, 0.206069", \
            "0.192097, 0.19361, 0.195781, 0.199298, 0.204734, 0.213354, 0.227389, 0.239758", \
            "0.226824, 0.228377, 0.230673, 0.234315, 0.239988, 0.248866, 0.262967, 0.275599", \
            "0.245923, 0.247724, 0.250303, 0.254242, 0.260264, 0.269541, 0.284225, 0.297341" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0144019, 0.0146263, 0.0159654, 0.0182168, 0.0226811, 0.0313264, 0.0483894, 0.0657392", \
            "0.0143716, 0.0146505, 0.0158562, 0.0182272, 0.0226922, 0.0313535, 0.0483704, 0.0657819", \
            "0.0139639, 0.0146188, 0.0158931, 0.0181135, 0.0224173, 0.0312745, 0.0488385, 0.065431", \
            "0.014858, 0.0148305, 0.0159232, 0.0182722, 0.0229128, 0.0313431, 0.0488228, 0.0661966", \
            "0.0152068, 0.0154203, 0.0165626, 0.0187751, 0.0231462, 0.0316775, 0.0495372, 0.0665037", \
            "0.0167729, 0.0169245, 0.017985, 0.020094, 0.0244228, 0.033081, 0.0506484, 0.0681132", \
            "0.020961, 0.0207269, 0.0217755, 0.0239086, 0.0281355, 0.0360471, 0.0534775, 0.071103" \
          );
        }
      }
      timing () {
        related_pin : "C";
        when : "!G & P";
        sdf_cond : "G == 1'b0 && P == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0971576, 0.0987176, 0.100912, 0.104395, 0.109718, 0.118174, 0.132046, 0.144122", \
            "0.107088, 0.108602, 0.110844, 0.114303, 0.119632, 0.128061, 0.141794, 0.153725", \
            "0.123928, 0.125447, 0.127612, 0.131116, 0.136506, 0.144955, 0.158608, 0.170856", \
            "0.148469, 0.149894, 0.15214, 0.155651, 0.161095, 0.169635, 0.183331, 0.195613", \
            "0.17622, 0.177676, 0.179958, 0.183524, 0.18899, 0.197673, 0.211432, 0.223878", \
            "0.203362, 0.205027, 0.207352, 0.211102, 0.216786, 0.22569, 0.239823, 0.252473", \
            "0.214047, 0.215935, 0.218595, 0.222575, 0.228735, 0.238103, 0.252885, 0.266093" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0140497, 0.0146072, 0.0158113, 0.0180803, 0.0224966, 0.0311745, 0.0491012, 0.0655235", \
            "0.0143505, 0.0146365, 0.0157896, 0.0181619, 0.0226021, 0.0312108, 0.0492075, 0.0661943", \
            "0.0143308, 0.0148215, 0.0158766, 0.0182916, 0.0228081, 0.0314695, 0.0485138, 0.0656805", \
            "0.0147046, 0.0149426, 0.0161606, 0.018472, 0.0229008, 0.0316518, 0.0489781, 0.0659574", \
            "0.0159632, 0.015864, 0.0167141, 0.0190403, 0.0234309, 0.0323505, 0.0490975, 0.066489", \
            "0.0176205, 0.0171337, 0.0183346, 0.0207443, 0.0248432, 0.0334932, 0.0504657, 0.0677514", \
            "0.021676, 0.0217189, 0.0228009, 0.0248494, 0.0289416, 0.0367356, 0.0542257, 0.0719022" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        when : "!P & !C";
        fall_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0491301, 0.0493134, 0.0495619, 0.050075, 0.0508293, 0.052107, 0.0541789, 0.0558551", \
            "0.0491605, 0.0493133, 0.0496679, 0.0501319, 0.0508624, 0.0521352, 0.0541908, 0.0558824", \
            "0.0488801, 0.0490353, 0.0493507, 0.0498153, 0.0505462, 0.0518107, 0.0538264, 0.0555708", \
            "0.0490888, 0.0493147, 0.0495886, 0.0500726, 0.0509651, 0.0522657, 0.0543482, 0.0561116", \
            "0.0494608, 0.0497354, 0.0499927, 0.0504958, 0.0512397, 0.0525357, 0.0546415, 0.0563608", \
            "0.0499079, 0.0501745, 0.0506407, 0.0511674, 0.0519371, 0.0532475, 0.0553556, 0.0571625", \
            "0.0508892, 0.051116, 0.0514324, 0.0519743, 0.0528088, 0.0541875, 0.0564162, 0.058351" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        when : "!G & C";
        fall_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0491204, 0.0493248, 0.0496695, 0.050117, 0.0509029, 0.0521769, 0.0542089, 0.0559293", \
            "0.049094, 0.0492875, 0.0496434, 0.050102, 0.0508851, 0.0521492, 0.054178, 0.0559013", \
            "0.0491084, 0.0492086, 0.0495571, 0.049979, 0.0506818, 0.0520059, 0.0539989, 0.0557464", \
            "0.048989, 0.0493023, 0.0496199, 0.0501066, 0.0507934, 0.0520563, 0.0541176, 0.0558905", \
            "0.0492814, 0.0495401, 0.0497663, 0.0502749, 0.0510267, 0.0522814, 0.0543948, 0.0561414", \
            "0.0495778, 0.0497509, 0.0500814, 0.050611, 0.0513673, 0.0526454, 0.0547052, 0.0565344", \
            "0.0499015, 0.0500738, 0.0504384, 0.0509848, 0.0518034, 0.0531338, 0.0553161, 0.0572366" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        when : "!G & P";
        fall_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0491448, 0.0493625, 0.0495646, 0.0500602, 0.0508283, 0.0521187, 0.0541758, 0.0558643", \
            "0.0490577, 0.0492178, 0.0495413, 0.0500362, 0.0507769, 0.0520355, 0.054084, 0.0557807", \
            "0.0489792, 0.0491455, 0.0493726, 0.0498534, 0.0505938, 0.0518931, 0.0538805, 0.0556159", \
            "0.0491249, 0.0492598, 0.049553, 0.0500042, 0.0507541, 0.0520294, 0.0540191, 0.0557852", \
            "0.0492748, 0.0494984, 0.0498694, 0.0503785, 0.051183, 0.0524697, 0.0544789, 0.0562593", \
            "0.0496418, 0.0500388, 0.0504057, 0.0508966, 0.0517053, 0.0530112, 0.055082, 0.0568887", \
            "0.0505736, 0.0507866, 0.0511963, 0.0517343, 0.0525822, 0.0539185, 0.0560923, 0.0580367" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CK & (G | P & C)";
      data_in : "!(G | P & C)";
      preset : "CKB";
    }
  }
  cell (pc_pcarry_1) {
    area : 277.603;
    pin (GB) {
      direction : input;
      capacitance : 0.0107294;
      rise_capacitance : 0.00996837;
      rise_capacitance_range (0.00981658, 0.0101202);
      fall_capacitance : 0.0114903;
      fall_capacitance_range (0.009714, 0.0147408);
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "1.65234, 1.61475, 1.43018", \
            "1.70361, 1.6626, 1.47803", \
            "1.87109, 1.8335, 1.64893" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.273438, 0.3125, 0.519531", \
            "0.257812, 0.296875, 0.503906", \
            "0.21875, 0.257812, 0.457031" \
          );
        }
      }
    }
    pin (PB) {
      direction : input;
      capacitance : 0.0136593;
      rise_capacitance : 0.0130627;
      rise_capacitance_range (0.0130585, 0.0130668);
      fall_capacitance : 0.014256;
      fall_capacitance_range (0.0128937, 0.016973);
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "1.65576, 1.61816, 1.43359", \
            "1.69678, 1.65918, 1.47119", \
            "1.81641, 1.77881, 1.59082" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.25, 0.292969, 0.496094", \
            "0.238281, 0.28125, 0.484375", \
            "0.222656, 0.261719, 0.464844" \
          );
        }
      }
    }
    pin (CB) {
      direction : input;
      capacitance : 0.0112489;
      rise_capacitance : 0.0104672;
      rise_capacitance_range (0.010386, 0.0105484);
      fall_capacitance : 0.0120305;
      fall_capacitance_range (0.0102386, 0.0154483);
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "1.64551, 1.60791, 1.41992", \
            "1.68652, 1.64893, 1.46094", \
            "1.81641, 1.77881, 1.59082" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.15, 0.6");
          index_2 ("0.02, 0.15, 0.6");
          values ( \
            "0.425781, 0.464844, 0.671875", \
            "0.367188, 0.40625, 0.609375", \
            "0.292969, 0.332031, 0.535156" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0159117;
      rise_capacitance : 0.0161126;
      rise_capacitance_range (0.0154017, 0.0164732);
      fall_capacitance : 0.0157107;
      fall_capacitance_range (0.0157107, 0.0157107);
      max_transition : 1.6;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("1.75, 1.76562, 1.69922");
        }
      }
    }
    pin (CKB) {
      direction : input;
      capacitance : 0.0108307;
      rise_capacitance : 0.0122471;
      rise_capacitance_range (0.00940433, 0.0136755);
      fall_capacitance : 0.00941433;
      fall_capacitance_range (0.00941433, 0.00941433);
      max_transition : 1.6;
      timing () {
        related_pin : "CKB";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.15, 0.6");
          values ("1.35059, 1.45898, 1.86621");
        }
      }
    }
    pin (C) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "GB";
        when : "PB & CB";
        sdf_cond : "PB == 1'b1 && CB == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.100376, 0.111905, 0.132576, 0.170069, 0.241712, 0.383372, 0.64894, 0.851265", \
            "0.11035, 0.121996, 0.142764, 0.180437, 0.252231, 0.394023, 0.659771, 0.862248", \
            "0.131083, 0.142519, 0.162605, 0.199929, 0.27131, 0.412745, 0.678623, 0.881313", \
            "0.17305, 0.184183, 0.2039, 0.240646, 0.311532, 0.452606, 0.718412, 0.921403", \
            "0.240816, 0.256564, 0.281715, 0.322891, 0.392883, 0.532688, 0.7977, 1.00059", \
            "0.328697, 0.351856, 0.388884, 0.449133, 0.545719, 0.696489, 0.942596, 1.12837", \
            "0.434812, 0.468784, 0.523316, 0.612383, 0.755587, 0.975519, 1.21415, 1.36484" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.134678, 0.153228, 0.184513, 0.241677, 0.348131, 0.553191, 0.926133, 1.2714", \
            "0.134989, 0.15323, 0.184643, 0.241616, 0.348146, 0.553137, 0.92619, 1.27146", \
            "0.134333, 0.152406, 0.184228, 0.241096, 0.347881, 0.553203, 0.926281, 1.2715", \
            "0.147474, 0.163142, 0.190547, 0.243091, 0.34758, 0.553069, 0.926394, 1.27153", \
            "0.200911, 0.211557, 0.232466, 0.274993, 0.36388, 0.554593, 0.926312, 1.27173", \
            "0.31387, 0.327371, 0.349685, 0.387285, 0.45368, 0.607967, 0.92849, 1.26851", \
            "0.518005, 0.534225, 0.561232, 0.607161, 0.684495, 0.813514, 1.03421, 1.34256" \
          );
        }
      }
      timing () {
        related_pin : "PB";
        when : "GB & !CB";
        sdf_cond : "GB == 1'b1 && CB == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.111467, 0.123517, 0.144287, 0.183035, 0.257302, 0.403665, 0.666371, 0.858905", \
            "0.12023, 0.132241, 0.152891, 0.191651, 0.265982, 0.412526, 0.675414, 0.868039", \
            "0.136563, 0.148626, 0.169097, 0.207696, 0.28199, 0.428173, 0.691269, 0.88407", \
            "0.167314, 0.179178, 0.20003, 0.238388, 0.312429, 0.458565, 0.721783, 0.914704", \
            "0.213263, 0.228541, 0.253703, 0.297105, 0.372837, 0.518295, 0.780585, 0.972919", \
            "0.271159, 0.292228, 0.326377, 0.383289, 0.478113, 0.638367, 0.878978, 1.05681", \
            "0.323548, 0.354436, 0.404107, 0.485647, 0.617414, 0.824901, 1.05675, 1.21892" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.141706, 0.159875, 0.191159, 0.247951, 0.354564, 0.560261, 0.928758, 1.27513", \
            "0.141451, 0.159724, 0.191081, 0.247898, 0.354562, 0.560264, 0.928832, 1.2752", \
            "0.141711, 0.159856, 0.191055, 0.247918, 0.354506, 0.560279, 0.928903, 1.27519", \
            "0.151868, 0.168607, 0.1971, 0.250827, 0.354509, 0.560226, 0.928969, 1.27529", \
            "0.19096, 0.204993, 0.228847, 0.27512, 0.369236, 0.563635, 0.928628, 1.27504", \
            "0.271084, 0.286221, 0.3114, 0.356333, 0.437986, 0.606064, 0.933216, 1.27388", \
            "0.426083, 0.442573, 0.470097, 0.518268, 0.603844, 0.758645, 1.01924, 1.33972" \
          );
        }
      }
      timing () {
        related_pin : "CB";
        when : "GB & !PB";
        sdf_cond : "GB == 1'b1 && PB == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0960785, 0.10828, 0.129784, 0.168716, 0.243202, 0.389647, 0.654196, 0.847947", \
            "0.105035, 0.117136, 0.138746, 0.177949, 0.252578, 0.399054, 0.663671, 0.857534", \
            "0.122891, 0.134474, 0.155288, 0.193924, 0.268309, 0.41472, 0.679548, 0.873533", \
            "0.158464, 0.170127, 0.190078, 0.22806, 0.301854, 0.447702, 0.712575, 0.906803", \
            "0.20899, 0.225384, 0.251869, 0.29604, 0.37013, 0.514403, 0.777937, 0.971978", \
            "0.266344, 0.289745, 0.327405, 0.389427, 0.490779, 0.652146, 0.881059, 1.05396", \
            "0.314813, 0.348469, 0.402704, 0.491991, 0.637651, 0.861624, 1.09095, 1.24932" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.141501, 0.159425, 0.191322, 0.248188, 0.35454, 0.560339, 0.929431, 1.27543", \
            "0.140797, 0.159295, 0.190918, 0.247969, 0.354478, 0.560357, 0.929466, 1.27542", \
            "0.141002, 0.158679, 0.189413, 0.247548, 0.354503, 0.560315, 0.929561, 1.27571", \
            "0.155974, 0.171295, 0.198689, 0.251074, 0.353935, 0.560265, 0.929675, 1.27561", \
            "0.209497, 0.222277, 0.24368, 0.286059, 0.374586, 0.563642, 0.929399, 1.27538", \
            "0.311065, 0.32607, 0.35126, 0.394078, 0.468344, 0.623653, 0.932074, 1.26901", \
            "0.499263, 0.516915, 0.546094, 0.596069, 0.681765, 0.827102, 1.05613, 1.36788" \
          );
        }
      }
      internal_power () {
        related_pin : "GB";
        when : "PB & CB";
        rise_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.065673, 0.0657844, 0.0660273, 0.0664931, 0.0676405, 0.0702715, 0.0755531, 0.0800079", \
            "0.065298, 0.0653692, 0.0658572, 0.0663761, 0.0675061, 0.0701587, 0.0754811, 0.0799298", \
            "0.0653655, 0.065457, 0.0656922, 0.0661594, 0.0673261, 0.0699859, 0.0752807, 0.0797234", \
            "0.0654361, 0.0655822, 0.0658375, 0.0663666, 0.0674977, 0.0700866, 0.0753443, 0.0797834", \
            "0.06596, 0.0660896, 0.0663551, 0.06687, 0.0679752, 0.0704681, 0.0756142, 0.0801013", \
            "0.0675275, 0.0677528, 0.0680498, 0.0687025, 0.0697549, 0.0718875, 0.0763796, 0.0805512", \
            "0.066097, 0.0706592, 0.0715469, 0.0723993, 0.0738276, 0.0761727, 0.0793685, 0.0824781" \
          );
        }
      }
      internal_power () {
        related_pin : "PB";
        when : "GB & !CB";
        rise_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0715597, 0.0716838, 0.0719165, 0.0724092, 0.0735614, 0.0762572, 0.081522, 0.085888", \
            "0.0714215, 0.0715299, 0.0717024, 0.0722168, 0.0733694, 0.0760964, 0.0813768, 0.0857632", \
            "0.0714267, 0.0715383, 0.0717299, 0.0722451, 0.0734186, 0.0760819, 0.0813384, 0.0857392", \
            "0.0716057, 0.0717392, 0.0719766, 0.0724678, 0.0736622, 0.0763123, 0.0815351, 0.0859023", \
            "0.0720398, 0.0721612, 0.072391, 0.0728981, 0.0740041, 0.0765774, 0.0817895, 0.0864267", \
            "0.0729946, 0.0732044, 0.073563, 0.0741073, 0.0753087, 0.0776705, 0.0821613, 0.0862045", \
            "0.0706034, 0.0752281, 0.0760766, 0.076883, 0.0782554, 0.0807727, 0.0844267, 0.0879467" \
          );
        }
      }
      internal_power () {
        related_pin : "CB";
        when : "GB & !PB";
        rise_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.063309, 0.0633706, 0.0636339, 0.064077, 0.0652119, 0.0678668, 0.0731472, 0.0775276", \
            "0.0629836, 0.0631874, 0.0634578, 0.0639476, 0.0651206, 0.0677804, 0.0730692, 0.0774712", \
            "0.0630035, 0.0631164, 0.0633361, 0.0638078, 0.0650078, 0.0676783, 0.0729636, 0.0773824", \
            "0.0630793, 0.0632376, 0.0634879, 0.0640141, 0.0651542, 0.0677851, 0.073008, 0.0773643", \
            "0.0636994, 0.0638389, 0.0640769, 0.0645857, 0.0656857, 0.0682026, 0.0733775, 0.0780447", \
            "0.0650774, 0.065317, 0.0657154, 0.0663051, 0.0674908, 0.0697025, 0.0739137, 0.0778453", \
            "0.0640077, 0.0679501, 0.0689131, 0.0698059, 0.0713077, 0.0738392, 0.0771512, 0.0804083" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CK & (!GB | !PB & !CB)";
      data_in : "!GB | !PB & !CB";
      clear : "CKB";
    }
  }
  cell (pc_a21oi_1) {
    area : 48.9888;
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A1 & A2 | B1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        when : "A2 & !B1";
        sdf_cond : "A2 == 1'b1 && B1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0808559, 0.104283, 0.144809, 0.219622, 0.363108, 0.649799, 1.22299, 1.79614", \
            "0.0925775, 0.116203, 0.157013, 0.23212, 0.375849, 0.662705, 1.236, 1.80918", \
            "0.110179, 0.133753, 0.174646, 0.249968, 0.393954, 0.681026, 1.25446, 1.8277", \
            "0.139678, 0.165691, 0.206738, 0.282146, 0.426376, 0.713746, 1.28742, 1.86076", \
            "0.178711, 0.21253, 0.263415, 0.344679, 0.489209, 0.776949, 1.35099, 1.92451", \
            "0.224764, 0.27267, 0.34192, 0.446756, 0.61237, 0.902725, 1.47733, 2.05111", \
            "0.275727, 0.344052, 0.44174, 0.585993, 0.803007, 1.14645, 1.73013, 2.30442" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0677504, 0.0998064, 0.155884, 0.259985, 0.460157, 0.860501, 1.66117, 2.46184", \
            "0.0677627, 0.0998054, 0.155887, 0.259979, 0.46016, 0.860503, 1.66117, 2.46184", \
            "0.0684776, 0.0998724, 0.155889, 0.259983, 0.460164, 0.860502, 1.66117, 2.46184", \
            "0.0797405, 0.107565, 0.159282, 0.260084, 0.460162, 0.860503, 1.66117, 2.46184", \
            "0.108122, 0.137348, 0.184581, 0.274971, 0.463294, 0.8605, 1.66117, 2.46184", \
            "0.160942, 0.194663, 0.247565, 0.336813, 0.503213, 0.87148, 1.66117, 2.46184", \
            "0.253308, 0.294451, 0.357837, 0.460483, 0.634801, 0.962384, 1.68892, 2.46479" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0619517, 0.0791718, 0.108563, 0.162252, 0.264539, 0.468166, 0.87461, 1.28079", \
            "0.0732612, 0.0906359, 0.120186, 0.174017, 0.276413, 0.480112, 0.886598, 1.29279", \
            "0.0927962, 0.110129, 0.139746, 0.193689, 0.296196, 0.499986, 0.90653, 1.31274", \
            "0.127999, 0.148994, 0.179672, 0.23351, 0.336009, 0.539842, 0.946435, 1.35267", \
            "0.176447, 0.206395, 0.249684, 0.313686, 0.416539, 0.620045, 1.02649, 1.43269", \
            "0.240941, 0.283416, 0.345442, 0.43736, 0.572575, 0.782097, 1.18753, 1.59336", \
            "0.326294, 0.385402, 0.472646, 0.603861, 0.798672, 1.08617, 1.51267, 1.91695" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0563513, 0.0781148, 0.116129, 0.186664, 0.322216, 0.593108, 1.13455, 1.67583", \
            "0.0563181, 0.0781174, 0.116131, 0.18667, 0.32222, 0.593107, 1.13455, 1.67583", \
            "0.060037, 0.0795682, 0.116156, 0.186681, 0.32223, 0.593114, 1.13456, 1.67583", \
            "0.080229, 0.0955992, 0.125792, 0.189063, 0.322233, 0.593109, 1.13455, 1.67583", \
            "0.118771, 0.138761, 0.167988, 0.218286, 0.33254, 0.59313, 1.13456, 1.67583", \
            "0.178963, 0.207788, 0.24847, 0.308232, 0.402988, 0.621492, 1.1346, 1.67583", \
            "0.271135, 0.313407, 0.372857, 0.458429, 0.582711, 0.774754, 1.2004, 1.69217" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A2 & !B1";
        rise_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.0150222, 0.0150856, 0.015138, 0.0151769, 0.015203, 0.0152189, 0.0152207, 0.0152032", \
            "0.0149028, 0.0149934, 0.0150828, 0.0151604, 0.0152179, 0.0152561, 0.0152712, 0.0152575", \
            "0.014778, 0.0148629, 0.0149652, 0.0150722, 0.0151643, 0.0152309, 0.0152654, 0.0152603", \
            "0.0146843, 0.0147425, 0.014827, 0.0149382, 0.0150585, 0.0151625, 0.0152285, 0.015236", \
            "0.0146863, 0.0147097, 0.0147508, 0.0148242, 0.0149335, 0.0150593, 0.0151607, 0.0151885", \
            "0.01505, 0.014992, 0.0149456, 0.014922, 0.0149375, 0.0150053, 0.0150981, 0.0151365", \
            "0.0167253, 0.0164416, 0.0161369, 0.0158343, 0.0155669, 0.0153688, 0.0152688, 0.0152413" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.00106237, 0.00109413, 0.00112256, 0.001148, 0.00117199, 0.00119728, 0.00122529, 0.00124305", \
            "0.000890684, 0.000948734, 0.00100521, 0.00105618, 0.00109975, 0.00113816, 0.00117388, 0.00119442", \
            "0.000748936, 0.000816325, 0.000892823, 0.000970059, 0.00103881, 0.00109643, 0.00114436, 0.00116945", \
            "0.0007082, 0.000745329, 0.000805497, 0.000886056, 0.000972255, 0.0010506, 0.00111463, 0.00114629", \
            "0.000960032, 0.000923893, 0.000903892, 0.000915613, 0.000962729, 0.00102997, 0.00109659, 0.00113131", \
            "0.00187216, 0.00171941, 0.00154525, 0.00137324, 0.00124374, 0.00118004, 0.001171, 0.00117995", \
            "0.00420745, 0.00388788, 0.00347183, 0.00296765, 0.00243735, 0.00197166, 0.0016456, 0.00152036" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        when : "A1 & !B1";
        rise_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.016386, 0.0164221, 0.0164531, 0.0164783, 0.0164982, 0.0165154, 0.0165245, 0.0165141", \
            "0.0163114, 0.01637, 0.0164286, 0.0164808, 0.0165226, 0.0165548, 0.0165737, 0.0165659", \
            "0.0162113, 0.0162726, 0.016345, 0.0164205, 0.0164875, 0.01654, 0.0165736, 0.0165709", \
            "0.0161245, 0.0161726, 0.0162381, 0.0163217, 0.0164115, 0.0164914, 0.016546, 0.0165547", \
            "0.0161178, 0.0161402, 0.016176, 0.016236, 0.0163213, 0.0164182, 0.016499, 0.0165211", \
            "0.0164415, 0.016398, 0.016361, 0.0163404, 0.0163493, 0.016398, 0.0164674, 0.0164945", \
            "0.0180166, 0.0177905, 0.017526, 0.0172448, 0.0169863, 0.0167863, 0.0166714, 0.0166308" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2, 0.3");
          values ( \
            "0.00105418, 0.00108387, 0.0011099, 0.00113312, 0.00115545, 0.00117963, 0.00120703, 0.00122457", \
            "0.00088806, 0.000942911, 0.000995522, 0.00104269, 0.00108324, 0.00111957, 0.00115409, 0.00117419", \
            "0.000726172, 0.000798379, 0.000877028, 0.000954041, 0.00102128, 0.00107725, 0.00112396, 0.00114857", \
            "0.000596374, 0.000658714, 0.000741835, 0.000840258, 0.000937908, 0.00102249, 0.00108954, 0.00112214", \
            "0.000648091, 0.000665591, 0.000704622, 0.000773664, 0.000867379, 0.000966887, 0.00105265, 0.00109425", \
            "0.0012378, 0.00115571, 0.001074, 0.00101113, 0.000990323, 0.00101663, 0.00106915, 0.00110218", \
            "0.00315926, 0.0028961, 0.00257041, 0.00220159, 0.00184452, 0.00156037, 0.00138441, 0.00132517" \
          );
        }
      }
    }
  }
}
