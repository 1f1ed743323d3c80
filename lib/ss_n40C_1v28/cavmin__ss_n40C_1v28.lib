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
            capacitance : 0.003431231;
            rise_capacitance : 0.003433526;
            fall_capacitance : 0.003428937;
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
                        "0.07540609, 0.09960649, 0.1294873, 0.1587562, 0.2350865, 0.3113719, 0.4126352, 0.5150859, 0.7191832, 1.268468, 1.817129, 3.29638, 4.775408", \
                        "0.08531389, 0.1085161, 0.1385077, 0.1680721, 0.2452717, 0.3220634, 0.4224893, 0.5249085, 0.7291194, 1.277916, 1.826055, 3.305351, 4.784656", \
                        "0.1189736, 0.1415067, 0.1709834, 0.200191, 0.277416, 0.3544983, 0.4555767, 0.5583489, 0.7630908, 1.30808, 1.857319, 3.340569, 4.81985", \
                        "0.1685566, 0.1908132, 0.2200499, 0.2490074, 0.3259833, 0.4028235, 0.5041552, 0.6069973, 0.8120461, 1.357494, 1.907061, 3.391031, 4.870582", \
                        "0.2187171, 0.2408277, 0.2699394, 0.2987745, 0.375618, 0.4522552, 0.5538575, 0.6566256, 0.8616569, 1.408465, 1.958286, 3.438887, 4.918628", \
                        "0.289797, 0.3117158, 0.3407087, 0.3694355, 0.4461415, 0.5226126, 0.6244055, 0.7270359, 0.9319147, 1.478433, 2.028469, 3.510264, 4.990192", \
                        "0.3611576, 0.3828862, 0.4117552, 0.4403949, 0.5169989, 0.5933596, 0.6952501, 0.7977685, 1.002493, 1.549072, 2.099158, 3.578875, 5.058958", \
                        "0.4317255, 0.4542443, 0.4829677, 0.5115245, 0.5880372, 0.6643112, 0.7662777, 0.8687134, 1.073326, 1.620332, 2.170414, 3.64844, 5.128742", \
                        "0.5003421, 0.5257254, 0.5543057, 0.5827797, 0.6591937, 0.7353917, 0.8373935, 0.9397631, 1.144289, 1.691578, 2.241628, 3.719945, 5.200347", \
                        "0.6868581, 0.7204155, 0.7552042, 0.7839707, 0.8600398, 0.9360364, 1.038058, 1.140307, 1.344615, 1.8925, 2.442369, 3.917559, 5.398163", \
                        "0.8662358, 0.9075116, 0.9500113, 0.9843447, 1.06127, 1.137037, 1.239016, 1.341157, 1.54532, 2.093466, 2.643159, 4.116616, 5.597191", \
                        "1.040381, 1.089134, 1.13908, 1.179206, 1.262782, 1.338314, 1.440201, 1.542204, 1.746223, 2.294515, 2.844062, 4.316331, 5.796994", \
                        "1.210466, 1.266593, 1.323788, 1.369504, 1.463772, 1.539785, 1.64153, 1.743416, 1.947264, 2.495625, 3.045048, 4.517295, 5.99773", \
                        "1.673236, 1.749596, 1.826408, 1.887314, 2.011592, 2.105247, 2.209305, 2.310753, 2.514126, 3.062368, 3.611486, 5.085768, 6.565957", \
                        "2.118297, 2.214512, 2.310297, 2.385855, 2.538339, 2.652603, 2.775462, 2.878861, 3.081584, 3.629499, 4.178297, 5.653563, 7.133514", \
                        "2.970799, 3.106375, 3.239871, 3.343298, 3.550348, 3.703384, 3.866471, 4.000169, 4.217924, 4.764456, 5.312527, 6.788486, 8.268022");
                }
                rise_transition ("cavmin_inv_2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528372, 0.629961, 0.916165, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00134832, 0.00249214, 0.00363595, 0.0067204, 0.00980486, 0.0139637, 0.0181225, 0.0264402, 0.0488701, 0.0713, 0.131785, 0.192271");
                    values ( \
                        "0.05394958, 0.0822461, 0.1203998, 0.1585445, 0.2614378, 0.3643002, 0.5030603, 0.6417438, 0.919163, 1.667309, 2.415421, 4.432917, 6.450281", \
                        "0.05394896, 0.08224289, 0.1204002, 0.1585461, 0.261434, 0.3643011, 0.5030674, 0.6417551, 0.919161, 1.66737, 2.415403, 4.432971, 6.45034", \
                        "0.05394945, 0.08224576, 0.1203978, 0.158545, 0.2614344, 0.3643058, 0.5030299, 0.6417434, 0.9191635, 1.66736, 2.415409, 4.432768, 6.450189", \
                        "0.05394769, 0.08224539, 0.1203997, 0.158547, 0.2614238, 0.3643056, 0.5030443, 0.6417416, 0.9191564, 1.667279, 2.415421, 4.432822, 6.450226", \
                        "0.05395575, 0.08224451, 0.1204006, 0.1585444, 0.2614377, 0.3643011, 0.5030664, 0.641757, 0.9191596, 1.667306, 2.415422, 4.432868, 6.450259", \
                        "0.05499952, 0.08224487, 0.1203964, 0.158547, 0.2614362, 0.3642984, 0.503064, 0.6417538, 0.9191624, 1.667374, 2.415394, 4.432953, 6.450241", \
                        "0.05953526, 0.08405999, 0.1204046, 0.1585516, 0.2614354, 0.3643016, 0.5030377, 0.6417469, 0.9191636, 1.667282, 2.415417, 4.432851, 6.450241", \
                        "0.06635328, 0.08842422, 0.1222704, 0.158652, 0.261435, 0.3643028, 0.5030232, 0.6417357, 0.9191624, 1.66733, 2.41542, 4.433083, 6.450354", \
                        "0.07490094, 0.09458855, 0.1260774, 0.1605714, 0.2614351, 0.364303, 0.5030446, 0.6417372, 0.9191584, 1.667378, 2.415383, 4.433002, 6.450282", \
                        "0.101411, 0.1190843, 0.1439935, 0.1734388, 0.2642708, 0.3643004, 0.5030319, 0.641746, 0.9191636, 1.667365, 2.415407, 4.433082, 6.450356", \
                        "0.1270063, 0.1479167, 0.169778, 0.1941869, 0.2752302, 0.3679915, 0.5030709, 0.6417571, 0.9191562, 1.667347, 2.415415, 4.432783, 6.450196", \
                        "0.1522698, 0.1758836, 0.2000894, 0.2207066, 0.292152, 0.3780107, 0.5057728, 0.641752, 0.919156, 1.667325, 2.41542, 4.433065, 6.450307", \
                        "0.1774542, 0.2034385, 0.2300371, 0.2515077, 0.3136398, 0.3927963, 0.5135123, 0.6438242, 0.9191632, 1.667297, 2.415422, 4.432779, 6.450193", \
                        "0.2484504, 0.2800911, 0.3124068, 0.3384042, 0.3929058, 0.4535051, 0.5549861, 0.6701125, 0.9240785, 1.66738, 2.41539, 4.432809, 6.450163", \
                        "0.3198898, 0.3565357, 0.3934753, 0.4231381, 0.4849762, 0.5346782, 0.6177846, 0.7183181, 0.9494695, 1.667303, 2.415422, 4.432869, 6.450176", \
                        "0.4649539, 0.5094796, 0.5537554, 0.5891461, 0.6632502, 0.7209343, 0.7855965, 0.8582618, 1.045984, 1.686511, 2.415433, 4.432968, 6.450251");
                }
                cell_fall ("cavmin_inv_2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528372, 0.629961, 0.916165, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00134832, 0.00249214, 0.00363595, 0.0067204, 0.00980486, 0.0139637, 0.0181225, 0.0264402, 0.0488701, 0.0713, 0.131785, 0.192271");
                    values ( \
                        "0.01611929, 0.01928045, 0.0231921, 0.02703949, 0.03726459, 0.04748391, 0.06099793, 0.07474138, 0.1022154, 0.1756066, 0.249662, 0.4493258, 0.6490106", \
                        "0.02629477, 0.02944301, 0.0334217, 0.03730191, 0.04759592, 0.057832, 0.07150563, 0.08525533, 0.112736, 0.1862321, 0.2602881, 0.4575624, 0.6572437", \
                        "0.05202317, 0.05695434, 0.06213465, 0.06642667, 0.07673729, 0.08697952, 0.1007214, 0.1144751, 0.1419604, 0.2158082, 0.2898669, 0.4881016, 0.6877898", \
                        "0.08160238, 0.08912637, 0.09697583, 0.1034233, 0.1172397, 0.1282379, 0.1419455, 0.1556679, 0.1831217, 0.257054, 0.3310983, 0.5299511, 0.7296243", \
                        "0.1077833, 0.117571, 0.1277428, 0.1360423, 0.1536842, 0.1676067, 0.1832255, 0.1969853, 0.224366, 0.2982641, 0.3722813, 0.5713701, 0.7710359", \
                        "0.1413925, 0.1541119, 0.1672466, 0.1779122, 0.2003756, 0.217957, 0.2375334, 0.2542039, 0.2826141, 0.3563665, 0.4303161, 0.6295206, 0.8291555", \
                        "0.172459, 0.1879503, 0.2038461, 0.2166912, 0.2436086, 0.2645105, 0.2876704, 0.3073189, 0.3402606, 0.414554, 0.4884066, 0.687608, 0.8872139", \
                        "0.2016684, 0.2198416, 0.2383915, 0.2533121, 0.2844109, 0.3084295, 0.3349374, 0.3573386, 0.3947813, 0.4728404, 0.5465642, 0.7456873, 0.9452517", \
                        "0.2294589, 0.2502418, 0.2713506, 0.2882865, 0.323382, 0.3503735, 0.3800547, 0.4050495, 0.4467147, 0.5312197, 0.6047869, 0.8037977, 1.003289", \
                        "0.3020321, 0.329929, 0.3579797, 0.3802752, 0.4260361, 0.4608757, 0.4988456, 0.5306346, 0.5832241, 0.6888438, 0.7691595, 0.9676316, 1.166891", \
                        "0.3683556, 0.4032122, 0.4379459, 0.4653774, 0.5212429, 0.5633677, 0.6090325, 0.6470669, 0.7096428, 0.8344088, 0.9286473, 1.131732, 1.330663", \
                        "0.4301788, 0.4718113, 0.5130628, 0.5455144, 0.6110348, 0.6601849, 0.7132051, 0.7570695, 0.8290597, 0.9716434, 1.078749, 1.296108, 1.494624", \
                        "0.4883645, 0.536689, 0.5844517, 0.6216828, 0.6967141, 0.7526429, 0.8126499, 0.8622332, 0.9431684, 1.102634, 1.221856, 1.460491, 1.65878", \
                        "0.6379778, 0.7046991, 0.7700807, 0.8208288, 0.9216301, 0.9958608, 1.074822, 1.139438, 1.24405, 1.447616, 1.598214, 1.896787, 2.121812", \
                        "0.7719922, 0.8566502, 0.9391868, 1.002975, 1.128707, 1.220539, 1.317476, 1.396309, 1.523304, 1.767797, 1.947058, 2.299928, 2.564106", \
                        "1.00819, 1.127618, 1.24362, 1.332672, 1.506908, 1.63264, 1.764031, 1.869897, 2.038897, 2.359799, 2.591874, 3.043092, 3.377618");
                }
                fall_transition ("cavmin_inv_2") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.325195, 0.426784, 0.528372, 0.629961, 0.916165, 1.20237, 1.48857, 1.77477, 2.58108, 3.38739, 5");
                    index_2 ("0.0005, 0.00134832, 0.00249214, 0.00363595, 0.0067204, 0.00980486, 0.0139637, 0.0181225, 0.0264402, 0.0488701, 0.0713, 0.131785, 0.192271");
                    values ( \
                        "0.007089896, 0.01076584, 0.01572939, 0.02069035, 0.0340772, 0.04746091, 0.06551757, 0.08356626, 0.1196528, 0.2170159, 0.3143303, 0.5768453, 0.8392997", \
                        "0.007162898, 0.01076662, 0.01572811, 0.02069113, 0.03407629, 0.04746074, 0.06551943, 0.08356584, 0.1196527, 0.217008, 0.3143219, 0.5768738, 0.8392865", \
                        "0.01265382, 0.01575101, 0.01926928, 0.0231461, 0.0348596, 0.04755348, 0.0655213, 0.08356517, 0.1196524, 0.2170184, 0.3143274, 0.5768802, 0.8392988", \
                        "0.02011443, 0.02442332, 0.02920737, 0.03325446, 0.04249606, 0.05277125, 0.06818851, 0.08466195, 0.1196514, 0.2170061, 0.3143303, 0.5768645, 0.839272", \
                        "0.02709342, 0.03241292, 0.03823856, 0.04313921, 0.05380922, 0.06254949, 0.07560372, 0.09016449, 0.1220194, 0.2170086, 0.3143211, 0.576839, 0.8392977", \
                        "0.03660035, 0.04314103, 0.05019469, 0.05609271, 0.06885377, 0.07909753, 0.09069998, 0.1027674, 0.1306191, 0.2182631, 0.3143293, 0.5768603, 0.8392767", \
                        "0.04588898, 0.05351221, 0.06163662, 0.0683984, 0.08293702, 0.09458096, 0.1077423, 0.1190778, 0.1432162, 0.2237708, 0.3150647, 0.5768784, 0.8392937", \
                        "0.05508199, 0.06366395, 0.07278627, 0.08028847, 0.09642663, 0.1092805, 0.1238349, 0.136362, 0.1586351, 0.2324975, 0.3190144, 0.5768805, 0.83931", \
                        "0.06417417, 0.07370934, 0.08371976, 0.09190799, 0.1094488, 0.1234313, 0.1392202, 0.1528169, 0.1761043, 0.2436258, 0.3256512, 0.5768439, 0.8392985", \
                        "0.08966467, 0.1014989, 0.1137629, 0.123702, 0.1447616, 0.1613676, 0.1801164, 0.1962974, 0.2239672, 0.2845846, 0.3546938, 0.5836141, 0.8393109", \
                        "0.1148869, 0.1289447, 0.1432333, 0.154694, 0.178665, 0.1974929, 0.2187531, 0.2370505, 0.2683866, 0.3344941, 0.3944813, 0.602793, 0.8440032", \
                        "0.1400213, 0.1560907, 0.1722818, 0.1851212, 0.211746, 0.2325489, 0.2558473, 0.2760793, 0.3105647, 0.3834346, 0.4418049, 0.6307822, 0.8583293", \
                        "0.1649925, 0.1830417, 0.2009509, 0.2150514, 0.2441222, 0.2667351, 0.2920236, 0.3139049, 0.3512386, 0.4301833, 0.4930286, 0.6653879, 0.8799954", \
                        "0.2348613, 0.258265, 0.2808824, 0.2982501, 0.3336291, 0.3605735, 0.3905151, 0.4162387, 0.4602693, 0.5536283, 0.6281521, 0.7889757, 0.9695306", \
                        "0.3038719, 0.3325043, 0.3596355, 0.3800637, 0.4210768, 0.4517133, 0.4856818, 0.5146132, 0.5642585, 0.6693915, 0.7536098, 0.932779, 1.088648", \
                        "0.4399212, 0.4784081, 0.5144968, 0.5410368, 0.5921897, 0.6295578, 0.6704721, 0.7050043, 0.7635487, 0.8880274, 0.9879178, 1.20165, 1.372885");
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
            capacitance : 0.001647047;
            rise_capacitance : 0.001654004;
            fall_capacitance : 0.00164009;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001658362;
            rise_capacitance : 0.001658728;
            fall_capacitance : 0.001657996;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.001702139;
            rise_capacitance : 0.001716753;
            fall_capacitance : 0.001687525;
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
                        "0.6533423, 0.7405267, 0.8986677, 1.194569, 1.7403, 2.749817, 4.625116", \
                        "0.6475064, 0.7371727, 0.8986646, 1.193854, 1.744952, 2.753134, 4.629674", \
                        "0.6723598, 0.7595759, 0.9210479, 1.217699, 1.764747, 2.768835, 4.659481", \
                        "0.7181518, 0.8048577, 0.9649141, 1.260961, 1.808342, 2.817651, 4.69846", \
                        "0.766674, 0.8532245, 1.013093, 1.308501, 1.855162, 2.866206, 4.738648", \
                        "0.9072353, 0.9936214, 1.153307, 1.448492, 1.994391, 3.005099, 4.878943", \
                        "1.048521, 1.134773, 1.294225, 1.589119, 2.134647, 3.145335, 5.018444", \
                        "1.82378, 1.909765, 2.068899, 2.36353, 2.909437, 3.921663, 5.799377", \
                        "2.884639, 2.970689, 3.129501, 3.423703, 3.969082, 4.980821, 6.858784", \
                        "3.909905, 4.006079, 4.174995, 4.470139, 5.015375, 6.02684, 7.904357");
                }
                rise_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.411414, 0.5180181, 0.7160642, 1.084049, 1.767747, 3.038225, 5.399455", \
                        "0.4113902, 0.5180383, 0.7161032, 1.084051, 1.767707, 3.038245, 5.399467", \
                        "0.4114295, 0.5180153, 0.7161, 1.084061, 1.767745, 3.038225, 5.399419", \
                        "0.4114002, 0.5180447, 0.7160997, 1.084039, 1.767727, 3.038238, 5.399464", \
                        "0.4114135, 0.5180416, 0.7161039, 1.084053, 1.767745, 3.038233, 5.399388", \
                        "0.411426, 0.5180355, 0.7160926, 1.084016, 1.767738, 3.038259, 5.399405", \
                        "0.4114427, 0.5180307, 0.7160644, 1.08405, 1.767754, 3.038212, 5.399415", \
                        "0.4114833, 0.5180732, 0.7160792, 1.084037, 1.767745, 3.038225, 5.399423", \
                        "0.4278611, 0.5294193, 0.7208083, 1.084236, 1.767731, 3.038224, 5.399466", \
                        "0.4774914, 0.5756053, 0.7569998, 1.10374, 1.769218, 3.038236, 5.399465");
                }
                cell_fall ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.02203979, 0.02534517, 0.03131443, 0.04206895, 0.06142931, 0.09643685, 0.1602033", \
                        "0.03268349, 0.03594252, 0.04185944, 0.05256039, 0.07187999, 0.1069097, 0.1708274", \
                        "0.06266284, 0.06603115, 0.0716811, 0.08210859, 0.101211, 0.1361233, 0.2000722", \
                        "0.09969609, 0.1044967, 0.112203, 0.1239874, 0.142762, 0.1773842, 0.2412016", \
                        "0.132704, 0.1387025, 0.1483262, 0.1630262, 0.1844933, 0.2188084, 0.2824168", \
                        "0.2150096, 0.2238458, 0.2380191, 0.259582, 0.2908934, 0.3347742, 0.3989431", \
                        "0.2884562, 0.2997976, 0.3179401, 0.3454269, 0.385151, 0.4404535, 0.5157512", \
                        "0.6326541, 0.6560581, 0.6931969, 0.7487195, 0.8274218, 0.9341951, 1.075829", \
                        "1.02978, 1.068093, 1.128827, 1.218758, 1.344404, 1.511823, 1.728834", \
                        "1.376044, 1.428423, 1.511161, 1.633348, 1.802647, 2.025428, 2.310218");
                }
                fall_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.01726606, 0.02131585, 0.02868801, 0.04206266, 0.06640904, 0.11103, 0.19349", \
                        "0.01691529, 0.02096217, 0.02832206, 0.04169189, 0.06606624, 0.1107617, 0.1933173", \
                        "0.01996517, 0.02299477, 0.02909559, 0.04134498, 0.06552279, 0.1103896, 0.1931098", \
                        "0.02905592, 0.03214835, 0.03708756, 0.04663407, 0.06724865, 0.1099691, 0.1929039", \
                        "0.03698812, 0.0408296, 0.04694465, 0.05625486, 0.07369814, 0.1122288, 0.1926576", \
                        "0.056305, 0.06193827, 0.07075912, 0.0840238, 0.103135, 0.1329289, 0.2003963", \
                        "0.07364885, 0.08077828, 0.09188592, 0.1084466, 0.1319924, 0.1647209, 0.221314", \
                        "0.160079, 0.1742299, 0.1960844, 0.2270197, 0.2691129, 0.3253078, 0.4010007", \
                        "0.2722125, 0.2955455, 0.3301862, 0.3775644, 0.4400107, 0.5196145, 0.624116", \
                        "0.3792049, 0.4120885, 0.4590328, 0.5215823, 0.6019998, 0.7014246, 0.828328");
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
                        "0.6129494, 0.7001255, 0.8595507, 1.155988, 1.701965, 2.711638, 4.585932", \
                        "0.6032696, 0.6930208, 0.8544243, 1.151393, 1.700521, 2.711573, 4.588772", \
                        "0.6211837, 0.7086866, 0.870463, 1.167761, 1.715002, 2.721129, 4.606741", \
                        "0.6622182, 0.7490387, 0.9093387, 1.20568, 1.753082, 2.762452, 4.628516", \
                        "0.7072235, 0.7938277, 0.9537884, 1.249269, 1.795752, 2.806675, 4.677716", \
                        "0.8394159, 0.9257864, 1.085436, 1.380559, 1.926509, 2.937718, 4.812221", \
                        "0.97444, 1.060701, 1.22022, 1.515238, 2.061256, 3.072457, 4.945966", \
                        "1.736184, 1.822129, 1.98121, 2.275727, 2.821409, 3.833077, 5.709558", \
                        "2.795177, 2.885308, 3.044731, 3.339196, 3.884704, 4.896218, 6.773111", \
                        "3.813052, 3.919855, 4.101013, 4.401968, 4.948126, 5.960029, 7.837214");
                }
                rise_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.4114259, 0.5180287, 0.7161039, 1.08405, 1.767742, 3.038251, 5.399466", \
                        "0.4114099, 0.5180176, 0.7160866, 1.084036, 1.767742, 3.038236, 5.399415", \
                        "0.411434, 0.5180208, 0.7160878, 1.084059, 1.767747, 3.038238, 5.399463", \
                        "0.4114278, 0.5180325, 0.7160828, 1.08406, 1.767719, 3.038217, 5.399454", \
                        "0.4114334, 0.5180126, 0.7160792, 1.084054, 1.767754, 3.038212, 5.399383", \
                        "0.4114241, 0.5180477, 0.7161041, 1.084019, 1.767745, 3.03823, 5.399465", \
                        "0.411441, 0.5180417, 0.7161048, 1.084062, 1.767747, 3.038252, 5.399434", \
                        "0.4120452, 0.518229, 0.7161203, 1.084016, 1.767734, 3.03824, 5.399444", \
                        "0.4579959, 0.552899, 0.7350481, 1.086938, 1.767719, 3.038239, 5.399455", \
                        "0.5424836, 0.6353246, 0.8002301, 1.126984, 1.774338, 3.038252, 5.399409");
                }
                cell_fall ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.02365113, 0.02679146, 0.03246856, 0.04272772, 0.06136722, 0.09549751, 0.158371", \
                        "0.03406608, 0.03718771, 0.04285002, 0.05310887, 0.07177761, 0.1059919, 0.1690643", \
                        "0.06358891, 0.06676203, 0.07226549, 0.08239894, 0.1010067, 0.1352332, 0.1984155", \
                        "0.1001418, 0.1047738, 0.1122727, 0.1238406, 0.1423276, 0.1764382, 0.2395986", \
                        "0.1324542, 0.1383324, 0.1478155, 0.1623751, 0.1837508, 0.2177411, 0.2808033", \
                        "0.212378, 0.2213169, 0.2356384, 0.2574051, 0.2889476, 0.3330858, 0.3971762", \
                        "0.2832427, 0.2949341, 0.31357, 0.341669, 0.3820171, 0.437907, 0.5136888", \
                        "0.6127099, 0.6379734, 0.6777327, 0.7362793, 0.8179075, 0.9272312, 1.070738", \
                        "0.9894306, 1.032053, 1.098272, 1.194695, 1.32659, 1.499049, 1.719889", \
                        "1.315694, 1.374636, 1.465862, 1.597801, 1.776603, 2.007337, 2.297746");
                }
                fall_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.01659109, 0.02030163, 0.02718441, 0.03997301, 0.0637633, 0.1080383, 0.1905067", \
                        "0.01635604, 0.02011157, 0.02704548, 0.03988286, 0.06370842, 0.1080154, 0.1904969", \
                        "0.01846015, 0.02155428, 0.0276625, 0.03977532, 0.06356772, 0.1079781, 0.1904941", \
                        "0.02682047, 0.03007281, 0.03524788, 0.04491446, 0.06543792, 0.1078574, 0.1904636", \
                        "0.03434866, 0.03838289, 0.04482223, 0.05453205, 0.07202262, 0.1103525, 0.1904119", \
                        "0.05334182, 0.05924476, 0.06846089, 0.08222169, 0.1018453, 0.1317901, 0.1988623", \
                        "0.07102658, 0.07842881, 0.09002783, 0.1070138, 0.1310292, 0.164195, 0.2204827", \
                        "0.163431, 0.1782228, 0.2000822, 0.2308234, 0.2722222, 0.3277631, 0.4026673", \
                        "0.2871941, 0.3113436, 0.345271, 0.3912639, 0.4507509, 0.5274561, 0.6293049", \
                        "0.4082062, 0.4398146, 0.4859552, 0.5461002, 0.621161, 0.7146394, 0.8372859");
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
                        "0.4679106, 0.5560412, 0.7160188, 1.013432, 1.560499, 2.571873, 4.447629", \
                        "0.4551629, 0.5457619, 0.7084376, 1.006568, 1.557414, 2.570366, 4.448628", \
                        "0.4677435, 0.5559684, 0.7187877, 1.017611, 1.566702, 2.575137, 4.458078", \
                        "0.5035523, 0.590952, 0.7520929, 1.049632, 1.598811, 2.610275, 4.485494", \
                        "0.5447601, 0.6319103, 0.7926315, 1.089168, 1.637127, 2.649819, 4.521517", \
                        "0.6685258, 0.7554129, 0.9157344, 1.211682, 1.758552, 2.770525, 4.644803", \
                        "0.7957386, 0.8824846, 1.042623, 1.33836, 1.885071, 2.896771, 4.770787", \
                        "1.526066, 1.611219, 1.770277, 2.064945, 2.610885, 3.622783, 5.499034", \
                        "2.536712, 2.640548, 2.808066, 3.098025, 3.641762, 4.652289, 6.528606", \
                        "3.478132, 3.609811, 3.818786, 4.138128, 4.676912, 5.684998, 7.560063");
                }
                rise_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.4113928, 0.5180406, 0.7161051, 1.08402, 1.767726, 3.038253, 5.399442", \
                        "0.411383, 0.5180409, 0.7160905, 1.084062, 1.767747, 3.038243, 5.399381", \
                        "0.4113692, 0.5180257, 0.7160905, 1.084044, 1.767755, 3.038226, 5.399435", \
                        "0.4113497, 0.5180269, 0.7160806, 1.084062, 1.767754, 3.03826, 5.399449", \
                        "0.4112957, 0.5179953, 0.7160758, 1.084056, 1.767719, 3.03822, 5.399447", \
                        "0.4111326, 0.5179452, 0.7160657, 1.08406, 1.767754, 3.038247, 5.399408", \
                        "0.4105997, 0.5177811, 0.716088, 1.084051, 1.767745, 3.038255, 5.399461", \
                        "0.4251939, 0.5226627, 0.7132041, 1.08365, 1.767737, 3.038249, 5.399424", \
                        "0.5672349, 0.6370185, 0.7883178, 1.108275, 1.766012, 3.03826, 5.399448", \
                        "0.7411303, 0.8160642, 0.940838, 1.208544, 1.801561, 3.03797, 5.399425");
                }
                cell_fall ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.02168608, 0.02459496, 0.02993567, 0.03977228, 0.05796027, 0.09166427, 0.15419", \
                        "0.03197773, 0.03492399, 0.04030707, 0.05019274, 0.06844256, 0.1022466, 0.1649454", \
                        "0.06048866, 0.06399863, 0.06955614, 0.07946031, 0.09774191, 0.1316016, 0.1944298", \
                        "0.09457167, 0.09988086, 0.1081423, 0.1204628, 0.1390512, 0.1728666, 0.2356997", \
                        "0.1246491, 0.1315295, 0.1421529, 0.1578349, 0.1801995, 0.2141852, 0.2769496", \
                        "0.1989091, 0.2096599, 0.2261075, 0.2499629, 0.2833069, 0.3288729, 0.3933673", \
                        "0.2646026, 0.2788496, 0.3004865, 0.331592, 0.3745155, 0.4323907, 0.5096464", \
                        "0.5678808, 0.599568, 0.6467815, 0.7129915, 0.8011871, 0.9154851, 1.062499", \
                        "0.9098404, 0.9640126, 1.044178, 1.154268, 1.298113, 1.479579, 1.706747", \
                        "1.202128, 1.277816, 1.389321, 1.541321, 1.736944, 1.980396, 2.279845");
                }
                fall_transition ("cavmin_nor3_1") {
                    index_1 ("0.01, 0.0281727, 0.0793701, 0.151489, 0.223607, 0.426784, 0.629961, 1.77477, 3.38739, 5");
                    index_2 ("0.0005, 0.000929293, 0.00172717, 0.00321009, 0.00596623, 0.0110887, 0.0206094");
                    values ( \
                        "0.01403337, 0.01775744, 0.02468087, 0.03755034, 0.0614689, 0.1059291, 0.1885604", \
                        "0.01403338, 0.01775653, 0.02468072, 0.03754954, 0.06147187, 0.1059311, 0.1885606", \
                        "0.01795584, 0.02071365, 0.02641576, 0.03804483, 0.06146999, 0.1059308, 0.1885614", \
                        "0.02744856, 0.0306706, 0.03587902, 0.04482405, 0.06448976, 0.1060692, 0.1885618", \
                        "0.03604241, 0.03992815, 0.04619493, 0.05579371, 0.07224647, 0.1094398, 0.1885668", \
                        "0.05858448, 0.06388894, 0.0723911, 0.08540197, 0.1043336, 0.1330502, 0.1985002", \
                        "0.08009288, 0.08649604, 0.09672856, 0.1122937, 0.1349768, 0.1670626, 0.2214793", \
                        "0.1963401, 0.2071908, 0.2241029, 0.2490383, 0.2849799, 0.3362055, 0.4081598", \
                        "0.3545168, 0.3705143, 0.394785, 0.4291767, 0.4768109, 0.544417, 0.6398157", \
                        "0.508597, 0.5300049, 0.5606259, 0.603413, 0.6608497, 0.7404823, 0.8529511");
                }
            }
        }
    }
}
