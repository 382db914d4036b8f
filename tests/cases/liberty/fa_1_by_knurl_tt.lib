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
    cell ("sky130_fd_sc_hd__fa_1") {
        leakage_power () {
            value : 0.034811;
            when : "!A&!B&!CIN";
        }
        leakage_power () {
            value : 0.037908;
            when : "!A&!B&CIN";
        }
        leakage_power () {
            value : 0.036183;
            when : "!A&B&!CIN";
        }
        leakage_power () {
            value : 0.040177;
            when : "!A&B&CIN";
        }
        leakage_power () {
            value : 0.035754;
            when : "A&!B&!CIN";
        }
        leakage_power () {
            value : 0.036184;
            when : "A&!B&CIN";
        }
        leakage_power () {
            value : 0.033602;
            when : "A&B&!CIN";
        }
        leakage_power () {
            value : 0.041398;
            when : "A&B&CIN";
        }
        area : 20.020000;
        cell_leakage_power : 0.037002;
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
        pin ("A") {
            direction : "input";
            capacitance : 0.008651;
            rise_capacitance : 0.008707;
            fall_capacitance : 0.008596;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.008392;
            rise_capacitance : 0.008422;
            fall_capacitance : 0.008362;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("CIN") {
            direction : "input";
            capacitance : 0.006407;
            rise_capacitance : 0.006417;
            fall_capacitance : 0.006398;
            max_transition : 1.500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
            max_capacitance : 0.060100;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.134828, 0.167466, 0.217772, 0.341527, 0.657756", \
                           "0.148530, 0.181164, 0.231402, 0.355209, 0.671477", \
                           "0.178871, 0.211360, 0.261540, 0.385396, 0.701819", \
                           "0.256321, 0.291084, 0.342535, 0.467015, 0.783746", \
                           "0.351696, 0.394261, 0.450537, 0.577022, 0.894346");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.361788, 0.401290, 0.449326, 0.536305, 0.700707", \
                           "0.378132, 0.417639, 0.465690, 0.552687, 0.717097", \
                           "0.415617, 0.455107, 0.503142, 0.590163, 0.754585", \
                           "0.543716, 0.583147, 0.631144, 0.718160, 0.882660", \
                           "0.866252, 0.910871, 0.963913, 1.057000, 1.226563");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.040978, 0.073359, 0.134848, 0.305518, 0.754795", \
                           "0.040411, 0.073300, 0.134787, 0.305449, 0.754735", \
                           "0.040864, 0.073345, 0.134809, 0.305455, 0.754709", \
                           "0.045289, 0.077073, 0.137302, 0.306290, 0.754765", \
                           "0.059968, 0.091100, 0.147065, 0.309778, 0.756064");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.060993, 0.084266, 0.115906, 0.185190, 0.345395", \
                           "0.060964, 0.084266, 0.115917, 0.185171, 0.345363", \
                           "0.061043, 0.084273, 0.115882, 0.185161, 0.345375", \
                           "0.060863, 0.084212, 0.115895, 0.185130, 0.345341", \
                           "0.072608, 0.097042, 0.128753, 0.196601, 0.353326");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.016841, 0.017040, 0.017205, 0.017380, 0.017456", \
                           "0.016746, 0.016864, 0.017053, 0.017229, 0.017314", \
                           "0.016652, 0.016799, 0.016967, 0.017157, 0.017275", \
                           "0.016458, 0.016557, 0.016673, 0.016853, 0.017037", \
                           "0.016600, 0.016606, 0.016661, 0.016787, 0.016978");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035561, 0.035573, 0.035693, 0.035896, 0.036049", \
                           "0.035887, 0.035893, 0.036005, 0.036205, 0.036357", \
                           "0.035900, 0.035905, 0.036013, 0.036209, 0.036359", \
                           "0.035827, 0.035807, 0.035900, 0.036090, 0.036264", \
                           "0.036069, 0.035959, 0.035969, 0.036095, 0.036285");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.136391, 0.171334, 0.223608, 0.348597, 0.665068", \
                           "0.150087, 0.185022, 0.237263, 0.362316, 0.678822", \
                           "0.182705, 0.214922, 0.265903, 0.390897, 0.707513", \
                           "0.272946, 0.307511, 0.358568, 0.482628, 0.798436", \
                           "0.371389, 0.414782, 0.470637, 0.596131, 0.912905");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.370066, 0.409595, 0.457678, 0.544744, 0.709260", \
                           "0.381689, 0.421196, 0.469262, 0.556381, 0.720878", \
                           "0.416850, 0.456330, 0.504388, 0.591538, 0.756066", \
                           "0.562837, 0.602282, 0.650278, 0.737388, 0.901953", \
                           "0.948948, 0.995847, 1.050501, 1.144188, 1.313596");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.043351, 0.076394, 0.137340, 0.306039, 0.754811", \
                           "0.043576, 0.076251, 0.137403, 0.306042, 0.754731", \
                           "0.042838, 0.076454, 0.137381, 0.306057, 0.754718", \
                           "0.047880, 0.081625, 0.142196, 0.308828, 0.754800", \
                           "0.064007, 0.094998, 0.152870, 0.314303, 0.758812");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.060840, 0.084207, 0.120303, 0.194827, 0.357795", \
                           "0.061099, 0.084230, 0.120264, 0.194807, 0.357793", \
                           "0.061089, 0.084228, 0.120172, 0.194735, 0.357748", \
                           "0.060910, 0.084201, 0.119602, 0.194317, 0.357533", \
                           "0.078512, 0.102628, 0.132771, 0.207116, 0.371285");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.017255, 0.017459, 0.017651, 0.017877, 0.018009", \
                           "0.017065, 0.017181, 0.017408, 0.017636, 0.017773", \
                           "0.016719, 0.016876, 0.017061, 0.017285, 0.017446", \
                           "0.016421, 0.016447, 0.016462, 0.016542, 0.016753", \
                           "0.016689, 0.016644, 0.016627, 0.016626, 0.016610");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.036670, 0.036604, 0.036584, 0.036560, 0.036503", \
                           "0.036737, 0.036660, 0.036644, 0.036627, 0.036581", \
                           "0.036438, 0.036362, 0.036345, 0.036340, 0.036311", \
                           "0.036188, 0.036109, 0.036093, 0.036092, 0.036081", \
                           "0.036798, 0.036600, 0.036502, 0.036445, 0.036411");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.128729, 0.163732, 0.216010, 0.340992, 0.657470", \
                           "0.143193, 0.178303, 0.230550, 0.355609, 0.672143", \
                           "0.179673, 0.214455, 0.266526, 0.391504, 0.708201", \
                           "0.266199, 0.304070, 0.357852, 0.483919, 0.800787", \
                           "0.356739, 0.405955, 0.466550, 0.595342, 0.913196");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.329832, 0.368610, 0.416257, 0.503414, 0.668068", \
                           "0.343385, 0.382105, 0.429727, 0.516937, 0.681600", \
                           "0.381831, 0.420599, 0.468189, 0.555369, 0.720035", \
                           "0.530776, 0.569409, 0.616913, 0.704048, 0.868753", \
                           "0.905779, 0.952708, 1.007764, 1.102442, 1.272820");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.043432, 0.076689, 0.137484, 0.306031, 0.754587", \
                           "0.043941, 0.076656, 0.137523, 0.306076, 0.754579", \
                           "0.043609, 0.076795, 0.137575, 0.306086, 0.754556", \
                           "0.051731, 0.083051, 0.141950, 0.307952, 0.754657", \
                           "0.073653, 0.104440, 0.156699, 0.314061, 0.757385");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.058134, 0.084666, 0.121861, 0.196310, 0.358328", \
                           "0.058387, 0.084710, 0.121731, 0.196313, 0.358322", \
                           "0.058206, 0.084649, 0.121842, 0.196363, 0.358347", \
                           "0.058372, 0.084797, 0.121905, 0.196484, 0.358428", \
                           "0.079218, 0.108203, 0.146095, 0.217412, 0.371439");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.020361, 0.020554, 0.020744, 0.020971, 0.021107", \
                           "0.020227, 0.020359, 0.020570, 0.020796, 0.020941", \
                           "0.019927, 0.020066, 0.020232, 0.020450, 0.020628", \
                           "0.019433, 0.019484, 0.019571, 0.019748, 0.019966", \
                           "0.019643, 0.019591, 0.019595, 0.019678, 0.019854");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.033368, 0.033368, 0.033495, 0.033723, 0.033917", \
                           "0.033366, 0.033368, 0.033485, 0.033711, 0.033902", \
                           "0.033158, 0.033160, 0.033276, 0.033500, 0.033692", \
                           "0.032995, 0.032982, 0.033076, 0.033274, 0.033482", \
                           "0.033799, 0.033630, 0.033591, 0.033682, 0.033868");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            function : "(A^B^CIN)";
            max_capacitance : 0.060100;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.524498, 0.558418, 0.609301, 0.733586, 1.048564", \
                           "0.540798, 0.574719, 0.625602, 0.749895, 1.064875", \
                           "0.578290, 0.612201, 0.663083, 0.787368, 1.102338", \
                           "0.706296, 0.740204, 0.791079, 0.915379, 1.230337", \
                           "1.042968, 1.077374, 1.128443, 1.252797, 1.567897");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.436317, 0.475375, 0.523057, 0.609835, 0.774136", \
                           "0.450067, 0.489140, 0.536891, 0.623730, 0.788068", \
                           "0.484607, 0.523622, 0.571319, 0.658089, 0.822435", \
                           "0.592902, 0.631854, 0.679410, 0.766155, 0.930549", \
                           "0.860333, 0.902536, 0.953478, 1.044581, 1.213160");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.046798, 0.077855, 0.138542, 0.307675, 0.754966", \
                           "0.046702, 0.077828, 0.138580, 0.307744, 0.754968", \
                           "0.046901, 0.077888, 0.138413, 0.307662, 0.754973", \
                           "0.047454, 0.079981, 0.140882, 0.308680, 0.755073", \
                           "0.060031, 0.091505, 0.148843, 0.312016, 0.756443");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.070011, 0.091450, 0.121683, 0.189654, 0.352093", \
                           "0.070123, 0.091571, 0.121777, 0.189548, 0.352103", \
                           "0.070209, 0.091553, 0.121839, 0.189620, 0.352133", \
                           "0.069936, 0.091196, 0.121650, 0.189624, 0.352088", \
                           "0.078867, 0.100785, 0.131205, 0.198372, 0.358771");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.035600, 0.035700, 0.035835, 0.036038, 0.036248", \
                           "0.035936, 0.036034, 0.036172, 0.036372, 0.036583", \
                           "0.035948, 0.036057, 0.036178, 0.036386, 0.036596", \
                           "0.035872, 0.035968, 0.036102, 0.036305, 0.036513", \
                           "0.036147, 0.036233, 0.036361, 0.036549, 0.036751");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.022634, 0.022691, 0.022848, 0.023069, 0.023218", \
                           "0.022987, 0.023030, 0.023183, 0.023400, 0.023547", \
                           "0.023077, 0.023116, 0.023261, 0.023473, 0.023619", \
                           "0.023067, 0.023090, 0.023206, 0.023412, 0.023588", \
                           "0.023309, 0.023233, 0.023268, 0.023417, 0.023619");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.531706, 0.565609, 0.616479, 0.740787, 1.055739", \
                           "0.543199, 0.577055, 0.627936, 0.752208, 1.067164", \
                           "0.578243, 0.612141, 0.663018, 0.787299, 1.102247", \
                           "0.723930, 0.757801, 0.808682, 0.932953, 1.247907", \
                           "1.129409, 1.163815, 1.214883, 1.339189, 1.654232");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.421285, 0.460382, 0.508130, 0.594996, 0.759458", \
                           "0.431809, 0.470876, 0.518638, 0.605592, 0.770115", \
                           "0.467561, 0.506550, 0.554240, 0.641144, 0.805660", \
                           "0.594292, 0.633230, 0.680844, 0.767654, 0.932197", \
                           "0.921837, 0.964691, 1.016115, 1.107530, 1.276279");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.046802, 0.077652, 0.138387, 0.307832, 0.755321", \
                           "0.047045, 0.077916, 0.138553, 0.307845, 0.755337", \
                           "0.046811, 0.077859, 0.138364, 0.307816, 0.755333", \
                           "0.048124, 0.080385, 0.140894, 0.309071, 0.755506", \
                           "0.062804, 0.092937, 0.148836, 0.311723, 0.757456");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.070200, 0.091545, 0.121809, 0.189571, 0.352044", \
                           "0.069977, 0.091501, 0.121639, 0.189531, 0.351971", \
                           "0.070043, 0.091531, 0.121707, 0.189457, 0.351977", \
                           "0.069924, 0.091197, 0.121659, 0.189549, 0.351994", \
                           "0.080989, 0.102741, 0.132757, 0.199191, 0.358804");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.036729, 0.036816, 0.036954, 0.037162, 0.037373", \
                           "0.036781, 0.036871, 0.037009, 0.037215, 0.037426", \
                           "0.036481, 0.036584, 0.036699, 0.036916, 0.037125", \
                           "0.036233, 0.036322, 0.036456, 0.036667, 0.036875", \
                           "0.036878, 0.036960, 0.037055, 0.037255, 0.037456");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.022047, 0.021962, 0.021964, 0.021996, 0.021991", \
                           "0.022244, 0.022146, 0.022140, 0.022175, 0.022179", \
                           "0.022201, 0.022099, 0.022089, 0.022119, 0.022129", \
                           "0.022179, 0.022077, 0.022061, 0.022089, 0.022111", \
                           "0.022497, 0.022317, 0.022244, 0.022233, 0.022255");
                }
            }
            timing () {
                related_pin : "CIN";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.492280, 0.524033, 0.573480, 0.697061, 1.012022", \
                           "0.505788, 0.537516, 0.586952, 0.710540, 1.025488", \
                           "0.544333, 0.576076, 0.625519, 0.749107, 1.064054", \
                           "0.692891, 0.724614, 0.774044, 0.897634, 1.212592", \
                           "1.087140, 1.119335, 1.168886, 1.292487, 1.607683");
                }
                cell_fall ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.424374, 0.463556, 0.511356, 0.598387, 0.763066", \
                           "0.428538, 0.467651, 0.515486, 0.602531, 0.767153", \
                           "0.456883, 0.495880, 0.543602, 0.630602, 0.795229", \
                           "0.593010, 0.631978, 0.679584, 0.766463, 0.931081", \
                           "0.971859, 1.015813, 1.067242, 1.157570, 1.325493");
                }
                rise_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.044089, 0.076562, 0.138229, 0.307601, 0.755142", \
                           "0.043949, 0.076525, 0.138242, 0.307531, 0.754936", \
                           "0.044012, 0.076445, 0.138048, 0.307446, 0.754921", \
                           "0.047665, 0.079811, 0.140924, 0.309071, 0.755033", \
                           "0.064142, 0.093154, 0.149909, 0.312518, 0.758179");
                }
                fall_transition ("knurl_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.070119, 0.091626, 0.121799, 0.189655, 0.352244", \
                           "0.070185, 0.091563, 0.121793, 0.189489, 0.351978", \
                           "0.070094, 0.091550, 0.121726, 0.189386, 0.351918", \
                           "0.069934, 0.091157, 0.121586, 0.189496, 0.351947", \
                           "0.085152, 0.105854, 0.133539, 0.198189, 0.357837");
                }
            }
            internal_power () {
                related_pin : "CIN";
                rise_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.033408, 0.033502, 0.033634, 0.033834, 0.034025", \
                           "0.033413, 0.033510, 0.033644, 0.033840, 0.034033", \
                           "0.033201, 0.033303, 0.033435, 0.033630, 0.033822", \
                           "0.033031, 0.033129, 0.033259, 0.033458, 0.033653", \
                           "0.033889, 0.033963, 0.034077, 0.034250, 0.034439");
                }
                fall_power ("knurl_power_5x5") {
                    index_1("0.010000, 0.050000, 0.150000, 0.500000, 1.500000");
                    index_2("0.000500, 0.003400, 0.008800, 0.023100, 0.060100");
                    values("0.020319, 0.020349, 0.020491, 0.020715, 0.020898", \
                           "0.020159, 0.020207, 0.020353, 0.020581, 0.020766", \
                           "0.019886, 0.019928, 0.020072, 0.020298, 0.020485", \
                           "0.019415, 0.019454, 0.019600, 0.019830, 0.020018", \
                           "0.019985, 0.019775, 0.019906, 0.020130, 0.020318");
                }
            }
        }
    }
}
