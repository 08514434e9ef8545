library ("flop_kit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("cell_ff") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clear : "!RN";
            clocked_on : "CK";
            next_state : "D";
        }
        pin ("CK") {
            clock : "true";
            direction : "input";
            capacitance : 0.0018000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.025, 0.027");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.016, 0.018");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0019000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.006, 0.007");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("-0.0008, -0.0006");
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : "setup_rising";
                rise_constraint ("scalar") {
                    values("0.1000000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                related_pin : "CK";
                fall_power ("power_outputs_1") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.017, 0.011", \
                        "0.015, 0.009");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.018, 0.030", \
                        "0.020, 0.034");
                }
            }
            internal_power () {
                related_pin : "RN";
                fall_power ("power_outputs_1") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.016, 0.012", \
                        "0.014, 0.010");
                }
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            timing () {
                related_pin : "CK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "RN";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("RN") {
            direction : "input";
            capacitance : 0.0035000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.0048, 0.005");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("-0.005, -0.004");
                }
            }
        }
    }
}
