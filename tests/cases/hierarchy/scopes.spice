* Parameter scopes of a flattened child, each case a cell whose widths ngspice resolves as shown
* scope_caller   the child reads wn, which it does not declare; the caller's .param wn=1.0 wins
*                over the file's wn=0.42
* scope_default  the child's default wn=wdef takes wdef=0.8 of the caller's header, not the file's
* scope_passed   the X line's wn=0.65 wins over the child's own .param wn=1.0
* scope_body     with nothing passed, the child's .param wn=1.0 wins over its default 0.42

.param wn=0.42
.param wdef=0.42

.subckt ersa_undeclared A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends

.subckt ersa_defaulted A Y VGND VNB VPB VPWR wn=wdef
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends

.subckt ersa_shadowed A Y VGND VNB VPB VPWR wn=0.42
.param wn=1.0
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends

.subckt scope_caller A VGND VNB VPB VPWR Y
.param wn=1.0
Xa A Y VGND VNB VPB VPWR ersa_undeclared
.ends

.subckt scope_default A VGND VNB VPB VPWR Y wdef=0.8
Xa A Y VGND VNB VPB VPWR ersa_defaulted
.ends

.subckt scope_passed A VGND VNB VPB VPWR Y
Xa A Y VGND VNB VPB VPWR ersa_shadowed wn=0.65
.ends

.subckt scope_body A VGND VNB VPB VPWR Y
Xa A Y VGND VNB VPB VPWR ersa_shadowed
.ends
