* Pair capacitance, totals 5.1% apart with INN larger: INP 30 fF, INN 31.53 fF, both 10 fF to TAIL
.subckt hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC
X1 xin_tail INP v1 xin_tail sg13_lv_pmos w=10u l=1u
X2 xin_tail INN xin_d1 xin_tail sg13_lv_pmos w=10u l=1u
Cw0 INP xin_tail 1e-14
Cw1 INP VSS 2e-14
Cw2 INN xin_tail 1e-14
Cw3 INN VSS 2.153e-14
.ends hiprailbuffer_core
