/* ------------------------------------------------------------------------- */
/* sweep.lib : made-up Liberty cells for the whole-kit discovery tests        */
/* ------------------------------------------------------------------------- */
/* sweep_inv matches its netlist, sweep_nand2 is written positive_unate      */
/* where its netlist is negative, sweep_resistor's netlist holds a resistor, */
/* sweep_missing has no netlist and sweep_decap has no pin group.            */

library ("sweep") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");

    cell ("sweep_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sweep_nand2") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("sweep_resistor") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
        }
    }

    cell ("sweep_missing") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
        }
    }

    cell ("sweep_decap") {
        area : 3.0;
    }
}
