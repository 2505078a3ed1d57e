library ("ixtrak_15t__tt_025C_1v80") {
    cell ("ixtrak_15t__inv_4") {
        area : 7.99x2;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
