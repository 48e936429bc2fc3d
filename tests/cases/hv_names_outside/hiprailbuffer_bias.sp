* Bias test cell with the leaf name

.subckt hiprailbuffer_bias VDD VSS IREF PD BP BN BPC BNC BPS SLEEP SLEEPB
RREF IREF VSS 100k
.ends hiprailbuffer_bias
