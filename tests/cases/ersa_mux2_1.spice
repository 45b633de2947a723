* ersa_mux2_1 : the project's own 2:1 transmission-gate mux, cell C3 of the ERSA specification (section 2.2)
* X = (A0&!S) | (A1&S), A1 while S = 1 and A0 while S = 0, hd drive 1, sky130_fd_pr 1.8 V devices, sizes in the kit's scale=1.0u style
* XNSI, XPSI  inverter on S, gives net_sn, the inverse steering signal
* XNT0, XPT0  transmission gate passing A0 to net_m while S = 0
* XNT1, XPT1  transmission gate passing A1 to net_m while S = 1
* XNR, XPR    first restoring inverter, net_m to net_mn
* XNO, XPO    output inverter, drives X from the rails
* The select inverter, both transmission gates and the first restoring inverter are 0.42/0.64 um because net_m loads only that inverter, so small pass devices keep the diffusion seen on A0 and A1 low.
* The output inverter is 0.65/1.0 um, the widths of the kit's inv_1, so X drives as a drive-1 cell from a stage with a fanout of about 1.6.

.subckt ersa_mux2_1 A0 A1 S VGND VNB VPB VPWR X
XNSI net_sn S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPSI net_sn S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNT0 net_m net_sn A0 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPT0 net_m S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNT1 net_m S A1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPT1 net_m net_sn A1 VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNR net_mn net_m VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPR net_mn net_m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNO X net_mn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XPO X net_mn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
