* ersa_loopmux_1 : a 2:1 mux built on a gate loop of two NAND3 gates, written for the recognition tests of gate loops
* Y = (A&!S) | (B&S), sky130_fd_pr 1.8 V devices, sizes in the kit's scale=1.0u style
* XSN, XSP                        inverter on S, gives net_sn
* XXN1, XXN2, XXN3, XXP1-XXP3     NAND3 of net_sn, net_w and A, drives net_x
* XWN1, XWN2, XWN3, XWP1-XWP3     NAND3 of S, net_x and B, drives net_w
* XYN1, XYN2, XYP1, XYP2          NAND2 of net_x and net_w, drives Y
* net_x and net_w drive each other's gates, but S = 1 holds net_x at 1 and S = 0 holds net_w at 1,
* so the loop settles to one level for every input vector, as the loop of the kit's fah_1 does.
* Only recognition reads this file; it has not been simulated.

.subckt ersa_loopmux_1 A B S VGND VNB VPB VPWR Y
XSN net_sn S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XSP net_sn S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XXN1 net_x net_sn net_x1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XXN2 net_x1 net_w net_x2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XXN3 net_x2 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XXP1 net_x net_sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XXP2 net_x net_w VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XXP3 net_x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XWN1 net_w S net_w1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XWN2 net_w1 net_x net_w2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XWN3 net_w2 B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XWP1 net_w S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XWP2 net_w net_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XWP3 net_w B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XYN1 Y net_x net_y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XYN2 net_y net_w VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XYP1 Y net_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XYP2 Y net_w VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
