library ("knurl__ss_100C_1v60") {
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
    nom_voltage : 1.6;
    nom_temperature : 100;
    nom_process : 1.0;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1.0;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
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
        cell_leakage_power : 0.086195;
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
            capacitance : 0.001547;
            rise_capacitance : 0.001547;
            fall_capacitance : 0.001547;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.406250;
            min_pulse_width_low : 0.546875;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001800;
            rise_capacitance : 0.001816;
            fall_capacitance : 0.001783;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.480469, 0.343750, 0.246094");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.812500, 0.617188, 0.421875");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.210938, -0.132812");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.386719, -0.269531, -0.152344");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.004516;
            rise_capacitance : 0.004527;
            fall_capacitance : 0.004504;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.460938, 0.324219, 0.226562");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.539062, 0.363281, 0.187500");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.386719, -0.269531, -0.191406");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.347656, -0.230469, -0.093750");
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
                    values("0.709511, 0.748973, 0.815040, 0.984880, 1.421028", \
                           "0.727285, 0.766714, 0.832810, 1.002647, 1.438790", \
                           "0.770653, 0.810083, 0.876178, 1.046015, 1.482159", \
                           "0.902446, 0.941878, 1.007973, 1.177810, 1.613954", \
                           "1.129197, 1.168661, 1.234719, 1.404566, 1.840719");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.586045, 0.611091, 0.646912, 0.724634, 0.908512", \
                           "0.603838, 0.628912, 0.664724, 0.742448, 0.926318", \
                           "0.648040, 0.673089, 0.708914, 0.786633, 0.970504", \
                           "0.779693, 0.804742, 0.840567, 0.918286, 1.102157", \
                           "1.001676, 1.026760, 1.062564, 1.140289, 1.324160");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.069398, 0.112835, 0.198285, 0.434846, 1.053711", \
                           "0.069542, 0.112694, 0.198282, 0.434838, 1.053705", \
                           "0.069540, 0.112697, 0.198282, 0.434839, 1.053704", \
                           "0.069533, 0.112705, 0.198281, 0.434840, 1.053704", \
                           "0.069162, 0.112826, 0.198212, 0.434858, 1.053703");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.046116, 0.065164, 0.097861, 0.184376, 0.421418", \
                           "0.045917, 0.065272, 0.097870, 0.184365, 0.421407", \
                           "0.045847, 0.065250, 0.097810, 0.184372, 0.421395", \
                           "0.045849, 0.065250, 0.097812, 0.184372, 0.421396", \
                           "0.045943, 0.065268, 0.097894, 0.184357, 0.421413");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035919, 0.036005, 0.036112, 0.036238, 0.023851", \
                           "0.035881, 0.035969, 0.036075, 0.036200, 0.023355", \
                           "0.035781, 0.035868, 0.035974, 0.036092, 0.022066", \
                           "0.035492, 0.035579, 0.035685, 0.035776, 0.017533", \
                           "0.035340, 0.035429, 0.035528, 0.035494, 0.007414");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.038210, 0.038304, 0.038381, 0.038437, 0.038971", \
                           "0.038171, 0.038268, 0.038344, 0.038400, 0.038956", \
                           "0.038103, 0.038197, 0.038274, 0.038329, 0.038936", \
                           "0.037943, 0.038039, 0.038116, 0.038173, 0.038974", \
                           "0.037962, 0.038057, 0.038135, 0.038191, 0.039487");
                }
            }
        }
    }
    cell ("knurl__sdff_1") {
        area : 47.545600;
        cell_leakage_power : 0.081133;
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
            capacitance : 0.001548;
            rise_capacitance : 0.001548;
            fall_capacitance : 0.001547;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.296875;
            min_pulse_width_low : 0.578125;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001882;
            rise_capacitance : 0.001890;
            fall_capacitance : 0.001874;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.480469, 0.304688, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.695312, 0.500000, 0.285156");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.269531, -0.171875, -0.093750");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.250000, -0.152344, -0.035156");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            capacitance : 0.001686;
            rise_capacitance : 0.001691;
            fall_capacitance : 0.001680;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.500000, 0.324219, 0.207031");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.773438, 0.558594, 0.343750");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.191406, -0.113281");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.191406, -0.074219");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            capacitance : 0.003546;
            rise_capacitance : 0.003530;
            fall_capacitance : 0.003562;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.480469, 0.304688, 0.187500");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.675781, 0.519531, 0.402344");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.367188, -0.289062, -0.152344");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.269531, -0.171875, -0.015625");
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
                    values("0.553598, 0.594086, 0.660246, 0.830341, 1.266984", \
                           "0.571380, 0.611896, 0.678029, 0.848129, 1.284774", \
                           "0.614757, 0.655274, 0.721408, 0.891507, 1.328153", \
                           "0.751415, 0.791907, 0.858076, 1.028169, 1.464811", \
                           "0.993497, 1.034012, 1.100181, 1.270270, 1.706912");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.522190, 0.548906, 0.584906, 0.661897, 0.845514", \
                           "0.540009, 0.566808, 0.602745, 0.679750, 0.863364", \
                           "0.584164, 0.610969, 0.646919, 0.723923, 0.907535", \
                           "0.721242, 0.747926, 0.783924, 0.860916, 1.044535", \
                           "0.958524, 0.985324, 1.021264, 1.098267, 1.281881");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.050122, 0.093507, 0.179703, 0.416958, 1.035375", \
                           "0.049539, 0.093612, 0.179694, 0.416966, 1.035378", \
                           "0.049552, 0.093614, 0.179696, 0.416966, 1.035378", \
                           "0.050148, 0.093488, 0.179719, 0.416953, 1.035377", \
                           "0.050150, 0.093483, 0.179747, 0.416939, 1.035383");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.034829, 0.054881, 0.088052, 0.175592, 0.415178", \
                           "0.034500, 0.054897, 0.087823, 0.175610, 0.415186", \
                           "0.034517, 0.054881, 0.087895, 0.175615, 0.415191", \
                           "0.034847, 0.054908, 0.088023, 0.175612, 0.415171", \
                           "0.034465, 0.054894, 0.087816, 0.175611, 0.415188");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.029411, 0.029533, 0.029664, 0.029817, 0.021398", \
                           "0.029380, 0.029500, 0.029631, 0.029782, 0.021035", \
                           "0.029288, 0.029409, 0.029540, 0.029690, 0.020091", \
                           "0.029019, 0.029141, 0.029272, 0.029413, 0.016602", \
                           "0.028857, 0.028980, 0.029112, 0.029203, 0.008237");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.031670, 0.031886, 0.032053, 0.032176, 0.032548", \
                           "0.031644, 0.031853, 0.032020, 0.032144, 0.032530", \
                           "0.031576, 0.031788, 0.031953, 0.032076, 0.032496", \
                           "0.031425, 0.031640, 0.031807, 0.031930, 0.032478", \
                           "0.031438, 0.031647, 0.031814, 0.031938, 0.032835");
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
