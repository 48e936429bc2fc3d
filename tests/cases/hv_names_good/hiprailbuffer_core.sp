* Core test cell with one suffixed block

.include stage_hv.sp

.SUBCKT hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC BPS SLEEP SLEEPB
XSTAGE INP OUT Stage_HV
.ENDS hiprailbuffer_core
