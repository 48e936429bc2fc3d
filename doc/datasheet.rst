hiprailbuffer datasheet
=======================

hiprailbuffer is a class-AB, three-stage unity-gain buffer with a rail-to-rail output, built from IHP SG13G2 low-voltage (sg13_lv) devices. You use it to hold the mid-rail common mode of a receiver's I/Q baseband while it drives 100 pF of distributed decoupling in parallel with 20 kOhm. It runs from 1.14 to 1.32 V, a supply that it shares with digital logic, over -20 to 85 C, and it rejects that supply's noise by at least 60.2 dB at 100 kHz at every corner of the specification (extracted, R2). A power-down pin, PD, turns it off to leakage while the decoupling keeps OUT at mid-rail. Its frequency compensation is transconductance with capacitances feedback (TCFC), with gmf as the second stage's cascode. A variant on sg13_hv devices for a 3.0 to 3.6 V supply, ``hiprailbuffer_hv``, has a section of its own near the end.

Block diagram
-------------

::

              V1            X   M24 (gmf)  GP               OUT
   INP ──┐ ┌───────┐   ┌──────────────┐   ┌───────────┐   ┌────────┐
         ├─┤ input ├─┬─┤ second stage ├─┬─┤ class-AB  ├─┬─┤ MP, MN ├──┬── OUT
   INN ──┘ │ stage │ │ │ M21..M24     │ │ │ control   │ │ └────────┘  │
           └───────┘ │ └──────┬───────┘ │ └───────────┘ GN            │
                     │        X         GP                              │
                     │        └────────────── Cm2 (6.9 pF) ─────────────┤
                     └── Rz (2.4 kOhm) ── Cm1 (4.0 pF) ─────────────────┤
                                            SLEEP ── Ck (0.25 pF) ──────┘
     IREF (5 uA) ─┐
     PD ──────────┴─ hiprailbuffer_bias ── BP, BN, BPC, BNC, BPS, SLEEP, SLEEPB to every stage

=====================  ===================  ===========================================================================================================================
Block                  File                 Function
=====================  ===================  ===========================================================================================================================
Bias distribution      hiprailbuffer_bias   takes 5 uA at IREF and makes BP, BN, BPC, BNC and BPS, buffers PD into SLEEP and SLEEPB, and clamps its lines in power-down
Input stage            input_stage          PMOS pair (80 um / 1 um) on a 10 uA tail, NMOS mirror load, pair n-well on its sources
Second stage           second_stage         common-source M21 with the cascode M24, which is gmf, and Cm2 on M24's source (X)
Class-AB control       classab_control      floating pair MB1, MB2 between GP and GN, biased by translinear diode stacks
Output stage           output_stage         common-source MP (96 um / 0.2 um) and MN (45 um / 0.3 um), idle at 96 uA
=====================  ===================  ===========================================================================================================================

The outer Miller capacitor Cm1 with its rppd nulling resistor Rz runs from OUT to V1 and sets the dominant pole. Cm2 runs from OUT to X, the source of M24, so the second stage's cascode feeds the output's signal back as a current. GP is referred to VDD and GN to VSS, which is what gives the output stage its supply rejection. Every copy of BN, and the two stack feeds of the class-AB control, is a self-cascode pair (a lower device in triode under an upper one eight times as wide), so its current holds while its drain moves, and MB2 is self-cascoded too. This keeps the output idle current within -15.8% and +18.8% of its typical 96.2 uA over the corners (``doc/saturation.rst``, schematic, R11). The four amplifier blocks, with the power-down clamps on V1, GP, PG, GN and NG and the capacitor Ck from SLEEP to OUT, form the drawn core, ``hiprailbuffer_core``. The bias block is not drawn yet.

Ports
-----

=====  =========  ======================================================================================================================
Port   Direction  Use
=====  =========  ======================================================================================================================
VDD    supply     1.14 to 1.32 V
VSS    supply     ground
INP    input      non-inverting input, at mid-rail in use
INN    input      inverting input, tied to OUT for the follower
OUT    output     drives 100 pF and 20 kOhm
IREF   input      5 uA sunk from VDD into the bias block
PD     input      power-down, active high, in the VDD domain, driven from a CMOS logic gate with fast edges (see the power-down section)
=====  =========  ======================================================================================================================

Using the buffer
----------------

Tie INN to OUT and drive INP with the voltage that OUT must hold, normally mid-rail. Drive INP from a quiet reference that does not follow VDD, with a source impedance of at most 1 kOhm, as the benches use. A higher impedance erodes the phase margin, and a divider on VDD passes half of the supply's noise to OUT. Feed IREF with 5 uA from a current reference. The benches use a 5 uA source with 10 MOhm across it, or a PMOS mirror leg where PD is switched. Hold PD low for normal operation. The buffer has no self-biased loop, so with PD low it starts whenever VDD and IREF are present. The hold bench ramps VDD and IREF up in 10 us, and the follower settles into its held state at every corner. The power-down section below describes PD.

Keep INP within the input range below. The output swings from rail to rail, but the PMOS input pair stops following between 262 and 397 mV below VDD, depending on the corner. With INP at mid-rail the load may be any capacitance from 0 to 100 pF at every corner and crossing of the specification's ranges. 150 pF and 200 pF do not hold at the fast corners, as the stability section shows.

Operating conditions
--------------------

================================  ===============================================================================================
Condition                         Range
================================  ===============================================================================================
Supply VDD                        1.14 to 1.32 V
Temperature                       -20 to 85 C
Reference current IREF            5 uA
Load                              100 pF to VSS in parallel with 20 kOhm to mid-rail
Stable load capacitance           0 to 100 pF with INP at mid-rail (at least 50.4 deg and 9.44 dB at every corner and crossing)
Input range at mid-rail use       see the input range table, which covers VDD/2 at every corner
================================  ===============================================================================================

The specification's five corners are the conditions under which every row below is judged:

=============  =======  =======  ========  =========  ==========
Corner         Process  VDD (V)  Temp (C)  Resistors  Capacitors
=============  =======  =======  ========  =========  ==========
tt_1p20V_27C   tt       1.20     27        typical    typical
ss_1p14V_m20C  ss       1.14     -20       wcs        wcs
ss_1p14V_85C   ss       1.14     85        wcs        wcs
ff_1p32V_m20C  ff       1.32     -20       bcs        bcs
ff_1p32V_85C   ff       1.32     85        bcs        bcs
=============  =======  =======  ========  =========  ==========

Where the figures come from
---------------------------

Every figure carries a tag that says what was simulated:

