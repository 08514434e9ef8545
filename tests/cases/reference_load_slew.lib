library ("reference_load_slew") {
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
    power_lut_template ("power_load_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_transition_time";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("cell_x") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("-0.001, -0.001");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1, 0.5");
                    values("0.004, 0.006");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            internal_power () {
                related_pin : "A";
                fall_power ("power_load_slew") {
                    index_1("0.01, 0.05");
                    index_2("0.1, 0.5");
                    values("-0.01, -0.01", \
                        "-0.05, -0.05");
                }
                rise_power ("power_load_slew") {
                    index_1("0.01, 0.05");
                    index_2("0.1, 0.5");
                    values("0.02, 0.04", \
                        "0.07, 0.11");
                }
            }
        }
    }
}
