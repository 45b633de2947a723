* point $index: slew $slew ns, load $load pF
vin$index in$index 0 pwl(0 $idle $t1 $idle $t1end $active)
x$index $ports $cell
vsense$index pin$index out$index 0
cload$index out$index 0 $capacitance
rhold$index out$index hold$prefix $resistance
bshare$index share$index 0 v=i(vsense$index)/i(vsense_driven$prefix)
