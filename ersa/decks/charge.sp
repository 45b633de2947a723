.measure tran q1_$index integ i(vin$index) from=$t1 to=$t2
.measure tran q2_$index integ i(vin$index) from=$t2 to=$stop
