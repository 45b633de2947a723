* ERSA table deck: $title
* Rendered by ersa/decks.py from ersa/decks/table.sp.

.include "$block"
.include "$netlist"
.temp $temperature
.option $options

vsupply vpwr 0 $vdd

$copies

.tran $step $stop 0 $maxstep

$measures

.end
