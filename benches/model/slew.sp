* hiprailbuffer large steps for the model's slew rates

.include header.spice
.include cells.spice
.include top.spice

* Supply, mid-rail source and reference
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}
IREF vdd iref 5u
RREF vdd iref 10meg

* Step 0.5 V up at 1 us and back down at 4 us, 5 ns edges
* The top stays 0.1 V above mid-rail, because the input range ends 256 mV below VDD at
* ff, 1.32 V, 85 C and the output would creep above it.
VIN in_src 0 PWL(0 {vdd/2 - 0.4} 1u {vdd/2 - 0.4} 1.005u {vdd/2 + 0.1} 4u {vdd/2 + 0.1} 4.005u {vdd/2 - 0.4})
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(out) v(inp)
tran 1n 7u
wrdata slew.txt v(inp) v(out)
.endc
.end
