library (sg13cml_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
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
    area : 711.245;
    cell_leakage_power : 427112;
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
    area : 72.576;
    cell_leakage_power : 183398;
    leakage_power () {
      when : "!A&A_N";
      value : 183398;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 183398;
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
      capacitance : 0.015846;
      rise_capacitance : 0.0158484;
      fall_capacitance : 0.0158435;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0158939;
      rise_capacitance : 0.0158974;
      fall_capacitance : 0.0158904;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0452598;
      rise_capacitance : 0.0452598;
      fall_capacitance : 0.0452598;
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
            "0.0216909, 0.0290374, 0.0475497, 0.0846964, 0.159061", \
            "0.0216122, 0.0278829, 0.0452281, 0.0816575, 0.155617", \
            "0.0196258, 0.0274691, 0.0454889, 0.0798137, 0.152654", \
            "0.0205239, 0.0285432, 0.0471546, 0.0820671, 0.151171", \
            "0.0218325, 0.0303471, 0.0505357, 0.0872135, 0.155387");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0328302, 0.0475774, 0.0846613, 0.158896, 0.307515", \
            "0.0407885, 0.0526267, 0.0861663, 0.158802, 0.307499", \
            "0.0585373, 0.0661293, 0.0940965, 0.161812, 0.30741", \
            "0.0949762, 0.100058, 0.117384, 0.173973, 0.311355", \
            "0.159532, 0.162658, 0.174857, 0.213866, 0.331027");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0190229, 0.0253108, 0.0425451, 0.079878, 0.154948", \
            "0.0216242, 0.0259408, 0.0397694, 0.0751294, 0.150656", \
            "0.0248738, 0.0305757, 0.042699, 0.0714485, 0.14615", \
            "0.0264915, 0.0338847, 0.0499254, 0.07742, 0.141922", \
            "0.0272714, 0.0358567, 0.0557087, 0.0900481, 0.150057");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0260106, 0.0427244, 0.0844943, 0.162595, 0.312823", \
            "0.0207349, 0.0327524, 0.0744806, 0.157104, 0.311114", \
            "0.0316734, 0.036151, 0.0665003, 0.148699, 0.306324", \
            "0.0608455, 0.0649905, 0.0780401, 0.145991, 0.298564", \
            "0.124745, 0.12752, 0.138259, 0.169579, 0.304919");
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
            "0.0216909, 0.0290374, 0.0475497, 0.0846964, 0.159061", \
            "0.0216122, 0.0278829, 0.0452281, 0.0816575, 0.155617", \
            "0.0196258, 0.0274691, 0.0454889, 0.0798137, 0.152654", \
            "0.0205239, 0.0285432, 0.0471546, 0.0820671, 0.151171", \
            "0.0218325, 0.0303471, 0.0505357, 0.0872135, 0.155387");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0328302, 0.0475774, 0.0846613, 0.158896, 0.307515", \
            "0.0407885, 0.0526267, 0.0861663, 0.158802, 0.307499", \
            "0.0585373, 0.0661293, 0.0940965, 0.161812, 0.30741", \
            "0.0949762, 0.100058, 0.117384, 0.173973, 0.311355", \
            "0.159532, 0.162658, 0.174857, 0.213866, 0.331027");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0190229, 0.0253108, 0.0425451, 0.079878, 0.154948", \
            "0.0216242, 0.0259408, 0.0397694, 0.0751294, 0.150656", \
            "0.0248738, 0.0305757, 0.042699, 0.0714485, 0.14615", \
            "0.0264915, 0.0338847, 0.0499254, 0.07742, 0.141922", \
            "0.0272714, 0.0358567, 0.0557087, 0.0900481, 0.150057");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0260106, 0.0427244, 0.0844943, 0.162595, 0.312823", \
            "0.0207349, 0.0327524, 0.0744806, 0.157104, 0.311114", \
            "0.0316734, 0.036151, 0.0665003, 0.148699, 0.306324", \
            "0.0608455, 0.0649905, 0.0780401, 0.145991, 0.298564", \
            "0.124745, 0.12752, 0.138259, 0.169579, 0.304919");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00145993, -0.00721035, -0.0215786, -0.05032, -0.107806", \
            "-0.00152087, -0.0072677, -0.021636, -0.0503749, -0.107859", \
            "-0.00161202, -0.00736124, -0.0217295, -0.0504684, -0.107951", \
            "-0.00178118, -0.007534, -0.0219083, -0.0506484, -0.10813", \
            "-0.00210503, -0.00786026, -0.0222417, -0.0509891, -0.108473");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00141313, -0.00716115, -0.0215294, -0.0502696, -0.107756", \
            "-0.00147287, -0.0072197, -0.0215868, -0.0503257, -0.10781", \
            "-0.00156522, -0.00731324, -0.0216815, -0.0504192, -0.107902", \
            "-0.00173558, -0.0074872, -0.0218603, -0.0505992, -0.108081", \
            "-0.00205823, -0.00781346, -0.0221937, -0.0509411, -0.108425");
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
            "0.0227601, 0.0301111, 0.0486193, 0.0857789, 0.160119", \
            "0.0225673, 0.0288999, 0.0462933, 0.0827425, 0.156696", \
            "0.0208445, 0.0286181, 0.0464711, 0.0808694, 0.15375", \
            "0.0216844, 0.029643, 0.0481675, 0.0831114, 0.152228", \
            "0.022996, 0.0314768, 0.0515964, 0.0881948, 0.15639");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.03438, 0.0491492, 0.086262, 0.160569, 0.309148", \
            "0.0418924, 0.0539146, 0.0876034, 0.160479, 0.309142", \
            "0.0591052, 0.0670678, 0.0954397, 0.163286, 0.309023", \
            "0.09538, 0.100802, 0.118289, 0.175337, 0.312954", \
            "0.159706, 0.162985, 0.17545, 0.21484, 0.332443");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0199332, 0.02627, 0.0435729, 0.080896, 0.155887", \
            "0.0221985, 0.0266288, 0.0406678, 0.0761429, 0.151618", \
            "0.0256889, 0.0313124, 0.043311, 0.0724286, 0.147112", \
            "0.0274868, 0.0348003, 0.0507198, 0.0781699, 0.14291", \
            "0.0283806, 0.0369253, 0.0566703, 0.0908848, 0.150878");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0276677, 0.0443053, 0.0857776, 0.163673, 0.31388", \
            "0.0217355, 0.0342187, 0.0759962, 0.158331, 0.312222", \
            "0.0320543, 0.036818, 0.0680887, 0.150109, 0.307538", \
            "0.061143, 0.0654078, 0.0787618, 0.147427, 0.299856", \
            "0.124922, 0.127834, 0.138738, 0.17061, 0.306251");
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
            "0.0227601, 0.0301111, 0.0486193, 0.0857789, 0.160119", \
            "0.0225673, 0.0288999, 0.0462933, 0.0827425, 0.156696", \
            "0.0208445, 0.0286181, 0.0464711, 0.0808694, 0.15375", \
            "0.0216844, 0.029643, 0.0481675, 0.0831114, 0.152228", \
            "0.022996, 0.0314768, 0.0515964, 0.0881948, 0.15639");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.03438, 0.0491492, 0.086262, 0.160569, 0.309148", \
            "0.0418924, 0.0539146, 0.0876034, 0.160479, 0.309142", \
            "0.0591052, 0.0670678, 0.0954397, 0.163286, 0.309023", \
            "0.09538, 0.100802, 0.118289, 0.175337, 0.312954", \
            "0.159706, 0.162985, 0.17545, 0.21484, 0.332443");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0199332, 0.02627, 0.0435729, 0.080896, 0.155887", \
            "0.0221985, 0.0266288, 0.0406678, 0.0761429, 0.151618", \
            "0.0256889, 0.0313124, 0.043311, 0.0724286, 0.147112", \
            "0.0274868, 0.0348003, 0.0507198, 0.0781699, 0.14291", \
            "0.0283806, 0.0369253, 0.0566703, 0.0908848, 0.150878");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0276677, 0.0443053, 0.0857776, 0.163673, 0.31388", \
            "0.0217355, 0.0342187, 0.0759962, 0.158331, 0.312222", \
            "0.0320543, 0.036818, 0.0680887, 0.150109, 0.307538", \
            "0.061143, 0.0654078, 0.0787618, 0.147427, 0.299856", \
            "0.124922, 0.127834, 0.138738, 0.17061, 0.306251");
        }
      }
    }
  }
}
