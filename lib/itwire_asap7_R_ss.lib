/* itwire characterise of ci.toml: ngspice runs on the kit's netlists */
library (itwire_asap7_R_ss) {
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
  nom_voltage : 0.63;
  nom_temperature : 100;
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  operating_conditions (ss) {
    process : 1;
    voltage : 0.63;
    temperature : 100;
  }
  default_operating_conditions : ss;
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
    cell_leakage_power : 537.499;
    leakage_power () {
      when : "!A";
      value : 268.32;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 806.678;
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
      capacitance : 0.547575;
      rise_capacitance : 0.547575;
      fall_capacitance : 0.525541;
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
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "9.96009, 12.4291, 14.8724, 19.7179, 24.5431, 34.1666, 43.7734, 82.1629, 158.901, 312.359", \
            "11.394, 13.8911, 16.3463, 21.202, 26.0502, 35.6873, 45.3023, 83.7117, 160.461, 313.923", \
            "14.4911, 16.9657, 19.4135, 24.3096, 29.1604, 38.8288, 48.464, 86.9026, 163.671, 317.145", \
            "19.927, 23.0355, 25.686, 30.5749, 35.4344, 45.1181, 54.7698, 93.2513, 170.051, 323.545", \
            "27.1253, 31.7404, 35.6948, 42.3603, 47.9804, 57.789, 67.4493, 105.968, 182.806, 336.329", \
            "32.1889, 38.003, 42.9805, 51.3854, 58.4515, 70.2204, 80.1665, 118.715, 195.575, 349.115", \
            "36.1519, 42.9643, 48.8218, 58.7238, 67.0554, 80.9026, 92.4492, 131.477, 208.356, 361.91", \
            "42.2578, 50.679, 57.9803, 70.4022, 80.8982, 98.3602, 112.893, 156.987, 233.938, 387.511", \
            "46.9353, 56.6557, 65.1356, 79.6371, 91.952, 112.52, 129.654, 181.345, 259.528, 413.128" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "14.4885, 19.73, 24.9749, 35.4903, 45.994, 67.0122, 88.0298, 172.1, 340.243, 676.537", \
            "14.6402, 19.7867, 25.025, 35.4981, 46.0025, 67.0234, 88.0374, 172.105, 340.247, 676.535", \
            "16.1382, 20.799, 25.7701, 35.8203, 46.1045, 67.0245, 88.0331, 172.104, 340.245, 676.536", \
            "20.9708, 25.0858, 29.4222, 38.6458, 48.2172, 68.1036, 88.4552, 172.105, 340.245, 676.535", \
            "31.2963, 35.932, 39.7657, 47.7578, 56.2766, 74.4303, 93.386, 173.307, 340.246, 676.535", \
            "39.4817, 45.1827, 50.1502, 58.4708, 66.3678, 83.2315, 101.074, 177.632, 340.666, 676.534", \
            "46.549, 53.2792, 59.0516, 68.8872, 77.2315, 93.1912, 110.174, 183.828, 343.05, 676.535", \
            "58.6976, 67.1491, 74.4081, 86.7167, 97.1335, 114.693, 130.489, 199.56, 352.076, 677.546", \
            "69.2083, 79.1361, 87.7053, 102.159, 114.36, 134.82, 152.112, 217.968, 364.747, 682.582" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "8.39954, 12.2488, 16.0509, 19.8378, 27.3951, 34.9435, 50.029, 65.1092, 125.417, 246.021", \
            "9.96238, 13.8318, 17.6486, 21.4446, 29.0143, 36.571, 51.6638, 66.7484, 127.062, 247.67", \
            "13.2018, 17.107, 20.9491, 24.7643, 32.3547, 39.9212, 55.0289, 70.1219, 130.45, 251.063", \
            "18.6232, 23.6174, 27.5818, 31.4097, 39.0202, 46.6016, 61.7267, 76.8318, 137.18, 257.806", \
            "26.3475, 33.7083, 39.4448, 44.2805, 52.4143, 60.0097, 75.1487, 90.2641, 150.633, 271.275", \
            "32.2761, 41.5147, 48.7191, 54.7882, 64.9132, 73.3999, 88.6084, 103.726, 164.1, 284.748", \
            "37.2482, 48.0904, 56.5694, 63.7076, 75.6021, 85.5377, 102.076, 117.207, 177.583, 298.229", \
            "45.5471, 59.0998, 69.7287, 78.7073, 93.6605, 106.129, 126.775, 143.981, 204.582, 325.211", \
            "52.5272, 68.3315, 80.7973, 91.3384, 108.932, 123.601, 147.856, 168.006, 231.602, 352.221" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "10.4045, 17.9795, 25.5334, 33.0849, 48.2167, 63.3399, 93.5912, 123.843, 244.85, 486.869", \
            "10.7432, 18.0399, 25.5585, 33.0899, 48.2386, 63.3598, 93.5984, 123.849, 244.853, 486.871", \
            "12.0686, 18.8768, 25.9923, 33.3397, 48.2283, 63.3503, 93.601, 123.851, 244.855, 486.871", \
            "16.5488, 22.354, 28.7758, 35.5194, 49.5355, 64.0252, 93.6546, 123.853, 244.854, 486.872", \
            "24.9291, 31.6886, 37.3063, 43.1875, 55.7667, 69.0558, 96.8399, 125.575, 244.85, 486.871", \
            "32.033, 40.0394, 46.7127, 52.5269, 64.1177, 76.4647, 102.66, 130.128, 245.842, 486.87", \
            "38.3796, 47.6568, 55.201, 61.8091, 73.4027, 85.052, 109.954, 136.282, 248.767, 486.87", \
            "49.7497, 61.2282, 70.4063, 78.3057, 91.9728, 103.892, 126.967, 151.474, 258.244, 489.096", \
            "59.9629, 73.4442, 84.0528, 93.1406, 108.686, 122.149, 145.657, 168.896, 270.842, 495.19" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.08, 1.44, 2.16, 2.88, 4.32, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.189262, 0.189795, 0.191238, 0.196017, 0.19702, 0.196638, 0.197454, 0.194832, 0.164897, 0.0385696", \
            "0.184094, 0.186608, 0.188092, 0.189418, 0.190776, 0.195042, 0.196211, 0.19418, 0.165856, 0.0465319", \
            "0.179584, 0.182684, 0.184919, 0.187359, 0.188712, 0.190793, 0.193764, 0.19528, 0.173355, 0.0632766", \
            "0.177379, 0.178269, 0.179675, 0.182703, 0.185227, 0.188491, 0.189593, 0.192729, 0.18164, 0.0918237", \
            "0.184731, 0.184046, 0.183742, 0.183683, 0.184563, 0.186378, 0.187272, 0.19105, 0.189256, 0.131649", \
            "0.195446, 0.193242, 0.191764, 0.189972, 0.18905, 0.188814, 0.188673, 0.190868, 0.19211, 0.156341", \
            "0.207866, 0.204469, 0.201944, 0.198507, 0.196306, 0.193943, 0.192623, 0.192292, 0.193623, 0.1718", \
            "0.23524, 0.229975, 0.225813, 0.219568, 0.215092, 0.209091, 0.205313, 0.198958, 0.197082, 0.188267", \
            "0.26447, 0.257715, 0.25223, 0.243693, 0.237265, 0.228128, 0.221919, 0.20947, 0.202727, 0.196589" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "-0.030849, -0.0273914, -0.0265312, -0.0257928, -0.0248524, -0.0244796, -0.0240605, -0.0238816, -0.023491, -0.0233702", \
            "-0.0361815, -0.0311606, -0.0284178, -0.0271161, -0.0267366, -0.0260545, -0.0247132, -0.0244745, -0.0235637, -0.023659", \
            "-0.0418957, -0.0367252, -0.0333515, -0.0311573, -0.0287431, -0.0279498, -0.0260974, -0.0259163, -0.0244727, -0.0239126", \
            "-0.044983, -0.0406976, -0.0378052, -0.0357464, -0.0328835, -0.0307079, -0.0288779, -0.0272849, -0.0255085, -0.0244636", \
            "-0.0408848, -0.0404101, -0.0391675, -0.0379051, -0.0355778, -0.0336004, -0.0312915, -0.0295822, -0.0268566, -0.0252146", \
            "-0.0317931, -0.034406, -0.0351804, -0.0352081, -0.0344483, -0.0332765, -0.0315836, -0.0301148, -0.0273974, -0.0255818", \
            "-0.0206385, -0.0258108, -0.028391, -0.0297456, -0.0307651, -0.0307254, -0.0301622, -0.0292769, -0.0272012, -0.0255689", \
            "0.00480486, -0.00457579, -0.0102828, -0.0140842, -0.0186674, -0.0211314, -0.0235191, -0.0243527, -0.0249041, -0.0245088", \
            "0.0326208, 0.0197879, 0.011399, 0.00542483, -0.00250724, -0.00745398, -0.0131581, -0.0161237, -0.0204496, -0.0221918" \
          );
        }
      }
    }
  }
  cell (INVx2_ASAP7_75t_R) {
    area : 0.05832;
    cell_leakage_power : 1075;
    leakage_power () {
      when : "!A";
      value : 536.64;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1613.36;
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
      capacitance : 1.05545;
      rise_capacitance : 1.05545;
      fall_capacitance : 1.01505;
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
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "9.25526, 11.7314, 14.1829, 19.0372, 23.8668, 33.5003, 43.1198, 81.5542, 158.387, 312.034", \
            "10.7083, 13.1813, 15.6527, 20.5308, 25.3688, 35.0213, 44.6525, 83.1031, 159.947, 313.597", \
            "13.7845, 16.2839, 18.7432, 23.6236, 28.4926, 38.1674, 47.8114, 86.2964, 163.157, 316.819", \
            "18.9473, 22.2281, 25.0024, 29.8934, 34.7674, 44.4583, 54.1183, 92.6461, 169.538, 323.218", \
            "25.6869, 30.5495, 34.6586, 41.5152, 47.2532, 57.1264, 66.8008, 105.363, 182.292, 336", \
            "30.4006, 36.5031, 41.6808, 50.3259, 57.5389, 69.4875, 79.5169, 118.108, 195.059, 348.784", \
            "34.0749, 41.2148, 47.2927, 57.4746, 65.9789, 80.0409, 91.7189, 130.867, 207.837, 361.575", \
            "39.7133, 48.5186, 56.0787, 68.8404, 79.5469, 97.2786, 111.971, 156.368, 233.413, 387.171", \
            "44.0081, 54.1597, 62.9314, 77.8103, 90.3705, 111.246, 128.569, 180.633, 258.993, 412.781" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "13.1186, 18.3969, 23.6699, 34.1992, 44.7492, 65.8338, 86.9195, 171.269, 339.97, 677.377", \
            "13.3339, 18.4368, 23.7051, 34.2366, 44.7562, 65.8474, 86.9176, 171.273, 339.973, 677.375", \
            "15.0492, 19.658, 24.5336, 34.5593, 44.8997, 65.834, 86.933, 171.274, 339.973, 677.376", \
            "20.0703, 24.011, 28.3414, 37.5097, 47.1071, 66.984, 87.4068, 171.272, 339.973, 677.376", \
            "29.9389, 34.8406, 38.8389, 46.7901, 55.3269, 73.4208, 92.4121, 172.521, 339.973, 677.376", \
            "37.846, 43.8145, 48.9726, 57.6012, 65.4502, 82.3209, 100.159, 176.895, 340.411, 677.376", \
            "44.5687, 51.6548, 57.6726, 67.8033, 76.3629, 92.3355, 109.312, 183.133, 342.827, 677.375", \
            "56.206, 65.1159, 72.6665, 85.3331, 95.9712, 113.838, 129.714, 198.935, 351.893, 678.405", \
            "66.3218, 76.7379, 85.6243, 100.518, 112.985, 133.786, 151.283, 217.386, 364.606, 683.463" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "7.8489, 9.79055, 11.7081, 15.5178, 19.3113, 26.8781, 34.435, 49.5389, 64.6378, 125.022, 245.776", \
            "9.3936, 11.3513, 13.2824, 17.1131, 20.9197, 28.5002, 36.0644, 51.173, 66.2785, 126.667, 247.424", \
            "12.655, 14.6299, 16.5772, 20.4219, 24.24, 31.837, 39.4124, 54.5414, 69.6506, 130.053, 250.817", \
            "17.7983, 20.6161, 23.0068, 27.0552, 30.8882, 38.505, 46.0935, 61.2401, 76.3613, 136.783, 257.559", \
            "25.1432, 29.3036, 32.8312, 38.7233, 43.658, 51.8991, 59.5037, 74.6619, 89.7945, 150.236, 271.026", \
            "30.7497, 35.9877, 40.4093, 47.8208, 54.0172, 64.2903, 72.8669, 88.1174, 103.256, 163.702, 284.497", \
            "35.4701, 41.5918, 46.7997, 55.5088, 62.7988, 74.8717, 84.9157, 101.58, 116.733, 177.183, 297.976", \
            "43.3501, 50.9794, 57.476, 68.4025, 77.5616, 92.7426, 105.347, 126.156, 143.467, 204.176, 324.954", \
            "49.9721, 58.8526, 66.4419, 79.2435, 89.9944, 107.847, 122.68, 147.13, 167.397, 231.188, 351.958" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "9.45768, 13.2631, 17.0718, 24.6744, 32.2729, 47.4954, 62.7151, 93.151, 123.59, 245.349, 488.868", \
            "9.74795, 13.3559, 17.108, 24.7227, 32.3211, 47.5046, 62.7282, 93.1545, 123.601, 245.353, 488.869", \
            "11.4195, 14.6608, 18.0671, 25.1784, 32.52, 47.5238, 62.7276, 93.1663, 123.595, 245.351, 488.869", \
            "15.9421, 18.7356, 21.6545, 28.0214, 34.8144, 48.8998, 63.4298, 93.2391, 123.598, 245.349, 488.87", \
            "23.8878, 27.6332, 30.9795, 36.6973, 42.5951, 55.2151, 68.5482, 96.4885, 125.379, 245.352, 488.87", \
            "30.81, 35.3015, 39.2347, 46.0444, 51.9946, 63.5999, 76.0208, 102.344, 129.98, 246.367, 488.868", \
            "36.9491, 42.1854, 46.65, 54.4203, 61.1363, 72.9121, 84.6557, 109.68, 136.162, 249.312, 488.868", \
            "47.937, 54.4566, 59.9771, 69.4154, 77.4614, 91.3719, 103.502, 126.75, 151.406, 258.838, 491.118", \
            "57.8255, 65.479, 71.9723, 82.8815, 92.1741, 107.993, 121.641, 145.428, 168.853, 271.46, 497.233" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "0.2961, 0.299842, 0.303049, 0.308648, 0.310481, 0.31165, 0.312746, 0.308439, 0.246426, -0.0128714", \
            "0.284413, 0.290667, 0.294257, 0.298022, 0.300982, 0.307269, 0.309218, 0.306339, 0.250397, 0.00287582", \
            "0.276299, 0.28296, 0.287471, 0.292803, 0.296046, 0.300634, 0.305077, 0.307344, 0.264053, 0.0378101", \
            "0.275695, 0.276358, 0.279024, 0.284624, 0.289221, 0.295272, 0.298213, 0.304552, 0.280987, 0.0960478", \
            "0.290615, 0.288834, 0.288078, 0.287512, 0.28877, 0.291925, 0.294008, 0.301297, 0.296696, 0.177517", \
            "0.31302, 0.308022, 0.304668, 0.300606, 0.298359, 0.297345, 0.297182, 0.301211, 0.302682, 0.228266", \
            "0.338593, 0.331106, 0.325605, 0.318113, 0.313329, 0.308035, 0.305353, 0.304259, 0.306003, 0.260183", \
            "0.394489, 0.383108, 0.374212, 0.360984, 0.351554, 0.338986, 0.331143, 0.317893, 0.313266, 0.294309", \
            "0.453852, 0.439385, 0.427762, 0.409836, 0.396432, 0.377484, 0.364699, 0.339155, 0.324749, 0.311668" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "-0.0629245, -0.0585439, -0.0559613, -0.052955, -0.0514473, -0.0499469, -0.0491192, -0.0483635, -0.0480513, -0.0471042, -0.0468942", \
            "-0.073143, -0.0671123, -0.0627937, -0.0578525, -0.0553442, -0.052972, -0.0514468, -0.0498485, -0.0490583, -0.0479989, -0.0471425", \
            "-0.082187, -0.0777908, -0.073173, -0.0664064, -0.0623905, -0.0578708, -0.0554394, -0.0527038, -0.0512481, -0.0490481, -0.0479746", \
            "-0.0894308, -0.0845193, -0.0815439, -0.0752221, -0.0708625, -0.0650254, -0.0613094, -0.0571993, -0.054763, -0.0510028, -0.049006", \
            "-0.0793354, -0.0797638, -0.079212, -0.0769999, -0.0745703, -0.0700172, -0.0665518, -0.0618131, -0.058902, -0.0535268, -0.0504167", \
            "-0.059971, -0.0639995, -0.0663179, -0.0683342, -0.0686398, -0.067404, -0.0654953, -0.0621145, -0.0596731, -0.0544403, -0.0510529", \
            "-0.0367411, -0.0437017, -0.0484307, -0.0541954, -0.0572556, -0.0597147, -0.0600055, -0.0590284, -0.0577513, -0.0538969, -0.0509372", \
            "0.0155874, 0.00387527, -0.00485837, -0.0170825, -0.025173, -0.0349228, -0.0402463, -0.0453847, -0.0474976, -0.0490306, -0.0486449", \
            "0.0723504, 0.0568035, 0.0447489, 0.027006, 0.0144649, -0.00210959, -0.0124475, -0.0243369, -0.0306445, -0.0398903, -0.0438576" \
          );
        }
      }
    }
  }
  cell (BUFx2_ASAP7_75t_R) {
    area : 0.0729;
    cell_leakage_power : 1433.41;
    leakage_power () {
      when : "!A";
      value : 1792.34;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1074.48;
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
      capacitance : 0.442992;
      rise_capacitance : 0.442992;
      fall_capacitance : 0.427827;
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
            "25.8011, 31.3217, 41.3957, 60.8575, 99.4201, 176.363, 330.154", \
            "27.3476, 32.8666, 42.939, 62.4002, 100.957, 177.9, 331.691", \
            "30.5662, 36.0684, 46.1458, 65.6157, 104.187, 181.131, 334.924", \
            "37.0232, 42.5047, 52.585, 72.0788, 110.676, 187.636, 341.437", \
            "48.4857, 54.063, 64.1412, 83.6302, 122.242, 199.22, 353.034", \
            "65.2862, 71.1723, 81.4398, 101.004, 139.562, 216.506, 370.307", \
            "89.1599, 95.7699, 106.434, 125.985, 164.544, 241.48, 395.173" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "17.408, 27.4512, 47.982, 89.7179, 173.941, 342.907, 680.995", \
            "17.4832, 27.4812, 48.0222, 89.7297, 173.944, 342.905, 680.996", \
            "17.5529, 27.5517, 47.9944, 89.7195, 173.94, 342.909, 680.995", \
            "17.6694, 27.6271, 48.0203, 89.727, 173.942, 342.909, 680.995", \
            "18.9863, 28.5522, 48.5646, 89.9401, 173.978, 342.909, 680.995", \
            "22.2272, 31.1668, 50.4033, 90.9635, 174.455, 343.073, 680.997", \
            "27.9755, 36.2252, 54.0829, 93.294, 175.612, 343.61, 681.33" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "29.2609, 34.2419, 42.7391, 58.3763, 88.8216, 149.347, 270.222", \
            "30.6728, 35.6586, 44.1589, 59.7934, 90.2346, 150.758, 271.633", \
            "33.6874, 38.6648, 47.1691, 62.8146, 93.2605, 153.787, 274.663", \
            "39.8587, 44.8326, 53.3498, 69.0143, 99.4782, 160.013, 280.895", \
            "51.377, 56.4315, 64.993, 80.6811, 111.16, 171.709, 292.597", \
            "67.4748, 73.0701, 82.1372, 98.14, 128.625, 189.09, 309.938", \
            "88.0205, 94.3937, 104.235, 120.728, 151.441, 212.048, 332.666" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "15.7925, 23.1435, 37.789, 67.4462, 127.71, 249.368, 493.426", \
            "15.8902, 23.2516, 37.8276, 67.4568, 127.719, 249.371, 493.426", \
            "15.9675, 23.2421, 37.8642, 67.4827, 127.71, 249.37, 493.428", \
            "15.9532, 23.3032, 37.8913, 67.4887, 127.718, 249.372, 493.428", \
            "17.3707, 24.2244, 38.4847, 67.7575, 127.798, 249.379, 493.428", \
            "21.1719, 27.7862, 41.4368, 69.7699, 128.882, 249.774, 493.447", \
            "27.1622, 33.637, 46.4767, 73.7118, 131.495, 251.12, 494.143" \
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
            "0.26928, 0.27988, 0.292159, 0.29656, 0.288221, 0.219253, -0.0629205", \
            "0.265312, 0.278007, 0.289257, 0.292149, 0.28926, 0.224281, -0.055108", \
            "0.257333, 0.266802, 0.282793, 0.28516, 0.280329, 0.233606, -0.0164487", \
            "0.252378, 0.263035, 0.270566, 0.281402, 0.286751, 0.25085, 0.0441016", \
            "0.246546, 0.253957, 0.263441, 0.273116, 0.280143, 0.270704, 0.135733", \
            "0.257706, 0.261439, 0.268291, 0.277077, 0.285517, 0.289666, 0.239722", \
            "0.296801, 0.295337, 0.297834, 0.303894, 0.311568, 0.318624, 0.316685" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "0.509783, 0.518673, 0.533421, 0.53675, 0.533424, 0.541217, 0.557062", \
            "0.505816, 0.516639, 0.526653, 0.532338, 0.535339, 0.526603, 0.549836", \
            "0.502462, 0.511056, 0.520762, 0.527084, 0.533548, 0.532157, 0.532878", \
            "0.493164, 0.502201, 0.51259, 0.520492, 0.524752, 0.527774, 0.528955", \
            "0.488782, 0.497952, 0.507943, 0.517252, 0.523907, 0.527731, 0.529726", \
            "0.504036, 0.507534, 0.515053, 0.524117, 0.532129, 0.537506, 0.540548", \
            "0.548416, 0.544988, 0.547586, 0.554342, 0.562134, 0.568626, 0.572797" \
          );
        }
      }
    }
  }
}
