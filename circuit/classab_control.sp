* Floating class-AB control

.subckt classab_control VDD VSS GP GN BP BN BNC BPS SLEEP SLEEPB
* Floating pair
XMB1 GN PG GP GP sg13_lv_pmos w=24u l=0.5u ng=3          ; 1 uA of the 32 uA branch, own n-well on GP
XMB2 YB2 NG GN VSS sg13_lv_nmos w=9.8u l=0.5u ng=1          ; 30 uA; self-cascoded, so its current no longer follows GP - GN
XMB2T GP NG YB2 VSS sg13_lv_nmos w=39.2u l=0.5u ng=4        ; upper device at 4 times the lower one's W/L

* PMOS stack from VDD, gate of MB1
XMD1 PM PM VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1         ; replica of MP at 1/24, same finger and L
XMD2 PG PG PM PM sg13_lv_pmos w=8u l=0.5u ng=1           ; replica of MB1 at 1/3, own n-well on PM
XMS1 YS1 BN VSS VSS sg13_lv_nmos w=1u l=2u ng=1          ; 1.25 uA, one finger of the BN reference; the low current keeps PG up at ss, -20 C
XMS1T PG BN YS1 VSS sg13_lv_nmos w=8u l=2u ng=1         ; self-cascode, so the stack current holds while PG moves 0.24 to 0.75 V

* NMOS stack on VSS, gate of MB2
XMS2 YS2 BPS VDD VDD sg13_lv_pmos w=16u l=2u ng=4        ; 7.5 uA, twice the BPS diode
XMS2T NG BPS YS2 VDD sg13_lv_pmos w=64u l=2u ng=8        ; self-cascode, as MS1
XMD4 YD4 NG NM VSS sg13_lv_nmos w=4u l=0.5u ng=1         ; replica of MB2 at 4/9.8 of its width, self-cascoded as MB2
XMD4T NG NG YD4 VSS sg13_lv_nmos w=16u l=0.5u ng=2
XMD3 NM NM VSS VSS sg13_lv_nmos w=3.75u l=0.3u ng=2      ; replica of MN at 1/12, same finger and L; two fingers halve its mismatch

* GN sink
XMS3 GN BNC VSS VSS sg13_lv_nmos w=28u l=4u ng=4         ; 32 uA, long for the second stage's gain

* Turn the output and the floating pair off in power-down
XMCGP GP SLEEPB VDD VDD sg13_lv_pmos w=2u l=0.2u ng=1      ; GP and PG to VDD together, so MB1 stays off
XMCPG PG SLEEPB VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
XMCGN GN SLEEP VSS VSS sg13_lv_nmos w=8u l=0.2u ng=1        ; GN and NG to VSS together, so MB2 stays off; stronger than the GP clamp, so GP's rise cannot lift GN through MB2
XMCNG NG SLEEP VSS VSS sg13_lv_nmos w=4u l=0.2u ng=1

* Hold the stack gates to their rails
XCPG VDD PG VDD VDD sg13_lv_pmos w=10u l=10u ng=1         ; 1.4 pF; PG falls no faster than GP at wake, so MB1 cannot dump GP's charge into GN
XCNG VSS NG VSS VSS sg13_lv_nmos w=10u l=10u ng=1         ; 1.4 pF, as XCPG for MB2
.ends classab_control
