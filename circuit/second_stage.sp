* Non-inverting second stage with gmf cascode

.subckt second_stage VDD VSS V1 X GP BPC
* Input device
XM21 DG V1 VSS VSS sg13_lv_nmos w=10u l=4u ng=2          ; 16 uA; wider would lift gm2 toward gmf and cost gain margin

* PMOS mirror 1:2
XM22 DG DG VDD VDD sg13_lv_pmos w=30u l=0.5u ng=3        ; 0.5 uA/um, weak inversion
XM23A X DG VDD VDD sg13_lv_pmos w=30u l=0.5u ng=3        ; two copies of M22 give the 32 uA branch
XM23B X DG VDD VDD sg13_lv_pmos w=30u l=0.5u ng=3

* Cascode, which is gmf
XM24 GP BPC X VDD sg13_lv_pmos w=60u l=0.5u ng=6         ; twice the current of M21, gmf larger than gm2

* Hold the cascode gate to VSS
XCB BPC VSS cap_cmim w=66u l=10.2u                      ; 1 pF; BPC alone is about 55 kOhm (1/gm of XMP3 at 2.5 uA) and rang with M24 near 17 MHz without it
.ends second_stage
