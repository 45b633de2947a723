/* ------------------------------------------------------------------------- */
/* garbled.lib : made-up Liberty cells that the discovery reader refuses     */
/* ------------------------------------------------------------------------- */
/* Each cell holds one fault, named in its cell name.                        */

library ("garbled") {
    time_unit : "1ns";

    cell ("unread_line") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A"
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("no_related_pin") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                timing_sense : "negative_unate";
            }
        }
    }

    cell ("with_bus") {
        bus ("D") {
            bus_type : "word";
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "D[0]";
        }
    }

    cell ("twice_sensed") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_sense : "positive_unate";
            }
        }
    }
}
