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
  cell (cml_mux2_1) {
    area : 169.344;
    cell_leakage_power : 180672;
    leakage_power () {
      when : "!A0&A0_N&!A1&A1_N&!S&S_N";
      value : 180657;
    }
    leakage_power () {
      when : "!A0&A0_N&!A1&A1_N&S&!S_N";
      value : 180657;
    }
    leakage_power () {
      when : "!A0&A0_N&A1&!A1_N&!S&S_N";
      value : 180686;
    }
    leakage_power () {
      when : "!A0&A0_N&A1&!A1_N&S&!S_N";
      value : 180686;
    }
    leakage_power () {
      when : "A0&!A0_N&!A1&A1_N&!S&S_N";
      value : 180686;
    }
    leakage_power () {
      when : "A0&!A0_N&!A1&A1_N&S&!S_N";
      value : 180686;
    }
    leakage_power () {
      when : "A0&!A0_N&A1&!A1_N&!S&S_N";
      value : 180657;
    }
    leakage_power () {
      when : "A0&!A0_N&A1&!A1_N&S&!S_N";
      value : 180657;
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
      capacitance : 0.0156415;
      rise_capacitance : 0.0156442;
      fall_capacitance : 0.0156388;
      max_transition : 0.2;
    }
    pin (A0_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0156647;
      rise_capacitance : 0.0156678;
      fall_capacitance : 0.0156615;
      max_transition : 0.2;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0156121;
      rise_capacitance : 0.0156149;
      fall_capacitance : 0.0156092;
      max_transition : 0.2;
    }
    pin (A1_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0155777;
      rise_capacitance : 0.015581;
      fall_capacitance : 0.0155744;
      max_transition : 0.2;
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0144152;
      rise_capacitance : 0.0144157;
      fall_capacitance : 0.0144147;
      max_transition : 0.2;
    }
    pin (S_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0143054;
      rise_capacitance : 0.0143057;
      fall_capacitance : 0.014305;
      max_transition : 0.2;
    }
    pin (VBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0459344;
      rise_capacitance : 0.0459344;
      fall_capacitance : 0.0459344;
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
            "0.0362903, 0.0437574, 0.0624522, 0.0998247, 0.174362", \
            "0.0346559, 0.0417172, 0.0598526, 0.0968004, 0.171144", \
            "0.0347059, 0.0423617, 0.0590521, 0.0947777, 0.168366", \
            "0.0358672, 0.0433837, 0.0614823, 0.0964463, 0.1674", \
            "0.0400839, 0.0481092, 0.0674012, 0.103469, 0.172977");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0633097, 0.0785012, 0.116328, 0.191372, 0.339945", \
            "0.0679334, 0.0817073, 0.117204, 0.192027, 0.340521", \
            "0.0805364, 0.0922727, 0.124938, 0.195454, 0.341767", \
            "0.113672, 0.120986, 0.14602, 0.208436, 0.347654", \
            "0.180194, 0.185554, 0.202489, 0.24804, 0.369698");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0317321, 0.0387287, 0.0569745, 0.0946522, 0.16985", \
            "0.0311787, 0.0369198, 0.0531876, 0.0898869, 0.165456", \
            "0.0362621, 0.0410387, 0.0529922, 0.0855995, 0.16063", \
            "0.0416909, 0.0479726, 0.0622666, 0.0881302, 0.155816", \
            "0.0456079, 0.0535451, 0.0719067, 0.104427, 0.162938");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0598424, 0.0767524, 0.117504, 0.195437, 0.347123", \
            "0.0476609, 0.0650297, 0.10868, 0.190141, 0.344826", \
            "0.0438112, 0.0568191, 0.0982238, 0.180556, 0.339366", \
            "0.0685341, 0.0734657, 0.0967021, 0.174143, 0.328398", \
            "0.130429, 0.134661, 0.14757, 0.189237, 0.330054");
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
            "0.0362903, 0.0437574, 0.0624522, 0.0998247, 0.174362", \
            "0.0346559, 0.0417172, 0.0598526, 0.0968004, 0.171144", \
            "0.0347059, 0.0423617, 0.0590521, 0.0947777, 0.168366", \
            "0.0358672, 0.0433837, 0.0614823, 0.0964463, 0.1674", \
            "0.0400839, 0.0481092, 0.0674012, 0.103469, 0.172977");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0633097, 0.0785012, 0.116328, 0.191372, 0.339945", \
            "0.0679334, 0.0817073, 0.117204, 0.192027, 0.340521", \
            "0.0805364, 0.0922727, 0.124938, 0.195454, 0.341767", \
            "0.113672, 0.120986, 0.14602, 0.208436, 0.347654", \
            "0.180194, 0.185554, 0.202489, 0.24804, 0.369698");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0317321, 0.0387287, 0.0569745, 0.0946522, 0.16985", \
            "0.0311787, 0.0369198, 0.0531876, 0.0898869, 0.165456", \
            "0.0362621, 0.0410387, 0.0529922, 0.0855995, 0.16063", \
            "0.0416909, 0.0479726, 0.0622666, 0.0881302, 0.155816", \
            "0.0456079, 0.0535451, 0.0719067, 0.104427, 0.162938");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0598424, 0.0767524, 0.117504, 0.195437, 0.347123", \
            "0.0476609, 0.0650297, 0.10868, 0.190141, 0.344826", \
            "0.0438112, 0.0568191, 0.0982238, 0.180556, 0.339366", \
            "0.0685341, 0.0734657, 0.0967021, 0.174143, 0.328398", \
            "0.130429, 0.134661, 0.14757, 0.189237, 0.330054");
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
            "0.0362859, 0.0437665, 0.062484, 0.0999107, 0.174544", \
            "0.0346493, 0.0417235, 0.0598876, 0.0968951, 0.171332", \
            "0.0347132, 0.0423632, 0.0590903, 0.0948793, 0.168556", \
            "0.0358933, 0.0434118, 0.0615134, 0.0965177, 0.1676", \
            "0.0401066, 0.048141, 0.0674443, 0.103543, 0.173104");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.063756, 0.0790324, 0.117009, 0.192162, 0.340871", \
            "0.0683197, 0.082184, 0.117813, 0.19281, 0.341512", \
            "0.0808255, 0.0926579, 0.125501, 0.196196, 0.342703", \
            "0.113772, 0.121184, 0.146454, 0.209147, 0.348573", \
            "0.180333, 0.185691, 0.202697, 0.24858, 0.3705");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0315606, 0.0385453, 0.0567831, 0.0944432, 0.169657", \
            "0.0310233, 0.0367627, 0.0530401, 0.0897653, 0.165311", \
            "0.0361142, 0.0409122, 0.0528948, 0.0855447, 0.160603", \
            "0.0415574, 0.0478533, 0.0621929, 0.0881284, 0.155803", \
            "0.0453824, 0.0533261, 0.0717047, 0.104263, 0.16288");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0591503, 0.076109, 0.116904, 0.194985, 0.346862", \
            "0.0472502, 0.0646088, 0.108238, 0.189811, 0.344609", \
            "0.0437621, 0.0567364, 0.0980853, 0.180441, 0.33927", \
            "0.0686608, 0.0735977, 0.0970139, 0.17428, 0.328476", \
            "0.130416, 0.134683, 0.147644, 0.189238, 0.329535");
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
            "0.0362859, 0.0437665, 0.062484, 0.0999107, 0.174544", \
            "0.0346493, 0.0417235, 0.0598876, 0.0968951, 0.171332", \
            "0.0347132, 0.0423632, 0.0590903, 0.0948793, 0.168556", \
            "0.0358933, 0.0434118, 0.0615134, 0.0965177, 0.1676", \
            "0.0401066, 0.048141, 0.0674443, 0.103543, 0.173104");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.063756, 0.0790324, 0.117009, 0.192162, 0.340871", \
            "0.0683197, 0.082184, 0.117813, 0.19281, 0.341512", \
            "0.0808255, 0.0926579, 0.125501, 0.196196, 0.342703", \
            "0.113772, 0.121184, 0.146454, 0.209147, 0.348573", \
            "0.180333, 0.185691, 0.202697, 0.24858, 0.3705");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0315606, 0.0385453, 0.0567831, 0.0944432, 0.169657", \
            "0.0310233, 0.0367627, 0.0530401, 0.0897653, 0.165311", \
            "0.0361142, 0.0409122, 0.0528948, 0.0855447, 0.160603", \
            "0.0415574, 0.0478533, 0.0621929, 0.0881284, 0.155803", \
            "0.0453824, 0.0533261, 0.0717047, 0.104263, 0.16288");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0591503, 0.076109, 0.116904, 0.194985, 0.346862", \
            "0.0472502, 0.0646088, 0.108238, 0.189811, 0.344609", \
            "0.0437621, 0.0567364, 0.0980853, 0.180441, 0.33927", \
            "0.0686608, 0.0735977, 0.0970139, 0.17428, 0.328476", \
            "0.130416, 0.134683, 0.147644, 0.189238, 0.329535");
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
            "0.0638507, 0.072482, 0.0931313, 0.132573, 0.208741", \
            "0.063372, 0.0718398, 0.0922772, 0.131504, 0.207509", \
            "0.0642283, 0.0724472, 0.0924802, 0.131302, 0.206951", \
            "0.0660342, 0.0745763, 0.0949587, 0.133177, 0.207905", \
            "0.0686046, 0.0776101, 0.0991112, 0.139068, 0.213531");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0907568, 0.104741, 0.140088, 0.21124, 0.354925", \
            "0.0929691, 0.106566, 0.141399, 0.212126, 0.355399", \
            "0.100664, 0.113031, 0.145686, 0.214379, 0.356581", \
            "0.121323, 0.1315, 0.160038, 0.223864, 0.361116", \
            "0.174434, 0.181895, 0.203072, 0.255526, 0.379981");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0708631, 0.0787159, 0.0977107, 0.134595, 0.207847", \
            "0.0690091, 0.0769195, 0.0959756, 0.133042, 0.206441", \
            "0.0680924, 0.0757747, 0.0947135, 0.131823, 0.205409", \
            "0.0711839, 0.0785586, 0.0961886, 0.13206, 0.205268", \
            "0.0743177, 0.0829618, 0.10311, 0.139929, 0.209828");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0834964, 0.096451, 0.129931, 0.199772, 0.343589", \
            "0.0813869, 0.0947098, 0.128843, 0.199356, 0.343493", \
            "0.0778754, 0.0915947, 0.126755, 0.198385, 0.343319", \
            "0.0823114, 0.0949385, 0.128348, 0.198259, 0.342783", \
            "0.125002, 0.133374, 0.156824, 0.216301, 0.350442");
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
            "0.0638507, 0.072482, 0.0931313, 0.132573, 0.208741", \
            "0.063372, 0.0718398, 0.0922772, 0.131504, 0.207509", \
            "0.0642283, 0.0724472, 0.0924802, 0.131302, 0.206951", \
            "0.0660342, 0.0745763, 0.0949587, 0.133177, 0.207905", \
            "0.0686046, 0.0776101, 0.0991112, 0.139068, 0.213531");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0907568, 0.104741, 0.140088, 0.21124, 0.354925", \
            "0.0929691, 0.106566, 0.141399, 0.212126, 0.355399", \
            "0.100664, 0.113031, 0.145686, 0.214379, 0.356581", \
            "0.121323, 0.1315, 0.160038, 0.223864, 0.361116", \
            "0.174434, 0.181895, 0.203072, 0.255526, 0.379981");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0708631, 0.0787159, 0.0977107, 0.134595, 0.207847", \
            "0.0690091, 0.0769195, 0.0959756, 0.133042, 0.206441", \
            "0.0680924, 0.0757747, 0.0947135, 0.131823, 0.205409", \
            "0.0711839, 0.0785586, 0.0961886, 0.13206, 0.205268", \
            "0.0743177, 0.0829618, 0.10311, 0.139929, 0.209828");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0834964, 0.096451, 0.129931, 0.199772, 0.343589", \
            "0.0813869, 0.0947098, 0.128843, 0.199356, 0.343493", \
            "0.0778754, 0.0915947, 0.126755, 0.198385, 0.343319", \
            "0.0823114, 0.0949385, 0.128348, 0.198259, 0.342783", \
            "0.125002, 0.133374, 0.156824, 0.216301, 0.350442");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.0013665, -0.00711696, -0.0214946, -0.0502475, -0.107755", \
            "-0.00141509, -0.00716495, -0.0215408, -0.0502943, -0.107801", \
            "-0.00149407, -0.00724393, -0.0216198, -0.0503721, -0.107879", \
            "-0.00164065, -0.00739171, -0.0217688, -0.0505229, -0.10803", \
            "-0.00191698, -0.00767104, -0.0220541, -0.050813, -0.108325");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.0014727, -0.00722316, -0.0216008, -0.0503537, -0.107861", \
            "-0.00152129, -0.00727175, -0.0216476, -0.0504005, -0.107907", \
            "-0.00160027, -0.00735073, -0.0217272, -0.0504789, -0.107985", \
            "-0.00174745, -0.00749971, -0.0218768, -0.0506309, -0.108137", \
            "-0.00202318, -0.00777784, -0.0221615, -0.050921, -0.108432");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.0013713, -0.00712236, -0.0214988, -0.0502523, -0.107759", \
            "-0.00141929, -0.00716975, -0.0215462, -0.0502991, -0.107806", \
            "-0.00149827, -0.00724813, -0.0216246, -0.0503769, -0.107883", \
            "-0.00164485, -0.00739651, -0.0217736, -0.0505283, -0.108035", \
            "-0.00192058, -0.00767464, -0.0220577, -0.0508178, -0.10833");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.0014667, -0.00721776, -0.0215954, -0.0503489, -0.107856", \
            "-0.00151529, -0.00726575, -0.0216428, -0.0503951, -0.107902", \
            "-0.00159487, -0.00734593, -0.0217218, -0.0504735, -0.107979", \
            "-0.00174265, -0.00749371, -0.0218714, -0.0506255, -0.108132", \
            "-0.00201778, -0.00777244, -0.0221555, -0.0509156, -0.108427");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00119287, -0.00694444, -0.0213219, -0.0500779, -0.107591", \
            "-0.00125022, -0.00700119, -0.0213792, -0.0501353, -0.107648", \
            "-0.0013322, -0.00708257, -0.0214612, -0.0502172, -0.107729", \
            "-0.00146558, -0.00721655, -0.0215958, -0.0503518, -0.107864", \
            "-0.00168732, -0.00744068, -0.0218247, -0.0505862, -0.108101");
        }
        fall_power (energy_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "-0.00142087, -0.00717124, -0.0215493, -0.0503053, -0.107818", \
            "-0.00147702, -0.00722859, -0.0216066, -0.0503627, -0.107875", \
            "-0.001559, -0.00730997, -0.0216886, -0.0504446, -0.107956", \
            "-0.00169358, -0.00744455, -0.0218232, -0.0505792, -0.108091", \
            "-0.00191532, -0.00766988, -0.0220527, -0.0508142, -0.108329");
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
            "0.0377524, 0.0451914, 0.0638323, 0.101139, 0.175621", \
            "0.0360381, 0.0430837, 0.0611889, 0.0981015, 0.172366", \
            "0.0361826, 0.0435276, 0.0602457, 0.0959716, 0.169536", \
            "0.0369712, 0.0444665, 0.0625449, 0.0974069, 0.168423", \
            "0.0408041, 0.0488538, 0.0681703, 0.104256, 0.173715");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0651143, 0.08026, 0.118018, 0.192822, 0.341305", \
            "0.0691974, 0.0829873, 0.118642, 0.193472, 0.341874", \
            "0.0811637, 0.0930784, 0.125975, 0.196538, 0.343015", \
            "0.113252, 0.120866, 0.146351, 0.209159, 0.348651", \
            "0.179403, 0.184865, 0.202039, 0.248151, 0.370332");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0327145, 0.039645, 0.0577325, 0.0951866, 0.170152", \
            "0.0319691, 0.037726, 0.0539544, 0.0904618, 0.165756", \
            "0.0368995, 0.0416427, 0.0536594, 0.0862175, 0.160975", \
            "0.0423758, 0.0486042, 0.062819, 0.0887062, 0.156587", \
            "0.0465615, 0.0544499, 0.0727168, 0.105131, 0.163669");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0592486, 0.075939, 0.116373, 0.194142, 0.345532", \
            "0.0478051, 0.0647608, 0.107925, 0.189008, 0.343311", \
            "0.044347, 0.0572224, 0.0978474, 0.17967, 0.337995", \
            "0.0686767, 0.073631, 0.0970383, 0.173493, 0.327255", \
            "0.130559, 0.134869, 0.148008, 0.190146, 0.330452");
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
            "0.0377524, 0.0451914, 0.0638323, 0.101139, 0.175621", \
            "0.0360381, 0.0430837, 0.0611889, 0.0981015, 0.172366", \
            "0.0361826, 0.0435276, 0.0602457, 0.0959716, 0.169536", \
            "0.0369712, 0.0444665, 0.0625449, 0.0974069, 0.168423", \
            "0.0408041, 0.0488538, 0.0681703, 0.104256, 0.173715");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0651143, 0.08026, 0.118018, 0.192822, 0.341305", \
            "0.0691974, 0.0829873, 0.118642, 0.193472, 0.341874", \
            "0.0811637, 0.0930784, 0.125975, 0.196538, 0.343015", \
            "0.113252, 0.120866, 0.146351, 0.209159, 0.348651", \
            "0.179403, 0.184865, 0.202039, 0.248151, 0.370332");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0327145, 0.039645, 0.0577325, 0.0951866, 0.170152", \
            "0.0319691, 0.037726, 0.0539544, 0.0904618, 0.165756", \
            "0.0368995, 0.0416427, 0.0536594, 0.0862175, 0.160975", \
            "0.0423758, 0.0486042, 0.062819, 0.0887062, 0.156587", \
            "0.0465615, 0.0544499, 0.0727168, 0.105131, 0.163669");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0592486, 0.075939, 0.116373, 0.194142, 0.345532", \
            "0.0478051, 0.0647608, 0.107925, 0.189008, 0.343311", \
            "0.044347, 0.0572224, 0.0978474, 0.17967, 0.337995", \
            "0.0686767, 0.073631, 0.0970383, 0.173493, 0.327255", \
            "0.130559, 0.134869, 0.148008, 0.190146, 0.330452");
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
            "0.0376955, 0.0451175, 0.0637431, 0.101019, 0.175443", \
            "0.0360088, 0.0430438, 0.0611243, 0.097996, 0.172245", \
            "0.036199, 0.043536, 0.0602283, 0.0959081, 0.169424", \
            "0.0370073, 0.0444886, 0.0625305, 0.0973795, 0.168356", \
            "0.0407237, 0.0487729, 0.0680811, 0.104149, 0.173624");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0647397, 0.0798554, 0.117466, 0.192205, 0.340537", \
            "0.0688215, 0.0825617, 0.118086, 0.192791, 0.341116", \
            "0.0807649, 0.0926384, 0.125431, 0.195946, 0.342265", \
            "0.112717, 0.120313, 0.145741, 0.208545, 0.347909", \
            "0.178602, 0.184074, 0.201366, 0.247474, 0.369725");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0328684, 0.0398328, 0.0579892, 0.0954673, 0.17043", \
            "0.0320464, 0.0378445, 0.0541671, 0.0907747, 0.166031", \
            "0.0369474, 0.0416997, 0.0537886, 0.0865398, 0.161294", \
            "0.0424304, 0.0486672, 0.0629073, 0.08892, 0.157096", \
            "0.0467047, 0.0545966, 0.0728678, 0.10532, 0.163974");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0600841, 0.0767486, 0.117031, 0.194586, 0.345768", \
            "0.0485982, 0.0656677, 0.108677, 0.189495, 0.343569", \
            "0.044845, 0.0579666, 0.0987551, 0.18026, 0.338321", \
            "0.0689284, 0.073937, 0.097823, 0.17435, 0.327634", \
            "0.130906, 0.135292, 0.148441, 0.19119, 0.331421");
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
            "0.0376955, 0.0451175, 0.0637431, 0.101019, 0.175443", \
            "0.0360088, 0.0430438, 0.0611243, 0.097996, 0.172245", \
            "0.036199, 0.043536, 0.0602283, 0.0959081, 0.169424", \
            "0.0370073, 0.0444886, 0.0625305, 0.0973795, 0.168356", \
            "0.0407237, 0.0487729, 0.0680811, 0.104149, 0.173624");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0647397, 0.0798554, 0.117466, 0.192205, 0.340537", \
            "0.0688215, 0.0825617, 0.118086, 0.192791, 0.341116", \
            "0.0807649, 0.0926384, 0.125431, 0.195946, 0.342265", \
            "0.112717, 0.120313, 0.145741, 0.208545, 0.347909", \
            "0.178602, 0.184074, 0.201366, 0.247474, 0.369725");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0328684, 0.0398328, 0.0579892, 0.0954673, 0.17043", \
            "0.0320464, 0.0378445, 0.0541671, 0.0907747, 0.166031", \
            "0.0369474, 0.0416997, 0.0537886, 0.0865398, 0.161294", \
            "0.0424304, 0.0486672, 0.0629073, 0.08892, 0.157096", \
            "0.0467047, 0.0545966, 0.0728678, 0.10532, 0.163974");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0600841, 0.0767486, 0.117031, 0.194586, 0.345768", \
            "0.0485982, 0.0656677, 0.108677, 0.189495, 0.343569", \
            "0.044845, 0.0579666, 0.0987551, 0.18026, 0.338321", \
            "0.0689284, 0.073937, 0.097823, 0.17435, 0.327634", \
            "0.130906, 0.135292, 0.148441, 0.19119, 0.331421");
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
            "0.064963, 0.0735052, 0.0940547, 0.13332, 0.209413", \
            "0.064456, 0.0728585, 0.0931759, 0.132265, 0.208179", \
            "0.065204, 0.073359, 0.093288, 0.131996, 0.20756", \
            "0.0668182, 0.0753289, 0.0956025, 0.133716, 0.208366", \
            "0.0690172, 0.0780303, 0.0995224, 0.139444, 0.213845");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0904531, 0.104562, 0.140031, 0.211311, 0.355033", \
            "0.0924932, 0.106271, 0.141249, 0.21207, 0.355469", \
            "0.0999624, 0.11246, 0.145333, 0.214313, 0.356587", \
            "0.12031, 0.130666, 0.159562, 0.223606, 0.361062", \
            "0.173318, 0.180906, 0.202339, 0.255084, 0.379843");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0709785, 0.0787778, 0.0976422, 0.134427, 0.207604", \
            "0.0691499, 0.0769608, 0.0959457, 0.132871, 0.206206", \
            "0.0683179, 0.0759468, 0.0947449, 0.131732, 0.205195", \
            "0.0713338, 0.0786973, 0.0963309, 0.132125, 0.205191", \
            "0.0743811, 0.0830253, 0.103177, 0.140012, 0.209958");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.08285, 0.095859, 0.129505, 0.199565, 0.343431", \
            "0.0808216, 0.0941751, 0.128477, 0.199084, 0.343343", \
            "0.0775758, 0.0913225, 0.126542, 0.198206, 0.343155", \
            "0.082688, 0.0952651, 0.128564, 0.198396, 0.342717", \
            "0.125647, 0.134012, 0.157623, 0.21685, 0.350724");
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
            "0.064963, 0.0735052, 0.0940547, 0.13332, 0.209413", \
            "0.064456, 0.0728585, 0.0931759, 0.132265, 0.208179", \
            "0.065204, 0.073359, 0.093288, 0.131996, 0.20756", \
            "0.0668182, 0.0753289, 0.0956025, 0.133716, 0.208366", \
            "0.0690172, 0.0780303, 0.0995224, 0.139444, 0.213845");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0904531, 0.104562, 0.140031, 0.211311, 0.355033", \
            "0.0924932, 0.106271, 0.141249, 0.21207, 0.355469", \
            "0.0999624, 0.11246, 0.145333, 0.214313, 0.356587", \
            "0.12031, 0.130666, 0.159562, 0.223606, 0.361062", \
            "0.173318, 0.180906, 0.202339, 0.255084, 0.379843");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.0709785, 0.0787778, 0.0976422, 0.134427, 0.207604", \
            "0.0691499, 0.0769608, 0.0959457, 0.132871, 0.206206", \
            "0.0683179, 0.0759468, 0.0947449, 0.131732, 0.205195", \
            "0.0713338, 0.0786973, 0.0963309, 0.132125, 0.205191", \
            "0.0743811, 0.0830253, 0.103177, 0.140012, 0.209958");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.01, 0.025, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.005, 0.015, 0.035, 0.075");
          values ( \
            "0.08285, 0.095859, 0.129505, 0.199565, 0.343431", \
            "0.0808216, 0.0941751, 0.128477, 0.199084, 0.343343", \
            "0.0775758, 0.0913225, 0.126542, 0.198206, 0.343155", \
            "0.082688, 0.0952651, 0.128564, 0.198396, 0.342717", \
            "0.125647, 0.134012, 0.157623, 0.21685, 0.350724");
        }
      }
    }
  }
}
