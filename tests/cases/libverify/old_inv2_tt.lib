/* Cut by tests/cases/libverify/plant.tcl excerpt from lib/igdar__tt_025C_3v30.lib as committed at a7f92be (before its characteriser was corrected): the
   library header and igdar__inv_2 only, for the Liberty check's old_* cases. */
library (igdar__tt_025C_3v30) {
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25;
  nom_voltage : 3.30;
  operating_conditions (tt_025C_3v30) {
    process : 1.0;
    temperature : 25;
    voltage : 3.30;
  }
  default_operating_conditions : tt_025C_3v30;
  voltage_map (VPWR, 3.30);
  voltage_map (VGND, 0.0);
  voltage_map (VPB, 3.30);
  voltage_map (VNB, 0.0);
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 35.0;
  slew_lower_threshold_pct_fall : 35.0;
  slew_upper_threshold_pct_rise : 65.0;
  slew_upper_threshold_pct_fall : 65.0;
  slew_derate_from_library : 1.0;
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  default_max_transition : 2.5;
  lu_table_template (igdar_tbl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0500, 0.1500, 0.4000, 1.0000, 2.5000");
    index_2 ("0.0010, 0.0050, 0.0100, 0.0250, 0.0500");
  }
  lu_table_template (igdar_tbl_weak) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0500, 0.1500, 0.4000, 1.0000, 2.5000");
    index_2 ("0.0010, 0.0020, 0.0050, 0.0100, 0.0200");
  }
  power_lut_template (igdar_pwr_weak) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0500, 0.1500, 0.4000, 1.0000, 2.5000");
    index_2 ("0.0010, 0.0020, 0.0050, 0.0100, 0.0200");
  }
  power_lut_template (igdar_pwr) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0500, 0.1500, 0.4000, 1.0000, 2.5000");
    index_2 ("0.0010, 0.0050, 0.0100, 0.0250, 0.0500");
  }
  cell (igdar__inv_2) {
    area : 9.7680;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    leakage_power () {
      value : 0.04582;
      when : "!A";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 0.02201;
      when : "A";
      related_pg_pin : VPWR;
    }
    cell_leakage_power : 0.03391;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00929;
      rise_capacitance : 0.00929;
      fall_capacitance : 0.00929;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!A";
      max_capacitance : 0.05000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
          cell_rise (igdar_tbl) {
            values ("0.05628, 0.07900, 0.09963, 0.16008, 0.25948", \
                    "0.08724, 0.11834, 0.15237, 0.23008, 0.32933", \
                    "0.14694, 0.19500, 0.24180, 0.35036, 0.49090", \
                    "0.26330, 0.33259, 0.40111, 0.55558, 0.74835", \
                    "0.50600, 0.60668, 0.70653, 0.93383, 1.21572");
          }
          rise_transition (igdar_tbl) {
            values ("0.02579, 0.02776, 0.03716, 0.07745, 0.14504", \
                    "0.03910, 0.05160, 0.06125, 0.08806, 0.14486", \
                    "0.05985, 0.07480, 0.09226, 0.13389, 0.19086", \
                    "0.10246, 0.12866, 0.15398, 0.20936, 0.28176", \
                    "0.19974, 0.23885, 0.27656, 0.36211, 0.46418");
          }
          cell_fall (igdar_tbl) {
            values ("0.04381, 0.06237, 0.08371, 0.13503, 0.21959", \
                    "0.04378, 0.07792, 0.10928, 0.18452, 0.27629", \
                    "0.03328, 0.08159, 0.12901, 0.23699, 0.37370", \
                    "-0.02024, 0.04907, 0.11691, 0.27175, 0.46602", \
                    "-0.19745, -0.09943, -0.00177, 0.22279, 0.50434");
          }
          fall_transition (igdar_tbl) {
            values ("0.02848, 0.02768, 0.03306, 0.06053, 0.11422", \
                    "0.03217, 0.04749, 0.05493, 0.07954, 0.11673", \
                    "0.05835, 0.07611, 0.09134, 0.12618, 0.17500", \
                    "0.10601, 0.13246, 0.15687, 0.21002, 0.27564", \
                    "0.20384, 0.24447, 0.28416, 0.37015, 0.47121");
          }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr) {
            values ("0.07608, 0.07152, 0.07140, 0.07516, 0.07773", \
                    "0.09702, 0.09452, 0.09023, 0.08220, 0.08183", \
                    "0.14829, 0.14149, 0.13536, 0.12462, 0.11310", \
                    "0.28007, 0.26998, 0.25978, 0.23742, 0.21367", \
                    "0.61511, 0.60171, 0.58748, 0.55322, 0.51071");
          }
          fall_power (igdar_pwr) {
            values ("-0.02888, -0.02806, -0.02639, -0.02358, -0.02196", \
                    "-0.01032, -0.01335, -0.01530, -0.01785, -0.01862", \
                    "0.04107, 0.03366, 0.02700, 0.01508, 0.00562", \
                    "0.17246, 0.16129, 0.14999, 0.12516, 0.09911", \
                    "0.50735, 0.49255, 0.47675, 0.43863, 0.39113");
          }
      }
    }
  }
}
