* ERSA test deck: driver-off charge of ersa_einvn_1 Z, the generator of the Z figures in einvn_1_cell.lib
* Rendered and run by tests/test_second.py, which fills in the model block and the netlist.
* Z is driven by the ramp of a table deck at 0.122474 ns, the middle slew of the own cells' axis
* (0 to 100 % in 0.204123 ns), with the settling floor of 0.5 ns. TE_B is high, so the driver is off,
* and A is low in copy 0 and high in copy 1. Each figure is the charge over one edge divided by 1.8 V.

.include "$block"
.include "$netlist"
.temp 25
.option reltol=1e-3

vsupply vpwr 0 1.8

* copy 0: A low
vz0 z0 0 pwl(0 0 0.2n 0 0.404123n 1.8 1.904123n 1.8 2.108246n 0)
x0 0 vpwr 0 0 vpwr vpwr z0 ersa_einvn_1

* copy 1: A high
vz1 z1 0 pwl(0 0 0.2n 0 0.404123n 1.8 1.904123n 1.8 2.108246n 0)
x1 vpwr vpwr 0 0 vpwr vpwr z1 ersa_einvn_1

.tran 1p 3.708246n 0 5p

.measure tran q1_0 integ i(vz0) from=0.2n to=1.904123n
.measure tran q2_0 integ i(vz0) from=1.904123n to=3.608246n
.measure tran q1_1 integ i(vz1) from=0.2n to=1.904123n
.measure tran q2_1 integ i(vz1) from=1.904123n to=3.608246n

.end
