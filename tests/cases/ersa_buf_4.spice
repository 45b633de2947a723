* ersa_buf_4 : the project's own drive-4 buffer, cell C6 of the ERSA specification (section 2.2)
* X = A, hd drive 4, sky130_fd_pr 1.8 V devices, sizes in the kit's scale=1.0u style
* XN1, XP1            input inverter, A to net_an
* XNO1 to XNO4        output nfets, four 0.65 um fingers from X to VGND
* XPO1 to XPO4        output pfets, four 1.0 um fingers from X to VPWR
* The output stage is four times the kit's inv_1 (2.6 um nfet, 4.0 um pfet), drawn as parallel fingers no wider than the widest single devices of the kit's hd cells.
* The input inverter is 0.42/0.64 um, so A presents 1.3 fF against 2.1 fF for an inverter of inv_1's widths, and it drives the 8.2 fF of the output stage, a fanout of 6.2, which equals the output stage's effort at about 50 fF (input charge in a transient, tt, 25 C, 1.8 V).

.subckt ersa_buf_4 A VGND VNB VPB VPWR X
XN1 net_an A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 net_an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNO1 X net_an VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNO2 X net_an VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNO3 X net_an VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNO4 X net_an VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XPO1 X net_an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XPO2 X net_an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XPO3 X net_an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XPO4 X net_an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
