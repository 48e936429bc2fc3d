* hiprailbuffer supply path for the model

.include header.spice
.include cells.spice
.include top.spice

* Supply with AC ripple, clean mid-rail source and reference
VSUP vdd 0 DC {vdd} AC 1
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
ac dec 20 1 10meg
let path = v(out)
wrdata supply.txt path
.endc
.end
