library (pirb_flop_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    power_lut_template (pirb_power_2) {
        variable_1 : input_transition_time;
        index_1 ("1, 2");
    }
    power_lut_template (pirb_power_2x2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (sky130_fd_sc_hd__dfrtp_1) {
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0018;
            internal_power () {
                when : "!D&!RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.016, 0.0161");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.025, 0.0248");
                }
            }
            internal_power () {
                when : "!D&RESET_B&Q";
                related_pg_pin : VPWR;
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.025, 0.0248");
                }
            }
            internal_power () {
                when : "!D&RESET_B&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.016, 0.0161");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.025, 0.0248");
                }
            }
            internal_power () {
                when : "D&!RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.016, 0.0161");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.025, 0.0248");
                }
            }
            internal_power () {
                when : "D&RESET_B&Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.016, 0.0161");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.025, 0.0248");
                }
            }
            internal_power () {
                when : "D&RESET_B&!Q";
                related_pg_pin : VPWR;
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.025, 0.0248");
                }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 0.0019;
            internal_power () {
                when : "!CLK&!RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("-0.0008, -0.0009");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.006, 0.0061");
                }
            }
            internal_power () {
                when : "!CLK&RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("-0.0008, -0.0009");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.006, 0.0061");
                }
            }
            internal_power () {
                when : "CLK&!RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("-0.0008, -0.0009");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.006, 0.0061");
                }
            }
            internal_power () {
                when : "CLK&RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("-0.0008, -0.0009");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.006, 0.0061");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            capacitance : 0.0036;
            internal_power () {
                when : "!CLK&!D&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("-0.0055, -0.0055");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.0048, 0.0048");
                }
            }
            internal_power () {
                when : "!CLK&D&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("-0.0055, -0.0055");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.0048, 0.0048");
                }
            }
            internal_power () {
                when : "CLK&!D&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("-0.0055, -0.0055");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.0048, 0.0048");
                }
            }
            internal_power () {
                when : "CLK&D&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("-0.0055, -0.0055");
                }
                fall_power (pirb_power_2) {
                    index_1 ("0.01, 0.0230506");
                    values ("0.0048, 0.0048");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            internal_power () {
                related_pin : "CLK";
                related_pg_pin : VPWR;
                rise_power (pirb_power_2x2) {
                    index_1 ("0.01, 0.0230506");
                    index_2 ("0.0005, 0.00132718");
                    values ("0.035, 0.037", "0.035, 0.037");
                }
                fall_power (pirb_power_2x2) {
                    index_1 ("0.01, 0.0230506");
                    index_2 ("0.0005, 0.00132718");
                    values ("0.035, 0.034", "0.035, 0.034");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                when : "!CLK&!D";
                related_pg_pin : VPWR;
                fall_power (pirb_power_2x2) {
                    index_1 ("0.01, 0.0230506");
                    index_2 ("0.0005, 0.00132718");
                    values ("0.02, 0.02", "0.02, 0.02");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                when : "!CLK&D";
                related_pg_pin : VPWR;
                fall_power (pirb_power_2x2) {
                    index_1 ("0.01, 0.0230506");
                    index_2 ("0.0005, 0.00132718");
                    values ("0.02, 0.02", "0.02, 0.02");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                when : "CLK&!D";
                related_pg_pin : VPWR;
                fall_power (pirb_power_2x2) {
                    index_1 ("0.01, 0.0230506");
                    index_2 ("0.0005, 0.00132718");
                    values ("0.02, 0.02", "0.02, 0.02");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                when : "CLK&D";
                related_pg_pin : VPWR;
                fall_power (pirb_power_2x2) {
                    index_1 ("0.01, 0.0230506");
                    index_2 ("0.0005, 0.00132718");
                    values ("0.02, 0.02", "0.02, 0.02");
                }
            }
        }
    }
}
