* Pair capacitance, equal totals of 30.51 fF, couplings to TAIL 5.1% apart: INP 10.51 fF, INN 10 fF
.subckt hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC
X1 xin_tail INP v1 xin_tail sg13_lv_pmos w=10u l=1u
X2 xin_tail INN xin_d1 xin_tail sg13_lv_pmos w=10u l=1u
Cw0 INP xin_tail 1.051e-14
Cw1 INP VSS 2e-14
Cw2 INN xin_tail 1e-14
Cw3 INN VSS 2.051e-14
.ends hiprailbuffer_core
