* hiprailbuffer bias reference step of IREF

.include circuit/hiprailbuffer.sp
.param csrc=0

* Supply and mid-rail source
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}

* Reference from 5 uA to 5.5 uA at 0.5 us, 1 ns edge, with the source's own resistance and capacitance
IREF vdd iref PWL(0 5u 0.5u 5u 0.501u 5.5u)
RREF vdd iref 10meg
CSRC iref 0 {csrc}

* Follower at mid-rail, full load
VIN in_src 0 {vdd/2}
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

.control
save v(xdut.bn)
tran 0.1n 2u 0 0.1n

* Levels of BN before the step and at its end
meas tran bn_initial avg v(xdut.bn) from=0.3u to=0.5u
meas tran bn_final avg v(xdut.bn) from=1.7u to=2u
meas tran bn_max max v(xdut.bn) from=0.5u to=2u
meas tran bn_min min v(xdut.bn) from=0.5u to=2u

* Overshoot beyond the final level, in percent of the step, for either sign of the step
let bn_step_mv = 1000 * (bn_final - bn_initial)
let t_end = time[length(time) - 1]

* Print nothing when the run stops short or BN does not follow the step, so the row fails
if t_end < 1.999u
  echo "bias_step: the transient stops before the final window"
else
  if abs(bn_step_mv) > 0.1
    let rising = bn_final gt bn_initial
    let bn_peak = rising * bn_max + (1 - rising) * bn_min
    let overshoot_pct = 100 * (bn_peak - bn_final) / (bn_final - bn_initial)
    print bn_step_mv overshoot_pct
  else
    echo "bias_step: BN moved by less than 0.1 mV"
  end
end
.endc
.end
