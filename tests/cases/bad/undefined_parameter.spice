* Garbled inverter: the width names a parameter that is never defined
.param wp=1.0
.subckt bad_inv A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn*2} l=0.15
.ends
