* ersa_a22oi_1 : the project's own AOI22, cell C1 of the ERSA specification (section 2.2)
* Y = !((A1&A2)|(B1&B2)), hd drive 1, sky130_fd_pr 1.8 V devices, sizes in the kit's scale=1.0u style
* XNA1             nfet on A1, top of the A pull-down stack, drain on Y
* XNA2             nfet on A2, bottom of the A pull-down stack, source on VGND
* XNB1             nfet on B1, top of the B pull-down stack, drain on Y
* XNB2             nfet on B2, bottom of the B pull-down stack, source on VGND
* XPA1F1, XPA1F2   pfet on A1, two fingers from VPWR to the middle net net_p
* XPA2F1, XPA2F2   pfet on A2, two fingers from VPWR to net_p
* XPB1F1, XPB1F2   pfet on B1, two fingers from net_p to Y
* XPB2F1, XPB2F2   pfet on B2, two fingers from net_p to Y
* Each pull-up position is two 0.75 um fingers (1.5 um), which lifts the two-high hvt pfet stack from 63 to 94 uA against the 176 uA of the 0.65 um nfet stack (DC, tt, 25 C, 1.8 V), so the rising edge is about 1.9 times weaker than the falling one instead of 2.8, for 30 % more gate on each input.

.subckt ersa_a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XNA1 Y A1 net_a VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNA2 net_a A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNB1 Y B1 net_b VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNB2 net_b B2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XPA1F1 net_p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPA1F2 net_p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPA2F1 net_p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPA2F2 net_p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPB1F1 Y B1 net_p VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPB1F2 Y B1 net_p VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPB2F1 Y B2 net_p VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPB2F2 Y B2 net_p VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
.ends
