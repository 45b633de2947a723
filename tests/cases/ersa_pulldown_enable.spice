* ersa_pulldown_enable : a test cell, not a cell of the library
* Z is pulled to VGND while A is high and TE_B low, and floats otherwise, so its enable and disable
* groups give one output edge each (Z to 0 and 0 to Z), and no group gives a rising output.
* XNEI, XPEI     inverter on TE_B, gives net_te
* XNA, XNE       nfet stack from Z to VGND

.subckt ersa_pulldown_enable A TE_B VGND VNB VPB VPWR Z
XNEI net_te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XPEI net_te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
XNA Z A net_n VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNE net_n net_te VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
