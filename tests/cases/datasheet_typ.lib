/* datasheet test case: a small Liberty of two cells */
library (datasheet_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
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
    pin (A) { direction : input; capacitance : 0.015; }
    pin (A_N) { direction : input; capacitance : 0.0152; }
    pin (VBIAS) { direction : input; is_analog : true; capacitance : 0.04; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_1 ("0.02, 0.04, 0.07");
          index_2 ("0.002, 0.01");
          values ( \
          "0.010, 0.020", \
          "0.030, 0.041", \
          "0.050, 0.060");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.02, 0.04, 0.07");
          index_2 ("0.002, 0.01");
          values ( \
          "0.011, 0.019", \
          "0.032, 0.040", \
          "0.049, 0.061");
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
          "0.012, 0.022", \
          "0.033, 0.044", \
          "0.052, 0.062");
        }
        cell_fall (delay_3x2) {
          values ( \
          "0.013, 0.021", \
          "0.031, 0.045", \
          "0.051, 0.063");
        }
      }
    }
  }
}
