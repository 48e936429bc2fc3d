* Window test cell for the cmrange bench

.subckt kat_cmrange VDD VSS INP INN OUT IREF PD
* Sink the bench's reference current
XMB IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* Follow INP with -1.5 mV below 0.25 V, +0.6 mV from 0.25 to 0.85 V and +1.5 mV above
* Exact again from 40 to 60 mV and from 1.14 to 1.16 V, two stray points that must not count
BOUT OUT VSS V = v(INP, VSS) + (1 - u(v(INP, VSS) - 0.0395) * u(0.0605 - v(INP, VSS))
+ - u(v(INP, VSS) - 1.1395) * u(1.1605 - v(INP, VSS)))
+ * (-1.5m * u(0.2495 - v(INP, VSS)) + 0.6m * u(v(INP, VSS) - 0.2495) * u(0.8505 - v(INP, VSS))
+ + 1.5m * u(v(INP, VSS) - 0.8505))
.ends kat_cmrange
