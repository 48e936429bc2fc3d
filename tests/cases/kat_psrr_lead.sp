* Test cell whose OUT carries VDD through a lead network

.subckt kat_psrr_lead VDD VSS INP INN OUT IREF PD
* Sink the reference current
RREF IREF VSS 100k

* Scale VDD by 2e-3 into a lead network, zero at 50 kHz and pole at 100 kHz
EV NV VSS VDD VSS 2m
R1 NV NH 10k
C1 NV NH 318.31p
R2 NH VSS 10k

* Buffer it and add INP, so the load does not draw on the network
EB NB VSS NH VSS 1
EOUT OUT NB INP VSS 1
.ends kat_psrr_lead
