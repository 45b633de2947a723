# ---------------------------------------------------------------------------
# netlists.py : small test netlists shared by the reader tests
# ---------------------------------------------------------------------------

NFET = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
PFET = "sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"

# Transmission-gate mux with an output buffer, so Y is restored
TG_MUX_BUFFERED = f"""
.subckt tg_mux2 A0 A1 S VGND VNB VPB VPWR Y
XSN SB S VGND VNB {NFET}
XSP SB S VPWR VPB {PFET}
XT0N A0 SB M VNB {NFET}
XT0P A0 S M VPB {PFET}
XT1N A1 S M VNB {NFET}
XT1P A1 SB M VPB {PFET}
XB1N MB M VGND VNB {NFET}
XB1P MB M VPWR VPB {PFET}
XB2N Y MB VGND VNB {NFET}
XB2P Y MB VPWR VPB {PFET}
.ends
"""

# Transmission-gate mux with no restoring stage
TG_MUX_BARE = f"""
.subckt tg_mux2_bare A0 A1 S VGND VNB VPB VPWR Y
XSN SB S VGND VNB {NFET}
XSP SB S VPWR VPB {PFET}
XT0N A0 SB Y VNB {NFET}
XT0P A0 S Y VPB {PFET}
XT1N A1 S Y VNB {NFET}
XT1P A1 SB Y VPB {PFET}
.ends
"""

# Pass-gate XOR whose A drives a gate and a channel
PASS_XOR = f"""
.subckt pass_xor2 A B VGND VNB VPB VPWR X
XIN BN B VGND VNB {NFET}
XIP BN B VPWR VPB {PFET}
XTN A BN X VNB {NFET}
XTP A B X VPB {PFET}
XPN X A BN VNB {NFET}
XPP X A B VPB {PFET}
.ends
"""

# Tristate inverter, floating while EN is low
TRISTATE_INVERTER = f"""
.subckt tri_inv A EN VGND VNB VPB VPWR Y
XEN ENB EN VGND VNB {NFET}
XEP ENB EN VPWR VPB {PFET}
XP1 up A VPWR VPB {PFET}
XP2 Y ENB up VPB {PFET}
XN2 Y EN down VNB {NFET}
XN1 down A VGND VNB {NFET}
.ends
"""

# The same XOR with its node M buffered to X
BUFFERED_PASS_XOR = f"""
.subckt pass_xor2_buffered A B VGND VNB VPB VPWR X
XIN BN B VGND VNB {NFET}
XIP BN B VPWR VPB {PFET}
XTN A BN M VNB {NFET}
XTP A B M VPB {PFET}
XPN M A BN VNB {NFET}
XPP M A B VPB {PFET}
XON MB M VGND VNB {NFET}
XOP MB M VPWR VPB {PFET}
XYN X MB VGND VNB {NFET}
XYP X MB VPWR VPB {PFET}
.ends
"""
