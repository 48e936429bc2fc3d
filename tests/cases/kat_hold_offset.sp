* Follower test cell with a set offset, lag and supply current

.subckt kat_hold_offset VDD VSS INP INN OUT IREF PD offset=1m tau=1n idd=100u
* Sink the reference current
RREF IREF VSS 100k

* Draw a fixed current from VDD
IDD VDD VSS {idd}

* Follow INP through one pole, with the offset
EIN NI VSS INP VSS 1
RLAG NI NL 1k
CLAG NL VSS {tau / 1k}
VOFF NOFF VSS {offset}
EOUT OUT NOFF NL VSS 1
.ends kat_hold_offset
