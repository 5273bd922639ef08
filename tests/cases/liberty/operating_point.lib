/* Synthetic Liberty view of a GPIO pad for the tests of the operating point
   and the PAD capacitance: the header of an ff view at -40 C and one cell
   whose pin PAD has no timing. */
library ("nokit_view") {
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
	nom_process : 1.000000;
	nom_temperature : -40.000000;
	nom_voltage : 1.950000;
	voltage_map("VSS",0.000000);
	voltage_map("VCCD",1.950000);
	voltage_map("VDDIO",5.500000);
	voltage_map("VDDIO_Q",5.400000);
	 operating_conditions ("ff_ff_1p95v_x_5p50v_n40C") { 
		process : 1.000000;
		temperature : -40.000000;
		voltage : 1.950000;
	}
	 default_operating_conditions : "ff_ff_1p95v_x_5p50v_n40C";
	cell ("nokit_pad") {
		pin (PAD) {
			direction : "inout";
			capacitance : 1.117215;
		}
	}
}
