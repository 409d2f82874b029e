/* Cut by tests/cases/libverify/plant.tcl excerpt from lib/igdar__tt_025C_3v30.lib as committed at a7f92be (before its characteriser was corrected): the
   library header and igdar__drlatch_1 only, for the Liberty check's old_* cases. */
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
  cell (igdar__drlatch_1) {
    area : 39.0720;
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
      value : 0.13383;
      when : "!DT&!DF&EN";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 0.13288;
      when : "!DT&DF&EN";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 0.13287;
      when : "DT&!DF&EN";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 0.13202;
      when : "DT&DF&EN";
      related_pg_pin : VPWR;
    }
    cell_leakage_power : 0.13290;
    latch (IQT, IQTN) {
      enable : "EN";
      data_in : "DT";
    }
    latch (IQF, IQFN) {
      enable : "EN";
      data_in : "DF";
    }
    pin (DT) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00350;
      rise_capacitance : 0.00351;
      fall_capacitance : 0.00349;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.40000");
        }
        fall_constraint (scalar) {
          values ("0.20000");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.30000");
        }
        fall_constraint (scalar) {
          values ("-0.10000");
        }
      }
    }
    pin (DF) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00348;
      rise_capacitance : 0.00349;
      fall_capacitance : 0.00346;
      timing () {
        related_pin : "EN";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.40000");
        }
        fall_constraint (scalar) {
          values ("0.20000");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.30000");
        }
        fall_constraint (scalar) {
          values ("-0.10000");
        }
      }
    }
    pin (EN) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.01219;
      rise_capacitance : 0.01180;
      fall_capacitance : 0.01258;
      clock : true;
    }
    pin (QT) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "IQT";
      max_capacitance : 0.05000;
      timing () {
        related_pin : "DT";
        timing_sense : positive_unate;
        timing_type : combinational;
          cell_rise (igdar_tbl) {
            values ("0.26415, 0.31550, 0.37537, 0.54872, 0.83666", \
                    "0.28530, 0.33692, 0.39676, 0.56991, 0.85771", \
                    "0.31795, 0.37126, 0.43195, 0.60546, 0.89325", \
                    "0.31300, 0.37096, 0.43567, 0.61498, 0.90447", \
                    "0.17353, 0.23899, 0.31168, 0.50619, 0.81391");
          }
          rise_transition (igdar_tbl) {
            values ("0.06394, 0.08954, 0.12553, 0.23942, 0.43325", \
                    "0.06073, 0.08964, 0.12556, 0.23930, 0.43319", \
                    "0.06910, 0.09508, 0.12862, 0.24013, 0.43365", \
                    "0.07796, 0.10502, 0.13784, 0.24687, 0.43648", \
                    "0.09442, 0.12344, 0.15884, 0.26880, 0.46236");
          }
          cell_fall (igdar_tbl) {
            values ("0.32049, 0.36614, 0.41502, 0.54254, 0.73901", \
                    "0.36371, 0.40847, 0.45707, 0.58450, 0.78079", \
                    "0.46535, 0.51307, 0.56411, 0.69488, 0.89275", \
                    "0.69373, 0.74589, 0.80098, 0.93876, 1.14067", \
                    "1.16744, 1.22880, 1.29343, 1.45303, 1.67677");
          }
          fall_transition (igdar_tbl) {
            values ("0.05597, 0.07335, 0.09447, 0.16014, 0.27641", \
                    "0.05702, 0.07387, 0.09527, 0.16003, 0.27611", \
                    "0.06173, 0.07884, 0.09966, 0.16303, 0.27753", \
                    "0.07078, 0.08879, 0.10945, 0.17118, 0.28206", \
                    "0.09401, 0.11292, 0.13516, 0.19961, 0.30819");
          }
      }
      internal_power () {
        related_pin : "DT";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr) {
            values ("0.04831, 0.04875, 0.04918, 0.04992, 0.05043", \
                    "0.05027, 0.05024, 0.05023, 0.05042, 0.05067", \
                    "0.06479, 0.06431, 0.06386, 0.06316, 0.06328", \
                    "0.10845, 0.10687, 0.10571, 0.10415, 0.10333", \
                    "0.22825, 0.22536, 0.22298, 0.21899, 0.21605");
          }
          fall_power (igdar_pwr) {
            values ("0.11053, 0.11033, 0.11024, 0.11015, 0.11012", \
                    "0.11269, 0.11192, 0.11162, 0.11144, 0.11139", \
                    "0.12719, 0.12605, 0.12513, 0.12471, 0.12463", \
                    "0.17119, 0.16943, 0.16826, 0.16681, 0.16604", \
                    "0.29095, 0.28733, 0.28468, 0.28087, 0.27852");
          }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : rising_edge;
          cell_rise (igdar_tbl) {
            values ("0.23293, 0.28417, 0.34398, 0.51790, 0.80519", \
                    "0.27059, 0.32195, 0.38285, 0.55741, 0.84501", \
                    "0.30666, 0.35950, 0.42047, 0.59526, 0.88348", \
                    "0.30466, 0.36126, 0.42477, 0.60209, 0.89039", \
                    "0.14846, 0.21259, 0.28263, 0.47104, 0.77171");
          }
          rise_transition (igdar_tbl) {
            values ("0.06278, 0.09090, 0.12578, 0.24060, 0.43408", \
                    "0.06390, 0.09156, 0.12829, 0.24072, 0.43392", \
                    "0.07182, 0.09597, 0.13126, 0.24285, 0.43465", \
                    "0.08205, 0.10729, 0.14039, 0.24822, 0.43720", \
                    "0.09973, 0.12731, 0.15873, 0.26370, 0.45525");
          }
          cell_fall (igdar_tbl) {
            values ("0.42537, 0.47103, 0.51996, 0.64794, 0.84529", \
                    "0.46047, 0.50611, 0.55534, 0.68386, 0.88123", \
                    "0.51458, 0.55904, 0.60742, 0.73392, 0.93142", \
                    "0.54412, 0.58904, 0.63785, 0.76596, 0.96298", \
                    "0.46454, 0.51015, 0.55987, 0.69141, 0.89546");
          }
          fall_transition (igdar_tbl) {
            values ("0.05669, 0.07441, 0.09627, 0.16172, 0.27790", \
                    "0.05789, 0.07514, 0.09643, 0.16142, 0.27758", \
                    "0.05699, 0.07397, 0.09456, 0.16063, 0.27822", \
                    "0.05812, 0.07556, 0.09695, 0.16198, 0.27763", \
                    "0.05992, 0.07717, 0.09826, 0.16661, 0.28384");
          }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr) {
            values ("0.04125, 0.04200, 0.04255, 0.04317, 0.04341", \
                    "0.04740, 0.04785, 0.04798, 0.04823, 0.04841", \
                    "0.07794, 0.07648, 0.07554, 0.07463, 0.07470", \
                    "0.15752, 0.15706, 0.15691, 0.15632, 0.15448", \
                    "0.34881, 0.34900, 0.34990, 0.35415, 0.36149");
          }
          fall_power (igdar_pwr) {
            values ("0.08177, 0.08153, 0.08142, 0.08157, 0.08189", \
                    "0.08228, 0.08180, 0.08171, 0.08195, 0.08231", \
                    "0.09775, 0.09680, 0.09616, 0.09663, 0.09685", \
                    "0.14479, 0.14418, 0.14393, 0.14386, 0.14397", \
                    "0.27841, 0.27762, 0.27722, 0.27683, 0.27672");
          }
      }
    }
    pin (QF) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "IQF";
      max_capacitance : 0.05000;
      timing () {
        related_pin : "DF";
        timing_sense : positive_unate;
        timing_type : combinational;
          cell_rise (igdar_tbl) {
            values ("0.27178, 0.32278, 0.38242, 0.55564, 0.84377", \
                    "0.29262, 0.34402, 0.40373, 0.57689, 0.86482", \
                    "0.32602, 0.37912, 0.43971, 0.61340, 0.90129", \
                    "0.32269, 0.38048, 0.44512, 0.62450, 0.91385", \
                    "0.18600, 0.25160, 0.32408, 0.51851, 0.82586");
          }
          rise_transition (igdar_tbl) {
            values ("0.06491, 0.09213, 0.12704, 0.24132, 0.43534", \
                    "0.06208, 0.09207, 0.12697, 0.24113, 0.43523", \
                    "0.07052, 0.09728, 0.12998, 0.24166, 0.43549", \
                    "0.08000, 0.10721, 0.14025, 0.24831, 0.43829", \
                    "0.09700, 0.12569, 0.16050, 0.27036, 0.46423");
          }
          cell_fall (igdar_tbl) {
            values ("0.32907, 0.37488, 0.42390, 0.55178, 0.74856", \
                    "0.37249, 0.41702, 0.46575, 0.59364, 0.79025", \
                    "0.47337, 0.52130, 0.57248, 0.70354, 0.90179", \
                    "0.70319, 0.75503, 0.81001, 0.94780, 1.14995", \
                    "1.17835, 1.23976, 1.30458, 1.46398, 1.68775");
          }
          fall_transition (igdar_tbl) {
            values ("0.05640, 0.07490, 0.09660, 0.16154, 0.27750", \
                    "0.05828, 0.07493, 0.09607, 0.16100, 0.27739", \
                    "0.06255, 0.08034, 0.10162, 0.16411, 0.27862", \
                    "0.07210, 0.08913, 0.11064, 0.17241, 0.28314", \
                    "0.09595, 0.11456, 0.13706, 0.20090, 0.30939");
          }
      }
      internal_power () {
        related_pin : "DF";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr) {
            values ("0.05143, 0.05180, 0.05219, 0.05287, 0.05335", \
                    "0.05320, 0.05314, 0.05314, 0.05333, 0.05357", \
                    "0.06750, 0.06703, 0.06654, 0.06586, 0.06598", \
                    "0.11097, 0.10945, 0.10832, 0.10674, 0.10590", \
                    "0.23060, 0.22782, 0.22549, 0.22154, 0.21859");
          }
          fall_power (igdar_pwr) {
            values ("0.11239, 0.11219, 0.11205, 0.11196, 0.11194", \
                    "0.11424, 0.11360, 0.11337, 0.11322, 0.11315", \
                    "0.12864, 0.12752, 0.12663, 0.12628, 0.12618", \
                    "0.17249, 0.17078, 0.16961, 0.16815, 0.16737", \
                    "0.29235, 0.28882, 0.28619, 0.28237, 0.27990");
          }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : rising_edge;
          cell_rise (igdar_tbl) {
            values ("0.24018, 0.29143, 0.35103, 0.52470, 0.81170", \
                    "0.27790, 0.32950, 0.39020, 0.56416, 0.85161", \
                    "0.31599, 0.36856, 0.42922, 0.60339, 0.89136", \
                    "0.31600, 0.37231, 0.43576, 0.61290, 0.90068", \
                    "0.16407, 0.22722, 0.29758, 0.48588, 0.78601");
          }
          rise_transition (igdar_tbl) {
            values ("0.06535, 0.09275, 0.12825, 0.24225, 0.43607", \
                    "0.06558, 0.09351, 0.12999, 0.24270, 0.43605", \
                    "0.07294, 0.09869, 0.13256, 0.24410, 0.43656", \
                    "0.08370, 0.10993, 0.14169, 0.24964, 0.43875", \
                    "0.10167, 0.12909, 0.16152, 0.26585, 0.45709");
          }
          cell_fall (igdar_tbl) {
            values ("0.43358, 0.47934, 0.52855, 0.65728, 0.85523", \
                    "0.46903, 0.51458, 0.56406, 0.69327, 0.89120", \
                    "0.52292, 0.56787, 0.61651, 0.74347, 0.94142", \
                    "0.55249, 0.59729, 0.64631, 0.77500, 0.97256", \
                    "0.47248, 0.51845, 0.56836, 0.70017, 0.90451");
          }
          fall_transition (igdar_tbl) {
            values ("0.05813, 0.07670, 0.09807, 0.16301, 0.27893", \
                    "0.05953, 0.07607, 0.09741, 0.16249, 0.27893", \
                    "0.05745, 0.07505, 0.09601, 0.16190, 0.27921", \
                    "0.05965, 0.07637, 0.09798, 0.16317, 0.27915", \
                    "0.06061, 0.07836, 0.10052, 0.16797, 0.28496");
          }
      }
      internal_power () {
        related_pin : "EN";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr) {
            values ("0.04426, 0.04488, 0.04529, 0.04566, 0.04571", \
                    "0.05020, 0.05048, 0.05050, 0.05055, 0.05055", \
                    "0.08005, 0.07864, 0.07771, 0.07673, 0.07671", \
                    "0.15967, 0.15922, 0.15904, 0.15827, 0.15634", \
                    "0.35142, 0.35151, 0.35242, 0.35656, 0.36367");
          }
          fall_power (igdar_pwr) {
            values ("0.08247, 0.08218, 0.08212, 0.08251, 0.08308", \
                    "0.08289, 0.08253, 0.08256, 0.08300, 0.08355", \
                    "0.09859, 0.09764, 0.09704, 0.09775, 0.09804", \
                    "0.14569, 0.14517, 0.14500, 0.14498, 0.14513", \
                    "0.27939, 0.27868, 0.27826, 0.27786, 0.27778");
          }
      }
    }
  }
}
