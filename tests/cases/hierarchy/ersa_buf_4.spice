* ersa_buf_4, hierarchical : the drive-4 buffer C6 of tests/cases/ersa_buf_4.spice, written as two inverter subcircuits
* Flattened, its devices, nets, sizes and order equal those of the flat netlist, and only the
* instance names differ (Xinput.XN1 for XN1), so its decks must measure exactly as the flat cell's.

.subckt ersa_buf_4 A VGND VNB VPB VPWR X
Xinput A net_an VGND VNB VPB VPWR ersa_buf_4_input
Xoutput net_an X VGND VNB VPB VPWR ersa_buf_4_output
.ends

* Input inverter, 0.42/0.64 um
.subckt ersa_buf_4_input A Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends

* Output inverter, four 0.65 um nfet and four 1.0 um pfet fingers
.subckt ersa_buf_4_output A Y VGND VNB VPB VPWR
XNO1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNO2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNO3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XNO4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XPO1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XPO2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XPO3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XPO4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
