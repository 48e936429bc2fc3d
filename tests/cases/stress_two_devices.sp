* Two-device test cell for the stress record

.subckt stress_pair VDD VSS A B C
XN1 A B C VSS sg13_lv_nmos w=1u l=1u ng=1
XP1 C A VDD B sg13_lv_pmos w=1u l=1u ng=1           ; bulk on B, so that VBS moves
.ends stress_pair
