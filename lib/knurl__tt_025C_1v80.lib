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
            min_pulse_width_low : 0.359375;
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
                    values("0.285156, 0.207031, 0.207031");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.480469, 0.382812, 0.324219");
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
                    values("-0.269531, -0.210938, -0.171875");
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
                    values("0.285156, 0.207031, 0.207031");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.343750, 0.246094, 0.207031");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.210938, -0.171875, -0.171875");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.250000, -0.171875, -0.132812");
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
                    values("0.419172, 0.447510, 0.495886, 0.621662, 0.945015", \
                           "0.434153, 0.462501, 0.510888, 0.636646, 0.960011", \
                           "0.469924, 0.498251, 0.546657, 0.672431, 0.995784", \
                           "0.545442, 0.573752, 0.622115, 0.747920, 1.071263", \
                           "0.627677, 0.655970, 0.704352, 0.830154, 1.153499");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.364656, 0.382018, 0.406551, 0.458949, 0.580813", \
                           "0.379890, 0.397351, 0.421843, 0.474248, 0.596108", \
                           "0.416227, 0.433660, 0.458219, 0.510613, 0.632480", \
                           "0.490489, 0.507828, 0.532425, 0.584806, 0.706674", \
                           "0.569088, 0.586545, 0.611055, 0.663459, 0.785320");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.049483, 0.082124, 0.147585, 0.327612, 0.796681", \
                           "0.049692, 0.082102, 0.147536, 0.327601, 0.796668", \
                           "0.049716, 0.082235, 0.147509, 0.327558, 0.796679", \
                           "0.049160, 0.082277, 0.147616, 0.327609, 0.796689", \
                           "0.049335, 0.082307, 0.147607, 0.327602, 0.796691");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.032818, 0.045109, 0.066657, 0.122547, 0.275928", \
                           "0.032564, 0.045331, 0.066578, 0.122478, 0.275916", \
                           "0.032278, 0.045245, 0.066543, 0.122575, 0.275878", \
                           "0.032716, 0.045303, 0.066739, 0.122619, 0.275926", \
                           "0.032372, 0.045369, 0.066556, 0.122506, 0.275905");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.044869, 0.044972, 0.045109, 0.045305, 0.043169", \
                           "0.044796, 0.044902, 0.045039, 0.045235, 0.043004", \
                           "0.044484, 0.044589, 0.044725, 0.044921, 0.042444", \
                           "0.044279, 0.044384, 0.044521, 0.044716, 0.041638", \
                           "0.044648, 0.044753, 0.044890, 0.045086, 0.041195");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.043609, 0.043710, 0.043775, 0.043815, 0.043866", \
                           "0.043566, 0.043649, 0.043716, 0.043757, 0.043810", \
                           "0.043354, 0.043442, 0.043504, 0.043546, 0.043602", \
                           "0.043344, 0.043419, 0.043485, 0.043525, 0.043592", \
                           "0.043969, 0.044053, 0.044116, 0.044156, 0.044236");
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
            min_pulse_width_high : 0.203125;
            min_pulse_width_low : 0.375000;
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
                    values("0.285156, 0.187500, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.402344, 0.304688, 0.246094");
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
                    values("-0.210938, -0.132812, -0.093750");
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
                    values("0.285156, 0.187500, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.441406, 0.343750, 0.285156");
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
                    values("0.285156, 0.187500, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.421875, 0.324219, 0.324219");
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
                    values("0.327665, 0.356771, 0.405255, 0.531214, 0.854768", \
                           "0.342691, 0.371833, 0.420329, 0.546265, 0.869831", \
                           "0.379135, 0.408261, 0.456786, 0.582737, 0.906292", \
                           "0.461228, 0.490283, 0.538802, 0.664748, 0.988291", \
                           "0.554888, 0.583993, 0.632520, 0.758472, 1.082028");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.326299, 0.345107, 0.369793, 0.421675, 0.543311", \
                           "0.341537, 0.360365, 0.385096, 0.436965, 0.558611", \
                           "0.378767, 0.397520, 0.422256, 0.474128, 0.595769", \
                           "0.459721, 0.478471, 0.503202, 0.555055, 0.676699", \
                           "0.549618, 0.568446, 0.593169, 0.645037, 0.766683");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035687, 0.068038, 0.133736, 0.313826, 0.781877", \
                           "0.035584, 0.068198, 0.133663, 0.313799, 0.781865", \
                           "0.035549, 0.068209, 0.133754, 0.313825, 0.781886", \
                           "0.035264, 0.068076, 0.133735, 0.313829, 0.781887", \
                           "0.035498, 0.068161, 0.133761, 0.313837, 0.781891");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.025004, 0.037883, 0.060008, 0.116546, 0.272056", \
                           "0.025029, 0.038259, 0.059846, 0.116558, 0.272026", \
                           "0.024400, 0.038381, 0.059828, 0.116651, 0.272034", \
                           "0.024311, 0.038268, 0.059607, 0.116611, 0.272012", \
                           "0.025043, 0.038214, 0.059871, 0.116540, 0.272031");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.036669, 0.036816, 0.036987, 0.037198, 0.035766", \
                           "0.036592, 0.036743, 0.036915, 0.037127, 0.035627", \
                           "0.036348, 0.036499, 0.036669, 0.036880, 0.035203", \
                           "0.036210, 0.036375, 0.036550, 0.036761, 0.034609", \
                           "0.036481, 0.036630, 0.036800, 0.037009, 0.034168");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.037276, 0.037532, 0.037737, 0.037889, 0.037989", \
                           "0.037212, 0.037479, 0.037682, 0.037833, 0.037934", \
                           "0.037037, 0.037295, 0.037500, 0.037653, 0.037757", \
                           "0.037040, 0.037288, 0.037488, 0.037638, 0.037747", \
                           "0.037614, 0.037883, 0.038084, 0.038235, 0.038355");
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
