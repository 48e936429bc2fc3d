* hiprailbuffer current in power-down after power-up with PD high

.include circuit/hiprailbuffer.sp

* Ramp the supply through its bond resistance, PD high with it
VSUP sup 0 PWL(0 0 10u {vdd})
RSUP sup vdd 0.5
VSENSE vdd vdd_dut 0
VPD pd_src 0 PWL(0 0 10u {vdd})
RPD pd_src pd 1k

* Mid-rail bench source and the input
VMID mid_src 0 PWL(0 0 10u {vdd/2})
RMID mid_src mid 100
RIN mid_src inp 1k

* Feed IREF from a PMOS mirror leg, so the open pin rises to VDD with a real compliance
* The mirror is of sg13_hv devices, because the deck also runs the hv variant at up to 3.6 V.
IB irefd 0 PWL(0 0 10u 5u)
XMB1 irefd irefd vdd vdd sg13_hv_pmos w=16u l=1u ng=2      ; VSG 0.86 V at 5 uA, ss, -20 C
XMB2 iref_leg irefd vdd vdd sg13_hv_pmos w=16u l=1u ng=2   ; VDSAT 0.13 V against a VSD of 0.29 V at ss, 1.14 V, -20 C
VSENSEREF iref_leg iref 0

* Follower into the full load
XDUT vdd_dut 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(out) v(iref) i(vsense) i(vsenseref)
tran 10n 40u

* Mean current from VDD and into IREF over the last 5 us, once the load has pulled OUT back to mid-rail after the ramp
meas tran idd avg i(vsense) from=35u to=40u
meas tran iref_avg avg i(vsenseref) from=35u to=40u
meas tran iref_v avg v(iref) from=35u to=40u
let pd_current_ua = 1e6 * (idd + iref_avg)
let pd_vdd_ua = 1e6 * idd
let pd_iref_ua = 1e6 * iref_avg
print pd_current_ua pd_vdd_ua pd_iref_ua iref_v
.endc
.end
