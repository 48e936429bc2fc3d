* Floating class-AB control

.subckt classab_control VDD VSS GP GN BP BN BNC
* Floating pair
XMB1 GN PG GP GP sg13_lv_pmos w=24u l=0.5u ng=3          ; 12 uA of the 24 uA branch, own n-well on GP
XMB2 GP NG GN VSS sg13_lv_nmos w=6u l=0.5u ng=3          ; 12 uA

* PMOS stack from VDD, gate of MB1
XMD1 PM PM VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1         ; replica of MP at 1/24, same finger and L
XMD2 PG PG PM PM sg13_lv_pmos w=8u l=0.5u ng=1           ; replica of MB1 at 1/3, own n-well on PM
XMS1 PG BN VSS VSS sg13_lv_nmos w=3.36u l=2u ng=1        ; 3.7 uA, 5% over the first cut for 10% more output current

* NMOS stack on VSS, gate of MB2
XMS2 NG BP VDD VDD sg13_lv_pmos w=33.6u l=2u ng=4        ; 4.5 uA, 5% over the first cut as MS1
XMD4 NG NG NM VSS sg13_lv_nmos w=2u l=0.5u ng=1          ; replica of MB2 at 1/3
XMD3 NM NM VSS VSS sg13_lv_nmos w=1.25u l=0.2u ng=1      ; replica of MN at 1/24, same finger and L

* GN sink
XMS3 GN BNC VSS VSS sg13_lv_nmos w=14u l=4u ng=2         ; 20 uA, long for the second stage's gain
.ends classab_control
