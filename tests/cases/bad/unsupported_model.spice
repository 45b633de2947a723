* Garbled inverter: the nfet is a 5 V device, outside the 1.8 V families
.subckt bad_inv A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=650000u l=500000u
.ends
