* hiprailbuffer open-loop gain with the output near each rail

.include circuit/hiprailbuffer.sp
.options method=gear reltol=1e-4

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
VSHL outl shl {vdd/2 - 0.15}
LFBL shl innl_fb 1G
RINNL innl_fb innl 1k
CFBL innl_fb mid 1
XDUTL vdd 0 inpl innl outl irefl hiprailbuffer
RLL outl mid 20k
CLL outl 0 100p

* Hold OUT at VDD-0.15 V the same way
VSHH outh shh {0.15 - vdd/2}
LFBH shh innh_fb 1G
RINNH innh_fb innh 1k
CFBH innh_fb mid 1
XDUTH vdd 0 inph innh outh irefh hiprailbuffer
RLH outh mid 20k
CLH outh 0 100p

.control
save v(outl) v(outh) v(inpl) v(inph)
op
print v(outl) v(outh)
ac dec 10 1 100

* Gain at 1 Hz
let gain_low_db = db(v(outl)[0] / v(inpl)[0])
let gain_high_db = db(v(outh)[0] / v(inph)[0])
print gain_low_db gain_high_db
.endc
.end
