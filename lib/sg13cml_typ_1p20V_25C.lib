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
    area : 387.072;
    cell_leakage_power : 302222;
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
    cell_leakage_power : 184472;
    leakage_power () {
      when : "!A&A_N";
      value : 184472;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 184472;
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
      capacitance : 0.0158767;
      rise_capacitance : 0.0158789;
      fall_capacitance : 0.0158744;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0159051;
      rise_capacitance : 0.0159087;
      fall_capacitance : 0.0159014;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0446557;
      rise_capacitance : 0.0446557;
      fall_capacitance : 0.0446557;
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
            "0.0216966, 0.0290531, 0.0475949, 0.0847877, 0.159139", \
            "0.0222455, 0.0285135, 0.0459153, 0.0824342, 0.156442", \
            "0.0217921, 0.0292626, 0.0468163, 0.0814016, 0.15437", \
            "0.022648, 0.0305254, 0.0488206, 0.0837102, 0.153243", \
            "0.0225418, 0.0311755, 0.0515211, 0.0882345, 0.156691");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0325778, 0.0474068, 0.0845607, 0.158834, 0.307326", \
            "0.0396752, 0.0517182, 0.0856253, 0.158762, 0.307349", \
            "0.0553472, 0.0634493, 0.092413, 0.161078, 0.307291", \
            "0.0868128, 0.0930698, 0.112587, 0.171472, 0.310591", \
            "0.14949, 0.153313, 0.167282, 0.208825, 0.328528");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0185857, 0.0253448, 0.043878, 0.0817399, 0.15613", \
            "0.0208504, 0.0252965, 0.0408198, 0.0783619, 0.153172", \
            "0.0234927, 0.0295988, 0.0429727, 0.075799, 0.150636", \
            "0.0254011, 0.0330578, 0.0499341, 0.0796851, 0.148546", \
            "0.0270259, 0.0356839, 0.0558687, 0.0912274, 0.154262");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0288618, 0.0463436, 0.0865219, 0.162355, 0.310447", \
            "0.0230525, 0.0386436, 0.0805558, 0.159611, 0.310075", \
            "0.0344838, 0.0407909, 0.0777484, 0.154881, 0.307962", \
            "0.0653237, 0.0701287, 0.0871125, 0.15701, 0.303582", \
            "0.130623, 0.133662, 0.14541, 0.182971, 0.313879");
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
            "0.0216966, 0.0290531, 0.0475949, 0.0847877, 0.159139", \
            "0.0222455, 0.0285135, 0.0459153, 0.0824342, 0.156442", \
            "0.0217921, 0.0292626, 0.0468163, 0.0814016, 0.15437", \
            "0.022648, 0.0305254, 0.0488206, 0.0837102, 0.153243", \
            "0.0225418, 0.0311755, 0.0515211, 0.0882345, 0.156691");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0325778, 0.0474068, 0.0845607, 0.158834, 0.307326", \
            "0.0396752, 0.0517182, 0.0856253, 0.158762, 0.307349", \
            "0.0553472, 0.0634493, 0.092413, 0.161078, 0.307291", \
            "0.0868128, 0.0930698, 0.112587, 0.171472, 0.310591", \
            "0.14949, 0.153313, 0.167282, 0.208825, 0.328528");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0185857, 0.0253448, 0.043878, 0.0817399, 0.15613", \
            "0.0208504, 0.0252965, 0.0408198, 0.0783619, 0.153172", \
            "0.0234927, 0.0295988, 0.0429727, 0.075799, 0.150636", \
            "0.0254011, 0.0330578, 0.0499341, 0.0796851, 0.148546", \
            "0.0270259, 0.0356839, 0.0558687, 0.0912274, 0.154262");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0288618, 0.0463436, 0.0865219, 0.162355, 0.310447", \
            "0.0230525, 0.0386436, 0.0805558, 0.159611, 0.310075", \
            "0.0344838, 0.0407909, 0.0777484, 0.154881, 0.307962", \
            "0.0653237, 0.0701287, 0.0871125, 0.15701, 0.303582", \
            "0.130623, 0.133662, 0.14541, 0.182971, 0.313879");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00145005, -0.00719481, -0.0215513, -0.0502679, -0.107707", \
            "-0.00152705, -0.00726941, -0.0216271, -0.0503425, -0.107779", \
            "-0.00164257, -0.00738853, -0.0217462, -0.0504616, -0.107897", \
            "-0.00185808, -0.00760765, -0.0219714, -0.0506904, -0.108125", \
            "-0.00227463, -0.00802659, -0.0223999, -0.0511273, -0.108567");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00142605, -0.00717081, -0.0215273, -0.0502427, -0.107682", \
            "-0.00150425, -0.00724661, -0.0216031, -0.0503173, -0.107754", \
            "-0.00161977, -0.00736453, -0.0217234, -0.0504376, -0.107872", \
            "-0.00183528, -0.00758365, -0.0219486, -0.0506676, -0.108101", \
            "-0.00225063, -0.00800259, -0.0223759, -0.0511033, -0.108543");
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
            "0.0228073, 0.0301625, 0.048711, 0.08591, 0.16025", \
            "0.0231998, 0.0295387, 0.0470067, 0.0835518, 0.157568", \
            "0.0229185, 0.0303618, 0.0477916, 0.0824875, 0.155524", \
            "0.0236887, 0.0315344, 0.0497958, 0.0846724, 0.154375", \
            "0.0235616, 0.0321876, 0.0524969, 0.089161, 0.157676");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0341933, 0.0490821, 0.0862955, 0.160567, 0.309119", \
            "0.0406688, 0.0529776, 0.0871399, 0.160454, 0.30913", \
            "0.0557349, 0.064287, 0.0937549, 0.162644, 0.309058", \
            "0.0871091, 0.093713, 0.113476, 0.172828, 0.312184", \
            "0.149703, 0.1537, 0.167801, 0.209781, 0.329919");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0195488, 0.0263479, 0.0448288, 0.0825647, 0.156882", \
            "0.0214171, 0.026016, 0.0417403, 0.0792016, 0.153887", \
            "0.0242813, 0.0303284, 0.0436231, 0.0766952, 0.151397", \
            "0.0263181, 0.0339135, 0.0506859, 0.0804267, 0.149371", \
            "0.0280139, 0.0366303, 0.0567254, 0.0919874, 0.155051");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0298824, 0.0470354, 0.0869858, 0.162736, 0.310761", \
            "0.0240977, 0.0397109, 0.0812147, 0.160097, 0.31042", \
            "0.0348654, 0.041649, 0.0786621, 0.15552, 0.308425", \
            "0.0655668, 0.0705413, 0.0880857, 0.157863, 0.304203", \
            "0.130711, 0.133847, 0.145881, 0.183956, 0.31458");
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
            "0.0228073, 0.0301625, 0.048711, 0.08591, 0.16025", \
            "0.0231998, 0.0295387, 0.0470067, 0.0835518, 0.157568", \
            "0.0229185, 0.0303618, 0.0477916, 0.0824875, 0.155524", \
            "0.0236887, 0.0315344, 0.0497958, 0.0846724, 0.154375", \
            "0.0235616, 0.0321876, 0.0524969, 0.089161, 0.157676");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0341933, 0.0490821, 0.0862955, 0.160567, 0.309119", \
            "0.0406688, 0.0529776, 0.0871399, 0.160454, 0.30913", \
            "0.0557349, 0.064287, 0.0937549, 0.162644, 0.309058", \
            "0.0871091, 0.093713, 0.113476, 0.172828, 0.312184", \
            "0.149703, 0.1537, 0.167801, 0.209781, 0.329919");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0195488, 0.0263479, 0.0448288, 0.0825647, 0.156882", \
            "0.0214171, 0.026016, 0.0417403, 0.0792016, 0.153887", \
            "0.0242813, 0.0303284, 0.0436231, 0.0766952, 0.151397", \
            "0.0263181, 0.0339135, 0.0506859, 0.0804267, 0.149371", \
            "0.0280139, 0.0366303, 0.0567254, 0.0919874, 0.155051");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0298824, 0.0470354, 0.0869858, 0.162736, 0.310761", \
            "0.0240977, 0.0397109, 0.0812147, 0.160097, 0.31042", \
            "0.0348654, 0.041649, 0.0786621, 0.15552, 0.308425", \
            "0.0655668, 0.0705413, 0.0880857, 0.157863, 0.304203", \
            "0.130711, 0.133847, 0.145881, 0.183956, 0.31458");
        }
      }
    }
  }
}
