* ERSA shared deck: $title
* Rendered by ersa/decks.py from ersa/decks/sample.sp.

.include "$block"
$netlists
.temp $temperature
.option $options

vsupply vpwr 0 $vdd
$fixture

$copies

.tran $step $stop 0 $maxstep

$measures

.end
