* ersa_nand3_1 : the project's own NAND3, cell C4 of the ERSA specification (section 2.2)
* Y = !(A&B&C), hd drive 1, sky130_fd_pr 1.8 V devices, sizes in the kit's scale=1.0u style
* XNA  nfet on A, top of the pull-down stack, drain on Y
* XNB  nfet on B, middle of the pull-down stack
* XNC  nfet on C, bottom of the pull-down stack, source on VGND
* XPA  pfet on A, pull-up from VPWR to Y
* XPB  pfet on B, pull-up from VPWR to Y
* XPC  pfet on C, pull-up from VPWR to Y
* Stack nfets are 1.0 um wide; in a DC run at tt the stack of three carried 207 uA against 296 uA for one 0.65 um nfet.

.subckt ersa_nand3_1 A B C VGND VNB VPB VPWR Y
XNA Y A net_ab VNB sky130_fd_pr__nfet_01v8 w=1e+06u l=150000u
XNB net_ab B net_bc VNB sky130_fd_pr__nfet_01v8 w=1e+06u l=150000u
XNC net_bc C VGND VNB sky130_fd_pr__nfet_01v8 w=1e+06u l=150000u
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
