* Follower test cell with a slow settling tail

.subckt kat_settle_doublet VDD VSS INP INN OUT IREF PD tau_fast=50n tau_slow=0.5u tail=5m
* Sink the reference current
RREF IREF VSS 100k

* Filter INP through a fast and a slow pole
EIN NI VSS INP VSS 1
RF NI NF 1k
CF NF VSS {tau_fast / 1k}
RS NI NS 1k
CS NS VSS {tau_slow / 1k}

* Overshoot on the fast pole and take the tail back on the slow one
BOUT OUT VSS V = (1 + tail) * v(NF, VSS) - tail * v(NS, VSS)
.ends kat_settle_doublet
