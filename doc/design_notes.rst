Design notes
============

Each entry is a failure met on the way, with its cause and fix. The entries under "First circuit" were met while the first transistor-level circuit was brought up, and their figures are from the schematic with estimated wire loads. The entries under "Margins and the drawn core" were met while the margins were widened and the core was drawn. Figures are at tt, 1.2 V, 27 C unless a corner is named, and each entry says whether it comes from the schematic or the extracted core.

First circuit
-------------

Floating class-AB control set the wrong idle current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first class-AB control gave an output idle current about three times its design value. The translinear loops copy current in the ratio of the widths only when each replica (MD1 for MP, MD3 for MN) has the same finger width as the device it stands for. Narrow replica fingers beside wide output fingers made the ratio depend on narrow-width effects. MD1 now has one 4 um finger, as each of MP's 24, and MD3 one 1.25 um finger, as each of MN's, and MP and MN idle at 101.6 uA.

Second-stage mirror in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With BPC taken from a wide PMOS diode, BPC sat too close to VDD, so X was forced up and the M23 mirror had almost no VSD. BPC now comes from XMP3 (w = 0.5 um, l = 1 um), which runs far denser than M24, so M23 keeps 195 mV at typical and 167 mV at ss, 1.14 V, -20 C (hold bench, ``m23_vsd_mv``).

Follower oscillated through the cascode bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first hold run gave an error of 266 mV and 1.05 mA of supply current, because both followers were in a limit cycle near 300 kHz. A 0.1 mV step from the operating point started the same oscillation, so the loop was unstable in small signal. The open-loop curve crossed 0 dB three times (6.8 MHz at 66 degrees, 13 MHz at 46 degrees, and 18.6 MHz at -133 degrees), with a 19 dB peak at 17 MHz. The first margin alone read 66 degrees, which is the trap that the worst-over-every-crossing measure exists for.

The cause was BPC, the gate of M24. It is fed by a 2.5 uA diode, about 30 kOhm, so M24's gate follows its source through Cgs and the cascode stops acting as a current buffer near 17 MHz. Decoupling each bias line in turn showed that only BPC mattered. A 1 pF cap_cmim on BPC (XCB in ``second_stage.sp``) removed the extra crossings, and 0.5 pF did as well. The capacitor first returned to VDD and now returns to VSS, for the reason given under supply ripple.

Gain margin of 3 dB at 100 pF
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the BPC fix the phase margin was 64 degrees at 100 pF, but the gain margin was only 3.4 dB, because the non-dominant pair near gmf/Cm2 sat close to the crossing. Widening M24 did not help, because M24 already runs in weak inversion and gmf follows its current, not its width. Cm2 was raised from 2.4 to 3.75 pF and Cm1 from 2.9 to 3.3 pF, which gives 61.3 degrees and 8.3 dB at 100 pF and 65.1 degrees and 17.8 dB at 20 pF at typical, with the unity-gain frequency at 5.24 MHz (3.85 MHz at ss, 1.14 V, 85 C).

Raising the ratio gmf/gm2 by running M21 denser (and M3, M4 with it, so V1 still rests at VGS of M3) was also tried. It traded phase margin for gain margin (49 degrees and 13 dB at 100 pF with Cm2 of 3.75 pF) and was not kept.

The gain margin is 5.8 dB at ff, 1.32 V, -20 C with 100 pF, below the 8 dB that the plan budgets. No row judges it, and it stays a known weakness of this first cut.

Supply ripple at 10 MHz
~~~~~~~~~~~~~~~~~~~~~~~

The ripple row is a stretch row (at most 3 mVpp with a 50 mV, 10 MHz square on VDD through 1 Ohm, typical). It is still missed after three recorded attempts, all at tt, 1.2 V, 27 C with ``make bench-ripple`` and the psrr deck swept to 100 MHz:

#. With BPC decoupled to VDD the output ripple was 167 mVpp and the supply gain peaked at +9.4 dB between 10 and 30 MHz. Moving each block onto a clean supply in turn showed that most of it entered through XCB. VDD moved BPC, X followed BPC as a source follower, and the current through Cm2 reached GP through gmf, where GP then moved up to 6 times as much as VDD. XCB now returns to VSS. This gives 33.7 mVpp and a supply gain peak of -3.3 dB, and changes no open-loop figure.
#. Damping the second pole pair harder did not help. 30% more output idle current gave a gain margin of 10.3 dB and 33.8 mVpp, and Cm1 of 4.1 pF gave 9.5 dB and 31.1 mVpp.
#. Holding GP to VDD with a 0.3 pF cap_cmim gave 41.1 mVpp, and adding 0.3 pF from GN to VSS as well gave 54.7 mVpp, because the extra gate capacitance lowers the second pair and its gain margin.

What remains is direct. Above the unity-gain frequency the loop no longer corrects GP, and GP is tied to GN, which is referred to VSS, through the floating pair MB1 and MB2. So MP's VSG follows most of the supply step, and MP's 1.7 mS drives the 100 pF load directly. To meet 3 mVpp, the modulation of VSG(MP) at 10 MHz must stay within a few millivolts, which this output stage can't do without a supply-referred drive of GP. That is a change of architecture, and the row stays in ``signoff/pending`` with its best figure, 33.7 mVpp.

Pole record
~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version of the crossing search interpolated at every frequency point and then masked out the points that are no crossing. Away from a crossing the interpolation fraction is large, its exponential overflowed, and zero times infinity gave nan for the unity-gain frequency. The fraction is now masked before it is used.

Swing bench held the wrong rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first swing deck shifted the feedback the wrong way, so the output meant for 0.15 V sat at VDD-0.15 V and the other way round, and each rail's gain was printed under the other's name. The printed output levels showed it. The shifts now have the right sign, and the deck prints each gain only when its output is held within 10 mV of the intended level, so a swapped or lost hold leaves the row without a figure and fails it. The low rail gives 89.7 dB and the high rail 94.5 dB at typical with 1.14 V.

Core schematic not readable alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``signoff sim`` stopped because ``hiprailbuffer_core.sp`` used the stage subcircuits without including them, and only the top file included them. signoff reads each listed cell's schematic on its own. The core file now includes its four stages, and the top file includes only the core and the bias block.

