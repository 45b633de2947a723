* ersa_buf_2_param : a buffer of two parameterised inverters from an included file, three levels deep
* Xfirst keeps the defaults of ersa_inverter.  Xlast passes scale=1.5 to ersa_stage, whose Xsecond
* takes wn from the file parameter wide times that scale and wp from an expression.

.include inverters.spice
.param wide=0.65

.subckt ersa_buf_2_param A VGND VNB VPB VPWR X
Xfirst A mid VGND VNB VPB VPWR ersa_inverter
Xlast mid X VGND VNB VPB VPWR ersa_stage scale=1.5
.ends

.subckt ersa_stage IN OUT VGND VNB VPB VPWR scale=1
Xsecond IN OUT VGND VNB VPB VPWR ersa_inverter params: wn={wide*scale} wp={2*0.5}
.ends
