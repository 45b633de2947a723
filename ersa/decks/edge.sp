* point $index: slew $slew ns, load $load pF, one input edge
vin$index in$index 0 pwl(0 $idle $t1 $idle $t1end $active)
x$index $ports $cell
cload$index out$index 0 $capacitance
