* Pair capacitance, the known sums with INP and INN exchanged: INP 32.8 fF, INN 33 fF, INP-TAIL 10.2 fF, INN-TAIL 10 fF
.subckt hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC
X1 xin_tail INP v1 xin_tail sg13_lv_pmos w=10u l=1u
X2 xin_tail INN xin_d1 xin_tail sg13_lv_pmos w=10u l=1u
Cw0 INN xin_tail 6e-15
Cw1 xin_tail INN 4f
Cw2 INN VSS 2.0e-14
Cw3 INP INN 3.0e-15
Cw4 INP xin_tail 1.02e-14
Cw5 VSS INP 19.6f
Cw6 xin_tail VSS 5e-14
Cw7 OUT VSS 1e-13
.ends hiprailbuffer_core
