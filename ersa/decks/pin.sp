* vector $index: $vector
vin$index in$index 0 pwl(0 0 $t1 0 $t1end $vdd $t2 $vdd $t2end 0)
x$index $ports $cell
