/* distem__tt_025C_0v50 (DEVELOPMENT FIXTURE): hand-written, not characterised.
 * A Liberty of the form the characteriser writes for the flop distem__dff_1 (its cell
 * group: ff, pin CLK with min_pulse_width_high/low, pin D with setup_rising and
 * hold_rising constraints, pin Q with a rising_edge arc), with made-up numbers of a
 * plausible size, for the tests of the specify writer (distem.verilog). One hold
 * value is negative on purpose.
 */
library ("distem__tt_025C_0v50") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 0.5;
  lu_table_template ("delay_5x6") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5, 6");
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template ("energy_5x6") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5, 6");
  }
  power_lut_template ("energy_5") {
    variable_1 : "input_transition_time";
    index_1 ("1, 2, 3, 4, 5");
  }
  cell ("distem__dff_1") {
    area : 12.512;
    cell_leakage_power : 0.0075;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.004;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.005;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.006;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.007;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.008;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.009;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.01;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.011;
    }
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0021;
      rise_capacitance : 0.00205;
      fall_capacitance : 0.00215;
      max_transition : 260;
      min_pulse_width_high : 121.75;
      min_pulse_width_low : 98.3125;
      internal_power () {
        rise_power ("energy_5") {
          index_1 ("3.8, 11, 32, 91, 260");
          values ("0.00040038, 0.0004011, 0.0004032, 0.0004091, 0.000426");
        }
        fall_power ("energy_5") {
          index_1 ("3.8, 11, 32, 91, 260");
          values ("0.00035038, 0.0003511, 0.0003532, 0.0003591, 0.000376");
        }
      }
    }
    pin ("D") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0012;
      rise_capacitance : 0.00118;
      fall_capacitance : 0.00122;
      max_transition : 260;
      internal_power () {
        when : "!CLK";
        rise_power ("energy_5") {
          index_1 ("3.8, 11, 32, 91, 260");
          values ("0.00020038, 0.0002011, 0.0002032, 0.0002091, 0.000226");
        }
        fall_power ("energy_5") {
          index_1 ("3.8, 11, 32, 91, 260");
          values ("0.00018038, 0.0001811, 0.0001832, 0.0001891, 0.000206");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power ("energy_5") {
          index_1 ("3.8, 11, 32, 91, 260");
          values ("5.0038e-05, 5.011e-05, 5.032e-05, 5.091e-05, 5.26e-05");
        }
        fall_power ("energy_5") {
          index_1 ("3.8, 11, 32, 91, 260");
          values ("4.0038e-05, 4.011e-05, 4.032e-05, 4.091e-05, 4.26e-05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("11, 32, 91");
          index_2 ("11, 32, 91");
          values ("68.8, 79.3, 108.8",\
                 "75.1, 85.6, 115.1",\
                 "92.8, 103.3, 132.8");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("11, 32, 91");
          index_2 ("11, 32, 91");
          values ("84.35, 96.95, 132.35",\
                 "89.6, 102.2, 137.6",\
                 "104.35, 116.95, 152.35");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("11, 32, 91");
          index_2 ("11, 32, 91");
          values ("-6.9, -9, -14.9",\
                 "-2.7, -4.8, -10.7",\
                 "9.1, 7, 1.1");
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("11, 32, 91");
          index_2 ("11, 32, 91");
          values ("13.1, 12.05, 9.1",\
                 "16.25, 15.2, 12.25",\
                 "25.1, 24.05, 21.1");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      max_capacitance : 0.032;
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_5x6") {
          index_1 ("3.8, 11, 32, 91, 260");
          index_2 ("0.0005, 0.0011, 0.0026, 0.0061, 0.014, 0.032");
          values ("153.52, 155.92, 161.92, 175.92, 207.52, 279.52",\
                 "156.4, 158.8, 164.8, 178.8, 210.4, 282.4",\
                 "164.8, 167.2, 173.2, 187.2, 218.8, 290.8",\
                 "188.4, 190.8, 196.8, 210.8, 242.4, 314.4",\
                 "256, 258.4, 264.4, 278.4, 310, 382");
        }
        cell_fall ("delay_5x6") {
          index_1 ("3.8, 11, 32, 91, 260");
          index_2 ("0.0005, 0.0011, 0.0026, 0.0061, 0.014, 0.032");
          values ("173.21, 175.01, 179.51, 190.01, 213.71, 267.71",\
                 "176.45, 178.25, 182.75, 193.25, 216.95, 270.95",\
                 "185.9, 187.7, 192.2, 202.7, 226.4, 280.4",\
                 "212.45, 214.25, 218.75, 229.25, 252.95, 306.95",\
                 "288.5, 290.3, 294.8, 305.3, 329, 383");
        }
        rise_transition ("delay_5x6") {
          index_1 ("3.8, 11, 32, 91, 260");
          index_2 ("0.0005, 0.0011, 0.0026, 0.0061, 0.014, 0.032");
          values ("12.576, 15.576, 23.076, 40.576, 80.076, 170.076",\
                 "12.72, 15.72, 23.22, 40.72, 80.22, 170.22",\
                 "13.14, 16.14, 23.64, 41.14, 80.64, 170.64",\
                 "14.32, 17.32, 24.82, 42.32, 81.82, 171.82",\
                 "17.7, 20.7, 28.2, 45.7, 85.2, 175.2");
        }
        fall_transition ("delay_5x6") {
          index_1 ("3.8, 11, 32, 91, 260");
          index_2 ("0.0005, 0.0011, 0.0026, 0.0061, 0.014, 0.032");
          values ("9.826, 11.926, 17.176, 29.426, 57.076, 120.076",\
                 "9.97, 12.07, 17.32, 29.57, 57.22, 120.22",\
                 "10.39, 12.49, 17.74, 29.99, 57.64, 120.64",\
                 "11.57, 13.67, 18.92, 31.17, 58.82, 121.82",\
                 "14.95, 17.05, 22.3, 34.55, 62.2, 125.2");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_5x6") {
          index_1 ("3.8, 11, 32, 91, 260");
          index_2 ("0.0005, 0.0011, 0.0026, 0.0061, 0.014, 0.032");
          values ("0.00030088, 0.00030148, 0.00030298, 0.00030648, 0.00031438, 0.00033238",\
                 "0.0003016, 0.0003022, 0.0003037, 0.0003072, 0.0003151, 0.0003331",\
                 "0.0003037, 0.0003043, 0.0003058, 0.0003093, 0.0003172, 0.0003352",\
                 "0.0003096, 0.0003102, 0.0003117, 0.0003152, 0.0003231, 0.0003411",\
                 "0.0003265, 0.0003271, 0.0003286, 0.0003321, 0.00034, 0.000358");
        }
        fall_power ("energy_5x6") {
          index_1 ("3.8, 11, 32, 91, 260");
          index_2 ("0.0005, 0.0011, 0.0026, 0.0061, 0.014, 0.032");
          values ("0.00028088, 0.00028148, 0.00028298, 0.00028648, 0.00029438, 0.00031238",\
                 "0.0002816, 0.0002822, 0.0002837, 0.0002872, 0.0002951, 0.0003131",\
                 "0.0002837, 0.0002843, 0.0002858, 0.0002893, 0.0002972, 0.0003152",\
                 "0.0002896, 0.0002902, 0.0002917, 0.0002952, 0.0003031, 0.0003211",\
                 "0.0003065, 0.0003071, 0.0003086, 0.0003121, 0.00032, 0.000338");
        }
      }
    }
  }
}
