/* A test input written for CALEF: a tiny Liberty with one made-up cell whose pins A1 and A2 differ in Cin by 0.72 % (2.360 and 2.377 fF rise), closer than a22oi_1's own pins; the figures are not sky130 figures. */
library ("cin_case") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("test__a22oi_1") {
        pin ("A1") {
            direction : "input";
            capacitance : 0.0023505;
            rise_capacitance : 0.002360;
            fall_capacitance : 0.002341;
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0023715;
            rise_capacitance : 0.002377;
            fall_capacitance : 0.002366;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1) | (!A2)";
        }
    }
}
