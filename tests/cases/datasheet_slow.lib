/* datasheet test case: a small Liberty of two cells */
library (datasheet_slow) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.08;
  nom_temperature : 125;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.07");
    index_2 ("0.002, 0.01");
  }
  cell (cml_bias_1) {
    pg_pin (VDD) { pg_type : primary_power; }
    pg_pin (VSS) { pg_type : primary_ground; }
    pin (VBIAS) { direction : output; is_analog : true; }
  }
  cell (cml_buf_1) {
    pg_pin (VDD) { pg_type : primary_power; }
    pg_pin (VSS) { pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.014; }
    pin (A_N) { direction : input; capacitance : 0.0141; }
    pin (VBIAS) { direction : input; is_analog : true; capacitance : 0.039; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_1 ("0.02, 0.04, 0.07");
          index_2 ("0.002, 0.01");
          values ( \
          "0.012, 0.024", \
          "0.036, 0.050", \
          "0.060, 0.072");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.02, 0.04, 0.07");
          index_2 ("0.002, 0.01");
          values ( \
          "0.013, 0.023", \
          "0.038, 0.049", \
          "0.059, 0.073");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ( \
          "0.014, 0.026", \
          "0.037, 0.052", \
          "0.062, 0.074");
        }
        cell_fall (delay_3x2) {
          values ( \
          "0.015, 0.025", \
          "0.039, 0.051", \
          "0.061, 0.075");
        }
      }
    }
  }
}
