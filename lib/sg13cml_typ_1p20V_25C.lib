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
    area : 1040.26;
    cell_leakage_power : 448542;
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
    cell_leakage_power : 184282;
    leakage_power () {
      when : "!A&A_N";
      value : 184282;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 184282;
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
      capacitance : 0.0158703;
      rise_capacitance : 0.0158725;
      fall_capacitance : 0.0158681;
      max_transition : 0.2;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0158986;
      rise_capacitance : 0.0159022;
      fall_capacitance : 0.0158951;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0446509;
      rise_capacitance : 0.0446509;
      fall_capacitance : 0.0446509;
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
            "0.0217001, 0.0290576, 0.047597, 0.0847826, 0.159138", \
            "0.0222498, 0.0285175, 0.0459191, 0.0824373, 0.156446", \
            "0.0218049, 0.0292754, 0.0468265, 0.0814132, 0.154386", \
            "0.0226902, 0.0305645, 0.0488559, 0.0837411, 0.15328", \
            "0.0226366, 0.0312687, 0.0516086, 0.0883135, 0.15677");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0325813, 0.0474112, 0.0845367, 0.15882, 0.307388", \
            "0.039683, 0.0517265, 0.0856437, 0.158762, 0.307382", \
            "0.0553695, 0.0634524, 0.092448, 0.161091, 0.307313", \
            "0.0868188, 0.0930823, 0.112589, 0.171471, 0.310615", \
            "0.149411, 0.153263, 0.167231, 0.208788, 0.328511");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0185905, 0.0253474, 0.0438759, 0.0817452, 0.15617", \
            "0.0208475, 0.0252888, 0.0407993, 0.0783514, 0.1532", \
            "0.0234789, 0.0295812, 0.0429478, 0.0757634, 0.15061", \
            "0.0253607, 0.0330174, 0.0498864, 0.0796229, 0.148502", \
            "0.02694, 0.0355977, 0.0557794, 0.0911265, 0.154142");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0288342, 0.0463589, 0.0865639, 0.162461, 0.310617", \
            "0.0230101, 0.038585, 0.0805359, 0.159669, 0.310194", \
            "0.034435, 0.0407177, 0.0776889, 0.154874, 0.30811", \
            "0.065233, 0.0700385, 0.0869954, 0.157016, 0.303652", \
            "0.130481, 0.133516, 0.14527, 0.182807, 0.313838");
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
            "0.0217001, 0.0290576, 0.047597, 0.0847826, 0.159138", \
            "0.0222498, 0.0285175, 0.0459191, 0.0824373, 0.156446", \
            "0.0218049, 0.0292754, 0.0468265, 0.0814132, 0.154386", \
            "0.0226902, 0.0305645, 0.0488559, 0.0837411, 0.15328", \
            "0.0226366, 0.0312687, 0.0516086, 0.0883135, 0.15677");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0325813, 0.0474112, 0.0845367, 0.15882, 0.307388", \
            "0.039683, 0.0517265, 0.0856437, 0.158762, 0.307382", \
            "0.0553695, 0.0634524, 0.092448, 0.161091, 0.307313", \
            "0.0868188, 0.0930823, 0.112589, 0.171471, 0.310615", \
            "0.149411, 0.153263, 0.167231, 0.208788, 0.328511");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0185905, 0.0253474, 0.0438759, 0.0817452, 0.15617", \
            "0.0208475, 0.0252888, 0.0407993, 0.0783514, 0.1532", \
            "0.0234789, 0.0295812, 0.0429478, 0.0757634, 0.15061", \
            "0.0253607, 0.0330174, 0.0498864, 0.0796229, 0.148502", \
            "0.02694, 0.0355977, 0.0557794, 0.0911265, 0.154142");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0288342, 0.0463589, 0.0865639, 0.162461, 0.310617", \
            "0.0230101, 0.038585, 0.0805359, 0.159669, 0.310194", \
            "0.034435, 0.0407177, 0.0776889, 0.154874, 0.30811", \
            "0.065233, 0.0700385, 0.0869954, 0.157016, 0.303652", \
            "0.130481, 0.133516, 0.14527, 0.182807, 0.313838");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.0014506, -0.00719494, -0.0215522, -0.0502691, -0.107703", \
            "-0.00152525, -0.0072684, -0.0216269, -0.0503426, -0.107776", \
            "-0.00163885, -0.00738439, -0.0217441, -0.0504622, -0.107896", \
            "-0.00184932, -0.00759967, -0.0219665, -0.0506906, -0.108128", \
            "-0.00225578, -0.00801093, -0.0223898, -0.0511283, -0.108579");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.0014266, -0.00717094, -0.0215282, -0.0502439, -0.107678", \
            "-0.00150245, -0.0072456, -0.0216029, -0.0503186, -0.107751", \
            "-0.00161605, -0.00736159, -0.0217213, -0.0504382, -0.107871", \
            "-0.00182532, -0.00757567, -0.0219437, -0.0506678, -0.108104", \
            "-0.00223298, -0.00798813, -0.022367, -0.0511055, -0.108555");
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
            "0.0228117, 0.0301638, 0.0487163, 0.0859199, 0.160268", \
            "0.023204, 0.0295432, 0.0470116, 0.0835583, 0.15758", \
            "0.0229318, 0.0303761, 0.0478022, 0.082503, 0.155543", \
            "0.0237297, 0.0315739, 0.0498308, 0.0847033, 0.154386", \
            "0.0236562, 0.0322804, 0.0525843, 0.0892405, 0.157752");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0342007, 0.049075, 0.0862988, 0.160595, 0.309138", \
            "0.0406782, 0.0529849, 0.0871301, 0.160481, 0.309154", \
            "0.0557515, 0.0642951, 0.0937577, 0.162674, 0.30907", \
            "0.0871129, 0.0937166, 0.113476, 0.172877, 0.312249", \
            "0.149614, 0.153637, 0.167721, 0.209755, 0.329948");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0195515, 0.0263456, 0.0448349, 0.0825764, 0.156894", \
            "0.0214145, 0.0260081, 0.0417198, 0.0791934, 0.153907", \
            "0.0242678, 0.0303105, 0.0435998, 0.076646, 0.15139", \
            "0.02628, 0.0338717, 0.050638, 0.0803634, 0.149311", \
            "0.0279271, 0.0365438, 0.0566353, 0.0918865, 0.154931");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0298654, 0.0470315, 0.0870097, 0.162747, 0.310951", \
            "0.0240515, 0.0396495, 0.0812105, 0.160142, 0.310571", \
            "0.0348289, 0.0415736, 0.0785672, 0.155533, 0.308545", \
            "0.0654758, 0.0704463, 0.0879653, 0.15782, 0.304287", \
            "0.130575, 0.13371, 0.145743, 0.183788, 0.314591");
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
            "0.0228117, 0.0301638, 0.0487163, 0.0859199, 0.160268", \
            "0.023204, 0.0295432, 0.0470116, 0.0835583, 0.15758", \
            "0.0229318, 0.0303761, 0.0478022, 0.082503, 0.155543", \
            "0.0237297, 0.0315739, 0.0498308, 0.0847033, 0.154386", \
            "0.0236562, 0.0322804, 0.0525843, 0.0892405, 0.157752");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0342007, 0.049075, 0.0862988, 0.160595, 0.309138", \
            "0.0406782, 0.0529849, 0.0871301, 0.160481, 0.309154", \
            "0.0557515, 0.0642951, 0.0937577, 0.162674, 0.30907", \
            "0.0871129, 0.0937166, 0.113476, 0.172877, 0.312249", \
            "0.149614, 0.153637, 0.167721, 0.209755, 0.329948");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0195515, 0.0263456, 0.0448349, 0.0825764, 0.156894", \
            "0.0214145, 0.0260081, 0.0417198, 0.0791934, 0.153907", \
            "0.0242678, 0.0303105, 0.0435998, 0.076646, 0.15139", \
            "0.02628, 0.0338717, 0.050638, 0.0803634, 0.149311", \
            "0.0279271, 0.0365438, 0.0566353, 0.0918865, 0.154931");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0298654, 0.0470315, 0.0870097, 0.162747, 0.310951", \
            "0.0240515, 0.0396495, 0.0812105, 0.160142, 0.310571", \
            "0.0348289, 0.0415736, 0.0785672, 0.155533, 0.308545", \
            "0.0654758, 0.0704463, 0.0879653, 0.15782, 0.304287", \
            "0.130575, 0.13371, 0.145743, 0.183788, 0.314591");
        }
      }
    }
  }
}
