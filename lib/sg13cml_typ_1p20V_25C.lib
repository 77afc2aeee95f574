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
      capacitance : 0.0158435;
      rise_capacitance : 0.015846;
      fall_capacitance : 0.0158411;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0158903;
      rise_capacitance : 0.0158938;
      fall_capacitance : 0.0158867;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0452675;
      rise_capacitance : 0.0452675;
      fall_capacitance : 0.0452675;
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
            "0.0216909, 0.0290457, 0.0475587, 0.0847178, 0.159042", \
            "0.0216323, 0.0279067, 0.045265, 0.0816887, 0.155657", \
            "0.0196712, 0.0275066, 0.0455257, 0.0798629, 0.15269", \
            "0.0205437, 0.0285666, 0.0471817, 0.082096, 0.151225", \
            "0.0218198, 0.0303401, 0.050541, 0.0872301, 0.155424");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.03282, 0.0475564, 0.0846485, 0.158893, 0.307493", \
            "0.0407275, 0.0525804, 0.0861492, 0.158825, 0.307485", \
            "0.058402, 0.0660217, 0.0940232, 0.161794, 0.307413", \
            "0.0947025, 0.0998518, 0.117266, 0.17385, 0.311358", \
            "0.159227, 0.1624, 0.174639, 0.21374, 0.33095");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0190486, 0.0253462, 0.0426126, 0.0799374, 0.15499", \
            "0.0216245, 0.0259605, 0.0398531, 0.0752224, 0.150688", \
            "0.0248586, 0.0305747, 0.0427368, 0.0715948, 0.146233", \
            "0.026473, 0.0338727, 0.0499331, 0.0774837, 0.142081", \
            "0.0272524, 0.0358395, 0.0556981, 0.0900599, 0.150141");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.026091, 0.0427474, 0.0844517, 0.162489, 0.312696", \
            "0.0208488, 0.032924, 0.0745494, 0.157101, 0.310982", \
            "0.0317702, 0.0362901, 0.0667392, 0.148845, 0.306242", \
            "0.0609379, 0.0650926, 0.0782235, 0.146178, 0.298616", \
            "0.124838, 0.127616, 0.138404, 0.169812, 0.305054");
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
            "0.0216909, 0.0290457, 0.0475587, 0.0847178, 0.159042", \
            "0.0216323, 0.0279067, 0.045265, 0.0816887, 0.155657", \
            "0.0196712, 0.0275066, 0.0455257, 0.0798629, 0.15269", \
            "0.0205437, 0.0285666, 0.0471817, 0.082096, 0.151225", \
            "0.0218198, 0.0303401, 0.050541, 0.0872301, 0.155424");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.03282, 0.0475564, 0.0846485, 0.158893, 0.307493", \
            "0.0407275, 0.0525804, 0.0861492, 0.158825, 0.307485", \
            "0.058402, 0.0660217, 0.0940232, 0.161794, 0.307413", \
            "0.0947025, 0.0998518, 0.117266, 0.17385, 0.311358", \
            "0.159227, 0.1624, 0.174639, 0.21374, 0.33095");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0190486, 0.0253462, 0.0426126, 0.0799374, 0.15499", \
            "0.0216245, 0.0259605, 0.0398531, 0.0752224, 0.150688", \
            "0.0248586, 0.0305747, 0.0427368, 0.0715948, 0.146233", \
            "0.026473, 0.0338727, 0.0499331, 0.0774837, 0.142081", \
            "0.0272524, 0.0358395, 0.0556981, 0.0900599, 0.150141");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.026091, 0.0427474, 0.0844517, 0.162489, 0.312696", \
            "0.0208488, 0.032924, 0.0745494, 0.157101, 0.310982", \
            "0.0317702, 0.0362901, 0.0667392, 0.148845, 0.306242", \
            "0.0609379, 0.0650926, 0.0782235, 0.146178, 0.298616", \
            "0.124838, 0.127616, 0.138404, 0.169812, 0.305054");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00146833, -0.00721875, -0.0215882, -0.0503296, -0.107816", \
            "-0.00152927, -0.0072773, -0.0216444, -0.0503845, -0.10787", \
            "-0.00162042, -0.00736964, -0.0217391, -0.050478, -0.107962", \
            "-0.00178958, -0.0075424, -0.0219167, -0.0506568, -0.108141", \
            "-0.00211463, -0.00786866, -0.0222513, -0.0509987, -0.108484");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00140473, -0.00715275, -0.021521, -0.0502612, -0.107746", \
            "-0.00146447, -0.0072113, -0.0215784, -0.0503161, -0.107799", \
            "-0.00155802, -0.00730484, -0.0216731, -0.0504096, -0.107891", \
            "-0.00172718, -0.0074788, -0.0218519, -0.0505896, -0.10807", \
            "-0.00204983, -0.00780506, -0.0221853, -0.0509315, -0.108414");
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
            "0.0227698, 0.0301207, 0.0486377, 0.0857811, 0.160124", \
            "0.0225858, 0.0289275, 0.0463296, 0.082778, 0.15677", \
            "0.0208941, 0.0286618, 0.0465114, 0.0809247, 0.153791", \
            "0.0217187, 0.0296794, 0.0482045, 0.0831576, 0.152293", \
            "0.0230055, 0.0314906, 0.051618, 0.0882227, 0.156436");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0343708, 0.0491468, 0.0862775, 0.160528, 0.30914", \
            "0.0418359, 0.0538752, 0.0875649, 0.160468, 0.309106", \
            "0.0589613, 0.066948, 0.0953655, 0.163312, 0.309045", \
            "0.0950999, 0.100582, 0.118134, 0.175252, 0.312928", \
            "0.159401, 0.162741, 0.175298, 0.214687, 0.332382");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0199538, 0.0263065, 0.0436506, 0.080979, 0.155993", \
            "0.022207, 0.0266634, 0.0407493, 0.076268, 0.151715", \
            "0.0256861, 0.0313241, 0.043363, 0.0725829, 0.147273", \
            "0.0274861, 0.0348034, 0.0507467, 0.0782441, 0.143099", \
            "0.0283844, 0.0369297, 0.0566805, 0.0909162, 0.150986");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.027773, 0.0443983, 0.0858408, 0.163697, 0.313857", \
            "0.0218688, 0.0344073, 0.0761241, 0.158414, 0.312189", \
            "0.0321725, 0.0369953, 0.0683759, 0.15022, 0.307587", \
            "0.0612585, 0.0655861, 0.0790188, 0.147703, 0.299988", \
            "0.125036, 0.127953, 0.138892, 0.170914, 0.306473");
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
            "0.0227698, 0.0301207, 0.0486377, 0.0857811, 0.160124", \
            "0.0225858, 0.0289275, 0.0463296, 0.082778, 0.15677", \
            "0.0208941, 0.0286618, 0.0465114, 0.0809247, 0.153791", \
            "0.0217187, 0.0296794, 0.0482045, 0.0831576, 0.152293", \
            "0.0230055, 0.0314906, 0.051618, 0.0882227, 0.156436");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0343708, 0.0491468, 0.0862775, 0.160528, 0.30914", \
            "0.0418359, 0.0538752, 0.0875649, 0.160468, 0.309106", \
            "0.0589613, 0.066948, 0.0953655, 0.163312, 0.309045", \
            "0.0950999, 0.100582, 0.118134, 0.175252, 0.312928", \
            "0.159401, 0.162741, 0.175298, 0.214687, 0.332382");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0199538, 0.0263065, 0.0436506, 0.080979, 0.155993", \
            "0.022207, 0.0266634, 0.0407493, 0.076268, 0.151715", \
            "0.0256861, 0.0313241, 0.043363, 0.0725829, 0.147273", \
            "0.0274861, 0.0348034, 0.0507467, 0.0782441, 0.143099", \
            "0.0283844, 0.0369297, 0.0566805, 0.0909162, 0.150986");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.027773, 0.0443983, 0.0858408, 0.163697, 0.313857", \
            "0.0218688, 0.0344073, 0.0761241, 0.158414, 0.312189", \
            "0.0321725, 0.0369953, 0.0683759, 0.15022, 0.307587", \
            "0.0612585, 0.0655861, 0.0790188, 0.147703, 0.299988", \
            "0.125036, 0.127953, 0.138892, 0.170914, 0.306473");
        }
      }
    }
  }
}
