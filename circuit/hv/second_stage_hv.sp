* Non-inverting second stage with gmf cascode, sg13_hv

.subckt second_stage_hv VDD VSS V1 X GP BPC
* Input device
XM21 DG V1 VSS VSS sg13_hv_nmos w=6u l=2u ng=1            ; 18 uA; short, since its gate on V1 sets the pole of Rz

* PMOS mirror 1:2
XM22 DG DG VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4         ; 0.2 uA a square; small, for the mirror pole
XM23A X DG VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4         ; two copies of M22 give the 35 uA branch
XM23B X DG VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4

* Cascode, which is gmf
XM24 GP BPC X VDD sg13_hv_pmos w=160u l=0.5u ng=16        ; 0.1 uA a square, weak inversion, gmf about twice gm2

* Hold the cascode gate to VSS
XCB BPC VSS cap_cmim w=26u l=26u                          ; 1 pF against BPC's high impedance
.ends second_stage_hv
