hiprailbuffer datasheet
=======================

hiprailbuffer is a class-AB, three-stage unity-gain buffer with a rail-to-rail output, built from IHP SG13G2 low-voltage (sg13_lv) devices. You use it to hold the mid-rail common mode of a receiver's I/Q baseband while it drives 100 pF of distributed decoupling in parallel with 20 kOhm. It runs from 1.14 to 1.32 V, a supply that it shares with digital logic, over -20 to 85 C, and it rejects that supply's noise by at least 59.6 dB at 100 kHz at every corner of the specification. Its frequency compensation is transconductance with capacitances feedback (TCFC), with gmf as the second stage's cascode.

Block diagram
-------------

::

              V1            X   M24 (gmf)  GP               OUT
   INP ──┐ ┌───────┐   ┌──────────────┐   ┌───────────┐   ┌────────┐
         ├─┤ input ├─┬─┤ second stage ├─┬─┤ class-AB  ├─┬─┤ MP, MN ├──┬── OUT
   INN ──┘ │ stage │ │ │ M21..M24     │ │ │ control   │ │ └────────┘  │
           └───────┘ │ └──────┬───────┘ │ └───────────┘ GN            │
                     │        X         GP                              │
                     │        └────────────── Cm2 (5.05 pF) ────────────┤
                     └── Rz (2.7 kOhm) ── Cm1 (4.06 pF) ────────────────┘
     IREF (5 uA) ── hiprailbuffer_bias ── BP, BN, BPC, BNC to every stage

=====================  ===================  ===================================================================
Block                  File                 Function
=====================  ===================  ===================================================================
Bias distribution      hiprailbuffer_bias   takes 5 uA at IREF and makes BP, BN, BPC and BNC for every stage
Input stage            input_stage          PMOS pair (80 um / 1 um) on a 10 uA tail, NMOS mirror load, pair n-well on its sources
Second stage           second_stage         common-source M21 with the cascode M24, which is gmf, and Cm2 on M24's source (X)
Class-AB control       classab_control      floating pair MB1, MB2 between GP and GN, biased by translinear diode stacks
Output stage           output_stage         common-source MP (96 um / 0.2 um) and MN (30 um / 0.2 um), idle at 110 uA
=====================  ===================  ===================================================================

The outer Miller capacitor Cm1 with its rppd nulling resistor Rz runs from OUT to V1 and sets the dominant pole. Cm2 runs from OUT to X, the source of M24, so the second stage's cascode feeds the output's signal back as a current. GP is referred to VDD and GN to VSS, which is what gives the output stage its supply rejection. The four amplifier blocks form the drawn core, ``hiprailbuffer_core``. The bias block is not drawn yet.

Ports
-----

=====  =========  ===============================================================
Port   Direction  Use
=====  =========  ===============================================================
VDD    supply     1.14 to 1.32 V
VSS    supply     ground
INP    input      non-inverting input, at mid-rail in use
INN    input      inverting input, tied to OUT for the follower
OUT    output     drives 100 pF and 20 kOhm
IREF   input      5 uA sunk from VDD into the bias block
=====  =========  ===============================================================

Using the buffer
----------------

Tie INN to OUT and drive INP with the voltage that OUT must hold, normally VDD/2 from a divider or a reference. Feed IREF with 5 uA from a current reference. The benches use a 5 uA source with 10 MOhm across it. The buffer has no power-down pin and no self-biased loop, so it starts whenever VDD and IREF are present. The hold bench ramps VDD and IREF up in 10 us, and the follower settles into its held state at every corner.

Keep INP within the input range below. The output swings from rail to rail, but the PMOS input pair stops following between 256 and 405 mV below VDD, depending on the corner. The load may be any capacitance from 0 to 200 pF. Above 100 pF the gain margin thins, as the stability table shows.

Operating conditions
--------------------

================================  ========================================================
Condition                         Range
================================  ========================================================
Supply VDD                        1.14 to 1.32 V
Temperature                       -20 to 85 C
Reference current IREF            5 uA
Load                              100 pF to VSS in parallel with 20 kOhm to mid-rail
Stable load capacitance           0 to 200 pF (phase margin at least 51.6 deg)
Input range at mid-rail use       see the input range table, which covers VDD/2 at every corner
================================  ========================================================

