/* Cut by tests/cases/libverify/plant.tcl excerpt from lib/igdar__tt_025C_3v30.lib as committed at a7f92be (before its characteriser was corrected): the
   library header and igdar__nand2_1 only, for the Liberty check's old_* cases. */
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
  cell (igdar__nand2_1) {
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
      value : 0.01302;
      when : "!A&!B";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 0.02323;
      when : "!A&B";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 0.03808;
      when : "A&!B";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 0.02199;
      when : "A&B";
      related_pg_pin : VPWR;
    }
    cell_leakage_power : 0.02408;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00335;
      rise_capacitance : 0.00331;
      fall_capacitance : 0.00339;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00385;
      rise_capacitance : 0.00387;
      fall_capacitance : 0.00384;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!(A&B)";
      max_capacitance : 0.05000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
          cell_rise (igdar_tbl) {
            values ("0.08354, 0.12364, 0.17365, 0.31999, 0.56258", \
                    "0.12544, 0.18633, 0.24369, 0.38871, 0.63051", \
                    "0.20384, 0.28686, 0.36917, 0.56154, 0.80788", \
                    "0.34438, 0.46644, 0.58228, 0.84635, 1.18937", \
                    "0.62274, 0.80316, 0.97516, 1.35981, 1.83471");
          }
          rise_transition (igdar_tbl) {
            values ("0.02912, 0.05182, 0.08463, 0.18156, 0.34418", \
                    "0.05237, 0.07225, 0.09119, 0.18115, 0.34432", \
                    "0.07603, 0.10723, 0.13941, 0.21515, 0.34497", \
                    "0.13197, 0.17598, 0.21739, 0.31882, 0.45969", \
                    "0.24275, 0.31188, 0.37589, 0.51494, 0.69049");
          }
          cell_fall (igdar_tbl) {
            values ("0.07261, 0.11280, 0.16101, 0.30310, 0.53882", \
                    "0.08649, 0.14762, 0.20828, 0.35316, 0.58782", \
                    "0.09179, 0.17897, 0.26419, 0.46284, 0.71686", \
                    "0.06290, 0.18629, 0.30687, 0.58153, 0.93434", \
                    "-0.08007, 0.09834, 0.27148, 0.66606, 1.16159");
          }
          fall_transition (igdar_tbl) {
            values ("0.03141, 0.04982, 0.07878, 0.17006, 0.32095", \
                    "0.04975, 0.07167, 0.09338, 0.17028, 0.32123", \
                    "0.07900, 0.10859, 0.13880, 0.21561, 0.32846", \
                    "0.13774, 0.18295, 0.22497, 0.32061, 0.45642", \
                    "0.25311, 0.32496, 0.39092, 0.53341, 0.70563");
          }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr) {
            values ("0.04128, 0.04291, 0.04460, 0.04598, 0.04663", \
                    "0.05074, 0.04768, 0.04646, 0.04697, 0.04728", \
                    "0.07037, 0.06636, 0.06337, 0.05766, 0.05442", \
                    "0.12434, 0.11710, 0.11044, 0.09782, 0.08618", \
                    "0.26377, 0.25350, 0.24308, 0.21984, 0.19453");
          }
          fall_power (igdar_pwr) {
            values ("-0.00897, -0.00749, -0.00654, -0.00560, -0.00517", \
                    "-0.00285, -0.00405, -0.00460, -0.00471, -0.00468", \
                    "0.01655, 0.01197, 0.00867, 0.00399, 0.00101", \
                    "0.06997, 0.06166, 0.05411, 0.04034, 0.02889", \
                    "0.20894, 0.19698, 0.18495, 0.15845, 0.13028");
          }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
          cell_rise (igdar_tbl) {
            values ("0.09597, 0.13558, 0.18480, 0.33059, 0.57272", \
                    "0.15056, 0.20440, 0.25753, 0.40121, 0.64205", \
                    "0.25020, 0.32148, 0.39648, 0.57914, 0.82145", \
                    "0.43974, 0.53994, 0.64146, 0.88505, 1.21516", \
                    "0.83531, 0.98065, 1.12743, 1.46975, 1.90970");
          }
          rise_transition (igdar_tbl) {
            values ("0.03384, 0.06186, 0.09358, 0.19153, 0.35497", \
                    "0.05655, 0.07769, 0.09908, 0.19176, 0.35484", \
                    "0.08362, 0.11426, 0.14681, 0.22118, 0.35541", \
                    "0.14000, 0.18192, 0.22182, 0.32414, 0.46560", \
                    "0.25201, 0.31579, 0.37610, 0.50991, 0.68647");
          }
          cell_fall (igdar_tbl) {
            values ("0.07670, 0.11691, 0.16557, 0.30739, 0.54291", \
                    "0.07900, 0.13393, 0.19061, 0.33586, 0.57079", \
                    "0.06704, 0.14401, 0.21998, 0.39946, 0.65012", \
                    "-0.00125, 0.10831, 0.21590, 0.46339, 0.77895", \
                    "-0.23963, -0.08266, 0.07289, 0.43020, 0.87872");
          }
          fall_transition (igdar_tbl) {
            values ("0.03076, 0.04996, 0.07932, 0.16989, 0.32107", \
                    "0.05041, 0.06841, 0.09195, 0.16956, 0.32120", \
                    "0.08107, 0.10365, 0.12797, 0.20241, 0.32990", \
                    "0.14371, 0.17576, 0.20912, 0.29016, 0.41437", \
                    "0.26171, 0.31318, 0.36579, 0.48456, 0.63334");
          }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr) {
            values ("0.05329, 0.05479, 0.05562, 0.05610, 0.05628", \
                    "0.06316, 0.05949, 0.05851, 0.05812, 0.05769", \
                    "0.08387, 0.08005, 0.07677, 0.07020, 0.06614", \
                    "0.14101, 0.13443, 0.12783, 0.11419, 0.10102", \
                    "0.28899, 0.27999, 0.27036, 0.24736, 0.21996");
          }
          fall_power (igdar_pwr) {
            values ("-0.00906, -0.00738, -0.00644, -0.00553, -0.00511", \
                    "-0.00336, -0.00417, -0.00456, -0.00460, -0.00457", \
                    "0.01624, 0.01190, 0.00874, 0.00431, 0.00143", \
                    "0.07262, 0.06430, 0.05665, 0.04253, 0.03083", \
                    "0.21994, 0.20793, 0.19568, 0.16838, 0.13894");
          }
      }
    }
  }
}
