* hiprailbuffer output ripple from a square wave on VDD

.include circuit/hiprailbuffer.sp

* 50 mV 10 MHz square with 1 ns edges, through 1 Ohm
VSUP sup 0 PULSE({vdd - 0.025} {vdd + 0.025} 100n 1n 1n 49n 100n)
RSUP sup vdd 1
VMID mid 0 {vdd/2}
IREF vdd iref 5u
RREF vdd iref 10meg

* Follower at mid-rail, full load
VIN in_src 0 {vdd/2}
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(out)
tran 0.1n 2u

* Peak-to-peak over the last 0.5 us
meas tran omax max v(out) from=1.5u to=2u
meas tran omin min v(out) from=1.5u to=2u
let ripple_mvpp = (omax - omin) * 1000
print ripple_mvpp
.endc
.end
