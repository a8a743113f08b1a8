/*
 skb_decpff_1 alone, written as text (not by a characteriser) as a probe for the sign-off command's models checks.
 Numbers from tests/cases/decpff_liberty/characterize.py: ngspice, mos_tt, 1.2 V, 25 C, on the
 schematic netlist spice/skb_decpff_1.spice with sha256 9a5bae0b008be31ca58e766df286901aba1a7fde48f30ee7644a54f58336f0c4.

 Clock-to-Q is taken 4 ns after D last moved. Q dips when D moves while CLK is steady, and the weak
 keeper needs nanoseconds to restore it, so a rising clock edge 1 ns after a D edge gives a Q fall
 about 6% faster than the tables.

 Set-up and hold: the data edge closest to the clock edge at which Q still stores the right level,
 with clock-to-Q pushed out by at most 10%, and Q moving no more than 10% of the swing further than
 it does with the data edge 2 ns away. Both levels of Q before the edge are tried, and the worse is
 given. Pulse widths use the same 10% push-out from the first edge, with D held at the other level
 from Q.
*/

library (skbias_decpff_probe_typ_1p20V_25C) {
  comment : "skbias probe, skb_decpff_1 only";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 0.3;
  default_output_pin_cap : 0;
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
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.2);
  voltage_map (VPW, 0);
  operating_conditions (skbias_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : skbias_typ_1p20V_25C;

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.012, 0.0234");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174");
    index_2 ("0.0186, 0.174");
  }
  lu_table_template (pulse_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.174");
  }

  cell (skb_decpff_1) {
    /* Not drawn yet: 28 sites of skbias_site (0.48 x 5.04 um) is an estimate from the device count. */
    area : 67.7376;

    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
      related_bias_pin : VNW;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
      related_bias_pin : VPW;
    }
    pg_pin (VNW) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VNW;
    }
    pg_pin (VPW) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VPW;
    }

    /* Loads on both clock edges. clocked_on_also would mean a master-slave flip-flop, which this is not. */
    statetable ("CLK D", "IQ") {
      table : "R L : - : L, \
               R H : - : H, \
               F L : - : L, \
               F H : - : H, \
               L - : - : N, \
               H - : - : N";
    }

    pin (Q) {
      direction : output;
      state_function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.0234;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.1126, 0.1332, 0.1528", \
            "0.1382, 0.1586, 0.1772", \
            "0.1602, 0.1805, 0.1991" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0360, 0.0613, 0.0944", \
            "0.0356, 0.0583, 0.0874", \
            "0.0361, 0.0586, 0.0877" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0401, 0.0612, 0.0807", \
            "0.0627, 0.0845, 0.1038", \
            "0.0761, 0.1017, 0.1232" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0265, 0.0515, 0.0829", \
            "0.0296, 0.0525, 0.0762", \
            "0.0366, 0.0596, 0.0812" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.1512, 0.1717, 0.1894", \
            "0.1839, 0.2043, 0.2221", \
            "0.2122, 0.2327, 0.2508" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0357, 0.0558, 0.0795", \
            "0.0357, 0.0559, 0.0802", \
            "0.0355, 0.0568, 0.0833" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0822, 0.1041, 0.1238", \
            "0.1146, 0.1365, 0.1562", \
            "0.1423, 0.1646, 0.1842" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0294, 0.0532, 0.0764", \
            "0.0295, 0.0532, 0.0764", \
            "0.0306, 0.0534, 0.0771" \
          );
        }
      }
    }

    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0141;
      rise_capacitance : 0.0143;
      fall_capacitance : 0.0139;
      /* At the slow clock edge no pulse shorter than its own two ramps is given. */
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_2) {
          values ("0.0864, 0.2910");
        }
        fall_constraint (pulse_2) {
          values ("0.0703, 0.2910");
        }
      }
    }

    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0024;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0026;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0048, -0.0260", \
            "0.0531, 0.0121" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0536, 0.0185", \
            "0.1186, 0.0824" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0717, 0.1215", \
            "0.0522, 0.1000" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.1054, 0.1537", \
            "0.1810, 0.2201" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.0357, -0.0929", \
            "-0.0001, -0.0597" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0048, -0.0621", \
            "0.0692, 0.0014" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.1356, 0.1898", \
            "0.1220, 0.1762" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.1605, 0.2191", \
            "0.2133, 0.2670" \
          );
        }
      }
    }
  }
}
