* Common-source push-pull output

.subckt output_stage VDD VSS GP GN OUT
XMP OUT GP VDD VDD sg13_lv_pmos w=96u l=0.3u ng=24       ; 100 uA idle at 1.04 uA/um, VSG stays above 0.3 V at ff, 85 C; 4 um fingers as MD1
XMN OUT GN VSS VSS sg13_lv_nmos w=30u l=0.3u ng=24       ; 100 uA idle at 3.3 uA/um; 1.25 um fingers as MD3
.ends output_stage
