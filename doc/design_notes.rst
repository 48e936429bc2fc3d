Design notes
============

Each entry is a failure met while the first transistor-level circuit was brought up, with its cause and fix. Figures are from the schematic with estimated wire loads, at tt, 1.2 V, 27 C unless a corner is named.

Floating class-AB control set the wrong idle current
----------------------------------------------------

The first class-AB control gave an output idle current about three times its design value. The translinear loops copy current in the ratio of the widths only when each replica (MD1 for MP, MD3 for MN) has the same finger width as the device it stands for. Narrow replica fingers beside wide output fingers made the ratio depend on narrow-width effects. MD1 now has one 4 um finger, as each of MP's 24, and MD3 one 1.25 um finger, as each of MN's, and MP and MN idle at 101.6 uA.

Second-stage mirror in triode
-----------------------------

With BPC taken from a wide PMOS diode, BPC sat too close to VDD, so X was forced up and the M23 mirror had almost no VSD. BPC now comes from XMP3 (w = 0.5 um, l = 1 um), which runs far denser than M24, so M23 keeps 195 mV at typical and 167 mV at ss, 1.14 V, -20 C (hold bench, ``m23_vsd_mv``).

Follower oscillated through the cascode bias
--------------------------------------------

The first hold run gave an error of 266 mV and 1.05 mA of supply current, because both followers were in a limit cycle near 300 kHz. A 0.1 mV step from the operating point started the same oscillation, so the loop was unstable in small signal. The open-loop curve crossed 0 dB three times (6.8 MHz at 66 degrees, 13 MHz at 46 degrees, and 18.6 MHz at -133 degrees), with a 19 dB peak at 17 MHz. The first margin alone read 66 degrees, which is the trap that the worst-over-every-crossing measure exists for.

The cause was BPC, the gate of M24. It is fed by a 2.5 uA diode, about 30 kOhm, so M24's gate follows its source through Cgs and the cascode stops acting as a current buffer near 17 MHz. Decoupling each bias line in turn showed that only BPC mattered. A 1 pF cap_cmim on BPC (XCB in ``second_stage.sp``) removed the extra crossings, and 0.5 pF did as well. The capacitor first returned to VDD and now returns to VSS, for the reason given under supply ripple.

Gain margin of 3 dB at 100 pF
-----------------------------

After the BPC fix the phase margin was 64 degrees at 100 pF, but the gain margin was only 3.4 dB, because the non-dominant pair near gmf/Cm2 sat close to the crossing. Widening M24 did not help, because M24 already runs in weak inversion and gmf follows its current, not its width. Cm2 was raised from 2.4 to 3.75 pF and Cm1 from 2.9 to 3.3 pF, which gives 61.3 degrees and 8.3 dB at 100 pF and 65.1 degrees and 17.8 dB at 20 pF at typical, with the unity-gain frequency at 5.24 MHz (3.85 MHz at ss, 1.14 V, 85 C).

Raising the ratio gmf/gm2 by running M21 denser (and M3, M4 with it, so V1 still rests at VGS of M3) was also tried. It traded phase margin for gain margin (49 degrees and 13 dB at 100 pF with Cm2 of 3.75 pF) and was not kept.

The gain margin is 5.8 dB at ff, 1.32 V, -20 C with 100 pF, below the 8 dB that the plan budgets. No row judges it, and it stays a known weakness of this first cut.

Supply ripple at 10 MHz
-----------------------

The ripple row is a stretch row (at most 3 mVpp with a 50 mV, 10 MHz square on VDD through 1 Ohm, typical). It is still missed after three recorded attempts, all at tt, 1.2 V, 27 C with ``make bench-ripple`` and the psrr deck swept to 100 MHz:

