/* Corner header case, made-up library and values; operating_conditions states 26 C */
library (nokit_io_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (nokit_io_case) {
    process : 1;
    temperature : 26;
    voltage : 1.2;
  }
  input_voltage (core) {
    vih : 1.0;
    vil : 0;
    vimax : 1.0;
    vimin : 0;
  }
  input_voltage (pad) {
    vih : 2.5;
    vil : 0;
    vimax : 2.5;
    vimin : 0;
  }
  output_voltage (pad) {
    voh : 2.5;
    vol : 0;
    vomax : 2.5;
    vomin : 0;
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("1, 2, 3");
  }
  cell (nokit_pad) {
    area : 100;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "a";
      three_state : "en'";
      drive_current : 4;
      output_voltage : "pad";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      rise_capacitance : 0.011;
      fall_capacitance : 0.012;
      timing () {
        related_pin : "a";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2, 3");
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2, 3");
          values ( \
            "7, 8, 9", \
            "10, 11, 12" \
          );
        }
      }
    }
    pin (a) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.003;
    }
    pin (en) {
      direction : "input";
      input_voltage : "core";
      related_power_pin : vdd;
      related_ground_pin : vss;
      rise_capacitance : 0.004;
      fall_capacitance : 0.005;
    }
  }
}
