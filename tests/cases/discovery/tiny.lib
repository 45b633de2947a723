/* ------------------------------------------------------------------------- */
/* tiny.lib : made-up Liberty cells for the discovery reader tests           */
/* ------------------------------------------------------------------------- */
/* An AND2 whose A and B arcs share one group, with a `when` group of B, and */
/* a three-state buffer. Power groups carry `when` too, which the reader     */
/* must not take for a timing condition.                                     */

library ("tiny") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");

    cell ("tiny_and2") {
        area : 5.0;
        leakage_power () {
            value : 0.001;
            when : "A&B";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0017;
        }
        pin ("Y") {
            direction : "output";
            function : "(A&B)";
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("scalar") {
                    values ("0.001");
                }
            }
            timing () {
                related_pin : "A B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.02");
                    index_2 ("0.001, 0.002");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
            timing () {
                related_pin : "B";
                sdf_cond : "A";
                timing_sense : "positive_unate";
                when : "A";
            }
        }
    }

    cell ("tiny_ebuf") {
        pin ("A") {
            direction : "input";
        }
        pin ("EN") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "!EN";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "EN";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
            }
            timing () {
                related_pin : "EN";
                timing_sense : "negative_unate";
                timing_type : three_state_disable;
            }
        }
    }
}
