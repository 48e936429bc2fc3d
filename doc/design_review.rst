Design review
=============

The plan was reviewed against the specification and the locked limits before the circuit was drawn up. The table keeps each finding with its failing case, its severity, the fix that the circuit carries, and the test or run that covers it. The last column says whether that test exists and what it gave. Figures are from the schematic.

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
     - The second stage's signal current enters X, where Cm2 lands, so it passes through gmf. With gm2 = 2 gmf the local loop at X needs gmf > gm2, and the follower has right-half-plane poles.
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
     - Partly. The bench fixes exist and caught a real oscillation (see the design notes). The planted fault is not built and stands in ``signoff/pending``.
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
     - No. Both faults stand in ``signoff/pending``.
   * - 11
     - A 60 us power-up in each of 50 mismatch samples is too slow for CI.
     - CI time
     - The offset bench ramps the supply in 1 us and runs 10 us. Only hold runs the full power-up.
     - CI time recorded in the README
     - Yes. The whole ``make test`` in a clean clone took 27 s on 8 cores, with 86 ngspice runs.
