* Garbled inverter: port B is connected to nothing
.subckt bad_inv A B VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
