* sweep.spice : netlists of the made-up cells of tests/cases/discovery/sweep.lib

.subckt sweep_inv A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt sweep_nand2 A B VGND VNB VPB VPWR Y
XNA Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt sweep_resistor A VGND VNB VPB VPWR Y
XR A Y VGND sky130_fd_pr__res_generic_po w=0.33 l=1
.ends

.subckt sweep_decap VGND VNB VPB VPWR
XN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
