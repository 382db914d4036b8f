library ("knurl__tt_025C_1v80") {
    /* knurl standard cells, characterised by views/liberty on Magic RC-extracted
       layouts with ngspice; see views/liberty/README.md. */
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_voltage : 1.8;
    nom_temperature : 25;
    nom_process : 1.0;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("knurl_5x5") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
        index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
    }
    power_lut_template ("knurl_power_5x5") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
        index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
    }
    lu_table_template ("knurl_constraint_3") {
        variable_1 : "related_pin_transition";
        index_1("0.010000, 0.500000, 1.500000");
    }
    cell ("knurl__edff_1") {
        area : 55.052800;
        cell_leakage_power : 0.069288;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.001592;
            rise_capacitance : 0.001592;
            fall_capacitance : 0.001593;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.234375;
            min_pulse_width_low : 0.351562;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001851;
            rise_capacitance : 0.001860;
            fall_capacitance : 0.001843;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.203125, 0.216797");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.503906, 0.380859, 0.339844");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.179688, -0.138672, -0.166016");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.261719, -0.207031, -0.179688");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.004572;
            rise_capacitance : 0.004584;
            fall_capacitance : 0.004560;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.203125, 0.203125");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.339844, 0.244141, 0.189453");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.234375, -0.166016, -0.179688");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.248047, -0.179688, -0.138672");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.060100;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.419175, 0.447513, 0.495889, 0.621665, 0.945018", \
                           "0.434155, 0.462502, 0.510890, 0.636648, 0.960013", \
                           "0.469924, 0.498251, 0.546657, 0.672431, 0.995784", \
                           "0.545436, 0.573746, 0.622108, 0.747912, 1.071256", \
                           "0.627675, 0.655966, 0.704347, 0.830149, 1.153494");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.364651, 0.382015, 0.406549, 0.458948, 0.580812", \
                           "0.379899, 0.397362, 0.421854, 0.474259, 0.596120", \
                           "0.416228, 0.433662, 0.458222, 0.510616, 0.632483", \
                           "0.490490, 0.507831, 0.532428, 0.584809, 0.706677", \
                           "0.569097, 0.586551, 0.611061, 0.663463, 0.785325");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.049484, 0.082124, 0.147585, 0.327612, 0.796681", \
                           "0.049692, 0.082102, 0.147536, 0.327601, 0.796668", \
                           "0.049716, 0.082235, 0.147509, 0.327558, 0.796679", \
                           "0.049160, 0.082276, 0.147615, 0.327609, 0.796689", \
                           "0.049334, 0.082303, 0.147604, 0.327602, 0.796691");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.032819, 0.045110, 0.066659, 0.122548, 0.275928", \
                           "0.032567, 0.045333, 0.066580, 0.122479, 0.275917", \
                           "0.032280, 0.045247, 0.066546, 0.122576, 0.275878", \
                           "0.032715, 0.045304, 0.066740, 0.122619, 0.275926", \
                           "0.032367, 0.045365, 0.066552, 0.122505, 0.275905");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.044867, 0.044971, 0.045107, 0.045304, 0.043168", \
                           "0.044795, 0.044901, 0.045038, 0.045234, 0.043002", \
                           "0.044484, 0.044588, 0.044725, 0.044921, 0.042444", \
                           "0.044284, 0.044390, 0.044526, 0.044722, 0.041643", \
                           "0.045000, 0.045104, 0.045240, 0.045436, 0.041546");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.043589, 0.043690, 0.043754, 0.043794, 0.043816", \
                           "0.043545, 0.043629, 0.043695, 0.043736, 0.043759", \
                           "0.043332, 0.043420, 0.043482, 0.043523, 0.043547", \
                           "0.043327, 0.043402, 0.043468, 0.043507, 0.043535", \
                           "0.044288, 0.044372, 0.044435, 0.044475, 0.044505");
                }
            }
        }
    }
    cell ("knurl__sdff_1") {
        area : 47.545600;
        cell_leakage_power : 0.068808;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.001593;
            rise_capacitance : 0.001592;
            fall_capacitance : 0.001593;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.185547;
            min_pulse_width_low : 0.380859;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001931;
            rise_capacitance : 0.001932;
            fall_capacitance : 0.001930;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.298828, 0.189453, 0.189453");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.421875, 0.298828, 0.244141");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.179688, -0.125000, -0.138672");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.193359, -0.138672, -0.097656");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            capacitance : 0.001728;
            rise_capacitance : 0.001734;
            fall_capacitance : 0.001722;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.298828, 0.189453, 0.189453");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.462891, 0.339844, 0.285156");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.179688, -0.125000, -0.138672");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.220703, -0.166016, -0.125000");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            capacitance : 0.003600;
            rise_capacitance : 0.003580;
            fall_capacitance : 0.003620;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.298828, 0.189453, 0.189453");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.421875, 0.326172, 0.312500");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.261719, -0.207031, -0.166016");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.207031, -0.138672, -0.083984");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.060100;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.327668, 0.356774, 0.405258, 0.531217, 0.854771", \
                           "0.342693, 0.371835, 0.420331, 0.546267, 0.869833", \
                           "0.379135, 0.408261, 0.456786, 0.582737, 0.906292", \
                           "0.461222, 0.490276, 0.538795, 0.664741, 0.988284", \
                           "0.554876, 0.583979, 0.632505, 0.758457, 1.082013");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.326293, 0.345103, 0.369791, 0.421673, 0.543310", \
                           "0.341544, 0.360374, 0.385107, 0.436977, 0.558623", \
                           "0.378767, 0.397521, 0.422258, 0.474131, 0.595773", \
                           "0.459722, 0.478474, 0.503205, 0.555059, 0.676703", \
                           "0.549626, 0.568453, 0.593174, 0.645041, 0.766687");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035687, 0.068038, 0.133736, 0.313826, 0.781877", \
                           "0.035583, 0.068199, 0.133663, 0.313799, 0.781865", \
                           "0.035549, 0.068209, 0.133754, 0.313825, 0.781886", \
                           "0.035264, 0.068075, 0.133734, 0.313829, 0.781887", \
                           "0.035499, 0.068159, 0.133759, 0.313837, 0.781891");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.025006, 0.037885, 0.060011, 0.116547, 0.272056", \
                           "0.025031, 0.038261, 0.059849, 0.116559, 0.272027", \
                           "0.024401, 0.038383, 0.059831, 0.116652, 0.272034", \
                           "0.024314, 0.038269, 0.059606, 0.116612, 0.272012", \
                           "0.025042, 0.038212, 0.059867, 0.116539, 0.272031");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.036667, 0.036815, 0.036986, 0.037197, 0.035766", \
                           "0.036591, 0.036742, 0.036914, 0.037126, 0.035626", \
                           "0.036348, 0.036498, 0.036669, 0.036880, 0.035203", \
                           "0.036213, 0.036379, 0.036554, 0.036765, 0.034612", \
                           "0.036821, 0.036974, 0.037146, 0.037355, 0.034513");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.037263, 0.037519, 0.037724, 0.037876, 0.037958", \
                           "0.037198, 0.037466, 0.037668, 0.037820, 0.037902", \
                           "0.037023, 0.037281, 0.037486, 0.037639, 0.037723", \
                           "0.037035, 0.037282, 0.037483, 0.037633, 0.037717", \
                           "0.038288, 0.038556, 0.038758, 0.038909, 0.038995");
                }
            }
        }
        test_cell () {
            ff ("IQ","IQ_N") {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin ("CLK") {
                direction : "input";
            }
            pin ("D") {
                direction : "input";
            }
            pin ("SCD") {
                direction : "input";
                signal_type : "test_scan_in";
            }
            pin ("SCE") {
                direction : "input";
                signal_type : "test_scan_enable";
            }
            pin ("Q") {
                direction : "output";
                function : "IQ";
                signal_type : "test_scan_out";
            }
        }
    }
}
