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
        area : 47.545600;
        cell_leakage_power : 0.082932;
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
            rise_capacitance : 0.001548;
            fall_capacitance : 0.001546;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.375000;
            min_pulse_width_low : 0.593750;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001793;
            rise_capacitance : 0.001808;
            fall_capacitance : 0.001777;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.480469, 0.324219, 0.207031");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.753906, 0.539062, 0.324219");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.191406, -0.093750");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.347656, -0.230469, -0.093750");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.003325;
            rise_capacitance : 0.003336;
            fall_capacitance : 0.003314;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.441406, 0.285156, 0.167969");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.500000, 0.324219, 0.128906");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.347656, -0.230469, -0.132812");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.152344, -0.015625");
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
                    values("0.654279, 0.695531, 0.761923, 0.932131, 1.369069", \
                           "0.672055, 0.713332, 0.779735, 0.949938, 1.386867", \
                           "0.715469, 0.756747, 0.823151, 0.993354, 1.430283", \
                           "0.853578, 0.894839, 0.961222, 1.131433, 1.568374", \
                           "1.100726, 1.142016, 1.208425, 1.378627, 1.815555");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.576862, 0.604103, 0.640458, 0.717888, 0.901691", \
                           "0.594727, 0.621917, 0.658326, 0.735740, 0.919553", \
                           "0.638915, 0.666077, 0.702483, 0.779898, 0.963714", \
                           "0.777574, 0.804808, 0.841207, 0.918623, 1.102427", \
                           "1.020922, 1.048155, 1.084554, 1.161969, 1.345773");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.052839, 0.095791, 0.181063, 0.418098, 1.036880", \
                           "0.052599, 0.095724, 0.181172, 0.418065, 1.036891", \
                           "0.052600, 0.095723, 0.181174, 0.418063, 1.036891", \
                           "0.052735, 0.095780, 0.181075, 0.418098, 1.036884", \
                           "0.052620, 0.095732, 0.181157, 0.418061, 1.036892");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035916, 0.056128, 0.089069, 0.176461, 0.415704", \
                           "0.036255, 0.056229, 0.089197, 0.176481, 0.415677", \
                           "0.036124, 0.056272, 0.089158, 0.176499, 0.415664", \
                           "0.036338, 0.055988, 0.089211, 0.176412, 0.415697", \
                           "0.036340, 0.055984, 0.089211, 0.176422, 0.415698");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.033250, 0.033355, 0.033476, 0.033622, 0.023101", \
                           "0.033219, 0.033327, 0.033448, 0.033593, 0.022667", \
                           "0.033131, 0.033236, 0.033357, 0.033499, 0.021528", \
                           "0.032866, 0.032971, 0.033092, 0.033217, 0.017290", \
                           "0.032704, 0.032815, 0.032927, 0.032966, 0.007022");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035840, 0.036042, 0.036212, 0.036347, 0.036814", \
                           "0.035819, 0.036016, 0.036183, 0.036317, 0.036802", \
                           "0.035747, 0.035950, 0.036120, 0.036254, 0.036780", \
                           "0.035601, 0.035804, 0.035974, 0.036108, 0.036800", \
                           "0.035617, 0.035816, 0.035985, 0.036119, 0.037266");
                }
            }
        }
    }
    cell ("knurl__edff_2") {
        area : 57.555200;
        cell_leakage_power : 0.093164;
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
            capacitance : 0.001561;
            rise_capacitance : 0.001562;
            fall_capacitance : 0.001561;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.375000;
            min_pulse_width_low : 0.500000;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001825;
            rise_capacitance : 0.001840;
            fall_capacitance : 0.001811;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.480469, 0.324219, 0.246094");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.812500, 0.617188, 0.441406");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.269531, -0.191406, -0.132812");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.406250, -0.308594, -0.191406");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.003849;
            rise_capacitance : 0.003861;
            fall_capacitance : 0.003837;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.460938, 0.304688, 0.226562");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.578125, 0.421875, 0.246094");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.367188, -0.269531, -0.191406");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.367188, -0.269531, -0.132812");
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
                    values("0.664179, 0.690520, 0.729423, 0.818424, 1.038617", \
                           "0.681926, 0.708328, 0.747209, 0.836201, 1.056402", \
                           "0.725477, 0.751879, 0.790762, 0.879752, 1.099953", \
                           "0.852787, 0.879132, 0.918036, 1.007038, 1.227229", \
                           "1.067826, 1.094206, 1.133101, 1.222109, 1.442300");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.564889, 0.584625, 0.611312, 0.663721, 0.772370", \
                           "0.582707, 0.602450, 0.629184, 0.681581, 0.790244", \
                           "0.627063, 0.646799, 0.673522, 0.725927, 0.834590", \
                           "0.753594, 0.773331, 0.800029, 0.852433, 0.961083", \
                           "0.962695, 0.982428, 1.009139, 1.061548, 1.170212");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.054377, 0.076261, 0.116954, 0.231142, 0.541281", \
                           "0.054243, 0.076137, 0.117052, 0.231083, 0.541276", \
                           "0.054259, 0.076167, 0.117059, 0.231075, 0.541274", \
                           "0.054365, 0.076239, 0.116953, 0.231146, 0.541282", \
                           "0.054197, 0.076262, 0.116930, 0.231130, 0.541287");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.044152, 0.056534, 0.076526, 0.125021, 0.251345", \
                           "0.044206, 0.056665, 0.076371, 0.125009, 0.251347", \
                           "0.044153, 0.056726, 0.076313, 0.124982, 0.251321", \
                           "0.044173, 0.056527, 0.076514, 0.125020, 0.251353", \
                           "0.044104, 0.056730, 0.076352, 0.124956, 0.251282");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035281, 0.035385, 0.035526, 0.035744, 0.035637", \
                           "0.035243, 0.035342, 0.035480, 0.035700, 0.035566", \
                           "0.035129, 0.035234, 0.035373, 0.035592, 0.035387", \
                           "0.034841, 0.034941, 0.035079, 0.035299, 0.034792", \
                           "0.034694, 0.034797, 0.034941, 0.035149, 0.033608");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.039628, 0.039804, 0.040019, 0.040274, 0.040454", \
                           "0.039585, 0.039752, 0.039972, 0.040232, 0.040409", \
                           "0.039508, 0.039680, 0.039894, 0.040151, 0.040331", \
                           "0.039354, 0.039525, 0.039745, 0.040002, 0.040182", \
                           "0.039390, 0.039560, 0.039775, 0.040033, 0.040214");
                }
            }
        }
    }
    cell ("knurl__sdff_1") {
        area : 45.043200;
        cell_leakage_power : 0.081085;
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
            capacitance : 0.001552;
            rise_capacitance : 0.001553;
            fall_capacitance : 0.001552;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.281250;
            min_pulse_width_low : 0.578125;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001870;
            rise_capacitance : 0.001878;
            fall_capacitance : 0.001862;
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
                    values("0.695312, 0.480469, 0.265625");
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
                    values("-0.250000, -0.152344, -0.015625");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            capacitance : 0.001627;
            rise_capacitance : 0.001632;
            fall_capacitance : 0.001621;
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
                    values("0.753906, 0.539062, 0.324219");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.191406, -0.093750");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.191406, -0.054688");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            capacitance : 0.003587;
            rise_capacitance : 0.003572;
            fall_capacitance : 0.003603;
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
                    values("0.656250, 0.500000, 0.382812");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.367188, -0.269531, -0.132812");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.269531, -0.152344, -0.015625");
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
                    values("0.527862, 0.567808, 0.633772, 0.803736, 1.240138", \
                           "0.545654, 0.585587, 0.651593, 0.821546, 1.257936", \
                           "0.589121, 0.629052, 0.695061, 0.865013, 1.301404", \
                           "0.726937, 0.766890, 0.832863, 1.002822, 1.439222", \
                           "0.972468, 1.012426, 1.078422, 1.248364, 1.684765");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.529250, 0.555712, 0.591577, 0.668639, 0.852310", \
                           "0.547199, 0.573548, 0.609432, 0.686485, 0.870169", \
                           "0.591329, 0.617705, 0.653581, 0.730638, 0.914321", \
                           "0.729327, 0.755757, 0.791648, 0.868697, 1.052371", \
                           "0.970458, 0.996926, 1.032784, 1.109846, 1.293519");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.051237, 0.095310, 0.181563, 0.418695, 1.036531", \
                           "0.051716, 0.095224, 0.181603, 0.418674, 1.036540", \
                           "0.051716, 0.095236, 0.181602, 0.418676, 1.036540", \
                           "0.051388, 0.095315, 0.181587, 0.418691, 1.036535", \
                           "0.051688, 0.095257, 0.181624, 0.418664, 1.036541");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.036203, 0.055850, 0.089106, 0.176688, 0.416216", \
                           "0.035993, 0.056071, 0.089070, 0.176744, 0.416174", \
                           "0.035933, 0.056038, 0.089001, 0.176751, 0.416186", \
                           "0.036153, 0.055913, 0.089161, 0.176652, 0.416207", \
                           "0.036167, 0.055883, 0.089075, 0.176695, 0.416217");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.029825, 0.029947, 0.030078, 0.030229, 0.022264", \
                           "0.029796, 0.029918, 0.030049, 0.030199, 0.021922", \
                           "0.029707, 0.029827, 0.029959, 0.030108, 0.021019", \
                           "0.029442, 0.029563, 0.029694, 0.029835, 0.017658", \
                           "0.029279, 0.029399, 0.029532, 0.029627, 0.009502");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.032913, 0.033117, 0.033277, 0.033399, 0.033753", \
                           "0.032877, 0.033085, 0.033247, 0.033369, 0.033736", \
                           "0.032818, 0.033018, 0.033179, 0.033302, 0.033700", \
                           "0.032672, 0.032873, 0.033033, 0.033155, 0.033676", \
                           "0.032674, 0.032881, 0.033045, 0.033167, 0.034022");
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
        cell_leakage_power : 0.088835;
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
            rise_capacitance : 0.001549;
            fall_capacitance : 0.001548;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            min_pulse_width_high : 0.296875;
            min_pulse_width_low : 0.578125;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001872;
            rise_capacitance : 0.001880;
            fall_capacitance : 0.001865;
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
                    values("0.695312, 0.480469, 0.265625");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.269531, -0.171875, -0.074219");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.250000, -0.152344, -0.035156");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            capacitance : 0.001679;
            rise_capacitance : 0.001684;
            fall_capacitance : 0.001673;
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
                    values("0.753906, 0.558594, 0.324219");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.191406, -0.093750");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.210938, -0.074219");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            capacitance : 0.003544;
            rise_capacitance : 0.003528;
            fall_capacitance : 0.003559;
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
                    values("0.656250, 0.500000, 0.382812");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.386719, -0.289062, -0.152344");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.171875, -0.015625");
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
                    values("0.568707, 0.593251, 0.630240, 0.717121, 0.934678", \
                           "0.586555, 0.611057, 0.648041, 0.734918, 0.952489", \
                           "0.630000, 0.654498, 0.691485, 0.778360, 0.995931", \
                           "0.767852, 0.792405, 0.829389, 0.916276, 1.133833", \
                           "1.013924, 1.038459, 1.075441, 1.162333, 1.379897");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.555107, 0.573850, 0.599163, 0.648456, 0.749536", \
                           "0.572912, 0.591642, 0.617065, 0.666329, 0.767393", \
                           "0.617093, 0.635813, 0.661225, 0.710502, 0.811567", \
                           "0.755409, 0.774152, 0.799519, 0.848804, 0.949880", \
                           "0.996783, 1.015526, 1.040838, 1.090135, 1.191214");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.047076, 0.069399, 0.110192, 0.224509, 0.532977", \
                           "0.047449, 0.068977, 0.110011, 0.224560, 0.532949", \
                           "0.047455, 0.069000, 0.110023, 0.224561, 0.532948", \
                           "0.047001, 0.069362, 0.110167, 0.224534, 0.532976", \
                           "0.047395, 0.069049, 0.109961, 0.224571, 0.532962");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.037907, 0.050611, 0.069199, 0.114243, 0.229608", \
                           "0.038581, 0.050323, 0.069485, 0.114285, 0.229619", \
                           "0.038551, 0.050167, 0.069515, 0.114277, 0.229638", \
                           "0.038259, 0.050606, 0.069221, 0.114235, 0.229537", \
                           "0.037908, 0.050611, 0.069200, 0.114242, 0.229575");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.033599, 0.033732, 0.033909, 0.034190, 0.034285", \
                           "0.033563, 0.033697, 0.033878, 0.034159, 0.034238", \
                           "0.033477, 0.033612, 0.033790, 0.034071, 0.034107", \
                           "0.033214, 0.033348, 0.033525, 0.033805, 0.033637", \
                           "0.033047, 0.033182, 0.033363, 0.033640, 0.032646");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035185, 0.035376, 0.035604, 0.035850, 0.036014", \
                           "0.035155, 0.035345, 0.035571, 0.035820, 0.035984", \
                           "0.035092, 0.035282, 0.035506, 0.035753, 0.035918", \
                           "0.034945, 0.035136, 0.035363, 0.035609, 0.035773", \
                           "0.034945, 0.035141, 0.035369, 0.035619, 0.035783");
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
