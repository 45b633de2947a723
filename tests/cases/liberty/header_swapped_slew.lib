/* ---------------------------------------------------------------------------
 * header_swapped_slew.lib : test input with the slew thresholds swapped
 * ---------------------------------------------------------------------------
 * A test input written for the conditions tests, not a kit file. It is
 * header_small.lib with its rise slew thresholds swapped, so that the lower
 * one (90 %) lies above the upper one (10 %), and with one cell only.
 */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 2.2500000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    /* Group attributes named like library ones */
    wire_load("Tiny") {
        capacitance : 0.5000000000;
        resistance : 0.2500000000;
        slope : 3.0000000000;
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0300000000, 0.3000000000, 3.0000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.1000000000", \
            "0.0000000000, 1.0000000000", \
            "0.0000000000, 10.000000000");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 45.000000000;
    input_threshold_pct_rise : 55.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 40.000000000;
    output_threshold_pct_rise : 60.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 15.000000000;
    slew_lower_threshold_pct_rise : 90.000000000;
    slew_upper_threshold_pct_fall : 85.000000000;
    slew_upper_threshold_pct_rise : 10.000000000;
    cell ("sky130_fd_sc_hd__fake_a") {
        area : 1.0000000000;
        pin ("Y") {
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0300000000, 0.3000000000, 3.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0200000000, 0.2000000000, 2.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("1, 2, 3", \
                        "4, 5, 6", \
                        "7, 8, 9");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0200000000, 0.2000000000, 2.0000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0300000000, 0.3000000000, 3.0000000000");
                    index_2("0.0020000000, 0.0200000000, 0.2000000000");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
                related_pin : "A";
            }
        }
    }
}
