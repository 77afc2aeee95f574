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
    area : 329.011;
    cell_leakage_power : 297772;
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
    cell_leakage_power : 182778;
    leakage_power () {
      when : "!A&A_N";
      value : 182778;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 182778;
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
      capacitance : 0.0158201;
      rise_capacitance : 0.0158225;
      fall_capacitance : 0.0158177;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0158461;
      rise_capacitance : 0.0158499;
      fall_capacitance : 0.0158423;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0133379;
      rise_capacitance : 0.0133379;
      fall_capacitance : 0.0133379;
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
            "0.021845, 0.0292166, 0.0477941, 0.0849969, 0.159345", \
            "0.0225099, 0.0288159, 0.0462819, 0.082859, 0.156897", \
            "0.0222551, 0.0296792, 0.0472109, 0.0819335, 0.154969", \
            "0.02291, 0.0308039, 0.0491078, 0.0840692, 0.153833", \
            "0.0224489, 0.0311213, 0.0515366, 0.0883097, 0.156918");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0326786, 0.0475426, 0.0847366, 0.159022, 0.30758", \
            "0.0393049, 0.051519, 0.0856633, 0.158914, 0.307545", \
            "0.0541517, 0.0625759, 0.0920834, 0.161092, 0.307534", \
            "0.0845994, 0.0912877, 0.111487, 0.171058, 0.310618", \
            "0.147338, 0.151338, 0.165514, 0.207725, 0.328172");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0187557, 0.0257583, 0.0446001, 0.0823474, 0.156509", \
            "0.0208658, 0.0254937, 0.0417545, 0.07947, 0.153981", \
            "0.0234771, 0.0297251, 0.0435117, 0.0774038, 0.151888", \
            "0.0255464, 0.0332648, 0.0503574, 0.0807711, 0.150353", \
            "0.0274294, 0.0361032, 0.0563681, 0.0919733, 0.155839");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0301047, 0.0473078, 0.0868386, 0.162087, 0.309708", \
            "0.0245954, 0.04096, 0.0818769, 0.15999, 0.309461", \
            "0.0356144, 0.0428812, 0.0803359, 0.156091, 0.308001", \
            "0.0665509, 0.0715462, 0.0901019, 0.159179, 0.304464", \
            "0.131786, 0.134848, 0.147111, 0.186299, 0.315643");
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
            "0.021845, 0.0292166, 0.0477941, 0.0849969, 0.159345", \
            "0.0225099, 0.0288159, 0.0462819, 0.082859, 0.156897", \
            "0.0222551, 0.0296792, 0.0472109, 0.0819335, 0.154969", \
            "0.02291, 0.0308039, 0.0491078, 0.0840692, 0.153833", \
            "0.0224489, 0.0311213, 0.0515366, 0.0883097, 0.156918");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0326786, 0.0475426, 0.0847366, 0.159022, 0.30758", \
            "0.0393049, 0.051519, 0.0856633, 0.158914, 0.307545", \
            "0.0541517, 0.0625759, 0.0920834, 0.161092, 0.307534", \
            "0.0845994, 0.0912877, 0.111487, 0.171058, 0.310618", \
            "0.147338, 0.151338, 0.165514, 0.207725, 0.328172");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0187557, 0.0257583, 0.0446001, 0.0823474, 0.156509", \
            "0.0208658, 0.0254937, 0.0417545, 0.07947, 0.153981", \
            "0.0234771, 0.0297251, 0.0435117, 0.0774038, 0.151888", \
            "0.0255464, 0.0332648, 0.0503574, 0.0807711, 0.150353", \
            "0.0274294, 0.0361032, 0.0563681, 0.0919733, 0.155839");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0301047, 0.0473078, 0.0868386, 0.162087, 0.309708", \
            "0.0245954, 0.04096, 0.0818769, 0.15999, 0.309461", \
            "0.0356144, 0.0428812, 0.0803359, 0.156091, 0.308001", \
            "0.0665509, 0.0715462, 0.0901019, 0.159179, 0.304464", \
            "0.131786, 0.134848, 0.147111, 0.186299, 0.315643");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00145576, -0.00719706, -0.0215491, -0.050252, -0.107661", \
            "-0.00154201, -0.00728332, -0.0216354, -0.0503383, -0.107748", \
            "-0.00167455, -0.00741825, -0.0217715, -0.0504768, -0.107886", \
            "-0.00192288, -0.00767138, -0.0220318, -0.0507444, -0.108157", \
            "-0.00240389, -0.00815599, -0.0225296, -0.0512554, -0.108683");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00142336, -0.00716466, -0.0215155, -0.0502196, -0.10763", \
            "-0.00151081, -0.00725092, -0.021603, -0.0503059, -0.107715", \
            "-0.00164335, -0.00738705, -0.0217403, -0.0504456, -0.107855", \
            "-0.00189048, -0.00763778, -0.0220006, -0.0507132, -0.108126", \
            "-0.00237149, -0.00812479, -0.0224972, -0.0512242, -0.108653");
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
            "0.0229763, 0.0303512, 0.0489366, 0.0861546, 0.160526", \
            "0.0234747, 0.0298564, 0.0473968, 0.0840101, 0.158065", \
            "0.023378, 0.0307879, 0.0481978, 0.0830469, 0.156168", \
            "0.0239597, 0.031823, 0.0500947, 0.0850434, 0.154947", \
            "0.0234861, 0.0321462, 0.0525222, 0.0892483, 0.157915");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0343238, 0.0492389, 0.0864823, 0.160784, 0.309339", \
            "0.0403266, 0.0528036, 0.0871601, 0.160711, 0.309351", \
            "0.0545611, 0.063442, 0.0934362, 0.162626, 0.309289", \
            "0.0850009, 0.0919653, 0.112402, 0.172442, 0.312302", \
            "0.147538, 0.151689, 0.166096, 0.208766, 0.329596");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0197512, 0.0267672, 0.045535, 0.0831737, 0.157275", \
            "0.0214541, 0.0262593, 0.0426933, 0.0802962, 0.154717", \
            "0.0242916, 0.0304836, 0.0442208, 0.0782936, 0.152657", \
            "0.0264806, 0.0341375, 0.0511338, 0.081552, 0.151179", \
            "0.0284303, 0.0370676, 0.0572428, 0.0927655, 0.156664");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0310013, 0.0479014, 0.0872536, 0.162443, 0.310018", \
            "0.0257011, 0.041924, 0.0824901, 0.160427, 0.30979", \
            "0.0358859, 0.0438672, 0.0811556, 0.156685, 0.308426", \
            "0.0667901, 0.0720351, 0.0910928, 0.159978, 0.305016", \
            "0.131838, 0.135159, 0.147509, 0.187264, 0.316361");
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
            "0.0229763, 0.0303512, 0.0489366, 0.0861546, 0.160526", \
            "0.0234747, 0.0298564, 0.0473968, 0.0840101, 0.158065", \
            "0.023378, 0.0307879, 0.0481978, 0.0830469, 0.156168", \
            "0.0239597, 0.031823, 0.0500947, 0.0850434, 0.154947", \
            "0.0234861, 0.0321462, 0.0525222, 0.0892483, 0.157915");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0343238, 0.0492389, 0.0864823, 0.160784, 0.309339", \
            "0.0403266, 0.0528036, 0.0871601, 0.160711, 0.309351", \
            "0.0545611, 0.063442, 0.0934362, 0.162626, 0.309289", \
            "0.0850009, 0.0919653, 0.112402, 0.172442, 0.312302", \
            "0.147538, 0.151689, 0.166096, 0.208766, 0.329596");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0197512, 0.0267672, 0.045535, 0.0831737, 0.157275", \
            "0.0214541, 0.0262593, 0.0426933, 0.0802962, 0.154717", \
            "0.0242916, 0.0304836, 0.0442208, 0.0782936, 0.152657", \
            "0.0264806, 0.0341375, 0.0511338, 0.081552, 0.151179", \
            "0.0284303, 0.0370676, 0.0572428, 0.0927655, 0.156664");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0310013, 0.0479014, 0.0872536, 0.162443, 0.310018", \
            "0.0257011, 0.041924, 0.0824901, 0.160427, 0.30979", \
            "0.0358859, 0.0438672, 0.0811556, 0.156685, 0.308426", \
            "0.0667901, 0.0720351, 0.0910928, 0.159978, 0.305016", \
            "0.131838, 0.135159, 0.147509, 0.187264, 0.316361");
        }
      }
    }
  }
}
