/* header_good.lib -- a small hand-written Liberty file for tests/header.test.
   Braces { and quotes " inside comments are not structure. */
library ("test_good_tt") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    default_operating_conditions : "tt";
    operating_conditions ("ff") { voltage : 1.95; process : 1; temperature : -40; }
    operating_conditions ("tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("pow_2") {
        variable_1 : "input_transition_time";
        index_1("1.0, 2.0");
    }
    normalized_driver_waveform ("del_2_3") {
        driver_waveform_name : "ramp";
        index_1("0.01, 1.5");
        index_2("0, 0.5, 1");
        values("0, 0.005, 0.01", \
               "0, 0.75, 1.5");
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    voltage_map("VPB", 1.8);
    driver_model : "ramp";
    input_threshold_pct_rise : 50.0; input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0; output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0; slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0; slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;

    cell ("good_inv") {
        cell_footprint : "inv}{";  /* a brace in a string, and } one here */
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.0230506, 0.1");
                    values("0.02, 0.03, 0.1", \
                           "0.2, 0.25, 0.4");
                }
                cell_fall ("del_2_3") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0230505800, 0.1000000000");
                    values("0.02, 0.03, 0.1", "0.2, 0.25, 0.4");
                }
                rise_transition ("del_2_3") {
                    index_1("0.01, 1.5"); index_2("0.0005, 0.0230506, 0.1");
                    values("0.01, 0.02, 0.2", "0.3, 0.3, 0.5");
                }
                fall_transition ("del_2_3") {
                    index_1("0.01, 1.5"); index_2("0.0005, 0.0230506, 0.1");
                    values("0.01, 0.02, 0.2", "0.3, 0.3, 0.5");
                }
            }
        }
    }

    cell ("good_ebufn") {
        pin ("A") { direction : "input"; }
        pin ("TE_B") { direction : "input"; }
        pin ("Z") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") { values("1, 2, 3", "4, 5, 6"); }
                fall_transition ("del_2_3") { values("1, 2, 3", "4, 5, 6"); }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : "three_state_disable";
                cell_fall ("del_2_3") {
                    index_1("1, 2"); index_2("1, 2, 3");
                    values("1, 2, 3", "4, 5, 6");
                }
                rise_transition ("scalar") { values("0.0"); }
            }
        }
    }
}
