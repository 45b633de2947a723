* ersa_einvn_1 : the project's own tristate inverter, cell C5 of the ERSA specification (section 2.2)
* Z = !A while TE_B = 0, floating while TE_B = 1, hd drive 1, sky130_fd_pr 1.8 V devices, sizes in the kit's scale=1.0u style
* XNEI, XPEI      inverter on TE_B, gives the enable net_te for the pull-down side
* XPEF1, XPEF2    pfet on TE_B, two fingers from VPWR to net_p
* XPAF1, XPAF2    pfet on A, two fingers from net_p to Z
* XNA             nfet on A, from Z to net_n
* XNE             nfet on net_te, from net_n to VGND
* The enable devices sit at the rails and the A devices next to Z, as in the kit's ebufn_1, so that
* the TE_B edge does not couple into Z. An edge of A couples into a floating Z through the A devices.
* Each pull-up position is two 0.75 um fingers (1.5 um), as in the own AOI22, so the two-high hvt pfet stack drives 94 uA against the 176 uA of the 0.65 um nfet stack (DC, tt, 25 C, 1.8 V).
* The TE_B inverter is 0.42/0.64 um because it drives only the gate of XNE.

.subckt ersa_einvn_1 A TE_B VGND VNB VPB VPWR Z
XNEI net_te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPEI net_te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XPEF1 net_p TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPEF2 net_p TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPAF1 Z A net_p VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XPAF2 Z A net_p VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
XNA Z A net_n VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNE net_n net_te VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
