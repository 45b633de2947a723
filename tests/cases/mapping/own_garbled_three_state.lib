/*
 * own_garbled_three_state : made-up test library for tests/test_mapping.py
 * The cells of own_logic.lib and own_ebufn with a three_state that is not valid Liberty.
 * The scalar delays and areas are made up.
 */
library ("own_garbled_three_state") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    cell ("own_inv") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.0020; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.030"); }
                cell_fall (scalar) { values ("0.020"); }
                rise_transition (scalar) { values ("0.040"); }
                fall_transition (scalar) { values ("0.030"); }
            }
        }
    }
    cell ("own_buf") {
        area : 5.00;
        pin ("A") { direction : "input"; capacitance : 0.0018; }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise (scalar) { values ("0.070"); }
                cell_fall (scalar) { values ("0.060"); }
                rise_transition (scalar) { values ("0.030"); }
                fall_transition (scalar) { values ("0.025"); }
            }
        }
    }
    cell ("own_nand2") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.0022; }
        pin ("B") { direction : "input"; capacitance : 0.0023; }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.040"); }
                cell_fall (scalar) { values ("0.030"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.045"); }
                cell_fall (scalar) { values ("0.035"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
        }
    }
    cell ("own_nor2") {
        area : 3.75;
        pin ("A") { direction : "input"; capacitance : 0.0023; }
        pin ("B") { direction : "input"; capacitance : 0.0024; }
        pin ("Y") {
            direction : "output";
            function : "!(A|B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.060"); }
                cell_fall (scalar) { values ("0.025"); }
                rise_transition (scalar) { values ("0.080"); }
                fall_transition (scalar) { values ("0.035"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.065"); }
                cell_fall (scalar) { values ("0.028"); }
                rise_transition (scalar) { values ("0.080"); }
                fall_transition (scalar) { values ("0.035"); }
            }
        }
    }
    cell ("own_ebufn") {
        area : 10.00;
        pin ("A") { direction : "input"; capacitance : 0.0017; }
        pin ("TE_B") { direction : "input"; capacitance : 0.0030; }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B";
            capacitance : 0.0015;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise (scalar) { values ("0.080"); }
                cell_fall (scalar) { values ("0.070"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise (scalar) { values ("0.090"); }
                cell_fall (scalar) { values ("0.085"); }
                rise_transition (scalar) { values ("0.050"); }
                fall_transition (scalar) { values ("0.040"); }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise (scalar) { values ("0.060"); }
                cell_fall (scalar) { values ("0.055"); }
            }
        }
    }
}
