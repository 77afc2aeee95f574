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
    area : 1040.26;
    cell_leakage_power : 332830;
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
    cell_leakage_power : 140997;
    leakage_power () {
      when : "!A&A_N";
      value : 140997;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 140997;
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
      capacitance : 0.0149446;
      rise_capacitance : 0.0149473;
      fall_capacitance : 0.0149419;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0149682;
      rise_capacitance : 0.0149716;
      fall_capacitance : 0.0149649;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0433589;
      rise_capacitance : 0.0433589;
      fall_capacitance : 0.0433589;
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
            "0.0244022, 0.0325359, 0.0529242, 0.093705, 0.175182", \
            "0.0246013, 0.0317139, 0.0510192, 0.0911394, 0.172304", \
            "0.0242277, 0.0326474, 0.051499, 0.08976, 0.169878", \
            "0.0248454, 0.0335192, 0.0537211, 0.0917008, 0.168471", \
            "0.0248345, 0.0342577, 0.0564706, 0.0966264, 0.171873");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0359885, 0.0522086, 0.0928303, 0.174211, 0.33682", \
            "0.0426335, 0.0561084, 0.0933224, 0.174159, 0.336842", \
            "0.0586376, 0.0681655, 0.100638, 0.17617, 0.336772", \
            "0.093329, 0.0999612, 0.121228, 0.18686, 0.339805", \
            "0.15834, 0.162665, 0.178413, 0.224381, 0.357684");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0209528, 0.0283982, 0.0485307, 0.0898923, 0.171369", \
            "0.0227585, 0.0280752, 0.0454017, 0.0863091, 0.168175", \
            "0.0263317, 0.0327887, 0.0467284, 0.0833813, 0.165349", \
            "0.0285647, 0.0367992, 0.0548172, 0.0862415, 0.162979", \
            "0.0304118, 0.0398648, 0.0617287, 0.0997751, 0.167433");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0323543, 0.0512371, 0.0951618, 0.178291, 0.340358", \
            "0.0255466, 0.042625, 0.0886187, 0.175273, 0.339838", \
            "0.0350921, 0.0432933, 0.0845435, 0.169647, 0.337709", \
            "0.0670552, 0.0722867, 0.0923525, 0.170644, 0.332203", \
            "0.134479, 0.137948, 0.150994, 0.195288, 0.341177");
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
            "0.0244022, 0.0325359, 0.0529242, 0.093705, 0.175182", \
            "0.0246013, 0.0317139, 0.0510192, 0.0911394, 0.172304", \
            "0.0242277, 0.0326474, 0.051499, 0.08976, 0.169878", \
            "0.0248454, 0.0335192, 0.0537211, 0.0917008, 0.168471", \
            "0.0248345, 0.0342577, 0.0564706, 0.0966264, 0.171873");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0359885, 0.0522086, 0.0928303, 0.174211, 0.33682", \
            "0.0426335, 0.0561084, 0.0933224, 0.174159, 0.336842", \
            "0.0586376, 0.0681655, 0.100638, 0.17617, 0.336772", \
            "0.093329, 0.0999612, 0.121228, 0.18686, 0.339805", \
            "0.15834, 0.162665, 0.178413, 0.224381, 0.357684");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0209528, 0.0283982, 0.0485307, 0.0898923, 0.171369", \
            "0.0227585, 0.0280752, 0.0454017, 0.0863091, 0.168175", \
            "0.0263317, 0.0327887, 0.0467284, 0.0833813, 0.165349", \
            "0.0285647, 0.0367992, 0.0548172, 0.0862415, 0.162979", \
            "0.0304118, 0.0398648, 0.0617287, 0.0997751, 0.167433");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0323543, 0.0512371, 0.0951618, 0.178291, 0.340358", \
            "0.0255466, 0.042625, 0.0886187, 0.175273, 0.339838", \
            "0.0350921, 0.0432933, 0.0845435, 0.169647, 0.337709", \
            "0.0670552, 0.0722867, 0.0923525, 0.170644, 0.332203", \
            "0.134479, 0.137948, 0.150994, 0.195288, 0.341177");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00117157, -0.00582032, -0.0174422, -0.0406849, -0.0871702", \
            "-0.00123833, -0.00588708, -0.0175079, -0.0407516, -0.0872359", \
            "-0.00134181, -0.00599164, -0.0176157, -0.0408594, -0.0873459", \
            "-0.00153431, -0.00618846, -0.0178179, -0.0410681, -0.0875589", \
            "-0.00190462, -0.00656417, -0.0182044, -0.0414676, -0.0879703");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00114349, -0.00579224, -0.017413, -0.0406557, -0.0871411", \
            "-0.00121133, -0.005859, -0.0174798, -0.0407225, -0.0872068", \
            "-0.00131481, -0.00596464, -0.0175876, -0.0408314, -0.0873167", \
            "-0.00150731, -0.00616146, -0.0177909, -0.0410411, -0.0875297", \
            "-0.00187654, -0.00653609, -0.0181763, -0.0414395, -0.0879411");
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
            "0.025643, 0.0337749, 0.054155, 0.094954, 0.176401", \
            "0.0257121, 0.032885, 0.0522425, 0.0924199, 0.173582", \
            "0.0255599, 0.0339549, 0.0526162, 0.0909842, 0.171184", \
            "0.0260443, 0.0346872, 0.0548458, 0.0927766, 0.169701", \
            "0.0259975, 0.0354087, 0.0575711, 0.097688, 0.172929");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0377546, 0.0540429, 0.0947692, 0.176126, 0.338786", \
            "0.0437645, 0.0574953, 0.094956, 0.175974, 0.338743", \
            "0.0591373, 0.0691263, 0.102077, 0.177896, 0.338727", \
            "0.0937244, 0.100239, 0.122239, 0.188351, 0.341618", \
            "0.158611, 0.163086, 0.179174, 0.225516, 0.359291");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0220679, 0.0295399, 0.0496311, 0.0908588, 0.172258", \
            "0.0234713, 0.0289482, 0.0464629, 0.0872783, 0.169069", \
            "0.0272144, 0.0336056, 0.0475455, 0.0844073, 0.166237", \
            "0.0295966, 0.0377508, 0.0556699, 0.0870906, 0.163893", \
            "0.0315303, 0.0409387, 0.0627059, 0.100653, 0.168335");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0335116, 0.0520374, 0.0956879, 0.178668, 0.340718", \
            "0.0267424, 0.0437723, 0.089422, 0.175829, 0.340226", \
            "0.0354458, 0.0443204, 0.085544, 0.170423, 0.33818", \
            "0.0673663, 0.0728014, 0.0935486, 0.171605, 0.332917", \
            "0.134592, 0.138233, 0.151492, 0.196448, 0.342015");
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
            "0.025643, 0.0337749, 0.054155, 0.094954, 0.176401", \
            "0.0257121, 0.032885, 0.0522425, 0.0924199, 0.173582", \
            "0.0255599, 0.0339549, 0.0526162, 0.0909842, 0.171184", \
            "0.0260443, 0.0346872, 0.0548458, 0.0927766, 0.169701", \
            "0.0259975, 0.0354087, 0.0575711, 0.097688, 0.172929");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0377546, 0.0540429, 0.0947692, 0.176126, 0.338786", \
            "0.0437645, 0.0574953, 0.094956, 0.175974, 0.338743", \
            "0.0591373, 0.0691263, 0.102077, 0.177896, 0.338727", \
            "0.0937244, 0.100239, 0.122239, 0.188351, 0.341618", \
            "0.158611, 0.163086, 0.179174, 0.225516, 0.359291");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0220679, 0.0295399, 0.0496311, 0.0908588, 0.172258", \
            "0.0234713, 0.0289482, 0.0464629, 0.0872783, 0.169069", \
            "0.0272144, 0.0336056, 0.0475455, 0.0844073, 0.166237", \
            "0.0295966, 0.0377508, 0.0556699, 0.0870906, 0.163893", \
            "0.0315303, 0.0409387, 0.0627059, 0.100653, 0.168335");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0335116, 0.0520374, 0.0956879, 0.178668, 0.340718", \
            "0.0267424, 0.0437723, 0.089422, 0.175829, 0.340226", \
            "0.0354458, 0.0443204, 0.085544, 0.170423, 0.33818", \
            "0.0673663, 0.0728014, 0.0935486, 0.171605, 0.332917", \
            "0.134592, 0.138233, 0.151492, 0.196448, 0.342015");
        }
      }
    }
  }
}
