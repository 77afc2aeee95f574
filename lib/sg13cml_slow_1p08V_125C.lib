library (sg13cml_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
    index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
  }
  power_lut_template (energy_template_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
    index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
  }
  cell (cml_bias_1) {
    area : 329.011;
    cell_leakage_power : 213863;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (VBIAS) {
      direction : output;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (cml_buf_1) {
    area : 48.384;
    cell_leakage_power : 132869;
    leakage_power () {
      when : "!A&A_N";
      value : 132869;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 132869;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0146332;
      rise_capacitance : 0.0146361;
      fall_capacitance : 0.0146303;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0146521;
      rise_capacitance : 0.0146555;
      fall_capacitance : 0.0146486;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.012869;
      rise_capacitance : 0.012869;
      fall_capacitance : 0.012869;
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.075;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0248329, 0.0330134, 0.0534758, 0.0943534, 0.175974", \
            "0.0250908, 0.032249, 0.0516532, 0.091905, 0.173182", \
            "0.0248602, 0.0332819, 0.0521408, 0.0905908, 0.170944", \
            "0.0252105, 0.0338808, 0.0541009, 0.092316, 0.169458", \
            "0.0246002, 0.0340922, 0.0563748, 0.096621, 0.172329");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0361212, 0.0524016, 0.0931688, 0.174679, 0.337589", \
            "0.0423205, 0.0559476, 0.093425, 0.174541, 0.337617", \
            "0.0575961, 0.0673971, 0.10045, 0.176411, 0.337564", \
            "0.0907148, 0.0979278, 0.119985, 0.186588, 0.34043", \
            "0.153989, 0.158758, 0.175344, 0.222715, 0.357454");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0214728, 0.0291841, 0.0496972, 0.0910128, 0.172278", \
            "0.0229987, 0.0285782, 0.0466851, 0.0878913, 0.169515", \
            "0.0266099, 0.0332387, 0.0476925, 0.0855465, 0.167213", \
            "0.0291209, 0.0374555, 0.0557766, 0.0879873, 0.165651", \
            "0.0315414, 0.0410608, 0.0630755, 0.101488, 0.170204");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0335294, 0.052189, 0.0954527, 0.177772, 0.339376", \
            "0.0267728, 0.0446303, 0.0898764, 0.175526, 0.339074", \
            "0.035612, 0.0451083, 0.0869474, 0.170814, 0.337617", \
            "0.0674741, 0.0730815, 0.0951093, 0.172593, 0.33304", \
            "0.133739, 0.137497, 0.151313, 0.197932, 0.342562");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0248329, 0.0330134, 0.0534758, 0.0943534, 0.175974", \
            "0.0250908, 0.032249, 0.0516532, 0.091905, 0.173182", \
            "0.0248602, 0.0332819, 0.0521408, 0.0905908, 0.170944", \
            "0.0252105, 0.0338808, 0.0541009, 0.092316, 0.169458", \
            "0.0246002, 0.0340922, 0.0563748, 0.096621, 0.172329");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0361212, 0.0524016, 0.0931688, 0.174679, 0.337589", \
            "0.0423205, 0.0559476, 0.093425, 0.174541, 0.337617", \
            "0.0575961, 0.0673971, 0.10045, 0.176411, 0.337564", \
            "0.0907148, 0.0979278, 0.119985, 0.186588, 0.34043", \
            "0.153989, 0.158758, 0.175344, 0.222715, 0.357454");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0214728, 0.0291841, 0.0496972, 0.0910128, 0.172278", \
            "0.0229987, 0.0285782, 0.0466851, 0.0878913, 0.169515", \
            "0.0266099, 0.0332387, 0.0476925, 0.0855465, 0.167213", \
            "0.0291209, 0.0374555, 0.0557766, 0.0879873, 0.165651", \
            "0.0315414, 0.0410608, 0.0630755, 0.101488, 0.170204");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0335294, 0.052189, 0.0954527, 0.177772, 0.339376", \
            "0.0267728, 0.0446303, 0.0898764, 0.175526, 0.339074", \
            "0.035612, 0.0451083, 0.0869474, 0.170814, 0.337617", \
            "0.0674741, 0.0730815, 0.0951093, 0.172593, 0.33304", \
            "0.133739, 0.137497, 0.151313, 0.197932, 0.342562");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.0011795, -0.00582604, -0.0174392, -0.0406686, -0.0871287", \
            "-0.00126124, -0.00590778, -0.017522, -0.0407504, -0.0872093", \
            "-0.00138901, -0.00603664, -0.0176541, -0.0408846, -0.0873446", \
            "-0.00163103, -0.00628297, -0.0179069, -0.0411439, -0.0876072", \
            "-0.00209728, -0.00675462, -0.0183893, -0.0416404, -0.0881177");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00113954, -0.005785, -0.0174003, -0.0406297, -0.0870898", \
            "-0.00122236, -0.00586782, -0.017482, -0.0407115, -0.0871715", \
            "-0.00135121, -0.00599884, -0.0176152, -0.0408457, -0.0873068", \
            "-0.00159215, -0.00624409, -0.0178691, -0.0411061, -0.0875694", \
            "-0.0020584, -0.00671574, -0.0183515, -0.0416026, -0.0880799");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.075;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0261066, 0.0342865, 0.054758, 0.0956241, 0.177239", \
            "0.0262283, 0.0334565, 0.0529207, 0.0932254, 0.174526", \
            "0.0262181, 0.0346331, 0.053297, 0.0918784, 0.172281", \
            "0.0264357, 0.0350736, 0.0552654, 0.0934392, 0.170753", \
            "0.0257941, 0.0352679, 0.0575035, 0.0977034, 0.173424");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0379035, 0.0542783, 0.0951211, 0.176594, 0.339573", \
            "0.0434439, 0.0573256, 0.0950148, 0.176556, 0.339572", \
            "0.0581127, 0.0684238, 0.101863, 0.178126, 0.339515", \
            "0.0911426, 0.0982201, 0.121076, 0.188131, 0.34223", \
            "0.154327, 0.15907, 0.17604, 0.223912, 0.359081");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.022653, 0.0303889, 0.050822, 0.0920011, 0.173198", \
            "0.0237658, 0.0295231, 0.0477967, 0.0888935, 0.170413", \
            "0.027536, 0.0341095, 0.0485993, 0.0865835, 0.168135", \
            "0.0301823, 0.0384454, 0.0566714, 0.0889205, 0.166619", \
            "0.0326866, 0.0421668, 0.0640818, 0.102409, 0.171188");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0345928, 0.0528876, 0.0958512, 0.178218, 0.339759", \
            "0.0280345, 0.045729, 0.0906505, 0.176002, 0.339468", \
            "0.0360819, 0.0462593, 0.0878959, 0.171484, 0.338095", \
            "0.0678422, 0.0735542, 0.0963751, 0.173499, 0.33372", \
            "0.133899, 0.137823, 0.151931, 0.199065, 0.343392");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0261066, 0.0342865, 0.054758, 0.0956241, 0.177239", \
            "0.0262283, 0.0334565, 0.0529207, 0.0932254, 0.174526", \
            "0.0262181, 0.0346331, 0.053297, 0.0918784, 0.172281", \
            "0.0264357, 0.0350736, 0.0552654, 0.0934392, 0.170753", \
            "0.0257941, 0.0352679, 0.0575035, 0.0977034, 0.173424");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0379035, 0.0542783, 0.0951211, 0.176594, 0.339573", \
            "0.0434439, 0.0573256, 0.0950148, 0.176556, 0.339572", \
            "0.0581127, 0.0684238, 0.101863, 0.178126, 0.339515", \
            "0.0911426, 0.0982201, 0.121076, 0.188131, 0.34223", \
            "0.154327, 0.15907, 0.17604, 0.223912, 0.359081");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.022653, 0.0303889, 0.050822, 0.0920011, 0.173198", \
            "0.0237658, 0.0295231, 0.0477967, 0.0888935, 0.170413", \
            "0.027536, 0.0341095, 0.0485993, 0.0865835, 0.168135", \
            "0.0301823, 0.0384454, 0.0566714, 0.0889205, 0.166619", \
            "0.0326866, 0.0421668, 0.0640818, 0.102409, 0.171188");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0345928, 0.0528876, 0.0958512, 0.178218, 0.339759", \
            "0.0280345, 0.045729, 0.0906505, 0.176002, 0.339468", \
            "0.0360819, 0.0462593, 0.0878959, 0.171484, 0.338095", \
            "0.0678422, 0.0735542, 0.0963751, 0.173499, 0.33372", \
            "0.133899, 0.137823, 0.151931, 0.199065, 0.343392");
        }
      }
    }
  }
}
