* ERSA three-state deck: $title
* Rendered by ersa/decks.py from ersa/decks/three_state.sp.

.include "$block"
.include "$netlist"
.temp $temperature
.option $options

vsupply vpwr 0 $vdd
$fixture

$copies

.tran $step $stop 0 $maxstep

$measures

.end
