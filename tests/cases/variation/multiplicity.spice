* multiplicity_inv : an inverter whose pull-down is split into parallel nfets
* that write the X line's m= and mult= in each combination, for the mismatch
* sigma and the device count.
* m= sets how many parallel copies of the kit subcircuit ngspice places.
* mult= is a parameter of the kit subcircuit and enters only its mismatch term.
* XN1  no m= or mult=
* XN2  mult=2 m=2, as the kit's xschem symbols write a device of two
* XN3  m=2 alone
* XN4  mult=2 alone
* XN5  mult=3 m=2, the two values unequal
* XP1  pfet_01v8_hvt at mult=2 m=2

.subckt multiplicity_inv A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=2 m=2
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=2
XN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 mult=3 m=2
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 mult=2 m=2
.ends
