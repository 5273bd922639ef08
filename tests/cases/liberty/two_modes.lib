/* Synthetic Liberty view of a GPIO pad for the tests of the Liberty reader:
   combinational OUT to PAD arcs of DM=110 and DM=111 (SLOW=0) with 3x3
   tables, a three_state_enable_fall arc of DM=100 and an internal_power
   group. The DM=111 fall_transition takes its indices from the template. */
library ("two_modes") {
	define(driver_model,library,string);
	technology("cmos");
	delay_model : "table_lookup";
	voltage_unit : "1V";
	time_unit : "1ns";
	capacitive_load_unit(1.000000, \
	  "pf");
	input_threshold_pct_rise : 50.000000;
	input_threshold_pct_fall : 50.000000;
	output_threshold_pct_rise : 50.000000;
	output_threshold_pct_fall : 50.000000;
	slew_lower_threshold_pct_fall : 20.000000;
	slew_lower_threshold_pct_rise : 20.000000;
	slew_upper_threshold_pct_fall : 80.000000;
	slew_upper_threshold_pct_rise : 80.000000;
	slew_derate_from_library : 1.000000;
	nom_temperature : 25.000000;
	voltage_map("VCCD",1.800000);
	voltage_map("VDDIO",3.300000);
	operating_conditions ("tt_1p80v_3p30v_025C") {
		process : 1.000000;
		temperature : 25.000000;
		voltage : 1.800000;
	}
	lu_table_template ("del_3_3") {
		variable_1 : "input_net_transition";
		index_1("0.01, 0.5, 1.5");
		variable_2 : "total_output_net_capacitance";
		index_2("1.25, 10, 100");
	}
	power_lut_template ("power_3_3") {
		variable_1 : "input_transition_time";
		index_1("1, 2, 3");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2, 3");
	}
	cell ("two_modes_pad") {
		pg_pin (VDDIO) {
			voltage_name : "VDDIO";
			pg_type : "primary_power";
		}
		pin (OUT) {
			direction : "input";
			capacitance : 0.002000;
		}
		pin ("PAD") {
			direction : "inout";
			capacitance : 1.250000;
			three_state : "OE_N";
			internal_power () {
				related_pin : "OUT";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				rise_power ("power_3_3") {
					values("1.0, 1.1, 1.2", \
					  "1.3, 1.4, 1.5", \
					  "1.6, 1.7, 1.8");
				}
			}
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				timing_sense : "positive_unate";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_3_3") {
					index_1("0.01, 0.4, 1.5");
					index_2("1.25, 20, 100");
					values("1.0000, 1.5000, 4.0000", \
					  "1.2000, 1.8000, 4.5000", \
					  "1.7000, 2.4000, 5.2000");
				}
				rise_transition ("del_3_3") {
					index_1("0.01, 0.4, 1.5");
					index_2("1.25, 20, 100");
					values("0.5000, 1.1000, 6.0000", \
					  "0.5500, 1.1500, 6.1000", \
					  "0.6500, 1.2500, 6.3000");
				}
				cell_fall ("del_3_3") {
					index_1("0.01, 0.4, 1.5");
					index_2("1.25, 20, 100");
					values("1.1000, 1.6000, 4.2000", \
					  "1.3000, 1.9000, 4.6000", \
					  "1.8000, 2.5000, 5.4000");
				}
				fall_transition ("del_3_3") {
					index_1("0.01, 0.4, 1.5");
					index_2("1.25, 20, 100");
					values("0.4000, 0.9000, 5.0000", \
					  "0.4500, 0.9500, 5.1000", \
					  "0.5500, 1.0500, 5.3000");
				}
			}
			timing () {
				related_pin : "OUT";
				timing_type : "three_state_enable_fall";
				timing_sense : "negative_unate";
				when : "(  !OE_N & DM[2] & !DM[1] & !DM[0] & !SLOW )";
				cell_fall ("del_3_3") {
					index_1("0.01, 0.4, 1.5");
					index_2("1.25, 20, 100");
					values("2.0000, 2.5000, 6.0000", \
					  "2.2000, 2.8000, 6.5000", \
					  "2.7000, 3.4000, 7.2000");
				}
				rise_transition (scalar) {
					values("0.0000000");
				}
			}
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				timing_sense : "positive_unate";
				when : "(  !OE_N & DM[2] & DM[1] & DM[0] & !SLOW )";
				cell_rise ("del_3_3") {
					index_1("0.01, 0.4, 1.5");
					index_2("1.25, 20, 100");
					values("0.9000, 1.3000, 3.6000", \
					  "1.1000, 1.6000, 4.1000", \
					  "1.5000, 2.2000, 4.8000");
				}
				rise_transition ("del_3_3") {
					index_1("0.01, 0.4, 1.5");
					index_2("1.25, 20, 100");
					values("0.4500, 0.9500, 5.2000", \
					  "0.5000, 1.0000, 5.3000", \
					  "0.6000, 1.1000, 5.5000");
				}
				cell_fall ("del_3_3") {
					index_1("0.01, 0.4, 1.5");
					index_2("1.25, 20, 100");
					values("1.0000, 1.4000, 3.8000", \
					  "1.2000, 1.7000, 4.2000", \
					  "1.6000, 2.3000, 5.0000");
				}
				fall_transition ("del_3_3") {
					values("0.3500, 0.8000, 4.4000", \
					  "0.4000, 0.8500, 4.5000", \
					  "0.5000, 0.9500, 4.7000");
				}
			}
		}
	}
}
