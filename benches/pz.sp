* hiprailbuffer poles and zeros of the closed follower

.include circuit/hiprailbuffer.sp
.param cload=100p

* Supply, mid-rail source and reference
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}
IREF vdd iref 5u
RREF vdd iref 10meg

* Follower at mid-rail
VIN in_src 0 DC {vdd/2} AC 1
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 {cload}

.control
* Closed-loop peaking first, because a failed pole search stops ngspice
ac dec 100 1k 1g
let closed = mag(v(out))
meas ac peak max closed

* Poles of the follower
pz inp 0 out 0 cur pol
print all
.endc
.end
