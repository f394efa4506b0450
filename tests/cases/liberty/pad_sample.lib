/*
 Test library written by the ecpadwear writer tests.
 Every number is made up.
*/

library (ecpadwear_test_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  input_threshold_pct_fall : 49;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 48;
  output_threshold_pct_rise : 51;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 11;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 89;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (ecpadwear_test_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  input_voltage (pad) {
    vih : 3.3;
    vil : 0;
    vimax : 3.4;
    vimin : -0.1;
  }
  input_voltage (core) {
    vih : 1.2;
    vil : 0;
    vimax : 1.3;
    vimin : -0.1;
  }
  output_voltage (pad) {
    voh : 3.3;
    vol : 0;
    vomax : 3.4;
    vomin : -0.1;
  }
  output_voltage (core) {
    voh : 1.2;
    vol : 0;
    vomax : 1.3;
    vomin : -0.1;
  }
  default_operating_conditions : ecpadwear_test_typ;
  lu_table_template (delay_template_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17");
    index_2 ("1, 2, 3, 4");
  }
  lu_table_template (delay_template_3x4_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17");
    index_2 ("0.005, 0.01, 0.02, 0.05");
  }
  cell (sg13g2_IOPadTriOut16mA) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      drive_current : 16;
      output_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.24925;
      rise_capacitance : 0.251;
      fall_capacitance : 0.2475;
      max_capacitance : 4;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.05, 0.097, 0.144, 0.191", \
            "0.36, 0.4071, 0.4542, 0.5013", \
            "0.67, 0.7172, 0.7644, 0.8116" \
          );
        }
        rise_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0526, 0.0996, 0.1466, 0.1936", \
            "0.3626, 0.4097, 0.4568, 0.5039", \
            "0.6726, 0.7198, 0.767, 0.8142" \
          );
        }
        cell_fall (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0513, 0.0983, 0.1453, 0.1923", \
            "0.3613, 0.4084, 0.4555, 0.5026", \
            "0.6713, 0.7185, 0.7657, 0.8129" \
          );
        }
        fall_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0539, 0.1009, 0.1479, 0.1949", \
            "0.3639, 0.411, 0.4581, 0.5052", \
            "0.6739, 0.7211, 0.7683, 0.8155" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0552, 0.1022, 0.1492, 0.1962", \
            "0.3652, 0.4123, 0.4594, 0.5065", \
            "0.6752, 0.7224, 0.7696, 0.8168" \
          );
        }
        rise_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0578, 0.1048, 0.1518, 0.1988", \
            "0.3678, 0.4149, 0.462, 0.5091", \
            "0.6778, 0.725, 0.7722, 0.8194" \
          );
        }
        cell_fall (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0565, 0.1035, 0.1505, 0.1975", \
            "0.3665, 0.4136, 0.4607, 0.5078", \
            "0.6765, 0.7237, 0.7709, 0.8181" \
          );
        }
        fall_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0591, 0.1061, 0.1531, 0.2001", \
            "0.3691, 0.4162, 0.4633, 0.5104", \
            "0.6791, 0.7263, 0.7735, 0.8207" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0604, 0.1074, 0.1544, 0.2014", \
            "0.3704, 0.4175, 0.4646, 0.5117", \
            "0.6804, 0.7276, 0.7748, 0.822" \
          );
        }
        rise_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.063, 0.11, 0.157, 0.204", \
            "0.373, 0.4201, 0.4672, 0.5143", \
            "0.683, 0.7302, 0.7774, 0.8246" \
          );
        }
        cell_fall (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0617, 0.1087, 0.1557, 0.2027", \
            "0.3717, 0.4188, 0.4659, 0.513", \
            "0.6817, 0.7289, 0.7761, 0.8233" \
          );
        }
        fall_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0643, 0.1113, 0.1583, 0.2053", \
            "0.3743, 0.4214, 0.4685, 0.5156", \
            "0.6843, 0.7315, 0.7787, 0.8259" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0267;
      rise_capacitance : 0.0271;
      fall_capacitance : 0.0263;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.026;
      rise_capacitance : 0.0258;
      fall_capacitance : 0.0262;
      max_transition : 2.5;
    }
  }
  cell (sg13g2_IOPadInOut16mA) {
    pad_cell : true;
    area : 14400;
    dont_touch : true;
    dont_use : true;
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pin (pad) {
      direction : "inout";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      drive_current : 16;
      output_voltage : "pad";
      input_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.24925;
      rise_capacitance : 0.251;
      fall_capacitance : 0.2475;
      max_capacitance : 4;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.076, 0.123, 0.17, 0.217", \
            "0.386, 0.4331, 0.4802, 0.5273", \
            "0.696, 0.7432, 0.7904, 0.8376" \
          );
        }
        rise_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0786, 0.1256, 0.1726, 0.2196", \
            "0.3886, 0.4357, 0.4828, 0.5299", \
            "0.6986, 0.7458, 0.793, 0.8402" \
          );
        }
        cell_fall (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0773, 0.1243, 0.1713, 0.2183", \
            "0.3873, 0.4344, 0.4815, 0.5286", \
            "0.6973, 0.7445, 0.7917, 0.8389" \
          );
        }
        fall_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0799, 0.1269, 0.1739, 0.2209", \
            "0.3899, 0.437, 0.4841, 0.5312", \
            "0.6999, 0.7471, 0.7943, 0.8415" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0812, 0.1282, 0.1752, 0.2222", \
            "0.3912, 0.4383, 0.4854, 0.5325", \
            "0.7012, 0.7484, 0.7956, 0.8428" \
          );
        }
        rise_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0838, 0.1308, 0.1778, 0.2248", \
            "0.3938, 0.4409, 0.488, 0.5351", \
            "0.7038, 0.751, 0.7982, 0.8454" \
          );
        }
        cell_fall (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0825, 0.1295, 0.1765, 0.2235", \
            "0.3925, 0.4396, 0.4867, 0.5338", \
            "0.7025, 0.7497, 0.7969, 0.8441" \
          );
        }
        fall_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0851, 0.1321, 0.1791, 0.2261", \
            "0.3951, 0.4422, 0.4893, 0.5364", \
            "0.7051, 0.7523, 0.7995, 0.8467" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0864, 0.1334, 0.1804, 0.2274", \
            "0.3964, 0.4435, 0.4906, 0.5377", \
            "0.7064, 0.7536, 0.8008, 0.848" \
          );
        }
        rise_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.089, 0.136, 0.183, 0.23", \
            "0.399, 0.4461, 0.4932, 0.5403", \
            "0.709, 0.7562, 0.8034, 0.8506" \
          );
        }
        cell_fall (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0877, 0.1347, 0.1817, 0.2287", \
            "0.3977, 0.4448, 0.4919, 0.539", \
            "0.7077, 0.7549, 0.8021, 0.8493" \
          );
        }
        fall_transition (delay_template_3x4) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("1, 2, 3, 4");
          values ( \
            "0.0903, 0.1373, 0.1843, 0.2313", \
            "0.4003, 0.4474, 0.4945, 0.5416", \
            "0.7103, 0.7575, 0.8047, 0.8519" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0268;
      rise_capacitance : 0.0272;
      fall_capacitance : 0.0264;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0258;
      rise_capacitance : 0.0259;
      fall_capacitance : 0.0257;
      max_transition : 2.5;
    }
    pin (p2c) {
      direction : "output";
      function : "pad";
      output_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.5;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_3x4_2) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("0.005, 0.01, 0.02, 0.05");
          values ( \
            "0.102, 0.149, 0.196, 0.243", \
            "0.412, 0.4591, 0.5062, 0.5533", \
            "0.722, 0.7692, 0.8164, 0.8636" \
          );
        }
        rise_transition (delay_template_3x4_2) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("0.005, 0.01, 0.02, 0.05");
          values ( \
            "0.1046, 0.1516, 0.1986, 0.2456", \
            "0.4146, 0.4617, 0.5088, 0.5559", \
            "0.7246, 0.7718, 0.819, 0.8662" \
          );
        }
        cell_fall (delay_template_3x4_2) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("0.005, 0.01, 0.02, 0.05");
          values ( \
            "0.1033, 0.1503, 0.1973, 0.2443", \
            "0.4133, 0.4604, 0.5075, 0.5546", \
            "0.7233, 0.7705, 0.8177, 0.8649" \
          );
        }
        fall_transition (delay_template_3x4_2) {
          index_1 ("0.02, 0.1, 0.17");
          index_2 ("0.005, 0.01, 0.02, 0.05");
          values ( \
            "0.1059, 0.1529, 0.1999, 0.2469", \
            "0.4159, 0.463, 0.5101, 0.5572", \
            "0.7259, 0.7731, 0.8203, 0.8675" \
          );
        }
      }
    }
  }
}
