* hiprailbuffer wake-up from power-down and the kicks on OUT

.include circuit/hiprailbuffer.sp
.param cload=100p
.param t_wake=30u t_sleep=40u t_wake2=1 ripple=0

* Ramp the supply through its bond resistance, with a square ripple for the records
VSUP sup_dc 0 PWL(0 0 10u {vdd})
VRIP sup sup_dc PULSE(0 {ripple} 0 1n 1n 49n 100n)
RSUP sup vdd 0.5
VSENSE vdd vdd_dut 0

* PD high with the supply, low at t_wake, high at t_sleep, and low again at t_wake2 where the run reaches it, 1 ns edges
VPD pd_src 0 PWL(0 0 10u {vdd} {t_wake} {vdd} {t_wake+1n} 0 {t_sleep} 0 {t_sleep+1n} {vdd} {t_wake2} {vdd} {t_wake2+1n} 0)
RPD pd_src pd 1k
VHALF half 0 {vdd/2}

* Mid-rail bench source and the input
VMID mid_src 0 PWL(0 0 10u {vdd/2})
RMID mid_src mid 100
RIN mid_src inp 1k

* Feed IREF from a PMOS mirror leg, so the open pin rises to VDD with a real compliance
* The mirror is of sg13_hv devices, because the deck also runs the hv variant at up to 3.6 V.
IB irefd 0 PWL(0 0 10u 5u)
XMB1 irefd irefd vdd vdd sg13_hv_pmos w=16u l=1u ng=2      ; VSG 0.86 V at 5 uA, ss, -20 C
XMB2 iref irefd vdd vdd sg13_hv_pmos w=16u l=1u ng=2       ; VDSAT 0.13 V against a VSD of 0.29 V at ss, 1.14 V, -20 C

* Follower into 20 kOhm and cload
XDUT vdd_dut 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 {cload}

.control
save v(out) v(inp) v(mid) v(pd) v(half)
tran 2n 50u 0 5n

* Times of PD's first falling and rising 50% points
meas tran t_fall when v(pd)=v(half) fall=1 from=10u
meas tran t_rise when v(pd)=v(half) rise=1 from=10u
let t_end = time[length(time) - 1]

* Largest excursion of OUT from mid-rail while waking and from entering power-down to the end
let dev = abs(v(out) - v(mid))
meas tran wake_dev max dev from=$&t_fall to=$&t_rise
meas tran sleep_dev max dev from=$&t_rise to=$&t_end
let wake_kick_mv = 1000 * wake_dev
let sleep_kick_mv = 1000 * sleep_dev

* Last exit of the 1 mV band about INP while awake, which must end inside the band
let err = abs(v(out) - v(inp))
let t_check = t_rise - 1u
meas tran err_end max err from=$&t_check to=$&t_rise
meas tran err_wake max err from=$&t_fall to=$&t_rise
if err_end > 1m
  echo "wake: OUT is not within 1 mV of INP in the last microsecond before PD rises"
else
  if err_wake < 1m
    let wake_us = 0
  else
    meas tran t_exit when err=1m fall=last from=$&t_fall to=$&t_rise
    let wake_us = 1e6 * (t_exit - t_fall)
  end
  print wake_us
end
print wake_kick_mv sleep_kick_mv

* Error over the last microsecond of the run, for the records' PD sequences
let t_last = t_end - 1u
meas tran err_last max err from=$&t_last to=$&t_end
let end_error_mv = 1000 * err_last
print end_error_mv
.endc
.end
