* Amplifier core

.subckt hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC
XIN VDD VSS INP INN V1 BP input_stage
XSECOND VDD VSS V1 X GP BPC second_stage
XCLASSAB VDD VSS GP GN BP BN BNC classab_control
XOUT VDD VSS GP GN OUT output_stage

* Outer Miller capacitor with its nulling resistor
XRZ V1 Z VSS rppd w=1u l=8u b=0                           ; 2 kOhm
XCM1 Z OUT cap_cmim w=44u l=44u                           ; 2.9 pF, wu = gm1/Cm1 about 6 MHz

* TCFC capacitor into the source of gmf
XCM2 X OUT cap_cmim w=40u l=40u                           ; 2.4 pF

* Estimated wire loads, removed once the core is drawn
CW_V1 V1 VSS 20f
CW_X X VSS 20f
CW_GP GP VSS 20f
CW_GN GN VSS 20f
CW_OUT OUT VSS 20f
CW_Z Z VSS 5f
CW_CM1 OUT VSS 290f                                      ; bottom plate of Cm1, 10 %
CW_CM2 OUT VSS 240f                                      ; bottom plate of Cm2, 10 %
.ends hiprailbuffer_core
