* Common-source push-pull output

.subckt output_stage VDD VSS GP GN OUT
XMP OUT GP VDD VDD sg13_lv_pmos w=96u l=0.2u ng=24       ; 96 uA idle; L of 0.2 um cuts GP by a third against 0.3 um; 4 um fingers as MD1
XMN OUT GN VSS VSS sg13_lv_nmos w=45u l=0.3u ng=24       ; 96 uA idle; 0.3 um lets its replica MD3 match to 5 mV and lowers NG at the cold corner
.ends output_stage
