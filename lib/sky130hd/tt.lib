/* written by pirb 0.1.0 from plan plans/ci.toml */
library (pirb_sky130hd_tt) {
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
    lu_table_template (pirb_delay_15x16) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    }
    power_lut_template (pirb_power_15x16) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
    }
    cell (sky130_fd_sc_hd__inv_8) {
        area : 11.2608;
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
        pin (A) {
            direction : input;
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            capacitance : 0.01915130125;
            rise_capacitance : 0.01915139667;
            fall_capacitance : 0.01915120582;
            max_transition : 1.5;
        }
        pin (Y) {
            direction : output;
            function : "(!A)";
            related_power_pin : VPWR;
            related_ground_pin : VGND;
            max_capacitance : 1.136349651;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (pirb_delay_15x16) {
                    index_1 ("0.01, 0.023050581, 0.03499635512, 0.05313292846, 0.08066863184, 0.1224744871, 0.1859458833, 0.2823108087, 0.4286160645, 0.5281276597, 0.6507428163, 0.8018254777, 0.9879849313, 1.21736494, 1.5");
                    index_2 ("0.0005, 0.001812982731, 0.00345227592, 0.006573812767, 0.01251783325, 0.01727368827, 0.02383641805, 0.03289250197, 0.04538923103, 0.06263379708, 0.0864300286, 0.1192670761, 0.1645797841, 0.3133922986, 0.5967606129, 1.136349651");
                    values ("0.01838121033, 0.01983822803, 0.0216222831, 0.02493509442, 0.03101748995, 0.03574486479, 0.04214029432, 0.0508133417, 0.06261718069, 0.07874622954, 0.1008555734, 0.1312386688, 0.1730560749, 0.3101258606, 0.570878065, 1.067262806", \
                            "0.02403712776, 0.02538687049, 0.02706286718, 0.03022350384, 0.03615523871, 0.04083714102, 0.04722575872, 0.05593962951, 0.06782954996, 0.08407308649, 0.1063101996, 0.1368167395, 0.178749873, 0.3159957619, 0.5768469183, 1.073292749", \
                            "0.02961409693, 0.03090587818, 0.03251807035, 0.03558470502, 0.04139361398, 0.04601169631, 0.05234453159, 0.06102052699, 0.07289789782, 0.08916162643, 0.1114432024, 0.142011529, 0.1840083419, 0.3213789158, 0.582317464, 1.078810226", \
                            "0.03637002959, 0.03820846906, 0.04033013451, 0.04397169265, 0.04968878562, 0.05422536439, 0.06047619366, 0.06907790795, 0.08090004399, 0.09713474584, 0.119422152, 0.1500274725, 0.192087327, 0.3295764205, 0.5906267698, 1.087194242", \
                            "0.044959957, 0.04727379424, 0.04993635154, 0.05448526582, 0.06188107327, 0.06701659794, 0.07319393257, 0.08169405596, 0.09342057007, 0.1095761192, 0.1318136724, 0.1624035578, 0.2044871295, 0.3421057143, 0.6032718141, 1.099934664", \
                            "0.05591806246, 0.05885873178, 0.06223735843, 0.06799397752, 0.0773030321, 0.08372525571, 0.09159707988, 0.1011654154, 0.1128297134, 0.1288686726, 0.1510055924, 0.1815173995, 0.2235569663, 0.3612136516, 0.6225130872, 1.11928623", \
                            "0.06987625301, 0.07361895541, 0.07792009959, 0.08524519609, 0.09706419744, 0.1051886422, 0.1151053455, 0.1270889947, 0.141466903, 0.1585771572, 0.1805666016, 0.210948897, 0.2528861, 0.3904565466, 0.6518192739, 1.148710503", \
                            "0.087831777, 0.09255213891, 0.09799267237, 0.1072846208, 0.1223093162, 0.1326356887, 0.1452207333, 0.1603819, 0.1784837767, 0.199967742, 0.2254008321, 0.2560998485, 0.2978702279, 0.4351712334, 0.6964886631, 1.193464017", \
                            "0.1114279229, 0.1172794669, 0.1240572925, 0.1357017382, 0.1546634582, 0.1677533494, 0.1837328304, 0.2029868267, 0.2259364683, 0.253074325, 0.2850115492, 0.3225311017, 0.3666841351, 0.5035735555, 0.7646464661, 1.261588999", \
                            "0.1260991962, 0.1325694822, 0.1400822399, 0.1530352479, 0.1742297921, 0.1889162134, 0.2068852565, 0.228567678, 0.2544261368, 0.2849892746, 0.3208955176, 0.3629604199, 0.4122393297, 0.5502964729, 0.8111618301, 1.308013168", \
                            "0.1432339285, 0.1503588856, 0.158651765, 0.1729968842, 0.1965898415, 0.2130113356, 0.2331642098, 0.2575416715, 0.2866600029, 0.3210918808, 0.3615146996, 0.4087717335, 0.4639571017, 0.6080316742, 0.8686042726, 1.365296644", \
                            "0.1633527762, 0.1711723157, 0.1802928839, 0.196116948, 0.2222696303, 0.2405590033, 0.2630848188, 0.2904246983, 0.3231654474, 0.3619386391, 0.407468039, 0.4606438849, 0.5225979233, 0.6793235, 0.9395444044, 1.435985095", \
                            "0.1870927573, 0.1956500515, 0.205648841, 0.2230436696, 0.2519210881, 0.2722081618, 0.2972896835, 0.3278522455, 0.3645806583, 0.4081875072, 0.4594606913, 0.5193418487, 0.5890160284, 0.7643536987, 1.027131029, 1.523223528", \
                            "0.2152286503, 0.2245713624, 0.2355046027, 0.254570646, 0.2863448338, 0.3087604726, 0.3365788834, 0.3706155473, 0.4116912683, 0.460630937, 0.5183138417, 0.5857525424, 0.664182713, 0.8608735834, 1.13527655, 1.630898717", \
                            "0.2487116765, 0.2588878922, 0.2708168211, 0.2916616901, 0.3265202273, 0.3512029844, 0.3819375719, 0.4196972289, 0.4654693492, 0.5202412336, 0.5850185897, 0.6609111303, 0.7492389398, 0.9703022352, 1.268765149, 1.763797013");
                }
                rise_transition (pirb_delay_15x16) {
                    index_1 ("0.01, 0.023050581, 0.03499635512, 0.05313292846, 0.08066863184, 0.1224744871, 0.1859458833, 0.2823108087, 0.4286160645, 0.5281276597, 0.6507428163, 0.8018254777, 0.9879849313, 1.21736494, 1.5");
                    index_2 ("0.0005, 0.001812982731, 0.00345227592, 0.006573812767, 0.01251783325, 0.01727368827, 0.02383641805, 0.03289250197, 0.04538923103, 0.06263379708, 0.0864300286, 0.1192670761, 0.1645797841, 0.3133922986, 0.5967606129, 1.136349651");
                    values ("0.01174436556, 0.01346804189, 0.01561974718, 0.01971688786, 0.02751741209, 0.03375574965, 0.0423666798, 0.05424551322, 0.07063214731, 0.09325218758, 0.1244510746, 0.1675071223, 0.2269187629, 0.4220334931, 0.7935487308, 1.500960865", \
                            "0.01177485972, 0.01347055503, 0.0156199655, 0.01971791754, 0.02751738221, 0.03375631087, 0.04236570439, 0.05424338202, 0.0706342908, 0.09324571166, 0.1244510684, 0.167507614, 0.2269273296, 0.4220430026, 0.7935461579, 1.500958695", \
                            "0.01372103469, 0.01502982087, 0.01676090776, 0.02026819235, 0.02751904594, 0.0337572873, 0.04236538086, 0.05424481109, 0.07063156345, 0.09324684397, 0.1244600528, 0.1675068085, 0.2269210283, 0.4220400539, 0.793541221, 1.500961887", \
                            "0.01790206818, 0.01885408724, 0.02020944992, 0.02311705013, 0.02937812728, 0.03481529005, 0.04271328165, 0.05424718811, 0.07063358047, 0.09325249226, 0.1244542355, 0.1675131902, 0.2269232709, 0.4220441599, 0.7935645516, 1.500962403", \
                            "0.02268420512, 0.02428167642, 0.02614913295, 0.02919119169, 0.03421755407, 0.03885428464, 0.04580586696, 0.0561145004, 0.07122269167, 0.09324542225, 0.1244503235, 0.1675047349, 0.226920546, 0.4220686976, 0.7935432231, 1.500965639", \
                            "0.02905786794, 0.03096595785, 0.03317376756, 0.03698859135, 0.04335217851, 0.04753615507, 0.05326147019, 0.06212009964, 0.0755495475, 0.09555385427, 0.1249240286, 0.1675075489, 0.2269225944, 0.4220432669, 0.7935524972, 1.500960468", \
                            "0.03760265575, 0.03998917717, 0.04272256301, 0.04737851637, 0.05497343573, 0.06030224826, 0.06697491988, 0.07497987923, 0.08626660841, 0.1037544189, 0.1302312575, 0.1695231244, 0.226977467, 0.4220609553, 0.7935422892, 1.500959375", \
                            "0.04860336916, 0.05167652715, 0.05517988182, 0.06109030512, 0.07055163051, 0.07705822064, 0.08506128168, 0.09489004549, 0.1070047848, 0.1219619706, 0.1447415243, 0.1797583544, 0.2323550862, 0.4220466898, 0.7935393339, 1.500960345", \
                            "0.06250874199, 0.06646713624, 0.07099465218, 0.07863957168, 0.09079546924, 0.09904499729, 0.1090472526, 0.121105201, 0.1356433681, 0.1532692916, 0.1746980718, 0.2044290991, 0.2507227155, 0.4255527799, 0.7935524747, 1.500964674", \
                            "0.07082202841, 0.07527570735, 0.08039366283, 0.08907155962, 0.1029060179, 0.1122803973, 0.1235958338, 0.1371413135, 0.1533158797, 0.1727013458, 0.1961541386, 0.2249546542, 0.2675896762, 0.4331217242, 0.7935509663, 1.500965882", \
                            "0.08028125063, 0.08525300738, 0.09099471921, 0.1007911986, 0.1165090533, 0.1271828528, 0.1400443799, 0.1553684752, 0.173527063, 0.1950679302, 0.2207974472, 0.251923917, 0.2916196198, 0.4466433055, 0.7942293417, 1.500964367", \
                            "0.09114130142, 0.09664053299, 0.1030295404, 0.1140096637, 0.1317826607, 0.1439170358, 0.1585615316, 0.1759798944, 0.1965123434, 0.2206565561, 0.2491705498, 0.2832260263, 0.3244625309, 0.4681702732, 0.8003011838, 1.500968779", \
                            "0.1037242314, 0.1097589784, 0.116808592, 0.1290133613, 0.1489735245, 0.1627119594, 0.1793590948, 0.1991913466, 0.2225188298, 0.2497848587, 0.2816881492, 0.3193166331, 0.3643005123, 0.500040294, 0.814572027, 1.500961807", \
                            "0.1184353379, 0.1250059653, 0.1327224349, 0.1461758514, 0.1684179104, 0.1838711625, 0.2027154983, 0.2252675473, 0.2518247041, 0.2827817943, 0.3187466712, 0.3607177608, 0.4102572632, 0.5452486271, 0.8399796958, 1.502130632", \
                            "0.1357787082, 0.1428811893, 0.1512626928, 0.1659827164, 0.1905666627, 0.2078179252, 0.229013069, 0.2545495821, 0.2847609953, 0.3199965738, 0.3607770332, 0.4079899405, 0.4630526018, 0.6067606245, 0.8801953885, 1.513186673");
                }
                cell_fall (pirb_delay_15x16) {
                    index_1 ("0.01, 0.023050581, 0.03499635512, 0.05313292846, 0.08066863184, 0.1224744871, 0.1859458833, 0.2823108087, 0.4286160645, 0.5281276597, 0.6507428163, 0.8018254777, 0.9879849313, 1.21736494, 1.5");
                    index_2 ("0.0005, 0.001812982731, 0.00345227592, 0.006573812767, 0.01251783325, 0.01727368827, 0.02383641805, 0.03289250197, 0.04538923103, 0.06263379708, 0.0864300286, 0.1192670761, 0.1645797841, 0.3133922986, 0.5967606129, 1.136349651");
                    values ("0.01094872143, 0.01158144818, 0.01235192772, 0.01377352259, 0.01636855973, 0.01838579306, 0.02112049307, 0.0248459219, 0.02993570021, 0.03691919598, 0.04652013095, 0.059736423, 0.07795419358, 0.1377263461, 0.2514812004, 0.4680747691", \
                            "0.01470599848, 0.01557949771, 0.01658672518, 0.01830857588, 0.02101881763, 0.02305544421, 0.02582094468, 0.02958397738, 0.03471428718, 0.04173497254, 0.05137122622, 0.06461590304, 0.08285600853, 0.1426496496, 0.2564278774, 0.4730336379", \
                            "0.01682385418, 0.01792166638, 0.0191891523, 0.02135870542, 0.02487922784, 0.02731049337, 0.03024659042, 0.03400923848, 0.03914917989, 0.04618476031, 0.05583375416, 0.06909526888, 0.08734717462, 0.1471683562, 0.2609627286, 0.4775686445", \
                            "0.01903409582, 0.02041336841, 0.02200666506, 0.0247369809, 0.02917382859, 0.03223932521, 0.03599258236, 0.04054181231, 0.04598121354, 0.05301047294, 0.0626640492, 0.07593354637, 0.09420034714, 0.1540424105, 0.2678412282, 0.4844586147", \
                            "0.02113785509, 0.02287474683, 0.02487997721, 0.02831558267, 0.03390209989, 0.03776464513, 0.04249233047, 0.04821853405, 0.05508745054, 0.06328454024, 0.07313466744, 0.08639179462, 0.1046505174, 0.1644975503, 0.2783055076, 0.4949295706", \
                            "0.02275082947, 0.02494416355, 0.02747468133, 0.03180652786, 0.0388464787, 0.04371248073, 0.04967086627, 0.05688177734, 0.06552486815, 0.07581284943, 0.08799965948, 0.1024135053, 0.1206239303, 0.1804158418, 0.2942203687, 0.5108395023", \
                            "0.02321153492, 0.02598526724, 0.02918417629, 0.03465769931, 0.04354480347, 0.0496831917, 0.05719565538, 0.0662833621, 0.07716881202, 0.09010717859, 0.1054014417, 0.1234243374, 0.1446285066, 0.2047231983, 0.3184339339, 0.5350204197", \
                            "0.02144030035, 0.02494669204, 0.0289900739, 0.03590725272, 0.04713743726, 0.05489088706, 0.06437563228, 0.07584213598, 0.08956614973, 0.1058618552, 0.1250992693, 0.1477052992, 0.1742246193, 0.2418817844, 0.355357689, 0.5718229029", \
                            "0.01572442716, 0.0201460813, 0.02524569892, 0.03397343508, 0.0481509606, 0.05794382003, 0.06992320708, 0.08440347684, 0.1017273684, 0.1222815341, 0.1465144495, 0.1749537383, 0.2082484238, 0.2926474498, 0.4117505275, 0.627890368", \
                            "0.01060155627, 0.01555890905, 0.02127801999, 0.03106961778, 0.04698428892, 0.05798252051, 0.07144140689, 0.0877126063, 0.1071788543, 0.1302727738, 0.1574856524, 0.1894106195, 0.2267375386, 0.3212007433, 0.4502967163, 0.666122176", \
                            "0.003393376022, 0.008942453386, 0.01534789766, 0.02632079695, 0.0441689199, 0.05651176871, 0.07162410736, 0.0899018512, 0.1117746142, 0.1377222643, 0.1682932233, 0.2041366542, 0.246020545, 0.351803516, 0.4958396242, 0.7133645296", \
                            "-0.006461187895, -0.0002604585477, 0.006901171007, 0.01918022426, 0.03917450445, 0.05301354558, 0.06996938657, 0.0904891305, 0.1150572486, 0.1442103281, 0.1785607988, 0.2188173641, 0.265838443, 0.3844093089, 0.5453507303, 0.7717465826", \
                            "-0.01965763701, -0.01274457056, -0.004751735819, 0.008966340601, 0.03133550489, 0.0468353641, 0.06584112596, 0.0888601994, 0.1164397652, 0.1491857123, 0.1877775654, 0.2330055547, 0.2858034871, 0.4188001577, 0.5988496571, 0.8439371058", \
                            "-0.03705545588, -0.02936756387, -0.02046695403, -0.005168705984, 0.01981885756, 0.03715704978, 0.05843769762, 0.08423642686, 0.1151755149, 0.1519350186, 0.1952818881, 0.2460938433, 0.305394603, 0.4546423597, 0.6562471239, 0.9295366983", \
                            "-0.05971982655, -0.05119067496, -0.04130180258, -0.02427908373, 0.003587726367, 0.02295495746, 0.04675116365, 0.07563447875, 0.1103083698, 0.1515483828, 0.2002134613, 0.2572879451, 0.3239093018, 0.4914821442, 0.7173861642, 1.022715093");
                }
                fall_transition (pirb_delay_15x16) {
                    index_1 ("0.01, 0.023050581, 0.03499635512, 0.05313292846, 0.08066863184, 0.1224744871, 0.1859458833, 0.2823108087, 0.4286160645, 0.5281276597, 0.6507428163, 0.8018254777, 0.9879849313, 1.21736494, 1.5");
                    index_2 ("0.0005, 0.001812982731, 0.00345227592, 0.006573812767, 0.01251783325, 0.01727368827, 0.02383641805, 0.03289250197, 0.04538923103, 0.06263379708, 0.0864300286, 0.1192670761, 0.1645797841, 0.3133922986, 0.5967606129, 1.136349651");
                    values ("0.004668677134, 0.005358004337, 0.006222961656, 0.007872729396, 0.01100350167, 0.01351495997, 0.01698228068, 0.02176287412, 0.02836579216, 0.03749205718, 0.05005081361, 0.06738383881, 0.09134468206, 0.1699088557, 0.3195562838, 0.6044301802", \
                            "0.00693476515, 0.00752124358, 0.008064399833, 0.009243814945, 0.01177988995, 0.01397702196, 0.01715824726, 0.02176497298, 0.02836633511, 0.03747606609, 0.05004819608, 0.06738795303, 0.09134019358, 0.1699408124, 0.3195335607, 0.6044527602", \
                            "0.008876163271, 0.009583484298, 0.0104095042, 0.01184535366, 0.01411254381, 0.01593923012, 0.01870131901, 0.02278804152, 0.02880698225, 0.03750596957, 0.05004494588, 0.06742667773, 0.09134474042, 0.1699567287, 0.3195315744, 0.6044393705", \
                            "0.01158681935, 0.01244906951, 0.01344610208, 0.01516965185, 0.01803286078, 0.0200655473, 0.02252408505, 0.02594275568, 0.03119666592, 0.03902569732, 0.05059899732, 0.06741758134, 0.09131956881, 0.1699120082, 0.3195720568, 0.6044302303", \
                            "0.01529034226, 0.01635814052, 0.01758705676, 0.01969349654, 0.02315119378, 0.02558320462, 0.02861762606, 0.03237878494, 0.03695166171, 0.0436168026, 0.05387379869, 0.06916318371, 0.09168763142, 0.1699165341, 0.3195287797, 0.6044351838", \
                            "0.02027665801, 0.02161990795, 0.02315886728, 0.02577716893, 0.03002923242, 0.03298876475, 0.036651309, 0.04115628251, 0.04667836421, 0.05343834856, 0.0620543704, 0.07538349874, 0.09562430876, 0.1699830738, 0.3195325799, 0.6044521915", \
                            "0.026961025, 0.02866316364, 0.03060675071, 0.03389854975, 0.03920062264, 0.04285715974, 0.04735029003, 0.05283430561, 0.05949776566, 0.06758030039, 0.07737973408, 0.08926439088, 0.1065848061, 0.1737985638, 0.3195689833, 0.6044308055", \
                            "0.03595622228, 0.03811171515, 0.04057092456, 0.04472800233, 0.05139224575, 0.05596319039, 0.06154781855, 0.06831758582, 0.07648350989, 0.08630748173, 0.09812238807, 0.1123377396, 0.1294614926, 0.1875592916, 0.3217522511, 0.6044345339", \
                            "0.04815350173, 0.05086978988, 0.05397187663, 0.05921848315, 0.06762045579, 0.07336705149, 0.08036701097, 0.08881105036, 0.09893706135, 0.1110332247, 0.1254630605, 0.1426754568, 0.1633017909, 0.2186568013, 0.3373101845, 0.6046808085", \
                            "0.05583271991, 0.05887534974, 0.06235411285, 0.06824244647, 0.07767557595, 0.08412583087, 0.09197475789, 0.1014331677, 0.1127450398, 0.1262213117, 0.1422379144, 0.1612928652, 0.1840006193, 0.2436942433, 0.3534287218, 0.6086537298", \
                            "0.06482734793, 0.06823175625, 0.07212820369, 0.07873013756, 0.08931888264, 0.09656139145, 0.1053688781, 0.1159711915, 0.1286331236, 0.1436805974, 0.1615161127, 0.1826484513, 0.2077356565, 0.2732593164, 0.3775842659, 0.6189750035", \
                            "0.075385855, 0.07918698261, 0.08354577648, 0.09094282172, 0.1028224576, 0.1109534725, 0.1208408742, 0.132736454, 0.1469262639, 0.1637528343, 0.183649623, 0.2071618282, 0.2349538521, 0.3071292558, 0.4120478552, 0.6377781132", \
                            "0.08780723482, 0.09204454453, 0.0969113386, 0.1051891357, 0.1185126063, 0.1276381548, 0.1387396023, 0.1520924931, 0.1680100066, 0.1868589764, 0.2090991141, 0.2353009418, 0.266195702, 0.3459549437, 0.4590085344, 0.6679081219", \
                            "0.1024660856, 0.1071724871, 0.1125971404, 0.1218450323, 0.1367716004, 0.1470127749, 0.1594786333, 0.1744721797, 0.1923363102, 0.2134764667, 0.2383741841, 0.2676493264, 0.3020514106, 0.3903874243, 0.5146661729, 0.7129644817", \
                            "0.1198336776, 0.1250359876, 0.1310588435, 0.1413667026, 0.1580688401, 0.1695565716, 0.1835457971, 0.2003846305, 0.220446842, 0.2441705369, 0.2720809459, 0.304827974, 0.3432291701, 0.4413586358, 0.578326948, 0.7774005259");
                }
            }
            internal_power () {
                related_pin : "A";
                related_pg_pin : VPWR;
                rise_power (pirb_power_15x16) {
                    index_1 ("0.01, 0.023050581, 0.03499635512, 0.05313292846, 0.08066863184, 0.1224744871, 0.1859458833, 0.2823108087, 0.4286160645, 0.5281276597, 0.6507428163, 0.8018254777, 0.9879849313, 1.21736494, 1.5");
                    index_2 ("0.0005, 0.001812982731, 0.00345227592, 0.006573812767, 0.01251783325, 0.01727368827, 0.02383641805, 0.03289250197, 0.04538923103, 0.06263379708, 0.0864300286, 0.1192670761, 0.1645797841, 0.3133922986, 0.5967606129, 1.136349651");
                    values ("0.04827056505, 0.04872880969, 0.04923827691, 0.05004850313, 0.05114970886, 0.05183066096, 0.05247587218, 0.05307791074, 0.05360977061, 0.05408868933, 0.0544957861, 0.05480036667, 0.05497791032, 0.05539685234, 0.05553657354, 0.05559844914", \
                            "0.04707304839, 0.04735356583, 0.0476796225, 0.04823817832, 0.04912294622, 0.0496988079, 0.05035904442, 0.05110419152, 0.05185670404, 0.05257258365, 0.05319942681, 0.05375405715, 0.05421102866, 0.0548619061, 0.05521595613, 0.055463648", \
                            "0.04671440982, 0.04692180707, 0.04716613829, 0.04759342561, 0.04829559032, 0.04877281865, 0.04934814048, 0.05001373411, 0.05079028041, 0.05156209218, 0.05231006845, 0.05299060991, 0.05358562311, 0.05447514887, 0.05503325002, 0.05534444004", \
                            "0.04651490441, 0.04665873819, 0.04683193726, 0.04714215724, 0.04766870891, 0.04804694868, 0.04851185545, 0.04907318231, 0.04974120262, 0.05046943691, 0.05129346339, 0.05207129863, 0.0527903242, 0.0539453351, 0.05470644797, 0.05515312654", \
                            "0.04651060213, 0.04659897066, 0.04670830176, 0.04691209977, 0.04727762606, 0.04754757827, 0.04789831852, 0.04832826472, 0.04886113797, 0.04950462623, 0.05022679145, 0.05103584949, 0.05182992668, 0.0532365665, 0.05425364074, 0.05489360726", \
                            "0.04674715708, 0.04678664345, 0.04683933378, 0.04694579176, 0.0471552339, 0.04732416474, 0.04755503156, 0.04785495857, 0.04824381141, 0.04873524607, 0.04932275343, 0.04999928045, 0.05082916067, 0.05238511468, 0.05364208385, 0.05453109303", \
                            "0.04730981685, 0.04730284249, 0.04730176397, 0.0473159687, 0.04737806471, 0.04744693714, 0.04755496301, 0.04772143446, 0.04795909727, 0.04827512618, 0.04870112193, 0.04923187624, 0.04987769308, 0.05142146566, 0.05289131073, 0.05401951743", \
                            "0.04838132313, 0.04832267337, 0.04826308565, 0.0481790566, 0.04808584902, 0.04804910632, 0.04803173171, 0.04804914899, 0.04811456159, 0.04825256005, 0.04847963582, 0.04880353793, 0.04924818662, 0.05050336569, 0.05200019315, 0.05334605149", \
                            "0.05028912616, 0.05016119658, 0.05002574145, 0.04981946948, 0.04954008247, 0.04938119791, 0.04921849582, 0.04906591256, 0.04894126418, 0.04885908118, 0.04884664856, 0.04892679703, 0.04911647028, 0.04989825449, 0.05116738331, 0.05259039465", \
                            "0.05171285649, 0.05153921404, 0.05135432788, 0.05107011141, 0.05067692546, 0.05044462581, 0.05019814875, 0.04994769272, 0.04970839832, 0.04950095738, 0.04935174132, 0.0492823652, 0.04931585403, 0.04978798961, 0.05083398357, 0.05220286441", \
                            "0.05356678734, 0.0533378938, 0.05309321327, 0.05271481917, 0.05218620048, 0.05186956557, 0.05152525276, 0.05116389598, 0.05079787016, 0.0504515166, 0.05014314427, 0.04990700296, 0.04976711584, 0.04988874999, 0.050633998, 0.05186520936", \
                            "0.05596752626, 0.05567184919, 0.0553544586, 0.05486207101, 0.05417003108, 0.05375249831, 0.05329448513, 0.05280476194, 0.05229527783, 0.05178738167, 0.05130339491, 0.05087387813, 0.05052898881, 0.05023459495, 0.05059953361, 0.05159584467", \
                            "0.05905932358, 0.05868475335, 0.05828024792, 0.0576490377, 0.05675839058, 0.05621907493, 0.05562482492, 0.05498456485, 0.05430955878, 0.05361657082, 0.05293002002, 0.05227766908, 0.0517020835, 0.05091092668, 0.05080682967, 0.05145802374", \
                            "0.06302093484, 0.06255436015, 0.06204721005, 0.06125020645, 0.06011735126, 0.0594295097, 0.05867063589, 0.05784996075, 0.05697881777, 0.0560711772, 0.05515003374, 0.05424327947, 0.05338886575, 0.05201633468, 0.05133806109, 0.05152128624", \
                            "0.06807247347, 0.06750139751, 0.06687557491, 0.06588273291, 0.06445819718, 0.06358901234, 0.06262832004, 0.06158884744, 0.06048246068, 0.05932254813, 0.05812693227, 0.05692448116, 0.05574826975, 0.05368640435, 0.05231179357, 0.05188347887");
                }
                fall_power (pirb_power_15x16) {
                    index_1 ("0.01, 0.023050581, 0.03499635512, 0.05313292846, 0.08066863184, 0.1224744871, 0.1859458833, 0.2823108087, 0.4286160645, 0.5281276597, 0.6507428163, 0.8018254777, 0.9879849313, 1.21736494, 1.5");
                    index_2 ("0.0005, 0.001812982731, 0.00345227592, 0.006573812767, 0.01251783325, 0.01727368827, 0.02383641805, 0.03289250197, 0.04538923103, 0.06263379708, 0.0864300286, 0.1192670761, 0.1645797841, 0.3133922986, 0.5967606129, 1.136349651");
                    values ("-0.0108191387, -0.01040858443, -0.009975254568, -0.00933775001, -0.008540375952, -0.008153623593, -0.007835332208, -0.007534416358, -0.007274412123, -0.007077149374, -0.006950166833, -0.006791612072, -0.006731044549, -0.006603158149, -0.006546966843, -0.006593306714", \
                            "-0.01287770275, -0.01248860942, -0.0120460532, -0.01133148261, -0.01032287121, -0.009747744898, -0.009170396116, -0.00864501731, -0.008177263669, -0.007779974209, -0.007460949145, -0.007217355783, -0.007039925891, -0.006767488244, -0.006652369646, -0.006582528966", \
                            "-0.01380149189, -0.01346270661, -0.01306878887, -0.01240133198, -0.01138846034, -0.01076656128, -0.0101056555, -0.00945550209, -0.008872475491, -0.00835339671, -0.007919840205, -0.007564604755, -0.007292467541, -0.006940035759, -0.006740538692, -0.006625252348", \
                            "-0.01451957752, -0.01425308953, -0.01393431734, -0.01337110059, -0.01245155834, -0.01184769023, -0.01116706091, -0.01044537257, -0.009738430157, -0.009075131567, -0.008525968174, -0.008051361691, -0.007671078889, -0.007147230746, -0.006852815361, -0.006691105105", \
                            "-0.01496666828, -0.01477744265, -0.01454553259, -0.01411923182, -0.01337571597, -0.01284755674, -0.012218805, -0.01149932355, -0.01073788692, -0.009988379731, -0.009284640178, -0.008686885619, -0.008179685592, -0.007444511849, -0.007016233381, -0.006782141332", \
                            "-0.0150942557, -0.01497898658, -0.01483255007, -0.01455068413, -0.01402225495, -0.0136213172, -0.01310884674, -0.01248018128, -0.01175754811, -0.01098187309, -0.01019980448, -0.009459396964, -0.008834498556, -0.007863178531, -0.007258998033, -0.006910463721", \
                            "-0.01481468335, -0.01477322857, -0.01471149908, -0.01457360493, -0.01427363587, -0.01402025881, -0.01366934477, -0.0132042974, -0.01261826202, -0.01191930935, -0.01115325534, -0.01036897635, -0.009623327226, -0.008399937051, -0.007582610393, -0.007103250412", \
                            "-0.01394462831, -0.01398408438, -0.0140140958, -0.01403087936, -0.01397342878, -0.01388102396, -0.01371715595, -0.01345949379, -0.01308249229, -0.01257477587, -0.0119456881, -0.01121972641, -0.01046170911, -0.009056314759, -0.008013294777, -0.007349414093", \
                            "-0.01214901847, -0.01228596912, -0.01242700617, -0.01262733592, -0.01285352852, -0.01294681555, -0.01299923769, -0.01298609162, -0.01287864263, -0.01264714682, -0.01227444092, -0.01175847376, -0.01112628459, -0.009729911756, -0.008517654404, -0.007668657153", \
                            "-0.0107425011, -0.01093735135, -0.01114386333, -0.01145359145, -0.01184832264, -0.0120509235, -0.0122305508, -0.01236057022, -0.01240979132, -0.0123471206, -0.01214599863, -0.01178815538, -0.01128324786, -0.01000833167, -0.008765670093, -0.007838631564", \
                            "-0.008876120462, -0.009136009741, -0.009416438086, -0.00985000618, -0.0104369868, -0.01076468482, -0.01108903147, -0.01138204393, -0.01161016781, -0.01174068662, -0.01173772142, -0.01157712044, -0.0112475437, -0.01019458602, -0.008991543437, -0.008011082921", \
                            "-0.006433001936, -0.006764958883, -0.007128412321, -0.007701852766, -0.008507884434, -0.008979907305, -0.009471688409, -0.009953747097, -0.01038928379, -0.01074199645, -0.01097167961, -0.01104540965, -0.01093788414, -0.0102200844, -0.009146182922, -0.008157859681", \
                            "-0.003269308433, -0.00368079022, -0.004136059535, -0.004866239618, -0.005921759007, -0.006559746856, -0.007245470094, -0.007947683128, -0.008627138881, -0.009240341582, -0.009743555886, -0.01009500296, -0.01026350064, -0.01000462515, -0.009177772051, -0.008251569405", \
                            "0.0007903866797, 0.0002925474457, -0.0002635103245, -0.001167650264, -0.002503790078, -0.003331130244, -0.004241152494, -0.005200720087, -0.00616685469, -0.007088903176, -0.007916981647, -0.008601206743, -0.009100436382, -0.009443034386, -0.009009580596, -0.008246424267", \
                            "0.005960499953, 0.005370057017, 0.004704988976, 0.003610667146, 0.001962176515, 0.0009203947016, -0.0002467630674, -0.001505190623, -0.0028080597, -0.004097894509, -0.005314309649, -0.006399654711, -0.007300007167, -0.008401732628, -0.008538305117, -0.008076866438");
                }
            }
        }
    }
}
