/* ---------------------------------------------------------------------------
 * bench_cells.lib  Four cells for the delay calculation bench
 * --------------------------------------------------------------------------- */

/* The timing values are made up, of a plausible size, and come from no
 * characterisation. Each table grows linearly with slew and load. */

library (bench_cells) {

  /* units and thresholds */
  technology (cmos);
  delay_model                    : table_lookup;
  bus_naming_style               : "%s[%d]";
  time_unit                      : "1ns";
  voltage_unit                   : "1V";
  current_unit                   : "1mA";
  pulling_resistance_unit        : "1kohm";
  leakage_power_unit             : "1nW";
  capacitive_load_unit (1, pf);

  input_threshold_pct_rise       : 50;
  input_threshold_pct_fall       : 50;
  output_threshold_pct_rise      : 50;
  output_threshold_pct_fall      : 50;
  slew_lower_threshold_pct_rise  : 20;
  slew_lower_threshold_pct_fall  : 20;
  slew_upper_threshold_pct_rise  : 80;
  slew_upper_threshold_pct_fall  : 80;
  slew_derate_from_library       : 1.0;

  default_max_transition         : 1.5;
  default_fanout_load            : 1.0;
  default_input_pin_cap          : 0.0;
  default_output_pin_cap         : 0.0;
  default_inout_pin_cap          : 0.0;
  default_cell_leakage_power     : 0.0;
  default_leakage_power_density  : 0.0;

  /* operating point */
  nom_process                    : 1.0;
  nom_voltage                    : 1.8;
  nom_temperature                : 25.0;

  operating_conditions (typical) {
    process     : 1.0;
    voltage     : 1.8;
    temperature : 25.0;
    tree_type   : balanced_tree;
  }
  default_operating_conditions   : typical;

  voltage_map (VPWR, 1.8);
  voltage_map (VPB,  1.8);
  voltage_map (VGND, 0.0);
  voltage_map (VNB,  0.0);

  /* table template */
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.05");
  }

  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.75;
    pg_pin (VPWR) { pg_type : primary_power;  voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB)  { pg_type : nwell;          voltage_name : VPB; }
    pg_pin (VNB)  { pg_type : pwell;          voltage_name : VNB; }

    pin (A) {
      direction           : input;
      capacitance         : 0.0023;
      rise_capacitance    : 0.0024;
      fall_capacitance    : 0.0022;
    }

    pin (Y) {
      direction           : output;
      function            : "!A";
      max_capacitance     : 0.07;
      timing () {
        related_pin    : "A";
        timing_sense   : negative_unate;
        timing_type    : combinational;
        cell_rise (delay_3x3) {
          values ("0.0370, 0.0910, 0.3310", \
                  "0.0460, 0.1000, 0.3400", \
                  "0.1360, 0.1900, 0.4300");
        }
        rise_transition (delay_3x3) {
          values ("0.0300, 0.1020, 0.4220", \
                  "0.0480, 0.1200, 0.4400", \
                  "0.2280, 0.3000, 0.6200");
        }
        cell_fall (delay_3x3) {
          values ("0.0248, 0.0608, 0.2208", \
                  "0.0320, 0.0680, 0.2280", \
                  "0.1040, 0.1400, 0.3000");
        }
        fall_transition (delay_3x3) {
          values ("0.0225, 0.0765, 0.3165", \
                  "0.0360, 0.0900, 0.3300", \
                  "0.1710, 0.2250, 0.4650");
        }
      }
    }
  }

  cell (sky130_fd_sc_hd__nand2_1) {
    area : 3.75;
    pg_pin (VPWR) { pg_type : primary_power;  voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB)  { pg_type : nwell;          voltage_name : VPB; }
    pg_pin (VNB)  { pg_type : pwell;          voltage_name : VNB; }

    pin (A) {
      direction           : input;
      capacitance         : 0.0024;
      rise_capacitance    : 0.0025;
      fall_capacitance    : 0.0023;
    }

    pin (B) {
      direction           : input;
      capacitance         : 0.0023;
      rise_capacitance    : 0.0024;
      fall_capacitance    : 0.0022;
    }

    pin (Y) {
      direction           : output;
      function            : "!(A&B)";
      max_capacitance     : 0.06;
      timing () {
        related_pin    : "A";
        timing_sense   : negative_unate;
        timing_type    : combinational;
        cell_rise (delay_3x3) {
          values ("0.0431, 0.1061, 0.3861", \
                  "0.0530, 0.1160, 0.3960", \
                  "0.1520, 0.2150, 0.4950");
        }
        rise_transition (delay_3x3) {
          values ("0.0361, 0.1171, 0.4771", \
                  "0.0550, 0.1360, 0.4960", \
                  "0.2440, 0.3250, 0.6850");
        }
        cell_fall (delay_3x3) {
          values ("0.0344, 0.0839, 0.3039", \
                  "0.0425, 0.0920, 0.3120", \
                  "0.1235, 0.1730, 0.3930");
        }
        fall_transition (delay_3x3) {
          values ("0.0292, 0.0967, 0.3967", \
                  "0.0445, 0.1120, 0.4120", \
                  "0.1975, 0.2650, 0.5650");
        }
      }
      timing () {
        related_pin    : "B";
        timing_sense   : negative_unate;
        timing_type    : combinational;
        cell_rise (delay_3x3) {
          values ("0.0431, 0.1061, 0.3861", \
                  "0.0530, 0.1160, 0.3960", \
                  "0.1520, 0.2150, 0.4950");
        }
        rise_transition (delay_3x3) {
          values ("0.0361, 0.1171, 0.4771", \
                  "0.0550, 0.1360, 0.4960", \
                  "0.2440, 0.3250, 0.6850");
        }
        cell_fall (delay_3x3) {
          values ("0.0344, 0.0839, 0.3039", \
                  "0.0425, 0.0920, 0.3120", \
                  "0.1235, 0.1730, 0.3930");
        }
        fall_transition (delay_3x3) {
          values ("0.0292, 0.0967, 0.3967", \
                  "0.0445, 0.1120, 0.4120", \
                  "0.1975, 0.2650, 0.5650");
        }
      }
    }
  }

  cell (sky130_fd_sc_hd__xor2_1) {
    area : 8.76;
    pg_pin (VPWR) { pg_type : primary_power;  voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB)  { pg_type : nwell;          voltage_name : VPB; }
    pg_pin (VNB)  { pg_type : pwell;          voltage_name : VNB; }

    pin (A) {
      direction           : input;
      capacitance         : 0.0088;
      rise_capacitance    : 0.0089;
      fall_capacitance    : 0.0087;
    }

    pin (B) {
      direction           : input;
      capacitance         : 0.0086;
      rise_capacitance    : 0.0087;
      fall_capacitance    : 0.0085;
    }

    pin (X) {
      direction           : output;
      function            : "(A^B)";
      max_capacitance     : 0.09;
      timing () {
        related_pin    : "A";
        timing_sense   : non_unate;
        timing_type    : combinational;
        cell_rise (delay_3x3) {
          values ("0.0685, 0.1315, 0.4115", \
                  "0.0820, 0.1450, 0.4250", \
                  "0.2170, 0.2800, 0.5600");
        }
        rise_transition (delay_3x3) {
          values ("0.0417, 0.1272, 0.5072", \
                  "0.0615, 0.1470, 0.5270", \
                  "0.2595, 0.3450, 0.7250");
        }
        cell_fall (delay_3x3) {
          values ("0.0629, 0.1214, 0.3814", \
                  "0.0755, 0.1340, 0.3940", \
                  "0.2015, 0.2600, 0.5200");
        }
        fall_transition (delay_3x3) {
          values ("0.0380, 0.1100, 0.4300", \
                  "0.0560, 0.1280, 0.4480", \
                  "0.2360, 0.3080, 0.6280");
        }
      }
      timing () {
        related_pin    : "B";
        timing_sense   : non_unate;
        timing_type    : combinational;
        cell_rise (delay_3x3) {
          values ("0.0685, 0.1315, 0.4115", \
                  "0.0820, 0.1450, 0.4250", \
                  "0.2170, 0.2800, 0.5600");
        }
        rise_transition (delay_3x3) {
          values ("0.0417, 0.1272, 0.5072", \
                  "0.0615, 0.1470, 0.5270", \
                  "0.2595, 0.3450, 0.7250");
        }
        cell_fall (delay_3x3) {
          values ("0.0629, 0.1214, 0.3814", \
                  "0.0755, 0.1340, 0.3940", \
                  "0.2015, 0.2600, 0.5200");
        }
        fall_transition (delay_3x3) {
          values ("0.0380, 0.1100, 0.4300", \
                  "0.0560, 0.1280, 0.4480", \
                  "0.2360, 0.3080, 0.6280");
        }
      }
    }
  }

  cell (sky130_fd_sc_hd__dfrtp_1) {
    area : 25.02;
    pg_pin (VPWR) { pg_type : primary_power;  voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB)  { pg_type : nwell;          voltage_name : VPB; }
    pg_pin (VNB)  { pg_type : pwell;          voltage_name : VNB; }

    ff (IQ, IQ_N) {
      clocked_on  : "CLK";
      next_state  : "D";
      clear       : "!RESET_B";
    }
    pin (CLK) {
      direction           : input;
      capacitance         : 0.0018;
      rise_capacitance    : 0.0019;
      fall_capacitance    : 0.0017;
      clock               : true;
    }

    pin (D) {
      direction           : input;
      capacitance         : 0.0017;
      rise_capacitance    : 0.0018;
      fall_capacitance    : 0.0016;
    }

    pin (RESET_B) {
      direction           : input;
      capacitance         : 0.0035;
      rise_capacitance    : 0.0036;
      fall_capacitance    : 0.0034;
    }

    pin (Q) {
      direction           : output;
      function            : "IQ";
      max_capacitance     : 0.15;
      timing () {
        related_pin    : "CLK";
        timing_sense   : non_unate;
        timing_type    : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.3055, 0.3505, 0.5505", \
                  "0.3100, 0.3550, 0.5550", \
                  "0.3550, 0.4000, 0.6000");
        }
        rise_transition (delay_3x3) {
          values ("0.0372, 0.1002, 0.3802", \
                  "0.0390, 0.1020, 0.3820", \
                  "0.0570, 0.1200, 0.4000");
        }
        cell_fall (delay_3x3) {
          values ("0.3250, 0.3655, 0.5455", \
                  "0.3295, 0.3700, 0.5500", \
                  "0.3745, 0.4150, 0.5950");
        }
        fall_transition (delay_3x3) {
          values ("0.0312, 0.0852, 0.3252", \
                  "0.0330, 0.0870, 0.3270", \
                  "0.0510, 0.1050, 0.3450");
        }
      }
      timing () {
        related_pin    : "RESET_B";
        timing_sense   : positive_unate;
        timing_type    : clear;
        cell_fall (delay_3x3) {
          values ("0.2857, 0.3262, 0.5062", \
                  "0.2965, 0.3370, 0.5170", \
                  "0.4045, 0.4450, 0.6250");
        }
        fall_transition (delay_3x3) {
          values ("0.0365, 0.0905, 0.3305", \
                  "0.0410, 0.0950, 0.3350", \
                  "0.0860, 0.1400, 0.3800");
        }
      }
    }
  }

}
