* Two-level test cell for the saturation records

.subckt rec_inner VDD VSS A B
XP1 B B VDD VDD sg13_lv_pmos w=2u l=1u ng=1         ; diode
XN1 B A VSS VSS sg13_lv_nmos
+ w=1u l=1u ng=1
XR1 A VSS rppd w=1u l=2u b=0
.ends rec_inner

.subckt rec_top VDD VSS INP INN OUT IREF PD
XSUB VDD VSS INP MID rec_inner
XN2 OUT MID VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends rec_top
