* ersa_xor2_1 : the project's own pass-gate XOR2, cell C2 of the ERSA specification (section 2.2)
* X = A^B, hd drive 1, sky130_fd_pr 1.8 V devices, sizes in the kit's scale=1.0u style
* XNAI, XPAI  inverter on A, gives net_an
* XNBI, XPBI  inverter on B, gives net_bn, the inverse steering signal
* XNT1, XPT1  transmission gate passing A to net_xn while B = 1
* XNT2, XPT2  transmission gate passing net_an to net_xn while B = 0, so net_xn is !(A^B)
* XNO, XPO    restoring output inverter, drives X from the rails
* The inverters on A and B and both transmission gates are 0.42/0.64 um because net_xn loads only the output inverter, so small pass devices keep the diffusion and gate seen on A and B low.
* The output inverter is 0.65/1.0 um, the widths of the kit's inv_1, so X drives as a drive-1 cell.

.subckt ersa_xor2_1 A B VGND VNB VPB VPWR X
XNAI net_an A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPAI net_an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNBI net_bn B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPBI net_bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNT1 net_xn B A VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPT1 net_xn net_bn A VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNT2 net_xn net_bn net_an VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPT2 net_xn B net_an VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNO X net_xn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XPO X net_xn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
