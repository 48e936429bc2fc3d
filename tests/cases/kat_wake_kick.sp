* Power-down test cell with set kicks on waking and on entering power-down

.subckt kat_wake_kick VDD VSS INP INN OUT IREF PD kick=50m tau=0.5u kick2=0 tau2=1u sleep_kick=20m sleep_tau=1u
.model kat_wake_above sw vt=0.6 vh=0 ron=1 roff=1e12
.model kat_wake_below sw vt=-0.6 vh=0 ron=1 roff=1e12

* Sink the reference current
RREF IREF VSS 100k

* Hold X1 at kick and X2 at kick2 while PD is above 0.6 V, then let them decay with tau and tau2
SRESET1 NX1 NK1 PD VSS kat_wake_above
VK1 NK1 VSS {kick}
RX1 NX1 VSS 100k
CX1 NX1 VSS {tau / 100k}
SRESET2 NX2 NK2 PD VSS kat_wake_above
VK2 NK2 VSS {kick2}
RX2 NX2 VSS 100k
CX2 NX2 VSS {tau2 / 100k}
BX NXB VSS V = v(NX1, VSS) + v(NX2, VSS)

* Take the rising edges of PD through a high-pass of sleep_tau, scaled so a 1.2 V edge gives sleep_kick
EPD NP VSS PD VSS {sleep_kick / 1.2}
CH NP NH {sleep_tau / 100k}
RH NH VSS 100k
BY NY VSS V = v(NH, VSS) > 0 ? v(NH, VSS) : 0

* Pick X1 + X2 while PD is below 0.6 V and Y above it
* The pick is made on a node without capacitance and OUT is driven by an ideal source, because a
* switch into the load overshoots by about 1% in the integration.
SWAKE NXB NM VSS PD kat_wake_below
SSLEEP NY NM PD VSS kat_wake_above
EM NMB VSS NM VSS 1

* Drive OUT with INP plus the pick
EOUT OUT NMB INP VSS 1
.ends kat_wake_kick
