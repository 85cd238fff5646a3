/* A made-up library for the latch synchronizer's timing tests: a latch transparent while GATE
   is high and an inverter, with round numbers chosen for the tests, not taken from any kit. */

library (case_latch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map ("VDD", 1.2);
  voltage_map ("VSS", 0);
  operating_conditions ("case_25C") {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : "case_25C";
  define (metastability_tau, cell, float);
  define (metastability_window, cell, float);
  lu_table_template ("constraint_2x2") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.011");
  }
  cell ("case_dlhq_1") {
    area : 20;
    metastability_tau : 0.02; /* ns */
    metastability_window : 0.01; /* ns */
    pg_pin ("VDD") {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch ("IQ", "IQ_N") {
      enable : "GATE";
      data_in : "D";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.002;
      clock : true;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.05, 0.04", \
                  "0.09, 0.08");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.07, 0.06", \
                  "0.11, 0.1");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.01, 0.02", \
                  "0, 0.01");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.02, 0.03", \
                  "0.01, 0.02");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.011;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.2, 0.3", \
                  "0.24, 0.34");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.25, 0.35", \
                  "0.29, 0.39");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.22, 0.32", \
                  "0.26, 0.36");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.27, 0.37", \
                  "0.31, 0.41");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
      }
    }
  }
  cell ("case_inv_1") {
    area : 4;
    pg_pin ("VDD") {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.011;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.03, 0.13", \
                  "0.07, 0.17");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.02, 0.12", \
                  "0.06, 0.16");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.001, 0.011");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
      }
    }
  }
}
