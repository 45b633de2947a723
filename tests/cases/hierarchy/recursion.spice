* Two subcircuits that instantiate each other, so the cell never ends
.subckt recursion A VGND VNB VPB VPWR X
Xfirst A X VGND VNB VPB VPWR ersa_ping
.ends

.subckt ersa_ping A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnext A Y VGND VNB VPB VPWR ersa_pong
.ends

.subckt ersa_pong A Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xback A Y VGND VNB VPB VPWR ersa_ping
.ends
