* hiprailbuffer input offset at mid-rail

.include circuit/hiprailbuffer.sp

* Supply ramps in 1 us
VSUP vdd 0 PWL(0 0 1u {vdd})
VMID mid 0 PWL(0 0 1u {vdd/2})
IREF vdd iref PWL(0 0 1u 5u)
RREF vdd iref 10meg

* Follower at mid-rail, full load
VIN in_src 0 PWL(0 0 1u {vdd/2})
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(out) v(inp) i(vsup)
tran 5n 10u

* Mean of OUT - INP over the last microsecond
let diff = v(out) - v(inp)
meas tran off avg diff from=9u to=10u
let offset_mv = off * 1000
print offset_mv

* Take the supply current, IREF included, over the same microsecond
meas tran isup avg i(vsup) from=9u to=10u
let idd_ua = -1e6 * isup
print idd_ua
.endc
.end
