* Three-pole test cell for the openloop bench

.subckt kat_three_pole VDD VSS INP INN OUT IREF PD
* Sink the bench's reference current
XMB IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* First stage, 40 dB, pole at 66.7 rad/s
G1 VSS N1 INP INN 1m
R1 N1 VSS 100k
C1 N1 VSS 150n

* Unity buffer, pole at 2e7 rad/s
GB VSS NB N1 VSS 1m
RB NB VSS 1k
CB NB VSS 50p

* Output stage, 40 dB with the bench's 20 kOhm
G2 VSS OUT NB VSS 10m
R2 OUT VSS 20k
.ends kat_three_pole
