/* Written by cavmin from build/char/ss_n40C_1v28; regenerate rather than edit. */
library ("cavmin__ss_n40C_1v28") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.28;
    default_operating_conditions : "ss_n40C_1v28";
    operating_conditions ("ss_n40C_1v28") {
        process : 1;
        temperature : -40;
        voltage : 1.28;
    }
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.28);
    voltage_map ("VPWR", 1.28);
    lu_table_template ("cavmin_inv_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528372, 0.629961, 0.916165, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
        index_2 ("0.0005, 0.00134832, 0.00249214, 0.00363595, 0.0067204, 0.00980486, 0.0139637, 0.0181225, 0.0264402, 0.0488701, 0.0713, 0.131785, 0.192271");
    }
    lu_table_template ("cavmin_nor3_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
        index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.003429907;
            rise_capacitance : 0.003433268;
            fall_capacitance : 0.003426545;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.192271;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cavmin_inv_2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528372, 0.629961, 0.916165, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00134832, 0.00249214, 0.00363595, 0.0067204, 0.00980486, 0.0139637, 0.0181225, 0.0264402, 0.0488701, 0.0713, 0.131785, 0.192271");
                    values ( \
                        "0.07553461, 0.09976201, 0.1299913, 0.1592813, 0.2364839, 0.3127216, 0.4150012, 0.5170334, 0.7207839, 1.26965, 1.818233, 3.297422, 4.776425", \
                        "0.08539105, 0.1086623, 0.1388686, 0.1683994, 0.2463654, 0.3231623, 0.4259564, 0.5283061, 0.7324429, 1.281733, 1.830512, 3.309829, 4.788976", \
                        "0.1189835, 0.1415346, 0.1711257, 0.2003307, 0.2781148, 0.3551733, 0.4583974, 0.5611571, 0.7659128, 1.316123, 1.865313, 3.345081, 4.824423", \
                        "0.168558, 0.1908195, 0.2200902, 0.2490485, 0.3263213, 0.4031554, 0.506253, 0.6090632, 0.8140923, 1.364907, 1.914503, 3.394892, 4.874421", \
                        "0.2187189, 0.2408299, 0.2699553, 0.2987911, 0.3757859, 0.4524244, 0.5552999, 0.6580347, 0.8630432, 1.414145, 1.963979, 3.444699, 4.924374", \
                        "0.2897991, 0.3117184, 0.3407152, 0.3694422, 0.4462209, 0.5226942, 0.6252914, 0.7279183, 0.9327874, 1.483844, 2.033853, 3.51491, 4.994929", \
                        "0.3611594, 0.382889, 0.4117587, 0.4403987, 0.5170386, 0.5934012, 0.6958688, 0.7983906, 1.003116, 1.55393, 2.104003, 3.585431, 5.065528", \
                        "0.431727, 0.4542472, 0.4829715, 0.5115288, 0.5880666, 0.6643424, 0.7666792, 0.8691192, 1.073734, 1.624239, 2.174318, 3.655844, 5.136163", \
                        "0.5003428, 0.5257282, 0.5543097, 0.5827844, 0.6592072, 0.7354066, 0.8376841, 0.9400582, 1.144588, 1.694919, 2.24495, 3.726505, 5.206835", \
                        "0.6868947, 0.7204166, 0.7552082, 0.7839759, 0.8600468, 0.9360442, 1.038176, 1.140428, 1.34474, 1.894567, 2.444439, 3.925662, 5.406236", \
                        "0.8662435, 0.9075195, 0.9500141, 0.98435, 1.061278, 1.137047, 1.239081, 1.341223, 1.54539, 2.09474, 2.644444, 4.125246, 5.605876", \
                        "1.040349, 1.089146, 1.13908, 1.17921, 1.26279, 1.338324, 1.440231, 1.542236, 1.746256, 2.29545, 2.845012, 4.325269, 5.805784", \
                        "1.21043, 1.266606, 1.323805, 1.369505, 1.463781, 1.539796, 1.641549, 1.743438, 1.947286, 2.496162, 3.045594, 4.525508, 6.005951", \
                        "1.673281, 1.749672, 1.826427, 1.887337, 2.011598, 2.105259, 2.20932, 2.31077, 2.514146, 3.062644, 3.611772, 5.09087, 6.571097", \
                        "2.118184, 2.214581, 2.310311, 2.385879, 2.538487, 2.652612, 2.775478, 2.87888, 3.081608, 3.629624, 4.178428, 5.656911, 7.136901", \
                        "2.970879, 3.106664, 3.239791, 3.343593, 3.55039, 3.703431, 3.86648, 4.000189, 4.217952, 4.764496, 5.312571, 6.789896, 8.269469");
                }
                rise_transition ("cavmin_inv_2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528372, 0.629961, 0.916165, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00134832, 0.00249214, 0.00363595, 0.0067204, 0.00980486, 0.0139637, 0.0181225, 0.0264402, 0.0488701, 0.0713, 0.131785, 0.192271");
                    values ( \
                        "0.05395261, 0.08224673, 0.1203989, 0.1585435, 0.261438, 0.3643079, 0.5030547, 0.6417536, 0.9191635, 1.667303, 2.415419, 4.432835, 6.450306", \
                        "0.05394864, 0.08224274, 0.1204005, 0.1585459, 0.2614374, 0.3642969, 0.5030176, 0.6417403, 0.919163, 1.667377, 2.415395, 4.433072, 6.450335", \
                        "0.05394855, 0.08224589, 0.1203966, 0.1585463, 0.2614223, 0.364307, 0.5030261, 0.6417439, 0.919163, 1.667355, 2.415409, 4.433069, 6.450333", \
                        "0.05394865, 0.08224565, 0.1204006, 0.1585461, 0.2614206, 0.364307, 0.5030514, 0.6417513, 0.9191562, 1.667377, 2.415388, 4.432991, 6.450326", \
                        "0.05395574, 0.0822445, 0.1204004, 0.1585427, 0.2614377, 0.3642969, 0.5030394, 0.6417325, 0.91916, 1.667282, 2.415418, 4.43293, 6.450221", \
                        "0.05499907, 0.08224491, 0.1203943, 0.1585476, 0.2614351, 0.3643031, 0.5030596, 0.6417535, 0.9191606, 1.667317, 2.41542, 4.43305, 6.45032", \
                        "0.05953416, 0.08405919, 0.1204045, 0.1585516, 0.2614337, 0.3643059, 0.5030364, 0.6417479, 0.9191627, 1.667296, 2.415416, 4.43279, 6.450205", \
                        "0.06632414, 0.08842258, 0.1222696, 0.1586517, 0.2614333, 0.3643063, 0.5030207, 0.6417385, 0.9191628, 1.667373, 2.415393, 4.433079, 6.450344", \
                        "0.07489262, 0.09456826, 0.1260757, 0.1605703, 0.2614335, 0.3643063, 0.5030429, 0.641734, 0.9191605, 1.667303, 2.415421, 4.432808, 6.450164", \
                        "0.1013921, 0.1190716, 0.1439844, 0.1734258, 0.2642693, 0.3643003, 0.5030355, 0.6417485, 0.9191623, 1.667359, 2.415408, 4.433027, 6.450302", \
                        "0.1269547, 0.1478934, 0.1697608, 0.1941739, 0.2752263, 0.3679894, 0.5030722, 0.6417565, 0.9191511, 1.667344, 2.415415, 4.433071, 6.450339", \
                        "0.1523192, 0.1757826, 0.2000635, 0.2206857, 0.292108, 0.3780063, 0.5057493, 0.6417482, 0.9191589, 1.667322, 2.415419, 4.432777, 6.450193", \
                        "0.1775179, 0.2033566, 0.2299834, 0.2514782, 0.3136206, 0.392746, 0.5134933, 0.6438725, 0.9191631, 1.667297, 2.415421, 4.432892, 6.450198", \
                        "0.2483242, 0.2801808, 0.3122774, 0.3383263, 0.3928646, 0.4534742, 0.554937, 0.6701038, 0.924075, 1.667379, 2.415392, 4.432844, 6.450157", \
                        "0.3195379, 0.3563261, 0.3933939, 0.4229526, 0.4847166, 0.5346252, 0.6177449, 0.7182894, 0.9494594, 1.667305, 2.415421, 4.432889, 6.45019", \
                        "0.4648096, 0.5091133, 0.5534089, 0.5892657, 0.6630228, 0.72081, 0.785516, 0.8581915, 1.045937, 1.686508, 2.415433, 4.432974, 6.450255");
                }
                cell_fall ("cavmin_inv_2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528372, 0.629961, 0.916165, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00134832, 0.00249214, 0.00363595, 0.0067204, 0.00980486, 0.0139637, 0.0181225, 0.0264402, 0.0488701, 0.0713, 0.131785, 0.192271");
                    values ( \
                        "0.01611948, 0.019282, 0.02319966, 0.02704731, 0.03731418, 0.04753402, 0.06129135, 0.07503542, 0.1025107, 0.1765815, 0.2506369, 0.450338, 0.6500223", \
                        "0.02629462, 0.02944287, 0.03342203, 0.03730233, 0.04760301, 0.05783949, 0.07159436, 0.08534378, 0.1128266, 0.1869048, 0.2609636, 0.4606624, 0.6603593", \
                        "0.05202292, 0.05695386, 0.06213405, 0.06642624, 0.07673705, 0.08697939, 0.1007338, 0.1144882, 0.1419743, 0.2160138, 0.2900728, 0.4897759, 0.6894602", \
                        "0.08160176, 0.08912655, 0.09697529, 0.1034223, 0.1172386, 0.1282372, 0.1419457, 0.1556685, 0.1831223, 0.2571178, 0.3311643, 0.5307902, 0.7304764", \
                        "0.1077833, 0.11757, 0.1277426, 0.1360412, 0.1536828, 0.1676092, 0.1832206, 0.196984, 0.224365, 0.2982877, 0.3723064, 0.5718404, 0.771512", \
                        "0.1413891, 0.1541122, 0.1672456, 0.1779117, 0.2003743, 0.2179564, 0.2375321, 0.2542019, 0.2826126, 0.3563727, 0.4303235, 0.6297792, 0.82942", \
                        "0.1724636, 0.1879427, 0.2038469, 0.2166959, 0.2436085, 0.2645089, 0.2876725, 0.307317, 0.3402582, 0.414554, 0.4884066, 0.6877457, 0.8873556", \
                        "0.2016723, 0.2198576, 0.2383841, 0.2533232, 0.2844101, 0.3084419, 0.3349359, 0.3573388, 0.3947823, 0.472838, 0.5465624, 0.7457801, 0.9453489", \
                        "0.2294653, 0.2502516, 0.2713539, 0.2882704, 0.3233805, 0.3503732, 0.3800522, 0.405048, 0.4467118, 0.5312164, 0.6047841, 0.8038651, 1.003364", \
                        "0.3020469, 0.3299304, 0.3579848, 0.3803028, 0.4260379, 0.4608864, 0.4988449, 0.5306352, 0.5832217, 0.6888513, 0.7691552, 0.9676437, 1.166906", \
                        "0.3683707, 0.4032503, 0.4379651, 0.4654166, 0.5212088, 0.5633698, 0.6090522, 0.6470658, 0.7096551, 0.8344027, 0.9286399, 1.131729, 1.330663", \
                        "0.4301779, 0.4717886, 0.5131059, 0.5454812, 0.6110597, 0.6601941, 0.7132096, 0.7570848, 0.8290595, 0.9716404, 1.078743, 1.2961, 1.494617", \
                        "0.4883632, 0.5367151, 0.5844794, 0.6216853, 0.6967269, 0.7526764, 0.8126534, 0.8622391, 0.9431662, 1.102628, 1.221847, 1.460466, 1.658773", \
                        "0.6380911, 0.7047224, 0.7700938, 0.8207813, 0.9216081, 0.9958882, 1.074839, 1.139351, 1.244019, 1.447617, 1.598206, 1.896774, 2.121804", \
                        "0.7720622, 0.8567896, 0.9392359, 1.00305, 1.128886, 1.22058, 1.317509, 1.39645, 1.523229, 1.767791, 1.94706, 2.299923, 2.564123", \
                        "1.008072, 1.127649, 1.243825, 1.332542, 1.506784, 1.63255, 1.763977, 1.869929, 2.038915, 2.359814, 2.591867, 3.043073, 3.377631");
                }
                fall_transition ("cavmin_inv_2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528372, 0.629961, 0.916165, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00134832, 0.00249214, 0.00363595, 0.0067204, 0.00980486, 0.0139637, 0.0181225, 0.0264402, 0.0488701, 0.0713, 0.131785, 0.192271");
                    values ( \
                        "0.007088868, 0.01076643, 0.01572942, 0.02069045, 0.03407772, 0.04746104, 0.06551567, 0.08356687, 0.1196502, 0.2169965, 0.3143171, 0.5768633, 0.8393016", \
                        "0.007162928, 0.01076662, 0.01572817, 0.02069115, 0.03407604, 0.04746062, 0.06552571, 0.08356111, 0.1196502, 0.2170145, 0.3143218, 0.5768799, 0.8393096", \
                        "0.01265293, 0.01575027, 0.01926892, 0.02314601, 0.03485689, 0.04755139, 0.06552222, 0.08356455, 0.1196518, 0.2169973, 0.3143268, 0.576863, 0.8392757", \
                        "0.02010921, 0.024416, 0.02920573, 0.03325055, 0.04249534, 0.05276829, 0.06817901, 0.08465629, 0.1196523, 0.2170023, 0.3143292, 0.5768583, 0.8393049", \
                        "0.02707996, 0.03239991, 0.03823565, 0.04312479, 0.0538051, 0.06254596, 0.07559743, 0.09016119, 0.1220148, 0.2170114, 0.314318, 0.5768386, 0.8392987", \
                        "0.03659212, 0.0431331, 0.05017832, 0.05608653, 0.06884578, 0.07908813, 0.09069685, 0.1027658, 0.1306166, 0.2182473, 0.3143275, 0.5768587, 0.8392801", \
                        "0.0458727, 0.05347649, 0.0616276, 0.06837167, 0.08293153, 0.09457311, 0.1077321, 0.1190733, 0.1432142, 0.2237748, 0.3150661, 0.5768778, 0.8392905", \
                        "0.05505438, 0.06366018, 0.07276309, 0.0802869, 0.09641514, 0.1092542, 0.1238075, 0.1363508, 0.1586303, 0.2324788, 0.3189983, 0.5768818, 0.8393089", \
                        "0.06418758, 0.07366373, 0.08369286, 0.09190784, 0.1094207, 0.1234218, 0.1392037, 0.152806, 0.1760972, 0.2436315, 0.3256416, 0.5768673, 0.8393073", \
                        "0.08964329, 0.1014854, 0.113737, 0.1236906, 0.1447378, 0.1613533, 0.1801001, 0.1962664, 0.223954, 0.2845764, 0.3546895, 0.5835664, 0.8393115", \
                        "0.1147976, 0.1289173, 0.1431317, 0.1545994, 0.1786239, 0.1974683, 0.2187099, 0.236995, 0.2683437, 0.3344779, 0.3944757, 0.6028207, 0.8440025", \
                        "0.1399282, 0.1559931, 0.1721753, 0.1850146, 0.211663, 0.2324533, 0.2558168, 0.2760284, 0.3105427, 0.3833773, 0.44179, 0.6308006, 0.8583258", \
                        "0.1649566, 0.1829743, 0.2009313, 0.215041, 0.2440564, 0.2666513, 0.2919705, 0.3138719, 0.351108, 0.4301532, 0.493002, 0.6653702, 0.8800049", \
                        "0.2345703, 0.2582064, 0.2807792, 0.2981543, 0.3335539, 0.3603187, 0.3904075, 0.4160717, 0.4601894, 0.5535915, 0.6281066, 0.7889556, 0.9695291", \
                        "0.30361, 0.3322426, 0.3596132, 0.3800551, 0.4208902, 0.4516902, 0.485409, 0.5145843, 0.5641125, 0.6692738, 0.7534819, 0.9327812, 1.088613", \
                        "0.4398524, 0.4780897, 0.5141949, 0.5406136, 0.5919713, 0.6292255, 0.6703275, 0.7048034, 0.7635544, 0.887915, 0.9877304, 1.201499, 1.372809");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor3_1") {
        area : 5.0048;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00166675;
            rise_capacitance : 0.001653413;
            fall_capacitance : 0.001680088;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00167084;
            rise_capacitance : 0.001658427;
            fall_capacitance : 0.001683254;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.001715054;
            rise_capacitance : 0.001716396;
            fall_capacitance : 0.001713713;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B | C)";
            max_capacitance : 0.0206094;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.6547466, 0.7427067, 0.9036284, 1.198728, 1.74328, 2.752367, 4.627176", \
                        "0.6524233, 0.7411804, 0.9037892, 1.201613, 1.748964, 2.760845, 4.637353", \
                        "0.6745465, 0.7623017, 0.9241653, 1.222413, 1.772323, 2.787711, 4.66738", \
                        "0.7191656, 0.8062497, 0.9670866, 1.26426, 1.813984, 2.830413, 4.712622", \
                        "0.7672006, 0.8539854, 1.014342, 1.310865, 1.859746, 2.875484, 4.759019", \
                        "0.9073489, 0.9938133, 1.153696, 1.449363, 1.996865, 3.011326, 4.893831", \
                        "1.048586, 1.134885, 1.294494, 1.589762, 2.136397, 3.149718, 5.031184", \
                        "1.82379, 1.909776, 2.068915, 2.363593, 2.909625, 3.922347, 5.801573", \
                        "2.884559, 2.970612, 3.129425, 3.423629, 3.968957, 4.980463, 6.858126", \
                        "3.909873, 4.006058, 4.174983, 4.470133, 5.015374, 6.026869, 7.904544");
                }
                rise_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.4114201, 0.518048, 0.7160931, 1.084053, 1.767702, 3.038253, 5.399448", \
                        "0.4113965, 0.5180442, 0.7160695, 1.084062, 1.767726, 3.038237, 5.399435", \
                        "0.4114279, 0.5180439, 0.7160876, 1.084021, 1.767735, 3.038228, 5.39943", \
                        "0.4114369, 0.5180092, 0.7160693, 1.084035, 1.767725, 3.038232, 5.399459", \
                        "0.4114187, 0.5180455, 0.7160716, 1.084035, 1.767743, 3.038199, 5.39946", \
                        "0.4114156, 0.5180424, 0.7161039, 1.08403, 1.767734, 3.038183, 5.399411", \
                        "0.4114437, 0.5180145, 0.716089, 1.084057, 1.767754, 3.038252, 5.399465", \
                        "0.4114834, 0.5180732, 0.716097, 1.084049, 1.76774, 3.038228, 5.399447", \
                        "0.427896, 0.5294361, 0.7208152, 1.084236, 1.767723, 3.038216, 5.399467", \
                        "0.4774086, 0.5755326, 0.7569219, 1.103741, 1.769218, 3.03824, 5.399466");
                }
                cell_fall ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.02204365, 0.02535158, 0.0313289, 0.0421039, 0.06152318, 0.09668457, 0.1608351", \
                        "0.03268352, 0.03594282, 0.04186072, 0.05256552, 0.0719001, 0.106984, 0.1710899", \
                        "0.06266262, 0.06603075, 0.07168078, 0.08210838, 0.1012121, 0.1361335, 0.2001302", \
                        "0.09969577, 0.1044956, 0.1122024, 0.1239866, 0.1427615, 0.1773849, 0.241213", \
                        "0.132704, 0.1387016, 0.1483267, 0.1630252, 0.1844922, 0.2188075, 0.2824198", \
                        "0.2150098, 0.2238441, 0.2380184, 0.2595796, 0.2908894, 0.3347715, 0.3989413", \
                        "0.2884394, 0.2997865, 0.3179403, 0.3454258, 0.3851477, 0.4404501, 0.5157479", \
                        "0.6326329, 0.6560445, 0.6931552, 0.7487671, 0.8273652, 0.9341898, 1.075821", \
                        "1.029849, 1.068104, 1.128879, 1.218725, 1.344489, 1.511873, 1.728847", \
                        "1.375712, 1.428272, 1.511111, 1.633373, 1.802632, 2.02557, 2.310366");
                }
                fall_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.01726513, 0.02131567, 0.02868828, 0.04206225, 0.06640588, 0.1110262, 0.1934812", \
                        "0.01691531, 0.02096231, 0.02832225, 0.04169227, 0.06606695, 0.110763, 0.1933199", \
                        "0.01996637, 0.02299451, 0.02909535, 0.04134238, 0.06552324, 0.1103893, 0.1931083", \
                        "0.02905369, 0.03214405, 0.03708614, 0.04663308, 0.06724929, 0.1099657, 0.192906", \
                        "0.03695648, 0.04082335, 0.04693475, 0.05625079, 0.07369676, 0.112222, 0.1926568", \
                        "0.05629478, 0.06192046, 0.07074837, 0.08400903, 0.1031227, 0.1329262, 0.2003954", \
                        "0.073642, 0.08073397, 0.09186646, 0.1084284, 0.1319757, 0.1647108, 0.2213103", \
                        "0.1598885, 0.1742185, 0.1959423, 0.2269423, 0.268944, 0.3252346, 0.4009558", \
                        "0.2716571, 0.2953054, 0.3298853, 0.3774531, 0.4396616, 0.5196071, 0.6240059", \
                        "0.3799205, 0.4116893, 0.4579013, 0.5219265, 0.6018651, 0.7012055, 0.8283");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.6137697, 0.7019052, 0.8631213, 1.158873, 1.704053, 2.713164, 4.587901", \
                        "0.6069024, 0.6957957, 0.8587113, 1.157101, 1.705267, 2.71688, 4.592856", \
                        "0.622974, 0.7108562, 0.8729583, 1.171693, 1.722051, 2.737122, 4.617273", \
                        "0.6631553, 0.7503351, 0.9113528, 1.208803, 1.758497, 2.774751, 4.657093", \
                        "0.7077454, 0.7945875, 0.9550822, 1.251744, 1.800556, 2.816594, 4.699984", \
                        "0.8395419, 0.9260038, 1.085862, 1.381509, 1.929022, 2.944045, 4.826645", \
                        "0.974484, 1.060776, 1.220384, 1.515683, 2.062651, 3.076724, 4.958355", \
                        "1.736163, 1.822107, 1.981184, 2.275685, 2.821373, 3.833459, 5.712101", \
                        "2.79515, 2.885286, 3.044712, 3.33918, 3.884692, 4.896274, 6.773851", \
                        "3.813021, 3.919818, 4.100988, 4.401951, 4.948114, 5.960048, 7.837594");
                }
                rise_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.4114008, 0.5180499, 0.7161047, 1.084023, 1.767746, 3.038243, 5.399414", \
                        "0.4114136, 0.5180084, 0.71609, 1.084063, 1.767731, 3.038252, 5.399467", \
                        "0.4114142, 0.518039, 0.7160647, 1.084049, 1.767744, 3.038228, 5.399432", \
                        "0.4114282, 0.5180471, 0.7161047, 1.084054, 1.767725, 3.038198, 5.39945", \
                        "0.4114305, 0.5180208, 0.7160996, 1.084054, 1.767738, 3.038253, 5.399464", \
                        "0.4114308, 0.5180224, 0.7161035, 1.084026, 1.767726, 3.03824, 5.399457", \
                        "0.4114431, 0.5180318, 0.7160946, 1.084061, 1.767746, 3.03825, 5.399467", \
                        "0.4120456, 0.5182294, 0.7161148, 1.084031, 1.76774, 3.038237, 5.399467", \
                        "0.4579707, 0.5528995, 0.7350516, 1.086939, 1.767724, 3.038255, 5.399457", \
                        "0.5423747, 0.6352331, 0.8001521, 1.12698, 1.774339, 3.038253, 5.399412");
                }
                cell_fall ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.02365621, 0.02679928, 0.03248474, 0.04276558, 0.06146542, 0.09574701, 0.1590088", \
                        "0.03406625, 0.03718826, 0.04285176, 0.05311496, 0.07179991, 0.1060709, 0.1693336", \
                        "0.06358784, 0.06676161, 0.07226514, 0.08239873, 0.1010079, 0.1352442, 0.1984761", \
                        "0.1001412, 0.1047725, 0.112272, 0.1238396, 0.1423268, 0.1764389, 0.2396099", \
                        "0.1324544, 0.138331, 0.1478148, 0.1623739, 0.1837496, 0.2177401, 0.2808057", \
                        "0.2123842, 0.221314, 0.2356367, 0.2574022, 0.2889464, 0.3330829, 0.3971744", \
                        "0.2832246, 0.2949264, 0.3135788, 0.341667, 0.3820136, 0.4379034, 0.5136854", \
                        "0.6126969, 0.6379535, 0.6777001, 0.7363378, 0.8179231, 0.9272263, 1.07073", \
                        "0.989372, 1.032069, 1.098231, 1.194661, 1.326505, 1.499043, 1.719931", \
                        "1.315686, 1.374405, 1.465789, 1.597943, 1.776613, 2.007192, 2.297699");
                }
                fall_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.01659339, 0.02030371, 0.0271847, 0.03997311, 0.06376365, 0.1080418, 0.1905046", \
                        "0.01635599, 0.02011152, 0.02704557, 0.03988314, 0.06370882, 0.1080169, 0.1904994", \
                        "0.01845983, 0.02155393, 0.02766221, 0.03977447, 0.06356758, 0.1079776, 0.1904935", \
                        "0.02681831, 0.03006294, 0.03524627, 0.04491342, 0.06543523, 0.1078565, 0.1904612", \
                        "0.03433778, 0.03837531, 0.0448069, 0.05452428, 0.07202122, 0.1103466, 0.1904131", \
                        "0.0533257, 0.05922914, 0.06844949, 0.08220598, 0.1018465, 0.1317876, 0.1988615", \
                        "0.07094125, 0.07843974, 0.08996298, 0.1069953, 0.1310111, 0.164185, 0.2204794", \
                        "0.1635711, 0.1781457, 0.2000979, 0.2306585, 0.2721328, 0.3276146, 0.4026216", \
                        "0.287343, 0.3106947, 0.345417, 0.39125, 0.4505628, 0.5272771, 0.6291872", \
                        "0.4083143, 0.4405165, 0.485546, 0.5456608, 0.6210404, 0.7147852, 0.8369361");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.4687851, 0.5577737, 0.7199601, 1.016647, 1.562852, 2.573559, 4.448955", \
                        "0.4590161, 0.5488062, 0.7129241, 1.012733, 1.562464, 2.576178, 4.453673", \
                        "0.4695742, 0.5581404, 0.721253, 1.021412, 1.573695, 2.591435, 4.472856", \
                        "0.5045096, 0.5922779, 0.7541488, 1.052833, 1.604323, 2.623066, 4.507033", \
                        "0.5453022, 0.6327001, 0.7939963, 1.09178, 1.642207, 2.660482, 4.54522", \
                        "0.668668, 0.7556554, 0.9162262, 1.212788, 1.761516, 2.777957, 4.662115", \
                        "0.7957914, 0.8825781, 1.042833, 1.338926, 1.886808, 2.902019, 4.785004", \
                        "1.526067, 1.61122, 1.770281, 2.06497, 2.61107, 3.623663, 5.5031", \
                        "2.536793, 2.640541, 2.808062, 3.098025, 3.641778, 4.652457, 6.529828", \
                        "3.478139, 3.609823, 3.818775, 4.138123, 4.67691, 5.685038, 7.560537");
                }
                rise_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.4114195, 0.5180479, 0.7161012, 1.08405, 1.767747, 3.038203, 5.399452", \
                        "0.4113834, 0.5180379, 0.7160899, 1.08404, 1.767739, 3.0382, 5.399466", \
                        "0.411397, 0.5180192, 0.7161009, 1.084042, 1.767754, 3.038243, 5.399451", \
                        "0.4113672, 0.5179918, 0.7160864, 1.084037, 1.767754, 3.038259, 5.399466", \
                        "0.4112942, 0.5179908, 0.7161015, 1.084053, 1.767739, 3.03821, 5.399415", \
                        "0.4111386, 0.5179658, 0.7160739, 1.084062, 1.767713, 3.038229, 5.399463", \
                        "0.4106069, 0.5177698, 0.7160812, 1.084057, 1.767745, 3.038248, 5.399445", \
                        "0.4251828, 0.522662, 0.7131967, 1.083658, 1.767742, 3.03825, 5.399465", \
                        "0.5671809, 0.6368984, 0.788295, 1.108194, 1.766019, 3.038226, 5.399448", \
                        "0.7409429, 0.8159677, 0.9407672, 1.20851, 1.801481, 3.037974, 5.399422");
                }
                cell_fall ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.02169109, 0.02460337, 0.02995238, 0.03981192, 0.05806168, 0.09191906, 0.1548026", \
                        "0.03197782, 0.03492445, 0.04030875, 0.05019897, 0.06846594, 0.1023282, 0.1652224", \
                        "0.06048836, 0.06399812, 0.06955575, 0.07946, 0.09774299, 0.1316125, 0.1944917", \
                        "0.09457095, 0.09988039, 0.1081415, 0.1204619, 0.1390506, 0.1728672, 0.2357108", \
                        "0.1246487, 0.1315294, 0.1421521, 0.1578338, 0.1801982, 0.2141843, 0.2769518", \
                        "0.1989093, 0.2096608, 0.2261063, 0.2499685, 0.2833117, 0.3288701, 0.3933654", \
                        "0.2646204, 0.2788406, 0.3004877, 0.3315905, 0.3745149, 0.4323873, 0.509643", \
                        "0.5678901, 0.5995625, 0.6467878, 0.71298, 0.8011757, 0.9154817, 1.062492", \
                        "0.9098047, 0.9640437, 1.044073, 1.15436, 1.298038, 1.479655, 1.706747", \
                        "1.202016, 1.278058, 1.389269, 1.541145, 1.736967, 1.980591, 2.279867");
                }
                fall_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.01403336, 0.01775604, 0.02468134, 0.03755029, 0.06147269, 0.1059309, 0.1885647", \
                        "0.01403339, 0.01775648, 0.02468075, 0.03754942, 0.06147175, 0.1059298, 0.1885577", \
                        "0.01795548, 0.02071187, 0.02641566, 0.03804409, 0.06147039, 0.10593, 0.1885585", \
                        "0.02744622, 0.03066069, 0.03587282, 0.04482335, 0.06448971, 0.1060659, 0.1885637", \
                        "0.03603894, 0.03991557, 0.04619258, 0.05579091, 0.07224547, 0.1094437, 0.1885665", \
                        "0.05857337, 0.06388193, 0.07237861, 0.08537773, 0.1043277, 0.133048, 0.1984995", \
                        "0.08010672, 0.08648472, 0.09671596, 0.112262, 0.1349554, 0.1670525, 0.2214764", \
                        "0.1962249, 0.2071605, 0.2241542, 0.2489846, 0.2850132, 0.336135, 0.4081116", \
                        "0.3544594, 0.3705139, 0.3947927, 0.4291058, 0.4769348, 0.5442565, 0.6397092", \
                        "0.5088235, 0.5297178, 0.5603779, 0.602796, 0.6607554, 0.740547, 0.852706");
                }
            }
        }
    }
}
