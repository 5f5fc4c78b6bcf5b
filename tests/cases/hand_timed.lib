/* Written for tests/test_sta.py. Every table holds one constant, so each arc's delay and slew are fixed. */
library (hand_timed) {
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
  operating_conditions (typical) {
    process : 1;
    voltage : 0.7;
    temperature : 25;
  }
  default_operating_conditions : typical;
  lu_table_template (constant_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("0.5, 5");
  }

  cell (BUFx2_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.6;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("11, 11", "11, 11");
        }
        cell_fall (constant_2x2) {
          values ("13, 13", "13, 13");
        }
        rise_transition (constant_2x2) {
          values ("7, 7", "7, 7");
        }
        fall_transition (constant_2x2) {
          values ("9, 9", "9, 9");
        }
      }
    }
  }

  cell (INVx1_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.6;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("17, 17", "17, 17");
        }
        cell_fall (constant_2x2) {
          values ("21, 21", "21, 21");
        }
        rise_transition (constant_2x2) {
          values ("10, 10", "10, 10");
        }
        fall_transition (constant_2x2) {
          values ("12, 12", "12, 12");
        }
      }
    }
  }

  cell (AO22x1_ASAP7_75t_R) {
    area : 0.1;
    pin (A1) {
      direction : input;
      capacitance : 0.5;
      max_transition : 320;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.5;
      max_transition : 320;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.5;
      max_transition : 320;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.5;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "((A1 & A2) | (B1 & B2))";
      max_capacitance : 40;
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A2 & !B1 & !B2";
        sdf_cond : "A2 && ~B1 && ~B2";
        cell_rise (constant_2x2) {
          values ("21, 21", "21, 21");
        }
        cell_fall (constant_2x2) {
          values ("23, 23", "23, 23");
        }
        rise_transition (constant_2x2) {
          values ("8, 8", "8, 8");
        }
        fall_transition (constant_2x2) {
          values ("9, 9", "9, 9");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A2 & B1 & !B2";
        sdf_cond : "A2 && B1 && ~B2";
        cell_rise (constant_2x2) {
          values ("25, 25", "25, 25");
        }
        cell_fall (constant_2x2) {
          values ("27, 27", "27, 27");
        }
        rise_transition (constant_2x2) {
          values ("10, 10", "10, 10");
        }
        fall_transition (constant_2x2) {
          values ("11, 11", "11, 11");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A2 & !B1 & B2";
        sdf_cond : "A2 && ~B1 && B2";
        cell_rise (constant_2x2) {
          values ("29, 29", "29, 29");
        }
        cell_fall (constant_2x2) {
          values ("31, 31", "31, 31");
        }
        rise_transition (constant_2x2) {
          values ("12, 12", "12, 12");
        }
        fall_transition (constant_2x2) {
          values ("13, 13", "13, 13");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (constant_2x2) {
          values ("35, 35", "35, 35");
        }
        cell_fall (constant_2x2) {
          values ("37, 37", "37, 37");
        }
        rise_transition (constant_2x2) {
          values ("14, 14", "14, 14");
        }
        fall_transition (constant_2x2) {
          values ("15, 15", "15, 15");
        }
      }
    }
  }

  cell (XOR2xp5_ASAP7_75t_R) {
    area : 0.1;
    pin (A) {
      direction : input;
      capacitance : 0.7;
      max_transition : 320;
    }
    pin (B) {
      direction : input;
      capacitance : 0.7;
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      max_capacitance : 40;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (constant_2x2) {
          values ("41, 41", "41, 41");
        }
        cell_fall (constant_2x2) {
          values ("43, 43", "43, 43");
        }
        rise_transition (constant_2x2) {
          values ("18, 18", "18, 18");
        }
        fall_transition (constant_2x2) {
          values ("20, 20", "20, 20");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "~B";
        cell_rise (constant_2x2) {
          values ("45, 45", "45, 45");
        }
        cell_fall (constant_2x2) {
          values ("47, 47", "47, 47");
        }
        rise_transition (constant_2x2) {
          values ("30, 30", "30, 30");
        }
        fall_transition (constant_2x2) {
          values ("33, 33", "33, 33");
        }
      }
    }
  }
}
