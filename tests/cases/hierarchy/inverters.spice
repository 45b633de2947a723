* Inverter subcircuits that tests/cases/hierarchy/parameters.spice includes
* ersa_inverter takes its sizes as parameters, 0.42/0.64 um by default.

.subckt ersa_inverter A Y VGND VNB VPB VPWR wn=0.42 wp=0.64
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
.ends