Margins and the drawn core
--------------------------

Gain margin under 8 dB at the cold corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first circuit kept 5.25 dB of gain margin with 100 pF at ff, 1.32 V, -20 C with res wcs and cap bcs, and 5.29 dB at ss, 1.14 V, -20 C with bcs passives (openloop at the crossings, schematic). The pair above the crossing is set by gm3 against the capacitance on GP and GN. At typical, MP's gate was 149 fF of GP and MN's 36 fF of GN (operating point). Adding 50 fF to GP and to GN cost 1.2 dB, while 50 fF on X cost 0.1 dB, so the output gates were the lever.

The nulling resistor alone only trades one margin for the other. With Rz near 130 Ohm the phase margin fell to 46 degrees at ff, 1.32 V, 85 C, and with 4 kOhm the gain margin fell to 1.7 dB at ff, 1.32 V, -20 C. These changes were kept, each run at the six corners and crossings that bind with 100 pF:

#. Cm1 from 3.3 to 4.06 pF and Cm2 from 3.75 to 5.05 pF, so the crossing moves down and the inner pair is damped harder.
#. MP and its replica MD1 at L = 0.2 um instead of 0.3 um, and MN and MD3 likewise, which cut MP's gate by about a third and gave 2 dB.
#. 5% more current in both diode stacks, which gives 10% more output idle current (110 uA) and 192.6 uA of supply current.
#. Rz from 2 to 2.7 kOhm, to win back the phase margin that the larger Cm2 took.

On the extracted core, ``make crossings`` gives at least 9.37 dB of gain margin (ff, 1.32 V, -20 C, res wcs) and at least 55.8 degrees of phase margin (ff, 1.14 V, 85 C, bcs) with 100 pF. The estimated wire loads had been pessimistic, so the extracted core has about 0.5 dB more gain margin than the schematic.

DC supply rejection of 61 dB at ss, -20 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first circuit gave 61.0 dB at ss, 1.14 V, -20 C. Each block's VDD was moved in turn onto a clean copy of the supply in the psrr deck (schematic). The second stage on a clean supply gave 80 dB, and M22 and M23 alone on it gave 73 dB, so most of the coupling enters through the mirror diode, which carries VDD onto M21's drain. The tail M0 also sat at the edge of saturation, with 133 mV of VSD against a VDSAT of 125 mV, and its output conductance was 5.9 uS.

The tail and the BP diode XMP1 are now twice as wide (VDSAT 109 mV at ss, -20 C), and the pair is 80 um wide at L = 1 um, which lowers its VSG from 437 to 414 mV. The tail keeps about 156 mV there and DC supply rejection is 67.6 dB on the extracted core at its worst corner (``make crossings``). Over 20 mismatch samples at ss, 1.14 V, -20 C the smallest is 64.7 dB (``make mismatch``).

A pair of 80 um at L = 2 um was tried first. With the wider tail it gave 64.9 dB, but it lowered VSG by only 5 mV, and the phase margin at ff, 1.14 V, 85 C fell by 4 degrees (schematic). At L = 1 um the same width lowered VSG by 23 mV and gave 67.4 dB, but the higher gm1 raised the unity-gain frequency, which is why Cm1 grew to 4.06 pF.

M24 and MS1 out of saturation at opposite corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With MP at L = 0.2 um, M24 sat 10.6 mV below its VDSAT at ff, 1.14 V, 85 C, and MS1, the PMOS stack's sink, kept only 9 mV at ss, 1.14 V, -20 C (operating point, schematic). M23 and M24 share VSG(MP). BPC comes from the strongly inverted diode XMP3, whose VSG falls more slowly with temperature than the weak-inversion VSG of M24, so M23 takes a larger share of VSG(MP) when hot. MS1's VDSAT is set by the density of the BN reference, which every BN mirror copies.

The BN reference now runs at half its density (XMR and every BN mirror twice as wide), and XMP3 is 0.6 um wide instead of 0.5 um. ``make saturation`` shows no device below VDSAT at any corner or crossing. The smallest margins are M24 with 15 mV at ff, 1.14 V, 85 C, M23 with 19 mV and MS1 with 46 mV at ss, 1.14 V, -20 C.

Hold bench could not run on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold deck printed headroom figures from probes inside the core, such as ``v(xdut100.xcore.xin.tail)``. With the core extracted, signoff renames such probes only where the deck instantiates the extracted cell itself. hold reaches the core through ``hiprailbuffer``, so the probe stayed hierarchical, was not found in the flat netlist and voided the run. No row judged those figures, so they were removed, and ``make saturation`` now records every device's margin from the schematic's operating point.

Hold error taken for a unit slip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 1.32 V, 85 C the systematic offset of the follower passes close to zero, and hold printed an error of 0.0107 mV. signoff took a figure that small against a 1 mV limit for one printed in the wrong unit and left the row unjudged. The bench is declared ``as_printed`` for ``error_mv`` in the configuration, because the figure is in mV.

Supply current spread over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At typical the supply current is 192.6 uA, and over 20 mismatch samples its sigma is 11.6 uA, with one sample at 222.6 uA (``make mismatch``, extracted core). The spread comes from the output idle current, which the translinear loops copy from replicas of 1/24 of MP and MN. MD3 is a single 1.25 um by 0.2 um finger, so its threshold mismatch moves the idle current most. Larger replicas would need more stack current for the same idle current, and with 10% more stack current the nominal supply current rose to 202.5 uA and its sigma stayed near 12 uA, so that step was taken back. The row states the supply current at typical only, and the spread is stated with it.

Supply ripple after the margin changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stretch ripple row reads 36.4 mVpp on the extracted core (``make bench-ripple``), against 33.7 mVpp for the first circuit. The increase was not traced to one change. The mechanism given under "Supply ripple at 10 MHz" still applies, and the row stays in ``signoff/pending``.

Neighbouring n-well taps too close
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the layout table took the new sizes, the kit's DRC deck flagged NBL.b between the n-well taps of two neighbouring PMOS groups, which the 1.5 um gap between groups of one body had left too close. The gap is now 2 um (``GROUP_GAP`` in ``layout/hiprailbuffer_core.py``), and ``signoff run signoff/hiprailbuffer_core.toml`` reports DRC clean.

