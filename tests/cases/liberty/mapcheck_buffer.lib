/* ---------------------------------------------------------------------------
 * mapcheck_buffer.lib  Buffer only, which ABC cannot map onto, and the flip-flop
 * --------------------------------------------------------------------------- */

/* The timing values are made up, of a plausible size, and come from no
 * characterisation. Every table is a constant 3 by 3 grid. The flip-flop
 * takes the registers of the design, so that what this case shows is how
 * ABC fares with the logic, not that dfflibmap finds no flip-flop. */

library (mapcheck_buffer) {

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
    index_1 ("0.01, 0.2, 1.0");
    index_2 ("0.001, 0.01, 0.05");
  }

  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.2, 1.0");
    index_2 ("0.01, 0.2, 1.0");
  }

  /* ------------------------------------------------------------------------
   * buffer
   * ------------------------------------------------------------------------ */
  cell (sky130_fd_sc_hd__buf_8) {
    area : 12.0;

    pg_pin (VPWR) { pg_type : primary_power;  voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB)  { pg_type : nwell;          voltage_name : VPB; }
    pg_pin (VNB)  { pg_type : pwell;          voltage_name : VNB; }

    pin (A) {
      direction           : input;
      capacitance         : 0.002;
      related_power_pin   : VPWR;
      related_ground_pin  : VGND;
    }

    pin (X) {
      direction           : output;
      function            : "A";
      max_capacitance     : 0.5;
      related_power_pin   : VPWR;
      related_ground_pin  : VGND;
      timing () {
        related_pin    : "A";
        timing_sense   : positive_unate;
        timing_type    : combinational;
        cell_rise (delay_3x3) {
          values ("0.110, 0.110, 0.110", \
                  "0.110, 0.110, 0.110", \
                  "0.110, 0.110, 0.110");
        }
        rise_transition (delay_3x3) {
          values ("0.060, 0.060, 0.060", \
                  "0.060, 0.060, 0.060", \
                  "0.060, 0.060, 0.060");
        }
        cell_fall (delay_3x3) {
          values ("0.120, 0.120, 0.120", \
                  "0.120, 0.120, 0.120", \
                  "0.120, 0.120, 0.120");
        }
        fall_transition (delay_3x3) {
          values ("0.050, 0.050, 0.050", \
                  "0.050, 0.050, 0.050", \
                  "0.050, 0.050, 0.050");
        }
      }
    }
  }

  /* ------------------------------------------------------------------------
   * D flip-flop on the rising clock edge, no reset
   * ------------------------------------------------------------------------ */
  cell (sky130_fd_sc_hd__dfxtp_1) {
    area : 20.0;

    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }

    pg_pin (VPWR) { pg_type : primary_power;  voltage_name : VPWR; }
    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }
    pg_pin (VPB)  { pg_type : nwell;          voltage_name : VPB; }
    pg_pin (VNB)  { pg_type : pwell;          voltage_name : VNB; }

    pin (CLK) {
      direction           : input;
      clock               : true;
      capacitance         : 0.0018;
      related_power_pin   : VPWR;
      related_ground_pin  : VGND;
    }

    pin (D) {
      direction           : input;
      capacitance         : 0.0017;
      related_power_pin   : VPWR;
      related_ground_pin  : VGND;
      timing () {
        related_pin    : "CLK";
        timing_type    : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.120, 0.120, 0.120", \
                  "0.120, 0.120, 0.120", \
                  "0.120, 0.120, 0.120");
        }
        fall_constraint (constraint_3x3) {
          values ("0.150, 0.150, 0.150", \
                  "0.150, 0.150, 0.150", \
                  "0.150, 0.150, 0.150");
        }
      }
      timing () {
        related_pin    : "CLK";
        timing_type    : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.040, -0.040, -0.040", \
                  "-0.040, -0.040, -0.040", \
                  "-0.040, -0.040, -0.040");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.060, -0.060, -0.060", \
                  "-0.060, -0.060, -0.060", \
                  "-0.060, -0.060, -0.060");
        }
      }
    }

    pin (Q) {
      direction           : output;
      function            : "IQ";
      max_capacitance     : 0.15;
      related_power_pin   : VPWR;
      related_ground_pin  : VGND;
      timing () {
        related_pin    : "CLK";
        timing_sense   : non_unate;
        timing_type    : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.300, 0.300, 0.300", \
                  "0.300, 0.300, 0.300", \
                  "0.300, 0.300, 0.300");
        }
        rise_transition (delay_3x3) {
          values ("0.070, 0.070, 0.070", \
                  "0.070, 0.070, 0.070", \
                  "0.070, 0.070, 0.070");
        }
        cell_fall (delay_3x3) {
          values ("0.280, 0.280, 0.280", \
                  "0.280, 0.280, 0.280", \
                  "0.280, 0.280, 0.280");
        }
        fall_transition (delay_3x3) {
          values ("0.050, 0.050, 0.050", \
                  "0.050, 0.050, 0.050", \
                  "0.050, 0.050, 0.050");
        }
      }
    }
  }

}
