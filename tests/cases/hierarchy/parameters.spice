* ersa_buf_2_param : a buffer of two parameterised inverters from an included file, three levels deep
* Xfirst keeps the defaults of ersa_inverter, Xsecond gets wn from a file parameter and wp from an
* expression on its X line, and ersa_stage passes m=2, which doubles the copies of every device below it.

.include inverters.spice
.param wide=0.65

.subckt ersa_buf_2_param A VGND VNB VPB VPWR X
Xfirst A mid VGND VNB VPB VPWR ersa_inverter
Xlast mid X VGND VNB VPB VPWR ersa_stage m=2
.ends

.subckt ersa_stage IN OUT VGND VNB VPB VPWR
Xsecond IN OUT VGND VNB VPB VPWR ersa_inverter params: wn=wide wp={2*0.5}
.ends
