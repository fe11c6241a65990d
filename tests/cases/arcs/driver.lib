/* Driver library with a 3x3 grid for the arcs check tests */
library ("esso_io_1v8__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1.0, 2.0, 3.0");
        index_2 ("1.0, 2.0, 3.0");
    }
    cell ("esso_driver_1v8") {
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
        }
        pin ("EN") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("PAD") {
            direction : "output";
            capacitance : 0.1;
            function : "A";
            three_state : "!EN";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.3000, 0.5000, 0.7000", \
                        "0.3400, 0.5500, 0.7600", \
                        "0.3800, 0.6000, 0.8200");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.0200, 0.2200, 0.4200", \
                        "0.0600, 0.2700, 0.4800", \
                        "0.1000, 0.3200, 0.5400");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.3500, 0.5500, 0.7500", \
                        "0.3900, 0.6000, 0.8100", \
                        "0.4300, 0.6500, 0.8700");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.0250, 0.2250, 0.4250", \
                        "0.0650, 0.2750, 0.4850", \
                        "0.1050, 0.3250, 0.5450");
                }
            }
            timing () {
                related_pin : "EN";
                timing_type : "three_state_enable";
                timing_sense : "positive_unate";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.5000, 0.7000, 0.9000", \
                        "0.5400, 0.7500, 0.9600", \
                        "0.5800, 0.8000, 1.0200");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.0300, 0.2300, 0.4300", \
                        "0.0700, 0.2800, 0.4900", \
                        "0.1100, 0.3300, 0.5500");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.5500, 0.7500, 0.9500", \
                        "0.5900, 0.8000, 1.0100", \
                        "0.6300, 0.8500, 1.0700");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.0350, 0.2350, 0.4350", \
                        "0.0750, 0.2850, 0.4950", \
                        "0.1150, 0.3350, 0.5550");
                }
            }
            timing () {
                related_pin : "EN";
                timing_type : "three_state_disable";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.1200, 0.2100, 1.1000", \
                        "0.1600, 0.2600, 1.1700", \
                        "0.2000, 0.3100, 1.2400");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.105, 0.2, 1.1");
                    values ("0.1300, 0.2300, 1.1300", \
                        "0.1700, 0.2800, 1.2000", \
                        "0.2100, 0.3300, 1.2700");
                }
                rise_transition ("scalar") {
                    values ("0.0");
                }
                fall_transition ("scalar") {
                    values ("0.0");
                }
            }
        }
    }
}
