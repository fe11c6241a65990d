library ("case_header__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 2.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "worst_case_tree";
    }
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 45.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 55.000000000;
    output_threshold_pct_rise : 55.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_upper_threshold_pct_fall : 70.000000000;
    slew_upper_threshold_pct_rise : 70.000000000;
    cell ("case_buf_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_2") {
                    index_1("0.0200000000, 0.1000000000, 0.4000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0500000000, 0.0700000000", \
                        "0.0600000000, 0.0800000000", \
                        "0.0900000000, 0.1100000000");
                }
            }
        }
    }
}
