* Non-inverting second stage with gmf cascode

.subckt second_stage VDD VSS V1 X GP BPC
* Input device
XM21 DG V1 VSS VSS sg13_lv_nmos w=8u l=4u ng=2           ; 10 uA, the density of M3, so V1 rests at VGS(M3)

* PMOS mirror 1:2
XM22 DG DG VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2        ; 0.5 uA/um, weak inversion
XM23A X DG VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2        ; two copies of M22 give 20 uA
XM23B X DG VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2

* Cascode, which is gmf
XM24 GP BPC X VDD sg13_lv_pmos w=40u l=0.5u ng=4         ; twice the current of M21, gmf 0.40 mS against gm2 0.24 mS at typical

* Hold the cascode gate to VSS
XCB BPC VSS cap_cmim w=66u l=10.2u                      ; 1 pF; BPC alone is 30 kOhm and rings with M24 near 17 MHz
.ends second_stage
