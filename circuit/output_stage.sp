* Common-source push-pull output

.subckt output_stage VDD VSS GP GN OUT
XMP OUT GP VDD VDD sg13_lv_pmos w=96u l=0.2u ng=24       ; 110 uA idle; L of 0.2 um cuts GP by a third against 0.3 um; 4 um fingers as MD1
XMN OUT GN VSS VSS sg13_lv_nmos w=30u l=0.2u ng=24       ; 110 uA idle at 3.7 uA/um; 1.25 um fingers as MD3
.ends output_stage
