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
            "0.189698, 0.192038, 0.193471, 0.195111, 0.196027, 0.197009, 0.197527, 0.19833, 0.198683, 0.198809", \
            "0.183154, 0.186282, 0.188368, 0.190947, 0.19248, 0.194199, 0.195132, 0.196651, 0.19741, 0.197752", \
            "0.178704, 0.181585, 0.183799, 0.186958, 0.189052, 0.191634, 0.193152, 0.195765, 0.197221, 0.197905", \
            "0.17776, 0.178955, 0.180408, 0.182969, 0.185031, 0.188004, 0.19, 0.193907, 0.196343, 0.19769", \
            "0.184787, 0.184109, 0.183775, 0.183816, 0.184442, 0.186047, 0.187558, 0.191552, 0.194817, 0.196934", \
            "0.195479, 0.193293, 0.191817, 0.189986, 0.189025, 0.188583, 0.188909, 0.191243, 0.194227, 0.196484", \
            "0.20789, 0.204504, 0.201982, 0.198526, 0.196311, 0.193853, 0.192806, 0.192637, 0.194454, 0.196433", \
            "0.235253, 0.229993, 0.225834, 0.21958, 0.215097, 0.209098, 0.205355, 0.199271, 0.197264, 0.197527", \
            "0.264477, 0.257726, 0.252243, 0.243703, 0.237273, 0.228137, 0.221943, 0.209716, 0.202821, 0.200102" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("0.72, 1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 23.04, 46.08");
          values ( \
            "-0.0309284, -0.0277435, -0.0264016, -0.0256672, -0.0248873, -0.0244806, -0.0240649, -0.0238558, -0.0235542, -0.0234442", \
            "-0.0359898, -0.0312941, -0.0290853, -0.0278131, -0.0264142, -0.0256627, -0.024879, -0.0244765, -0.0238691, -0.0236011", \
            "-0.041718, -0.0362579, -0.0331991, -0.0312787, -0.0290211, -0.0277446, -0.0263584, -0.0256223, -0.0244741, -0.0239144", \
            "-0.0451809, -0.0409984, -0.0379108, -0.0356651, -0.0326949, -0.0308489, -0.0286985, -0.0274925, -0.0255096, -0.0244658", \
            "-0.0409329, -0.0404978, -0.0392275, -0.0378619, -0.0354847, -0.0336683, -0.0312123, -0.0296691, -0.026858, -0.025217", \
            "-0.0318295, -0.0344626, -0.0352027, -0.0351852, -0.0343683, -0.033332, -0.0315213, -0.0301823, -0.0273988, -0.0255843", \
            "-0.0206627, -0.0258475, -0.0284046, -0.0297357, -0.0307204, -0.0307719, -0.0301154, -0.0293265, -0.0272029, -0.0255716", \
            "0.0047902, -0.00459774, -0.010291, -0.0140798, -0.0186542, -0.0211479, -0.023481, -0.0243907, -0.0249061, -0.0245117", \
            "0.0326109, 0.0197736, 0.0113932, 0.00542681, -0.00250057, -0.00746225, -0.0131433, -0.0161573, -0.0204518, -0.0221951" \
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
            "0.2965, 0.301637, 0.304682, 0.308077, 0.309916, 0.311867, 0.312877, 0.314411, 0.315137, 0.315387", \
            "0.283553, 0.290246, 0.294615, 0.299912, 0.302985, 0.306391, 0.30822, 0.311142, 0.312643, 0.313289", \
            "0.275513, 0.28145, 0.285957, 0.2923, 0.296463, 0.301551, 0.304512, 0.309513, 0.312311, 0.313675", \
            "0.275503, 0.277288, 0.28, 0.284976, 0.288988, 0.294763, 0.298623, 0.306103, 0.310777, 0.313316", \
            "0.290667, 0.288874, 0.287969, 0.287641, 0.288629, 0.291531, 0.294345, 0.301835, 0.308012, 0.311927", \
            "0.31305, 0.30807, 0.304721, 0.300606, 0.298374, 0.297081, 0.297482, 0.301595, 0.307006, 0.311174", \
            "0.338615, 0.33114, 0.325643, 0.318138, 0.313355, 0.307986, 0.30559, 0.304636, 0.307706, 0.311219", \
            "0.394502, 0.383127, 0.374234, 0.361003, 0.351571, 0.339019, 0.331186, 0.318281, 0.313638, 0.313605", \
            "0.45386, 0.439398, 0.427777, 0.409852, 0.396451, 0.377511, 0.364739, 0.339486, 0.324944, 0.31903" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 120, 160, 240, 320");
          index_2 ("1.44, 2.16, 2.88, 4.32, 5.76, 8.64, 11.52, 17.28, 23.04, 46.08, 92.16");
          values ( \
            "-0.0628745, -0.0583962, -0.0558244, -0.0530056, -0.0514989, -0.049928, -0.0491204, -0.0483029, -0.0478948, -0.0473116, -0.0471039", \
            "-0.0730235, -0.0667913, -0.0628731, -0.0582768, -0.055684, -0.052876, -0.0513883, -0.0498474, -0.0490606, -0.0478874, -0.0473746", \
            "-0.0839692, -0.0773651, -0.0725951, -0.0663257, -0.0624443, -0.0579374, -0.0554164, -0.0527007, -0.0512691, -0.0490507, -0.0479788", \
            "-0.0896195, -0.0852897, -0.0814209, -0.0752822, -0.0708245, -0.0649649, -0.0613464, -0.0571587, -0.0548237, -0.0510053, -0.0490103", \
            "-0.0793773, -0.0798282, -0.0792891, -0.0770819, -0.0745417, -0.0700207, -0.0665415, -0.0618358, -0.0588851, -0.0535296, -0.0504212", \
            "-0.0600034, -0.0640458, -0.0663662, -0.0683536, -0.0686189, -0.0673406, -0.0654873, -0.0621459, -0.0596488, -0.0544433, -0.0510579", \
            "-0.0367615, -0.0437318, -0.0484618, -0.0542075, -0.0572489, -0.0596684, -0.060044, -0.0590705, -0.057709, -0.0539002, -0.0509425", \
            "0.015574, 0.00385667, -0.0048774, -0.0170907, -0.0251709, -0.0349145, -0.0402611, -0.0453602, -0.0474502, -0.0490345, -0.0486506", \
            "0.0723406, 0.0567905, 0.0447357, 0.0269995, 0.0144646, -0.0021064, -0.0124556, -0.0243267, -0.030666, -0.039895, -0.0438638" \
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
            "0.269551, 0.281501, 0.291075, 0.296804, 0.29972, 0.301061, 0.301601", \
            "0.265939, 0.277776, 0.287608, 0.293545, 0.296454, 0.297802, 0.29834", \
            "0.260054, 0.271191, 0.281446, 0.288318, 0.291894, 0.29353, 0.294153", \
            "0.250943, 0.260688, 0.271295, 0.279941, 0.285288, 0.287985, 0.289194", \
            "0.246442, 0.253925, 0.263505, 0.273077, 0.280346, 0.284707, 0.286902", \
            "0.257695, 0.261423, 0.26832, 0.277085, 0.285518, 0.291618, 0.295174", \
            "0.2968, 0.295338, 0.297862, 0.303931, 0.31164, 0.31882, 0.323832" \
          );
        }
        fall_power (energy_template) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
            "0.510317, 0.521918, 0.531131, 0.536754, 0.539755, 0.541237, 0.54191", \
            "0.505834, 0.517339, 0.526625, 0.532357, 0.535354, 0.536824, 0.537489", \
            "0.500022, 0.511068, 0.520761, 0.527085, 0.530479, 0.532167, 0.532915", \
            "0.492103, 0.502206, 0.512589, 0.520492, 0.525264, 0.527779, 0.528978", \
            "0.490204, 0.49795, 0.507942, 0.517242, 0.523847, 0.52773, 0.529736", \
            "0.504035, 0.507532, 0.515051, 0.524136, 0.532137, 0.537503, 0.540549", \
            "0.548414, 0.544985, 0.547584, 0.554342, 0.562133, 0.568621, 0.572791" \
          );
        }
      }
    }
  }
}
