* hiprailbuffer open-loop gain with the output near each rail

.include circuit/hiprailbuffer.sp

* Supply, mid-rail source and references
VSUP vdd 0 {vdd}
VMID mid 0 {vdd/2}
IREFL vdd irefl 5u
RREFL vdd irefl 10meg
IREFH vdd irefh 5u
RREFH vdd irefh 10meg

* Input at mid-rail through its source resistance, AC on both inputs
VIN in_src 0 DC {vdd/2} AC 1
RINL in_src inpl 1k
RINH in_src inph 1k

* Hold OUT at 0.15 V by a DC shift in the opened loop
VSHL outl shl {0.15 - vdd/2}
LFBL shl innl_fb 1G
RINNL innl_fb innl 1k
CFBL innl_fb mid 1
* Hold PD low through a logic driver's resistance
RPD pd 0 1k
XDUTL vdd 0 inpl innl outl irefl pd hiprailbuffer
RLL outl mid 20k
CLL outl 0 100p

* Hold OUT at VDD-0.15 V the same way
VSHH outh shh {vdd/2 - 0.15}
LFBH shh innh_fb 1G
RINNH innh_fb innh 1k
CFBH innh_fb mid 1
XDUTH vdd 0 inph innh outh irefh pd hiprailbuffer
RLH outh mid 20k
CLH outh 0 100p

.control
save v(outl) v(outh) v(inpl) v(inph) vdd
op

* Held output levels, which must sit 0.15 V from each rail
let out_low_v = v(outl)
let out_high_v = v(outh)
let top = v(vdd)
print out_low_v out_high_v
let low_ok = abs(out_low_v - 0.15) lt 0.01
let high_ok = abs(top - 0.15 - out_high_v) lt 0.01
ac dec 10 1 100

* Gain at 1 Hz, printed only where the output is held
let gain_low_db = db(v(outl)[0] / v(inpl)[0])
let gain_high_db = db(v(outh)[0] / v(inph)[0])
if op1.low_ok
  print gain_low_db
else
  echo "swing: low output not held at 0.15 V"
end
if op1.high_ok
  print gain_high_db
else
  echo "swing: high output not held at VDD-0.15 V"
end
.endc
.end
