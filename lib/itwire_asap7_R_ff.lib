/* itwire characterise of ci.toml: ngspice runs on the kit's netlists */
library (itwire_asap7_R_ff) {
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
  nom_voltage : 0.77;
  nom_temperature : 0;
  voltage_map (VDD, 0.77);
  voltage_map (VSS, 0);
  operating_conditions (ff) {
    process : 1;
    voltage : 0.77;
    temperature : 0;
  }
  default_operating_conditions : ff;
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
    cell_leakage_power : 25.8686;
    leakage_power () {
      when : "!A";
      value : 37.1691;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 14.5681;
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
      capacitance : 0.674709;
      rise_capacitance : 0.673565;
      fall_capacitance : 0.674709;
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
          index_2 ("0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "4.93859, 6.93049, 10.8351, 14.7028, 18.5585, 26.2555, 33.9418, 49.3054, 64.6635, 126.085", \
            "6.37879, 8.37883, 12.2901, 16.1629, 20.0224, 27.7233, 35.4118, 50.7836, 66.1466, 127.572", \
            "8.61536, 11.2139, 15.2551, 19.1431, 23.015, 30.7341, 38.4357, 53.8149, 69.1842, 130.625", \
            "11.7278, 15.3695, 20.8031, 25.1198, 29.0134, 36.7425, 44.4526, 59.8483, 75.23, 136.688", \
            "16.034, 21.1909, 28.8624, 34.8689, 39.9884, 48.7288, 56.5088, 71.9338, 87.3254, 148.81", \
            "19.3057, 25.5471, 34.9487, 42.3301, 48.5911, 59.1721, 68.2016, 84.0052, 99.4265, 160.939", \
            "22.0641, 29.1917, 40.0046, 48.5435, 55.7928, 68.0038, 78.3549, 95.9418, 111.508, 173.069", \
            "26.7346, 35.2779, 48.3673, 58.8037, 67.706, 82.7185, 95.3927, 116.72, 134.861, 197.313", \
            "30.7148, 40.424, 55.3571, 67.326, 77.5898, 94.9609, 109.639, 134.267, 155.082, 221.508" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "6.20307, 10.3381, 18.9459, 27.5495, 36.1465, 53.3637, 70.5739, 105.001, 139.427, 277.132", \
            "7.3547, 11.0989, 19.2142, 27.5991, 36.1581, 53.3719, 70.5876, 105.002, 139.431, 277.134", \
            "9.63556, 12.9905, 20.4708, 28.5032, 36.7409, 53.5402, 70.5777, 105.01, 139.428, 277.136", \
            "13.4305, 17.544, 24.4878, 31.8346, 39.4702, 55.4434, 71.8294, 105.367, 139.451, 277.135", \
            "19.1888, 24.7982, 33.399, 40.556, 47.5753, 62.2563, 77.5849, 109.365, 142.097, 277.211", \
            "23.8332, 30.5753, 40.9123, 49.2863, 56.6803, 70.6886, 85.2673, 115.704, 147.255, 279.052", \
            "27.8602, 35.6291, 47.4068, 56.9137, 65.1908, 79.7374, 93.8369, 123.224, 153.824, 282.656", \
            "35.0337, 44.3572, 58.6797, 70.0997, 79.9502, 96.9928, 111.963, 140.144, 169.292, 293.121", \
            "41.4376, 52.088, 68.4816, 81.5605, 92.7981, 112.064, 128.807, 158.144, 186.451, 306.328" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "4.58708, 6.37562, 8.12418, 9.85633, 13.3081, 16.749, 23.6206, 30.488, 44.2164, 57.9401, 112.829", \
            "5.88606, 7.71988, 9.48605, 11.2167, 14.6892, 18.1382, 25.011, 31.8843, 45.6134, 59.3381, 114.232", \
            "7.69726, 10.2265, 12.2643, 14.034, 17.5042, 20.9703, 27.8604, 34.7405, 48.4781, 62.2095, 117.109", \
            "10.1501, 13.6429, 16.4579, 18.8749, 23.0264, 26.6217, 33.5387, 40.4276, 54.1776, 67.9153, 122.83", \
            "13.1983, 18.088, 22.0438, 25.4494, 31.2348, 36.1607, 44.5554, 51.795, 65.5874, 79.3381, 134.267", \
            "15.2402, 21.1885, 26.0181, 30.1671, 37.2336, 43.2562, 53.4412, 62.1192, 76.9628, 90.755, 145.712", \
            "16.8062, 23.6052, 29.1396, 33.9082, 42.0635, 49.0218, 60.7601, 70.7198, 87.6046, 102.133, 157.159", \
            "19.0617, 27.2762, 33.9646, 39.7659, 49.7004, 58.1961, 72.5741, 84.7539, 105.272, 122.7, 180.033", \
            "20.612, 30.0053, 37.6651, 44.3102, 55.7111, 65.485, 82.0616, 96.1265, 119.797, 139.821, 202.813" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "5.19174, 8.60725, 12.1598, 15.7469, 22.9129, 30.0762, 44.3973, 58.722, 87.3772, 116.034, 230.656", \
            "6.22263, 9.4538, 12.7246, 16.0653, 23.0537, 30.1102, 44.4261, 58.7423, 87.3768, 116.042, 230.657", \
            "8.76297, 11.3587, 14.4031, 17.495, 24.0715, 30.7885, 44.6589, 58.807, 87.3865, 116.034, 230.659", \
            "12.0289, 15.6718, 18.7162, 21.6202, 27.6104, 33.8877, 46.8941, 60.3486, 87.9811, 116.184, 230.655", \
            "17.2797, 22.0653, 26.0831, 29.6856, 36.2482, 42.1417, 54.159, 66.6357, 92.6259, 119.476, 230.963", \
            "21.7135, 27.4969, 32.2697, 36.4547, 43.9014, 50.5507, 62.6697, 74.6297, 99.4444, 125.221, 233.514", \
            "25.7986, 32.3687, 37.7144, 42.4061, 50.7257, 58.106, 71.2454, 83.2208, 107.307, 132.241, 237.77", \
            "33.0883, 40.9721, 47.4024, 53.028, 62.8268, 71.4236, 86.5264, 99.9817, 124.328, 148.296, 249.386", \
            "39.6429, 48.7764, 56.0685, 62.51, 73.5558, 83.2437, 100.098, 114.948, 141.401, 165.452, 263.525" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "0.306084, 0.317092, 0.326492, 0.330602, 0.33288, 0.335333, 0.336623, 0.338003, 0.338689, 0.339742", \
            "0.288087, 0.300036, 0.312708, 0.318851, 0.322492, 0.326654, 0.328953, 0.33138, 0.332683, 0.334659", \
            "0.30246, 0.300843, 0.30908, 0.315162, 0.319441, 0.324951, 0.32829, 0.332149, 0.334221, 0.337738", \
            "0.311972, 0.310827, 0.309201, 0.31171, 0.314626, 0.319528, 0.323151, 0.327988, 0.330908, 0.336272", \
            "0.355113, 0.344371, 0.333867, 0.328791, 0.326071, 0.324736, 0.325272, 0.327444, 0.329594, 0.334727", \
            "0.404681, 0.388395, 0.369282, 0.3583, 0.35116, 0.342672, 0.338626, 0.335601, 0.334979, 0.336493", \
            "0.457252, 0.436546, 0.410533, 0.394177, 0.382841, 0.368231, 0.359442, 0.350226, 0.345985, 0.341493", \
            "0.567175, 0.539338, 0.502277, 0.477134, 0.458468, 0.432292, 0.414749, 0.392874, 0.380163, 0.359732", \
            "0.680716, 0.647128, 0.60105, 0.568662, 0.54382, 0.507458, 0.481813, 0.447765, 0.426276, 0.387134" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "-0.0755351, -0.0662687, -0.0616259, -0.0588724, -0.0557743, -0.054082, -0.0522861, -0.0513476, -0.0503816, -0.0498881, -0.0491356", \
            "-0.0850521, -0.0756492, -0.0698323, -0.065987, -0.0612774, -0.0585404, -0.0554969, -0.0538477, -0.0521068, -0.0512013, -0.0497953", \
            "-0.0906458, -0.0844654, -0.0791815, -0.0750438, -0.0692207, -0.0654156, -0.0608125, -0.058149, -0.0552046, -0.0536166, -0.0510773", \
            "-0.0817883, -0.0821232, -0.0806089, -0.0786113, -0.0746452, -0.0713063, -0.0664343, -0.0631829, -0.0592077, -0.0568925, -0.0529362", \
            "-0.0455426, -0.0551267, -0.0601152, -0.0629186, -0.0653499, -0.0658331, -0.064883, -0.0633482, -0.0605845, -0.0585435, -0.0543375", \
            "-0.000884083, -0.0176193, -0.0278006, -0.034668, -0.0431836, -0.0480041, -0.0526657, -0.0544494, -0.0552093, -0.0548955, -0.0529715", \
            "0.0478713, 0.0250547, 0.0102869, -0.000222914, -0.0143074, -0.0232781, -0.0337617, -0.0393824, -0.0447434, -0.0470036, -0.0491282", \
            "0.151981, 0.119109, 0.0963749, 0.0793561, 0.0551233, 0.03843, 0.0166601, 0.00307813, -0.0127229, -0.0214366, -0.0351229", \
            "0.261132, 0.220155, 0.190675, 0.167937, 0.134501, 0.110634, 0.0781351, 0.0567091, 0.0299773, 0.0139835, -0.0140636" \
          );
        }
      }
    }
  }
  cell (INVx2_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 51.7372;
    leakage_power () {
      when : "!A";
      value : 74.3383;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 29.1362;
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
      capacitance : 1.29246;
      rise_capacitance : 1.29193;
      fall_capacitance : 1.29246;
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
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "4.66247, 6.67094, 8.63948, 10.5929, 14.4771, 18.3463, 26.0678, 33.7796, 49.1968, 64.6076, 126.243", \
            "6.0996, 8.12759, 10.104, 12.0535, 15.937, 19.8085, 27.5339, 35.2483, 50.6753, 66.0903, 127.73", \
            "8.19902, 10.9184, 13.0575, 15.0245, 18.9235, 22.8057, 30.5478, 38.2741, 53.7048, 69.1277, 130.78", \
            "11.1509, 14.9511, 17.9498, 20.5078, 24.8851, 28.7975, 36.5518, 44.2873, 59.7365, 75.1697, 136.84", \
            "15.2503, 20.5856, 24.8267, 28.4308, 34.5253, 39.7024, 48.5148, 56.3327, 71.8106, 87.2549, 148.951", \
            "18.3528, 24.8107, 29.9973, 34.4204, 41.9043, 48.2321, 58.8983, 67.9871, 83.8674, 99.343, 161.069", \
            "20.9866, 28.3436, 34.2822, 39.3898, 48.041, 55.3692, 67.6774, 78.0942, 95.7763, 111.407, 173.186", \
            "25.4232, 34.2581, 41.4201, 47.6098, 58.1774, 67.174, 82.299, 95.0529, 116.486, 134.708, 197.402", \
            "29.228, 39.2704, 47.419, 54.4853, 66.6025, 76.9673, 94.4624, 109.23, 133.976, 154.876, 221.558" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "5.73891, 9.87899, 14.1861, 18.5304, 27.207, 35.8863, 53.243, 70.5987, 105.317, 140.035, 278.908", \
            "6.85836, 10.7373, 14.5955, 18.8105, 27.2439, 35.9058, 53.2447, 70.6124, 105.323, 140.034, 278.908", \
            "9.26775, 12.5194, 16.3079, 20.1411, 28.2069, 36.4794, 53.4281, 70.6037, 105.326, 140.041, 278.912", \
            "12.947, 17.1619, 20.6012, 24.1692, 31.5383, 39.2704, 55.3534, 71.8789, 105.696, 140.065, 278.911", \
            "18.2878, 24.1535, 28.8978, 33.0289, 40.3124, 47.3808, 62.2006, 77.6508, 109.701, 142.72, 278.99", \
            "22.8027, 29.8167, 35.489, 40.422, 48.9652, 56.4733, 70.6261, 85.3378, 116.054, 147.893, 280.833", \
            "26.7206, 34.7526, 41.2676, 46.8649, 56.5025, 64.9121, 79.6628, 93.8981, 123.567, 154.452, 284.436", \
            "33.6399, 43.3907, 51.211, 58.0143, 69.5854, 79.5714, 96.8239, 111.982, 140.47, 169.909, 294.892", \
            "39.924, 50.9737, 59.9429, 67.663, 80.9469, 92.328, 111.839, 128.764, 158.423, 187.036, 308.079" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "4.36196, 6.15613, 7.9072, 9.64265, 13.1103, 16.5616, 23.4579, 30.3488, 44.1231, 57.894, 112.97", \
            "5.61214, 7.49671, 9.25777, 11.0143, 14.4941, 17.9515, 24.8499, 31.7437, 45.5187, 59.2914, 114.373", \
            "7.32094, 9.93551, 12.026, 13.8202, 17.3102, 20.7854, 27.6944, 34.5996, 48.3843, 62.1613, 117.248", \
            "9.59328, 13.2334, 16.1332, 18.5916, 22.799, 26.4255, 33.3718, 40.2819, 54.0789, 67.8636, 122.965", \
            "12.4319, 17.5251, 21.5758, 25.0481, 30.907, 35.8827, 44.3451, 51.633, 65.4781, 79.2769, 134.395", \
            "14.3385, 20.5007, 25.4298, 29.6606, 36.8252, 42.9086, 53.1725, 61.9059, 76.8331, 90.6796, 145.829", \
            "15.7519, 22.8184, 28.4677, 33.3313, 41.5902, 48.6118, 60.4412, 70.4615, 87.4365, 102.036, 157.265", \
            "17.7881, 26.3076, 33.1623, 39.0627, 49.1209, 57.6932, 72.1739, 84.4225, 105.037, 122.537, 180.108", \
            "19.1798, 28.9114, 36.7399, 43.4942, 55.0414, 64.904, 81.5952, 95.7361, 119.51, 139.609, 202.843" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "4.85868, 8.301, 11.8693, 15.4966, 22.7555, 30.0188, 44.5479, 59.08, 88.1467, 117.218, 233.494", \
            "5.969, 9.20809, 12.4991, 15.8436, 22.9162, 30.0549, 44.575, 59.1008, 88.1584, 117.221, 233.498", \
            "8.41438, 11.0299, 14.1184, 17.2789, 23.9528, 30.7571, 44.8208, 59.163, 88.1594, 117.226, 233.494", \
            "11.57, 15.2179, 18.4596, 21.4516, 27.5201, 33.8826, 47.0831, 60.7303, 88.769, 117.364, 233.498", \
            "16.5371, 21.5414, 25.6728, 29.4331, 36.0865, 42.1244, 54.3505, 67.0274, 93.4352, 120.681, 233.805", \
            "20.9672, 26.9113, 31.7929, 36.0987, 43.6348, 50.4763, 62.8229, 75.0041, 100.243, 126.434, 236.355", \
            "24.8405, 31.6228, 37.1602, 41.9702, 50.4147, 57.961, 71.337, 83.5584, 108.085, 133.444, 240.614", \
            "31.9577, 40.1422, 46.7228, 52.4848, 62.4358, 71.1718, 86.5185, 100.206, 125.018, 149.433, 252.218", \
            "38.3163, 47.7759, 55.3401, 61.8448, 73.1047, 82.907, 100.016, 115.095, 141.989, 166.5, 266.321" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "0.487361, 0.510506, 0.522262, 0.529337, 0.537342, 0.541735, 0.546434, 0.548814, 0.551342, 0.552639, 0.554589", \
            "0.455328, 0.476871, 0.492878, 0.502709, 0.514718, 0.52176, 0.529646, 0.534029, 0.538559, 0.540933, 0.544655", \
            "0.485132, 0.481951, 0.488995, 0.496909, 0.508633, 0.51683, 0.527257, 0.533565, 0.540713, 0.544704, 0.551121", \
            "0.505633, 0.502967, 0.500255, 0.498921, 0.503207, 0.50864, 0.517781, 0.524551, 0.53347, 0.539001, 0.548729", \
            "0.595366, 0.572087, 0.558272, 0.549454, 0.538694, 0.5328, 0.529475, 0.530084, 0.533768, 0.537451, 0.54664", \
            "0.696372, 0.661482, 0.638149, 0.621208, 0.598328, 0.583533, 0.565963, 0.557409, 0.550698, 0.548991, 0.550788", \
            "0.802923, 0.758831, 0.727929, 0.704442, 0.670605, 0.647287, 0.617312, 0.599287, 0.580333, 0.571311, 0.56125", \
            "1.02514, 0.966133, 0.923058, 0.889053, 0.837329, 0.799126, 0.745805, 0.710147, 0.665783, 0.639975, 0.59819", \
            "1.25389, 1.18308, 1.13016, 1.08753, 1.02105, 0.970323, 0.896397, 0.844415, 0.775642, 0.732278, 0.653148" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "-0.153426, -0.133662, -0.124061, -0.118472, -0.11228, -0.10894, -0.105427, -0.103604, -0.101738, -0.100788, -0.0993438", \
            "-0.170965, -0.151705, -0.139887, -0.132158, -0.1228, -0.117418, -0.111481, -0.108284, -0.104929, -0.103189, -0.100499", \
            "-0.179872, -0.168014, -0.157582, -0.149395, -0.13793, -0.130488, -0.121544, -0.116401, -0.110741, -0.1077, -0.102855", \
            "-0.159449, -0.161438, -0.158961, -0.155284, -0.147758, -0.141359, -0.132018, -0.125799, -0.118218, -0.113817, -0.106322", \
            "-0.0836624, -0.105142, -0.116149, -0.122354, -0.127911, -0.129296, -0.127937, -0.12524, -0.120219, -0.116474, -0.10873", \
            "0.00813752, -0.0283943, -0.0501794, -0.0647372, -0.0827012, -0.0928781, -0.102844, -0.106827, -0.108908, -0.108664, -0.10563", \
            "0.107633, 0.0584202, 0.0271349, 0.00508269, -0.0242515, -0.0428478, -0.0645645, -0.0762603, -0.0875748, -0.0924992, -0.0976442", \
            "0.31902, 0.249002, 0.201286, 0.165865, 0.115806, 0.0815176, 0.0369855, 0.00927255, -0.0229873, -0.0408426, -0.0691722", \
            "0.539791, 0.453091, 0.391561, 0.344442, 0.275595, 0.22673, 0.160493, 0.116971, 0.0627579, 0.0303244, -0.0267404" \
          );
        }
      }
    }
  }
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
    cell_leakage_power : 68.9831;
    leakage_power () {
      when : "!A";
      value : 53.9158;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 84.0504;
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
      capacitance : 0.551594;
      rise_capacitance : 0.551594;
      fall_capacitance : 0.536193;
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
            "13.0543, 15.3962, 19.5585, 27.4399, 42.9564, 73.876, 135.658", \
            "14.4399, 16.7646, 20.9146, 28.7929, 44.3072, 75.223, 137.008", \
            "17.1017, 19.4249, 23.5805, 31.4781, 46.9994, 77.9239, 139.71", \
            "21.4407, 23.8312, 28.0289, 35.925, 51.4621, 82.3929, 144.185", \
            "27.3088, 29.8165, 34.0829, 42.0186, 57.5989, 88.5192, 150.306", \
            "34.906, 37.6713, 42.1109, 50.053, 65.5688, 96.5529, 158.335", \
            "44.2324, 47.4719, 52.3574, 60.4706, 75.9275, 106.806, 168.614" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.73054, 11.8296, 20.2282, 37.3286, 71.9776, 141.675, 281.26", \
            "7.91943, 12.011, 20.2354, 37.3619, 71.9886, 141.672, 281.262", \
            "7.88526, 12.1043, 20.333, 37.3818, 71.9958, 141.678, 281.261", \
            "8.7574, 12.6641, 20.6996, 37.5628, 72.0658, 141.686, 281.261", \
            "10.0348, 13.6543, 21.4713, 38.1118, 72.3453, 141.835, 281.301", \
            "11.9585, 15.6154, 22.9147, 38.9819, 72.8579, 142.062, 281.478", \
            "15.2204, 18.8401, 25.784, 40.9476, 73.9166, 142.559, 281.713" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.5796, 15.8598, 19.7545, 26.8997, 40.7903, 68.4094, 123.583", \
            "14.995, 17.2776, 21.1707, 28.3246, 42.2108, 69.8243, 124.999", \
            "17.9351, 20.2001, 24.0949, 31.241, 45.139, 72.7618, 127.938", \
            "22.9609, 25.3175, 29.284, 36.4577, 50.3581, 77.9828, 133.166", \
            "30.1285, 32.6767, 36.8224, 44.1372, 58.1002, 85.7021, 140.866", \
            "40.0677, 42.921, 47.3672, 54.8468, 68.8252, 96.4909, 151.633", \
            "53.8855, 57.1625, 62.1328, 70.0332, 84.0994, 111.656, 166.815" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "7.21812, 10.681, 17.6608, 31.8431, 60.6848, 118.938, 235.861", \
            "7.41697, 10.7994, 17.7151, 31.8648, 60.6891, 118.931, 235.861", \
            "7.51317, 10.9008, 17.8301, 31.9196, 60.7033, 118.943, 235.86", \
            "8.3104, 11.4657, 18.2293, 32.1375, 60.7897, 118.96, 235.865", \
            "9.58414, 12.8088, 19.3518, 32.958, 61.2777, 119.169, 235.9", \
            "11.9103, 15.0084, 21.2017, 34.3465, 62.1674, 119.615, 236.142", \
            "15.0836, 18.3036, 24.3888, 36.8082, 63.7312, 120.406, 236.494" \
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
            "0.44812, 0.47064, 0.492351, 0.507435, 0.515929, 0.520366, 0.522618", \
            "0.448295, 0.472533, 0.494829, 0.511092, 0.522011, 0.527295, 0.530085", \
            "0.41623, 0.431905, 0.454039, 0.4768, 0.486203, 0.493335, 0.497049", \
            "0.427242, 0.430528, 0.450406, 0.470542, 0.486736, 0.496717, 0.502202", \
            "0.439035, 0.444523, 0.458479, 0.475828, 0.493885, 0.507177, 0.515126", \
            "0.504446, 0.500232, 0.505757, 0.519171, 0.536519, 0.551813, 0.562612", \
            "0.661101, 0.646554, 0.640244, 0.644317, 0.656746, 0.671963, 0.684686" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "0.85792, 0.879079, 0.89781, 0.91001, 0.91693, 0.920382, 0.922136", \
            "0.844622, 0.864286, 0.883172, 0.896349, 0.904262, 0.9082, 0.910308", \
            "0.832168, 0.849854, 0.869179, 0.885213, 0.895443, 0.90099, 0.903861", \
            "0.83191, 0.845299, 0.863107, 0.880811, 0.894061, 0.902095, 0.906474", \
            "0.855994, 0.862022, 0.875703, 0.893076, 0.90872, 0.919596, 0.926008", \
            "0.930012, 0.925784, 0.931787, 0.945257, 0.960932, 0.973917, 0.982547", \
            "1.10365, 1.08194, 1.07566, 1.08099, 1.09311, 1.10635, 1.11693" \
          );
        }
      }
    }
  }
}
