* Test cell that ngspice cannot read

.subckt kat_garbled VDD VSS INP INN OUT IREF PD
* Drive OUT from a source with no gain, which ngspice rejects
EOUT OUT VSS INP
.ends kat_garbled
