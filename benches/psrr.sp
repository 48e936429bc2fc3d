* hiprailbuffer supply rejection

.include circuit/hiprailbuffer.sp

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
ac dec 10 1 1meg

* Rejection from VDD to OUT
let rej = -db(v(out))
meas ac psrr_dc_db find rej at=1
meas ac psrr_100k_db find rej at=100k

* Write the supply-to-output gain for the plots, last, because numdgt also sets the digits of printed figures
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata psrr.txt v(out)
.endc
.end
