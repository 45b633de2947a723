.measure tran d1_$index trig v(in$index) val=$in_level $in_edge=1 td=$t1 targ v(out$index) val=$out_level $out_edge=1 td=$t1
.measure tran s1_$index trig v(out$index) val=$slew_from $out_edge=1 td=$t1 targ v(out$index) val=$slew_to $out_edge=1 td=$t1
.measure tran e1_$index when v(out$index)=$out_half cross=1
.measure tran v0_$index find v(out$index) at=$t1
.measure tran v1_$index find v(out$index) at=$t2
