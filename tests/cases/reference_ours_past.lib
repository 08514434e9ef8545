library ("reference_ours") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "ff");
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
    cell ("cell_x") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("100, 300, 500");
                    values("0, 0, 0");
                }
                rise_power ("power_inputs_1") {
                    index_1("100, 300, 500");
                    values("4.053, 5.404, 6.755");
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
                when : "B";
                fall_power ("power_outputs_1") {
                    index_1("100, 500");
                    index_2("10, 30, 50, 80");
                    values("-5, -5, -5, -5", \
                        "-5, -5, -5, -5");
                }
                rise_power ("power_outputs_1") {
                    index_1("100, 500");
                    index_2("10, 30, 50, 80");
                    values("59.04, 65.795, 72.55, 500", \
                        "86.06, 113.08, 140.1, 500");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("power_outputs_1") {
                    index_1("100, 500");
                    index_2("10, 30, 50, 80");
                    values("-5, -5, -5, -5", \
                        "-5, -5, -5, -5");
                }
                rise_power ("power_outputs_1") {
                    index_1("100, 500");
                    index_2("10, 30, 50, 80");
                    values("18.51, 25.265, 32.02, 500", \
                        "45.53, 65.795, 86.06, 500");
                }
            }
        }
    }
}
