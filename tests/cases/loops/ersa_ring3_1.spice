* ersa_ring3_1 : a ring of three inverting stages with a NAND2 enable, written for the recognition tests of gate loops
* EN = 0 holds net_a at 1 and settles the ring, EN = 1 lets it oscillate, so it has no stable level, sky130_fd_pr 1.8 V devices
* XAN1, XAN2, XAP1, XAP2  NAND2 of EN and net_c, drives net_a
* XBN, XBP                 inverter, net_a to net_b
* XCN, XCP                 inverter, net_b to net_c
* XYN, XYP                 output inverter, net_c to Y
* Only recognition reads this file; it has not been simulated.

.subckt ersa_ring3_1 EN VGND VNB VPB VPWR Y
XAN1 net_a EN net_e VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XAN2 net_e net_c VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XAP1 net_a EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XAP2 net_a net_c VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XBN net_b net_a VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XBP net_b net_a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XCN net_c net_b VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XCP net_c net_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XYN Y net_c VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XYP Y net_c VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
