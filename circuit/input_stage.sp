* PMOS input pair with NMOS mirror

.subckt input_stage VDD VSS INP INN V1 BP
* Tail
XM0 TAIL BP VDD VDD sg13_lv_pmos w=40u l=2u ng=4         ; 10 uA at 0.25 uA/um, VSD about 0.1 V in weak inversion

* Pair, n-well on the common source
XM1 D1 INN TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4        ; 5 uA, gm/Id about 22, gm1 about 0.11 mS
XM2 V1 INP TAIL TAIL sg13_lv_pmos w=40u l=1u ng=4        ; sigma(VT) 0.35 mV, each

* Mirror load
XM3 D1 D1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1            ; long for matching, sets V1 near its VGS
XM4 V1 D1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1
.ends input_stage
