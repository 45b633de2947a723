* Garbled inverter: the nfet has no width
.subckt bad_inv A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u
.ends
