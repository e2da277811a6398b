/* bench_project.lib  Header and wire_load groups for the bench case */
/* The wire loads are made up, of a plausible size. */
/* The template after them marks where jiload.liberty.groups cuts the library. */

library ("bench_project") {
    delay_model             : "table_lookup";
    time_unit               : "1ns";
    voltage_unit            : "1V";
    current_unit            : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit      : "1nW";
    capacitive_load_unit (1, "pf");

    input_threshold_pct_rise      : 50;
    input_threshold_pct_fall      : 50;
    output_threshold_pct_rise     : 50;
    output_threshold_pct_fall     : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library      : 1.0;
    default_max_transition        : 1.5;

    nom_process     : 1.000000;
    nom_voltage     : 1.800000;
    nom_temperature : 25.000000;
    operating_conditions ("typical") {
        process     : 1.000000;
        voltage     : 1.800000;
        temperature : 25.000000;
        tree_type   : "balanced_tree";
    }
    default_operating_conditions : "typical";

    wire_load ("jiload_met1") {
        capacitance : 0.000085;
        resistance  : 0.0009;
        area        : 0;
        slope       : 16.0;
        fanout_length (1,  7.0);
        fanout_length (2, 14.0);
        fanout_length (3, 25.0);
        fanout_length (4, 36.0);
    }

    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.05");
    }
}
