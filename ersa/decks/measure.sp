.measure tran d1_$index trig v(in$index) val=$in_rise rise=1 td=$t1 targ v(out$index) val=$out_first $first=1 td=$t1
.measure tran s1_$index trig v(out$index) val=$slew_first_from $first=1 td=$t1 targ v(out$index) val=$slew_first_to $first=1 td=$t1
.measure tran d2_$index trig v(in$index) val=$in_fall fall=1 td=$t2 targ v(out$index) val=$out_second $second=1 td=$t2
.measure tran s2_$index trig v(out$index) val=$slew_second_from $second=1 td=$t2 targ v(out$index) val=$slew_second_to $second=1 td=$t2
.measure tran e1_$index when v(out$index)=$out_half cross=1
.measure tran e2_$index when v(out$index)=$out_half cross=2
.measure tran v1_$index find v(out$index) at=$t2
.measure tran v2_$index find v(out$index) at=$stop
