* Bias distribution, sg13_hv

.subckt hiprailbuffer_bias VDD VSS IREF PD BP BN BPC BNC BPS SLEEP SLEEPB
* Buffer PD, so the pin sees one small gate
XMIP SLEEPB PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMIN SLEEPB PD VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMBP SLEEP SLEEPB VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1   ; drives the NMOS clamps and the kick capacitor
XMBN SLEEP SLEEPB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1

* Open the IREF pin in power-down and park the inner reference node at VSS
XMSW IRI SLEEP IREF VDD sg13_hv_pmos w=4u l=0.5u ng=1     ; 30 mV across it at 5 uA
XMPI IRI SLEEP VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      ; turns the follower XMF off, so BN's clamp carries nothing

* Take IREF into the NMOS reference
XMR YR BN VSS VSS sg13_hv_nmos w=4u l=2u ng=4             ; 1 um fingers, the unit of every BN copy
XMRT IRI BN YR VSS sg13_hv_nmos w=32u l=2u ng=4           ; self-cascode at 8 times the W/L

* Drive BN from a follower so that IREF and BN stay separate nets
XMF VDD IRI BN VSS sg13_hv_nmos w=2u l=1u ng=1
XMFS BN BN VSS VSS sg13_hv_nmos w=1u l=2u ng=1            ; 1.5 uA keeps the follower on
XCR IRI VSS cap_cmim w=26u l=26u                          ; 1 pF damps the XMR-XMF loop

* Make BP for the tail and the GN sink feed
XMN1 Y1 BN VSS VSS sg13_hv_nmos w=2u l=2u ng=2            ; 2.5 uA
XMN1T BP BN Y1 VSS sg13_hv_nmos w=16u l=2u ng=2
XMP1 BP BP VDD VDD sg13_hv_pmos w=20u l=2u ng=2           ; 2.5 uA, a quarter of the tail

* Make BNC for the long GN sink
XMP2 BNC BP VDD VDD sg13_hv_pmos w=16u l=2u ng=2          ; 2 uA, for the GN sink's 32 uA
XMR2 BNC BNC VSS VSS sg13_hv_nmos w=1.75u l=4u ng=1       ; L of the GN sink, so its ratio holds

* Make BPC for the second-stage cascode
XMN3 Y3 BN VSS VSS sg13_hv_nmos w=2u l=2u ng=2            ; 2.5 uA
XMN3T BPC BN Y3 VSS sg13_hv_nmos w=16u l=2u ng=2
XMP3 BPC BPC YP3 VDD sg13_hv_pmos w=1u l=1u ng=1          ; 2.6 uA in one square: VSG of M24 plus 0.27 V of VSD for M23
XMSP3 YP3 SLEEP VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1     ; opens XMP3's source in power-down, since an hv diode clamped across 3.3 V carries about 100 uA

* Make BPS for the NMOS stack feed
XMN4 Y4 BN VSS VSS sg13_hv_nmos w=3u l=2u ng=3            ; 3.75 uA
XMN4T BPS BN Y4 VSS sg13_hv_nmos w=24u l=2u ng=3
XMP4 YP4 BPS VDD VDD sg13_hv_pmos w=8u l=2u ng=2          ; self-cascoded diode at 3.9 uA, the reference of MS2
XMP4T BPS BPS YP4 VDD sg13_hv_pmos w=32u l=2u ng=4

* Clamp every line in power-down
XMCBN BN SLEEP VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMCBNC BNC SLEEP VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMCBPC BPC SLEEP VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMCBP BP SLEEPB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMCBPS BPS SLEEPB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
.ends hiprailbuffer_bias
