* hiprailbuffer top

.include hiprailbuffer_core.sp
.include hiprailbuffer_bias.sp

.subckt hiprailbuffer VDD VSS INP INN OUT IREF PD
XBIAS VDD VSS IREF PD BP BN BPC BNC BPS SLEEP SLEEPB hiprailbuffer_bias
XCORE VDD VSS INP INN OUT BP BN BPC BNC BPS SLEEP SLEEPB hiprailbuffer_core

* Estimated wire loads on the bias lines
CW_BP BP VSS 5f
CW_BN BN VSS 5f
CW_BPC BPC VSS 5f
CW_BNC BNC VSS 5f
CW_BPS BPS VSS 5f
CW_SLEEP SLEEP VSS 5f
CW_SLEEPB SLEEPB VSS 5f
.ends hiprailbuffer
