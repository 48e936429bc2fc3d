* PMOS input pair with NMOS mirror, sg13_hv

.subckt input_stage_hv VDD VSS INP INN V1 BP SLEEP
* Tail
XM0 TAIL BP VDD VDD sg13_hv_pmos w=100u l=2u ng=10        ; 13 uA, five times the BP diode, for gm1 at ss, 85 C

* Pair, n-well on the common source
XM1 D1 INN TAIL TAIL sg13_hv_pmos w=50u l=1.5u ng=5       ; 0.2 uA a square, moderate inversion, so gm1 spreads less from -20 to 85 C
XM2 V1 INP TAIL TAIL sg13_hv_pmos w=50u l=1.5u ng=5       ; 75 um2, 0.52 mV sigma(VT) at 4.5 mV um

* Mirror load
XM3 D1 D1 VSS VSS sg13_hv_nmos w=5u l=5u ng=1             ; one square in strong inversion, gm3 well under gm1; its gate sets the mirror pole
XM4 V1 D1 VSS VSS sg13_hv_nmos w=5u l=5u ng=1

* Park V1 at VSS in power-down
XMCV1 V1 SLEEP VSS VSS sg13_hv_nmos w=6u l=0.6u ng=1      ; V1 falls within a few ns, ahead of Ck's slower charge
.ends input_stage_hv
