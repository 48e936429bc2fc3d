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
     - ``records/pz.py`` run once on a copy with a broken deck
     - Yes. It stopped with "gmf_2gm2 20p: ngspice exited 1".

Review of the drawn core and the model
--------------------------------------

The signed-off buffer was reviewed as netlists, layout and model, and run outside CI. Findings 19 to 27 were repaired with the drawn core, and findings 28 to 31 (the known answers of the model and of the settle, psrr, hold and swing benches) with the power-down step, because the model changed there. Figures in the last column are from the extracted core with the bias block's schematic unless a row says otherwise, and those of rows 19 to 27 are from the circuit before power-down.

.. list-table::
   :header-rows: 1
   :widths: 3 22 10 25 20 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Done, and what it gave
   * - 19
     - Idle current of MP and MN from 65.8 uA (ss, 1.14 V, -20 C) to 171.8 uA (ff, 1.32 V, 85 C) around 110.1 uA, and supply current up to 260.6 uA, because the stack sinks copied BN at the wrong VDS.
     - the part's current over PVT and its yield
     - Self-cascode pairs for every BN copy and for the stack sinks MS1 and MS2 (MS2 from a new line BPS), MB2 self-cascoded, MN and MD3 at L = 0.3 um with MD3 in two fingers, idle current lowered to about 96 uA (``doc/design_notes.rst``). Rows ``supply_current_corners`` and ``supply_current_spread`` in ``signoff/hiprailbuffer.toml``.
     - ``make saturation``; hold at every corner; ``make mismatch``
     - Yes. Idle current 96.3 uA at typical, 81.1 uA (-15.8%) at ss, 1.14 V, -20 C to 115.1 uA (+19.5%) at ff, 1.32 V, 85 C, and within that at every crossing (schematic operating point). Supply current 171.9 to 204.1 uA over the corners (``make datasheet-records``). Over 50 samples at typical, mean plus three sigma is 212.7 uA (183.6 + 3 x 9.71 uA), and 212.2 uA over 200 samples.
   * - 20
     - BN overshoots a 10% IREF step by 55 to 58% and its transfer peaks near 100 MHz.
     - a feedback loop without shown stability
     - 1 pF of cap_cmim on IREF (XCR) in the bias block.
     - bench ``bias_step`` and row ``bias_overshoot`` at every corner, source capacitance 0 and 1 pF
     - Yes. Overshoot 5.5 to 9.1% with no source capacitance (largest at ff, 1.32 V, 85 C) and 0.18 to 0.63% with 1 pF, against 10%.
   * - 21
     - The record for gm2 = 2 gmf ran at 1.69 with devices out of saturation.
     - the specification's k = 2 departed from without valid evidence
     - A variant at the literal ratio, kept as ``records/variants/literal_ratio.patch`` and run by ``make ratio`` on a copy.
     - ``make ratio`` (``doc/ratio.rst``, schematic)
     - Yes. The variant reaches gm2/gmf = 1.88 to 2.01 with every device that must be saturated above VDSAT at every corner, but with 100 pF its phase margin is negative at 4 of 5 corners and its gain margin negative at all 5, so it is not adopted. The datasheet cites that page for the built ratio (0.50 to 0.54).
   * - 22
     - 200 pF at the crossing ss, 1.14 V, -20 C with bcs passives gave 50.4 degrees and 5.0 dB, while the datasheet claimed 0 to 200 pF.
     - a datasheet claim that a crossing breaks
     - Cm1 to 4.55 pF and Cm2 to 6.9 pF after four recorded attempts; rows ``gain_margin`` (8 dB at 100 pF), ``load_range_phase_margin`` and ``load_range_gain_margin`` (50 degrees and 6 dB from 0 to 200 pF) at the five corners; ``make crossings`` runs 0, 20, 100, 150 and 200 pF.
     - ``make crossings``; the three rows in CI
     - Partly. From 0 to 150 pF at every corner and crossing the phase margin is at least 53.3 degrees and the gain margin at least 7.89 dB, and at 200 pF the five corners give at least 50.9 degrees and 6.35 dB. Two crossings miss at 200 pF: 5.92 dB at ff, 1.32 V, -20 C with wcs resistors and 49.6 degrees at ff, 1.14 V, 85 C with bcs passives. This stays in ``signoff/pending``.
   * - 23
     - The pair's tracks were sorted by name, so INP carried 44.0 fF against INN's 38.2 fF, and 23.0 fF against 10.8 fF to TAIL.
     - systematic offset and common-mode turned differential
     - Track order mirrored between the pair's rows and halves, with the INP and INN spines side by side.
     - ``make pair-caps`` (``layout/pair_caps.py`` on the extracted netlist, with its known-answer tests in ``tests/test_pair_caps.py``), run by ``make test``
     - Yes. INP 20.60 fF and INN 20.58 fF (0.05% apart), each 10.59 fF to TAIL (0.00% apart).
   * - 24
     - Pair dummies across a diffusion break at another pitch, no dummies for M3/M4, and the replicas MD1 and MD3 at the ends of their rows.
     - offset and idle-current mismatch
     - One-finger dummies on TAIL at each end of both pair rows, in the row's diffusion at its pitch, one-finger VSS dummies at each end of both mirror rows, and MD1 and MD3 in the middle of MP's and MN's rows. The script stops when a replica's finger width or L differs from its device's.
     - LVS; ``make mismatch``
     - Yes. LVS matches 29 devices and 10 ports. The offset sigma over 200 samples is 0.650 mV extracted (95% interval 0.592 to 0.721 mV) against 0.653 mV on the schematic.
   * - 25
     - A 50-sample offset sigma read as a layout gain, and builds that differed only in the GDS timestamps.
     - a statistic read as a design result
     - GDS written without timestamps; ``make mismatch`` gives each sigma over 200 samples with its 95% interval.
     - ``make test-layout-hash``; ``make mismatch``
     - Yes. Two builds give one sha256. The 50-sample extracted sigma is 0.676 mV (0.565 to 0.842 mV), inside the 200-sample interval.
   * - 26
     - The layout picture was one commit stale.
     - the datasheet shows another layout
     - ``make layout-plot`` redraws it from the built GDS, with the MIM plates as outlines so the array under them shows.
     - ``make layout-plot``
     - Yes. Redrawn from the GDS of the final layout.
   * - 27
     - A core of 20,029 um2, with the MIMs in a column of their own.
     - area
     - Cb, Cm1 and Cm2 stacked over the device array, with the Metal5 bottom plates of Cm1 and Cm2 on OUT. The script reads every device from the netlist and leaves 9 um by 7 um beside the second band for the power-down clamps.
     - goal ``hiprailbuffer_core.area_um2`` at most 11,000 um2 in ``signoff/hiprailbuffer_core.toml``
     - Yes. 9302 um2 (67.7 um by 137.4 um), DRC clean, LVS matched, ``layout/rules.py`` clean, and the layout fault caught by LVS.
   * - 28
     - The model's tests still passed with f2, f3 or the direct supply path's corner doubled, because the single-pole setting put f2 and f3 at 1e11 and the supply test read only peak and end.
     - the model's own tests cannot catch a factor of 2
     - Known answers in ``tests/test_model.py``: f2, then f3, at the unity-gain frequency of a single-pole loop gives a damping of 0.5 and 16.3% overshoot, checked within 1% of it, and a supply step with the loop out of the way is read at one time constant of the direct path's corner.
     - ``make test-model``; three mutated copies of the model, each run once against the tests
     - Yes. 16.3039% against 16.3034% worked out, and 9.1983 mV against 9.1970 mV at one time constant. With f2 doubled the overshoot read 4.32% and the f2 test failed, with f3 doubled the f3 test failed the same way, and with the supply corner doubled the corner test read 3.38 mV against 9.20 mV. The mutants were copies outside the project.
   * - 29
     - The supply-path fit test made its data with the fit's own function, and the model bench never ran the model with VDD moving.
     - fit and model can drift apart unseen
     - The fit is checked against an expression written in the test, and a sine on the model's VDD is compared with the fit at 10 kHz, 100 kHz and 1 MHz. The model bench prints the model's own supply rejection at 100 kHz (``model_psrr_100k_db``).
     - ``make test-fit``, ``make test-model``; the model bench at the five corners
     - Yes. The sine agrees within 0.1% and 0.1 degree at each frequency. At the five corners the model's own figure is within 0.31 dB of the transistors' (R7, extracted).
   * - 30
     - Settling agreed within 8.7%, but the overshoot was 4.37 mV against 7.97 mV at typical, and halving the slew rates or doubling f1 still passed.
     - the agreement is carried by slewing, not the small-signal tail
     - The model bench prints the overshoot of both, their 1% settling and the RMS difference of their error waveforms (``settle_rms_mv``), and the datasheet states them.
     - the model bench at the five corners (datasheet, R7)
     - Yes. The figures are in the datasheet's model section. The model still overshoots about 2 points less than the transistors.
   * - 31
     - The settle, psrr, hold and swing decks, and the model bench, had no committed known-answer test.
     - a measurement that the project writes is product code
     - Ideal test cells in ``tests/cases/`` run through the settle, psrr, hold, swing, powerdown and wake decks, each with an answer worked out by hand, and the model bench is fed mismatched steps, missing variables and files, and decks that write no data.
     - ``make test-benches``, ``make test-model`` (``tests/test_model_bench.py``)
     - Yes. Every figure agrees with its hand answer within 0.5 ns, 0.01 dB, 1 uV or 0.03 mV, the hold cases pick the worst in both orders, and each missing or garbled input fails.

