/* Test input of scripts/clock_load.py: two cells' input pins, with made-up capacitances. */
library ("test") {
    capacitive_load_unit (1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__clkbuf_16") {
        pin ("A") {
            capacitance : 0.0025000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        pin ("CLK") {
            capacitance : 0.0018000000;
            direction : "input";
        }
        pin ("GATE") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("GCLK") {
            direction : "output";
        }
    }
}