- **extracted**: the core's netlist as signoff extracts it from the drawn layout, with the bias block simulated from its schematic and 5 fF of estimated wire load on each of its five lines. signoff labels such a run "met on the schematic", because one cell of the bench is still a schematic.
- **schematic**: both blocks from their schematics.
- **model**: the real-number model of ``model/``, fitted at the same corner.

Each figure also names the run that made it:

===  ======================================================================================================================================
Run  Command
===  ======================================================================================================================================
R1   ``signoff sim signoff/hiprailbuffer.toml BENCH --corner tt_1p20V_27C`` (``make bench-BENCH``)
R2   ``make crossings``, which writes ``doc/crossings.rst`` (openloop, hold, psrr and swing at every corner)
R3   ``signoff sim signoff/hiprailbuffer.toml BENCH --corner CORNER`` at each of the five corners
R4   ``make datasheet-records``, which writes ``doc/operating_range.rst``
R5   ``make mismatch``, which writes ``doc/mismatch.rst`` (offset and supply current over 200 fixed-seed samples, supply rejection over 20)
R6   ``signoff run signoff/hiprailbuffer_core.toml`` (DRC, LVS, extraction, area and the core's row), and its openloop bench at typical
R7   ``signoff sim signoff/hiprailbuffer.toml model --corner CORNER`` at each of the five corners
R8   R7 at tt_1p20V_27C on a copy of the project with ``tests/faults/halved_tail.patch`` applied
R9   ``make plots`` and ``make layout-plot``, which draw the plots from runs at tt_1p20V_27C
R10  ``make ratio``, which writes ``doc/ratio.rst`` (the built second stage against a variant at gm2/gmf = 2)
R11  ``make saturation``, which writes ``doc/saturation.rst`` (operating points and idle currents, schematic)
R12  ``make pair-caps``, the pair's wiring capacitance on the extracted core
R13  ``make wake-records``, which writes ``doc/wake.rst`` (the wake-up under supply ripple, after power-up and with short PD pulses)
R14  ``signoff run signoff/hiprailbuffer.toml`` with the decks' IREF mirror of sg13_hv_pmos and the model's pole pair
===  ======================================================================================================================================

The devices and connections of the 1.2 V circuits and the layout script are those of commit 6f3a47e for every run of the 1.2 V buffer on this page, and the tables were remade from runs on that circuit. R1 and R3 are ``signoff sim`` runs of one bench at one corner. ``.ci/run`` runs ``signoff run`` on both configurations, which repeats every row at every corner.

Electrical characteristics
--------------------------

The follower drives 100 pF and 20 kOhm from a 1 kOhm source at every corner, unless the row states another load. Typical is tt, 1.2 V, 27 C. Worst is the worst of the five corners.

================================================  ================  =========  ====================  =============  =========  ======
Row                                               Limit             Typical    Worst                 Worst corner   Tag        Run
================================================  ================  =========  ====================  =============  =========  ======
Follower error at mid-rail (hold)                 at most 1 mV      0.047 mV   0.134 mV              ff_1p32V_85C   extracted  R1, R2
Supply current, IREF included (supply_current)    at most 220 uA    185.5 uA   typical only          tt_1p20V_27C   extracted  R1
Supply current at every corner (own row)          at most 220 uA    185.5 uA   203.0 uA              ff_1p32V_85C   extracted  R2, R4
Supply current, mean + 3 sigma, 50 samples (own)  at most 220 uA    210.3 uA   typical only          tt_1p20V_27C   extracted  R5
Open-loop DC gain, 100 pF (dc_gain)               at least 85 dB    109.3 dB   105.2 dB              ff_1p32V_85C   extracted  R1, R2
Unity-gain frequency, 100 pF                      at least 3 MHz    4.57 MHz   3.41 MHz              ss_1p14V_85C   extracted  R1, R2
Unity-gain frequency, 100 pF (ugf_margin, own)    at least 3.3 MHz  4.57 MHz   3.41 MHz              ss_1p14V_85C   extracted  R1, R2
Phase margin, 20 pF                               at least 50 deg   59.7 deg   55.0 deg              ff_1p32V_85C   extracted  R1, R2
Phase margin, 100 pF                              at least 50 deg   57.1 deg   51.0 deg              ff_1p32V_85C   extracted  R1, R2
Gain margin, 100 pF (own row)                     at least 8 dB     12.3 dB    10.0 dB               ff_1p32V_m20C  extracted  R1, R2
Phase margin, 0 to 200 pF (own row)               at least 50 deg   52.5 deg   42.8 deg, missed      ff_1p32V_85C   extracted  R2, R4
Gain margin, 0 to 200 pF (own row)                at least 6 dB     7.39 dB    5.04 dB, missed       ff_1p32V_m20C  extracted  R2, R4
Supply rejection at DC (psrr_dc)                  at least 60 dB    70.4 dB    67.4 dB               ss_1p14V_m20C  extracted  R1, R2
Supply rejection at 100 kHz (psrr_100k)           at least 26 dB    63.8 dB    60.2 dB               ss_1p14V_85C   extracted  R1, R2
0.1% settling, 0.2 V step onto mid-rail           at most 1.5 us    0.295 us   0.390 us              ss_1p14V_85C   extracted  R1, R3
Gain, output at 0.15 V, VDD 1.14 V                at least 60 dB    97.7 dB    90.5 dB               ff, 85 C       extracted  R1, R2
Gain, output at VDD - 0.15 V, VDD 1.14 V          at least 60 dB    109.7 dB   104.2 dB              ff, 85 C       extracted  R1, R2
Offset sigma, 50 samples (offset_sigma)           at most 2 mV      0.685 mV   typical only          tt_1p20V_27C   extracted  R1, R5
Offset sigma, 200 samples                         none              0.617 mV   typical only          tt_1p20V_27C   extracted  R5
Offset sigma, 200 samples                         none              0.649 mV   typical only          tt_1p20V_27C   schematic  R5
BN overshoot on a 10% IREF step (own row)         at most 10%       6.8%       8.8%                  ff_1p32V_85C   extracted  R3
Core phase margin, 20 pF and 100 pF               at least 50 deg   57.1 deg   51.0 deg              ff_1p32V_85C   extracted  R6
Model settling against the transistors            within 15%        2.3%       4.8%                  ss_1p14V_m20C  model      R7
Power-down current, typical (own row)             at most 1 uA      0.012 uA   typical only          tt_1p20V_27C   extracted  R3
Power-down current (own row)                      at most 10 uA     0.012 uA   0.34 uA               ff_1p32V_85C   extracted  R3
Wake-up time, 20 pF and 100 pF (own row)          at most 5 us      0.71 us    0.85 us               ss_1p14V_85C   extracted  R14
Kick on entering power-down (own row)             at most 20 mV     9.0 mV     15.0 mV               ss_1p14V_m20C  extracted  R14
Kick on waking (own row)                          at most 20 mV     221 mV     259 mV, missed        ss_1p14V_m20C  extracted  R14
Model wake-up against the transistors (own row)   within 15%        100%       100%, missed          every corner   model      R7
Input noise at 100 kHz, nV/rtHz (stretch)         at most 40        24.3       28.7                  ss_1p14V_85C   extracted  R1, R3
Output ripple, 50 mV 10 MHz on VDD (stretch)      at most 3 mVpp    36.3 mVpp  typical only, missed  tt_1p20V_27C   extracted  R1
================================================  ================  =========  ====================  =============  =========  ======

The gain rows at 0.15 V from each rail are judged at 1.14 V, so their corners are ss and ff at 85 C and at -20 C, all at 1.14 V. The offset row is the sigma of the signed offset over 50 fixed-seed mismatch samples at typical. The noise figure includes the 4.1 nV/rtHz of the bench's 1 kOhm source. The power-down rows are the project's own, and the kicks and wake-up time are the worst of 20 pF and 100 pF. Every row is met at every corner it states except the wake kick, the model's wake-up, the project's load range up to 200 pF and the stretch ripple row, which stand in ``signoff/pending`` with their reasons.

The hold row judges the nominal part. A part's follower error also carries its own input offset, which the offset row judges: over 200 mismatch samples at typical (R5, extracted) the offset runs from -1.82 to 1.78 mV with a sigma of 0.617 mV (95% interval 0.562 to 0.684 mV). The offset row's 0.685 mV comes from seeds 1 to 50 of the same run, and its 95% interval is 0.573 to 0.854 mV.

The ripple row is a stretch row and is missed. A 50 mV, 10 MHz square on VDD through 1 Ohm puts 36.3 mVpp on OUT at typical, against 3 mVpp. Above the unity-gain frequency the loop no longer corrects GP, and MP's VSG follows the supply through the floating class-AB pair, so MP drives the supply step into the load. Meeting it needs a supply-referred drive of GP, which is a change of architecture (see ``doc/design_notes.rst``).

Supply current
--------------

The supply current includes the 5 uA of IREF. It is taken from the hold bench, with the follower at mid-rail into the full load (tag extracted, run R4).

=============  ========
Corner         IDD (uA)
=============  ========
tt_1p20V_27C   185.5
ss_1p14V_m20C  171.7
ss_1p14V_85C   176.8
ff_1p32V_m20C  197.7
ff_1p32V_85C   203.0
=============  ========

The specification's row (at most 220 uA) states typical only, and the project holds every corner to the same 220 uA. Over 50 mismatch samples at typical (R5, seeds 1 to 50, the samples of the CI row) the supply current has a mean of 184.2 uA and a sigma of 8.68 uA, so mean plus three sigma is 210.3 uA. Over 200 samples the sigma is 8.34 uA (95% interval 7.60 to 9.25 uA), the range 161.1 to 211.6 uA, and no sample is above 220 uA. The spread comes from the output idle current, which the translinear loops copy from replicas of MP and MN.

The idle current of MP and MN is 96.2 uA at typical, 81.0 uA at ss, 1.14 V, -20 C and 114.2 uA at ff, 1.32 V, 85 C, and within that range at every crossing (R11, schematic operating point).

Power-down
----------

PD is an active-high CMOS input in the VDD domain. Two inverters in the bias block buffer it into SLEEP and SLEEPB, so the pin sees one small gate. Drive PD from a CMOS logic gate with fast edges, as the benches' 1 ns. A slow edge, of a fraction of a microsecond or more, makes the two PD inverters conduct together, so the clamps fight and the kick on entering power-down fails the 20 mV row.

=====  =========================================================================================================
PD     State
=====  =========================================================================================================
low    normal operation; every row above applies
high   power-down: leakage only, OUT high impedance, IREF's branch open (the pin rises to VDD), every bias line and
       gate clamped to a rail
=====  =========================================================================================================

In power-down a PMOS switch opens the IREF pin and the reference's inner node is pulled to VSS, so the follower that drives BN is off too. BN, BNC and BPC are clamped to VSS and BP and BPS to VDD, and XMP3, the PMOS diode that makes BPC, has its source switched off, because a diode clamped across the supply would carry tens of uA. In the core GP and PG are clamped to VDD and GN and NG to VSS, so MP, MN and the floating pair are all off, and V1 is clamped to VSS. OUT is then held only by its load, so the decoupling keeps its charge at mid-rail, and no node that sets the wake-up floats. When PD falls every line is released at once and the loop stays closed while the buffer wakes.

The powerdown bench powers the supply up with PD high, feeds IREF from a PMOS mirror leg, and takes the current from VDD and into IREF over the last 5 us of a 40 us run. The wake bench holds PD high for 20 us after power-up with OUT at mid-rail, then takes PD low for 10 us and high again, with 20 pF or 100 pF. The wake-up time runs from PD's 50% point to the last exit of a 1 mV band about INP, and each kick is the largest distance of OUT from mid-rail while waking or after entering power-down. All figures are extracted, run R14.

=============  ============  ===============  ================  ================  =================  =================
Corner         PD current    Wake-up, 20 pF   Wake-up, 100 pF   Wake kick,        Sleep kick,        Sleep kick,
               (uA)          (us)             (us)              20 / 100 pF (mV)  20 pF (mV)         100 pF (mV)
=============  ============  ===============  ================  ================  =================  =================
tt_1p20V_27C   0.012         0.62             0.71              219 / 221         9.0                1.9
ss_1p14V_m20C  0.001         0.72             0.72              257 / 259         15.0               4.4
ss_1p14V_85C   0.028         0.75             0.85              224 / 227         8.4                1.8
ff_1p32V_m20C  0.020         0.52             0.59              210 / 214         10.0               2.2
ff_1p32V_85C   0.34          0.60             0.74              181 / 185         11.6               5.1
=============  ============  ===============  ================  ================  =================  =================

The power-down current is the leakage of MP and of the other devices whose gates are clamped, and at ff, 1.32 V, 85 C about 0.26 uA of MN's leakage also pulls OUT 5 mV below mid-rail through the 20 kOhm. The sleep kick is the charge that V1, X, GP, GN and SLEEP move onto OUT while the output stage is off, of which Ck returns part. ``doc/saturation.rst`` gives that budget at every corner (R11).

The wake kick misses the project's 20 mV by a factor of 10 at every corner and at both loads. In power-down V1 rests at VSS instead of its working 0.33 to 0.44 V, so Cm1 is short of about 1.6 pC when PD falls, and the loop returns that charge through the output, which moves OUT by 181 to 259 mV for about 0.2 us before it settles within 1 mV. Do not use PD while OUT must hold its level within a few mV, for example while the receiver is sampling. ``doc/design_notes.rst`` gives the cause, the attempts made and what a fix needs.

``make wake-records`` (R13, ``doc/wake.rst``, extracted, with the decks' hv mirror) repeats the wake-up at typical and at ss, 1.14 V, -20 C with the specification's 50 mV, 10 MHz ripple on VDD, with PD falling 50 ns after the supply ramp ends, and with PD pulses of 0.3 us, shorter than the wake-up time. With the ripple on VDD OUT never stays within 1 mV, because the ripple alone reaches OUT at about 36 mVpp, and the kicks change by less than 5 mV. PD falling at once after power-up gives nearly the same wake-up time and kick as the rows' sequence. At these two corners a 0.3 us low pulse on PD kicks OUT by at most 17 mV, and a 0.3 us high pulse while awake kicks it as much as a full wake-up does. At the fast corners such a low pulse fails that figure, because the output stage has partly woken when PD rises.

Input range
-----------

The input range is the span around mid-rail over which the follower holds OUT within 1 mV of the input, from a DC sweep of the input in 1 mV steps with the full load (tag extracted, run R4). The 1 mV includes the systematic offset, but no mismatch.

=============  ==============  ===============  ====================
Corner         Lowest (mV)     Highest (mV)     Below VDD (mV)
=============  ==============  ===============  ====================
tt_1p20V_27C   58              869              331
ss_1p14V_m20C  52              743              397
ss_1p14V_85C   115             798              342
ff_1p32V_m20C  77              1013             307
ff_1p32V_85C   94              1058             262
=============  ==============  ===============  ====================

Both ends are set by the input stage. At the top, the tail leaves saturation as the pair's sources rise toward VDD. At the bottom, the pair leaves saturation because its drains sit at the VGS of the NMOS mirror. Mid-rail lies inside the range at every corner, with at least 173 mV to spare at ss, 1.14 V, -20 C. At that corner the pair's VSG plus the tail's VDSAT is 524 mV, inside the project's budget of 545 mV and the specification's 0.57 V (``doc/saturation.rst``, schematic, R11).

The range is a DC figure. With INP well below mid-rail the phase margin with 100 pF fails 50 degrees at the fast hot corner, because OUT then sits below mid-rail, where MN also sinks the 20 kOhm load's current while MP falls toward its minimum, and the output stage's transconductance and the TCFC pole pair move.

Stability against load
----------------------

Phase margin and gain margin come from the openloop bench, which loads the output with 20 kOhm and the capacitance shown (tag extracted, run R4). Each cell gives the phase margin in degrees and the gain margin in dB.

=============  ============  ============  ============  ============  ============
Corner         0 pF          20 pF         100 pF        150 pF        200 pF
=============  ============  ============  ============  ============  ============
tt_1p20V_27C   60.3 / 24.9   59.7 / 20.7   57.1 / 12.3   55.1 / 9.5    52.5 / 7.4
ss_1p14V_m20C  64.5 / 24.4   64.0 / 20.1   61.7 / 12.2   60.0 / 9.7    57.8 / 7.8
ss_1p14V_85C   60.0 / 27.1   59.5 / 22.8   57.4 / 14.5   55.8 / 11.7   54.0 / 9.6
ff_1p32V_m20C  59.7 / 22.6   59.0 / 18.4   55.5 / 10.0   52.4 / 7.2    48.1 / 5.0
ff_1p32V_85C   55.9 / 23.7   55.0 / 19.3   51.0 / 10.7   47.5 / 7.8    42.8 / 5.6
=============  ============  ============  ============  ============  ============

At the five corners the phase margin stays at or above 51.0 degrees and the gain margin at or above 10.0 dB from 0 to 100 pF. The specification states 20 pF and 100 pF only. The project's own rows hold 50 degrees and 6 dB up to 200 pF, and they are missed at the fast corners from 150 pF on, with 47.5 degrees at ff, 1.32 V, 85 C with 150 pF and 42.8 degrees and 5.04 dB with 200 pF. At the crossings that the specification's ranges allow (``doc/crossings.rst``, R2, extracted) 0 to 100 pF holds with at least 50.4 degrees (ff, 1.14 V, 85 C with bcs passives) and 9.44 dB (ff, 1.32 V, -20 C with wcs resistors). The stable load range is therefore stated as 0 to 100 pF with INP at mid-rail, where every loop bench runs. Cm1 was made smaller so that the unity-gain frequency keeps 10% over the specification's 3 MHz at ss, 1.14 V, 85 C, and the heavier loads and the phase margin at the fast hot corners gave way to that margin. ``doc/design_notes.rst`` gives the trade.

.. image:: openloop_100pf.png

Supply rejection
----------------

Supply rejection at typical is 70.4 dB at DC and 63.8 dB at 100 kHz (R1, extracted), and it falls above 100 kHz as the loop gain runs out, as the plot shows (R9). Over 20 mismatch samples at ss, 1.14 V, -20 C (R5) the DC figure is at least 66.4 dB and the 100 kHz figure at least 61.9 dB.

.. image:: psrr.png

Area
----

The drawn core measures 67.2 um by 146.6 um, and signoff gives ``hiprailbuffer_core.area_um2`` = 9851.5 um2 (R6). The four MIM capacitors are stacked over the device array, with the bottom plates of Cm1, Cm2 and Ck on OUT. DRC is clean and LVS matches. Every cell of the GDS is named with the prefix ``hiprailbuffer_core_``, so the macro can be read into a chip layout beside another one drawn from the kit's PCells (``make test-cell-names``). The project's own measure of two kit rules on the built layout (``layout/rules.py``, run by ``make test``) gives a largest LU.b distance of 14.09 um against 20 um, and no space below the wide-metal rules. The pair's wiring capacitance is 20.76 fF on INP and 20.63 fF on INN (0.63% apart), each with 10.59 fF to TAIL (R12, extracted).

.. image:: hiprailbuffer_core_layout.png

The model
---------

``model/hiprailbuffer.sv`` is a real-number SystemVerilog model for Icarus (``iverilog -g2012``). It is an open-loop amplifier with real ports VDD, VSS, INP, INN, PD, LOAD and OUT, and a real output IDD, stepped every 0.1 ns, and you close its loop outside, as for the transistors. Its equations are:

- the input error e = INP - INN + supply_in (1 + s/wz) / (1 + s/w3) (VDD - VDD0), where wz = 2 pi supply_zero_hz (negative for a right-half-plane zero) and VDD0 is VDD at the start
- a dominant pole, x1 following A0 e with the pole f1, with its rate held to sr_rise tanh(r/sr_rise) rising and sr_fall tanh(r/sr_fall) falling, where r is the rate of the unlimited pole, and its level held within the output limits
- a pole pair and a pole above it: x2 follows x1 through 1 / (1 + s/(q2 w2) + (s/w2)^2), with w2 = 2 pi f2 and the quality factor q2 (two real poles below q2 = 0.5), and x3 follows x2 with the pole f3
- OUT = x3 + supply_out s/(s + wo) (VDD - VDD0), with wo = 2 pi supply_out_hz, held between VSS + out_low_v and VDD - out_high_v
- with PD above VDD/2 the model drives nothing: OUT relaxes toward LOAD, the return of the load, with the load's time constant (``+load_tau_us``), and IDD is pd_current_ua
- after PD falls the model stays off for wake_delay_us, then starts its three states from OUT and follows them, and IDD is idd_ua

With the loop closed, the gain from VDD to OUT is (input path A + direct path) / (1 + A). The input path sets it at low frequency, and the direct path above the unity-gain frequency.

The model reads a parameter file of ``name = value`` lines. A missing file, an unknown, repeated or missing key, a value that is not a number, or a value out of range stops the run with a message and a non-zero exit. ``model/typical.params`` is an example for the tests, not a fit.

=================  ===============================================  ===========================
Key                Meaning                                          Fitted at typical (R7)
=================  ===============================================  ===========================
a0_db              open-loop DC gain                                109.3 dB
f1_hz              dominant pole                                    17.1 Hz
f2_hz, q2          upper pole pair and its quality factor           23.37 MHz, 2.28
f3_hz              third pole                                       8.67 MHz
sr_rise_v_per_us   rising slew rate                                 2.23 V/us
sr_fall_v_per_us   falling slew rate                                2.44 V/us
out_high_v         output limit below VDD                           1.0 mV
out_low_v          output limit above VSS                           11.3 mV
supply_in          supply gain referred to the input, signed        -3.00e-4
supply_zero_hz     zero of the input path, negative in the RHP      162.2 kHz
supply_out         direct supply gain to OUT, signed                0.340
supply_out_hz      corner of the direct path's high-pass            2.00 MHz
idd_ua             supply current from VDD awake, IREF excluded     177 uA
pd_current_ua      supply current from VDD in power-down            0.0124 uA
wake_delay_us      time BP takes to settle after PD falls           0.273 us
=================  ===============================================  ===========================

The ``model`` bench of ``signoff/hiprailbuffer.toml`` fits the parameters at each corner from simulations of the blocks at that corner (``benches/model_bench.py`` with the decks in ``benches/model/``). A0 and f1 come from the first decade of the open-loop response with 100 pF, where 1/H = (1 + j f/f1)/A0 holds whether f1 lies above or below the sweep's 1 Hz start, and f2, q2 and f3 from a fit of the same response between 0.3 and 1.5 times the unity-gain frequency, with q2 held at most 3. The band ends below the pair, so it cannot tell how sharp the pair is, and a sharper pair rings at the 0.1% level where the transistors do not. The slew rates are the mean slope between 20% and 80% of each edge of a 0.5 V step that stays inside the input range. The output limits come from a DC sweep of the follower from rail to rail, and the supply paths from a fit of the AC gain from VDD to OUT up to 10 MHz. The two supply currents and the wake delay come from a run of its own (``benches/model/bias_wake.sp``), in which the follower sleeps and wakes with IREF fed from a mirror leg on a separate supply. Only VDD's current and BP are read there, and the wake delay is the time after PD falls at which BP last leaves 1 mV of its final level. That run is not the wake run that the model is compared with, but it simulates the whole follower, because the bias block needs the core as its load. The bench then runs the model and the transistors on the settle bench's 0.2 V step and compares their 0.1% settling, runs the model with a sine on VDD for its own supply rejection, and wakes both from power-down. It fails, with no figure, when a simulation fails, when a fit lands on the edge of its search, when the fitted poles miss the unity-gain frequency by 3% or the phase margin by 1.5 degrees, when the fitted supply paths miss by 1 dB or 10 degrees at DC or 100 kHz, or when the two steps differ.

=============  ===========  ===========  ======  ==================  ==================  ==================
Corner         Transistors  Model        Error   UGF, bench / fit    PM, bench / fit     PSRR 100 kHz,
               (us)         (us)                 (MHz)               (deg)               bench / model (dB)
=============  ===========  ===========  ======  ==================  ==================  ==================
tt_1p20V_27C   0.2947       0.2880       2.3%    4.574 / 4.576       57.15 / 57.08       63.80 / 63.55
ss_1p14V_m20C  0.2343       0.2230       4.8%    4.779 / 4.786       61.74 / 61.65       62.51 / 62.31
ss_1p14V_85C   0.3898       0.3734       4.2%    3.412 / 3.416       57.43 / 57.40       60.23 / 59.92
ff_1p32V_m20C  0.2202       0.2182       0.9%    6.182 / 6.179       55.48 / 55.47       67.29 / 67.12
ff_1p32V_85C   0.3560       0.3460       2.8%    4.446 / 4.443       51.00 / 50.99       64.01 / 63.71
=============  ===========  ===========  ======  ==================  ==================  ==================

The transistors are tagged extracted and the model model, both from R7 (in R14). The model settles early at every corner. The settling agreement is carried partly by slewing, so the bench also prints the overshoot, the 1% settling and the RMS difference of the two error waveforms over the step:

=============  ======================  =====================  ============
Corner         Overshoot (%),          1% settling (us),      RMS error
               transistors / model     transistors / model    (mV)
=============  ======================  =====================  ============
tt_1p20V_27C   5.99 / 3.48             0.206 / 0.198          0.731
ss_1p14V_m20C  3.71 / 1.70             0.206 / 0.190          0.569
ss_1p14V_85C   7.06 / 4.53             0.264 / 0.252          0.785
ff_1p32V_m20C  5.40 / 3.06             0.161 / 0.155          0.719
ff_1p32V_85C   9.13 / 6.50             0.255 / 0.198          0.970
=============  ======================  =====================  ============

The model overshoots two to three points less than the transistors at every corner. Its second pole is a pair, which the hv loop needs (``doc/design_notes.rst``, "Model at the hv corners"). At ss, 1.14 V, 85 C the fit takes q2 of 0.31, two real poles.

The model's wake-up is not comparable with the transistors' yet. The transistors wake in 0.58 to 0.85 us (R7, R14), nearly all of it spent settling from the wake kick, while the model wakes at INP after its bias delay of 0.21 to 0.33 us and never leaves the 1 mV band, so its wake-up time reads 0 and ``wake_error_pct`` 100%. The project's row ``model_wake`` stands in ``signoff/pending`` with the wake kick.

The model has no input range. The transistors stop following 262 to 397 mV below VDD (see the input range), but the model follows INP up to VDD - out_high_v. Its supply paths are fitted up to 10 MHz, its poles around the unity-gain frequency, and its slew rates with 100 pF, so use it with the specification's load.

.. image:: settle_model.png

What changed from the original TCFC design
------------------------------------------

The TCFC amplifier was first built in a 0.35 um CMOS process, where it reached 2.9 MHz of gain-bandwidth with 150 pF at 45 uW, as quoted in the TCFC supplement of "Nested Miller and multistage frequency compensation". This design carries it to sg13_lv devices and a receiver's common-mode buffer. The changes and their reasons are these.

**The supply.** At 1.14 to 1.32 V only a few hundred mV are left for each stack, against typical PMOS thresholds of 0.36 V (10 um by 10 um) to 0.47 V (10 um by 0.13 um) as the SG13G2 process specification gives them in section 2. The second stage's cascode M24, the output devices and the upper class-AB diode run in weak or moderate inversion, long channels are used where the kit gives them a lower threshold, and the n-wells of the pair, of MB1 and of the lower PMOS diode of the class-AB control sit on their own sources to remove the body effect.

**The headroom.** Headroom binds at 1.14 V, ss, -20 C, where the pair's VSG plus the tail's VDSAT must fit within 0.57 V so that the input reaches mid-rail. The pair is 80 um wide at L = 1 um to lower its VSG, and the tail runs at 0.125 uA/um, which gives 524 mV (R11). The price is an input range that ends 249 to 397 mV below VDD, which a mid-rail buffer does not need.

**The class-AB output.** A floating class-AB control, MB1 and MB2 between GP and GN with translinear diode stacks, sets MP and MN at 96.3 uA idle at typical (schematic operating point, R11) and keeps the idle device on while the other drives the load. Its stack feeds are self-cascode pairs, because at 1.14 V a cascode on them does not fit, and they hold the idle current within 25% of typical at every corner. GP is referred to VDD and GN to VSS, so the output stage's gates follow their own rails and low-frequency supply noise does not reach OUT through the output devices.

**The load.** The load is 100 pF of decoupling in parallel with 20 kOhm to mid-rail, rather than a capacitance alone. The resistor draws 21 uA at 1.14 V with the output 0.15 V from a rail and lowers the output stage's gain, so the gain rows are judged with it. The outer Miller capacitor Cm1 and the inner Cm2 were sized for 100 pF and enlarged to damp the output pole pair with heavier loads, with Rz in series with Cm1. Cm1 was then brought back to 4.0 pF, so that the unity-gain frequency keeps 10% over 3 MHz at the slow hot corner, and with INP at mid-rail the follower is stable from 0 to 100 pF at every corner and crossing, with 1 degree of phase margin to spare at ff, 1.32 V, 85 C.

**Power-down.** The original design has no power-down. This one adds PD, with a switch at the IREF pin, clamps on every bias line and on the output stage's gates, and a small capacitor from SLEEP to OUT that returns part of the charge moved onto OUT on entering power-down. The buffer sleeps at 12 nA at typical and wakes within 0.85 us, but with a kick on OUT that the power-down section states.

**The second-stage ratio.** The specification writes k = gm2/gmf = 2. In this circuit the signal current of the second stage enters X, where Cm2 lands, and passes through gmf. The local loop at X then needs gmf above gm2. The built ratio is gm2/gmf = 0.50 to 0.54 over the corners (gm2 0.29 mS and gmf 0.55 mS at typical, schematic operating point, R10). It is set mainly by the 1:2 PMOS mirror, which gives M24 twice the current of M21. The bound that the specification writes, wu < (gm3/CL) Cm2/(Cp2 k), becomes wu < (gm3/CL)(Cm2/Cp2)(1 - gm2/gmf) for this connection.

``make ratio`` (R10, ``doc/ratio.rst``) keeps a variant of the second stage at the literal ratio as a patch and runs it beside the built circuit at the five corners, on the schematic. The variant reaches gm2/gmf = 1.89 to 2.02 with every device that must be saturated above its VDSAT. Its phase margin is negative at 3 of the 5 corners with 100 pF and at 1 with 20 pF, and its settling exceeds 1.5 us at 2 of the 5 corners, while the built circuit keeps at least 52.2 degrees and 10.3 dB with 100 pF on the same runs (schematic). That record is the reason for the built ratio.

The sg13_hv variant
-------------------

``hiprailbuffer_hv`` is the same buffer built from sg13_hv devices, cap_cmim and rppd for a 3.0 to 3.6 V analog supply, from -20 to 85 C. It keeps the five blocks, TCFC with M24 as gmf, the floating class-AB control, the 5 uA IREF, PD and the ports, so you connect and use it as above. Its two leaf cells keep the names ``hiprailbuffer_bias`` and ``hiprailbuffer_core`` and live in ``circuit/hv/``, and the blocks inside them are named ``input_stage_hv`` and so on. Its core is not drawn yet, so every figure of this section is from the schematics with estimated wire loads (tag schematic). The runs are named as follows, all on the circuit of commit f147300:

===  ==========================================================================================================
Run  Command
===  ==========================================================================================================
H1   ``signoff run signoff/hiprailbuffer_hv.toml``, every row at the five hv corners, and its model bench
H2   ``make crossings CONFIG=signoff/hiprailbuffer_hv.toml`` (``doc/hv/crossings.rst``)
H3   ``make datasheet-records CONFIG=signoff/hiprailbuffer_hv.toml`` (``doc/hv/operating_range.rst``)
H4   ``make mismatch CONFIG=signoff/hiprailbuffer_hv.toml`` (``doc/hv/mismatch.rst``)
H5   ``make saturation CONFIG=signoff/hiprailbuffer_hv.toml`` (``doc/hv/saturation.rst``)
H6   ``make stress CONFIG=signoff/hiprailbuffer_hv.toml`` (``doc/hv/stress.rst``)
===  ==========================================================================================================

Results at the five hv corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The follower drives 100 pF and 20 kOhm from a 1 kOhm source. Typical is tt, 3.3 V, 27 C, and the corners are tt_3p30V_27C, ss_3p00V_m20C, ss_3p00V_85C, ff_3p60V_m20C and ff_3p60V_85C. The gain rows at the rails are judged at 3.0 V. Every figure is schematic, run H1 unless stated.

================================================  ================  =========  ====================  =============
Row                                               Limit             Typical    Worst                 Worst corner
================================================  ================  =========  ====================  =============
Follower error at mid-rail (hold)                 at most 1 mV      0.026 mV   0.033 mV              ff_3p60V_85C
Supply current, IREF included (supply_current)    at most 220 uA    182.2 uA   typical only          tt_3p30V_27C
Supply current at every corner (own row)          at most 220 uA    182.2 uA   191.7 uA              ff_3p60V_m20C
Supply current, mean + 3 sigma, 50 samples (own)  at most 220 uA    198.4 uA   typical only          tt_3p30V_27C
Open-loop DC gain, 100 pF (dc_gain)               at least 85 dB    131.9 dB   129.5 dB              ss_3p00V_85C
Unity-gain frequency, 100 pF                      at least 3 MHz    4.20 MHz   3.16 MHz              ss_3p00V_85C
Unity-gain frequency, 100 pF (ugf_margin, own)    at least 3.3 MHz  4.20 MHz   3.16 MHz, missed      ss_3p00V_85C
Phase margin, 20 pF                               at least 50 deg   63.5 deg   59.8 deg              ff_3p60V_85C
Phase margin, 100 pF                              at least 50 deg   57.3 deg   51.5 deg              ff_3p60V_85C
Gain margin, 100 pF (own row)                     at least 8 dB     10.2 dB    8.32 dB               ff_3p60V_m20C
Phase margin, 0 to 200 pF (own row)               at least 50 deg   41.8 deg   27.9 deg, missed      ff_3p60V_m20C
Gain margin, 0 to 200 pF (own row)                at least 6 dB     5.41 dB    3.23 dB, missed       ff_3p60V_m20C
Supply rejection at DC (psrr_dc)                  at least 60 dB    101.4 dB   98.5 dB               ff_3p60V_85C
Supply rejection at 100 kHz (psrr_100k)           at least 26 dB    65.3 dB    61.1 dB               ss_3p00V_85C
0.1% settling, 0.2 V step onto mid-rail           at most 1.5 us    0.296 us   0.402 us              ss_3p00V_85C
Gain, output at 0.15 V, VDD 3.0 V                 at least 60 dB    126.9 dB   121.6 dB              ff, 85 C
Gain, output at VDD - 0.15 V, VDD 3.0 V           at least 60 dB    131.2 dB   127.3 dB              ff, 85 C
Offset sigma, 50 samples (offset_sigma)           at most 2 mV      1.17 mV    typical only          tt_3p30V_27C
Offset sigma, 200 samples (H4)                    none              1.16 mV    typical only          tt_3p30V_27C
BN overshoot on a 10% IREF step (own row)         at most 10%       0.10%      0.63%                 ff_3p60V_m20C
Model settling against the transistors            within 15%        5.3%       8.9%                  ss_3p00V_m20C
Power-down current, typical (own row)             at most 1 uA      28 pA      typical only          tt_3p30V_27C
Power-down current (own row)                      at most 10 uA     28 pA      3.5 nA                ff_3p60V_85C
Wake-up time, 20 pF and 100 pF (own row)          at most 5 us      1.08 us    1.24 us               ss_3p00V_85C
Kick on entering power-down (own row)             at most 20 mV     10.3 mV    19.2 mV               ss_3p00V_m20C
Kick on waking (own row)                          at most 20 mV     440 mV     586 mV, missed        ff_3p60V_85C
Model wake-up against the transistors (own row)   within 15%        100%       100%, missed          every corner
Input noise at 100 kHz, nV/rtHz (stretch)         at most 40        24.4       29.3                  ss_3p00V_85C
Output ripple, 50 mV 10 MHz on VDD (stretch)      at most 3 mVpp    54.6 mVpp  typical only, missed  tt_3p30V_27C
================================================  ================  =========  ====================  =============

Every row of the locked hv limits is met at its corners. The project's own rows ``ugf_margin``, ``load_range_phase_margin``, ``load_range_gain_margin``, ``wake_kick`` and ``model_wake`` are missed, and the stretch ripple row too, and each stands in ``signoff/pending`` with its reason. The kicks are the worst of 20 pF and 100 pF, the wake kick at 20 pF being 393 to 578 mV and at 100 pF 402 to 586 mV. The sleep kick meets its 20 mV with less than 1 mV to spare at ss, 3.0 V, -20 C and at ff, 3.6 V, 85 C with 20 pF.

The offset sigma over 200 samples is 1.16 mV (95% interval 1.06 to 1.29 mV), within the specification's 2 mV and above the 1 mV that the plan budgets for hv. The supply current over the same 200 samples has a sigma of 5.52 uA, and mean plus three sigma is 198.4 uA (H4). Supply rejection over 20 samples at ss, 3.0 V, -20 C is at least 97.0 dB at DC (H4).

Input range and load range
~~~~~~~~~~~~~~~~~~~~~~~~~~

The input range is found as for the 1.2 V buffer (H3):

=============  ==============  ===============  ====================
Corner         Lowest (mV)     Highest (mV)     Below VDD (mV)
=============  ==============  ===============  ====================
tt_3p30V_27C   349             3032             268
ss_3p00V_m20C  301             2768             232
ss_3p00V_85C   419             2790             210
ff_3p60V_m20C  301             3198             402
ff_3p60V_85C   417             3306             294
=============  ==============  ===============  ====================

At 3.0 V the input headroom no longer binds, and mid-rail lies at least 1.08 V inside the range at every corner. With INP at mid-rail the stable load range is 0 to 100 pF at every corner and at the crossings that the hv ranges allow (H2), with at least 50.5 degrees (ff, 3.0 V, 85 C with bcs passives) and 7.6 dB (ff, 3.6 V, -20 C with wcs resistors) at 100 pF. The gain margin at that crossing is under the project's 8 dB, which the row judges at the five corners only. With 150 pF the phase margin falls to 42 to 43 degrees at the fast corners, and with 200 pF to 27.9 degrees.

Power-down
~~~~~~~~~~

=============  ==========  ==================  ==================  ===========  ===========
Corner         PD current  Wake-up,            Wake kick,          Sleep kick,  Sleep kick,
               (nA)        20 / 100 pF (us)    20 / 100 pF (mV)    20 pF (mV)   100 pF (mV)
=============  ==========  ==================  ==================  ===========  ===========
tt_3p30V_27C   0.028       1.08 / 1.08         440 / 402           10.3         2.3
ss_3p00V_m20C  -0.005      1.22 / 1.21         433 / 452           19.2         4.6
ss_3p00V_85C   0.36        1.24 / 1.19         393 / 410           11.8         2.7
ff_3p60V_m20C  0.23        0.93 / 0.99         533 / 524           11.4         2.8
ff_3p60V_85C   3.5         0.95 / 1.01         578 / 586           19.0         5.0
=============  ==========  ==================  ==================  ===========  ===========

sg13_hv leaks little, so the power-down current is pA to nA. At ss, 3.0 V, -20 C the bench reads -5 pA, which is below what its averaging resolves. Power-down works as in the 1.2 V buffer, and XMP3's source is switched off because an hv diode clamped across 3.3 V would carry about 100 uA. The hv bias takes 0.7 to 0.8 us to come up after PD falls, so the wake-up is slower. The wake kick has the 1.2 V buffer's cause, and at 3.3 V V1 rests 0.87 to 1.0 V below its working level in power-down. Do not use PD while OUT must hold its level.

Output devices and stress
~~~~~~~~~~~~~~~~~~~~~~~~~

The output idle current is 89.6 uA at typical and 82.8 to 97.9 uA over the five corners and the crossings (H5). With OUT held at 0.15 V at 3.0 V, MN sinks 98 to 104 uA with 14 to 50 mV of VDS above VDSAT. With OUT held at VDD - 0.15 V, MN stays near its idle current, so MP sources 158 to 174 uA and is up to 24 mV below VDSAT at tt, at ss, 85 C and at ff, 85 C (H5). The gain rows at the rails still hold with at least 121.6 dB.

Every device is at least 0.6 um (NMOS) or 0.5 um (PMOS) long, the lengths for which the kit states its hv parameters, because the class-AB drive and power-down put the whole supply across many of them. The largest figures from the settle step, the wake sequence and a power-up at ff, 3.6 V, -20 C and 85 C (H6) are these, against the 3.3 V for which the kit states its hv parameters:

======  ===========  ======================  ============================================
Figure  Largest (V)  Device                  Where
======  ===========  ======================  ============================================
VGS     3.615        XBIAS.XMBN              wake, 20 pF, ff_3p60V_85C, as PD rises
VDS     4.011        XCORE.XCLASSAB.XMS2T    wake, 100 pF, ff_3p60V_m20C, 5 ns after PD rises
VGD     3.776        XCORE.XSECOND.XM21      wake, 20 pF, ff_3p60V_85C, 0.47 us after PD falls
VBS     2.849        XBIAS.XMP3              wake, 100 pF, ff_3p60V_m20C, as PD falls
======  ===========  ======================  ============================================

At 3.6 V 28 of the 60 hv devices see more than 3.3 V, most of them holding the supply in power-down. For a few ns after PD rises the self-cascoded stack feeds see up to 0.41 V more than the supply across their channels.

Model
~~~~~

The model bench fits the same model to the hv transistors at each hv corner (H1). The hv dominant pole is near 1 Hz, below the sweep's start, which the fit now allows for:

=============  ===========  ===========  ======  ====================  ==================  ================
Corner         Transistors  Model        Error   f2 (MHz), q2          f3 (MHz)            Overshoot (%),
               (us)         (us)                                                           transistors /
                                                                                           model
=============  ===========  ===========  ======  ====================  ==================  ================
tt_3p30V_27C   0.2961       0.2803       5.3%    18.4, 2.76            7.95                10.1 / 4.9
ss_3p00V_m20C  0.2488       0.2708       8.9%    23.1, 3.00            8.85                8.2 / 3.3
ss_3p00V_85C   0.4020       0.3721       7.4%    19.5, 3.00            6.04                9.4 / 5.3
ff_3p60V_m20C  0.2059       0.2111       2.5%    19.7, 1.77            10.9                11.5 / 6.0
ff_3p60V_85C   0.3392       0.3277       3.4%    16.5, 1.28            8.53                13.1 / 8.6
=============  ===========  ===========  ======  ====================  ==================  ================

The model overshoots about half as much as the transistors, so the 0.1% agreement rests partly on slewing. q2 sits on its limit of 3 at both ss corners.

What changed from the 1.2 V buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every size was worked out again from hv devices at the hv corners. hv PMOS gives about a fifth of the NMOS current a square, hv mismatch is about twice sg13_lv's, and the 7.4 nm oxide gives about a third of the gate capacitance per area, on longer channels.

- **The input stage.** The pair is 50 um by 1.5 um on a 13 uA tail, in moderate inversion, so that its gm spreads less over temperature. The mirror is 5 um by 5 um in strong inversion, smaller than matching alone would ask, because its hv gate sets the mirror pole.
- **The second stage.** M21 is 6 um by 2 um, short, because its gate on V1 sets the pole of Rz. The branch carries 35 uA and M24 runs at 0.1 uA a square.
- **The compensation.** Rz is 6.0 kOhm against 2.4 kOhm, Cm1 3.0 pF against 4.0 pF, and Cm2 6.9 pF as before. The upper poles sit closer to the crossing than in the 1.2 V buffer, and the larger Rz buys the phase margin back.
- **The output stage.** MP is 240 um by 0.5 um, as narrow as the rail rows allow, because its gate sets the pole at GP. MN is 400 um by 0.6 um. Both idle at 90 uA, below the 1.2 V buffer's 96 uA, to keep the supply current's spread under 220 uA.
- **The class-AB control.** MB2 and its replica MD4 are 1.2 um long, so that MD4 matches. PG's gate capacitor is 1.9 pF, because the thicker oxide gave 0.5 pF at the 1.2 V buffer's size and PG then fell ahead of GP at wake-up.
- **Power-down.** Ck is 0.30 pF fed from SLEEP through 39 kOhm, so that its charge arrives with X's rise, and the V1 clamp is 6 um wide.

The hv core is not drawn yet. Its area will follow from the layout script with the kit's hv PCells.

Known limitations
-----------------

- Waking from power-down kicks OUT by 181 to 259 mV for about 0.2 us (the power-down section), against the project's 20 mV.
- The model has no wake-up kick, so its wake-up time cannot be compared with the transistors'.
- The bias block is not drawn. Its seven lines carry 5 fF of estimated wire load each, and every extracted figure runs it from its schematic.
- Mismatch is judged by signoff on the offset row and on the supply-current spread, at typical. The spread of the supply rejection is a record (R5), not a row.
- The stated load range is 0 to 100 pF with INP at mid-rail (the input range section). 150 pF and 200 pF miss the project's 50 degrees and 6 dB at the fast corners (R2, R4), and the phase margin with 100 pF is 51.0 degrees at ff, 1.32 V, 85 C, 1 degree over the specification's limit.
- The BN overshoot on a fast IREF step is 8.8% at ff, 1.32 V, 85 C with no capacitance at the source, close to the 10% that the project holds. A source of 1 pF or more takes it under 1%.
- The ripple stretch row is missed (36.3 mVpp against 3 mVpp).
- The hv variant is judged on its schematics with estimated wire loads. Its core is not drawn.
- The hv variant wakes with a kick of 393 to 586 mV, misses the project's 3.3 MHz at ss, 3.0 V, 85 C with 3.16 MHz, and is stable from 0 to 100 pF only, with INP at mid-rail (H1, H2).
