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
    area : 387.072;
    cell_leakage_power : 217605;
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
    cell_leakage_power : 133854;
    leakage_power () {
      when : "!A&A_N";
      value : 133854;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 133854;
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
      capacitance : 0.0146712;
      rise_capacitance : 0.0146742;
      fall_capacitance : 0.0146683;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0146919;
      rise_capacitance : 0.0146953;
      fall_capacitance : 0.0146885;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0429902;
      rise_capacitance : 0.0429902;
      fall_capacitance : 0.0429902;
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
            "0.0246965, 0.0328619, 0.0532925, 0.0941348, 0.175746", \
            "0.0248211, 0.0319524, 0.0512927, 0.0914909, 0.172716", \
            "0.0243033, 0.0327922, 0.051701, 0.0900131, 0.170249", \
            "0.0249199, 0.0335905, 0.0538239, 0.0919503, 0.168874", \
            "0.0250223, 0.034453, 0.0566379, 0.0967905, 0.172301");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0360189, 0.0522773, 0.0930343, 0.174383, 0.337376", \
            "0.0426938, 0.0561742, 0.0934048, 0.174341, 0.337374", \
            "0.0588369, 0.0683148, 0.100822, 0.176448, 0.337345", \
            "0.0934235, 0.100058, 0.121288, 0.187062, 0.340371", \
            "0.156929, 0.161393, 0.177526, 0.223988, 0.357883");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0212855, 0.0287647, 0.0489155, 0.090347, 0.171986", \
            "0.0230044, 0.0283491, 0.0456527, 0.0865887, 0.168672", \
            "0.026641, 0.0330756, 0.0469188, 0.0835088, 0.165722", \
            "0.0288812, 0.0371089, 0.0550817, 0.0863952, 0.16322", \
            "0.0307355, 0.0402187, 0.062095, 0.100092, 0.167693");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.032214, 0.0511091, 0.0952661, 0.178532, 0.341001", \
            "0.025028, 0.0419802, 0.0883868, 0.175331, 0.340416", \
            "0.0343287, 0.04232, 0.0836132, 0.169503, 0.338169", \
            "0.0656551, 0.0709512, 0.0907669, 0.169893, 0.332364", \
            "0.131649, 0.135274, 0.14862, 0.193052, 0.340467");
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
            "0.0246965, 0.0328619, 0.0532925, 0.0941348, 0.175746", \
            "0.0248211, 0.0319524, 0.0512927, 0.0914909, 0.172716", \
            "0.0243033, 0.0327922, 0.051701, 0.0900131, 0.170249", \
            "0.0249199, 0.0335905, 0.0538239, 0.0919503, 0.168874", \
            "0.0250223, 0.034453, 0.0566379, 0.0967905, 0.172301");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0360189, 0.0522773, 0.0930343, 0.174383, 0.337376", \
            "0.0426938, 0.0561742, 0.0934048, 0.174341, 0.337374", \
            "0.0588369, 0.0683148, 0.100822, 0.176448, 0.337345", \
            "0.0934235, 0.100058, 0.121288, 0.187062, 0.340371", \
            "0.156929, 0.161393, 0.177526, 0.223988, 0.357883");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0212855, 0.0287647, 0.0489155, 0.090347, 0.171986", \
            "0.0230044, 0.0283491, 0.0456527, 0.0865887, 0.168672", \
            "0.026641, 0.0330756, 0.0469188, 0.0835088, 0.165722", \
            "0.0288812, 0.0371089, 0.0550817, 0.0863952, 0.16322", \
            "0.0307355, 0.0402187, 0.062095, 0.100092, 0.167693");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.032214, 0.0511091, 0.0952661, 0.178532, 0.341001", \
            "0.025028, 0.0419802, 0.0883868, 0.175331, 0.340416", \
            "0.0343287, 0.04232, 0.0836132, 0.169503, 0.338169", \
            "0.0656551, 0.0709512, 0.0907669, 0.169893, 0.332364", \
            "0.131649, 0.135274, 0.14862, 0.193052, 0.340467");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00117668, -0.00582747, -0.0174523, -0.040703, -0.0872076", \
            "-0.00123984, -0.00589063, -0.0175165, -0.0407672, -0.0872708", \
            "-0.00134062, -0.00599141, -0.0176195, -0.0408712, -0.0873748", \
            "-0.00152757, -0.00618267, -0.017815, -0.0410711, -0.0875758", \
            "-0.00188798, -0.00654849, -0.0181873, -0.0414542, -0.0879664");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00114428, -0.00579399, -0.0174188, -0.0406695, -0.0871741", \
            "-0.00120852, -0.00585823, -0.017483, -0.0407337, -0.0872362", \
            "-0.0013093, -0.00596009, -0.0175871, -0.0408378, -0.0873402", \
            "-0.00149733, -0.00615135, -0.0177837, -0.0410387, -0.0875423", \
            "-0.00185666, -0.00651609, -0.018156, -0.0414218, -0.087933");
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
            "0.0259525, 0.0341148, 0.0545496, 0.0954084, 0.177002", \
            "0.0259523, 0.0331411, 0.0525363, 0.0927599, 0.174059", \
            "0.0256685, 0.0341382, 0.0528363, 0.0912635, 0.171579", \
            "0.0261399, 0.0347756, 0.0549751, 0.0930578, 0.170119", \
            "0.0262023, 0.0356107, 0.0577483, 0.0978663, 0.173376");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0377698, 0.0541007, 0.0948958, 0.176374, 0.339306", \
            "0.0438125, 0.0575363, 0.0950066, 0.176327, 0.339282", \
            "0.0593163, 0.0692582, 0.102261, 0.178124, 0.339267", \
            "0.093739, 0.100337, 0.122337, 0.188516, 0.342144", \
            "0.157144, 0.161588, 0.178201, 0.225083, 0.359453");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0224274, 0.0299325, 0.0500438, 0.0913636, 0.172904", \
            "0.0237307, 0.029242, 0.0467431, 0.0876025, 0.16962", \
            "0.027531, 0.0339012, 0.0477541, 0.0845734, 0.166628", \
            "0.0299151, 0.038067, 0.0559393, 0.0872493, 0.164221", \
            "0.0318574, 0.0413044, 0.06308, 0.100977, 0.16862");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0333905, 0.0519341, 0.0957535, 0.178877, 0.341358", \
            "0.0262334, 0.0432183, 0.0892545, 0.175864, 0.340797", \
            "0.0346747, 0.0433813, 0.0846672, 0.170223, 0.338699", \
            "0.0659579, 0.0714426, 0.0919528, 0.170824, 0.333069", \
            "0.131796, 0.135565, 0.14911, 0.194214, 0.341281");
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
            "0.0259525, 0.0341148, 0.0545496, 0.0954084, 0.177002", \
            "0.0259523, 0.0331411, 0.0525363, 0.0927599, 0.174059", \
            "0.0256685, 0.0341382, 0.0528363, 0.0912635, 0.171579", \
            "0.0261399, 0.0347756, 0.0549751, 0.0930578, 0.170119", \
            "0.0262023, 0.0356107, 0.0577483, 0.0978663, 0.173376");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0377698, 0.0541007, 0.0948958, 0.176374, 0.339306", \
            "0.0438125, 0.0575363, 0.0950066, 0.176327, 0.339282", \
            "0.0593163, 0.0692582, 0.102261, 0.178124, 0.339267", \
            "0.093739, 0.100337, 0.122337, 0.188516, 0.342144", \
            "0.157144, 0.161588, 0.178201, 0.225083, 0.359453");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0224274, 0.0299325, 0.0500438, 0.0913636, 0.172904", \
            "0.0237307, 0.029242, 0.0467431, 0.0876025, 0.16962", \
            "0.027531, 0.0339012, 0.0477541, 0.0845734, 0.166628", \
            "0.0299151, 0.038067, 0.0559393, 0.0872493, 0.164221", \
            "0.0318574, 0.0413044, 0.06308, 0.100977, 0.16862");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0333905, 0.0519341, 0.0957535, 0.178877, 0.341358", \
            "0.0262334, 0.0432183, 0.0892545, 0.175864, 0.340797", \
            "0.0346747, 0.0433813, 0.0846672, 0.170223, 0.338699", \
            "0.0659579, 0.0714426, 0.0919528, 0.170824, 0.333069", \
            "0.131796, 0.135565, 0.14911, 0.194214, 0.341281");
        }
      }
    }
  }
}
