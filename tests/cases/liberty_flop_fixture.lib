/* Test fixture, written by hand (not a characterised view): a one-flop library in
 * the format the flop's characteriser writes (3-point indices instead of 5 x 6), for
 * the pure-Python tests of distem.liberty.verify_seq. Numbers are of the order
 * distem__dff_1 shows at tt_025C_0v50.
 */
library ("distem__tt_025C_0v50") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  nom_voltage : 0.5;
  default_operating_conditions : "tt_025C_0v50";
  cell ("distem__tcflop_1") {
    area : 25.024;
    cell_leakage_power : 0.0132875;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0134;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0123;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0173;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0102;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0114;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0123;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.0173;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0121;
    }
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      capacitance : 0.00144;
      rise_capacitance : 0.00143;
      fall_capacitance : 0.00145;
      max_transition : 90;
      min_pulse_width_high : 200;
      min_pulse_width_low : 250;
      internal_power () {
        rise_power ("energy_3") {
            index_1 ("10, 30, 90");
            values ("0.001538, 0.001534, 0.001522");
          }
        fall_power ("energy_3") {
            index_1 ("10, 30, 90");
            values ("0.001519, 0.001517, 0.001511");
          }
      }
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.001365;
      rise_capacitance : 0.00136;
      fall_capacitance : 0.00137;
      max_transition : 90;
      internal_power () {
        when : "!CLK";
        rise_power ("energy_3") {
            index_1 ("10, 30, 90");
            values ("0.001281, 0.001283, 0.001289");
          }
        fall_power ("energy_3") {
            index_1 ("10, 30, 90");
            values ("0.001181, 0.001183, 0.001189");
          }
      }
      internal_power () {
        when : "CLK";
        rise_power ("energy_3") {
            index_1 ("10, 30, 90");
            values ("0.000241, 0.000243, 0.000249");
          }
        fall_power ("energy_3") {
            index_1 ("10, 30, 90");
            values ("0.000181, 0.000183, 0.000189");
          }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("10, 30, 90");
            values ("202, 208, 226", \
              "200, 206, 224", \
              "194, 200, 218");
          }
        fall_constraint ("constraint_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("10, 30, 90");
            values ("81.5, 85.5, 97.5", \
              "80.5, 84.5, 96.5", \
              "77.5, 81.5, 93.5");
          }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("10, 30, 90");
            values ("-9, -11, -17", \
              "-5, -7, -13", \
              "7, 5, -1");
          }
        fall_constraint ("constraint_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("10, 30, 90");
            values ("5.5, 4.5, 1.5", \
              "7.5, 6.5, 3.5", \
              "13.5, 12.5, 9.5");
          }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.009;
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("0.001, 0.003, 0.009");
            values ("343, 361, 415", \
              "351, 369, 423", \
              "375, 393, 447");
          }
        cell_fall ("delay_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("0.001, 0.003, 0.009");
            values ("432, 446, 488", \
              "442, 456, 498", \
              "472, 486, 528");
          }
        rise_transition ("delay_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("0.001, 0.003, 0.009");
            values ("34.2, 52.2, 106.2", \
              "34.6, 52.6, 106.6", \
              "35.8, 53.8, 107.8");
          }
        fall_transition ("delay_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("0.001, 0.003, 0.009");
            values ("26.2, 38.2, 74.2", \
              "26.6, 38.6, 74.6", \
              "27.8, 39.8, 75.8");
          }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("0.001, 0.003, 0.009");
            values ("0.00152, 0.00154, 0.0016", \
              "0.00154, 0.00156, 0.00162", \
              "0.0016, 0.00162, 0.00168");
          }
        fall_power ("energy_3x3") {
            index_1 ("10, 30, 90");
            index_2 ("0.001, 0.003, 0.009");
            values ("0.00192, 0.00194, 0.002", \
              "0.00194, 0.00196, 0.00202", \
              "0.002, 0.00202, 0.00208");
          }
      }
    }
  }
}
