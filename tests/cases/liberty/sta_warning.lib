/* test library for the OpenSTA power check, numbers chosen by hand */
library ("sta_io_1v8__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_max_transition : 1.5;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VDD", 1.8);
    voltage_map ("VSS", 0.0);
    lu_table_template ("delay_7x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    power_lut_template ("power_7") {
        variable_1 : "input_transition_time";
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
    }
    power_lut_template ("power_7x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    cell ("esso_driver_1v8") {
        area : 100.0;
        leakage_power () {
            value : 2.0;
            when : "!A&!EN";
        }
        leakage_power () {
            value : 3.0;
            when : "!A&EN";
        }
        leakage_power () {
            value : 5.0;
            when : "A&!EN";
        }
        leakage_power () {
            value : 7.0;
            when : "A&EN";
        }
        cell_leakage_power : 4.25;
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                when : "!EN";
                rise_power ("power_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.004, 0.004, 0.004, 0.004, 0.004, 0.004, 0.004");
                }
                fall_power ("power_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.006, 0.006, 0.006, 0.006, 0.006, 0.006, 0.006");
                }
            }
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.003;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("PAD") {
            direction : "output";
            capacitance : 0.25;
            function : "A";
            three_state : "!EN";
            max_capacitance : 10.0;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                related_pin : "A";
                when : "EN";
                rise_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9", \
                        "0.9, 0.9, 0.9");
                }
                fall_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("1.1, 1.1, 1.1", \
                        "1.1, 1.1, 1.1", \
                        "1.1, 1.1, 1.1", \
                        "1.1, 1.1, 1.1", \
                        "1.1, 1.1, 1.1", \
                        "1.1, 1.1, 1.1", \
                        "1.1, 1.1, 1.1");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5");
                }
                fall_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7");
                }
            }
            internal_power () {
                related_pin : "EN";
                when : "!A";
                rise_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                fall_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                rise_transition ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3");
                }
                fall_transition ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3");
                }
            }
            timing () {
                related_pin : "EN";
                timing_type : "three_state_enable";
                timing_sense : "positive_unate";
                cell_rise ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                rise_transition ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3");
                }
                fall_transition ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3");
                }
            }
        }
    }
    cell ("esso_driver_1v8_lvt") {
        area : 100.0;
        leakage_power () {
            value : 20.0;
            when : "!A&!EN";
        }
        leakage_power () {
            value : 30.0;
            when : "!A&EN";
        }
        leakage_power () {
            value : 50.0;
            when : "A&!EN";
        }
        leakage_power () {
            value : 70.0;
            when : "A&EN";
        }
        cell_leakage_power : 42.5;
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                when : "!EN";
                rise_power ("power_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                }
                fall_power ("power_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09");
                }
            }
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.003;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("PAD") {
            direction : "output";
            capacitance : 0.4;
            function : "A";
            three_state : "!EN";
            max_capacitance : 10.0;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                related_pin : "A";
                when : "EN";
                rise_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("2.0, 3.0, 4.0", \
                        "2.1, 3.1, 4.1", \
                        "2.2, 3.2, 4.2", \
                        "2.3, 3.3, 4.3", \
                        "2.4, 3.4, 4.4", \
                        "2.5, 3.5, 4.5", \
                        "2.6, 3.6, 4.6");
                }
                fall_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("2.2, 3.2, 4.2", \
                        "2.3, 3.3, 4.3", \
                        "2.4, 3.4, 4.4", \
                        "2.5, 3.5, 4.5", \
                        "2.6, 3.6, 4.6", \
                        "2.7, 3.7, 4.7", \
                        "2.8, 3.8, 4.8");
                }
            }
            internal_power () {
                related_pin : "EN";
                when : "A";
                rise_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5", \
                        "0.5, 0.5, 0.5");
                }
                fall_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7", \
                        "0.7, 0.7, 0.7");
                }
            }
            internal_power () {
                related_pin : "EN";
                when : "!A";
                rise_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                fall_power ("power_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4", \
                        "0.4, 0.4, 0.4");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                rise_transition ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3");
                }
                fall_transition ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3");
                }
            }
            timing () {
                related_pin : "EN";
                timing_type : "three_state_enable";
                timing_sense : "positive_unate";
                cell_rise ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                cell_fall ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2", \
                        "0.2, 0.2, 0.2");
                }
                rise_transition ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3");
                }
                fall_transition ("delay_7x3") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.1, 1.0, 10.0");
                    values ("0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3", \
                        "0.3, 0.3, 0.3");
                }
            }
        }
    }
}