Review of the power-down plan
-----------------------------

The plan for power-down was reviewed by reading and by hand calculation against the built circuit before the clamps were added. Figures in the last column are from the extracted core with the bias block's schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 3 22 10 25 20 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Done, and what it gave
   * - 32
     - With IREF risen to VDD and BN clamped, the follower XMF would sit at VGS = VDS = VDD and carry 0.15 to 0.3 mA into the clamp.
     - blocks the power-down current
     - A PMOS switch XMSW in series with the IREF pin and an NMOS pull-down XMPI on the inner reference node, which also parks the damping capacitor XCR at VSS.
     - the powerdown bench at every corner; the fault ``tests/faults/iref_switch_closed.patch``
     - Yes. The power-down current is 12.4 nA at typical and 0.34 uA at ff, 1.32 V, 85 C. With the switch left closed the current at typical is 5.07 uA (schematic, on a patched copy), so the fault fails the 1 uA row.
   * - 33
     - Clamping GP and GN while PG and NG stay biased would pass 0.6 to 0.9 mA between the clamps through MB1 and MB2.
     - blocks the power-down current and the wake kick
     - PG is clamped to VDD and NG to VSS with GP and GN, and all four are released together.
     - the powerdown and wake benches
     - Yes for the current. At wake-up the same pair dumped GP's charge into GN, because PG settled before GP. Gate capacitors on PG and NG (XCPG, XCNG) fixed that (``doc/design_notes.rst``).
   * - 34
     - A release of the output after the bias would open the loop and kick OUT by about 0.1 V.
     - blocks the wake kick
     - No delayed release. Every line is released together, V1 is parked at VSS and X at VDD through M24 with BPC at VSS.
     - the wake bench at 20 pF and 100 pF, every corner
     - Partly. The loop stays closed and the buffer wakes in 0.52 to 0.85 us, but OUT still kicks by 181 to 259 mV, because V1 parked at VSS leaves Cm1 short of about 1.6 pC, which the loop returns through the output. The plan's charge budget covered entering power-down only. ``wake_kick`` stays in ``signoff/pending`` (``doc/design_notes.rst``).
   * - 35
     - A cascode in the reference leg of the stack feeds does not fit at ss, 1.14 V, -20 C.
     - blocks the idle-current target
     - Self-cascode pairs for the stack feeds, as built with the drawn core.
     - ``make saturation``
     - Yes. The idle current is within -15.8% and +18.8% of typical over the corners and crossings (schematic, ``doc/saturation.rst``).
   * - 36
     - A delayed release from a slow ramp into a plain inverter could cross its threshold twice under the supply ripple.
     - a risk to the wake kick in use
     - No delayed release. PD drives two plain inverters, whose outputs switch within a few ns.
     - ``make wake-records`` with the 50 mV, 10 MHz ripple on VDD
     - Yes. The record is in ``doc/wake.rst``.

