/* Written by stave.merge from STAVE's own ngspice runs. Run make to write it again. */
library (stave_sg13g2_tt_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.0186, 2.5074");
    index_2 ("0, 0.0105, 0.0115, 0.0125, 0.0135, 0.0145, 0.0155, 0.017, 0.0185, 0.02, 0.0215, 0.023, 0.0245, 0.026, 0.0275, 0.029, 0.0305, 0.032, 0.0335, 0.035, 0.0365, 0.038, 0.0395, 0.041, 0.0425, 0.044, 0.0455, 0.0475, 0.0495, 0.0515, 0.0535, 0.0555, 0.0575, 0.0595, 0.0615, 0.0635, 0.0655, 0.0675, 0.0695, 0.0715, 0.074, 0.0765, 0.079, 0.0815, 0.084, 0.0865, 0.089, 0.0915, 0.094, 0.0965, 0.099, 0.1015, 0.104, 0.107, 0.11, 0.113, 0.116, 0.119, 0.122, 0.125, 0.128, 0.131, 0.1345, 0.138, 0.1415, 0.145, 0.1485, 0.152, 0.1555, 0.159, 0.1625, 0.1665, 0.1705, 0.1745, 0.1785, 0.1825, 0.1865, 0.191, 0.1955, 0.2, 0.2045, 0.209, 0.214, 0.219, 0.224, 0.2295, 0.235, 0.2405, 0.2465, 0.2525, 0.259, 0.2655, 0.2725, 0.28, 0.2885, 0.298, 0.3095, 0.3255, 0.355, 0.3695, 0.382, 0.3935, 0.404, 0.414, 0.424, 0.4335, 0.4425, 0.4515, 0.46, 0.4685, 0.4765, 0.4845, 0.492, 0.4995, 0.5, 0.5075, 0.5145, 0.5215, 0.5285, 0.5355, 0.542, 0.5485, 0.555, 0.5615, 0.568, 0.5745, 0.581, 0.5875, 0.594, 0.6005, 0.607, 0.6135, 0.62, 0.6265, 0.633, 0.639, 0.645, 0.651, 0.6565, 0.662, 0.667, 0.6715, 0.676, 0.6805, 0.6845, 0.6885, 0.6925, 0.696, 0.6995, 0.703, 0.7065, 0.71, 0.713, 0.716, 0.719, 0.722, 0.725, 0.728, 0.731, 0.7335, 0.736, 0.7385, 0.741, 0.7435, 0.746, 0.7485, 0.751, 0.7535, 0.756, 0.7585, 0.761, 0.7635, 0.766, 0.7685, 0.771, 0.773, 0.775, 0.777, 0.779, 0.781, 0.783, 0.785, 0.787, 0.789, 0.791, 0.793, 0.795, 0.797, 0.799, 0.8, 0.802, 0.804, 0.806, 0.8075, 0.809, 0.8105, 0.812, 0.8135, 0.815, 0.8165, 0.818, 0.8195, 0.821, 0.8225, 0.824, 0.8255, 0.827, 0.8285, 0.83, 0.8315, 0.833, 0.8345, 0.836, 0.8375, 0.839, 0.8405, 0.842, 0.8435, 0.845, 0.8465, 0.848, 0.8495, 0.851, 0.8525, 0.854, 0.8555, 0.857, 0.8585, 0.86, 0.8615, 0.863, 0.8645, 0.866, 0.8675, 0.869, 0.8705, 0.872, 0.8735, 0.875, 0.8765, 0.878, 0.88, 0.882, 0.885, 0.896, 0.8995, 0.9025, 0.905, 0.907, 0.9085, 0.91, 0.9115, 0.913, 0.9145, 0.916, 0.917, 0.918, 0.919, 0.92, 0.921, 0.922, 0.923, 0.924, 0.925, 0.926, 0.927, 0.928, 0.929, 0.93, 0.931, 0.932, 0.933, 0.9345, 0.936, 0.9375, 0.939, 0.9405, 0.942, 0.9435, 0.945, 0.946, 0.947, 0.9475, 0.948, 0.9485, 0.949, 0.9495, 0.95, 0.9505, 0.951, 0.9515, 0.952, 0.953, 0.954, 0.9555, 0.957, 0.9585, 0.9615, 0.964, 0.9655, 0.967, 0.9685, 0.9695, 0.9705, 0.9715, 0.9725, 0.9735, 0.974, 0.9745, 0.975, 0.9755, 0.976, 0.9765, 0.977, 0.9775, 0.978, 0.9785, 0.979, 0.9795, 0.98, 0.9805, 0.981, 0.9815, 0.982, 0.9825, 0.983, 0.9835, 0.984, 0.9845, 0.985, 0.9855, 0.986, 0.9865, 0.987, 0.9875, 0.988, 0.9885, 0.989, 0.9895, 1");
  }
  normalized_driver_waveform (driver_waveform_template) {
    index_1 ("0.0186, 2.5074");
    index_2 ("0, 0.0105, 0.0115, 0.0125, 0.0135, 0.0145, 0.0155, 0.017, 0.0185, 0.02, 0.0215, 0.023, 0.0245, 0.026, 0.0275, 0.029, 0.0305, 0.032, 0.0335, 0.035, 0.0365, 0.038, 0.0395, 0.041, 0.0425, 0.044, 0.0455, 0.0475, 0.0495, 0.0515, 0.0535, 0.0555, 0.0575, 0.0595, 0.0615, 0.0635, 0.0655, 0.0675, 0.0695, 0.0715, 0.074, 0.0765, 0.079, 0.0815, 0.084, 0.0865, 0.089, 0.0915, 0.094, 0.0965, 0.099, 0.1015, 0.104, 0.107, 0.11, 0.113, 0.116, 0.119, 0.122, 0.125, 0.128, 0.131, 0.1345, 0.138, 0.1415, 0.145, 0.1485, 0.152, 0.1555, 0.159, 0.1625, 0.1665, 0.1705, 0.1745, 0.1785, 0.1825, 0.1865, 0.191, 0.1955, 0.2, 0.2045, 0.209, 0.214, 0.219, 0.224, 0.2295, 0.235, 0.2405, 0.2465, 0.2525, 0.259, 0.2655, 0.2725, 0.28, 0.2885, 0.298, 0.3095, 0.3255, 0.355, 0.3695, 0.382, 0.3935, 0.404, 0.414, 0.424, 0.4335, 0.4425, 0.4515, 0.46, 0.4685, 0.4765, 0.4845, 0.492, 0.4995, 0.5, 0.5075, 0.5145, 0.5215, 0.5285, 0.5355, 0.542, 0.5485, 0.555, 0.5615, 0.568, 0.5745, 0.581, 0.5875, 0.594, 0.6005, 0.607, 0.6135, 0.62, 0.6265, 0.633, 0.639, 0.645, 0.651, 0.6565, 0.662, 0.667, 0.6715, 0.676, 0.6805, 0.6845, 0.6885, 0.6925, 0.696, 0.6995, 0.703, 0.7065, 0.71, 0.713, 0.716, 0.719, 0.722, 0.725, 0.728, 0.731, 0.7335, 0.736, 0.7385, 0.741, 0.7435, 0.746, 0.7485, 0.751, 0.7535, 0.756, 0.7585, 0.761, 0.7635, 0.766, 0.7685, 0.771, 0.773, 0.775, 0.777, 0.779, 0.781, 0.783, 0.785, 0.787, 0.789, 0.791, 0.793, 0.795, 0.797, 0.799, 0.8, 0.802, 0.804, 0.806, 0.8075, 0.809, 0.8105, 0.812, 0.8135, 0.815, 0.8165, 0.818, 0.8195, 0.821, 0.8225, 0.824, 0.8255, 0.827, 0.8285, 0.83, 0.8315, 0.833, 0.8345, 0.836, 0.8375, 0.839, 0.8405, 0.842, 0.8435, 0.845, 0.8465, 0.848, 0.8495, 0.851, 0.8525, 0.854, 0.8555, 0.857, 0.8585, 0.86, 0.8615, 0.863, 0.8645, 0.866, 0.8675, 0.869, 0.8705, 0.872, 0.8735, 0.875, 0.8765, 0.878, 0.88, 0.882, 0.885, 0.896, 0.8995, 0.9025, 0.905, 0.907, 0.9085, 0.91, 0.9115, 0.913, 0.9145, 0.916, 0.917, 0.918, 0.919, 0.92, 0.921, 0.922, 0.923, 0.924, 0.925, 0.926, 0.927, 0.928, 0.929, 0.93, 0.931, 0.932, 0.933, 0.9345, 0.936, 0.9375, 0.939, 0.9405, 0.942, 0.9435, 0.945, 0.946, 0.947, 0.9475, 0.948, 0.9485, 0.949, 0.9495, 0.95, 0.9505, 0.951, 0.9515, 0.952, 0.953, 0.954, 0.9555, 0.957, 0.9585, 0.9615, 0.964, 0.9655, 0.967, 0.9685, 0.9695, 0.9705, 0.9715, 0.9725, 0.9735, 0.974, 0.9745, 0.975, 0.9755, 0.976, 0.9765, 0.977, 0.9775, 0.978, 0.9785, 0.979, 0.9795, 0.98, 0.9805, 0.981, 0.9815, 0.982, 0.9825, 0.983, 0.9835, 0.984, 0.9845, 0.985, 0.9855, 0.986, 0.9865, 0.987, 0.9875, 0.988, 0.9885, 0.989, 0.9895, 1");
    values ( \
      "0, 0.000787376, 0.000861364, 0.000934067, 0.00100556, 0.00107588, 0.0011451, 0.00124695, 0.00134658, 0.00144412, 0.0015397, 0.00163342, 0.0017254, 0.00181572, 0.00190449, 0.00199177, 0.00207764, 0.00216218, 0.00224544, 0.00232747, 0.00240835, 0.00248811, 0.00256681, 0.00264448, 0.00272118, 0.00279693, 0.00287179, 0.00297024, 0.00306723, 0.00316282, 0.00325708, 0.00335006, 0.00344183, 0.00353244, 0.00362194, 0.00371036, 0.00379777, 0.00388419, 0.00396967, 0.00405423, 0.00415872, 0.0042619, 0.00436384, 0.00446459, 0.00456419, 0.00466271, 0.00476018, 0.00485664, 0.00495214, 0.00504671, 0.00514038, 0.0052332, 0.00532519, 0.00543453, 0.00554277, 0.00564995, 0.00575613, 0.00586133, 0.00596561, 0.00606899, 0.0061715, 0.0062732, 0.00639083, 0.00650743, 0.00662303, 0.00673768, 0.00685141, 0.00696427, 0.00707628, 0.00718749, 0.00729792, 0.00742322, 0.00754758, 0.00767104, 0.00779366, 0.00791545, 0.00803647, 0.00817171, 0.00830606, 0.00843954, 0.0085722, 0.00870409, 0.00884976, 0.00899456, 0.00913855, 0.00929604, 0.00945267, 0.00960848, 0.00977759, 0.00994588, 0.0101273, 0.010308, 0.0105018, 0.0107086, 0.0109421, 0.0112023, 0.0115163, 0.0119523, 0.0127554, 0.0131508, 0.0134925, 0.0138077, 0.0140963, 0.0143719, 0.0146483, 0.0149118, 0.0151621, 0.0154133, 0.0156514, 0.0158902, 0.0161159, 0.0163423, 0.0165554, 0.0167693, 0.0167836, 0.0169984, 0.0171996, 0.0174017, 0.0176047, 0.0178085, 0.0179986, 0.0181895, 0.0183812, 0.0185738, 0.0187673, 0.0189617, 0.0191569, 0.0193531, 0.0195502, 0.0197482, 0.0199472, 0.020147, 0.0203478, 0.0205496, 0.0207523, 0.0209402, 0.0211291, 0.0213189, 0.0214938, 0.0216696, 0.0218304, 0.0219759, 0.0221223, 0.0222696, 0.0224015, 0.0225342, 0.022668, 0.0227859, 0.0229047, 0.0230244, 0.0231452, 0.023267, 0.0233723, 0.0234785, 0.0235857, 0.0236938, 0.0238029, 0.023913, 0.0240243, 0.0241179, 0.0242124, 0.0243076, 0.0244038, 0.024501, 0.024599, 0.0246981, 0.0247982, 0.0248994, 0.0250017, 0.0251051, 0.0252097, 0.0253156, 0.0254227, 0.0255312, 0.0256411, 0.0257301, 0.02582, 0.0259109, 0.0260028, 0.0260958, 0.0261899, 0.0262851, 0.0263815, 0.026479, 0.0265779, 0.026678, 0.0267795, 0.0268824, 0.0269868, 0.0270395, 0.0271462, 0.0272544, 0.0273644, 0.0274479, 0.0275325, 0.0276182, 0.0277048, 0.0277926, 0.0278816, 0.0279717, 0.028063, 0.0281556, 0.0282494, 0.0283446, 0.0284412, 0.0285391, 0.0286385, 0.0287394, 0.0288418, 0.0289457, 0.0290513, 0.0291585, 0.0292673, 0.0293779, 0.0294903, 0.0296045, 0.0297205, 0.0298385, 0.0299585, 0.0300805, 0.0302047, 0.0303311, 0.0304599, 0.0305911, 0.0307249, 0.0308613, 0.0310005, 0.0311425, 0.0312876, 0.0314359, 0.0315873, 0.0317421, 0.0319003, 0.032062, 0.0322271, 0.0323957, 0.0325677, 0.032743, 0.0329214, 0.0331028, 0.0332868, 0.0335357, 0.0337879, 0.0341703, 0.0355819, 0.0360338, 0.0364239, 0.0367523, 0.0370186, 0.037221, 0.0374265, 0.0376354, 0.0378483, 0.0380656, 0.0382879, 0.0384391, 0.0385928, 0.0387491, 0.0389082, 0.0390702, 0.0392352, 0.0394032, 0.0395745, 0.0397491, 0.0399271, 0.0401086, 0.0402937, 0.0404824, 0.0406747, 0.0408706, 0.0410701, 0.041273, 0.0415835, 0.041901, 0.0422245, 0.0425535, 0.0428874, 0.0432261, 0.04357, 0.0439202, 0.0441586, 0.0444023, 0.0445268, 0.0446536, 0.0447833, 0.0449167, 0.045055, 0.0452, 0.0453548, 0.0455261, 0.0457315, 0.0504635, 0.0507376, 0.0510064, 0.0514015, 0.0517889, 0.0521702, 0.0529227, 0.0535499, 0.0539306, 0.0543172, 0.0547118, 0.0549804, 0.0552543, 0.0555343, 0.0558213, 0.0561161, 0.0562669, 0.05642, 0.0565757, 0.0567341, 0.0568954, 0.0570598, 0.0572276, 0.0573989, 0.0575741, 0.0577535, 0.0579374, 0.0581262, 0.0583203, 0.0585202, 0.0587265, 0.05894, 0.0591615, 0.0593921, 0.0596332, 0.0598869, 0.0601561, 0.0604459, 0.0607671, 0.061155, 0.0713764, 0.0716843, 0.0720009, 0.0723269, 0.0726634, 0.0730111, 0.0733712, 0.0737451, 0.0819127", \
      "0, 0.106143, 0.116117, 0.125918, 0.135555, 0.145036, 0.154366, 0.168097, 0.181528, 0.194677, 0.207561, 0.220195, 0.232595, 0.244771, 0.256737, 0.268503, 0.28008, 0.291476, 0.302699, 0.313758, 0.324661, 0.335413, 0.346022, 0.356493, 0.366832, 0.377045, 0.387136, 0.400408, 0.413483, 0.426369, 0.439075, 0.45161, 0.463982, 0.476196, 0.488261, 0.500181, 0.511964, 0.523614, 0.535136, 0.546537, 0.560622, 0.574532, 0.588274, 0.601855, 0.615283, 0.628563, 0.641703, 0.654706, 0.66758, 0.680329, 0.692957, 0.705469, 0.71787, 0.73261, 0.747201, 0.76165, 0.775963, 0.790145, 0.804202, 0.818138, 0.831959, 0.845667, 0.861525, 0.877243, 0.892827, 0.908282, 0.923614, 0.938829, 0.953929, 0.96892, 0.983807, 1.0007, 1.01746, 1.03411, 1.05064, 1.06705, 1.08337, 1.1016, 1.11971, 1.1377, 1.15559, 1.17337, 1.193, 1.21252, 1.23193, 1.25317, 1.27428, 1.29528, 1.31808, 1.34077, 1.36523, 1.38959, 1.41571, 1.44359, 1.47507, 1.51014, 1.55248, 1.61124, 1.7195, 1.77281, 1.81888, 1.86137, 1.90027, 1.93742, 1.97469, 2.0102, 2.04395, 2.07782, 2.1099, 2.14211, 2.17252, 2.20305, 2.23177, 2.26061, 2.26253, 2.29149, 2.31862, 2.34587, 2.37322, 2.4007, 2.42633, 2.45206, 2.47791, 2.50387, 2.52995, 2.55615, 2.58248, 2.60892, 2.63549, 2.66219, 2.68901, 2.71595, 2.74302, 2.77022, 2.79754, 2.82288, 2.84834, 2.87392, 2.8975, 2.92121, 2.94288, 2.9625, 2.98223, 3.00209, 3.01986, 3.03776, 3.05579, 3.07168, 3.0877, 3.10384, 3.12012, 3.13654, 3.15074, 3.16506, 3.1795, 3.19407, 3.20878, 3.22363, 3.23863, 3.25125, 3.26398, 3.27683, 3.2898, 3.30289, 3.31611, 3.32946, 3.34296, 3.3566, 3.37038, 3.38433, 3.39843, 3.4127, 3.42715, 3.44178, 3.45659, 3.46858, 3.4807, 3.49296, 3.50535, 3.51788, 3.53056, 3.5434, 3.55639, 3.56955, 3.58287, 3.59637, 3.61005, 3.62393, 3.63799, 3.6451, 3.65948, 3.67407, 3.68889, 3.70016, 3.71156, 3.72311, 3.73479, 3.74663, 3.75862, 3.77076, 3.78308, 3.79555, 3.80821, 3.82104, 3.83405, 3.84726, 3.86065, 3.87425, 3.88805, 3.90207, 3.9163, 3.93075, 3.94542, 3.96033, 3.97548, 3.99087, 4.00652, 4.02242, 4.0386, 4.05505, 4.07179, 4.08883, 4.10619, 4.12388, 4.14191, 4.1603, 4.17906, 4.19822, 4.21778, 4.23776, 4.25818, 4.27904, 4.30037, 4.32216, 4.34442, 4.36715, 4.39034, 4.41397, 4.43802, 4.46247, 4.48728, 4.52083, 4.55483, 4.60637, 4.79667, 4.85758, 4.91018, 4.95445, 4.99034, 5.01763, 5.04533, 5.07349, 5.10219, 5.13149, 5.16146, 5.18183, 5.20255, 5.22363, 5.24508, 5.26691, 5.28915, 5.31181, 5.3349, 5.35844, 5.38244, 5.4069, 5.43185, 5.45729, 5.48321, 5.50962, 5.53651, 5.56387, 5.60573, 5.64852, 5.69214, 5.73649, 5.7815, 5.82716, 5.87351, 5.92073, 5.95286, 5.98571, 6.0025, 6.0196, 6.03708, 6.05506, 6.0737, 6.09325, 6.11413, 6.13721, 6.1649, 6.80281, 6.83975, 6.87599, 6.92926, 6.98147, 7.03287, 7.13432, 7.21887, 7.27019, 7.3223, 7.3755, 7.41171, 7.44864, 7.48639, 7.52507, 7.56482, 7.58514, 7.60578, 7.62677, 7.64812, 7.66986, 7.69203, 7.71465, 7.73775, 7.76137, 7.78555, 7.81034, 7.83578, 7.86195, 7.8889, 7.91671, 7.94549, 7.97535, 8.00644, 8.03894, 8.07314, 8.10943, 8.1485, 8.1918, 8.24409, 9.622, 9.6635, 9.70618, 9.75014, 9.79549, 9.84237, 9.89092, 9.94131, 11.0424" \
    );
  }
  lu_table_template (delay_template_10x10) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00284895;
      rise_capacitance : 0.00288286;
      fall_capacitance : 0.00281504;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_10x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214734, 0.0315493, 0.0406377, 0.0570959, 0.0883941, 0.131475, 0.202572, 0.321516, 0.519701, 0.849972", \
            "0.0319038, 0.0457144, 0.0572618, 0.0774646, 0.113291, 0.158935, 0.231254, 0.350344, 0.548605, 0.878908", \
            "0.0389401, 0.0560357, 0.0695847, 0.0928046, 0.132556, 0.182119, 0.257888, 0.379085, 0.577483, 0.907853", \
            "0.0485352, 0.0713158, 0.0886878, 0.116955, 0.163596, 0.21968, 0.302486, 0.431349, 0.634584, 0.965223", \
            "0.060736, 0.0920153, 0.115816, 0.15341, 0.211702, 0.278611, 0.375099, 0.517229, 0.737077, 1.0793", \
            "0.0751504, 0.117935, 0.150962, 0.203314, 0.282434, 0.368294, 0.485471, 0.654409, 0.900539, 1.27558", \
            "0.0840869, 0.135264, 0.175046, 0.238586, 0.334934, 0.438033, 0.574477, 0.764071, 1.03751, 1.43679", \
            "0.0902963, 0.148305, 0.193601, 0.266272, 0.377137, 0.495624, 0.650302, 0.859882, 1.15527, 1.5842", \
            "0.0981791, 0.167183, 0.221405, 0.308891, 0.443457, 0.588155, 0.775729, 1.02357, 1.35973, 1.83765", \
            "0.102531, 0.180362, 0.241835, 0.341379, 0.495253, 0.661715, 0.87794, 1.16113, 1.53687, 2.05646" \
          );
        }
        rise_transition (delay_template_10x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141002, 0.0251621, 0.035889, 0.0573269, 0.100854, 0.162618, 0.265678, 0.438317, 0.72605, 1.2056", \
            "0.0214162, 0.033562, 0.0450394, 0.0672412, 0.110079, 0.169433, 0.268932, 0.439226, 0.72605, 1.2056", \
            "0.0282176, 0.0410828, 0.0531197, 0.0761204, 0.12039, 0.179746, 0.277791, 0.444218, 0.727742, 1.2056", \
            "0.0396015, 0.0550608, 0.0680171, 0.0922152, 0.138196, 0.199678, 0.298486, 0.462431, 0.739099, 1.20973", \
            "0.0576753, 0.0786198, 0.0947361, 0.121871, 0.170593, 0.235289, 0.337023, 0.504684, 0.777774, 1.23648", \
            "0.0863215, 0.115686, 0.137981, 0.173304, 0.229534, 0.298466, 0.407143, 0.579846, 0.862244, 1.31771", \
            "0.110738, 0.146399, 0.173651, 0.216589, 0.28224, 0.357307, 0.469888, 0.650079, 0.934864, 1.40226", \
            "0.133071, 0.173858, 0.205233, 0.254783, 0.329678, 0.412209, 0.5302, 0.714729, 1.00797, 1.48017", \
            "0.174338, 0.223283, 0.261381, 0.32193, 0.413374, 0.511409, 0.643658, 0.837554, 1.14252, 1.6255", \
            "0.21306, 0.268383, 0.311928, 0.381548, 0.48713, 0.599725, 0.747738, 0.954828, 1.2678, 1.76595" \
          );
        }
        cell_fall (delay_template_10x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199358, 0.0284511, 0.0358272, 0.0492484, 0.074439, 0.108702, 0.165275, 0.259944, 0.417683, 0.680571", \
            "0.0307583, 0.0427926, 0.052657, 0.0697561, 0.0991695, 0.136854, 0.195336, 0.290082, 0.447845, 0.710731", \
            "0.0383593, 0.0534681, 0.0652718, 0.0851457, 0.118761, 0.159458, 0.222121, 0.320135, 0.478049, 0.740936", \
            "0.0492536, 0.0697021, 0.0851136, 0.109853, 0.149826, 0.19736, 0.266128, 0.372652, 0.537041, 0.800942", \
            "0.0641071, 0.0927648, 0.114267, 0.14783, 0.19902, 0.256615, 0.338544, 0.457856, 0.638807, 0.916224", \
            "0.0836813, 0.123742, 0.154215, 0.201893, 0.272841, 0.348628, 0.450224, 0.594067, 0.801915, 1.10925", \
            "0.0976586, 0.146124, 0.183297, 0.241882, 0.329309, 0.421453, 0.541542, 0.705285, 0.937673, 1.27366", \
            "0.108851, 0.164183, 0.206857, 0.274468, 0.375941, 0.48273, 0.620155, 0.803185, 1.0561, 1.41978", \
            "0.126605, 0.193014, 0.244642, 0.326998, 0.451698, 0.583709, 0.752396, 0.971961, 1.26439, 1.67213", \
            "0.140753, 0.216076, 0.274993, 0.36942, 0.513265, 0.666463, 0.862571, 1.11571, 1.44614, 1.8942" \
          );
        }
        fall_transition (delay_template_10x10) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110062, 0.0194565, 0.0274294, 0.0433764, 0.0752901, 0.120945, 0.197219, 0.325439, 0.53914, 0.895306", \
            "0.0177042, 0.0272303, 0.0361829, 0.0528698, 0.0852434, 0.129237, 0.202201, 0.327172, 0.539139, 0.895305", \
            "0.0240182, 0.0343129, 0.0436973, 0.0615802, 0.0947833, 0.139813, 0.21237, 0.334303, 0.542207, 0.895318", \
            "0.0349076, 0.0474934, 0.0578092, 0.0766912, 0.112339, 0.158559, 0.233749, 0.354915, 0.557373, 0.902003", \
            "0.0526863, 0.0701637, 0.0832617, 0.104918, 0.142928, 0.193027, 0.270757, 0.397431, 0.599265, 0.93575", \
            "0.0813094, 0.106717, 0.12537, 0.154241, 0.199198, 0.253146, 0.337066, 0.470058, 0.680895, 1.02151", \
            "0.105865, 0.137409, 0.160705, 0.19645, 0.249707, 0.309355, 0.397081, 0.536261, 0.754508, 1.10616", \
            "0.128366, 0.165006, 0.192253, 0.234115, 0.29559, 0.361869, 0.454809, 0.597508, 0.824139, 1.17778", \
            "0.169968, 0.214866, 0.24868, 0.300982, 0.37753, 0.457475, 0.563283, 0.715361, 0.950681, 1.32312", \
            "0.208986, 0.260459, 0.299694, 0.360769, 0.450505, 0.543522, 0.663226, 0.827508, 1.07086, 1.45556" \
          );
        }
      }
    }
  }
}
