library ("garbled") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    cell ("ixtrak_15t__inv_1") {
        area : 2.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.02, 0.03, 0.05", "0.04, slow, 0.07", "0.06, 0.07, 0.09");
                }
            }
        }
    }
    cell ("ixtrak_15t__buf_1") {
        area : 3.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1("0, 0.1, 0.2");
                    index_2("0.01, 0.02, 0.04");
                    values("0.02, 0.03, 0.05", "0.04, 0.05", "0.06, 0.07, 0.09");
                }
            }
        }
    }
}
