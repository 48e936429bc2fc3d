* hiprailbuffer output limits for the model

.include header.spice
.include cells.spice
.include top.spice

* Supply, mid-rail source and reference
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}
IREF vdd iref 5u
RREF vdd iref 10meg

* Follower swept from rail to rail, full load
VIN in_src 0 {vdd/2}
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(out) v(inp) v(vdd)
op
let top = v(vdd)
dc VIN 0 $&top 5m
wrdata limits.txt v(inp) v(out)
.endc
.end
