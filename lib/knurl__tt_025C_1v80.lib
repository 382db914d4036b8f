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
        area : 47.545600;
        cell_leakage_power : 0.071075;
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
            rise_capacitance : 0.001591;
            fall_capacitance : 0.001592;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.218750;
            min_pulse_width_low : 0.390625;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001845;
            rise_capacitance : 0.001854;
            fall_capacitance : 0.001836;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.187500, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.441406, 0.343750, 0.265625");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.171875, -0.113281, -0.132812");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.250000, -0.191406, -0.132812");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.003380;
            rise_capacitance : 0.003388;
            fall_capacitance : 0.003371;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.265625, 0.187500, 0.167969");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.304688, 0.207031, 0.148438");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.191406, -0.132812, -0.132812");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.210938, -0.132812, -0.074219");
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
                    values("0.388513, 0.418101, 0.466679, 0.592683, 0.916523", \
                           "0.403563, 0.433165, 0.481757, 0.607760, 0.931599", \
                           "0.440172, 0.469708, 0.518315, 0.644350, 0.968176", \
                           "0.523898, 0.553432, 0.601989, 0.728039, 1.051862", \
                           "0.621627, 0.651233, 0.699824, 0.825822, 1.149663");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.359602, 0.378705, 0.403755, 0.455913, 0.577706", \
                           "0.374948, 0.394007, 0.419027, 0.471201, 0.592992", \
                           "0.412329, 0.431408, 0.456362, 0.508547, 0.630336", \
                           "0.495357, 0.514456, 0.539454, 0.591631, 0.713428", \
                           "0.590249, 0.609356, 0.634390, 0.686551, 0.808345");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.037743, 0.069636, 0.134607, 0.314692, 0.783265", \
                           "0.037522, 0.069710, 0.134681, 0.314704, 0.783278", \
                           "0.037215, 0.069551, 0.134708, 0.314745, 0.783279", \
                           "0.037500, 0.069315, 0.134707, 0.314737, 0.783271", \
                           "0.037588, 0.069715, 0.134676, 0.314700, 0.783279");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.025646, 0.039315, 0.060325, 0.117276, 0.272388", \
                           "0.025353, 0.039276, 0.060618, 0.117265, 0.272418", \
                           "0.026063, 0.038691, 0.060786, 0.117137, 0.272425", \
                           "0.025864, 0.038973, 0.060696, 0.117162, 0.272402", \
                           "0.025774, 0.039232, 0.060494, 0.117248, 0.272364");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.041712, 0.041837, 0.041992, 0.042199, 0.040457", \
                           "0.041637, 0.041767, 0.041923, 0.042131, 0.040306", \
                           "0.041409, 0.041537, 0.041691, 0.041899, 0.039859", \
                           "0.041186, 0.041312, 0.041466, 0.041673, 0.039053", \
                           "0.041508, 0.041632, 0.041787, 0.041995, 0.038502");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.041297, 0.041546, 0.041755, 0.041918, 0.042030", \
                           "0.041236, 0.041491, 0.041700, 0.041863, 0.041977", \
                           "0.041072, 0.041318, 0.041528, 0.041691, 0.041808", \
                           "0.041039, 0.041283, 0.041491, 0.041653, 0.041779", \
                           "0.041627, 0.041875, 0.042087, 0.042249, 0.042388");
                }
            }
        }
    }
    cell ("knurl__edff_2") {
        area : 57.555200;
        cell_leakage_power : 9298.811469;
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
            capacitance : 0.001607;
            rise_capacitance : 0.001607;
            fall_capacitance : 0.001607;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.203125;
            min_pulse_width_low : 0.343750;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001876;
            rise_capacitance : 0.001884;
            fall_capacitance : 0.001867;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.207031, 0.226562");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.500000, 0.402344, 0.343750");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.171875, -0.132812, -0.171875");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.269531, -0.230469, -0.191406");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.003997;
            rise_capacitance : 0.003998;
            fall_capacitance : 0.003996;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.265625, 0.207031, 0.207031");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.363281, 0.285156, 0.246094");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.210938, -0.171875, -0.191406");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.250000, -0.210938, -0.171875");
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
                    values("0.389690, 0.408154, 0.435768, 0.500732, 0.664069", \
                           "0.404656, 0.423102, 0.450734, 0.515676, 0.679035", \
                           "0.439740, 0.458136, 0.485769, 0.550713, 0.714077", \
                           "0.509165, 0.527622, 0.555251, 0.620197, 0.783547", \
                           "0.581417, 0.599883, 0.627498, 0.692460, 0.855793");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.351459, 0.365462, 0.384252, 0.420676, 0.495280", \
                           "0.367068, 0.380945, 0.399740, 0.436211, 0.510805", \
                           "0.402299, 0.416247, 0.435029, 0.471515, 0.546110", \
                           "0.470119, 0.484103, 0.502893, 0.539320, 0.613920", \
                           "0.537465, 0.551422, 0.570196, 0.606683, 0.681280");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.037907, 0.053938, 0.084882, 0.172935, 0.410593", \
                           "0.037619, 0.053977, 0.084827, 0.172910, 0.410573", \
                           "0.037465, 0.054062, 0.084932, 0.172851, 0.410585", \
                           "0.037737, 0.053935, 0.084807, 0.172922, 0.410580", \
                           "0.037906, 0.053940, 0.084881, 0.172936, 0.410594");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.031747, 0.039884, 0.053896, 0.086562, 0.171591", \
                           "0.031959, 0.040389, 0.053803, 0.086722, 0.171635", \
                           "0.031771, 0.040536, 0.053667, 0.086729, 0.171620", \
                           "0.031695, 0.039867, 0.053814, 0.086539, 0.171579", \
                           "0.031743, 0.040532, 0.053686, 0.086723, 0.171617");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.044088, 0.044175, 0.044314, 0.044541, 0.044764", \
                           "0.043989, 0.044093, 0.044230, 0.044458, 0.044680", \
                           "0.043680, 0.043766, 0.043908, 0.044135, 0.044354", \
                           "0.043476, 0.043581, 0.043717, 0.043944, 0.044154", \
                           "0.043885, 0.043975, 0.044117, 0.044344, 0.044545");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.046874, 0.047032, 0.047267, 0.047527, 0.047686", \
                           "0.046787, 0.046981, 0.047216, 0.047475, 0.047634", \
                           "0.046594, 0.046762, 0.046994, 0.047253, 0.047411", \
                           "0.046592, 0.046774, 0.047004, 0.047261, 0.047418", \
                           "0.047256, 0.047428, 0.047660, 0.047923, 0.048079");
                }
            }
        }
    }
    cell ("knurl__sdff_1") {
        area : 45.043200;
        cell_leakage_power : 0.068802;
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
            capacitance : 0.001597;
            rise_capacitance : 0.001596;
            fall_capacitance : 0.001598;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.187500;
            min_pulse_width_low : 0.375000;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001919;
            rise_capacitance : 0.001920;
            fall_capacitance : 0.001918;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.187500, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.402344, 0.285156, 0.226562");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.171875, -0.113281, -0.113281");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.191406, -0.132812, -0.093750");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            capacitance : 0.001669;
            rise_capacitance : 0.001675;
            fall_capacitance : 0.001663;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.207031, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.441406, 0.324219, 0.265625");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.171875, -0.132812, -0.132812");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.230469, -0.152344, -0.113281");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            capacitance : 0.003639;
            rise_capacitance : 0.003616;
            fall_capacitance : 0.003661;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.187500, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.402344, 0.324219, 0.304688");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.269531, -0.191406, -0.152344");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.210938, -0.132812, -0.093750");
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
                    values("0.315320, 0.343985, 0.392399, 0.518248, 0.841541", \
                           "0.330426, 0.359131, 0.407511, 0.533358, 0.856648", \
                           "0.367046, 0.395813, 0.444216, 0.570020, 0.893333", \
                           "0.450205, 0.478913, 0.527318, 0.653126, 0.976426", \
                           "0.546869, 0.575535, 0.623950, 0.749789, 1.073089");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.332060, 0.350554, 0.375243, 0.427188, 0.548895", \
                           "0.347412, 0.365887, 0.390514, 0.442472, 0.564177", \
                           "0.384532, 0.403103, 0.427769, 0.479718, 0.601428", \
                           "0.466904, 0.485470, 0.510141, 0.562079, 0.683792", \
                           "0.559921, 0.578492, 0.603165, 0.655111, 0.776822");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.036698, 0.069265, 0.135170, 0.315041, 0.782444", \
                           "0.036939, 0.069321, 0.135141, 0.315028, 0.782439", \
                           "0.036660, 0.069582, 0.135122, 0.314976, 0.782423", \
                           "0.036413, 0.069452, 0.135135, 0.315006, 0.782435", \
                           "0.036688, 0.069294, 0.135175, 0.315043, 0.782447");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.025490, 0.039174, 0.060567, 0.117452, 0.272745", \
                           "0.026034, 0.038893, 0.060759, 0.117386, 0.272767", \
                           "0.025797, 0.038954, 0.060673, 0.117328, 0.272739", \
                           "0.025623, 0.038962, 0.060527, 0.117342, 0.272717", \
                           "0.025767, 0.039020, 0.060629, 0.117355, 0.272730");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.037258, 0.037414, 0.037586, 0.037794, 0.036419", \
                           "0.037205, 0.037355, 0.037526, 0.037734, 0.036293", \
                           "0.036963, 0.037116, 0.037290, 0.037498, 0.035885", \
                           "0.036707, 0.036881, 0.037059, 0.037268, 0.035192", \
                           "0.037070, 0.037225, 0.037396, 0.037602, 0.034835");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.038815, 0.039068, 0.039266, 0.039417, 0.039515", \
                           "0.038751, 0.039008, 0.039207, 0.039359, 0.039460", \
                           "0.038586, 0.038834, 0.039033, 0.039184, 0.039287", \
                           "0.038577, 0.038821, 0.039018, 0.039166, 0.039275", \
                           "0.039156, 0.039407, 0.039609, 0.039760, 0.039880");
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
    cell ("knurl__sdff_2") {
        area : 45.043200;
        cell_leakage_power : 0.073342;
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
            fall_capacitance : 0.001594;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.203125;
            min_pulse_width_low : 0.375000;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001921;
            rise_capacitance : 0.001921;
            fall_capacitance : 0.001920;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.187500, 0.167969");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.402344, 0.285156, 0.226562");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.171875, -0.113281, -0.113281");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.210938, -0.152344, -0.093750");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            capacitance : 0.001721;
            rise_capacitance : 0.001727;
            fall_capacitance : 0.001716;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.187500, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.441406, 0.324219, 0.265625");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.171875, -0.132812, -0.132812");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.230469, -0.171875, -0.132812");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            capacitance : 0.003596;
            rise_capacitance : 0.003574;
            fall_capacitance : 0.003617;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.285156, 0.187500, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.421875, 0.324219, 0.304688");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.269531, -0.210938, -0.171875");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.210938, -0.152344, -0.093750");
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
                    values("0.338326, 0.355690, 0.382127, 0.445863, 0.607296", \
                           "0.353400, 0.370784, 0.397218, 0.460968, 0.622393", \
                           "0.390079, 0.407377, 0.433879, 0.497580, 0.659004", \
                           "0.473591, 0.490867, 0.517396, 0.581103, 0.742564", \
                           "0.570432, 0.587809, 0.614237, 0.677982, 0.839409");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.349084, 0.362545, 0.380259, 0.414314, 0.482769", \
                           "0.364409, 0.377841, 0.395590, 0.429596, 0.498066", \
                           "0.401795, 0.415083, 0.432896, 0.466916, 0.535396", \
                           "0.484252, 0.497570, 0.515378, 0.549415, 0.617892", \
                           "0.577426, 0.590734, 0.608540, 0.642571, 0.711046");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.032970, 0.049141, 0.080296, 0.168076, 0.403760", \
                           "0.033160, 0.048923, 0.080351, 0.168094, 0.403739", \
                           "0.033361, 0.049469, 0.080204, 0.168172, 0.403762", \
                           "0.033053, 0.049458, 0.079957, 0.168154, 0.403775", \
                           "0.032982, 0.049046, 0.080325, 0.168065, 0.403758");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.027363, 0.036110, 0.048520, 0.078340, 0.153896", \
                           "0.027459, 0.036067, 0.048843, 0.078496, 0.153961", \
                           "0.028238, 0.036236, 0.048967, 0.078622, 0.154003", \
                           "0.028081, 0.036339, 0.048883, 0.078575, 0.153999", \
                           "0.028120, 0.036328, 0.048903, 0.078587, 0.154002");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.041925, 0.042083, 0.042298, 0.042660, 0.043043", \
                           "0.041864, 0.042017, 0.042237, 0.042598, 0.042980", \
                           "0.041638, 0.041782, 0.042000, 0.042362, 0.042743", \
                           "0.041441, 0.041605, 0.041834, 0.042206, 0.042588", \
                           "0.041730, 0.041889, 0.042103, 0.042463, 0.042826");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.041911, 0.042088, 0.042329, 0.042576, 0.042721", \
                           "0.041841, 0.042039, 0.042276, 0.042523, 0.042667", \
                           "0.041675, 0.041863, 0.042102, 0.042347, 0.042493", \
                           "0.041660, 0.041844, 0.042083, 0.042328, 0.042473", \
                           "0.042230, 0.042445, 0.042678, 0.042924, 0.043065");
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
