* Power-down test cell with set currents from VDD and IREF

.subckt kat_pd_draw VDD VSS INP INN OUT IREF PD idd_on=200u idd_off=1.5u iref=2u
* Draw idd_off from VDD while PD is above 0.6 V, idd_on below it
BDD VDD VSS I = v(PD, VSS) > 0.6 ? idd_off : idd_on

* Sink iref from the IREF pin
* The sink follows tanh(V / 50 mV), so it gives way while the mirror cannot feed it during the ramp
* and is exact to 1e-20 above 1 V.
BREF IREF VSS I = iref * tanh(v(IREF, VSS) / 50m)

* Follow INP
EOUT OUT VSS INP VSS 1
.ends kat_pd_draw
