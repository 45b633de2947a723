    /*
     * ersa_einvn_1 : a hand-made Liberty cell group for tests/test_second.py,
     * inserted into a copy of the committed sample library. It holds only
     * the pins that the pin capacitance check reads. The Z figures are the
     * driver-off charge of driver_off_charge.sp in this folder (the larger
     * of A low and A high, over 1.8 V), and the test reruns that deck.
     */
    cell ("ersa_einvn_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(TE_B)";
            capacitance : 0.0022284472;
            rise_capacitance : 0.0022966556;
            fall_capacitance : 0.0021602389;
        }
    }
