* hiprailbuffer wake from power-down on the transistors, for the model

.include header.spice
.include cells.spice
.include top.spice

* Supply on from t = 0, mid-rail source
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}

* Feed IREF from a kit PMOS mirror leg, since the pin is open in power-down
* The mirror is of sg13_hv devices, because the deck also runs the hv variant at up to 3.6 V.
VREF vref 0 {vdd}
IB irefd 0 5u
XMB1 irefd irefd vref vref sg13_hv_pmos w=16u l=1u ng=2    ; VSG 0.86 V at 5 uA, ss, -20 C
XMB2 iref irefd vref vref sg13_hv_pmos w=16u l=1u ng=2     ; VDSAT 0.13 V against a VSD of 0.29 V at ss, 1.14 V, -20 C

* Asleep from the start, PD falls at 10 us with a 1 ns edge through a logic driver's resistance
VPD pd_src 0 PWL(0 {vdd} 10u {vdd} 10.001u 0)
RPD pd_src pd 1k

* Follower at mid-rail, full load
VIN in_src 0 {vdd/2}
RIN in_src inp 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(pd) v(inp) v(out)
tran 2n 20u 0 2n
wrdata wake.txt v(pd) v(inp) v(out)
.endc
.end