The specification's five corners are the conditions under which every row below is judged:

=============  =======  =======  ========  =========  =========
Corner         Process  VDD (V)  Temp (C)  Resistors  Capacitors
=============  =======  =======  ========  =========  =========
tt_1p20V_27C   tt       1.20     27        typical    typical
ss_1p14V_m20C  ss       1.14     -20       wcs        wcs
ss_1p14V_85C   ss       1.14     85        wcs        wcs
ff_1p32V_m20C  ff       1.32     -20       bcs        bcs
ff_1p32V_85C   ff       1.32     85        bcs        bcs
=============  =======  =======  ========  =========  =========

Where the figures come from
---------------------------

Every figure carries a tag that says what was simulated:

- **extracted**: the core's netlist as signoff extracts it from the drawn layout, with the bias block simulated from its schematic and 5 fF of estimated wire load on each of its four lines. signoff labels such a run "met on the schematic", because one cell of the bench is still a schematic.
- **schematic**: both blocks from their schematics.
- **model**: the real-number model of ``model/``, fitted at the same corner.

Each figure also names the run that made it:

===  ========================================================================================================
Run  Command
===  ========================================================================================================
R1   ``signoff sim signoff/hiprailbuffer.toml BENCH --corner tt_1p20V_27C`` (``make bench-BENCH``)
R2   ``make crossings``, which writes ``doc/crossings.rst`` (openloop, hold, psrr and swing at every corner)
R3   ``signoff sim signoff/hiprailbuffer.toml BENCH --corner CORNER`` at each of the five corners
R4   ``make datasheet-records``, which writes ``doc/operating_range.rst``
R5   ``make mismatch``, which writes ``doc/mismatch.rst`` (20 fixed-seed samples)
R6   ``signoff run signoff/hiprailbuffer_core.toml`` (DRC, LVS, extraction, area and the core's row), and its openloop bench at typical
R7   ``signoff sim signoff/hiprailbuffer.toml model --corner CORNER`` at each of the five corners
R8   R7 at tt_1p20V_27C on a copy of the project with ``tests/faults/halved_tail.patch`` applied
R9   ``make plots`` and ``make layout-plot``, which draw the plots from runs at tt_1p20V_27C
R10  ``make pz``, the closed follower's peaking for both second-stage ratios at typical
===  ========================================================================================================

The devices and connections of the circuits and the layout script are those of commit 63c41da for every run. R1 to R6 were run on that commit or later ones that changed no circuit, bench figure or layout, and R7 after the model was added. ``.ci/run`` runs ``signoff run`` on both configurations, which repeats every row at every corner, and on commit 9c4e6d7 it gave the same figure for every row as the tables here, with SIGNOFF PASS for both.

Electrical characteristics
--------------------------

The follower drives 100 pF and 20 kOhm from a 1 kOhm source at every corner, unless the row states another load. Typical is tt, 1.2 V, 27 C. Worst is the worst of the five corners.

=================================================  ===============  =============  ======================  ==================  =========  ==========
Row                                                Limit            Typical        Worst                   Worst corner        Tag        Run
=================================================  ===============  =============  ======================  ==================  =========  ==========
Follower error at mid-rail (hold)                  at most 1 mV     0.097 mV       0.177 mV                ss_1p14V_m20C       extracted  R1, R2
Supply current, IREF included (supply_current)     at most 220 uA   192.6 uA       typical only            tt_1p20V_27C        extracted  R1
Open-loop DC gain, 100 pF (dc_gain)                at least 85 dB   97.1 dB        95.0 dB                 ss_1p14V_85C        extracted  R1, R2
Unity-gain frequency, 100 pF                       at least 3 MHz   4.77 MHz       3.48 MHz                ss_1p14V_85C        extracted  R1, R2
Phase margin, 20 pF                                at least 50 deg  63.8 deg       59.1 deg                ff_1p32V_85C        extracted  R1, R2
Phase margin, 100 pF                               at least 50 deg  61.3 deg       56.2 deg                ff_1p32V_85C        extracted  R1, R2
Gain margin, 100 pF (no row)                       none             12.7 dB        10.4 dB                 ff_1p32V_m20C       extracted  R1, R2
Supply rejection at DC (psrr_dc)                   at least 60 dB   70.5 dB        67.6 dB                 ss_1p14V_m20C       extracted  R1, R2
Supply rejection at 100 kHz (psrr_100k)            at least 26 dB   63.4 dB        59.6 dB                 ss_1p14V_85C        extracted  R1, R2
0.1% settling, 0.2 V step onto mid-rail            at most 1.5 us   0.271 us       0.372 us                ss_1p14V_85C        extracted  R1, R3
Gain, output at 0.15 V, VDD 1.14 V                 at least 60 dB   90.4 dB        86.5 dB                 ff, 85 C            extracted  R1, R2
Gain, output at VDD - 0.15 V, VDD 1.14 V           at least 60 dB   96.2 dB        91.5 dB                 ff, 85 C            extracted  R1, R2
Offset sigma, 50 samples (offset_sigma)            at most 2 mV     0.614 mV       typical only            tt_1p20V_27C        extracted  R1
Offset sigma, 50 samples                           at most 2 mV     0.797 mV       typical only            tt_1p20V_27C        schematic  R1 with ``--schematic``
Core phase margin, 20 pF and 100 pF                at least 50 deg  61.3 deg       56.2 deg                ff_1p32V_85C        extracted  R6
Model settling against the transistors             within 15%       6.1%           8.7%                    ss_1p14V_m20C       model      R7
Input noise at 100 kHz, nV/rtHz (stretch)          at most 40       23.9           28.5                    ss_1p14V_85C        extracted  R1, R3
Output ripple, 50 mV 10 MHz on VDD (stretch)       at most 3 mVpp   36.4 mVpp      typical only, missed    tt_1p20V_27C        extracted  R1
=================================================  ===============  =============  ======================  ==================  =========  ==========

The gain rows at 0.15 V from each rail are judged at 1.14 V, so their corners are ss and ff at 85 C and at -20 C, all at 1.14 V. The offset row is the sigma of the signed offset over 50 fixed-seed mismatch samples at typical. The noise figure includes the 4.1 nV/rtHz of the bench's 1 kOhm source. Every row except the stretch ripple row is met at every corner it states.

Over 20 mismatch samples at typical (R5, extracted) the follower error has a mean of 0.80 mV, and 7 of the 20 samples read above 1 mV, the largest 1.7 mV. Each sample's error includes its own input offset, which the offset row judges, while the hold row judges the nominal part.

The ripple row is a stretch row and is missed. A 50 mV, 10 MHz square on VDD through 1 Ohm puts 36.4 mVpp on OUT at typical, against 3 mVpp. Above the unity-gain frequency the loop no longer corrects GP, and MP's VSG follows the supply through the floating class-AB pair, so MP drives the supply step into the load. Meeting it needs a supply-referred drive of GP, which is a change of architecture (see ``doc/design_notes.rst``).

Supply current
--------------

The supply current includes the 5 uA of IREF. It is taken from the hold bench, with the follower at mid-rail into the full load (tag extracted, run R4).

=============  ========
Corner         IDD (uA)
=============  ========
tt_1p20V_27C   192.6
ss_1p14V_m20C  142.9
ss_1p14V_85C   176.4
ff_1p32V_m20C  226.2
ff_1p32V_85C   260.6
=============  ========

The specification's row (at most 220 uA) states typical only. Over 20 mismatch samples (R5) the supply current at typical has a mean of 191.3 uA and a sigma of 11.6 uA, and ranges from 178.4 to 222.6 uA, so 1 sample of 20 is above 220 uA. At ff, 1.32 V, 85 C the mean is 258.6 uA with a sigma of 14.4 uA. The spread comes from the output idle current, which the translinear loops copy from 1/24 replicas of MP and MN.

Input range
-----------

The input range is the span around mid-rail over which the follower holds OUT within 1 mV of the input, from a DC sweep of the input in 1 mV steps with the full load (tag extracted, run R4). The 1 mV includes the systematic offset, but no mismatch.

=============  ==============  ===============  ====================
Corner         Lowest (mV)     Highest (mV)     Below VDD (mV)
=============  ==============  ===============  ====================
tt_1p20V_27C   111             862              338
ss_1p14V_m20C  90              735              405
ss_1p14V_85C   146             790              350
ff_1p32V_m20C  89              1007             313
ff_1p32V_85C   142             1064             256
=============  ==============  ===============  ====================

Both ends are set by the input stage. At the top, the tail leaves saturation as the pair's sources rise toward VDD. At the bottom, the pair leaves saturation because its drains sit at the VGS of the NMOS mirror. Mid-rail lies inside the range at every corner, with at least 165 mV to spare at ss, 1.14 V, -20 C. At that corner the pair's VSG plus the tail's VDSAT is 523 mV, inside the project's budget of 545 mV and the specification's 0.57 V (``doc/saturation.rst``, schematic).

Stability against load
----------------------

Phase margin and gain margin come from the openloop bench, which loads the output with 20 kOhm and the capacitance shown (tag extracted, run R4). Each cell gives the phase margin in degrees and the gain margin in dB.

=============  ============  ============  ============  ============  ============
Corner         0 pF          20 pF         100 pF        150 pF        200 pF
=============  ============  ============  ============  ============  ============
tt_1p20V_27C   64.3 / 25.2   63.8 / 20.7   61.3 / 12.7   59.5 / 10.3   57.5 / 8.5
ss_1p14V_m20C  68.4 / 24.4   67.8 / 19.3   65.1 / 11.4   63.1 / 9.2    60.8 / 7.6
ss_1p14V_85C   63.8 / 27.8   63.4 / 23.1   61.4 / 15.2   60.0 / 12.7   58.4 / 10.9
ff_1p32V_m20C  64.0 / 22.6   63.3 / 18.4   60.2 / 10.4   57.7 / 7.9    54.7 / 6.1
ff_1p32V_85C   59.7 / 25.2   59.1 / 21.1   56.2 / 13.0   54.1 / 10.3   51.6 / 8.4
=============  ============  ============  ============  ============  ============

The phase margin stays above 50 degrees from 0 to 200 pF at every corner. The gain margin is smallest at ff, 1.32 V, -20 C, where it falls to 7.9 dB at 150 pF and 6.1 dB at 200 pF. The specification states 20 pF and 100 pF only. At the crossings that the specification's ranges allow (``doc/crossings.rst``, R2) the gain margin is at least 9.37 dB with 100 pF and 6.92 dB with 150 pF, and the phase margin with 150 pF is at least 53.4 degrees. The crossings were not run at 0 or 200 pF.

.. image:: openloop_100pf.png

Supply rejection
----------------

Supply rejection is flat at 70.5 dB up to about 10 kHz at typical. It falls above that as the loop gain runs out, to 63.4 dB at 100 kHz and 32.3 dB at 1 MHz, the end of the bench's sweep. Over 20 mismatch samples at ss, 1.14 V, -20 C (R5) the DC figure is at least 64.7 dB and the 100 kHz figure at least 60.9 dB.

.. image:: psrr.png

Area
----

The drawn core measures 137.6 um by 145.6 um, and signoff gives ``hiprailbuffer_core.area_um2`` = 20029 um2 (R6). The three MIM capacitors take about a third of it. DRC is clean and LVS matches. The project's own measure of two kit rules on the built layout (``layout/rules.py``, run by ``make test``) gives a largest LU.b distance of 9.86 um against 20 um, and no space below the wide-metal rules.

.. image:: hiprailbuffer_core_layout.png

The model
---------

``model/hiprailbuffer.sv`` is a real-number SystemVerilog model for Icarus (``iverilog -g2012``). It is an open-loop amplifier with real ports VDD, VSS, INP, INN and OUT, stepped every 0.1 ns, and you close its loop outside, as for the transistors. Its equations are:

- the input error e = INP - INN + supply_in (1 + s/wz) / (1 + s/w3) (VDD - VDD0), where wz = 2 pi supply_zero_hz (negative for a right-half-plane zero) and VDD0 is VDD at the start
- a dominant pole, x1 following A0 e with the pole f1, with its rate held to sr_rise tanh(r/sr_rise) rising and sr_fall tanh(r/sr_fall) falling, where r is the rate of the unlimited pole, and its level held within the output limits
- two more poles, x2 following x1 with f2 and x3 following x2 with f3
- OUT = x3 + supply_out s/(s + wo) (VDD - VDD0), with wo = 2 pi supply_out_hz, held between VSS + out_low_v and VDD - out_high_v

With the loop closed, the gain from VDD to OUT is (input path A + direct path) / (1 + A). The input path sets it at low frequency, and the direct path above the unity-gain frequency.

The model reads a parameter file of ``name = value`` lines. A missing file, an unknown, repeated or missing key, a value that is not a number, or a value out of range stops the run with a message and a non-zero exit. ``model/typical.params`` is an example for the tests, not a fit.

=================  ===============================================  ===========================
Key                Meaning                                          Fitted at typical (R7)
=================  ===============================================  ===========================
a0_db              open-loop DC gain                                97.14 dB
f1_hz              dominant pole                                    71.6 Hz
f2_hz, f3_hz       upper poles                                      12.85 MHz, 32.86 MHz
sr_rise_v_per_us   rising slew rate                                 2.33 V/us
sr_fall_v_per_us   falling slew rate                                2.48 V/us
out_high_v         output limit below VDD                           1.0 mV
out_low_v          output limit above VSS                           23.8 mV
supply_in          supply gain referred to the input, signed        -2.99e-4
supply_zero_hz     zero of the input path, negative in the RHP      -75.9 kHz
supply_out         direct supply gain to OUT, signed                0.283
supply_out_hz      corner of the direct path's high-pass            2.19 MHz
=================  ===============================================  ===========================

The ``model`` bench of ``signoff/hiprailbuffer.toml`` fits the parameters at each corner from simulations of the blocks at that corner (``benches/model_bench.py`` with the decks in ``benches/model/``). A0 and f1 come from the open-loop response with 100 pF, and f2 and f3 from a fit of the same response between 0.3 and 1.5 times the unity-gain frequency. The slew rates are the mean slope between 20% and 80% of each edge of a 0.5 V step that stays inside the input range. The output limits come from a DC sweep of the follower from rail to rail, and the supply paths from a fit of the AC gain from VDD to OUT up to 10 MHz. The bench then runs the model and the transistors on the settle bench's 0.2 V step and compares their 0.1% settling. It fails, with no figure, when a simulation fails, when a fit lands on the edge of its search, when the fitted poles miss the unity-gain frequency by 3% or the phase margin by 1.5 degrees, or when the fitted supply paths miss by 1 dB or 10 degrees at DC or 100 kHz.

=============  ===========  ===========  ======  ==================  ==================  ==================
Corner         Transistors  Model        Error   UGF, bench / fit    PM, bench / fit     PSRR 100 kHz,
               (us)         (us)                 (MHz)               (deg)               bench / fit (dB)
=============  ===========  ===========  ======  ==================  ==================  ==================
tt_1p20V_27C   0.2712       0.2547       6.1%    4.775 / 4.781       61.31 / 61.32       63.41 / 63.33
ss_1p14V_m20C  0.2385       0.2179       8.7%    4.747 / 4.744       65.09 / 65.19       62.32 / 62.23
ss_1p14V_85C   0.3724       0.3546       4.8%    3.483 / 3.486       61.35 / 61.33       59.62 / 59.49
ff_1p32V_m20C  0.1892       0.1864       1.5%    6.728 / 6.633       60.18 / 60.97       67.27 / 67.23
ff_1p32V_85C   0.2691       0.2585       3.9%    4.849 / 4.856       56.18 / 56.24       63.95 / 63.85
=============  ===========  ===========  ======  ==================  ==================  ==================

The transistors are tagged extracted and the model model, both from R7. The model settles early at every corner. With the tail current halved by the planted fault ``tests/faults/halved_tail.patch``, the model's settling at typical moves from 0.255 to 0.470 us and the transistors' from 0.271 to 0.491 us, and the bench prints an error of 4.3% (model against extracted, R8).

The model has no input range. The transistors stop following 256 to 405 mV below VDD (see the input range), but the model follows INP up to VDD - out_high_v. Its supply paths are fitted up to 10 MHz, its poles around the unity-gain frequency, and its slew rates with 100 pF, so use it with the specification's load.

.. image:: settle_model.png

What changed from the original TCFC design
------------------------------------------

The TCFC amplifier was first built in a 0.35 um CMOS process, where it reached 2.9 MHz of gain-bandwidth with 150 pF at 45 uW, as quoted in the TCFC supplement of "Nested Miller and multistage frequency compensation". This design carries it to sg13_lv devices and a receiver's common-mode buffer. The changes and their reasons are these.

**The supply.** At 1.14 to 1.32 V only a few hundred mV are left for each stack, against typical PMOS thresholds of 0.36 V (10 um by 10 um) to 0.47 V (10 um by 0.13 um) as the SG13G2 process specification gives them in section 2. The second stage's cascode M24, the output devices and the upper class-AB diode run in weak or moderate inversion, long channels are used where the kit gives them a lower threshold, and the n-wells of the pair, of MB1 and of the lower PMOS diode of the class-AB control sit on their own sources to remove the body effect.

**The headroom.** Headroom binds at 1.14 V, ss, -20 C, where the pair's VSG plus the tail's VDSAT must fit within 0.57 V so that the input reaches mid-rail. The pair is 80 um wide at L = 1 um to lower its VSG, and the tail runs at 0.125 uA/um, which gives 523 mV. The price is an input range that ends 256 to 405 mV below VDD, which a mid-rail buffer does not need.

**The class-AB output.** A floating class-AB control, MB1 and MB2 between GP and GN with translinear diode stacks, sets MP and MN at 110 uA idle at typical (schematic operating point) and keeps the idle device on while the other drives the load. GP is referred to VDD and GN to VSS, so the output stage's gates follow their own rails and low-frequency supply noise does not reach OUT through the output devices.

**The load.** The load is 100 pF of decoupling in parallel with 20 kOhm to mid-rail, rather than a capacitance alone. The resistor draws 21 uA at 1.14 V with the output 0.15 V from a rail and lowers the output stage's gain, so the gain rows are judged with it. The outer Miller capacitor Cm1 and the inner Cm2 were sized for 100 pF, with Rz in series with Cm1, and the follower stays stable from 0 to 200 pF.

**The second-stage ratio.** The specification writes k = gm2/gmf = 2. In this circuit the signal current of the second stage enters X, where Cm2 lands, and passes through gmf. The local loop at X then needs gmf above gm2. With gm2 = 2 gmf, the four-node small-signal model used to review the plan put the follower's poles at +3.5 +/- j14.5 MHz with 100 pF, in the right half plane (``doc/design_review.rst``, finding 1). The built ratio is therefore the inverse, gmf = 2 gm2 by design. It is set mainly by the 1:2 PMOS mirror, which gives M24 twice the current of M21. In the operating point at typical gmf is 0.40 mS and gm2 0.24 mS, a ratio of 1.65 (schematic). The bound that the specification writes, wu < (gm3/CL) Cm2/(Cp2 k), becomes wu < (gm3/CL)(Cm2/Cp2)(1 - gm2/gmf) for this connection, and the two agree at a ratio of 2.

``make pz`` (R10) records both ratios at typical, each simulated on the schematic. ngspice's pole search does not converge on this circuit, so the record is the peaking of the closed follower with 100 pF:

===============  ===================  =============
Ratio            Closed-loop peak     Pair damping
===============  ===================  =============
gmf = 2 gm2      0.02 dB at 2.45 MHz  0.68
gm2 = 2 gmf      12.7 dB at 10.7 MHz  0.12
===============  ===================  =============

The built ratio is the one that keeps the follower damped. ``doc/design_notes.rst`` gives the record at 20 pF as well.

Known limitations
-----------------

- The bias block is not drawn. Its four lines carry 5 fF of estimated wire load each, and every extracted figure runs it from its schematic.
- Mismatch is judged by signoff only on the offset row, at typical. The spreads of the supply current, the follower error and the supply rejection are records (R5), not rows.
- The gain margin is below 8 dB from 150 pF at ff, 1.32 V, -20 C (7.9 dB) and at 200 pF at ss, 1.14 V, -20 C (7.6 dB), and 6.9 dB at 150 pF at the crossing of ss, 1.14 V, -20 C with bcs passives. No crossing was run at 200 pF.
