* Garbled inverter: a resistor inside the cell
.subckt bad_inv A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
R1 Y VGND 10k
.ends
