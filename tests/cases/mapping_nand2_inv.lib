library ("mapping_nand2_inv") {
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
        area : 11.26;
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
                    values ("0.011, 0.011", "0.011, 0.011");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.007, 0.007", "0.007, 0.007");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.040, 0.040", "0.040, 0.040");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.030", "0.030, 0.030");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                when : "B";
                sdf_cond : "B == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.021, 0.021", "0.021, 0.021");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.013, 0.013", "0.013, 0.013");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.060, 0.060", "0.060, 0.060");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.023, 0.023", "0.023, 0.023");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.017, 0.017", "0.017, 0.017");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.060, 0.060", "0.060, 0.060");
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
