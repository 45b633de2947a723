* Written by the ERSA project as a port-direction case; see doc/design_review.rst row B5.
* Transmission-gate mux of D0 and the inverse of D1, buffered output
.subckt rev_muxi D0 D1 S VGND VNB VPB VPWR Y
XP1 N1 D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN1 N1 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP2 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN2 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN3 M SB D0 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP3 M S D0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN4 M S N1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP4 M SB N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XP5 Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN5 Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends
