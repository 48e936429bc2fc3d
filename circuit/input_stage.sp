* PMOS input pair with NMOS mirror

.subckt input_stage VDD VSS INP INN V1 BP SLEEP
* Tail
XM0 TAIL BP VDD VDD sg13_lv_pmos w=80u l=2u ng=8         ; 10 uA at 0.125 uA/um, VDSAT 109 mV at ss, -20 C

* Pair, n-well on the common source
XM1 D1 INN TAIL TAIL sg13_lv_pmos w=80u l=1u ng=8        ; 5 uA, weak inversion, VSG 414 mV at ss, 1.14 V, -20 C
XM2 V1 INP TAIL TAIL sg13_lv_pmos w=80u l=1u ng=8        ; sigma(VT) 0.25 mV, each

* Mirror load
XM3 D1 D1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1            ; long for matching, sets V1 near its VGS
XM4 V1 D1 VSS VSS sg13_lv_nmos w=4u l=4u ng=1

* Park V1 at VSS in power-down
XMCV1 V1 SLEEP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1      ; long against leakage into V1; wide, so V1 falls within 2 ns and X's slower rise sets the sleep kick
.ends input_stage
