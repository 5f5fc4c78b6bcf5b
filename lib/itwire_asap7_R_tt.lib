/* itwire characterise of ci.toml: ngspice runs on the kit's netlists */
library (itwire_asap7_R_tt) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 0.7;
  nom_temperature : 25;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  operating_conditions (tt) {
    process : 1;
    voltage : 0.7;
    temperature : 25;
  }
  default_operating_conditions : tt;
  default_max_transition : 320;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    cell_leakage_power : 37.1006;
    leakage_power () {
      when : "!A";
      value : 35.4055;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 38.7957;
      related_pg_pin : VDD;
    }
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
      capacitance : 0.610294;
      rise_capacitance : 0.610294;
      fall_capacitance : 0.60185;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 46.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "6.73923, 8.26068, 9.75401, 12.7189, 15.6623, 21.5277, 27.3788, 39.0631, 50.7379, 97.4166, 190.752", \
            "8.26764, 9.78398, 11.2587, 14.2563, 17.1952, 23.0775, 28.9394, 40.6355, 52.3172, 99.0041, 192.346", \
            "11.2809, 12.9406, 14.4483, 17.4138, 20.3896, 26.2824, 32.154, 43.8655, 55.5568, 102.27, 195.622", \
            "15.6443, 18.0774, 20.1641, 23.7241, 26.7809, 32.6906, 38.5732, 50.3048, 62.0112, 108.756, 202.13", \
            "21.6478, 25.2256, 28.2836, 33.469, 37.8477, 45.2123, 51.4469, 63.2135, 74.939, 121.724, 215.13", \
            "26.0565, 30.5114, 34.3583, 40.8615, 46.3518, 55.5145, 63.2068, 76.1153, 87.8741, 134.699, 228.131", \
            "29.6288, 34.8351, 39.3325, 46.9756, 53.4224, 64.179, 73.1752, 88.1606, 100.782, 147.676, 241.135", \
            "35.4385, 41.8274, 47.3999, 56.9259, 65.0105, 78.5187, 89.7982, 108.485, 124.073, 173.603, 267.141", \
            "40.1819, 47.5372, 53.9734, 65.0464, 74.4886, 90.3412, 103.604, 125.552, 143.791, 199.444, 293.139" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "8.88694, 12.0709, 15.2591, 21.6438, 28.0291, 40.8033, 53.5786, 79.1285, 104.682, 206.895, 411.324", \
            "9.56558, 12.3927, 15.5067, 21.6993, 28.0515, 40.8209, 53.5943, 79.1433, 104.692, 206.897, 411.326", \
            "11.5477, 14.115, 16.9464, 22.689, 28.7485, 41.0575, 53.6328, 79.1265, 104.683, 206.9, 411.324", \
            "16.486, 18.8189, 21.2441, 26.4191, 31.8759, 43.3662, 55.2753, 79.7787, 104.867, 206.9, 411.324", \
            "24.0432, 27.545, 30.6495, 36.0054, 40.8093, 51.0882, 61.933, 84.7658, 108.473, 207.357, 411.324", \
            "30.1282, 34.5282, 38.336, 44.8466, 50.5349, 60.4417, 70.5859, 92.0707, 114.652, 210.257, 411.326", \
            "35.3585, 40.5485, 44.9987, 52.5844, 59.0889, 70.2641, 80.0947, 100.593, 122.222, 214.929, 412.354", \
            "44.3995, 50.9034, 56.4793, 65.9452, 73.9844, 87.5457, 99.1617, 119.386, 139.665, 227.514, 418.372", \
            "52.2656, 59.869, 66.3716, 77.4913, 86.9003, 102.694, 116.045, 138.745, 158.667, 242.797, 427.876" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "6.01775, 8.5363, 11.0229, 13.4922, 18.4191, 23.3355, 33.1585, 42.9751, 82.2297, 160.726", \
            "7.48031, 10.0467, 12.5374, 15.0096, 19.9499, 24.8696, 34.699, 44.5212, 83.7817, 162.281", \
            "10.222, 13.128, 15.6407, 18.1394, 23.0893, 28.0235, 37.8646, 47.6938, 86.9695, 165.476", \
            "14.0792, 18.241, 21.5289, 24.3537, 29.3651, 34.3097, 44.1686, 54.0081, 93.3056, 171.825", \
            "19.3321, 25.3804, 30.1345, 34.1734, 40.9792, 46.7347, 56.7943, 66.6517, 105.974, 184.512", \
            "23.1774, 30.7011, 36.6317, 41.6613, 50.0973, 57.1904, 69.1082, 79.2944, 118.652, 197.201", \
            "26.3034, 35.0742, 41.9902, 47.8681, 57.7244, 66.0012, 79.8304, 91.4822, 131.333, 209.896", \
            "31.3076, 42.1225, 50.7253, 58.0374, 70.325, 80.6411, 97.8135, 112.189, 156.667, 235.294", \
            "35.2994, 47.8295, 57.8269, 66.3554, 80.7096, 92.7732, 112.853, 129.622, 180.969, 260.693" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "6.94617, 11.8744, 16.8562, 21.8093, 31.7589, 41.7077, 61.6044, 81.4987, 161.081, 320.247", \
            "7.77316, 12.1676, 17.0362, 21.8856, 31.7732, 41.7387, 61.6175, 81.505, 161.086, 320.248", \
            "9.74524, 13.7481, 18.1648, 22.6883, 32.2151, 41.8952, 61.6186, 81.5122, 161.084, 320.25", \
            "13.8388, 17.9961, 21.8368, 26.0459, 34.7546, 43.853, 62.6576, 81.9435, 161.082, 320.25", \
            "20.421, 25.9951, 30.6354, 34.7842, 42.6079, 50.8452, 68.1522, 86.2057, 162.07, 320.248", \
            "25.8671, 32.5607, 38.145, 42.9776, 51.6393, 59.4403, 75.6975, 92.774, 165.719, 320.515", \
            "30.7499, 38.53, 44.8217, 50.2868, 59.9138, 68.4408, 84.1841, 100.546, 170.973, 322.42", \
            "39.3841, 48.9461, 56.6177, 63.2643, 74.6514, 84.6122, 102.059, 117.851, 184.348, 329.912", \
            "47.0894, 58.2977, 67.1675, 74.7725, 87.8104, 99.0403, 118.524, 135.693, 200.037, 340.557" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "0.240799, 0.244935, 0.247658, 0.25094, 0.252843, 0.254942, 0.256074, 0.257275, 0.257896, 0.25884, 0.259329", \
            "0.228811, 0.234196, 0.237689, 0.242385, 0.245311, 0.248781, 0.250747, 0.2529, 0.25406, 0.255898, 0.256869", \
            "0.226511, 0.22933, 0.23234, 0.236875, 0.240206, 0.244692, 0.247539, 0.250917, 0.252832, 0.256033, 0.257828", \
            "0.229186, 0.229656, 0.229901, 0.232105, 0.234597, 0.238711, 0.241846, 0.246134, 0.248868, 0.253927, 0.257029", \
            "0.240522, 0.238863, 0.237946, 0.237105, 0.236768, 0.237523, 0.239019, 0.242061, 0.244592, 0.25056, 0.255105", \
            "0.2571, 0.253656, 0.251135, 0.247809, 0.2458, 0.243544, 0.242808, 0.243323, 0.244573, 0.249223, 0.25383", \
            "0.275589, 0.270737, 0.266992, 0.261552, 0.257799, 0.253129, 0.25046, 0.248141, 0.247676, 0.249638, 0.253468", \
            "0.31546, 0.308421, 0.302723, 0.293909, 0.287315, 0.278045, 0.271863, 0.264286, 0.260111, 0.254947, 0.255067", \
            "0.357537, 0.348696, 0.341429, 0.329878, 0.320925, 0.307714, 0.29834, 0.285926, 0.27816, 0.264946, 0.259603" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "-0.0474677, -0.04183, -0.0392775, -0.0378346, -0.0362664, -0.0354322, -0.0345632, -0.0341152, -0.0334273, -0.0330781", \
            "-0.0553189, -0.0480756, -0.0442546, -0.0419352, -0.039276, -0.0378003, -0.0362187, -0.0353854, -0.0340788, -0.0334015", \
            "-0.0628917, -0.0559224, -0.0513539, -0.0482254, -0.0442809, -0.0419191, -0.0392416, -0.0377684, -0.0353724, -0.0340856", \
            "-0.0648787, -0.0611794, -0.0577064, -0.0547946, -0.0504434, -0.0474492, -0.0436764, -0.0414224, -0.0374752, -0.0352053", \
            "-0.0560495, -0.0573651, -0.0570346, -0.0561051, -0.0537866, -0.0515643, -0.048023, -0.0454999, -0.0403149, -0.0368755", \
            "-0.0418605, -0.0468716, -0.0491672, -0.0502113, -0.0505755, -0.0499802, -0.0480992, -0.0462735, -0.0415541, -0.0378165", \
            "-0.0253193, -0.0334343, -0.0379846, -0.0407857, -0.0437338, -0.0449169, -0.0452072, -0.0445599, -0.0414006, -0.0380558", \
            "0.0114734, -0.00187211, -0.0103209, -0.0162158, -0.0238722, -0.0285102, -0.0334924, -0.0357869, -0.0376639, -0.036663", \
            "0.0511674, 0.0334322, 0.0215945, 0.0129544, 0.00102925, -0.00684515, -0.0165005, -0.0220091, -0.0302544, -0.0330691" \
          );
        }
      }
    }
  }
  cell (INVx2_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 74.2011;
    leakage_power () {
      when : "!A";
      value : 70.8109;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 77.5913;
      related_pg_pin : VDD;
    }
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
      capacitance : 1.16742;
      rise_capacitance : 1.16742;
      fall_capacitance : 1.15502;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 92.16;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "6.32729, 7.8485, 9.35088, 12.3224, 15.2729, 21.1484, 27.0097, 38.7165, 50.4162, 97.1916, 190.722", \
            "7.84103, 9.35633, 10.8724, 13.8583, 16.813, 22.703, 28.5741, 40.2912, 51.9955, 98.7796, 192.316", \
            "10.7781, 12.5354, 14.039, 17.0312, 19.9987, 25.9021, 31.7849, 43.5193, 55.2378, 102.044, 195.591", \
            "14.9056, 17.4551, 19.6241, 23.2834, 26.385, 32.3103, 38.2044, 49.9595, 61.6929, 108.53, 202.096", \
            "20.5702, 24.3179, 27.5031, 32.8342, 37.3032, 44.7736, 51.0748, 62.8657, 74.6176, 121.494, 215.092", \
            "24.7038, 29.3833, 33.3716, 40.0673, 45.6645, 54.9656, 62.7438, 75.7577, 87.545, 134.464, 228.088", \
            "28.0709, 33.5164, 38.1765, 46.0265, 52.6131, 63.5341, 72.6283, 87.7381, 100.44, 147.434, 241.086", \
            "33.5377, 40.2087, 45.9686, 55.742, 63.9873, 77.7019, 89.1095, 107.947, 123.631, 173.344, 267.079", \
            "38.0043, 45.6718, 52.3209, 63.6674, 73.297, 89.3808, 102.788, 124.915, 143.264, 199.159, 293.062" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "8.08106, 11.2939, 14.4872, 20.9062, 27.3269, 40.1726, 53.0191, 78.7119, 104.404, 207.172, 412.715", \
            "8.84309, 11.734, 14.8125, 20.9721, 27.3698, 40.1998, 53.0369, 78.721, 104.408, 207.173, 412.717", \
            "10.9999, 13.4305, 16.2502, 22.068, 28.0839, 40.4423, 53.0931, 78.7189, 104.409, 207.178, 412.716", \
            "15.7079, 18.2267, 20.6823, 25.8401, 31.2848, 42.8195, 54.7792, 79.3962, 104.605, 207.178, 412.716", \
            "23.0074, 26.7322, 29.8534, 35.4483, 40.3369, 50.6249, 61.5019, 84.4384, 108.255, 207.649, 412.716", \
            "28.8268, 33.4436, 37.4051, 44.1457, 49.9228, 60.0214, 70.2033, 91.7796, 114.462, 210.567, 412.719", \
            "33.908, 39.3233, 43.9094, 51.755, 58.4113, 69.7449, 79.7129, 100.315, 122.053, 215.258, 413.758", \
            "42.5602, 49.3401, 55.1428, 64.8798, 73.1029, 86.9137, 98.6732, 119.103, 139.513, 227.861, 419.789", \
            "50.1376, 57.9995, 64.8254, 76.2278, 85.8526, 101.889, 115.435, 138.394, 158.506, 243.155, 429.299" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "5.65893, 8.20245, 10.6897, 13.1677, 18.1036, 23.0295, 32.8711, 42.7084, 82.0441, 160.7", \
            "7.13722, 9.70605, 12.2097, 14.6894, 19.632, 24.5658, 34.4137, 44.2551, 83.5941, 162.255", \
            "9.74393, 12.7929, 15.3098, 17.8106, 22.7771, 27.7157, 37.5765, 47.4265, 86.7821, 165.449", \
            "13.3844, 17.7451, 21.122, 24.0057, 29.0507, 34.0002, 43.8816, 53.7424, 93.1172, 171.797", \
            "18.3515, 24.6682, 29.554, 33.6716, 40.5696, 46.3895, 56.5042, 66.3818, 105.782, 184.48", \
            "21.993, 29.8232, 35.9131, 41.0304, 49.5895, 56.7623, 68.7754, 79.0149, 118.455, 197.165", \
            "24.9196, 34.0297, 41.1487, 47.1416, 57.139, 65.5007, 79.4387, 91.1614, 131.13, 209.855", \
            "29.5859, 40.8506, 49.666, 57.1293, 69.5875, 80.0099, 97.3199, 111.778, 156.444, 235.242", \
            "33.3168, 46.3456, 56.6002, 65.2913, 79.8429, 92.0322, 112.267, 129.137, 180.694, 260.627" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "6.31621, 11.3378, 16.3278, 21.3615, 31.4009, 41.4411, 61.5263, 81.6141, 161.967, 322.676", \
            "7.19926, 11.7359, 16.572, 21.399, 31.4311, 41.457, 61.5351, 81.6205, 161.969, 322.676", \
            "9.25982, 13.18, 17.7213, 22.2999, 31.8632, 41.6497, 61.5431, 81.6262, 161.972, 322.679", \
            "13.3043, 17.5846, 21.5053, 25.7224, 34.4432, 43.6515, 62.6108, 82.0767, 161.972, 322.679", \
            "19.577, 25.4154, 30.1728, 34.4402, 42.4009, 50.6673, 68.1471, 86.3745, 162.983, 322.678", \
            "24.84, 31.9238, 37.5435, 42.5661, 51.347, 59.2596, 75.7111, 92.9729, 166.644, 322.952", \
            "29.5544, 37.6221, 44.1027, 49.785, 59.5372, 68.2286, 84.2152, 100.753, 171.9, 324.861", \
            "37.9331, 47.9127, 55.8249, 62.5853, 74.1962, 84.2892, 102.013, 118.024, 185.294, 332.367", \
            "45.3876, 57.0507, 66.1948, 73.9694, 87.1956, 98.6185, 118.379, 135.79, 200.984, 343.02" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "0.378837, 0.387747, 0.393423, 0.400128, 0.403934, 0.408061, 0.410264, 0.412547, 0.413733, 0.415554, 0.416484", \
            "0.354574, 0.366655, 0.373927, 0.38346, 0.389297, 0.396125, 0.399951, 0.404076, 0.406311, 0.409736, 0.411563", \
            "0.35406, 0.35821, 0.364222, 0.373258, 0.379836, 0.388591, 0.394104, 0.400573, 0.404207, 0.410287, 0.413615", \
            "0.359808, 0.360942, 0.361109, 0.364817, 0.369583, 0.377532, 0.383556, 0.391747, 0.396922, 0.406565, 0.412362", \
            "0.384305, 0.380335, 0.378108, 0.376021, 0.375088, 0.376128, 0.378848, 0.384527, 0.389281, 0.400461, 0.408857", \
            "0.418594, 0.410928, 0.405369, 0.398088, 0.393697, 0.38876, 0.386951, 0.387526, 0.38976, 0.398207, 0.40672", \
            "0.456404, 0.44584, 0.437755, 0.426133, 0.41818, 0.408293, 0.40262, 0.397525, 0.396259, 0.399456, 0.406213", \
            "0.537477, 0.522329, 0.510246, 0.491709, 0.477945, 0.458699, 0.445921, 0.430263, 0.421578, 0.410565, 0.409895", \
            "0.622688, 0.603829, 0.588484, 0.564326, 0.545753, 0.518514, 0.499261, 0.473852, 0.457956, 0.430773, 0.419317" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "-0.096592, -0.0843118, -0.078984, -0.076036, -0.0728861, -0.0712335, -0.0695275, -0.0686536, -0.067322, -0.0666494", \
            "-0.1119, -0.096585, -0.0887058, -0.0840018, -0.0786826, -0.075767, -0.0726651, -0.0710406, -0.0685146, -0.0672119", \
            "-0.125878, -0.11172, -0.10247, -0.0961914, -0.0883512, -0.0836987, -0.0784634, -0.0756027, -0.0709762, -0.0685057", \
            "-0.128009, -0.121098, -0.114342, -0.108633, -0.100104, -0.0942542, -0.086919, -0.0825581, -0.0749592, -0.0706136", \
            "-0.108369, -0.11204, -0.111851, -0.110276, -0.10599, -0.101777, -0.0950157, -0.0901925, -0.0803, -0.0737631", \
            "-0.0786457, -0.0900752, -0.0953128, -0.0977882, -0.0989832, -0.0980855, -0.0947102, -0.0913236, -0.0824733, -0.0754508", \
            "-0.0444703, -0.0624204, -0.0723184, -0.0783943, -0.0848514, -0.0875592, -0.0885745, -0.0875712, -0.0819111, -0.0757571", \
            "0.0308847, 0.00200072, -0.0159571, -0.0283773, -0.0444241, -0.054128, -0.0646115, -0.0695324, -0.074023, -0.0726653", \
            "0.111697, 0.0736906, 0.0487478, 0.0306995, 0.00595326, -0.0103166, -0.0302311, -0.0416145, -0.0588897, -0.0652239" \
          );
        }
      }
    }
  }
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
    cell_leakage_power : 98.937;
    leakage_power () {
      when : "!A";
      value : 101.196;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 96.6783;
      related_pg_pin : VDD;
    }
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
      capacitance : 0.500236;
      rise_capacitance : 0.500236;
      fall_capacitance : 0.482388;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 92.16;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.7102, 21.1511, 27.3536, 39.2391, 62.74, 109.61, 203.281", \
            "19.1894, 22.629, 28.8205, 40.7069, 64.2071, 111.073, 204.744", \
            "22.2629, 25.6642, 31.8657, 43.7629, 67.2763, 114.152, 207.825", \
            "27.9807, 31.4176, 37.6141, 49.5248, 73.0565, 119.943, 213.626", \
            "36.6206, 40.196, 46.4891, 58.4422, 81.9579, 128.846, 222.531", \
            "48.6416, 52.4885, 58.9079, 70.8604, 94.437, 141.317, 234.973", \
            "64.772, 69.2216, 76.057, 88.0527, 111.488, 158.361, 252.04" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.9862, 17.0825, 29.5424, 54.9289, 106.241, 209.276, 415.501", \
            "11.1294, 17.1658, 29.5644, 54.9451, 106.243, 209.278, 415.501", \
            "11.1267, 17.1942, 29.607, 54.952, 106.245, 209.274, 415.501", \
            "11.5898, 17.427, 29.7162, 55.0008, 106.254, 209.279, 415.503", \
            "13.0086, 18.6255, 30.565, 55.4544, 106.463, 209.316, 415.503", \
            "15.5251, 20.7599, 32.0978, 56.4505, 106.96, 209.597, 415.646", \
            "19.8753, 24.7748, 35.1881, 58.383, 107.993, 210.074, 415.934" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "19.0558, 22.2676, 27.7715, 37.9305, 57.7463, 97.172, 175.925", \
            "20.5311, 23.7463, 29.2427, 39.4042, 59.2142, 98.6412, 177.396", \
            "23.6676, 26.8689, 32.3818, 42.55, 62.3702, 101.797, 180.554", \
            "29.8008, 33.0168, 38.5403, 48.7255, 68.5622, 107.998, 186.76", \
            "39.5551, 42.9966, 48.7114, 58.977, 78.8009, 118.229, 196.986", \
            "53.0217, 56.8389, 62.9022, 73.3911, 93.322, 132.732, 211.427", \
            "71.0138, 75.4426, 82.1555, 93.0636, 113.025, 152.428, 231.151" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "10.0613, 14.8638, 24.5225, 44.1312, 83.9719, 164.385, 325.691", \
            "10.2886, 15.0161, 24.5583, 44.1431, 83.9768, 164.388, 325.693", \
            "10.2977, 15.0229, 24.6125, 44.1792, 83.9845, 164.387, 325.691", \
            "10.572, 15.2219, 24.7061, 44.2278, 84.0056, 164.393, 325.691", \
            "12.2727, 16.6659, 25.7953, 44.9015, 84.3083, 164.454, 325.696", \
            "15.1237, 19.4225, 28.1694, 46.5904, 85.3331, 164.967, 325.893", \
            "19.6694, 23.8893, 32.1563, 49.6227, 87.2535, 165.982, 326.384" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "0.346007, 0.363148, 0.377809, 0.387237, 0.392227, 0.394675, 0.395911", \
            "0.341316, 0.357757, 0.372592, 0.382475, 0.387815, 0.390467, 0.391747", \
            "0.332387, 0.347498, 0.363202, 0.375318, 0.382492, 0.386047, 0.387778", \
            "0.315076, 0.327233, 0.342244, 0.356179, 0.365963, 0.37154, 0.37447", \
            "0.316223, 0.325251, 0.337021, 0.35165, 0.363918, 0.372009, 0.376548", \
            "0.332161, 0.336611, 0.345847, 0.358823, 0.371939, 0.382406, 0.389143", \
            "0.385834, 0.384082, 0.387718, 0.396768, 0.408911, 0.420708, 0.429602" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "0.661156, 0.677496, 0.690655, 0.698666, 0.70295, 0.70511, 0.706182", \
            "0.653837, 0.669253, 0.682235, 0.690449, 0.69499, 0.697176, 0.698329", \
            "0.643118, 0.657899, 0.672098, 0.682102, 0.687806, 0.690879, 0.692378", \
            "0.633298, 0.646028, 0.660513, 0.672829, 0.680999, 0.685585, 0.687981", \
            "0.633399, 0.642674, 0.656112, 0.669783, 0.680484, 0.687255, 0.691029", \
            "0.653851, 0.658327, 0.66822, 0.681137, 0.693196, 0.702272, 0.707768", \
            "0.714641, 0.710886, 0.714864, 0.724697, 0.736452, 0.746886, 0.754279" \
          );
        }
      }
    }
  }
}
