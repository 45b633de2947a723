.measure tran a1_$index when v(in$index)=$in_level $in_edge=1
.measure tran z1_$index when v(share$index)=$share fall=last
.measure tran r0_$index find v(share$index) at=$t1
.measure tran r1_$index find v(share$index) at=$stop
