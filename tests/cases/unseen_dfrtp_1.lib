/* dfrtp_1 of sky130hd at tt, laid out as pirb writes a flip-flop, for the tests of pirb check unseen.
   Its tables hold pirb's own cases of the extracted netlist, run through the Runner on a grid of
   4 slews from 10 ps to 1.5 ns and 3 loads from 0.5 fF to 175 fF. The clear's timing is that of
   its slowest state, !CLK&D. Pin capacitance is the median over all of the pin's groups. */
library (pirb_sky130hd_tt_dfrtp_1) {
    technology (cmos);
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
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions (tt) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : tt;
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    voltage_map (VPB, 1.8);
    voltage_map (VPWR, 1.8);
    lu_table_template (pirb_delay_4x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    power_lut_template (pirb_power_4) {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3, 4");
    }
    power_lut_template (pirb_power_4x3) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    cell (sky130_fd_sc_hd__dfrtp_1) {
        area : 25.024;
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : VGND;
        }
        pg_pin (VNB) {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : VNB;
        }
        pg_pin (VPB) {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : VPB;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : VPWR;
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0020708666;
            rise_capacitance : 0.0020708630;
            fall_capacitance : 0.0020708703;
            internal_power () {
                when : "!D&!RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0174571900, 0.0172067450, 0.0164745020, 0.0169788149");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0261120846, 0.0257131627, 0.0251801982, 0.0257633221");
                }
            }
            internal_power () {
                when : "!D&RESET_B&Q";
                related_pg_pin : VPWR;
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0444606438, 0.0438685664, 0.0432275976, 0.0447388082");
                }
            }
            internal_power () {
                when : "!D&RESET_B&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0174966863, 0.0171972005, 0.0164642850, 0.0169703179");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0261096290, 0.0257098165, 0.0251724966, 0.0257576970");
                }
            }
            internal_power () {
                when : "D&!RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0357814039, 0.0353961892, 0.0344175388, 0.0346321647");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0384322005, 0.0380310402, 0.0373890660, 0.0378290317");
                }
            }
            internal_power () {
                when : "D&RESET_B&Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0169769240, 0.0167259052, 0.0159964871, 0.0165889588");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0266054456, 0.0262062399, 0.0256729314, 0.0262600541");
                }
            }
            internal_power () {
                when : "D&RESET_B&!Q";
                related_pg_pin : VPWR;
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0395113644, 0.0391289196, 0.0384708570, 0.0389045560");
                }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 0.0021514785;
            rise_capacitance : 0.0021519265;
            fall_capacitance : 0.0021510305;
            internal_power () {
                when : "!CLK&!RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0123816745, 0.0122001162, 0.0120153924, 0.0125208532");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0193640644, 0.0190985949, 0.0188769352, 0.0196423772");
                }
            }
            internal_power () {
                when : "!CLK&RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0131179714, 0.0129665668, 0.0127499138, 0.0132518964");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0192694082, 0.0190058024, 0.0187782743, 0.0195316528");
                }
            }
            internal_power () {
                when : "CLK&!RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("-0.0007223774, -0.0009883323, -0.0011151581, -0.0001357888");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0062664579, 0.0059935994, 0.0059668800, 0.0068401478");
                }
            }
            internal_power () {
                when : "CLK&RESET_B";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("-0.0007170565, -0.0010221754, -0.0011172656, -0.0001364222");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0062650307, 0.0059736315, 0.0059719899, 0.0068398377");
                }
            }
        }
        pin (RESET_B) {
            direction : input;
            capacitance : 0.0037953710;
            rise_capacitance : 0.0037655042;
            fall_capacitance : 0.0038252377;
            internal_power () {
                when : "!CLK&!D&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("-0.0058522851, -0.0058599733, -0.0058575808, -0.0058621274");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0058627234, 0.0058604052, 0.0058583264, 0.0058622743");
                }
            }
            internal_power () {
                when : "!CLK&D&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("-0.0059984246, -0.0059627245, -0.0059527310, -0.0059514524");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0059959180, 0.0059633822, 0.0059535892, 0.0059517159");
                }
            }
            internal_power () {
                when : "CLK&!D&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("-0.0049910999, -0.0049902919, -0.0049880821, -0.0049926824");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0049957415, 0.0049938174, 0.0049889848, 0.0049928299");
                }
            }
            internal_power () {
                when : "CLK&D&!Q";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("-0.0049818068, -0.0049902844, -0.0049880848, -0.0049926838");
                }
                fall_power (pirb_power_4) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    values ("0.0049933475, 0.0049907675, 0.0049889925, 0.0049928327");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.175;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (pirb_delay_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.3065271734, 0.3793992846, 1.6001260192", \
                            "0.3234297772, 0.3944630526, 1.6158847331", \
                            "0.3880431544, 0.4649264545, 1.6874621074", \
                            "0.5240271736, 0.6009580605, 1.8235203889");
                }
                rise_transition (pirb_delay_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.0493503388, 0.1230473195, 1.8518803972", \
                            "0.0609832093, 0.1257988685, 1.8518801491", \
                            "0.0324142802, 0.1194054395, 1.8518809269", \
                            "0.0325335337, 0.1191734684, 1.8518812074");
                }
                cell_fall (pirb_delay_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.3599911359, 0.4053740795, 0.9516023794", \
                            "0.3561079228, 0.4204950464, 0.9671152179", \
                            "0.4326186673, 0.4883969330, 1.0368339005", \
                            "0.5617292541, 0.6175247426, 1.1659586949");
                }
                fall_transition (pirb_delay_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.1080680915, 0.0812138323, 0.7491892950", \
                            "0.0507415040, 0.0791037587, 0.7491877332", \
                            "0.0300483425, 0.0711976512, 0.7491879555", \
                            "0.0300318008, 0.0697030851, 0.7491926444");
                }
            }
            internal_power () {
                related_pin : "CLK";
                related_pg_pin : VPWR;
                rise_power (pirb_power_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.0360704148, 0.0365170245, 0.0371332206", \
                            "0.0357992312, 0.0362893344, 0.0368918030", \
                            "0.0350721144, 0.0354376109, 0.0360410503", \
                            "0.0354112565, 0.0357685421, 0.0363731548");
                }
                fall_power (pirb_power_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.0381055131, 0.0385665494, 0.0391760068", \
                            "0.0380663920, 0.0383881875, 0.0388957524", \
                            "0.0371927936, 0.0377583674, 0.0381605191", \
                            "0.0379841649, 0.0384946464, 0.0388948270");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_fall (pirb_delay_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.1598455931, 0.2200532432, 0.7671463912", \
                            "0.1770248012, 0.2372443829, 0.7844024881", \
                            "0.2836560188, 0.3435594526, 0.8908297641", \
                            "0.6909383388, 0.7817900349, 1.3382350857");
                }
                fall_transition (pirb_delay_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.0317518056, 0.0756165447, 0.7469410852", \
                            "0.0317886834, 0.0756551845, 0.7469398864", \
                            "0.0318352856, 0.0757745986, 0.7469381536", \
                            "0.0617928072, 0.1082044396, 0.7476882418");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                when : "!CLK&!D";
                related_pg_pin : VPWR;
                fall_power (pirb_power_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.0277441814, 0.0282553743, 0.0286793306", \
                            "0.0274162450, 0.0279298305, 0.0283643723", \
                            "0.0270045707, 0.0273957858, 0.0279196875", \
                            "0.0271831671, 0.0271523173, 0.0277329843");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                when : "!CLK&D";
                related_pg_pin : VPWR;
                fall_power (pirb_power_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.0283433472, 0.0288570931, 0.0292990110", \
                            "0.0279655920, 0.0284829142, 0.0289417728", \
                            "0.0275260411, 0.0279244727, 0.0284723195", \
                            "0.0276979263, 0.0276692871, 0.0282716325");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                when : "CLK&!D";
                related_pg_pin : VPWR;
                fall_power (pirb_power_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.0425709949, 0.0429826782, 0.0433681172", \
                            "0.0419562321, 0.0424318179, 0.0428261850", \
                            "0.0414502562, 0.0417950567, 0.0423263857", \
                            "0.0417474563, 0.0417182151, 0.0423006861");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                when : "CLK&D";
                related_pg_pin : VPWR;
                fall_power (pirb_power_4x3) {
                    index_1 ("0.0100000000, 0.0531329285, 0.2823108087, 1.5000000000");
                    index_2 ("0.0005000000, 0.0093541435, 0.1750000000");
                    values ("0.0426924831, 0.0431243587, 0.0435129860", \
                            "0.0420772603, 0.0425650078, 0.0429624619", \
                            "0.0415722799, 0.0419284704, 0.0424629320", \
                            "0.0418548051, 0.0418515601, 0.0424373035");
                }
            }
        }
    }
}
