/* A made-up library for the mapping and timing tests: a flip-flop with an active-low clear and
   both outputs, and an inverter, under the ports and names of sg13g2_dfrbp_1 and sg13g2_inv_1.
   The header holds what the Liberty reader keeps from the ihp-sg13g2 kit's typical library;
   every table, capacitance and area is a round number chosen for the tests, no measurement. */
library ("case_reset_flop") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  capacitive_load_unit (1, pf);
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sg13g2_dfrbp_1") {
    area : 50;
    pg_pin ("VDD") {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin ("VSS") {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : input;
      capacitance : 0.002;
      clock : true;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.1, 0.08", \
                  "0.14, 0.12");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.2, 0.18", \
                  "0.24, 0.22");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.01, 0.02", \
                  "0.01, 0.02");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.03, 0.04", \
                  "0.03, 0.04");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.15, 0.15", \
                  "0.2, 0.2");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("constraint_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.05, 0.05", \
                  "0.06, 0.06");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.3, 0.34", \
                  "0.32, 0.36");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.4, 0.44", \
                  "0.42, 0.46");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.5, 0.54", \
                  "0.52, 0.56");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
      }
    }
    pin ("Q_N") {
      direction : output;
      function : "IQ_N";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.6, 0.64", \
                  "0.62, 0.66");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.7, 0.74", \
                  "0.72, 0.76");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.6, 0.64", \
                  "0.62, 0.66");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
      }
    }
  }
  cell ("sg13g2_inv_1") {
    area : 5;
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
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.05, 0.09", \
                  "0.07, 0.11");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.04, 0.08", \
                  "0.06, 0.1");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.1, 0.5");
          index_2 ("0.002, 0.01");
          values ("0.1, 0.2", \
                  "0.1, 0.2");
        }
      }
    }
  }
}
