* Follower test cell with one closed-loop pole

.subckt kat_settle_pole VDD VSS INP INN OUT IREF PD tau=100n
.param gm={1e-12 / tau}

* Sink the reference current
RREF IREF VSS 100k

* Integrate INP - INN into 1 pF, with a DC gain of 1e6 so the node is not floating
G1 VSS N1 INP INN {gm}
C1 N1 VSS 1p
R1 N1 VSS {1e6 / gm}

* Drive OUT from the integrator
EOUT OUT VSS N1 VSS 1
.ends kat_settle_pole