Offset sigma moves with the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset row read 0.73, 1.00 and 0.76 mV on three builds of the core that differed only in wiring, and reads 0.614 mV on the final core, against 0.797 mV from the schematic (``make bench-offset``, 50 fixed-seed samples each). Fifty samples alone would move a sigma by about 10%, so the spread is larger than sampling explains. The extracted netlist has one device a finger, so the likely cause is that the fixed seeds fall on other fingers when the drawing changes, but that was not checked. Every figure keeps the row's 2 mV limit with at least a factor of 2 in hand.

The model and the kit-rule script
---------------------------------

Model settled 24% early
~~~~~~~~~~~~~~~~~~~~~~~

The first fit gave a model settling of 0.207 us against 0.271 us on the transistors at typical (0.2 V step, extracted core with the bias block's schematic). Two parts of the fit were wrong. The slew rates were the largest rate of the output over any 10 ns, which picked up the fast feedthrough at each edge of the 0.8 V step (3.9 V/us rising and 7.0 V/us falling), while the output slews at 2.25 and 2.58 V/us for most of the edge. The poles were fitted from a tenth of the unity-gain frequency to three times it, which gave a phase margin of 63.1 degrees against the measured 61.3, so the model rang less and left the 0.1% band one ring earlier.

The slew rates are now the mean slope of each edge between 20% and 80% of its swing, which a slew-limited edge holds and a linear edge stays below. The two upper poles are fitted from 0.3 to 1.5 times the unity-gain frequency, the band that sets the follower's ringing, with each pole's search window narrowed on its own. The fitted phase margin now matches the measured one within 0.1 degree at typical. A complex pair in place of the two real poles was tried on the same data, and its best fit had a Q of about 0.5, so it gave nothing over two real poles. With the fixes the error was 6.5% at typical and 10.9% at ss, 1.14 V, -20 C (``signoff sim signoff/hiprailbuffer.toml model``). The model was early at every corner. At typical, where the two waveforms were compared, the transistors leave slewing later than the model.

Model slew and supply path wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A review of the model bench found three more faults, each shown on the typical run.

- The 0.8 V slew step ran to 1.0 V, above the input range at typical (862 mV), so the rising edge bent and crept from 0.74 V on. Its 80% point fell in the bend, and the fitted rising rate was 2.25 V/us while the edge holds 2.33 V/us. The step now runs 0.5 V, from 0.4 V below mid-rail to 0.1 V above it, inside the input range at every corner. With the true rate the error at ss, 1.14 V, -20 C grew to 13.5%.
- The model's slew limit was a hard clamp on the dominant pole's rate, so the model left slewing as soon as the linear rate fell below the limit. The input pair steers its tail gradually, as tanh of the error. The rate is now held as the limit times tanh of the linear rate over the limit, which is linear for small errors and the slew rate for large ones. The error is 6.1% at typical and 8.7% at ss, 1.14 V, -20 C, and the model is still early at every corner.
- The supply path was fitted to the magnitude only, with a zero in the left half plane. The transistors' gain from VDD to OUT is negative (-2.99e-4 at DC, so a positive supply step moves OUT down), and above 10 kHz it rises while its phase lags, which no left-half-plane zero gives. The model now has two paths. One is referred to the input, with its sign and a zero that may lie in either half plane (it fits at -76 kHz, a right-half-plane zero). The other runs straight to OUT through a high-pass (0.28 at 2.2 MHz at typical), which the loop takes out at low frequency. Both gains come from a least-squares fit of the complex response up to 10 MHz, which now matches the transistors within 0.3 dB and 2 degrees up to 3 MHz at typical. The fit fails when it lands on the edge of its search, or when it misses the transistors by more than 1 dB or 10 degrees at DC or 100 kHz.

The open-loop fit now also fails when its unity-gain frequency is more than 3% or its phase margin more than 1.5 degrees from the transistors', and its unity-gain frequency is the last downward crossing, as in the openloop bench.

Halved tail and the model
~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault ``tests/faults/halved_tail.patch`` draws the tail mirror diode XMP1 twice as wide, so the tail and every copy of BP carry half their current. At typical the unity-gain frequency with 100 pF falls from 4.77 to 2.63 MHz (1.93 MHz at ss, 1.14 V, 85 C), below the row's 3 MHz, and the fitted slew rates fall from 2.33 and 2.48 V/us to 1.19 and 1.25 V/us. The model's printed ``model_settle_us`` moves from 0.255 to 0.470 us, and the transistors' from 0.271 to 0.491 us, so the model still agrees within 4.3% on the faulty circuit (one run of the model bench at tt, 1.2 V, 27 C on a patched copy, with the model as it stands).

Gaps in the kit's own rule deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While ``layout/rules.py`` was written, the kit's KLayout deck was run on small layouts of its own beside the script. Two of its checks are weaker than the rules that they implement. Its LU.b check flags only N+ shapes that lie wholly beyond 20 um of a tie, so an N+ strip running from 9 to 20.5 um gets no marker, although the rule limits every part of the area. Its wide-metal checks (M1.e, Mn.e, Mn.f, TM2.bR) measure each metal against its own wide part, so two wide lines 0.21 um apart on Metal1 get no M1.e marker. The project's script checks each metal against itself and keeps the pairs with a wide edge, and it flags both cases. On the drawn core both give no violation: the largest LU.b distance is 9.86 um, and the smallest space beside a wide line is 0.95 um on Metal1 and 0.40 um on Metal2.

Repairs after the review of the drawn core
------------------------------------------

Idle current followed the stack sinks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output idle current ran from 65.8 uA at ss, 1.14 V, -20 C to 171.8 uA at ff, 1.32 V, 85 C around 110.1 uA at typical. Operating points at the five corners showed two causes. The stack sinks MS1 and MS2 copied BN at the reference's VDS, while PG sat 0.17 to 0.64 V above VSS and the reference drain moved the other way, so the stack currents moved by up to 30%. The floating pair MB1 and MB2 saw GP minus GN from 0.17 to 0.61 V, and their drain-induced barrier lowering moved the branch split as well. The idle current goes as the square of the stack current, so both add up. A cascode on the sinks does not fit at 1.14 V, because PG rests about 46 mV above VDSAT there.

Three attempts were recorded. Plain long devices (an NMOS mirror at L = 8 um) still left the stack current moving by 7%. Self-cascode pairs, a lower device of 1 um fingers at L = 2 um under an upper one eight times as wide, hold the stack current within 2% while PG moves 0.24 to 0.75 V, and they need no headroom beyond the lower device's few tens of mV. Every BN copy in the bias block and the stack sinks MS1 and MS2 are now built so (MS2 from a new line BPS, made by a self-cascoded PMOS diode). MB2 is self-cascoded too, which took the residual spread from about 15% to about 6% with the stack feeds held ideal. A self-cascoded MB1 was tried and dropped, because its larger gate area on PG and GP cost 1.8 dB of gain margin at 100 pF.

With the repairs the idle current at typical is 96.3 uA and spans -15.8% (ss, 1.14 V, -20 C) to +19.5% (ff, 1.32 V, 85 C), inside the 25% that the project holds, and within that range at every crossing (``make saturation``, schematic operating points). The lower devices of the self-cascode pairs are in triode by design and are listed as exempt in ``records/saturation.py``.

Idle current spread over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply-current spread at typical was dominated by the replica MD3 of MN (1.25 x 0.2 um, sigma of VT about 7.8 mV). MN and MD3 went to L = 0.3 um with MD3 in two fingers, the NMOS stack to 7.5 uA, and the idle current was lowered to about 96 uA, so the mean plus three sigma of the supply current landed at 209.9 uA on the schematic (sigma 8.63 uA over 50 fixed-seed samples, ``signoff sim signoff/hiprailbuffer.toml offset --corner tt_1p20V_27C --schematic --samples 50``). On the final extracted core it is 212.7 uA over the same 50 seeds and 212.2 uA over 200 (``make mismatch``).

Margins lost at the hot fast corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lower idle current lowered gmp and gmn and with them the output pole, so the gain margin with 100 pF fell under 8 dB at ff, -20 C and the phase margin under 55 degrees at ff, 85 C. The second-stage branch went from 24 to 32 uA (M22, M23 and M24 wider, MS3 28 um), Cm1 from 52 x 52 to 54 x 54 um, Cm2 from 58 x 58 to 64 x 64 um and Rz from 2.7 to 2.4 kOhm. On the schematic the phase margin with 100 pF is then at least 58.1 degrees and the gain margin at least 9.3 dB at every corner and crossing. A wider M21 (12 um) was tried to zero the systematic offset of about +0.29 mV, but it cost 0.8 dB of gain margin and was dropped.

Gain margin at 200 pF
~~~~~~~~~~~~~~~~~~~~~

The load range aims at 6 dB of gain margin up to 200 pF. With the repairs it holds at 150 pF (at least 7.1 dB), but at 200 pF the schematic gave 4.83 dB at ff, 1.32 V, -20 C with wcs resistors and 5.15 dB at ss, 1.14 V, -20 C with bcs passives, against about 5.4 dB before the idle current was lowered. More Cm2 damps the output pole pair, whose damping falls as the load grows, but it trades the 100 pF phase margin at ff, 85 C.

Four attempts were run on the schematic (``signoff sim records/crossings.toml openloop --corner C --schematic --at cload=L`` at the cold crossings with 200 pF and the hot corners with 100 pF). Rz at 2.0 kOhm gained at most 0.4 dB at 200 pF and cost 1.7 degrees at 100 pF. Cm2 at 66 x 70 um gained 0.7 to 1.0 dB but left 55.5 degrees at ff, 1.14 V, 85 C with 100 pF. Cm1 at 66 x 47 um gained 2.5 degrees and 0.4 dB but took the unity-gain frequency to 3.14 MHz at ss, 1.14 V, 85 C. Cm1 at 66 x 46 um with Cm2 at 66 x 70 um was adopted: with 200 pF at least 6.13 dB (ff, 1.32 V, -20 C, wcs resistors) and 50.7 degrees (ff, 1.14 V, 85 C, bcs passives), with 100 pF at least 57.1 degrees and 10.6 dB, and 3.10 MHz at ss, 1.14 V, 85 C. The unity-gain frequency at the hot slow corner and the gain margin at the cold crossings move in opposite directions with Cm1, because the pair's weak-inversion gm falls with temperature, so the 200 pF aim leaves about 3% on the 3 MHz row.

The extracted core confirmed the schematic at the five corners (``make datasheet-records``): with 200 pF at least 50.9 degrees and 6.35 dB. At two crossings it falls just short (``make crossings``): 5.92 dB at ff, 1.32 V, -20 C with wcs resistors and 49.6 degrees at ff, 1.14 V, 85 C with bcs passives. The extraction took about 0.2 dB and 1 degree from the schematic's figures there. The aim stays open in ``signoff/pending``, and the datasheet states 0 to 150 pF at every corner and crossing.

Offset sigma over 200 samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 200 fixed-seed samples each (``make mismatch``), the final core's offset sigma is 0.650 mV extracted (95% interval 0.592 to 0.721 mV) and 0.653 mV on the schematic (0.595 to 0.724 mV). The two agree, so the drawing neither gains nor loses offset that the samples can show. The earlier 0.614 against 0.797 mV came from 50 samples each, whose intervals span about -16% to +25%.

Parallel layout builds broke each other
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of both circuit faults under ``signoff run`` failed, because signoff builds the layout of each fault at the same time and the kit's PCell loader writes fixed names under the system's temporary folder. With the old script, 1 of 24 parallel builds failed. The script now points the loader at a temporary folder of its own for each build, and 24 parallel builds then passed with an unchanged GDS hash.

Ratio record read gm after the transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``records/ratio.py`` printed gm after the saturation deck's power-up transient, where ngspice reports the last time point rather than the operating point. The built circuit is stable, so its figures did not move, but the unstable variant read ratios of 1.15 to 2.63 against 1.88 to 2.01 at its operating point. gm is now printed right after the operating point, and a test covers it.

The same record had two more faults. Its page named ``signoff/hiprailbuffer.toml`` while openloop and settle ran through ``records/crossings.toml``, and it said that the built circuit holds its margins without reading them. The runs now go through the configuration that the page names, and the page claims a margin only when every corner was read and met, with tests for both. Its test was tied to the old patch's line count and one device's width, and now works for any patch.

Records judged only the locked rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` listed the new ``gain_margin`` row (100 pF) as missed at 200 pF, because the records read the scope of a row from the locked limits only and took the project's own rows as stated everywhere. They now read the project's rows of ``signoff/hiprailbuffer.toml`` as well, and ``tests/test_records.py`` checks the scope of two of them.

Model fit on the halved tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the final circuit with ``tests/faults/halved_tail.patch`` applied, ``signoff sim signoff/hiprailbuffer.toml model --corner tt_1p20V_27C`` stops with exit 1, because the fit of the two upper poles lands on the edge of its search (4.73 MHz and 2.7 GHz). On the first circuit the same run fitted and agreed within 4.3%. The bench fails as it should rather than printing a figure, and the fault itself is caught by the unity-gain-frequency row. The fit's search range is left as it is until the model changes with power-down.

Fault patch out of date after the capacitor change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CI run after Cm1 and Cm2 were enlarged ended in SIGNOFF FAIL, because ``tests/faults/cm1_on_mirror.patch`` carried the old Cm1 line as context and no longer applied, and signoff reports a fault that cannot be planted as an error. The patch now carries one line of context, so the sizes of Cm1 and Cm2 are outside it, and it plants the same slip.

Power-down and the unity-gain margin
------------------------------------

The entries below were met while the PD pin, its clamps and the wake-up were built, and while the unity-gain frequency at ss, 1.14 V, 85 C was given its margin. Unless an entry says otherwise, the figures come from ``signoff sim signoff/hiprailbuffer.toml BENCH --corner CORNER --schematic`` (schematic) or from the same command without ``--schematic`` (extracted core, bias block from its schematic).

Power-down current read negative
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first powerdown deck averaged the current over 15 to 20 us and read -5.4 nA at typical. The supply ramp ends at 10 us, and OUT, which the sleeping buffer leaves to its load, lagged the mid-rail ramp by 13 mV at 15 us (100 pF and the compensation capacitors through 20 kOhm, about 2.2 us). The current that pulled OUT back crossed VDD through the drain capacitance of the output devices and swamped the leakage. The deck now runs for 40 us and averages the last 5 us, which reads 11.8 nA at typical and 0.33 uA at ff, 1.32 V, 85 C (schematic).

Floating pair dumped GP into GN at wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With GP, PG, GN and NG clamped and released together as planned, the first wake bench pulled OUT from mid-rail to 15 mV with 20 pF at typical, a kick of 586 mV (schematic). The PMOS stack sink MS1 is gated by BN, the first line to settle, so PG fell from VDD to 0.46 V in about 50 ns. GP was still at VDD, because nothing sinks it until BNC and BPS arrive about 100 ns later. MB1 saw a VSG of 0.74 V, carried GP's charge into GN, GN rose to 0.71 V while the GN sink was still off, and MN pulled OUT down. A 1.4 pF gate capacitor from PG to VDD (XCPG) slows PG so that it follows GP rather than leads it, and its twin from NG to VSS (XCNG) does the same for MB2. Both hold the stack gates to their rails in normal operation, which the class-AB control wants anyway. The wake kick fell to 216 mV (schematic), which the next entry explains.

Wake kick from the parked Miller capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project's rows ``wake_kick`` (at most 20 mV at 20 pF and 100 pF) and ``model_wake`` are missed and stand in ``signoff/pending``. The wake kick is 183 to 258 mV at the five corners on the extracted core, almost the same at 20 pF and at 100 pF.

In power-down V1 is parked at VSS, while it works at 0.33 to 0.44 V. The charge on Cm1 is then short by Cm1 times that difference, about 1.6 pC at typical. When PD falls, only the input pair can return that charge, through its differential current, and the loop has to hold OUT away from INP until it has done so. The tail's 10 uA needs at least 160 ns for it, while the output stage is already live and drives OUT at up to a few mA. To first order the kick is the parking error of V1 seen at the output, whatever the load, so 20 mV needs V1 within a few tens of mV of its working level at every corner when PD falls. X carries the same kind of error, with Cm2 and the 150 mV by which X is parked above its working level.

These attempts were made, each at tt, 1.2 V, 27 C with 20 pF unless stated (schematic):

#. The plan's parking (V1 at VSS, X at VDD through M24, BPC at VSS) with the clamps released together: 586 mV, from the floating pair above.
#. The gate capacitors on PG and NG: 216 mV at tt and 176 to 256 mV over the five corners and both loads. Slowing BNC and BPS with 2.8 pF gate capacitors as well gave 276 mV, because the output stage then came in even further from its operating point.
#. Charge injection into V1 at wake-up, so that V1 starts near its working level: 1.5 pF from SLEEPB to V1 gave 132 mV, and 2.2 pF from the inner reference node to V1 gave 122 mV. Neither was kept. SLEEPB sits at VDD while the buffer works, so the first capacitor would couple the supply into the high-impedance node V1 and cost the supply rejection that is the buffer's headline. The second couples the bias reference into V1, slows the reference by the extra capacitance, and still left V1 at 0.22 V when the output stage came in. A fixed ratio of capacitors cannot follow V1's working level, which moves by 110 mV over the corners, closely enough anyway.
#. As an experiment that cannot be built, V1 was parked at its working level of 0.388 V from an ideal source. The kick was still 77 mV, now from X, so X must be held near its working level too.

Holding V1 and X at their working levels through power-down needs a bias that runs while the buffer sleeps, such as a keep-alive of a few hundred nA into replicas of M21 and of the second stage, or another compensation whose capacitors keep their charge. Both change the architecture, and the row stays in ``signoff/pending`` with its best figure of 258 mV. The model's wake-up cannot match the transistors' while they kick, so ``model_wake`` waits with it. The wake-up time itself meets its row with 0.51 to 0.85 us against 5 us, and the kick is gone within that time.

Sleep kick from GP lifting GN
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kick on entering power-down is set by the charge that V1, X, GP, GN and SLEEP move onto OUT while the output stage is off. ``make saturation`` writes that budget for every corner into ``doc/saturation.rst``. Without a capacitor of its own it gives -0.11 to -0.73 pC, which is -3.5 to -23 mV at 20 pF, with ss, 1.14 V, -20 C the worst. Ck, 0.25 pF from SLEEP to OUT, returns 0.29 to 0.34 pC.

The first cut had Ck of 0.49 pF, a V1 clamp of 0.5 um and a GN clamp of 1 um, and gave 22 mV at typical with 20 pF and 27.2 mV at ss, 1.14 V, -20 C. Two things spoiled the budget. GP's clamp lifted GP faster than GN's clamp held GN, so MB2, with NG still up, carried GP's rise into GN, MN came on for a few ns and took about 0.4 pC from OUT. And SLEEP's edge reaches OUT through Ck at once, while X rises over about 50 ns, so a larger Ck made the first peak worse. The GN clamp is now 8 um and the NG clamp 4 um, so GN stays down while GP rises, the V1 clamp is 2 um, so V1 falls within 2 ns, and Ck is 0.25 pF. The sleep kick is 1.8 to 15.2 mV over the five corners and both loads (extracted), with ss, 1.14 V, -20 C and 20 pF the worst.

Unity-gain frequency at the slow hot corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The repaired core gave 3.09 MHz with 100 pF at ss, 1.14 V, 85 C, 3% over the specification's 3 MHz. The project's row ``ugf_margin`` now holds 3.3 MHz at every corner. The pair runs in weak inversion, so its gm falls with temperature, and the MIM's wcs corner adds 10% to Cm1 at the slow corners, while the fast corners have bcs capacitors. The two ends of the unity-gain frequency therefore move apart by about 1.3 in ratio, and a tail current that rises with temperature would raise the fast hot corner too, where the phase margin binds. Cm1 went from 4.55 to 4.0 pF, which gives 3.41 MHz at ss, 1.14 V, 85 C (extracted).

A tail current that rises with temperature was weighed first. With Cm1 at 4.55 pF and Rz at 2.4 kOhm, M0 was drawn at T/300 K of its width at each corner, which stands for a tail proportional to absolute temperature (schematic, one openloop run a corner). That gave 3.49 MHz at ss, 1.14 V, 85 C, 54.0 and 50.6 degrees with 100 and 150 pF at ff, 1.32 V, 85 C, and 12.2 and 9.4 dB at ff, 1.32 V, -20 C, so it would keep the cold gain margin that the smaller Cm1 costs. It was not built, because no reference on the die gives such a current without new trouble. A current set by rppd moves with the resistor corner, which the specification's corners pair with the slow and fast transistors, so it would fall at ss, 85 C and rise by about a third at ff, 85 C. A constant-gm bias ties gm1 to 1/R and the unity-gain frequency to 1/(R Cm1), which the wcs corners lower by about a sixth. Both also need a self-biased loop with its own start-up in power-down. The tail stays a copy of IREF.

That cost phase margin at ff, 1.32 V, 85 C: 51.0 degrees with 100 pF and 47.5 degrees with 150 pF, against 56.6 and 54.1 before (extracted). The project's rows ``load_range_phase_margin`` and ``load_range_gain_margin`` (0 to 200 pF) are therefore missed at 150 pF and 200 pF at the fast corners, and stand in ``signoff/pending``, as the plan foresaw for 200 pF. The gain margin with 100 pF kept 10.0 dB. The next entry gives the attempt to win the phase margin back with the nulling resistor.

Model could not follow a larger nulling resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Rz at 3.3 kOhm instead of 2.4 kOhm gave 54.5 degrees with 100 pF and 50.8 degrees with 150 pF at ff, 1.32 V, 85 C (extracted), and a smaller or larger Cm2 only traded that phase margin for gain margin. But the locked row ``model_settling`` then failed, which no project aim may cost. The nulling zero near 12 MHz and the pair above the crossing shape the open loop in a way that the model's two real upper poles cannot follow. These attempts were made, each with the model bench at the five corners (schematic):

#. The model as built with Rz at 3.3 kOhm: 18.1% at ss, 1.14 V, -20 C, and no figure at ff, 1.32 V, -20 C, where the fit's unity-gain frequency was 3.6% off.
#. A left-half-plane zero added to the model and its fit: the fit found no use for it at any corner, and the figures stayed as in 1.
#. A complex pole pair, a real pole and the zero in place of the two real poles, fitted on the same band: 2.4 to 10.0% at four corners and 19.7% at ss, 1.14 V, 85 C, where the 0.2 V step's last ring crosses the 0.2 mV band on one side for the transistors and on the other for the model. With Rz at 2.4 kOhm the same model gave 17.3% at ff, 1.32 V, 85 C, so it was not kept.
#. Rz at 2.7 kOhm with the model as built: 3.7 to 11.1% at four corners and 16.7% at ff, 1.32 V, 85 C.

With Rz at 2.4 kOhm the model as built gives 0.6 to 8.8% on the extracted core, so Rz stays there. The comparison at a 0.1% band is sensitive to the size of the last ring, and the model overshoots about two points less than the transistors at every corner (datasheet, R7).


Records and scripts out of date after the power-down change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ratio`` stopped, because ``records/variants/literal_ratio.patch`` carried XMP3's old line, whose source is now YP3 behind its power-down switch, and an older comment of XCB as context. The patch was written again from the current files, with the git headers that the ratio page reads. ``make pz`` stopped for the same reason on the lines that it edits, and now names the current XM24 and XMP3. The planted faults ``cm1_on_mirror.patch`` and ``pair_well_to_vdd.patch`` carry lines of the files they change as context, so each change of the core's ports, of Rz and Cm1, or of the layout script's length made them stale. They were written again after each such change and checked with ``git apply --check`` on a copy. A first CI run on the final circuit stopped in ``tests/test_records.py``, whose row-scope test still expected the load-range rows to end at 150 pF after they were brought back to 200 pF. The test now expects the rows as configured. The saturation record missed PD among the top cell's ports and left the PD inverters' gates unresolved, and it now lists PD and names every power-down switch, clamp and gate capacitor among the devices that need not be saturated, with the reason.

``make plots`` drew the model's curve from the wave of the model's wake-up run, because the model bench ran its settle step, its supply sine and its wake-up in one folder and the last run overwrote the first. Each run now has a folder of its own, and the plot reads the settle step's.

The sg13_hv variant
-------------------

Every figure in this section is from the hv schematics with estimated wire loads (tag schematic). A figure of a single corner comes from ``signoff sim signoff/hiprailbuffer_hv.toml BENCH --corner CORNER`` on the circuit of that step, and the final figures from ``signoff run signoff/hiprailbuffer_hv.toml``.

Phase margin of 30 degrees on the first cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first hv cut gave 30.5 degrees with 100 pF and 37.2 degrees with 20 pF at tt, 3.3 V, 27 C. Its mirror M3/M4 (10 by 10 um) and M21 (30 by 10 um) were drawn long for matching, and hv gates of that size put 0.5 to 1.4 pF on D1 and V1, where the mirror pole and the pole of Rz with V1's capacitance sit. Adding 1 pF to GP, DG or V1 one at a time cost 11, 5 and 5 degrees, so no single node set the margin. M3/M4 went to 5 by 5 um, M21 to 6 by 2 um, the second-stage mirror to 40 um, and Rz from 2.4 to 6.0 kOhm, which gave 58.4 degrees at tt with 100 pF. Unlike the 1.2 V buffer, whose model could not follow a larger Rz, the model fits this loop with its pole pair (below).

Unity-gain frequency against gain margin over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The project's row ``ugf_margin`` (3.3 MHz with 100 pF) is missed at ss, 3.0 V, 85 C with 3.16 MHz and stands in ``signoff/pending``. The specification's 3 MHz holds there. The unity-gain frequency at ff, 3.6 V, -20 C is 1.75 times that at ss, 3.0 V, 85 C, because gm1 falls with temperature and the MIM's wcs corner adds 10% to Cm1 at the slow corners while the fast ones have bcs capacitors. The gain margin with 100 pF at ff, 3.6 V, -20 C then binds the other end, and Cm1, Cm2 and Rz only move the design along the same line. These attempts were made, each with the openloop bench at ss, 3.0 V, 85 C and ff, 3.6 V, -20 C with 100 pF:

#. A 10 uA tail with Cm1 at 3.75 pF: 2.93 MHz at the slow hot corner.
#. A 13 uA tail and a grid of Cm1 (3.75 to 4.3 pF), Cm2 (6.9 to 10 pF) and Rz (4.0 and 5.2 kOhm): either 3.3 MHz with 7.0 dB of gain margin at the fast cold corner, or 8.1 dB with 3.07 MHz.
#. Source degeneration of the pair with 5 and 8 kOhm of rppd, to take the temperature out of gm1: the spread stayed 1.66, because the specification's corners pair ss with wcs resistors, which lower gm1 further, and ff with bcs.
#. The pair in moderate inversion (50 by 1.5 um instead of 160 by 1.5 um), MP narrowed to 240 um and MN widened to 400 um to raise the poles at GP and OUT, and Rz at 6.0 kOhm: 3.16 MHz with 8.32 dB and 53.2 degrees at the fast cold corner, and 51.5 degrees at ff, 3.6 V, 85 C. This is built.

The smaller pair costs offset: the sigma is 1.16 mV over 200 samples (``doc/hv/mismatch.rst``), within the specification's 2 mV and above the plan's 1 mV budget. A tail current that rises with temperature would close the gap, as it would for the 1.2 V buffer, and has the same drawbacks (see "Unity-gain frequency at the slow hot corner").

Load range to 200 pF
~~~~~~~~~~~~~~~~~~~~

The project's rows ``load_range_phase_margin`` and ``load_range_gain_margin`` (0 to 200 pF) are missed from 150 pF at the fast corners and at 200 pF at every corner, with 27.9 degrees and 3.23 dB at ff, 3.6 V, -20 C and 200 pF, and stand in ``signoff/pending``. From 0 to 100 pF the phase margin is at least 50.5 degrees and the gain margin at least 7.6 dB at every corner and crossing (``doc/hv/crossings.rst``). The same choice as in the previous entry sets them, so no further attempt was made.

Supply current spread from a small replica
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With MB2 and its replica MD4 at 0.6 um, MD4 was 2.4 um2 and drew 4.5 mV of sigma(VT), and the supply current over 50 samples at typical reached 233 uA at mean plus three sigma against 220 uA. MB2, MB2T, MD4 and MD4T went to 1.2 um at the same W/L, and the bias block's BP and BNC branches were halved, which gave 198.4 uA (200 samples, ``doc/hv/mismatch.rst``).

Floating pair kicked OUT by 1.2 V at wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first hv wake-up kicked OUT by 1.39 to 1.77 V. BN rises about 0.2 us before BP, so MS1 pulled PG down while GP still sat at VDD, MB1 came on with 1.4 V of VSG and drove GN up, and MN pulled OUT towards VSS. XCPG was a 10 by 10 um hv gate, 0.5 pF against the 1.4 pF of the 1.2 V buffer's thin oxide. At 20 by 20 um (1.9 pF) PG falls no faster than GP and the kick falls to 0.39 to 0.59 V, which the next entry explains.

Wake kick of the hv buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~

The row ``wake_kick`` is missed with 393 to 585 mV at the five corners and both loads, and stands in ``signoff/pending`` with ``model_wake``. The cause is that of the 1.2 V buffer: V1 is parked at VSS and works at 0.87 to 1.0 V, so Cm1 is short of about 2.8 pC when PD falls, and the hv bias takes 0.7 to 0.8 us to come up. These attempts were made (wake bench, 20 pF unless stated):

#. The 1.2 V buffer's parking with hv sizes: 1.39 to 1.77 V (previous entry).
#. XCPG at 1.9 pF: 393 to 585 mV over the five corners and both loads.
#. An NMOS switch between V1 and Rz and a PMOS switch between X and Cm2, both open in power-down, so that Cm1 and Cm2 keep their charge: the sleep kick fell to 0.7 to 6.2 mV, but the wake kick rose to 473 to 904 mV. The wake bench powers up with PD high, so the capacitors had never been charged, and their free plates settled wherever leakage took them. A free plate's level through a long power-down is set by junction leakage, which no row can hold, so this was not kept.

The fix is the one named for the 1.2 V buffer: a keep-alive bias that holds V1 and X near their working levels through power-down.

Sleep kick across the supply range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Entering power-down, V1 falls by an NMOS VGS (0.87 to 1.0 V) and X rises by 0.25 to 0.30 V, which moves -1.3 pC onto OUT at ss, 3.0 V, -20 C and -0.6 pC at ff, 3.6 V, 85 C. Ck from SLEEP returns a charge that grows with VDD, so one Ck cannot cancel both ends. With Ck at 0.25 pF the kick was 26.7 mV at ff, 3.6 V, 85 C with 20 pF, where SLEEP's edge reached OUT through Ck some 30 ns before X had risen. A 39 kOhm rppd in series with Ck slows its step to X's, the V1 clamp went from 2 to 6 um so that V1 falls first, and Ck is 0.30 pF. The kick is at most 19.2 mV, at ss, 3.0 V, -20 C with 20 pF, which leaves under 1 mV of margin.

Model at the hv corners
~~~~~~~~~~~~~~~~~~~~~~~

The model bench stopped at every hv corner with its pole fit on the edge of its search (f3 at 5 GHz). The fit took A0 as the gain at the sweep's first point, 1 Hz, and f1 as the 3 dB point below it. The hv dominant pole lies at 0.43 to 1.0 Hz, so the fit read A0 about 6 dB low and f1 high, and the upper poles went wrong to make up for it. The fit now takes A0 and f1 from the sweep's first decade, where 1/H = (1 + j f/f1)/A0 holds on either side of f1, and refuses a dominant pole more than a decade below the start. That alone left ff, 3.6 V, 85 C at 24%, because the hv loop holds its gain above the crossing while its phase falls, which two real upper poles cannot do, and a zero only adds lead. The second pole is now a pair with its own quality factor q2, held at most 3. ``model_settling`` reads 2.5 to 8.9% at the hv corners and 0.9 to 4.8% at the 1.2 V corners (was 0.6 to 8.8%). q2 sits on its limit at both hv ss corners, and with a limit of 4 the worst corner read 11.4%, so the limit is a choice of the model, which the open loop's band up to 1.5 times the crossing cannot fix.

Decks run at 3.3 V
~~~~~~~~~~~~~~~~~~

The powerdown and wake decks and the model's wake decks fed IREF from sg13_lv_pmos mirrors, which would hold 3.6 V in the hv runs. They are now sg13_hv_pmos mirrors (16 by 1 um), saturated at ss, 1.14 V, -20 C with 0.29 V of VSD against 0.13 V of VDSAT. The 1.2 V figures at tt_1p20V_27C on the extracted core moved as follows, and the datasheet's rounded figures did not change: wake-up 0.6205 to 0.6248 us with 20 pF and 0.7067 to 0.7112 us with 100 pF, wake kick 218.60 to 218.52 mV and 221.37 to 221.04 mV, sleep kick 8.956 to 8.967 mV and 1.939 to 1.941 mV, and the model bench's transistor wake-up 0.7079 to 0.7091 us.

Output devices at the rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With OUT held at VDD - 0.15 V at 3.0 V, MP carries 158 to 174 uA, because MN stays near its idle current while MP sources the 67.5 uA of the load. MB1 carries only 7 of the branch's 35 uA, so when GP falls and MB1 turns off, MB2's VGS hardly moves and GN stays where it was. MP's VSDAT is then 154 to 174 mV at tt, ss, 85 C and ff, 85 C, up to 24 mV above its 150 mV of VSD (``doc/hv/saturation.rst``). The gain rows at the rails hold with at least 121.6 dB against 60 dB, so the plan's aim of a saturated MP at the rails is missed without a row failing. A floating pair that splits the branch evenly would let MN fall to about half its idle, at the cost of the idle current's setting and the margins above, and was not tried. The 1.2 V buffer shares the behaviour: at 1.14 V with OUT at VDD - 0.15 V, MN stays at 105 to 132 uA, and MP is up to 19.6 mV below VDSAT at ss, 85 C and ff, 85 C (schematic, ``doc/saturation.rst``), with the gain rows at the rails still above 90 dB.

Stress at 3.6 V
~~~~~~~~~~~~~~~

In power-down, and in use at 3.6 V, the PD inverters, the clamps, the switches and the output devices hold the whole supply across their gate or channel, 0.3 V above the 3.3 V for which the kit states its hv parameters. Each of them is at least 0.6 um (NMOS) or 0.5 um (PMOS) long, the lengths of those parameters. Entering power-down, the self-cascoded stack feeds (MS2T, MN4T, MN1T, MS1T) and MB2T see up to 4.01 V across their channels for a few ns, 0.41 V beyond the supply (``doc/hv/stress.rst``).

Records that copied the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stress record first wrote its settle, wake and power-up decks from circuits of its own, and the rail section of the saturation record from its own copy of the swing bench. The copies had already drifted: the stress settle deck fed the supply through 0.5 Ohm and IREF from a mirror leg, where ``benches/settle.sp`` has neither. Both records now take a bench's lines up to its control section (``records.bench_circuit``) and add only their own control lines, and the power-up deck is the wake bench's circuit with PD held low. The settle bench holds its 100 pF itself, so the first run of the new decks stopped, because signoff refuses a load parameter that a deck never uses, and the settle runs now pass no load. The stress figures moved by at most 15 mV (largest VBS 2.834 to 2.849 V, now at 100 pF), and the rail tables did not change.

Mismatch record on a core that is not drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch record ran its offset bench twice, once with ``--schematic`` and once as the configuration gives it, and called the second run the extracted core. For the hv configuration, which lists no layout, both runs were the schematic, and the page would have named one of them extracted. The record now runs the schematic alone where no cell of the configuration has a layout, and takes the supply current and the supply rejection from that run.
