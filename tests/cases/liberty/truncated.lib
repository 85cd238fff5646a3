/* The case header, cut off inside its wire_load group. */

library (case_header) {
  define (case_note, library, string);
  technology (cmos);
  comment : "case library; the reader skips this";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  bus_naming_style : "%s[%d]";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 12;   /* unequal on purpose */
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 88;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : \
      1.5;
  voltage_map ("VDD", 1.5);
  voltage_map (VSS, 0);
  operating_conditions ("slow_100C") {
    process : 1.2;
    temperature : 100;
    voltage : 1.35;
  }
  operating_conditions (typical_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.5;
    tree_type : balanced_tree;
  }
  default_operating_conditions : typical_27C;
  wire_load ("small") {
    capacitance : 1e-05;
    resistance : 0.01;
