* Garbled buffer: the second stage's gate is on a net that nothing drives
.subckt bad_buf A VGND VNB VPB VPWR X
XP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XP2 X floating VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN2 X floating VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
