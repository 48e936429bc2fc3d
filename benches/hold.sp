* hiprailbuffer hold at mid-rail after power-up

.include circuit/hiprailbuffer.sp

* Ramp the supply through its bond resistance
VSUP sup 0 PWL(0 0 10u {vdd})
RSUP sup vdd 0.5
VSENSE20 vdd vdd20 0
VSENSE100 vdd vdd100 0

* Mid-rail bench source and the input, 10 mV step at 40 us
VMID mid_src 0 PWL(0 0 10u {vdd/2})
RMID mid_src mid 100
VIN in_src 0 PWL(0 0 10u {vdd/2} 40u {vdd/2} 40.005u {vdd/2+0.01})

* Follower into 20 pF
RIN20 in_src inp20 1k
IREF20 vdd20 iref20 PWL(0 0 10u 5u)
RREF20 vdd20 iref20 10meg
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT20 vdd20 0 inp20 out20 out20 iref20 pd hiprailbuffer
RL20 out20 mid 20k
CL20 out20 0 20p

* Follower into 100 pF
RIN100 in_src inp100 1k
IREF100 vdd100 iref100 PWL(0 0 10u 5u)
RREF100 vdd100 iref100 10meg
XDUT100 vdd100 0 inp100 out100 out100 iref100 pd hiprailbuffer
RL100 out100 mid 20k
CL100 out100 0 100p

.control
save v(out20) v(inp20) v(out100) v(inp100) i(vsense100)
tran 10n 60u

* Take the worst error of both over the last 5 us
let err20 = abs(v(out20) - v(inp20))
let err100 = abs(v(out100) - v(inp100))
meas tran e20 max err20 from=55u to=60u
meas tran e100 max err100 from=55u to=60u
let error_mv = 1000 * max(e20, e100)
print error_mv

* Take the supply current of the 100 pF follower
meas tran iavg avg i(vsense100) from=55u to=60u
let idd_ua = 1e6 * iavg
print idd_ua

.endc
.end
