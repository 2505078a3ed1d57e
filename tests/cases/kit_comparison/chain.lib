library ("chain") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    cell ("ixtrak_15t__inv_1") {
        area : 2.0;
        leakage_power () {
            value : 1.0;
            when : "A";
        }
        leakage_power () {
            value : 2.0;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                /* 0.01 + 0.02 s */
                rise_power ("energy_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.01, 0.01, 0.01", "0.012, 0.012, 0.012", "0.014, 0.014, 0.014");
                }
                /* 0.002 + 0.01 s */
                fall_power ("energy_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.002, 0.002, 0.002", "0.003, 0.003, 0.003", "0.004, 0.004, 0.004");
                }
            }
            timing () {
                related_pin : "A";
                /* 0.01 + 0.2 s + C */
                cell_rise ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.02, 0.03, 0.05", "0.04, 0.05, 0.07", "0.06, 0.07, 0.09");
                }
                /* 0.02 + 0.5 s + 2 C */
                rise_transition ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.04, 0.06, 0.1", "0.09, 0.11, 0.15", "0.14, 0.16, 0.2");
                }
                /* 0.005 + 0.1 s + C */
                cell_fall ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.015, 0.025, 0.045", "0.025, 0.035, 0.055", "0.035, 0.045, 0.065");
                }
                /* 0.01 + 0.25 s + 2 C */
                fall_transition ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.03, 0.05, 0.09", "0.055, 0.075, 0.115", "0.08, 0.1, 0.14");
                }
            }
        }
    }
    cell ("ixtrak_15t__buf_1") {
        area : 3.0;
        leakage_power () {
            value : 1.5;
            when : "A";
        }
        leakage_power () {
            value : 2.5;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.01, 0.01, 0.01", "0.012, 0.012, 0.012", "0.014, 0.014, 0.014");
                }
                fall_power ("energy_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.002, 0.002, 0.002", "0.003, 0.003, 0.003", "0.004, 0.004, 0.004");
                }
            }
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.02, 0.03, 0.05", "0.04, 0.05, 0.07", "0.06, 0.07, 0.09");
                }
                rise_transition ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.04, 0.06, 0.1", "0.09, 0.11, 0.15", "0.14, 0.16, 0.2");
                }
                cell_fall ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.015, 0.025, 0.045", "0.025, 0.035, 0.055", "0.035, 0.045, 0.065");
                }
                fall_transition ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.03, 0.05, 0.09", "0.055, 0.075, 0.115", "0.08, 0.1, 0.14");
                }
            }
        }
    }
}
