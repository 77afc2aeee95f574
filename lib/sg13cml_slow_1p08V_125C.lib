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
    area : 711.245;
    cell_leakage_power : 318838;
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
    cell_leakage_power : 139206;
    leakage_power () {
      when : "!A&A_N";
      value : 139206;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 139206;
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
      capacitance : 0.0148815;
      rise_capacitance : 0.0148841;
      fall_capacitance : 0.014879;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.014924;
      rise_capacitance : 0.014927;
      fall_capacitance : 0.0149211;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0449297;
      rise_capacitance : 0.0449297;
      fall_capacitance : 0.0449297;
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
            "0.0244878, 0.0326296, 0.0530056, 0.0937659, 0.175239", \
            "0.0241353, 0.0312738, 0.0505842, 0.0906602, 0.171797", \
            "0.0220854, 0.0308926, 0.0502684, 0.0883878, 0.168437", \
            "0.0220053, 0.0309734, 0.0516887, 0.0899656, 0.166309", \
            "0.0231527, 0.0324956, 0.0546956, 0.0950129, 0.170204");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0362661, 0.0524225, 0.0930169, 0.17431, 0.337067", \
            "0.0436083, 0.05695, 0.093834, 0.174323, 0.337016", \
            "0.0610521, 0.0702904, 0.10211, 0.176826, 0.337005", \
            "0.100294, 0.106165, 0.125741, 0.189196, 0.340694", \
            "0.169877, 0.173088, 0.18674, 0.229851, 0.360385");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.021424, 0.0284579, 0.0473324, 0.0878912, 0.169957", \
            "0.0236933, 0.0289289, 0.0447479, 0.0833242, 0.165677", \
            "0.0280149, 0.0340932, 0.0468463, 0.0795512, 0.160927", \
            "0.0303137, 0.0382456, 0.0553479, 0.0844122, 0.156437", \
            "0.031481, 0.0408478, 0.0622933, 0.0991251, 0.163293");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0297654, 0.0476779, 0.0929228, 0.178324, 0.342661", \
            "0.0236256, 0.037473, 0.0828212, 0.172681, 0.34063", \
            "0.0327831, 0.0388508, 0.0736366, 0.163379, 0.3359", \
            "0.062818, 0.0673009, 0.0821508, 0.159098, 0.326876", \
            "0.128118, 0.131318, 0.143193, 0.179938, 0.331775");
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
            "0.0244878, 0.0326296, 0.0530056, 0.0937659, 0.175239", \
            "0.0241353, 0.0312738, 0.0505842, 0.0906602, 0.171797", \
            "0.0220854, 0.0308926, 0.0502684, 0.0883878, 0.168437", \
            "0.0220053, 0.0309734, 0.0516887, 0.0899656, 0.166309", \
            "0.0231527, 0.0324956, 0.0546956, 0.0950129, 0.170204");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0362661, 0.0524225, 0.0930169, 0.17431, 0.337067", \
            "0.0436083, 0.05695, 0.093834, 0.174323, 0.337016", \
            "0.0610521, 0.0702904, 0.10211, 0.176826, 0.337005", \
            "0.100294, 0.106165, 0.125741, 0.189196, 0.340694", \
            "0.169877, 0.173088, 0.18674, 0.229851, 0.360385");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.021424, 0.0284579, 0.0473324, 0.0878912, 0.169957", \
            "0.0236933, 0.0289289, 0.0447479, 0.0833242, 0.165677", \
            "0.0280149, 0.0340932, 0.0468463, 0.0795512, 0.160927", \
            "0.0303137, 0.0382456, 0.0553479, 0.0844122, 0.156437", \
            "0.031481, 0.0408478, 0.0622933, 0.0991251, 0.163293");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0297654, 0.0476779, 0.0929228, 0.178324, 0.342661", \
            "0.0236256, 0.037473, 0.0828212, 0.172681, 0.34063", \
            "0.0327831, 0.0388508, 0.0736366, 0.163379, 0.3359", \
            "0.062818, 0.0673009, 0.0821508, 0.159098, 0.326876", \
            "0.128118, 0.131318, 0.143193, 0.179938, 0.331775");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00118074, -0.00583247, -0.0174596, -0.0407161, -0.0872312", \
            "-0.00124162, -0.00589227, -0.0175183, -0.0407748, -0.0872889", \
            "-0.0013418, -0.00599244, -0.0176196, -0.0408761, -0.0873901", \
            "-0.00152765, -0.0061837, -0.0178163, -0.041076, -0.0875911", \
            "-0.00188793, -0.00654722, -0.0181895, -0.0414579, -0.0879816");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.0011343, -0.00578495, -0.0174121, -0.0406686, -0.0871826", \
            "-0.00119626, -0.00584583, -0.0174708, -0.0407262, -0.0872403", \
            "-0.00129644, -0.00594708, -0.0175732, -0.0408286, -0.0873415", \
            "-0.00148445, -0.00613942, -0.0177709, -0.0410295, -0.0875436", \
            "-0.00184365, -0.00650294, -0.0181441, -0.0414125, -0.087933");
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
            "0.0256891, 0.0338276, 0.0542021, 0.0949537, 0.176457", \
            "0.0252364, 0.0324325, 0.0517747, 0.0918672, 0.172972", \
            "0.0234927, 0.0322435, 0.0513927, 0.0895702, 0.169622", \
            "0.0233341, 0.032236, 0.0528611, 0.0910724, 0.167509", \
            "0.0244663, 0.0337745, 0.0558865, 0.0961179, 0.171289");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0379491, 0.0541523, 0.0947888, 0.176122, 0.338835", \
            "0.0448479, 0.058333, 0.0953651, 0.176098, 0.338855", \
            "0.0618054, 0.0713973, 0.103571, 0.178556, 0.338799", \
            "0.100874, 0.106576, 0.126763, 0.190719, 0.342425", \
            "0.170095, 0.173432, 0.18755, 0.230992, 0.361989");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0224715, 0.0295478, 0.0484901, 0.0890695, 0.171094", \
            "0.024423, 0.0297745, 0.0457779, 0.0844689, 0.166786", \
            "0.0289115, 0.0349074, 0.047612, 0.0806437, 0.162053", \
            "0.0314079, 0.0392489, 0.0562274, 0.0851876, 0.157566", \
            "0.0327172, 0.0420312, 0.0633627, 0.100064, 0.164233");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0315688, 0.0494089, 0.0943696, 0.179584, 0.343833", \
            "0.0248397, 0.0390979, 0.0845263, 0.174119, 0.341857", \
            "0.0330823, 0.0397542, 0.075358, 0.164931, 0.337248", \
            "0.0631863, 0.0677939, 0.0831755, 0.160679, 0.328267", \
            "0.128304, 0.131667, 0.143795, 0.181293, 0.333216");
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
            "0.0256891, 0.0338276, 0.0542021, 0.0949537, 0.176457", \
            "0.0252364, 0.0324325, 0.0517747, 0.0918672, 0.172972", \
            "0.0234927, 0.0322435, 0.0513927, 0.0895702, 0.169622", \
            "0.0233341, 0.032236, 0.0528611, 0.0910724, 0.167509", \
            "0.0244663, 0.0337745, 0.0558865, 0.0961179, 0.171289");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0379491, 0.0541523, 0.0947888, 0.176122, 0.338835", \
            "0.0448479, 0.058333, 0.0953651, 0.176098, 0.338855", \
            "0.0618054, 0.0713973, 0.103571, 0.178556, 0.338799", \
            "0.100874, 0.106576, 0.126763, 0.190719, 0.342425", \
            "0.170095, 0.173432, 0.18755, 0.230992, 0.361989");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0224715, 0.0295478, 0.0484901, 0.0890695, 0.171094", \
            "0.024423, 0.0297745, 0.0457779, 0.0844689, 0.166786", \
            "0.0289115, 0.0349074, 0.047612, 0.0806437, 0.162053", \
            "0.0314079, 0.0392489, 0.0562274, 0.0851876, 0.157566", \
            "0.0327172, 0.0420312, 0.0633627, 0.100064, 0.164233");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0315688, 0.0494089, 0.0943696, 0.179584, 0.343833", \
            "0.0248397, 0.0390979, 0.0845263, 0.174119, 0.341857", \
            "0.0330823, 0.0397542, 0.075358, 0.164931, 0.337248", \
            "0.0631863, 0.0677939, 0.0831755, 0.160679, 0.328267", \
            "0.128304, 0.131667, 0.143795, 0.181293, 0.333216");
        }
      }
    }
  }
}
