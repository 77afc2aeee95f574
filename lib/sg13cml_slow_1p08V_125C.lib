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
  cell (cml_mux2_1) {
    area : 169.344;
    cell_leakage_power : 137241;
    leakage_power () {
      when : "!A0&A0_N&!A1&A1_N&!S&S_N";
      value : 137217;
    }
    leakage_power () {
      when : "!A0&A0_N&!A1&A1_N&S&!S_N";
      value : 137217;
    }
    leakage_power () {
      when : "!A0&A0_N&A1&!A1_N&!S&S_N";
      value : 137265;
    }
    leakage_power () {
      when : "!A0&A0_N&A1&!A1_N&S&!S_N";
      value : 137265;
    }
    leakage_power () {
      when : "A0&!A0_N&!A1&A1_N&!S&S_N";
      value : 137265;
    }
    leakage_power () {
      when : "A0&!A0_N&!A1&A1_N&S&!S_N";
      value : 137265;
    }
    leakage_power () {
      when : "A0&!A0_N&A1&!A1_N&!S&S_N";
      value : 137217;
    }
    leakage_power () {
      when : "A0&!A0_N&A1&!A1_N&S&!S_N";
      value : 137217;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0146521;
      rise_capacitance : 0.0146549;
      fall_capacitance : 0.0146492;
      max_transition : 0.2;
    }
    pin (A0_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0146703;
      rise_capacitance : 0.0146732;
      fall_capacitance : 0.0146674;
      max_transition : 0.2;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0146234;
      rise_capacitance : 0.0146262;
      fall_capacitance : 0.0146205;
      max_transition : 0.2;
    }
    pin (A1_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0145874;
      rise_capacitance : 0.0145903;
      fall_capacitance : 0.0145844;
      max_transition : 0.2;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0137638;
      rise_capacitance : 0.0137644;
      fall_capacitance : 0.0137631;
      max_transition : 0.2;
    }
    pin (S_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0136553;
      rise_capacitance : 0.0136559;
      fall_capacitance : 0.0136547;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0456259;
      rise_capacitance : 0.0456259;
      fall_capacitance : 0.0456259;
    }
    pin (Y) {
      direction : output;
      function : "(S&A1)|(!S&A0)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.075;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0409312, 0.049174, 0.0697502, 0.110781, 0.192506", \
            "0.0391807, 0.047055, 0.067131, 0.107792, 0.189315", \
            "0.0397698, 0.0471829, 0.0659147, 0.105474, 0.186328", \
            "0.0395717, 0.047967, 0.0682604, 0.106451, 0.184864", \
            "0.0434756, 0.0523087, 0.0735644, 0.113441, 0.189774");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0705483, 0.087296, 0.128811, 0.210831, 0.373109", \
            "0.0746446, 0.0898558, 0.129619, 0.21158, 0.373788", \
            "0.0873055, 0.100689, 0.137165, 0.214679, 0.375081", \
            "0.120647, 0.129611, 0.158486, 0.228048, 0.380801", \
            "0.192523, 0.198702, 0.216291, 0.26837, 0.403188");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0358222, 0.0435349, 0.0634677, 0.104572, 0.186877", \
            "0.035193, 0.041798, 0.059938, 0.099967, 0.182506", \
            "0.0402549, 0.0450591, 0.0592633, 0.095619, 0.177479", \
            "0.0468536, 0.0535411, 0.0687363, 0.0968041, 0.172192", \
            "0.0515695, 0.0599679, 0.0796711, 0.11449, 0.177105");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0673636, 0.0858069, 0.130294, 0.215894, 0.382154", \
            "0.0550424, 0.0740699, 0.121462, 0.210365, 0.379583", \
            "0.0493602, 0.0644776, 0.109765, 0.200144, 0.373966", \
            "0.0711675, 0.0765815, 0.106131, 0.1916, 0.361696", \
            "0.134245, 0.138988, 0.153162, 0.203853, 0.359645");
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0409312, 0.049174, 0.0697502, 0.110781, 0.192506", \
            "0.0391807, 0.047055, 0.067131, 0.107792, 0.189315", \
            "0.0397698, 0.0471829, 0.0659147, 0.105474, 0.186328", \
            "0.0395717, 0.047967, 0.0682604, 0.106451, 0.184864", \
            "0.0434756, 0.0523087, 0.0735644, 0.113441, 0.189774");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0705483, 0.087296, 0.128811, 0.210831, 0.373109", \
            "0.0746446, 0.0898558, 0.129619, 0.21158, 0.373788", \
            "0.0873055, 0.100689, 0.137165, 0.214679, 0.375081", \
            "0.120647, 0.129611, 0.158486, 0.228048, 0.380801", \
            "0.192523, 0.198702, 0.216291, 0.26837, 0.403188");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0358222, 0.0435349, 0.0634677, 0.104572, 0.186877", \
            "0.035193, 0.041798, 0.059938, 0.099967, 0.182506", \
            "0.0402549, 0.0450591, 0.0592633, 0.095619, 0.177479", \
            "0.0468536, 0.0535411, 0.0687363, 0.0968041, 0.172192", \
            "0.0515695, 0.0599679, 0.0796711, 0.11449, 0.177105");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0673636, 0.0858069, 0.130294, 0.215894, 0.382154", \
            "0.0550424, 0.0740699, 0.121462, 0.210365, 0.379583", \
            "0.0493602, 0.0644776, 0.109765, 0.200144, 0.373966", \
            "0.0711675, 0.0765815, 0.106131, 0.1916, 0.361696", \
            "0.134245, 0.138988, 0.153162, 0.203853, 0.359645");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0409254, 0.0491827, 0.0697903, 0.110882, 0.192676", \
            "0.0391706, 0.0470582, 0.0671691, 0.107895, 0.1895", \
            "0.0397594, 0.0471818, 0.0659509, 0.105591, 0.186514", \
            "0.0396156, 0.0480028, 0.0683056, 0.106549, 0.185084", \
            "0.0435216, 0.0523626, 0.0736252, 0.113513, 0.189917");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0711043, 0.087873, 0.129506, 0.211762, 0.374163", \
            "0.0750919, 0.0904183, 0.130401, 0.21256, 0.374847", \
            "0.0876716, 0.101187, 0.137854, 0.215547, 0.376123", \
            "0.120828, 0.129904, 0.15904, 0.228869, 0.381857", \
            "0.19269, 0.198866, 0.216564, 0.268969, 0.404151");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0356359, 0.0433432, 0.063274, 0.10437, 0.186687", \
            "0.0350256, 0.0416152, 0.0597726, 0.0998176, 0.182369", \
            "0.0401006, 0.0449271, 0.0591556, 0.0955609, 0.177466", \
            "0.0467031, 0.0534086, 0.0686483, 0.0968269, 0.172343", \
            "0.0515477, 0.0599506, 0.0794478, 0.114319, 0.177062");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0666657, 0.085148, 0.129748, 0.215493, 0.382005", \
            "0.0545917, 0.0736171, 0.121066, 0.210116, 0.379483", \
            "0.0492521, 0.0643477, 0.109659, 0.20004, 0.373983", \
            "0.0713477, 0.0767881, 0.106401, 0.191789, 0.361857", \
            "0.134292, 0.13901, 0.153242, 0.203839, 0.359982");
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0409254, 0.0491827, 0.0697903, 0.110882, 0.192676", \
            "0.0391706, 0.0470582, 0.0671691, 0.107895, 0.1895", \
            "0.0397594, 0.0471818, 0.0659509, 0.105591, 0.186514", \
            "0.0396156, 0.0480028, 0.0683056, 0.106549, 0.185084", \
            "0.0435216, 0.0523626, 0.0736252, 0.113513, 0.189917");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0711043, 0.087873, 0.129506, 0.211762, 0.374163", \
            "0.0750919, 0.0904183, 0.130401, 0.21256, 0.374847", \
            "0.0876716, 0.101187, 0.137854, 0.215547, 0.376123", \
            "0.120828, 0.129904, 0.15904, 0.228869, 0.381857", \
            "0.19269, 0.198866, 0.216564, 0.268969, 0.404151");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0356359, 0.0433432, 0.063274, 0.10437, 0.186687", \
            "0.0350256, 0.0416152, 0.0597726, 0.0998176, 0.182369", \
            "0.0401006, 0.0449271, 0.0591556, 0.0955609, 0.177466", \
            "0.0467031, 0.0534086, 0.0686483, 0.0968269, 0.172343", \
            "0.0515477, 0.0599506, 0.0794478, 0.114319, 0.177062");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0666657, 0.085148, 0.129748, 0.215493, 0.382005", \
            "0.0545917, 0.0736171, 0.121066, 0.210116, 0.379483", \
            "0.0492521, 0.0643477, 0.109659, 0.20004, 0.373983", \
            "0.0713477, 0.0767881, 0.106401, 0.191789, 0.361857", \
            "0.134292, 0.13901, 0.153242, 0.203839, 0.359982");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0730949, 0.0826533, 0.105439, 0.148853, 0.232435", \
            "0.0724051, 0.0817924, 0.104365, 0.147578, 0.230985", \
            "0.0730565, 0.0821671, 0.104312, 0.147124, 0.230198", \
            "0.0750615, 0.0845353, 0.106653, 0.148697, 0.230848", \
            "0.0774048, 0.0872816, 0.11088, 0.154764, 0.236188");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.102593, 0.117862, 0.156268, 0.233854, 0.390183", \
            "0.104754, 0.119714, 0.157597, 0.234732, 0.390692", \
            "0.112444, 0.126057, 0.161737, 0.237041, 0.39195", \
            "0.133703, 0.145093, 0.176701, 0.246676, 0.396414", \
            "0.189487, 0.197317, 0.220808, 0.278977, 0.415695");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0804416, 0.0891551, 0.110093, 0.150546, 0.230466", \
            "0.0785044, 0.087253, 0.108273, 0.148873, 0.228955", \
            "0.077479, 0.0860503, 0.106908, 0.147553, 0.22784", \
            "0.0809519, 0.0888612, 0.108115, 0.147641, 0.227637", \
            "0.0854909, 0.0947555, 0.116368, 0.155935, 0.232159");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0950345, 0.108997, 0.144981, 0.220361, 0.376533", \
            "0.0927126, 0.107017, 0.143742, 0.219739, 0.376326", \
            "0.0885972, 0.103473, 0.141232, 0.218631, 0.376053", \
            "0.0909581, 0.104863, 0.141354, 0.217554, 0.375363", \
            "0.132007, 0.140884, 0.167434, 0.233827, 0.38152");
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0730949, 0.0826533, 0.105439, 0.148853, 0.232435", \
            "0.0724051, 0.0817924, 0.104365, 0.147578, 0.230985", \
            "0.0730565, 0.0821671, 0.104312, 0.147124, 0.230198", \
            "0.0750615, 0.0845353, 0.106653, 0.148697, 0.230848", \
            "0.0774048, 0.0872816, 0.11088, 0.154764, 0.236188");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.102593, 0.117862, 0.156268, 0.233854, 0.390183", \
            "0.104754, 0.119714, 0.157597, 0.234732, 0.390692", \
            "0.112444, 0.126057, 0.161737, 0.237041, 0.39195", \
            "0.133703, 0.145093, 0.176701, 0.246676, 0.396414", \
            "0.189487, 0.197317, 0.220808, 0.278977, 0.415695");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0804416, 0.0891551, 0.110093, 0.150546, 0.230466", \
            "0.0785044, 0.087253, 0.108273, 0.148873, 0.228955", \
            "0.077479, 0.0860503, 0.106908, 0.147553, 0.22784", \
            "0.0809519, 0.0888612, 0.108115, 0.147641, 0.227637", \
            "0.0854909, 0.0947555, 0.116368, 0.155935, 0.232159");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0950345, 0.108997, 0.144981, 0.220361, 0.376533", \
            "0.0927126, 0.107017, 0.143742, 0.219739, 0.376326", \
            "0.0885972, 0.103473, 0.141232, 0.218631, 0.376053", \
            "0.0909581, 0.104863, 0.141354, 0.217554, 0.375363", \
            "0.132007, 0.140884, 0.167434, 0.233827, 0.38152");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00109916, -0.00575349, -0.0173901, -0.0406618, -0.0872067", \
            "-0.00114764, -0.00580197, -0.0174381, -0.0407097, -0.0872541", \
            "-0.00123022, -0.00588455, -0.0175206, -0.0407923, -0.0873367", \
            "-0.00138894, -0.00604489, -0.0176826, -0.040957, -0.0875024", \
            "-0.0016923, -0.00635041, -0.0179924, -0.0412727, -0.0878241");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00117368, -0.00582801, -0.0174646, -0.0407368, -0.0872818", \
            "-0.0012227, -0.00587757, -0.0175137, -0.0407848, -0.0873292", \
            "-0.00130636, -0.00596069, -0.0175962, -0.0408679, -0.0874117", \
            "-0.00146562, -0.00612103, -0.0177587, -0.0410326, -0.0875775", \
            "-0.00176952, -0.00642709, -0.0180691, -0.0413489, -0.0878997");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.0011024, -0.00575727, -0.0173939, -0.0406656, -0.087211", \
            "-0.00115142, -0.00580575, -0.0174418, -0.0407135, -0.0872584", \
            "-0.001234, -0.00588833, -0.0175244, -0.0407961, -0.0873405", \
            "-0.00139218, -0.00604759, -0.0176858, -0.0409602, -0.0875062", \
            "-0.00169554, -0.00635365, -0.0179957, -0.041276, -0.0878274");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00116936, -0.00582423, -0.0174603, -0.0407331, -0.087278", \
            "-0.00121892, -0.00587325, -0.0175093, -0.040781, -0.0873254", \
            "-0.00130204, -0.00595637, -0.0175925, -0.0408641, -0.0874085", \
            "-0.0014613, -0.00611725, -0.0177544, -0.0410282, -0.0875737", \
            "-0.00176466, -0.00642277, -0.0180653, -0.0413446, -0.0878949");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.000905521, -0.00556099, -0.0171991, -0.0404765, -0.0870296", \
            "-0.000965937, -0.00562087, -0.0172595, -0.0405369, -0.08709", \
            "-0.00105438, -0.00570985, -0.0173485, -0.0406259, -0.0871795", \
            "-0.0012043, -0.00586031, -0.0174995, -0.0407763, -0.08733", \
            "-0.0014528, -0.00611043, -0.017755, -0.0410373, -0.0875941");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00108858, -0.00574405, -0.0173816, -0.040659, -0.0872126", \
            "-0.001149, -0.00580393, -0.0174421, -0.0407194, -0.087273", \
            "-0.00123744, -0.00589291, -0.0175316, -0.0408084, -0.087362", \
            "-0.00138736, -0.00604337, -0.017682, -0.0409594, -0.087513", \
            "-0.00163586, -0.00629457, -0.0179381, -0.0412203, -0.0877777");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!((S&A1)|(!S&A0))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.075;
      timing () {
        related_pin : "A0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0425476, 0.0507503, 0.0712636, 0.112213, 0.193839", \
            "0.0407388, 0.0485879, 0.0686214, 0.109217, 0.190636", \
            "0.0415216, 0.0485391, 0.0672805, 0.106817, 0.187626", \
            "0.0409079, 0.0492774, 0.0695301, 0.107582, 0.18602", \
            "0.0443775, 0.0532371, 0.0745089, 0.114363, 0.19064");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0725053, 0.0891829, 0.130491, 0.212374, 0.374529", \
            "0.0759615, 0.0911867, 0.131292, 0.213149, 0.375132", \
            "0.0880553, 0.101615, 0.138269, 0.215821, 0.376403", \
            "0.120335, 0.129539, 0.15891, 0.228835, 0.381884", \
            "0.191731, 0.198032, 0.215812, 0.268478, 0.403939");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0369874, 0.0446193, 0.0643879, 0.105243, 0.187294", \
            "0.0361735, 0.0427724, 0.0608513, 0.100673, 0.182892", \
            "0.0410005, 0.0457661, 0.0600926, 0.0963674, 0.177927", \
            "0.0476326, 0.0542695, 0.0693967, 0.0975228, 0.172766", \
            "0.0524408, 0.0609574, 0.0805909, 0.115333, 0.178025");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0667159, 0.0848325, 0.129097, 0.214356, 0.380304", \
            "0.0551544, 0.0737909, 0.120632, 0.209001, 0.377814", \
            "0.0499547, 0.0648177, 0.109265, 0.199037, 0.372378", \
            "0.0713754, 0.0769727, 0.106375, 0.190888, 0.360359", \
            "0.134497, 0.139341, 0.153631, 0.204843, 0.359653");
        }
      }
      timing () {
        related_pin : "A0_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0425476, 0.0507503, 0.0712636, 0.112213, 0.193839", \
            "0.0407388, 0.0485879, 0.0686214, 0.109217, 0.190636", \
            "0.0415216, 0.0485391, 0.0672805, 0.106817, 0.187626", \
            "0.0409079, 0.0492774, 0.0695301, 0.107582, 0.18602", \
            "0.0443775, 0.0532371, 0.0745089, 0.114363, 0.19064");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0725053, 0.0891829, 0.130491, 0.212374, 0.374529", \
            "0.0759615, 0.0911867, 0.131292, 0.213149, 0.375132", \
            "0.0880553, 0.101615, 0.138269, 0.215821, 0.376403", \
            "0.120335, 0.129539, 0.15891, 0.228835, 0.381884", \
            "0.191731, 0.198032, 0.215812, 0.268478, 0.403939");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0369874, 0.0446193, 0.0643879, 0.105243, 0.187294", \
            "0.0361735, 0.0427724, 0.0608513, 0.100673, 0.182892", \
            "0.0410005, 0.0457661, 0.0600926, 0.0963674, 0.177927", \
            "0.0476326, 0.0542695, 0.0693967, 0.0975228, 0.172766", \
            "0.0524408, 0.0609574, 0.0805909, 0.115333, 0.178025");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0667159, 0.0848325, 0.129097, 0.214356, 0.380304", \
            "0.0551544, 0.0737909, 0.120632, 0.209001, 0.377814", \
            "0.0499547, 0.0648177, 0.109265, 0.199037, 0.372378", \
            "0.0713754, 0.0769727, 0.106375, 0.190888, 0.360359", \
            "0.134497, 0.139341, 0.153631, 0.204843, 0.359653");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0424694, 0.0506625, 0.0711508, 0.112051, 0.19363", \
            "0.0406861, 0.0485258, 0.0685292, 0.109077, 0.19044", \
            "0.0415104, 0.0485335, 0.0672445, 0.106723, 0.187471", \
            "0.0409325, 0.049282, 0.0695027, 0.107537, 0.185917", \
            "0.0443093, 0.0531578, 0.0744237, 0.114255, 0.19054");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0720374, 0.0886143, 0.129899, 0.211669, 0.373676", \
            "0.075489, 0.0906505, 0.13069, 0.212402, 0.374331", \
            "0.0876056, 0.101115, 0.137633, 0.215115, 0.375576", \
            "0.119781, 0.128947, 0.158282, 0.228122, 0.381129", \
            "0.190849, 0.197185, 0.215108, 0.267785, 0.403236");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0371353, 0.0448046, 0.064638, 0.105523, 0.187533", \
            "0.0362562, 0.0428903, 0.0610568, 0.100975, 0.183175", \
            "0.0410394, 0.0458172, 0.0602214, 0.0966722, 0.178251", \
            "0.0476714, 0.0543175, 0.0694702, 0.0977019, 0.173271", \
            "0.0525812, 0.0611033, 0.0807445, 0.115514, 0.178366");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0675393, 0.0856707, 0.129765, 0.214725, 0.380426", \
            "0.0559543, 0.0746634, 0.121383, 0.209483, 0.377976", \
            "0.0504908, 0.0655537, 0.110147, 0.199597, 0.37262", \
            "0.0716538, 0.0773039, 0.107179, 0.191569, 0.360667", \
            "0.134874, 0.139783, 0.154154, 0.206038, 0.360724");
        }
      }
      timing () {
        related_pin : "A1_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0424694, 0.0506625, 0.0711508, 0.112051, 0.19363", \
            "0.0406861, 0.0485258, 0.0685292, 0.109077, 0.19044", \
            "0.0415104, 0.0485335, 0.0672445, 0.106723, 0.187471", \
            "0.0409325, 0.049282, 0.0695027, 0.107537, 0.185917", \
            "0.0443093, 0.0531578, 0.0744237, 0.114255, 0.19054");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0720374, 0.0886143, 0.129899, 0.211669, 0.373676", \
            "0.075489, 0.0906505, 0.13069, 0.212402, 0.374331", \
            "0.0876056, 0.101115, 0.137633, 0.215115, 0.375576", \
            "0.119781, 0.128947, 0.158282, 0.228122, 0.381129", \
            "0.190849, 0.197185, 0.215108, 0.267785, 0.403236");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0371353, 0.0448046, 0.064638, 0.105523, 0.187533", \
            "0.0362562, 0.0428903, 0.0610568, 0.100975, 0.183175", \
            "0.0410394, 0.0458172, 0.0602214, 0.0966722, 0.178251", \
            "0.0476714, 0.0543175, 0.0694702, 0.0977019, 0.173271", \
            "0.0525812, 0.0611033, 0.0807445, 0.115514, 0.178366");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0675393, 0.0856707, 0.129765, 0.214725, 0.380426", \
            "0.0559543, 0.0746634, 0.121383, 0.209483, 0.377976", \
            "0.0504908, 0.0655537, 0.110147, 0.199597, 0.37262", \
            "0.0716538, 0.0773039, 0.107179, 0.191569, 0.360667", \
            "0.134874, 0.139783, 0.154154, 0.206038, 0.360724");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0743203, 0.0837853, 0.106429, 0.149699, 0.233124", \
            "0.0736153, 0.0829316, 0.105354, 0.148423, 0.231718", \
            "0.0741822, 0.0832065, 0.105238, 0.147914, 0.230853", \
            "0.0760445, 0.085464, 0.107418, 0.149342, 0.231351", \
            "0.07795, 0.0878356, 0.111413, 0.15524, 0.236569");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.102153, 0.11754, 0.156169, 0.233752, 0.390143", \
            "0.104157, 0.119227, 0.157391, 0.234565, 0.390595", \
            "0.111572, 0.125349, 0.161253, 0.236864, 0.391851", \
            "0.1325, 0.144135, 0.176031, 0.24624, 0.396233", \
            "0.188106, 0.196076, 0.219867, 0.27841, 0.415397");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0806345, 0.0892641, 0.11006, 0.150379, 0.230237", \
            "0.0787377, 0.0873961, 0.108268, 0.148714, 0.228727", \
            "0.0777717, 0.086256, 0.106971, 0.147464, 0.227608", \
            "0.0811852, 0.089073, 0.108289, 0.14771, 0.227559", \
            "0.0855891, 0.0948424, 0.116453, 0.156075, 0.232278");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0944158, 0.108411, 0.144516, 0.220117, 0.376357", \
            "0.0920992, 0.106474, 0.143278, 0.21951, 0.37621", \
            "0.0881866, 0.10307, 0.140962, 0.21839, 0.375916", \
            "0.0912153, 0.105058, 0.141498, 0.217616, 0.375288", \
            "0.132681, 0.141678, 0.168242, 0.234396, 0.381823");
        }
      }
      timing () {
        related_pin : "S_N";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0743203, 0.0837853, 0.106429, 0.149699, 0.233124", \
            "0.0736153, 0.0829316, 0.105354, 0.148423, 0.231718", \
            "0.0741822, 0.0832065, 0.105238, 0.147914, 0.230853", \
            "0.0760445, 0.085464, 0.107418, 0.149342, 0.231351", \
            "0.07795, 0.0878356, 0.111413, 0.15524, 0.236569");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.102153, 0.11754, 0.156169, 0.233752, 0.390143", \
            "0.104157, 0.119227, 0.157391, 0.234565, 0.390595", \
            "0.111572, 0.125349, 0.161253, 0.236864, 0.391851", \
            "0.1325, 0.144135, 0.176031, 0.24624, 0.396233", \
            "0.188106, 0.196076, 0.219867, 0.27841, 0.415397");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0806345, 0.0892641, 0.11006, 0.150379, 0.230237", \
            "0.0787377, 0.0873961, 0.108268, 0.148714, 0.228727", \
            "0.0777717, 0.086256, 0.106971, 0.147464, 0.227608", \
            "0.0811852, 0.089073, 0.108289, 0.14771, 0.227559", \
            "0.0855891, 0.0948424, 0.116453, 0.156075, 0.232278");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0944158, 0.108411, 0.144516, 0.220117, 0.376357", \
            "0.0920992, 0.106474, 0.143278, 0.21951, 0.37621", \
            "0.0881866, 0.10307, 0.140962, 0.21839, 0.375916", \
            "0.0912153, 0.105058, 0.141498, 0.217616, 0.375288", \
            "0.132681, 0.141678, 0.168242, 0.234396, 0.381823");
        }
      }
    }
  }
}
