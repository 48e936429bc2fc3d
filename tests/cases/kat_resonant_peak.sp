* Test cell whose gain peaks above 0 dB after the first crossing

.subckt kat_resonant_peak VDD VSS INP INN OUT IREF PD
* Sink the bench's reference current
XMB IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* First stage, 40 dB, pole at 66.7 rad/s
G1 VSS N1 INP INN 1m
R1 N1 VSS 100k
C1 N1 VSS 150n

* Series resonance, 1.5e6 rad/s with Q of 6
GB VSS NB N1 VSS 1m
RB NB VSS 1k
LR NB NR 4m
CR NR VSS 111.11p

* Output stage, 40 dB with the bench's 20 kOhm
G2 VSS OUT NR VSS 10m
R2 OUT VSS 20k
.ends kat_resonant_peak