Review of the sg13_hv plan and of the repaired core
---------------------------------------------------

Row 37 and the hv parts of rows 38 and 39 belong to the sg13_hv variant, whose figures are from its schematics with estimated wire loads (``signoff run signoff/hiprailbuffer_hv.toml`` and the hv records).

.. list-table::
   :header-rows: 1
   :widths: 3 22 10 25 20 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Done, and what it gave
   * - 37
     - A deck that includes ``circuit/hiprailbuffer.sp`` before an hv block of the same name runs the 1.2 V block under the hv supply, because ngspice keeps the first of two ``.subckt`` definitions and only warns.
     - high: an hv figure taken from the 1.2 V circuit, silently
     - The blocks inside the hv leaf cells are ``input_stage_hv``, ``second_stage_hv``, ``classab_control_hv`` and ``output_stage_hv``. The leaf cells keep the names and ports of the 1.2 V cells, so every deck serves both variants.
     - ``make test-hv-names`` (``tests/test_hv_names.py``)
     - Yes. It passes on ``circuit/hv/`` and fails on fixture folders with an unsuffixed block, a missing leaf cell, an include from outside the folder, an empty folder and a missing folder.
   * - 38
     - In power-down BPC is clamped to VSS, and its PMOS diode XMP3 from VDD would sit at VSG = VDD and carry 24.6 uA into the clamp.
     - blocks the power-down current
     - A PMOS switch XMSP3 in series with XMP3's source, off in power-down.
     - the powerdown bench at every corner, both variants; the hv fault ``tests/faults/hv_bpc_switch_phase.patch``
     - Yes. 12.4 nA at typical, 0.34 uA at ff, 1.32 V, 85 C. In hv, where an hv diode clamped across 3.3 V would carry about 100 uA, XMSP3 is 4 by 0.5 um: 28 pA at typical and 3.5 nA at ff, 3.6 V, 85 C. With XMSP3 gated by SLEEPB instead of SLEEP the hv buffer draws 74.8 uA in power-down at typical (schematic, on a patched copy), so the fault fails the 1 uA row.
   * - 39
     - Entering power-down, V1 falls and X rises while the output stage is off, and OUT moves by about -21 mV at 20 pF.
     - blocks the sleep kick
     - The charge budget is written per corner by ``make saturation``, Ck of 0.25 pF from SLEEP to OUT returns part of it, and the GN clamp is stronger than the GP clamp, so GP's rise cannot lift GN through MB2.
     - the wake bench at 20 pF and 100 pF, every corner; the kick budget in ``doc/saturation.rst``
     - Yes. The sleep kick is at most 15.0 mV, at ss, 1.14 V, -20 C with 20 pF. In hv the charge is -1.3 to -0.6 pC over the corners, while Ck's charge grows with VDD, so Ck (0.30 pF) is fed through 39 kOhm to match X's 30 ns rise and the V1 clamp is 6 um. The hv sleep kick is at most 19.2 mV, at ss, 3.0 V, -20 C with 20 pF (``doc/design_notes.rst``, "Sleep kick across the supply range").
   * - 40
     - The core's GDS held cells named after the kit's PCells, which a chip assembly merges with another macro's.
     - the macro cannot be placed beside another
     - The layout script turns every PCell variant into a static cell named ``hiprailbuffer_core_<pcell>_<n>`` and stops if any cell lacks the prefix.
     - ``make test-cell-names``
     - Yes. The built core and a macro of bare kit cells share no cell name, and a copy with one cell renamed back to ``cmim`` is caught.
   * - 41
     - The unity-gain frequency with 100 pF at ss, 1.14 V, 85 C was 3.09 MHz, 3% over the specification's 3 MHz.
     - a specification row with 3% margin
     - Cm1 from 4.55 to 4.0 pF and the row ``ugf_margin`` of at least 3.3 MHz at every corner. The project's load-range aim up to 200 pF yields, as planned. A larger Rz for the phase margin at ff, 1.32 V, 85 C was tried and not kept, because the model's settling then missed its locked row.
     - ``ugf_margin`` in CI; ``make crossings``
     - Yes. 3.41 MHz at ss, 1.14 V, 85 C. The phase margin with 100 pF at ff, 1.32 V, 85 C fell from 56.6 to 51.0 degrees, and with 150 pF to 47.5 degrees, so ``load_range_phase_margin`` and ``load_range_gain_margin`` stand in ``signoff/pending``.
   * - 42
     - The datasheet stated the load range, INP's source, PD's edges and the short PD pulse without the benches' conditions.
     - a user misled
     - Each statement names its condition and its failing case.
     - none
     - No test reads the documents.
