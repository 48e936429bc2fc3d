* Amplifier core

.include input_stage.sp
.include second_stage.sp
.include classab_control.sp
.include output_stage.sp

.subckt hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC
XIN VDD VSS INP INN V1 BP input_stage
XSECOND VDD VSS V1 X GP BPC second_stage
XCLASSAB VDD VSS GP GN BP BN BNC classab_control
XOUT VDD VSS GP GN OUT output_stage

* Outer Miller capacitor with its nulling resistor
XRZ V1 Z VSS rppd w=1u l=8u b=0                           ; 2 kOhm
XCM1 Z OUT cap_cmim w=47u l=47u                           ; 3.3 pF, wu = gm1/Cm1 about 5 MHz

* TCFC capacitor into the source of gmf
XCM2 X OUT cap_cmim w=50u l=50u                           ; 3.75 pF; 2.4 pF left 3 dB of gain margin at 100 pF

.ends hiprailbuffer_core
