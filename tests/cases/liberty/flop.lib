/* Test input for the Liberty reader's ff groups, written for the jiload tests
   with made-up figures that belong to no characterised cell. */
library ("jiload_test_flop") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");

    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;

    nom_process : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions ("typical_25C") {
        process : 1.0;
        voltage : 1.8;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "typical_25C";

    cell ("test_flop") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : input;
            clock : "true";
            capacitance : 0.0018;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("scalar") {
                    values ("0.11");
                }
                fall_constraint ("scalar") {
                    values ("0.19");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("scalar") {
                    values ("0.31");
                }
                cell_fall ("scalar") {
                    values ("0.29");
                }
            }
        }
    }

    cell ("test_buf") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.0015;
        }
        pin ("X") {
            direction : output;
            function : "A";
        }
    }
}
