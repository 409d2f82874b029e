/* Cut by tests/cases/libverify/plant.tcl excerpt from lib/igdar__tt_025C_3v30.lib as committed at a7f92be (before its characteriser was corrected): the
   library header and igdar__ndrc4_1 only, for the Liberty check's old_* cases. */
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
  cell (igdar__ndrc4_1) {
    area : 35.1648;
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
      value : 156828.36466;
      when : "!A&!B&!C&!D";
      related_pg_pin : VPWR;
    }
    leakage_power () {
      value : 0.09176;
      when : "A&B&C&D";
      related_pg_pin : VPWR;
    }
    cell_leakage_power : 78414.22821;
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00251;
      rise_capacitance : 0.00251;
      fall_capacitance : 0.00251;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00251;
      rise_capacitance : 0.00251;
      fall_capacitance : 0.00251;
    }
    pin (C) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00244;
      rise_capacitance : 0.00244;
      fall_capacitance : 0.00244;
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00237;
      rise_capacitance : 0.00237;
      fall_capacitance : 0.00237;
    }
    statetable ("A B C D", "IQ") {
      table : "H H H H : - : L, \
               L L L L : - : H, \
               H L - - : - : N, \
               H - L - : - : N, \
               H - - L : - : N, \
               L H - - : - : N, \
               - H L - : - : N, \
               - H - L : - : N, \
               L - H - : - : N, \
               - L H - : - : N, \
               - - H L : - : N, \
               L - - H : - : N, \
               - L - H : - : N, \
               - - L H : - : N";
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      state_function : "IQ";
      max_capacitance : 0.02000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
          cell_rise (igdar_tbl_weak) {
            values ("0.64666, 0.68205, 0.78690, 0.95484, 1.26967", \
                    "0.74210, 0.77821, 0.87955, 1.04160, 1.35303", \
                    "1.01402, 1.04762, 1.14306, 1.29586, 1.59275", \
                    "1.71061, 1.74420, 1.83586, 1.97974, 2.25471", \
                    "3.25987, 3.30401, 3.42829, 3.61797, 3.94726");
          }
          rise_transition (igdar_tbl_weak) {
            values ("0.19475, 0.20631, 0.23214, 0.27605, 0.36421", \
                    "0.19694, 0.20235, 0.23180, 0.27701, 0.36493", \
                    "0.19724, 0.20367, 0.23081, 0.27583, 0.36300", \
                    "0.19700, 0.20315, 0.23115, 0.27746, 0.36429", \
                    "0.19278, 0.20340, 0.23568, 0.27895, 0.36536");
          }
          cell_fall (igdar_tbl_weak) {
            values ("0.53461, 0.59911, 0.79645, 1.13815, 1.86321", \
                    "0.50830, 0.56798, 0.75471, 1.08301, 1.78969", \
                    "0.46782, 0.52782, 0.70702, 0.99425, 1.64592", \
                    "0.43594, 0.48238, 0.62310, 0.87389, 1.45218", \
                    "0.45097, 0.49838, 0.63918, 0.87024, 1.32748");
          }
          fall_transition (igdar_tbl_weak) {
            values ("4.89566, 5.27229, 6.37136, 8.15267, 11.61011", \
                    "4.89661, 5.26978, 6.36863, 8.15195, 11.60792", \
                    "4.98919, 5.33353, 6.37300, 8.15161, 11.60930", \
                    "5.48819, 5.78105, 6.71134, 8.34222, 11.64384", \
                    "6.54688, 6.83772, 7.73508, 9.17410, 12.10205");
          }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr_weak) {
            values ("5.94802, 5.94994, 5.95505, 5.96173, 5.97078", \
                    "5.99815, 5.99982, 6.00405, 6.00962, 6.01753", \
                    "6.12523, 6.12622, 6.12848, 6.13120, 6.13478", \
                    "6.45123, 6.45217, 6.45319, 6.45293, 6.44961", \
                    "7.22008, 7.22365, 7.23249, 7.24275, 7.25212");
          }
          fall_power (igdar_pwr_weak) {
            values ("6.06099, 6.07391, 6.11109, 6.17210, 6.29110", \
                    "6.07055, 6.08297, 6.11991, 6.18044, 6.29877", \
                    "6.09835, 6.10987, 6.14488, 6.20345, 6.31949", \
                    "6.17707, 6.18638, 6.21582, 6.26803, 6.37660", \
                    "6.37260, 6.38166, 6.41071, 6.45626, 6.54694");
          }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
          cell_rise (igdar_tbl_weak) {
            values ("0.63059, 0.66689, 0.76955, 0.93264, 1.24201", \
                    "0.72727, 0.76022, 0.86051, 1.02189, 1.32744", \
                    "0.99431, 1.02504, 1.11901, 1.27074, 1.56334", \
                    "1.66625, 1.70014, 1.79470, 1.93989, 2.21288", \
                    "3.12769, 3.17384, 3.30424, 3.49820, 3.83686");
          }
          rise_transition (igdar_tbl_weak) {
            values ("0.19721, 0.20465, 0.23302, 0.27776, 0.36479", \
                    "0.19175, 0.20455, 0.23125, 0.27596, 0.36322", \
                    "0.19189, 0.20496, 0.23232, 0.27791, 0.36471", \
                    "0.19364, 0.20432, 0.23150, 0.27561, 0.36467", \
                    "0.19872, 0.20809, 0.23345, 0.28032, 0.36690");
          }
          cell_fall (igdar_tbl_weak) {
            values ("0.52469, 0.58932, 0.78629, 1.12819, 1.85472", \
                    "0.49497, 0.55513, 0.74195, 1.07109, 1.77967", \
                    "0.45120, 0.50848, 0.68746, 0.97781, 1.63261", \
                    "0.43419, 0.48009, 0.61887, 0.86522, 1.43478", \
                    "0.46700, 0.51397, 0.65354, 0.88273, 1.33628");
          }
          fall_transition (igdar_tbl_weak) {
            values ("4.89655, 5.27117, 6.37323, 8.15117, 11.60870", \
                    "4.89602, 5.26950, 6.37190, 8.15138, 11.60927", \
                    "4.98121, 5.32345, 6.36929, 8.15195, 11.61047", \
                    "5.39014, 5.69252, 6.64737, 8.29868, 11.63756", \
                    "6.42940, 6.71058, 7.58711, 9.03396, 12.01255");
          }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr_weak) {
            values ("5.94443, 5.94628, 5.95087, 5.95660, 5.96387", \
                    "5.99530, 5.99676, 6.00062, 6.00553, 6.01181", \
                    "6.12328, 6.12408, 6.12609, 6.12836, 6.13076", \
                    "6.44781, 6.44930, 6.45105, 6.45097, 6.44734", \
                    "7.20832, 7.21217, 7.22178, 7.23309, 7.24470");
          }
          fall_power (igdar_pwr_weak) {
            values ("6.13406, 6.14691, 6.18410, 6.24508, 6.36405", \
                    "6.14354, 6.15596, 6.19290, 6.25340, 6.37171", \
                    "6.17101, 6.18260, 6.21774, 6.27638, 6.39241", \
                    "6.24857, 6.25811, 6.28811, 6.34080, 6.44962", \
                    "6.44594, 6.45483, 6.48285, 6.52850, 6.62031");
          }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
          cell_rise (igdar_tbl_weak) {
            values ("0.62896, 0.66548, 0.76842, 0.93208, 1.24307", \
                    "0.72603, 0.75885, 0.85961, 1.02178, 1.32881", \
                    "0.99301, 1.02365, 1.11823, 1.27087, 1.56521", \
                    "1.66372, 1.69779, 1.79341, 1.93946, 2.21450", \
                    "3.12294, 3.16945, 3.29979, 3.49529, 3.83647");
          }
          rise_transition (igdar_tbl_weak) {
            values ("0.19720, 0.20413, 0.23289, 0.27772, 0.36473", \
                    "0.19140, 0.20485, 0.23118, 0.27598, 0.36343", \
                    "0.19151, 0.20523, 0.23243, 0.27791, 0.36481", \
                    "0.19372, 0.20424, 0.23108, 0.27571, 0.36478", \
                    "0.19761, 0.20680, 0.23352, 0.28038, 0.36669");
          }
          cell_fall (igdar_tbl_weak) {
            values ("0.52022, 0.58500, 0.78205, 1.12435, 1.85193", \
                    "0.48888, 0.54935, 0.73647, 1.06651, 1.77616", \
                    "0.44389, 0.50057, 0.67867, 0.97071, 1.62749", \
                    "0.42969, 0.47549, 0.61384, 0.85911, 1.42645", \
                    "0.46296, 0.50991, 0.64943, 0.87851, 1.33181");
          }
          fall_transition (igdar_tbl_weak) {
            values ("4.89770, 5.27142, 6.37169, 8.15105, 11.60833", \
                    "4.89720, 5.27064, 6.37263, 8.15143, 11.61002", \
                    "4.96957, 5.31859, 6.36893, 8.15332, 11.60921", \
                    "5.34876, 5.65582, 6.61568, 8.28394, 11.63651", \
                    "6.38129, 6.65364, 7.52059, 8.97322, 11.97213");
          }
      }
      internal_power () {
        related_pin : "C";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr_weak) {
            values ("5.94401, 5.94589, 5.95058, 5.95650, 5.96421", \
                    "5.99497, 5.99647, 6.00045, 6.00558, 6.01231", \
                    "6.12302, 6.12387, 6.12604, 6.12856, 6.13145", \
                    "6.44747, 6.44905, 6.45102, 6.45123, 6.44816", \
                    "7.20779, 7.21171, 7.22149, 7.23314, 7.24543");
          }
          fall_power (igdar_pwr_weak) {
            values ("6.13621, 6.14902, 6.18622, 6.24719, 6.36614", \
                    "6.14564, 6.15807, 6.19500, 6.25551, 6.37380", \
                    "6.17291, 6.18454, 6.21975, 6.27844, 6.39449", \
                    "6.24976, 6.25942, 6.28967, 6.34261, 6.45162", \
                    "6.44712, 6.45600, 6.48367, 6.52946, 6.62191");
          }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
          cell_rise (igdar_tbl_weak) {
            values ("0.63259, 0.66908, 0.77300, 0.93881, 1.25408", \
                    "0.72942, 0.76332, 0.86494, 1.02824, 1.33808", \
                    "0.99819, 1.03017, 1.12505, 1.27888, 1.57566", \
                    "1.67938, 1.71262, 1.80675, 1.95321, 2.23045", \
                    "3.17479, 3.22081, 3.34990, 3.54322, 3.88105");
          }
          rise_transition (igdar_tbl_weak) {
            values ("0.19715, 0.20530, 0.23322, 0.27791, 0.36356", \
                    "0.19253, 0.20383, 0.23137, 0.27570, 0.36429", \
                    "0.19372, 0.20380, 0.23135, 0.27756, 0.36479", \
                    "0.19362, 0.20626, 0.23330, 0.27619, 0.36445", \
                    "0.19796, 0.20711, 0.23341, 0.28035, 0.36609");
          }
          cell_fall (igdar_tbl_weak) {
            values ("0.52016, 0.58494, 0.78199, 1.12430, 1.85190", \
                    "0.48882, 0.54929, 0.73641, 1.06645, 1.77611", \
                    "0.44383, 0.50052, 0.67861, 0.97065, 1.62744", \
                    "0.42962, 0.47541, 0.61376, 0.85901, 1.42636", \
                    "0.46284, 0.50979, 0.64932, 0.87839, 1.33168");
          }
          fall_transition (igdar_tbl_weak) {
            values ("4.89772, 5.27143, 6.37167, 8.15105, 11.60833", \
                    "4.89721, 5.27065, 6.37261, 8.15144, 11.61003", \
                    "4.96951, 5.31856, 6.36891, 8.15333, 11.60920", \
                    "5.34860, 5.65569, 6.61558, 8.28394, 11.63653", \
                    "6.38091, 6.65333, 7.52032, 8.97297, 11.97202");
          }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : VPWR;
          rise_power (igdar_pwr_weak) {
            values ("5.94497, 5.94692, 5.95187, 5.95829, 5.96706", \
                    "5.99509, 5.99667, 6.00088, 6.00643, 6.01410", \
                    "6.12147, 6.12240, 6.12472, 6.12754, 6.13116", \
                    "6.44351, 6.44482, 6.44652, 6.44678, 6.44402", \
                    "7.19982, 7.20364, 7.21313, 7.22436, 7.23592");
          }
          fall_power (igdar_pwr_weak) {
            values ("6.06210, 6.07492, 6.11213, 6.17311, 6.29210", \
                    "6.07153, 6.08396, 6.12091, 6.18143, 6.29975", \
                    "6.09879, 6.11042, 6.14565, 6.20435, 6.32044", \
                    "6.17563, 6.18530, 6.21557, 6.26852, 6.37756", \
                    "6.37298, 6.38186, 6.40955, 6.45536, 6.54783");
          }
      }
    }
  }
}
