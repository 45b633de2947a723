* ersa_srlatch_1 : an SR latch of two cross-coupled NAND2 gates, written for the recognition tests of gate loops
* Q = 1 while S_B = 0, Q_N = 1 while R_B = 0, and both hold while S_B = R_B = 1, sky130_fd_pr 1.8 V devices
* XQN1, XQN2, XQP1, XQP2  NAND2 of S_B and Q_N, drives Q
* XBN1, XBN2, XBP1, XBP2  NAND2 of R_B and Q, drives Q_N
* Each gate is its own component, so the loop spans two CCCs.
* Only recognition reads this file; it has not been simulated.

.subckt ersa_srlatch_1 S_B R_B VGND VNB VPB VPWR Q Q_N
XQN1 Q S_B net_q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XQN2 net_q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XQP1 Q S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XQP2 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XBN1 Q_N R_B net_b VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XBN2 net_b Q VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XBP1 Q_N R_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XBP2 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
