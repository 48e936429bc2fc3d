* Floating class-AB control, sg13_hv

.subckt classab_control_hv VDD VSS GP GN BP BN BNC BPS SLEEP SLEEPB
* Floating pair
XMB1 GN PG GP GP sg13_hv_pmos w=30u l=0.5u ng=3           ; 7 uA of the 35 uA branch, own n-well on GP
XMB2 YB2 NG GN VSS sg13_hv_nmos w=40u l=1.2u ng=4         ; 28 uA; self-cascoded, so its current no longer follows GP - GN
XMB2T GP NG YB2 VSS sg13_hv_nmos w=160u l=1.2u ng=16       ; upper device at 4 times the lower one's W/L

* PMOS stack from VDD, gate of MB1
XMD1 PM PM VDD VDD sg13_hv_pmos w=8u l=0.5u ng=1         ; replica of MP at 1/30, same finger and L
XMD2 PG PG PM PM sg13_hv_pmos w=10u l=0.5u ng=1           ; replica of MB1 at 1/3, own n-well on PM
XMS1 YS1 BN VSS VSS sg13_hv_nmos w=2u l=2u ng=1           ; 2.5 uA, two BN units
XMS1T PG BN YS1 VSS sg13_hv_nmos w=16u l=2u ng=1

* NMOS stack on VSS, gate of MB2
XMS2 YS2 BPS VDD VDD sg13_hv_pmos w=12u l=2u ng=6         ; 5.9 uA, 1.5 times the BPS diode; sets the 90 uA idle through MD3
XMS2T NG BPS YS2 VDD sg13_hv_pmos w=48u l=2u ng=6
XMD4 YD4 NG NM VSS sg13_hv_nmos w=8u l=1.2u ng=2          ; replica of MB2 at 1/5; 1.2 um long, since 2.4 um2 alone gave 4.5 mV of sigma(VT) and 8 uA of idle spread
XMD4T NG NG YD4 VSS sg13_hv_nmos w=32u l=1.2u ng=4
XMD3 NM NM VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4         ; replica of MN at 1/10, same finger and L

* GN sink
XMS3 GN BNC VSS VSS sg13_hv_nmos w=28u l=4u ng=4          ; 35 uA, sixteen times the BNC diode, long for the second stage's gain

* Turn the output and the floating pair off in power-down
XMCGP GP SLEEPB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMCPG PG SLEEPB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMCGN GN SLEEP VSS VSS sg13_hv_nmos w=8u l=0.6u ng=1
XMCNG NG SLEEP VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1

* Hold the stack gates to their rails
XCPG VDD PG VDD VDD sg13_hv_pmos w=20u l=20u ng=1         ; 1.9 pF; with 0.5 pF PG fell ahead of GP at wake and MB1 kicked OUT by 1.2 V
XCNG VSS NG VSS VSS sg13_hv_nmos w=10u l=10u ng=1         ; 0.5 pF, NG rises after BN's sinks are on
.ends classab_control_hv
