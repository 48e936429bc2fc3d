* Test cell whose BN settles with one 10 ns pole

.subckt kat_bias_first_order VDD VSS INP INN OUT IREF PD
* Follow INP
EOUT OUT VSS INP VSS 1

* Take the reference current into 100 kOhm
RREF IREF VSS 100k

* Buffer it into an RC
EB NB VSS IREF VSS 1
RS NB BN 1k
CS BN VSS 10p
.ends kat_bias_first_order
