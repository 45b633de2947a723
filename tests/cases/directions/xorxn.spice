* Written by the ERSA project as a port-direction case; see doc/design_review.rst row B5.
* 6T pass-gate XOR with an XNOR output taken from it
.subckt rev_xorxn2 A B VGND VNB VPB VPWR X XN
XP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP2 X A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN2 X AB B VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP3 X B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN3 X B AB VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XP4 XN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN4 XN X VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends
