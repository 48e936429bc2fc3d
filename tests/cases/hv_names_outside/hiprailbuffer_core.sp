* Core test cell that includes a block of the 1.2 V circuit

.include ../../../circuit/second_stage.sp

.subckt hiprailbuffer_core VDD VSS INP INN OUT BP BN BPC BNC BPS SLEEP SLEEPB
XSECOND INP OUT second_stage
.ends hiprailbuffer_core
