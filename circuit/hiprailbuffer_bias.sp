* Bias distribution

.subckt hiprailbuffer_bias VDD VSS IREF BP BN BPC BNC
* Take IREF into the NMOS reference
XMR IREF BN VSS VSS sg13_lv_nmos w=4u l=2u ng=1          ; 1.25 uA/um keeps MS1 out of triode at ss, 1.14 V, -20 C
* Drive BN from a follower so that IREF and BN stay separate nets
XMF VDD IREF BN VSS sg13_lv_nmos w=2u l=1u ng=1
XMFS BN BN VSS VSS sg13_lv_nmos w=1u l=2u ng=1           ; about 1 uA keeps the follower on
XCR IREF VSS cap_cmim w=26u l=26u                         ; 1 pF damps the XMR-XMF loop, which rings near 100 MHz without it

* Make BP for the tail and the NMOS stack feed
XMN1 BP BN VSS VSS sg13_lv_nmos w=4u l=2u ng=1          ; 5 uA
XMN2 BP BN VSS VSS sg13_lv_nmos w=4u l=2u ng=1          ; second 5 uA, repeated for its own mismatch
XMP1 BP BP VDD VDD sg13_lv_pmos w=80u l=2u ng=8         ; 10 uA, same size and current as the tail

* Make BNC for the long GN sink
XMP2 BNC BP VDD VDD sg13_lv_pmos w=40u l=2u ng=4        ; 5 uA
XMR2 BNC BNC VSS VSS sg13_lv_nmos w=3.5u l=4u ng=1      ; L of the GN sink, so its ratio holds

* Make BPC for the second-stage cascode
XMN3 BPC BN VSS VSS sg13_lv_nmos w=2u l=2u ng=1         ; 2.5 uA
XMP3 BPC BPC VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1      ; splits VSG(MP) between M23 and M24, both saturated from ss, -20 C to ff, 85 C

.ends hiprailbuffer_bias
