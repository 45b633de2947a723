* ersa_dlatch_1 : a positive-level D latch, written for the recognition tests of gate loops
* Q = D while GATE = 1, and Q holds while GATE = 0, sky130_fd_pr 1.8 V devices, sizes in the kit's scale=1.0u style
* XND, XPD  inverter on D, gives net_dn
* XNG, XPG  inverter on GATE, gives net_gn
* XNI, XPI  transmission gate passing net_dn to net_m while GATE = 1
* XNF, XPF  transmission gate passing net_f back to net_m while GATE = 0
* XNS, XPS  forward inverter, net_m to net_mn
* XNB, XPB  feedback inverter, net_mn to net_f
* XNO, XPO  output inverter, net_m to Q
* D enters through an inverter, as in the kit's latches, because a transmission gate on the port
* would let D reach the rails through the feedback inverter and be read as an output.
* net_m and net_mn sit in two components that drive each other's gates, so the loop spans two CCCs.
* Only recognition reads this file; it has not been simulated.

.subckt ersa_dlatch_1 D GATE VGND VNB VPB VPWR Q
XND net_dn D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPD net_dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNG net_gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPG net_gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNI net_m GATE net_dn VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPI net_m net_gn net_dn VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XNF net_m net_gn net_f VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPF net_m GATE net_f VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XNS net_mn net_m VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPS net_mn net_m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNB net_f net_mn VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPB net_f net_mn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XNO Q net_m VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XPO Q net_m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
