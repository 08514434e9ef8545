library ("paths_when") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.1");
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 1.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.010, 0.010", "0.010, 0.010");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.010, 0.010", "0.010, 0.010");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__a21oi_2") {
        area : 1.0;
        pin ("A1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                related_pin : "A1";
                when : "A2&!B1";
                sdf_cond : "A2 & !B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.020, 0.020", "0.020, 0.020");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.020, 0.020", "0.020, 0.020");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
            }
            timing () {
                related_pin : "A2";
                when : "A1&!B1";
                sdf_cond : "A1 & !B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.020, 0.020", "0.020, 0.020");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.020, 0.020", "0.020, 0.020");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
            }
            timing () {
                related_pin : "B1";
                when : "!A1&!A2";
                sdf_cond : "!A1 & !A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.100, 0.100", "0.100, 0.100");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.200, 0.200", "0.200, 0.200");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
            }
            timing () {
                related_pin : "B1";
                when : "!A1&A2";
                sdf_cond : "!A1 & A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.200, 0.200", "0.200, 0.200");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.400, 0.400", "0.400, 0.400");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
            }
            timing () {
                related_pin : "B1";
                when : "A1&!A2";
                sdf_cond : "A1 & !A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.300, 0.300", "0.300, 0.300");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.100, 0.100", "0.100, 0.100");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
            }
        }
    }
}
