* hiprailbuffer 0.1% settling of a 0.2 V step onto mid-rail

.include circuit/hiprailbuffer.sp

* Supply, mid-rail source and reference
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}
IREF vdd iref 5u
RREF vdd iref 10meg

* Step from mid-rail less 0.2 V up to mid-rail at 1 us, 5 ns edge
VIN in_src 0 PWL(0 {vdd/2 - 0.2} 1u {vdd/2 - 0.2} 1.005u {vdd/2})
RIN in_src inp 1k

* Level of the input's 50% point
VHALF half 0 {vdd/2 - 0.1}
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(out) v(inp) v(half)
tran 2n 6u

* Band of 200 uV about the final output
meas tran final avg v(out) from=5.5u to=6u
meas tran t50 when v(inp)=v(half) rise=1
let err = abs(v(out) - final)
meas tran texit when err=200u fall=last
let settle_us = (texit - t50) * 1e6
print settle_us
.endc
.end
