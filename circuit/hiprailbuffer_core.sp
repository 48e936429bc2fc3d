* Amplifier core

.include input_stage.sp
.include second_stage.sp
.include classab_control.sp
.include output_stage.sp

.subckt hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC BPS SLEEP SLEEPB
XIN VDD VSS INP INN V1 BP SLEEP input_stage
XSECOND VDD VSS V1 X GP BPC second_stage
XCLASSAB VDD VSS GP GN BP BN BNC BPS SLEEP SLEEPB classab_control
XOUT VDD VSS GP GN OUT output_stage

* Outer Miller capacitor with its nulling resistor
XRZ V1 Z VSS rppd w=1u l=9.2u b=0                         ; 2.4 kOhm; more trades gain margin for phase margin, and the model's three real poles no longer fit
XCM1 Z OUT cap_cmim w=66u l=40.4u                         ; 4.0 pF, wu = gm1/Cm1 about 4.7 MHz, 3.4 MHz at ss, 85 C; as wide as the drawn core

* TCFC capacitor into the source of gmf
XCM2 X OUT cap_cmim w=66u l=70u                           ; 6.9 pF, damps the output pole pair for 6 dB of gain margin with 150 pF

* Return the charge that V1 and X move onto OUT when the buffer enters or leaves power-down
XCK SLEEP OUT cap_cmim w=13u l=13u                        ; 0.25 pF returns part of the -0.67 pC that V1 and X move onto OUT on entering power-down

.ends hiprailbuffer_core
