library ("ixtrak_15t__tt_025C_1v80") {
    cell ("ixtrak_15t__inv_4") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
