* Test cell whose BN does not follow IREF

.subckt kat_bias_flat VDD VSS INP INN OUT IREF PD
* Follow INP
EOUT OUT VSS INP VSS 1

* Take the reference current into 100 kOhm
RREF IREF VSS 100k

* Hold BN
VB BN VSS 0.3
.ends kat_bias_flat
