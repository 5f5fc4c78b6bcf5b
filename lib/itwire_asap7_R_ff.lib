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
            "0.304702, 0.308901, 0.33089, 0.328914, 0.332878, 0.334008, 0.335554, 0.338001, 0.337055, 0.337247", \
            "0.310475, 0.298995, 0.307159, 0.321795, 0.32653, 0.324623, 0.32895, 0.32799, 0.327129, 0.336468", \
            "0.3014, 0.312005, 0.307835, 0.312, 0.32199, 0.321199, 0.333018, 0.334135, 0.334219, 0.337729", \
            "0.311855, 0.31088, 0.309914, 0.313768, 0.312936, 0.321978, 0.320115, 0.326759, 0.330906, 0.336265", \
            "0.355046, 0.344259, 0.333894, 0.328737, 0.325526, 0.326335, 0.323062, 0.326499, 0.329592, 0.334722", \
            "0.404641, 0.38833, 0.3693, 0.358342, 0.351184, 0.34318, 0.337108, 0.334761, 0.334977, 0.336489", \
            "0.457226, 0.436503, 0.410545, 0.394203, 0.382819, 0.36818, 0.358927, 0.349522, 0.345983, 0.341489", \
            "0.567162, 0.53932, 0.502281, 0.477145, 0.45846, 0.432304, 0.414772, 0.392688, 0.380161, 0.359728", \
            "0.680711, 0.64712, 0.601052, 0.568666, 0.543817, 0.507461, 0.481805, 0.447786, 0.426274, 0.38713" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08");
          values ( \
            "-0.075043, -0.0661268, -0.061624, -0.0588102, -0.0558336, -0.0540819, -0.0523908, -0.0514811, -0.0503802, -0.0498604, -0.0490651", \
            "-0.0873126, -0.0760583, -0.0692065, -0.0655676, -0.0614434, -0.0587039, -0.0554656, -0.0538465, -0.0522501, -0.0516053, -0.0495006", \
            "-0.0907517, -0.0863968, -0.0789961, -0.0748063, -0.0689299, -0.0656186, -0.0605931, -0.0583286, -0.0552141, -0.0536148, -0.0510744", \
            "-0.081542, -0.0817938, -0.0804592, -0.0788381, -0.0750545, -0.0710294, -0.0667201, -0.0628949, -0.0591305, -0.056891, -0.0529333", \
            "-0.0454608, -0.0550198, -0.0600756, -0.0629495, -0.0654434, -0.0656934, -0.0651272, -0.0631687, -0.0605616, -0.0585416, -0.0543346", \
            "-0.000825561, -0.0175334, -0.0277684, -0.0346913, -0.0432406, -0.0479548, -0.0527882, -0.0542049, -0.0551628, -0.0548934, -0.0529683", \
            "0.0479069, 0.0251073, 0.0103072, -0.00023658, -0.0143412, -0.0232497, -0.0338035, -0.0392856, -0.0446783, -0.0470013, -0.0491247", \
            "0.152005, 0.11914, 0.0963871, 0.0793494, 0.0551054, 0.0384464, 0.0166425, 0.00310493, -0.0127001, -0.0214339, -0.035119", \
            "0.261145, 0.220175, 0.190683, 0.167934, 0.134492, 0.110644, 0.0781262, 0.0567246, 0.0299859, 0.0139866, -0.0140593" \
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
            "0.484949, 0.504607, 0.524496, 0.531568, 0.53673, 0.541734, 0.546517, 0.549741, 0.551335, 0.550317, 0.552006", \
            "0.479216, 0.476551, 0.486593, 0.495128, 0.518361, 0.526305, 0.527715, 0.534017, 0.536326, 0.537914, 0.544693", \
            "0.483163, 0.500891, 0.491072, 0.495142, 0.504529, 0.519839, 0.523532, 0.537578, 0.541994, 0.544698, 0.5511", \
            "0.505408, 0.503163, 0.500667, 0.499807, 0.505911, 0.506538, 0.520367, 0.521842, 0.532671, 0.538996, 0.548713", \
            "0.595344, 0.571966, 0.55823, 0.549467, 0.538346, 0.53228, 0.531413, 0.527641, 0.532948, 0.537447, 0.546629", \
            "0.696357, 0.66143, 0.63813, 0.621223, 0.598358, 0.583631, 0.566432, 0.555631, 0.549848, 0.548987, 0.550778", \
            "0.802897, 0.758796, 0.727917, 0.704451, 0.670625, 0.647273, 0.617155, 0.598783, 0.579555, 0.571307, 0.561241", \
            "1.02514, 0.966122, 0.923054, 0.889056, 0.837334, 0.799122, 0.745808, 0.710208, 0.665581, 0.639971, 0.598181", \
            "1.25389, 1.18308, 1.13016, 1.08753, 1.02105, 0.970323, 0.896395, 0.844414, 0.775674, 0.732274, 0.653139" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 34.56, 46.08, 92.16");
          values ( \
            "-0.150714, -0.132559, -0.124038, -0.118385, -0.112334, -0.10894, -0.105573, -0.10394, -0.101734, -0.100373, -0.0986678", \
            "-0.171443, -0.153436, -0.137889, -0.132556, -0.122689, -0.117145, -0.111679, -0.108284, -0.105344, -0.103938, -0.0998989", \
            "-0.179963, -0.171114, -0.15651, -0.148962, -0.137954, -0.130436, -0.121643, -0.116292, -0.110751, -0.107697, -0.10285", \
            "-0.159205, -0.161095, -0.158815, -0.15558, -0.147772, -0.141389, -0.132021, -0.125688, -0.118086, -0.113814, -0.106316", \
            "-0.0835843, -0.105056, -0.116115, -0.122379, -0.127992, -0.129142, -0.12798, -0.125529, -0.120263, -0.11647, -0.108724", \
            "0.00816768, -0.0283301, -0.0501508, -0.064756, -0.082747, -0.092838, -0.102959, -0.106647, -0.10903, -0.10866, -0.105624", \
            "0.107679, 0.0584729, 0.0271541, 0.00507259, -0.0242783, -0.0428227, -0.0645953, -0.0761753, -0.0875911, -0.0924947, -0.0976376", \
            "0.319032, 0.249029, 0.201298, 0.165862, 0.115793, 0.0815333, 0.0369733, 0.00929467, -0.022969, -0.0408376, -0.0691648", \
            "0.53981, 0.453112, 0.39157, 0.344442, 0.27559, 0.226741, 0.160488, 0.116986, 0.0627659, 0.0303302, -0.0267322" \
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
            "0.452324, 0.496653, 0.473184, 0.507461, 0.565503, 0.454306, 0.415809", \
            "0.509053, 0.459474, 0.421155, 0.566707, 0.521743, 0.392236, 0.632002", \
            "0.39724, 0.423878, 0.4583, 0.481856, 0.46697, 0.493349, 0.497014", \
            "0.429368, 0.424454, 0.450635, 0.47033, 0.486072, 0.496713, 0.502186", \
            "0.439015, 0.444517, 0.458455, 0.475455, 0.494177, 0.507173, 0.515116", \
            "0.50445, 0.500254, 0.505742, 0.519197, 0.536565, 0.551808, 0.562603", \
            "0.661108, 0.646561, 0.640234, 0.644324, 0.65676, 0.671955, 0.684676" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "0.856, 0.860795, 0.911299, 0.909972, 0.88703, 0.956102, 0.92213", \
            "0.872413, 0.858216, 0.837529, 0.93702, 0.904059, 0.784172, 1.05199", \
            "0.812485, 0.836237, 0.878979, 0.864343, 0.855955, 0.901066, 0.903868", \
            "0.833357, 0.839016, 0.863107, 0.881407, 0.895418, 0.902098, 0.906478", \
            "0.855996, 0.862023, 0.875703, 0.893079, 0.908721, 0.919597, 0.926013", \
            "0.930014, 0.925785, 0.931789, 0.945261, 0.960936, 0.973919, 0.982553", \
            "1.10365, 1.08194, 1.07566, 1.08099, 1.09312, 1.10636, 1.11694" \
          );
        }
      }
    }
  }
}
