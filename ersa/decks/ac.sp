* ERSA AC capacitance deck: $title
* Rendered by ersa/second.py from ersa/decks/ac.sp and ersa/decks/ac_copy.sp.

.include "$block"
.include "$netlist"
.temp $temperature
.option $options

vsupply vpwr 0 $vdd

$copies

* ngspice 45 saves no vector for a vi() measurement unless it is named here,
* and its find ... at= fails at either end of a sweep, so the sweep brackets it
.save $saves
.ac lin 3 $low $high

.end
