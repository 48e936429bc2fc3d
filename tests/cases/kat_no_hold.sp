* Test cell that misses by 3 mV everywhere, for the cmrange bench

.subckt kat_no_hold VDD VSS INP INN OUT IREF PD
* Sink the bench's reference current
XMB IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* Follow INP 3 mV high
BOUT OUT VSS V = v(INP, VSS) + 3m
.ends kat_no_hold
