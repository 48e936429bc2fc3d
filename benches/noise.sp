* hiprailbuffer input-referred noise

.include circuit/hiprailbuffer.sp

* Supply, mid-rail source and reference
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}
IREF vdd iref 5u
RREF vdd iref 10meg

* Follower at mid-rail, full load, driven through 1 kOhm
VIN in_src 0 DC {vdd/2} AC 1
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
noise v(out) VIN lin 1 100k 100k
setplot noise1
let vn_100k_nv = inoise_spectrum * 1e9
print vn_100k_nv
.endc
.end
