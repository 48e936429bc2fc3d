* Test cell with no net BN

.subckt kat_bias_no_bn VDD VSS INP INN OUT IREF PD
* Follow INP
EOUT OUT VSS INP VSS 1

* Take the reference current into 100 kOhm
RREF IREF VSS 100k
.ends kat_bias_no_bn
