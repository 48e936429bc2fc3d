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
rows         tt_1p20V_27C   20 pF   0.6248     218.5           8.967            0.1099
rows         tt_1p20V_27C   100 pF  0.7112     221             1.941            0.1509
rows         ss_1p14V_m20C  20 pF   0.7233     257.1           15.03            0.01433
rows         ss_1p14V_m20C  100 pF  0.7156     258.8           4.382            0.1085
ripple       tt_1p20V_27C   20 pF   missing    221             10.91            6.337
ripple       tt_1p20V_27C   100 pF  missing    216.7           5.432            2.603
ripple       ss_1p14V_m20C  20 pF   missing    252.9           18.8             6.535
ripple       ss_1p14V_m20C  100 pF  missing    251             6.918            2.675
power_up     tt_1p20V_27C   20 pF   0.6271     215.8           8.967            0.1099
power_up     tt_1p20V_27C   100 pF  0.7155     196.3           1.941            0.1509
power_up     ss_1p14V_m20C  20 pF   0.725      253.4           15.03            0.01433
power_up     ss_1p14V_m20C  100 pF  0.723      234.2           4.382            0.1085
short_wake   tt_1p20V_27C   20 pF   missing    16.17           16.51            0.1005
short_wake   tt_1p20V_27C   100 pF  missing    4.046           4.101            0.1015
short_wake   ss_1p14V_m20C  20 pF   missing    15.11           13.77            0.006936
short_wake   ss_1p14V_m20C  100 pF  missing    3.208           2.336            0.007657
short_sleep  tt_1p20V_27C   20 pF   0.6248     218.5           216.4            0.04494
short_sleep  tt_1p20V_27C   100 pF  0.7112     221             219.3            0.04494
short_sleep  ss_1p14V_m20C  20 pF   0.7233     257.1           253.2            0.06555
short_sleep  ss_1p14V_m20C  100 pF  0.7156     258.8           256.3            0.06555
===========  =============  ======  =========  ==============  ===============  ==============

The runs took 209 s on commit 0cfcc00. signoff reported: Schematic of hiprailbuffer_bias.
