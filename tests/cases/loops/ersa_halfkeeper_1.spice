* ersa_halfkeeper_1 : a dynamic latch of an nfet pass gate and a pfet half-keeper, written for the recognition tests of gate loops
* While S = 1 the pass gate XT writes !A onto net_n, and Y = !net_n.  While S = 0 net_n floats: a 1 is
* held by the keeper XK, which Y = 0 turns on, and a 0 is held by the charge of net_n alone.
* XN0, XP0    input inverter, A to net_ab
* XT          pass gate, net_ab to net_n while S = 1
* XK          half-keeper, long pfet from VPWR to net_n gated by Y
* XN1, XP1    output inverter, net_n to Y
* A solver that counted a floating loop net as unstable took this cell for Y = A&S.  An ngspice run of the
* same circuit in the design review of the netlist work held Y at 1.8 V for 48 ns after S fell with A = 1.
* Only recognition reads this file.

.subckt ersa_halfkeeper_1 A S VGND VNB VPB VPWR Y
XN0 net_ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 net_ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XT net_n S net_ab VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XK net_n Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XN1 Y net_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y net_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
