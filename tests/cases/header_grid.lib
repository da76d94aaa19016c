/* header_grid.lib -- grids of one pin: tol_inside differs by 0.99e-5 relative (passes), tol_outside and tol_low by 1.01e-5 (fail), tol_count has 3 transitions in one table (fails) */
library ("test_grid") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    operating_conditions ("tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    cell ("tol_inside") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0000099");
                    values("1, 2", "3, 4");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del_2_2") {
                    index_1("0.0100000990, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.00099999010, 1.0");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("tol_outside") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0000101");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("tol_low") {
        pin ("A") { direction : "input"; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.00099998990, 1.0");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("tol_count") {
        pin ("A") { direction : "input"; }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 0.5, 1.5"); index_2("0.001, 1.0");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
}
