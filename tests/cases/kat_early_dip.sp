* Test cell whose gain dips below 0 dB before the last crossing

.subckt kat_early_dip VDD VSS INP INN OUT IREF PD
* Sink the bench's reference current
XMB IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* First stage, 40 dB, pole at 66.7 rad/s
G1 VSS N1 INP INN 1m
R1 N1 VSS 100k
C1 N1 VSS 150n

* Notch at 2e5 rad/s, 26 dB deep, Q about 1
GB VSS NB N1 VSS 1m
RB NB VSS 1k
RSH NB NS 50
LSH NS NT 5m
CSH NT VSS 5n

* Output stage, 40 dB with the bench's 20 kOhm
G2 VSS OUT NB VSS 10m
R2 OUT VSS 20k
.ends kat_early_dip
