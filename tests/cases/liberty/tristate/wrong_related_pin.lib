/* Tri-state rule test input, every number is made up */
library (nokit_tristate) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.0);
  voltage_map (iovdd, 2.5);
  voltage_map (iovss, 0);
  voltage_map (vss, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.0;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (nokit_tristate) {
    process : 1;
    temperature : 25;
    voltage : 1.0;
  }
  input_voltage (core) {
    vih : 1.0;
    vil : 0;
    vimax : 1.0;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 2.5;
    vol : 0;
    vomax : 2.5;
    vomin : 0;
  }
  cell (nokit_wrong_related_pin) {
    area : 100;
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
      drive_current : 4;
      output_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 0.2;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "c2p";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
      }
    }
    pin (c2p) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.03;
    }
    pin (c2p_en) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.03;
    }
  }
}
