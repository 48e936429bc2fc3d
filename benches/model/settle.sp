* hiprailbuffer 0.2 V step on the transistors, as the settle bench runs it

.include header.spice
.include cells.spice
.include top.spice

* Supply, mid-rail source and reference
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}
IREF vdd iref 5u
RREF vdd iref 10meg

* Step from mid-rail less 0.2 V up to mid-rail at 1 us, 5 ns edge
VIN in_src 0 PWL(0 {vdd/2 - 0.2} 1u {vdd/2 - 0.2} 1.005u {vdd/2})
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(out) v(inp)
tran 2n 6u
wrdata settle.txt v(inp) v(out)
.endc
.end
