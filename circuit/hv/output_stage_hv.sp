* Common-source push-pull output, sg13_hv

.subckt output_stage_hv VDD VSS GP GN OUT
XMP OUT GP VDD VDD sg13_hv_pmos w=240u l=0.5u ng=30       ; 90 uA idle; narrow, since its gate sets the GP pole; holds 67.5 uA more at VSD 0.15 V
XMN OUT GN VSS VSS sg13_hv_nmos w=400u l=0.6u ng=40       ; 90 uA idle at 0.13 uA a square, weak inversion for gm; sinks 67.5 uA more at VDS 0.15 V
.ends output_stage_hv
