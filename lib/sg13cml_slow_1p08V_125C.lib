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
      capacitance : 0.0148791;
      rise_capacitance : 0.0148816;
      fall_capacitance : 0.0148766;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0149204;
      rise_capacitance : 0.0149234;
      fall_capacitance : 0.0149175;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0449369;
      rise_capacitance : 0.0449369;
      fall_capacitance : 0.0449369;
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
            "0.0244842, 0.0326309, 0.0530148, 0.0937689, 0.175234", \
            "0.0241592, 0.0313033, 0.0506164, 0.0906982, 0.171799", \
            "0.0221449, 0.0309429, 0.0503152, 0.0884491, 0.168479", \
            "0.0220489, 0.031018, 0.0517281, 0.0900155, 0.166368", \
            "0.0231493, 0.0325014, 0.0547189, 0.0950443, 0.170254");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.036241, 0.0524034, 0.0930115, 0.174299, 0.33703", \
            "0.0435483, 0.0568959, 0.0938226, 0.174317, 0.337028", \
            "0.0609066, 0.0701808, 0.10204, 0.176797, 0.336995", \
            "0.0999949, 0.105901, 0.125552, 0.189197, 0.340639", \
            "0.169516, 0.172747, 0.186458, 0.229644, 0.360302");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0214572, 0.0285113, 0.0474055, 0.0879772, 0.170029", \
            "0.0236978, 0.0289627, 0.0448548, 0.0834523, 0.165788", \
            "0.027994, 0.0340949, 0.046907, 0.079723, 0.161071", \
            "0.0302892, 0.0382353, 0.0553639, 0.0845031, 0.156665", \
            "0.0314589, 0.0408269, 0.0622853, 0.0991504, 0.163427");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0298618, 0.0477301, 0.092847, 0.178162, 0.342504", \
            "0.023769, 0.0376507, 0.0829309, 0.172664, 0.340546", \
            "0.0328936, 0.0390628, 0.0739146, 0.163482, 0.335848", \
            "0.0629511, 0.0674324, 0.0824197, 0.159332, 0.326946", \
            "0.128279, 0.131445, 0.143288, 0.180325, 0.331956");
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
            "0.0244842, 0.0326309, 0.0530148, 0.0937689, 0.175234", \
            "0.0241592, 0.0313033, 0.0506164, 0.0906982, 0.171799", \
            "0.0221449, 0.0309429, 0.0503152, 0.0884491, 0.168479", \
            "0.0220489, 0.031018, 0.0517281, 0.0900155, 0.166368", \
            "0.0231493, 0.0325014, 0.0547189, 0.0950443, 0.170254");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.036241, 0.0524034, 0.0930115, 0.174299, 0.33703", \
            "0.0435483, 0.0568959, 0.0938226, 0.174317, 0.337028", \
            "0.0609066, 0.0701808, 0.10204, 0.176797, 0.336995", \
            "0.0999949, 0.105901, 0.125552, 0.189197, 0.340639", \
            "0.169516, 0.172747, 0.186458, 0.229644, 0.360302");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0214572, 0.0285113, 0.0474055, 0.0879772, 0.170029", \
            "0.0236978, 0.0289627, 0.0448548, 0.0834523, 0.165788", \
            "0.027994, 0.0340949, 0.046907, 0.079723, 0.161071", \
            "0.0302892, 0.0382353, 0.0553639, 0.0845031, 0.156665", \
            "0.0314589, 0.0408269, 0.0622853, 0.0991504, 0.163427");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0298618, 0.0477301, 0.092847, 0.178162, 0.342504", \
            "0.023769, 0.0376507, 0.0829309, 0.172664, 0.340546", \
            "0.0328936, 0.0390628, 0.0739146, 0.163482, 0.335848", \
            "0.0629511, 0.0674324, 0.0824197, 0.159332, 0.326946", \
            "0.128279, 0.131445, 0.143288, 0.180325, 0.331956");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00118722, -0.00583895, -0.0174661, -0.0407237, -0.0872399", \
            "-0.0012481, -0.00589875, -0.0175259, -0.0407813, -0.0872964", \
            "-0.0013472, -0.00599892, -0.0176261, -0.0408836, -0.0873977", \
            "-0.00153413, -0.00619018, -0.0178227, -0.0410835, -0.0875997", \
            "-0.00189441, -0.0065537, -0.018196, -0.0414654, -0.0879892");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00112782, -0.00577955, -0.0174056, -0.0406621, -0.0871751", \
            "-0.00118978, -0.00583935, -0.0174643, -0.0407197, -0.0872316", \
            "-0.00128996, -0.0059406, -0.0175667, -0.040821, -0.0873329", \
            "-0.00147797, -0.00613294, -0.0177644, -0.041022, -0.087536", \
            "-0.00183717, -0.00649646, -0.0181377, -0.0414049, -0.0879255");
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
            "0.0256939, 0.0338385, 0.0542096, 0.0949679, 0.176465", \
            "0.0252576, 0.0324583, 0.0518119, 0.091912, 0.173057", \
            "0.0235535, 0.0322984, 0.0514413, 0.0896392, 0.169703", \
            "0.0233913, 0.0322901, 0.0529116, 0.0911293, 0.167601", \
            "0.0244824, 0.033797, 0.0559199, 0.0961572, 0.171344");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0379543, 0.0541447, 0.0947783, 0.176047, 0.338844", \
            "0.0447784, 0.0583004, 0.0953505, 0.176077, 0.338831", \
            "0.0616533, 0.0712892, 0.103503, 0.178528, 0.338784", \
            "0.100559, 0.106292, 0.126601, 0.19064, 0.342383", \
            "0.16971, 0.173008, 0.187282, 0.230801, 0.361901");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0224958, 0.0295962, 0.0485809, 0.0891535, 0.171175", \
            "0.0244352, 0.0298086, 0.045893, 0.084603, 0.166926", \
            "0.0289039, 0.0349229, 0.0476878, 0.0808321, 0.162252", \
            "0.0314008, 0.0392517, 0.0562588, 0.0853009, 0.157793", \
            "0.0327196, 0.042035, 0.0633813, 0.100112, 0.164395");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0316511, 0.0495046, 0.0944247, 0.179542, 0.343745", \
            "0.0249881, 0.0393103, 0.0847168, 0.174168, 0.34184", \
            "0.0332152, 0.0399898, 0.0756926, 0.165101, 0.337267", \
            "0.0633386, 0.0679755, 0.0835192, 0.160985, 0.328436", \
            "0.128525, 0.131874, 0.144024, 0.181757, 0.333492");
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
            "0.0256939, 0.0338385, 0.0542096, 0.0949679, 0.176465", \
            "0.0252576, 0.0324583, 0.0518119, 0.091912, 0.173057", \
            "0.0235535, 0.0322984, 0.0514413, 0.0896392, 0.169703", \
            "0.0233913, 0.0322901, 0.0529116, 0.0911293, 0.167601", \
            "0.0244824, 0.033797, 0.0559199, 0.0961572, 0.171344");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0379543, 0.0541447, 0.0947783, 0.176047, 0.338844", \
            "0.0447784, 0.0583004, 0.0953505, 0.176077, 0.338831", \
            "0.0616533, 0.0712892, 0.103503, 0.178528, 0.338784", \
            "0.100559, 0.106292, 0.126601, 0.19064, 0.342383", \
            "0.16971, 0.173008, 0.187282, 0.230801, 0.361901");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0224958, 0.0295962, 0.0485809, 0.0891535, 0.171175", \
            "0.0244352, 0.0298086, 0.045893, 0.084603, 0.166926", \
            "0.0289039, 0.0349229, 0.0476878, 0.0808321, 0.162252", \
            "0.0314008, 0.0392517, 0.0562588, 0.0853009, 0.157793", \
            "0.0327196, 0.042035, 0.0633813, 0.100112, 0.164395");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0316511, 0.0495046, 0.0944247, 0.179542, 0.343745", \
            "0.0249881, 0.0393103, 0.0847168, 0.174168, 0.34184", \
            "0.0332152, 0.0399898, 0.0756926, 0.165101, 0.337267", \
            "0.0633386, 0.0679755, 0.0835192, 0.160985, 0.328436", \
            "0.128525, 0.131874, 0.144024, 0.181757, 0.333492");
        }
      }
    }
  }
}
