* hiprailbuffer open loop for the model's poles

.include header.spice
.include cells.spice
.include top.spice

* Supply, mid-rail source and reference
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}
IREF vdd iref 5u
RREF vdd iref 10meg

* Input through its source resistance, AC on INP
VIN in_src 0 DC {vdd/2} AC 1
RIN in_src inp 1k

* Open the loop: 1 GH closes it at DC, 1 F grounds INN in AC
LFB out inn_fb 1G
RINN inn_fb inn 1k
CFB inn_fb mid 1

* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp inn out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(out) v(inp)
ac dec 50 1 1g
let loop = v(out) / v(inp)
wrdata openloop.txt loop
.endc
.end
