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
XRZ V1 Z VSS rppd w=1u l=10.4u b=0                        ; 2.7 kOhm, more trades gain margin for phase margin
XCM1 Z OUT cap_cmim w=66u l=41u                           ; 4.06 pF, wu = gm1/Cm1 about 4.8 MHz; as wide as the drawn core

* TCFC capacitor into the source of gmf
XCM2 X OUT cap_cmim w=66u l=51u                           ; 5.05 pF, for 8 dB of gain margin at ff, -20 C with 100 pF

.ends hiprailbuffer_core
