* point $index: slew $slew ns, load $load pF
vin$index in$index 0 pwl(0 $idle $t1 $idle $t1end $active $t2 $active $t2end $idle)
x$index $ports $cell
cload$index out$index 0 $capacitance
shold$index out$index $other release 0 hold_switch
