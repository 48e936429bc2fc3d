Wake-up records
===============

The wake deck runs the follower through the PD sequences below, at 20 pF and 100 pF, at typical and at the slow cold corner, where the wake kick is largest. Each run feeds IREF from a PMOS mirror leg and PD through 1 kOhm with 1 ns edges. The wake-up time is read only when OUT is within 1 mV of INP in the last microsecond before PD rises, so a sequence that sleeps again before it has woken shows 'missing' there. The end error is the largest distance of OUT from INP over the last microsecond of the run.

===========  =====================================================
Sequence     What PD does
===========  =====================================================
rows         PD low at 30 us and high at 40 us, as the rows run it
ripple       the same with a 50 mV, 10 MHz square on the supply
power_up     PD low 50 ns after the supply ramp ends
short_wake   PD low for 0.3 us only, then high
short_sleep  PD high for 0.3 us only at 40 us, then low again
===========  =====================================================

===========  =============  ======  =========  ==============  ===============  ==============
Sequence     Corner         Load    Wake (us)  Wake kick (mV)  Sleep kick (mV)  End error (mV)
===========  =============  ======  =========  ==============  ===============  ==============
rows         tt_1p20V_27C   20 pF   0.6205     218.6           8.956            0.1099
rows         tt_1p20V_27C   100 pF  0.7067     221.4           1.939            0.1508
rows         ss_1p14V_m20C  20 pF   0.7303     256.5           15.22            0.01433
rows         ss_1p14V_m20C  100 pF  0.7225     258.2           4.447            0.1098
ripple       tt_1p20V_27C   20 pF   missing    217.5           10.79            6.338
ripple       tt_1p20V_27C   100 pF  missing    212             5.28             2.6
ripple       ss_1p14V_m20C  20 pF   missing    251.6           18.96            6.535
ripple       ss_1p14V_m20C  100 pF  missing    252.1           6.975            2.677
power_up     tt_1p20V_27C   20 pF   0.6228     216.2           8.956            0.1099
power_up     tt_1p20V_27C   100 pF  0.7111     196.5           1.939            0.1508
power_up     ss_1p14V_m20C  20 pF   0.7321     252.9           15.22            0.01433
power_up     ss_1p14V_m20C  100 pF  0.7299     233.4           4.447            0.1098
short_wake   tt_1p20V_27C   20 pF   missing    18.45           18.83            0.1005
short_wake   tt_1p20V_27C   100 pF  missing    4.517           4.6              0.1015
short_wake   ss_1p14V_m20C  20 pF   missing    15.11           13.65            0.006936
short_wake   ss_1p14V_m20C  100 pF  missing    3.208           2.306            0.007657
short_sleep  tt_1p20V_27C   20 pF   0.6205     218.6           216.7            0.04533
short_sleep  tt_1p20V_27C   100 pF  0.7067     221.4           219.6            0.04533
short_sleep  ss_1p14V_m20C  20 pF   0.7303     256.5           252.6            0.06447
short_sleep  ss_1p14V_m20C  100 pF  0.7225     258.2           255.7            0.06447
===========  =============  ======  =========  ==============  ===============  ==============

The runs took 208 s on commit 6f3a47e. signoff reported: Schematic of hiprailbuffer_bias.
