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
            "0.240009, 0.240665, 0.243254, 0.252852, 0.255037, 0.254137, 0.256073, 0.256603, 0.257131, 0.258587, 0.257646", \
            "0.227893, 0.234692, 0.237181, 0.239745, 0.242324, 0.25034, 0.252855, 0.251872, 0.254053, 0.253241, 0.256505", \
            "0.232571, 0.229381, 0.234639, 0.237647, 0.239577, 0.243087, 0.248821, 0.249086, 0.255064, 0.255935, 0.256709", \
            "0.229141, 0.229961, 0.228236, 0.23159, 0.235012, 0.239743, 0.241036, 0.247252, 0.247536, 0.253882, 0.256286", \
            "0.240461, 0.238767, 0.237849, 0.237109, 0.236832, 0.238144, 0.238464, 0.242854, 0.243647, 0.250548, 0.254777", \
            "0.257064, 0.253602, 0.251079, 0.247789, 0.245812, 0.24359, 0.242508, 0.243973, 0.243752, 0.249219, 0.253682", \
            "0.275565, 0.270701, 0.266954, 0.261539, 0.25781, 0.25314, 0.250444, 0.248598, 0.246943, 0.249635, 0.253401", \
            "0.315449, 0.308404, 0.302706, 0.293903, 0.287319, 0.278056, 0.271853, 0.264288, 0.259763, 0.254944, 0.255047", \
            "0.357531, 0.348687, 0.341421, 0.329876, 0.320927, 0.307718, 0.298336, 0.285929, 0.27816, 0.264943, 0.259595" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "-0.0473355, -0.0415424, -0.0393543, -0.0378757, -0.0362781, -0.0354317, -0.0346267, -0.0342348, -0.0333427, -0.0329854", \
            "-0.0535644, -0.0480696, -0.0437394, -0.0413431, -0.0395394, -0.038102, -0.0361089, -0.0353839, -0.0340781, -0.0332773", \
            "-0.0638047, -0.0562919, -0.0514914, -0.0480904, -0.0439565, -0.0421583, -0.0389463, -0.038081, -0.0353709, -0.0340838", \
            "-0.0647287, -0.0607361, -0.0575342, -0.0549234, -0.0507024, -0.0472558, -0.0439208, -0.0411478, -0.0374742, -0.0352032", \
            "-0.0559898, -0.0572731, -0.0569995, -0.0561409, -0.0539605, -0.0514553, -0.0481329, -0.0453879, -0.0403136, -0.0368734", \
            "-0.0418124, -0.0468002, -0.0491416, -0.0502307, -0.0506338, -0.0498967, -0.0482094, -0.0461805, -0.0415527, -0.0378142", \
            "-0.0252884, -0.0333893, -0.0379683, -0.0407971, -0.0437629, -0.0448876, -0.0452987, -0.044465, -0.041399, -0.0380535", \
            "0.0114905, -0.00184535, -0.0103111, -0.0162216, -0.0238874, -0.0284965, -0.0335115, -0.035735, -0.0376621, -0.0366604", \
            "0.0511788, 0.0334491, 0.0216012, 0.0129515, 0.00102098, -0.00683637, -0.0165088, -0.021993, -0.0302522, -0.0330662" \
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
            "0.378132, 0.384268, 0.390166, 0.401332, 0.405132, 0.407709, 0.410261, 0.412447, 0.413887, 0.414538, 0.412739", \
            "0.345379, 0.368091, 0.37323, 0.379834, 0.385462, 0.397934, 0.402169, 0.403162, 0.406295, 0.407847, 0.40885", \
            "0.359709, 0.357325, 0.368349, 0.374344, 0.379, 0.386689, 0.395478, 0.398922, 0.405941, 0.410072, 0.411117", \
            "0.359764, 0.361964, 0.359996, 0.364142, 0.370145, 0.378804, 0.382659, 0.392752, 0.395921, 0.406466, 0.410694", \
            "0.384237, 0.38024, 0.378024, 0.376069, 0.375058, 0.376893, 0.378147, 0.385391, 0.388405, 0.400434, 0.408114", \
            "0.418565, 0.41088, 0.405321, 0.39807, 0.393699, 0.388669, 0.386623, 0.388305, 0.388893, 0.398197, 0.406385", \
            "0.456384, 0.445809, 0.437723, 0.426122, 0.418188, 0.408277, 0.402672, 0.398074, 0.395411, 0.399449, 0.406054", \
            "0.537469, 0.522316, 0.510234, 0.491704, 0.477947, 0.458705, 0.445917, 0.430217, 0.421173, 0.410558, 0.40985", \
            "0.622685, 0.603825, 0.58848, 0.564324, 0.545754, 0.518515, 0.499258, 0.473846, 0.457988, 0.430767, 0.419298" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "-0.0962799, -0.0848928, -0.078704, -0.0756738, -0.0730524, -0.0712333, -0.0698257, -0.069215, -0.0668761, -0.0662485", \
            "-0.104897, -0.0969919, -0.0885565, -0.0839345, -0.0785658, -0.0754925, -0.0728631, -0.0710398, -0.0694587, -0.0663343", \
            "-0.127205, -0.109533, -0.102236, -0.0961719, -0.0883597, -0.0836431, -0.0786148, -0.0753735, -0.0709739, -0.0685016", \
            "-0.127868, -0.120608, -0.114093, -0.108718, -0.100146, -0.0942353, -0.0869226, -0.0825425, -0.074957, -0.0706093", \
            "-0.108323, -0.111959, -0.11182, -0.110308, -0.106222, -0.101773, -0.0949204, -0.0902973, -0.0802974, -0.0737587", \
            "-0.0786086, -0.0900118, -0.0952908, -0.0978032, -0.0990316, -0.0979853, -0.0946864, -0.0914567, -0.0824703, -0.0754461", \
            "-0.0444482, -0.0623826, -0.0723039, -0.0784027, -0.0848737, -0.0875345, -0.0886811, -0.0876241, -0.0819078, -0.0757521", \
            "0.0309028, 0.00202324, -0.0159476, -0.0283806, -0.0444347, -0.0541153, -0.0646228, -0.0694791, -0.0740191, -0.0726599", \
            "0.111709, 0.0737061, 0.048755, 0.0306989, 0.0059485, -0.0103075, -0.0302352, -0.0416024, -0.0588853, -0.0652179" \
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
            "0.345164, 0.358557, 0.380643, 0.387235, 0.38463, 0.405648, 0.411798", \
            "0.338675, 0.356656, 0.3635, 0.389523, 0.387749, 0.37884, 0.409201", \
            "0.319326, 0.320388, 0.371985, 0.355311, 0.337476, 0.385797, 0.384743", \
            "0.309368, 0.328196, 0.342096, 0.356485, 0.366437, 0.371406, 0.372465", \
            "0.316281, 0.325764, 0.337126, 0.35183, 0.364247, 0.371976, 0.375675", \
            "0.332178, 0.336645, 0.345834, 0.358854, 0.372079, 0.382398, 0.388974", \
            "0.385842, 0.384094, 0.387709, 0.396771, 0.40892, 0.420698, 0.429582" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "0.659973, 0.670928, 0.695293, 0.698659, 0.690657, 0.722315, 0.734942", \
            "0.675257, 0.663757, 0.649719, 0.714473, 0.694862, 0.641698, 0.74615", \
            "0.658418, 0.677417, 0.665678, 0.698341, 0.726525, 0.690878, 0.692409", \
            "0.640382, 0.649268, 0.660483, 0.672829, 0.681, 0.685587, 0.687982", \
            "0.633399, 0.642674, 0.656113, 0.669783, 0.680485, 0.687254, 0.691031", \
            "0.65385, 0.658327, 0.668221, 0.681138, 0.693196, 0.702274, 0.707767", \
            "0.714641, 0.710887, 0.714865, 0.724697, 0.736452, 0.746888, 0.754284" \
          );
        }
      }
    }
  }
}