#. With BPC decoupled to VDD the output ripple was 167 mVpp and the supply gain peaked at +9.4 dB between 10 and 30 MHz. Moving each block onto a clean supply in turn showed that most of it entered through XCB. VDD moved BPC, X followed BPC as a source follower, and the current through Cm2 reached GP through gmf, where GP then moved up to 6 times as much as VDD. XCB now returns to VSS. This gives 33.7 mVpp and a supply gain peak of -3.3 dB, and changes no open-loop figure.
#. Damping the second pole pair harder did not help. 30% more output idle current gave a gain margin of 10.3 dB and 33.8 mVpp, and Cm1 of 4.1 pF gave 9.5 dB and 31.1 mVpp.
#. Holding GP to VDD with a 0.3 pF cap_cmim gave 41.1 mVpp, and adding 0.3 pF from GN to VSS as well gave 54.7 mVpp, because the extra gate capacitance lowers the second pair and its gain margin.

What remains is direct. Above the unity-gain frequency the loop no longer corrects GP, and GP is tied to GN, which is referred to VSS, through the floating pair MB1 and MB2. So MP's VSG follows most of the supply step, and MP's 1.7 mS drives the 100 pF load directly. To meet 3 mVpp, the modulation of VSG(MP) at 10 MHz must stay within a few millivolts, which this output stage can't do without a supply-referred drive of GP. That is a change of architecture, and the row stays in ``signoff/pending`` with its best figure, 33.7 mVpp.

Pole record
-----------

``make pz`` runs the closed follower at typical with 20 pF and 100 pF, for the built ratio (gmf = 2 gm2) and for the ratio as the specification writes it (gm2 = 2 gmf, with M24 narrowed to w = 3 um and BPC lowered through XMP3 of l = 4 um so that M24 keeps its 24 uA). In the operating point, gm2 is 0.24 mS and gmf 0.40 mS as built (ratio 1.65), and 0.24 mS against 0.12 mS for the other ratio.

ngspice's pole search does not serve this circuit, so no pole list is recorded as fact. In the last ``make pz`` (with BPC's capacitor on VSS) the search stopped at its iteration limit for the built ratio at both loads. For gm2 = 2 gmf it returned 223 poles at 20 pF, three of them real and in the right half plane although the same deck's AC run is flat, and 111 poles at 100 pF, 53 of them one pair (-1.4e7 +/- j1e8 rad/s) repeated. The script reports that, and records the peaking of the closed loop from an AC run of the same deck instead:

============  ======  ===================  ===================
Ratio         Load    Closed-loop peak     Pair damping
============  ======  ===================  ===================
gmf = 2 gm2   20 pF   0.00 dB at 0.48 MHz  0.7 or more
gmf = 2 gm2   100 pF  0.02 dB at 2.45 MHz  0.68
gm2 = 2 gmf   20 pF   0.00 dB at 1.26 MHz  0.7 or more
gm2 = 2 gmf   100 pF  12.7 dB at 10.7 MHz  0.12
============  ======  ===================  ===================

The built ratio is the one that the design review asks for: with gm2 = 2 gmf the follower at 100 pF rings with a damping near 0.12. Peaking shows only the dominant pair, so the gain margin of the openloop bench stays the measure of the pair above the crossing.

Openloop bench returned nan
---------------------------

The first version of the crossing search interpolated at every frequency point and then masked out the points that are no crossing. Away from a crossing the interpolation fraction is large, its exponential overflowed, and zero times infinity gave nan for the unity-gain frequency. The fraction is now masked before it is used.

Swing bench held the wrong rails
--------------------------------

The first swing deck shifted the feedback the wrong way, so the output meant for 0.15 V sat at VDD-0.15 V and the other way round, and each rail's gain was printed under the other's name. The printed output levels showed it. The shifts now have the right sign, and the deck prints each gain only when its output is held within 10 mV of the intended level, so a swapped or lost hold leaves the row without a figure and fails it. The low rail gives 89.7 dB and the high rail 94.5 dB at typical with 1.14 V.

Core schematic not readable alone
---------------------------------

The first ``signoff sim`` stopped because ``hiprailbuffer_core.sp`` used the stage subcircuits without including them, and only the top file included them. signoff reads each listed cell's schematic on its own. The core file now includes its four stages, and the top file includes only the core and the bias block.
