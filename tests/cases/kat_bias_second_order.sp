* Test cell whose BN rings at 100 MHz with a damping of 0.5

.subckt kat_bias_second_order VDD VSS INP INN OUT IREF PD
* Follow INP
EOUT OUT VSS INP VSS 1

* Take the reference current into 100 kOhm
RREF IREF VSS 100k

* Buffer it into a series RLC
EB NB VSS IREF VSS 1
RS NB NL 159.15
LS NL BN 253.3n
CS BN VSS 10p
.ends kat_bias_second_order
