* hiprailbuffer open-loop gain and phase margin

.include circuit/hiprailbuffer.sp
.param cload=100p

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
CL out 0 {cload}

.control
save v(out) v(inp)
ac dec 100 1 1g

* Loop gain in dB and unwrapped phase in degrees
let loop = v(out) / v(inp)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
let n = length(mag)
let m0 = mag[0, n - 2]
let m1 = mag[1, n - 1]
let p0 = phase[0, n - 2]
let p1 = phase[1, n - 1]
let f0 = real(frequency[0, n - 2])

* Low-frequency gain
let gain_db = mag[0]
print gain_db

* Interpolate every downward and upward 0 dB crossing
let down = (m0 gt 0) and (m1 le 0)
let up = (m0 le 0) and (m1 gt 0)
let cross = down or up
let frac = cross * m0 / (m0 - m1 + 1e-30)
let pm_at = 180 + p0 + frac * (p1 - p0)
let f_at = f0 * exp(frac * ln(10) / 100)
let pm_deg = vecmin(cross * pm_at + (1 - cross) * 1e6)
let ugf_mhz = vecmax(down * f_at) / 1e6

* Interpolate the gain at every -180 degree crossing
let q0 = p0 + 180
let q1 = p1 + 180
let turn = ((q0 gt 0) and (q1 le 0)) or ((q0 le 0) and (q1 gt 0))
let qfrac = turn * q0 / (q0 - q1 + 1e-30)
let gm_at = -(m0 + qfrac * (m1 - m0))
let gain_margin_db = vecmin(turn * gm_at + (1 - turn) * 1e6)

* Print nothing where the sweep has no crossing, so the row fails
if mean(cross) > 0
  print pm_deg ugf_mhz
else
  echo "openloop: no 0 dB crossing below 1 GHz"
end
if mean(turn) > 0
  print gain_margin_db
else
  echo "openloop: phase never reaches -180 degrees below 1 GHz"
end

* Write the loop gain for the plots, last, because numdgt also sets the digits of printed figures
set wr_singlescale
set wr_vecnames
set numdgt=7
wrdata openloop.txt loop
.endc
.end
