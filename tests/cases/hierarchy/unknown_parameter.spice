* An inverter instance that passes a width which its subcircuit does not declare
.subckt unknown_parameter A VGND VNB VPB VPWR Y
Xonly A Y VGND VNB VPB VPWR ersa_inv wn=0.65
.ends

.subckt ersa_inv A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
