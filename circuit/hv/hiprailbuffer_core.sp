* Amplifier core, sg13_hv

.include input_stage_hv.sp
.include second_stage_hv.sp
.include classab_control_hv.sp
.include output_stage_hv.sp

.subckt hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC BPS SLEEP SLEEPB
* Every device is at least 0.6 um (NMOS) or 0.5 um (PMOS) long, the lengths for which the kit
* states its hv parameters, because the class-AB drive can put the whole supply across any of them.
XIN VDD VSS INP INN V1 BP SLEEP input_stage_hv
XSECOND VDD VSS V1 X GP BPC second_stage_hv
XCLASSAB VDD VSS GP GN BP BN BNC BPS SLEEP SLEEPB classab_control_hv
XOUT VDD VSS GP GN OUT output_stage_hv

* Outer Miller capacitor with its nulling resistor
XRZ V1 Z VSS rppd w=1u l=23u b=0                          ; 6.0 kOhm, for 50 deg at ff, 3.6 V, 85 C
XCM1 Z OUT cap_cmim w=50u l=40u                           ; 3.0 pF; gain margin at ff, 3.6 V, -20 C against the unity-gain frequency at ss, 3.0 V, 85 C

* TCFC capacitor into the source of gmf
XCM2 X OUT cap_cmim w=66u l=70u                           ; 6.9 pF; more raises the gain margin and lowers the unity-gain frequency

* Return the charge that V1 and X move onto OUT when the buffer enters or leaves power-down
XRK SLEEP SK VSS rppd w=0.5u l=75u b=0                    ; 39 kOhm, slows Ck's step to the 30 ns in which X rises to VDD
XCK SK OUT cap_cmim w=14.2u l=14.2u                       ; 0.30 pF returns most of the -1.3 to -0.6 pC that V1 and X move onto OUT

* Estimated wire loads, until the core is drawn
CW_V1 V1 VSS 20f
CW_X X VSS 20f
CW_GP GP VSS 30f
CW_GN GN VSS 20f
CW_OUT OUT VSS 20f
CW_Z Z VSS 5f
CW_SK SK VSS 5f
CW_CM1 OUT VSS 300f                                       ; bottom plate of Cm1, 10%
CW_CM2 OUT VSS 690f                                       ; bottom plate of Cm2, 10%
.ends hiprailbuffer_core
