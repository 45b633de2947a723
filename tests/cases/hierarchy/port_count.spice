* A buffer whose second stage leaves out the n-well node of its inverter
.subckt port_count A VGND VNB VPB VPWR X
Xfirst A mid VGND VNB VPB VPWR ersa_inv
Xsecond mid X VGND VNB VPWR ersa_inv
.ends

.subckt ersa_inv A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
