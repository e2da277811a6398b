/* Test input for the Liberty reader. Written by hand for the jiload tests,
   with made-up figures that belong to no characterised cell. */
library ("jiload_test_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");

    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 45;
    output_threshold_pct_rise : 55;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.5;

    nom_process : 1.0;
    nom_voltage : 1.75;
    nom_temperature : 27.0;
    operating_conditions ("typical_27C") {
        process : 1.0;
        voltage : 1.75;
        temperature : 27.0;
        tree_type : "balanced_tree";
    }
    operating_conditions ("slow_85C") {
        process : 1.2;
        voltage : 1.6;
        temperature : 85.0;
        tree_type : "worst_case_tree";
    }
    default_operating_conditions : "typical_27C";

    lu_table_template ("delay_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.6");
        index_2 ("0.001, 0.01, 0.08");
    }
    lu_table_template ("setup_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    cell ("test_inv") {
        area : 2.5;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0021;
            rise_capacitance : 0.0022;
            fall_capacitance : 0.002;
            max_transition : 1.4;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.09;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x3") {
                    index_1 ("0.02, 0.3");
                    index_2 ("0.002, 0.02, 0.1");
                    values ("0.031, 0.072, 0.25", \
                            "0.064, 0.11, 0.29");
                }
                cell_fall ("delay_2x3") {
                    values ("0.021, 0.05, 0.18", \
                            "0.047, 0.081, 0.22");
                }
                rise_transition ("delay_2x3") {
                    index_1 ("0.02, 0.3");
                    index_2 ("0.002, 0.02, 0.1");
                    values ("0.015, 0.09, 0.41", \
                            "0.033, 0.1, 0.43");
                }
                fall_transition ("delay_2x3") {
                    index_1 ("0.02, 0.3");
                    index_2 ("0.002, 0.02, 0.1");
                    values ("0.011, 0.06, 0.27", \
                            "0.029, 0.071, 0.29");
                }
            }
        }
    }

    cell ("test_nand2") {
        area : 3.9;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0023;
            timing () {
                related_pin : "A";
                timing_type : setup_rising;
                rise_constraint ("setup_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.02, 1.2");
                    values ("0.12, -0.03", \
                            "0.21, 0.05");
                }
                fall_constraint ("setup_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.02, 1.2");
                    values ("0.14, -0.01", \
                            "0.23, 0.07");
                }
            }
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            three_state : "!A";
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                cell_rise ("scalar") {
                    values ("0.045");
                }
                cell_fall ("scalar") {
                    values ("0.038");
                }
            }
        }
    }
}
