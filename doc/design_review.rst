Design review
=============

The plan was reviewed against the specification and the locked limits before the circuit was drawn up, and the first circuit was reviewed again before its core was drawn. The tables keep each finding with its failing case, its severity, the fix that the circuit carries, and the test or run that covers it. The last column says whether that test exists and what it gave.

Review of the plan
------------------

Figures in this table are from the first schematic, with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 3 22 10 25 20 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Test exists
   * - 1
     - The second stage's signal current enters X, where Cm2 lands, so it passes through gmf. With gm2 = 2 gmf the local loop at X needs gmf > gm2, and the follower has right-half-plane poles, at +3.5 +/- j14.5 MHz with 100 pF and +5.3 +/- j29 MHz with 20 pF at typical in the four-node model.
     - blocks phase_margin, settling, hold
     - gmf is M24, the second stage's cascode, sized as the stronger device (gmf = 2 gm2 by design, 1.65 in the operating point), M21 in moderate and M24 in weak inversion at the same branch current.
     - ``make pz`` at 20 pF and 100 pF, typical, both ratios; hold at every corner
     - Yes. ngspice's pole search fails on this circuit, so the record is the closed-loop peaking: flat as built, 12.7 dB at 10.7 MHz with gm2 = 2 gmf and 100 pF. Hold passes at every corner.
   * - 2
     - The TCFC bound in the budget dropped k, and at ff, 1.32 V, -20 C the stability condition fails.
     - blocks phase_margin at ff_1p32V_m20C
     - Budget at ff_1p32V_m20C, Cp2 from the real output gates, output idle near 100 uA.
     - openloop at ff_1p32V_m20C, both loads
     - Yes. 59.7 degrees at 100 pF and 64.7 at 20 pF; gain margin 5.8 dB at 100 pF, below the plan's 8 dB.
   * - 3
     - At 20 pF the inner current-buffer loop is poorly damped (zeta about 0.2 on the budget's values).
     - risks phase_margin at 20 pF
     - Size on the closed loop at both loads. Cm1 has its rppd nulling resistor, Cm2 was raised to 3.75 pF, and BPC is decoupled to VDD.
     - openloop at 20 pF, every corner; ``make pz``
     - Yes. Phase margin at 20 pF is 60.6 to 68.8 degrees over the five corners, gain margin 15.5 dB or more.
   * - 4
     - The benches pass an oscillating buffer: one crossing with a good margin, and an averaged hold error that centres a limit cycle.
     - phase_margin and hold can pass falsely
     - pm_deg is the worst margin over every 0 dB crossing and gain_margin_db is printed. Hold drives followers at 20 pF and 100 pF, ends with a 10 mV step and takes the largest error over its last 5 us.
     - a planted fault with Cm1 on the mirror diode must fail hold
     - Yes. The bench fixes caught a real oscillation (see the design notes). ``tests/faults/cm1_on_mirror.patch`` lands Cm1 on D1 in the schematic, which the layout script follows because it reads its devices from the netlist, and hold reads 610 mV at typical with it (first circuit).
   * - 5
     - openloop never opens the loop, because INN follows OUT through M1's gate.
     - dc_gain and unity_gain_frequency misread
     - 1 F from INN to the mid-rail source beside the 1 GH inductor.
     - openloop on a known test cell gives the hand-computed gain and crossing
     - Yes. ``tests/test_openloop.py`` runs the bench on three test cells (one crossing; a resonance that adds two later and worse crossings; a notch that makes the first crossing the worst) and on a missing deck, a missing cell and a broken deck.
   * - 6
     - The PMOS diode stack of the class-AB control needs 1.13 to 1.23 V at ss, 1.14 V, -20 C.
     - blocks phase_margin and hold at ss_1p14V_m20C
     - Both diodes, MB1 and MP in weak inversion, the lower diode and MB1 in their own n-wells.
     - hold and openloop at ss_1p14V_m20C, printing the stack sink's VDS
     - Yes. The sink keeps 174 mV (``pstack_sink_vds_mv``) and hold passes there.
   * - 7
     - The pair-plus-tail budget is below what the kit gives, and a tail in triode costs DC supply rejection.
     - risks psrr_dc and hold at ss_1p14V_m20C
     - 0.545 V budget, pair L of 1 um, a long, wide tail in weak inversion.
     - psrr and hold at ss_1p14V_m20C, printing the tail's VSD
     - Yes. The tail keeps 123 mV (``tail_vsd_mv``). DC supply rejection is 61.0 dB there, 1 dB above its limit, the smallest margin of any row.
   * - 8
     - A unity-gain frequency of 5 MHz at typical leaves about 3.1 MHz at ss, 1.14 V, 85 C.
     - risks unity_gain_frequency
     - About 5.5 MHz at typical with Cm1 near 3.2 pF.
     - openloop at ss_1p14V_85C
     - Yes. 5.24 MHz at typical with Cm1 of 3.3 pF, 3.85 MHz at ss_1p14V_85C.
   * - 9
     - The devices under the output gates run out of room at ff, 1.32 V, 85 C.
     - risks dc_gain at ff_1p32V_85C and the rail rows
     - M23 and M24 in weak inversion, the GN sink a single long NMOS, output lengths that keep VSG(MP) and VGS(MN) at 0.3 V or more.
     - swing and openloop at the ff corners, printing the VDS margins of M23, M24 and the sink
     - Yes. At ff_1p32V_85C the hold bench gives M23 223 mV, M24 156 mV and the GN sink 307 mV. VSG(MP) is 0.38 V and VGS(MN) 0.31 V. The rail rows give 85 dB or more.
   * - 10
     - The planned n-well fault cannot fail hold, so its fault entry would fail sign-off.
     - faults check fails
     - Plant Cm1 on the mirror diode, which fails hold at every corner, and a halved tail mirror, which moves the unity-gain frequency and the model's settling.
     - ``signoff run`` with both ``[[fault]]`` entries
     - Yes. Both are ``[[fault]]`` entries of ``signoff/hiprailbuffer.toml``. The Cm1 fault must fail ``spec:hold``. ``tests/faults/halved_tail.patch`` draws the tail mirror diode twice as wide and must fail ``spec:unity_gain_frequency``: 2.63 MHz at typical and 1.93 MHz at ss_1p14V_85C on a patched copy, and it moves the model's settling at typical from 0.255 to 0.470 us.
   * - 11
     - A 60 us power-up in each of 50 mismatch samples is too slow for CI.
     - CI time
     - The offset bench ramps the supply in 1 us and runs 10 us. Only hold runs the full power-up.
     - CI time recorded in the README
     - Yes. The whole ``make test`` in a clean clone took 27 s on 8 cores, with 86 ngspice runs, for the first circuit. With the extracted core, the model bench and both circuit faults it took 3 min 59 s on commit 9c4e6d7.

Review of the first circuit
---------------------------

The first circuit met every row at the five corners. It was run at the crossings that the specification's ranges allow, at other loads, through power-up and large steps, and over mismatch, and the findings below are the margins that extraction, mismatch or a user's load would take away. Figures in the last column are from the extracted core with the bias block's schematic, unless a row says otherwise, and come from the records that ``make crossings``, ``make saturation`` and ``make mismatch`` write under ``doc/``.

.. list-table::
   :header-rows: 1
   :widths: 3 22 10 25 20 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Test exists
   * - 12
     - Gain margin with 100 pF of 5.25 dB at ff, 1.32 V, -20 C with res wcs and cap bcs, and 5.29 dB at ss, 1.14 V, -20 C with bcs passives. Extraction adds capacitance on X, GP and GN.
     - risks phase_margin and hold on the extracted core
     - MP, MN and their replicas at L = 0.2 um, 5% more stack current, Cm1 4.06 pF, Cm2 5.05 pF, Rz 2.7 kOhm. The project holds at least 8 dB and 55 degrees with 100 pF at every corner and crossing.
     - openloop at 20, 100 and 150 pF at the five corners and four crossings (``make crossings``)
     - Yes. With 100 pF the gain margin is at least 9.37 dB and the phase margin at least 55.8 degrees.
   * - 13
     - Heavier loads lose phase margin, and 470 pF oscillates.
     - no row; the user's load range
     - The fix of 12. The stable load range at each corner goes in the datasheet.
     - openloop at 150 pF in ``make crossings``; 0 and 200 pF with the datasheet
     - Yes. At 150 pF the phase margin is at least 53.4 degrees (ff, 1.14 V, 85 C, bcs) and the gain margin at least 6.9 dB (ss, 1.14 V, -20 C, bcs). ``make datasheet-records`` adds 0 and 200 pF at the five corners: the phase margin stays at least 51.6 degrees, and the gain margin falls to 6.1 dB at 200 pF at ff, 1.32 V, -20 C. The datasheet states the range.
   * - 14
     - DC supply rejection of 61.0 dB at ss, 1.14 V, -20 C, 1 dB above its limit.
     - risks psrr_dc on the extracted core and in mismatch
     - Tail and BP diode twice as wide, pair 80 um at L = 1 um, so the tail leaves the edge of saturation. The project holds at least 63 dB.
     - psrr at every corner and crossing; 20 mismatch samples at ss, 1.14 V, -20 C (``make mismatch``)
     - Yes. At least 67.6 dB at every corner and crossing, and at least 64.7 dB over the 20 samples.
   * - 15
     - The pair's VSG plus the tail's VDSAT is 562 mV at ss, 1.14 V, -20 C, against 570 mV.
     - risks hold in mismatch; input range
     - The wider pair and the wider tail of 14. The budget is 545 mV.
     - ``make saturation``, which prints this sum
     - Yes. 414 mV plus 109 mV is 523 mV. The input range at each corner comes with the datasheet.
   * - 16
     - M24 below VDSAT at ff, 85 C; MS1 and M23 close to it at ss, 1.14 V, -20 C.
     - risks dc_gain and the TCFC path at the hot fast corner
     - BN reference at half density, XMP3 0.6 um wide.
     - VDS - VDSAT of every device at every corner and crossing (``make saturation``, schematic operating point)
     - Yes. No device below VDSAT. The smallest margins are M24 15 mV (ff, 1.14 V, 85 C), M23 19 mV and MS1 46 mV (ss, 1.14 V, -20 C).
   * - 17
     - Supply current of 231.7 uA at ff, 1.32 V, 85 C, and a mismatch spread at typical.
     - none for the row, which is stated at typical; the datasheet must state both
     - None in the circuit. The spread comes from the 1/24 replicas of the output devices.
     - hold at every corner and crossing; 20 mismatch samples at typical and at ff, 1.32 V, 85 C
     - Yes. 192.6 uA at typical and 260.6 uA at ff, 1.32 V, 85 C. Over mismatch at typical the sigma is 11.6 uA and one of 20 samples reads 222.6 uA, above the 220 uA that the row states for the nominal part.
   * - 18
     - The pole-record script named a variable that does not exist on an ngspice failure.
     - a failure would be misreported
     - It reports the return code it received.
     - ``benches/pz.py`` run once on a copy with a broken deck
     - Yes. It stopped with "gmf_2gm2 20p: ngspice exited 1".
