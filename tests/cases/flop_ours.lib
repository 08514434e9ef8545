library ("flop_ours") {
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
            direction : "input";
            capacitance : 0.0018000000;
            internal_power () {
                when : "!RN";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.016, 0.018");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.025, 0.027");
                }
            }
            internal_power () {
                when : "!D&RN&Q";
                related_pg_pin : "VPWR";
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.025, 0.027");
                }
            }
            internal_power () {
                when : "D&RN&Q";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.016, 0.018");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.025, 0.027");
                }
            }
            internal_power () {
                when : "D&RN&!Q";
                related_pg_pin : "VPWR";
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.025, 0.027");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0019000000;
            internal_power () {
                when : "!CK&RN";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("-0.0008, -0.0006");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.006, 0.007");
                }
            }
            internal_power () {
                when : "CK";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("-0.0008, -0.0006");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.006, 0.007");
                }
            }
        }
        pin ("RN") {
            direction : "input";
            capacitance : 0.0035000000;
            internal_power () {
                when : "!CK&!D&!Q";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("-0.005, -0.004");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.0048, 0.005");
                }
            }
            internal_power () {
                when : "CK&D&!Q";
                related_pg_pin : "VPWR";
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("-0.005, -0.004");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.0048, 0.005");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                related_pin : "CK";
                related_pg_pin : "VPWR";
                rise_power ("power_outputs_1") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.034, 0.046", \
                        "0.038, 0.052");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.033, 0.027", \
                        "0.033, 0.027");
                }
            }
            internal_power () {
                related_pin : "RN";
                when : "!CK&!D";
                related_pg_pin : "VPWR";
                fall_power ("power_outputs_1") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.0208, 0.0168", \
                        "0.019, 0.015");
                }
            }
            internal_power () {
                related_pin : "RN";
                when : "CK&D";
                related_pg_pin : "VPWR";
                fall_power ("power_outputs_1") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.0208, 0.0168", \
                        "0.019, 0.015");
                }
            }
        }
    }
}
