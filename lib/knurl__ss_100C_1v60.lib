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
            min_pulse_width_high : 0.400391;
            min_pulse_width_low : 0.537109;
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
                    values("0.490234, 0.339844, 0.244141");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.832031, 0.626953, 0.421875");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.302734, -0.207031, -0.152344");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.384766, -0.275391, -0.152344");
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
                    values("0.476562, 0.312500, 0.230469");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.531250, 0.367188, 0.189453");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.398438, -0.275391, -0.193359");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.343750, -0.234375, -0.097656");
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
                    values("0.709517, 0.748980, 0.815047, 0.984888, 1.421036", \
                           "0.727290, 0.766719, 0.832815, 1.002652, 1.438795", \
                           "0.770653, 0.810083, 0.876178, 1.046015, 1.482159", \
                           "0.902435, 0.941866, 1.007960, 1.177796, 1.613940", \
                           "1.129145, 1.168602, 1.234656, 1.404502, 1.840654");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.586037, 0.611085, 0.646909, 0.724632, 0.908528", \
                           "0.603845, 0.628922, 0.664736, 0.742462, 0.926349", \
                           "0.648038, 0.673090, 0.708917, 0.786638, 0.970526", \
                           "0.779696, 0.804747, 0.840572, 0.918292, 1.102180", \
                           "1.001740, 1.026818, 1.062619, 1.140342, 1.324230");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.069399, 0.112836, 0.198286, 0.434846, 1.053711", \
                           "0.069542, 0.112695, 0.198283, 0.434838, 1.053705", \
                           "0.069540, 0.112697, 0.198282, 0.434839, 1.053704", \
                           "0.069533, 0.112702, 0.198279, 0.434840, 1.053704", \
                           "0.069163, 0.112814, 0.198200, 0.434857, 1.053698");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.046120, 0.065169, 0.097867, 0.184378, 0.421418", \
                           "0.045921, 0.065278, 0.097876, 0.184367, 0.421406", \
                           "0.045850, 0.065255, 0.097814, 0.184374, 0.421394", \
                           "0.045851, 0.065252, 0.097814, 0.184373, 0.421395", \
                           "0.045934, 0.065259, 0.097883, 0.184354, 0.421411");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035916, 0.036002, 0.036109, 0.036235, 0.023848", \
                           "0.035879, 0.035967, 0.036073, 0.036197, 0.023352", \
                           "0.035782, 0.035868, 0.035974, 0.036093, 0.022066", \
                           "0.035508, 0.035595, 0.035701, 0.035792, 0.017549", \
                           "0.036893, 0.036982, 0.037082, 0.037048, 0.008971");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.037779, 0.037872, 0.037948, 0.038004, 0.038199", \
                           "0.037753, 0.037849, 0.037924, 0.037980, 0.038184", \
                           "0.037732, 0.037825, 0.037902, 0.037956, 0.038177", \
                           "0.037636, 0.037731, 0.037807, 0.037864, 0.038149", \
                           "0.041213, 0.041311, 0.041389, 0.041444, 0.041898");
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
            min_pulse_width_high : 0.302734;
            min_pulse_width_low : 0.576172;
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
                    values("0.490234, 0.298828, 0.189453");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.708984, 0.503906, 0.285156");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.179688, -0.097656");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.261719, -0.152344, -0.015625");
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
                    values("0.503906, 0.326172, 0.216797");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.777344, 0.558594, 0.353516");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.302734, -0.193359, -0.111328");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.289062, -0.193359, -0.070312");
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
                    values("0.490234, 0.312500, 0.189453");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("0.695312, 0.517578, 0.394531");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.384766, -0.289062, -0.152344");
                }
                fall_constraint ("knurl_constraint_3") {
                    index_1("0.010000, 0.500000, 1.500000");
                    values("-0.275391, -0.166016, -0.015625");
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
                    values("0.553605, 0.594094, 0.660254, 0.830349, 1.266992", \
                           "0.571385, 0.611902, 0.678035, 0.848135, 1.284780", \
                           "0.614757, 0.655274, 0.721408, 0.891507, 1.328153", \
                           "0.751401, 0.791891, 0.858060, 1.028152, 1.464795", \
                           "0.993428, 1.033937, 1.100102, 1.270191, 1.706833");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.522180, 0.548898, 0.584902, 0.661895, 0.845524", \
                           "0.540015, 0.566817, 0.602758, 0.679764, 0.863389", \
                           "0.584162, 0.610968, 0.646920, 0.723927, 0.907550", \
                           "0.721244, 0.747929, 0.783929, 0.860920, 1.044551", \
                           "0.958630, 0.985428, 1.021364, 1.098365, 1.281988");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.050122, 0.093508, 0.179703, 0.416958, 1.035375", \
                           "0.049540, 0.093613, 0.179695, 0.416966, 1.035378", \
                           "0.049552, 0.093614, 0.179696, 0.416966, 1.035378", \
                           "0.050148, 0.093485, 0.179718, 0.416953, 1.035377", \
                           "0.050146, 0.093480, 0.179742, 0.416937, 1.035379");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.034831, 0.054888, 0.088058, 0.175595, 0.415178", \
                           "0.034503, 0.054902, 0.087828, 0.175613, 0.415186", \
                           "0.034517, 0.054885, 0.087900, 0.175617, 0.415191", \
                           "0.034847, 0.054909, 0.088025, 0.175612, 0.415170", \
                           "0.034444, 0.054885, 0.087820, 0.175609, 0.415188");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.029409, 0.029531, 0.029662, 0.029814, 0.021395", \
                           "0.029378, 0.029498, 0.029629, 0.029781, 0.021034", \
                           "0.029288, 0.029409, 0.029540, 0.029690, 0.020091", \
                           "0.029035, 0.029158, 0.029289, 0.029429, 0.016618", \
                           "0.031150, 0.031271, 0.031403, 0.031494, 0.010531");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.031298, 0.031514, 0.031681, 0.031804, 0.031967", \
                           "0.031278, 0.031487, 0.031654, 0.031778, 0.031947", \
                           "0.031220, 0.031431, 0.031596, 0.031720, 0.031899", \
                           "0.031158, 0.031373, 0.031540, 0.031663, 0.031884", \
                           "0.037395, 0.037607, 0.037772, 0.037895, 0.038229");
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
