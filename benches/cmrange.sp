* hiprailbuffer input common-mode range

.include circuit/hiprailbuffer.sp

* Supply, mid-rail source and reference
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}
IREF vdd iref 5u
RREF vdd iref 10meg

* Follower, full load
VIN in_src 0 {vdd/2}
RIN in_src inp 1k
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUT vdd 0 inp out out iref pd hiprailbuffer
RL out mid 20k
CL out 0 100p

* Sweep the input from rail to rail in 1 mV steps
.dc VIN 0 {vdd} 1m

.control
save v(out) v(inp) v(vdd)
run

* Mark every input at which the output holds within 1 mV
let vin = v(inp)
let hold = abs(v(out) - vin) le 1m
let half = v(vdd)[0] / 2
let below = vin le half
let above = vin gt half

* Find the nearest failing point on each side of mid-rail by index, which compares exactly
let n = length(vin)
let index = vector(n)
let low_fail = vecmax((1 - hold) * below * (index + 1)) - 1
let high_fail = vecmin((1 - hold) * above * (index - n)) + n

* Take the held inputs between them
let inside = (index gt low_fail) and (index lt high_fail)
let cm_low_v = vecmin(inside * vin + (1 - inside) * 1e6)
let cm_high_v = vecmax(inside * vin - (1 - inside) * 1e6)

* Print nothing when mid-rail itself is not held, so the range fails
if (cm_low_v le half) and (cm_high_v ge half)
  print cm_low_v cm_high_v
else
  echo "cmrange: the output does not hold within 1 mV at mid-rail"
end
.endc
.end
