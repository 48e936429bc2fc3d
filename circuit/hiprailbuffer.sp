* hiprailbuffer top

.include hiprailbuffer_core.sp
.include hiprailbuffer_bias.sp

.subckt hiprailbuffer VDD VSS INP INN OUT IREF
XBIAS VDD VSS IREF BP BN BPC BNC BPS hiprailbuffer_bias
XCORE VDD VSS INP INN OUT BP BN BPC BNC BPS hiprailbuffer_core

* Estimated wire loads on the bias lines
CW_BP BP VSS 5f
CW_BN BN VSS 5f
CW_BPC BPC VSS 5f
CW_BNC BNC VSS 5f
CW_BPS BPS VSS 5f
.ends hiprailbuffer
