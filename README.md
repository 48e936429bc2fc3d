# hiprailbuffer

hiprailbuffer is a class-AB, three-stage unity-gain buffer with a rail-to-rail output, built from IHP SG13G2 low-voltage (sg13_lv) devices. It holds the mid-rail common mode of a receiver's I/Q baseband while it drives 100 pF of decoupling in parallel with 20 kOhm, on a 1.14 to 1.32 V supply that it shares with digital logic, from -20 to 85 C. Its frequency compensation is transconductance with capacitances feedback (TCFC). The outer Miller capacitor Cm1 with an rppd nulling resistor sets the dominant pole, and Cm2 lands on the source of M24, the cascode of the second stage, which is gmf. A power-down pin, PD, turns it off to leakage while the decoupling holds OUT at mid-rail.

A second variant, `hiprailbuffer_hv`, is the same buffer on sg13_hv devices for a 3.0 to 3.6 V analog supply, with the same blocks, ports and PD. Its cells are in `circuit/hv/`, its configuration is `signoff/hiprailbuffer_hv.toml` with a lock of its own, and every bench of `benches/` serves both variants. Its core is not drawn yet, so its figures come from its schematics.

```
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
```

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD | supply | 1.14 to 1.32 V (3.0 to 3.6 V for `hiprailbuffer_hv`) |
| VSS | supply | ground |
| INP | input | non-inverting input, at mid-rail in use |
| INN | input | inverting input, tied to OUT for the follower |
| OUT | output | drives 100 pF and 20 kOhm |
| IREF | input | 5 uA sunk from the supply into the bias block |
| PD | input | power-down, active high, in the VDD domain, driven from a CMOS logic gate with fast edges (the datasheet's power-down section) |

## Results

The datasheet, `doc/datasheet.rst`, is the user guide. It gives every row with its limit, typical and worst figure, the input range and stable load range at each corner, the supply current with its mismatch spread, the model, and what changed from the original TCFC design. Its plots are made by `make plots` and `make layout-plot`.

Every figure carries a tag. **extracted** is the core's netlist as signoff extracts it from the drawn layout, with the bias block simulated from its schematic, which signoff labels "met on the schematic" because one cell of the bench is still a schematic. **schematic** is both blocks from their schematics, and **model** is the real-number model fitted at the same corner. The runs are named as in the datasheet:

| Run | Command |
|---|---|
| R1 | `signoff sim signoff/hiprailbuffer.toml BENCH --corner tt_1p20V_27C` (`make bench-BENCH`) |
| R2 | `make crossings` (`doc/crossings.rst`) |
| R3 | `signoff sim signoff/hiprailbuffer.toml BENCH --corner CORNER` at each of the five corners |
| R4 | `make datasheet-records` (`doc/operating_range.rst`) |
| R5 | `make mismatch` (`doc/mismatch.rst`) |
| R6 | `signoff run signoff/hiprailbuffer_core.toml` |
| R7 | `signoff sim signoff/hiprailbuffer.toml model --corner CORNER` at each of the five corners |
| R10 | `make ratio` (`doc/ratio.rst`) |
| R11 | `make saturation` (`doc/saturation.rst`) |
| R12 | `make pair-caps` |
| R13 | `make wake-records` (`doc/wake.rst`) |
| R14 | `signoff run signoff/hiprailbuffer.toml` with the decks' IREF mirror of sg13_hv_pmos and the model's pole pair, on the circuit of commit 6f3a47e |

| Row | Limit | Typical (tt, 1.2 V, 27 C) | Worst corner | Tag | Run |
|---|---|---|---|---|---|
| Follower error at mid-rail | at most 1 mV | 0.047 mV | 0.134 mV, ff, 1.32 V, 85 C | extracted | R1, R2 |
| Supply current (IREF included) | at most 220 uA | 185.5 uA | 203.0 uA, ff, 1.32 V, 85 C (own row) | extracted | R1, R2 |
| Supply current, mean + 3 sigma, 50 samples (own row) | at most 220 uA | 210.3 uA | typical only | extracted | R5 |
| Open-loop DC gain, 100 pF | at least 85 dB | 109.3 dB | 105.2 dB, ff, 1.32 V, 85 C | extracted | R1, R2 |
| Unity-gain frequency, 100 pF | at least 3 MHz, and 3.3 MHz (own row `ugf_margin`) | 4.57 MHz | 3.41 MHz, ss, 1.14 V, 85 C | extracted | R1, R2 |
| Phase margin, 100 pF / 20 pF | at least 50 deg | 57.1 / 59.7 deg | 51.0 deg, ff, 1.32 V, 85 C, 100 pF | extracted | R1, R2 |
| Gain margin, 100 pF (own row) | at least 8 dB | 12.3 dB | 10.0 dB, ff, 1.32 V, -20 C | extracted | R1, R2 |
| Phase and gain margin, 0 to 200 pF (own rows) | at least 50 deg, 6 dB | 52.5 deg, 7.39 dB | 42.8 deg, ff, 1.32 V, 85 C; 5.04 dB, ff, 1.32 V, -20 C; missed from 150 pF at the fast corners | extracted | R2, R4 |
| Supply rejection at DC | at least 60 dB | 70.4 dB | 67.4 dB, ss, 1.14 V, -20 C | extracted | R1, R2 |
| Supply rejection at 100 kHz | at least 26 dB | 63.8 dB | 60.2 dB, ss, 1.14 V, 85 C | extracted | R1, R2 |
| 0.1% settling, 0.2 V step, 100 pF | at most 1.5 us | 0.295 us | 0.390 us, ss, 1.14 V, 85 C | extracted | R1, R3 |
| Gain, output at 0.15 V, 1.14 V | at least 60 dB | 97.7 dB | 90.5 dB, ff, 85 C | extracted | R1, R2 |
| Gain, output at VDD-0.15 V, 1.14 V | at least 60 dB | 109.7 dB | 104.2 dB, ff, 85 C | extracted | R1, R2 |
| Offset sigma, 50 samples | at most 2 mV | 0.685 mV (0.617 mV over 200, 0.649 mV schematic over 200) | typical only | extracted, schematic | R1, R5 |
| BN overshoot on a 10% IREF step (own row) | at most 10% | 6.8% | 8.8%, ff, 1.32 V, 85 C | extracted | R3 |
| Phase margin of the core alone, 20 pF / 100 pF | at least 50 deg | 59.7 / 57.1 deg | 51.0 deg, ff, 1.32 V, 85 C, 100 pF | extracted | R6 |
| Model settling against the transistors | within 15% | 2.3% | 4.8%, ss, 1.14 V, -20 C | model against extracted | R7, R14 |
| Power-down current, VDD and IREF (own rows) | at most 1 uA typical, 10 uA every corner | 0.012 uA | 0.34 uA, ff, 1.32 V, 85 C | extracted | R3 |
| Wake-up time, 20 pF and 100 pF (own row) | at most 5 us | 0.71 us | 0.85 us, ss, 1.14 V, 85 C | extracted | R14 |
| Kick on entering power-down, 20 pF and 100 pF (own row) | at most 20 mV | 9.0 mV | 15.0 mV, ss, 1.14 V, -20 C, 20 pF | extracted | R14 |
| Kick on waking, 20 pF and 100 pF (own row) | at most 20 mV | 221 mV, missed | 259 mV, ss, 1.14 V, -20 C, 100 pF | extracted | R14 |
| Model wake-up against the transistors (own row) | within 15% | 100%, missed | 100% at every corner | model against extracted | R7 |
| Input noise at 100 kHz (stretch) | at most 40 nV/rtHz | 24.3 nV/rtHz | 28.7 nV/rtHz, ss, 1.14 V, 85 C | extracted | R1, R3 |
| Output ripple, 50 mV 10 MHz on VDD (stretch) | at most 3 mVpp | 36.3 mVpp, missed | typical only | extracted | R1 |

The devices and connections of the circuits and the layout script are those of commit 6f3a47e in every run. The drawn core measures 67.2 um by 146.6 um, and signoff gives `hiprailbuffer_core.area_um2` = 9851.5 um2 (R6, which also shows DRC clean and LVS matched). `layout/rules.py`, the project's own measure of two kit rules, gives a largest LU.b distance of 14.09 um and no wide-metal spacing below its rule on the built core (`make test`). The pair's wiring capacitance is 20.76 fF on INP and 20.63 fF on INN, each with 10.59 fF to TAIL (R12). Every cell of the GDS carries the prefix `hiprailbuffer_core_` (`make test-cell-names`).

The output idle current is 96.2 uA at typical and stays within -15.8% and +18.8% of it at every corner and crossing (R11, schematic). Cm1 is 4.0 pF so that the unity-gain frequency keeps 10% over the specification's 3 MHz at ss, 1.14 V, 85 C. That leaves 51.0 degrees of phase margin with 100 pF at ff, 1.32 V, 85 C (R2), and the stable load range that then holds at every corner and crossing is 0 to 100 pF with INP at mid-rail (R2), with at least 50.4 degrees and 9.44 dB. The project's own load-range rows up to 200 pF are missed from 150 pF at the fast corners and stay open in `signoff/pending`. At the specification's literal second-stage ratio (gm2/gmf = 2) a variant kept by `make ratio` is unstable with 100 pF, which is why the built ratio is 0.50 to 0.54 (R10).

With PD high the buffer draws 12 nA at typical and at most 0.34 uA, and it wakes within 0.85 us (R3, extracted). Waking kicks OUT by 181 to 259 mV for about 0.2 us (R14, R13), against the project's 20 mV, because V1 rests at VSS in power-down and the loop must return Cm1's charge through the output. That row and the model's wake-up stay open in `signoff/pending`, and `doc/design_notes.rst` explains each miss.

The bias block is not drawn yet and keeps estimated wire loads on its seven lines. The noise figure includes the 4.1 nV/rtHz of the bench's 1 kOhm source. What is still open is listed in `signoff/pending`.

### The hv variant

`hiprailbuffer_hv` is judged on its schematics with estimated wire loads, at its five corners (tt_3p30V_27C, ss_3p00V_m20C, ss_3p00V_85C, ff_3p60V_m20C, ff_3p60V_85C), on the circuit of commit f147300. H1 is `signoff run signoff/hiprailbuffer_hv.toml`, H2 `make crossings CONFIG=signoff/hiprailbuffer_hv.toml` and H4 `make mismatch CONFIG=signoff/hiprailbuffer_hv.toml`. The datasheet's hv section gives every row, the input range, power-down, the stress at 3.6 V and what changed from the 1.2 V buffer.

| Row | Limit | Typical (tt, 3.3 V, 27 C) | Worst corner | Tag | Run |
|---|---|---|---|---|---|
| Follower error at mid-rail | at most 1 mV | 0.026 mV | 0.033 mV, ff, 3.6 V, 85 C | schematic | H1 |
| Supply current (IREF included) | at most 220 uA | 182.2 uA | 191.7 uA, ff, 3.6 V, -20 C (own row) | schematic | H1 |
| Supply current, mean + 3 sigma, 50 samples (own row) | at most 220 uA | 198.4 uA | typical only | schematic | H1, H4 |
| Open-loop DC gain, 100 pF | at least 85 dB | 131.9 dB | 129.5 dB, ss, 3.0 V, 85 C | schematic | H1 |
| Unity-gain frequency, 100 pF | at least 3 MHz, and 3.3 MHz (own row `ugf_margin`) | 4.20 MHz | 3.16 MHz, ss, 3.0 V, 85 C, own row missed | schematic | H1, H2 |
| Phase margin, 100 pF / 20 pF | at least 50 deg | 57.3 / 63.5 deg | 51.5 deg, ff, 3.6 V, 85 C, 100 pF | schematic | H1, H2 |
| Gain margin, 100 pF (own row) | at least 8 dB | 10.2 dB | 8.32 dB, ff, 3.6 V, -20 C | schematic | H1, H2 |
| Phase and gain margin, 0 to 200 pF (own rows) | at least 50 deg, 6 dB | 41.8 deg, 5.41 dB | 27.9 deg and 3.23 dB, ff, 3.6 V, -20 C, 200 pF, missed | schematic | H1, H2 |
| Supply rejection at DC | at least 60 dB | 101.4 dB | 98.5 dB, ff, 3.6 V, 85 C | schematic | H1 |
| Supply rejection at 100 kHz | at least 26 dB | 65.3 dB | 61.1 dB, ss, 3.0 V, 85 C | schematic | H1 |
| 0.1% settling, 0.2 V step, 100 pF | at most 1.5 us | 0.296 us | 0.402 us, ss, 3.0 V, 85 C | schematic | H1 |
| Gain, output at 0.15 V / VDD-0.15 V, 3.0 V | at least 60 dB | 126.9 / 131.2 dB | 121.6 / 127.3 dB, ff, 85 C | schematic | H1 |
| Offset sigma, 50 samples | at most 2 mV | 1.17 mV (1.16 mV over 200) | typical only | schematic | H1, H4 |
| BN overshoot on a 10% IREF step (own row) | at most 10% | 0.10% | 0.63%, ff, 3.6 V, -20 C | schematic | H1 |
| Model settling against the transistors | within 15% | 5.3% | 8.9%, ss, 3.0 V, -20 C | model against schematic | H1 |
| Power-down current (own rows) | at most 1 uA typical, 10 uA every corner | 28 pA | 3.5 nA, ff, 3.6 V, 85 C | schematic | H1 |
| Wake-up time, 20 pF and 100 pF (own row) | at most 5 us | 1.08 us | 1.24 us, ss, 3.0 V, 85 C | schematic | H1 |
| Kick on entering power-down (own row) | at most 20 mV | 10.3 mV | 19.2 mV, ss, 3.0 V, -20 C, 20 pF | schematic | H1 |
| Kick on waking (own row) | at most 20 mV | 440 mV, missed | 586 mV, ff, 3.6 V, 85 C, 100 pF | schematic | H1 |
| Model wake-up against the transistors (own row) | within 15% | 100%, missed | 100% at every corner | model against schematic | H1 |
| Input noise at 100 kHz (stretch) | at most 40 nV/rtHz | 24.4 nV/rtHz | 29.3 nV/rtHz, ss, 3.0 V, 85 C | schematic | H1 |
| Output ripple, 50 mV 10 MHz on VDD (stretch) | at most 3 mVpp | 54.6 mVpp, missed | typical only | schematic | H1 |

Every locked hv row is met. The project's `ugf_margin`, the load range up to 200 pF, the wake kick and the model's wake-up are missed for the reasons that `doc/design_notes.rst` gives, and stand in `signoff/pending`. With INP at mid-rail the stable load range is 0 to 100 pF at every corner and crossing, with at least 50.5 degrees and 7.6 dB (H2). The offset sigma is within the specification's 2 mV and above the plan's 1 mV budget for hv.

## Layout

![Drawn core](doc/hiprailbuffer_core_layout.png)

`layout/hiprailbuffer_core.py` draws the core with klayout.db and the kit's PCells. It reads the devices, their sizes and their nets from `circuit/hiprailbuffer_core.sp` and the files it includes, so the drawing follows the schematic, and it stops if a device of the netlist is missing from its bands or drawn with the wrong number of fingers. The devices sit in nine bands, from the bottom:

- MN with MD3, and MB2 and MB2T with MD4, MD4T and NG's gate capacitor CNG
- the GN sink MS3, M21, the NMOS clamps MCV1, MCGN and MCNG, and the PMOS clamps MCGP and MCPG in an n-well of their own
- two rows of the mirror M3/M4, with dummies at the row ends, and MS1 with MS1T beside the lower row
- two rows of the input pair
- the tail M0, the second-stage mirror (M23A, M22, M23B) with M24, and Rz
- the NMOS-stack feed MS2 with MS2T
- MP with MD1, MB1, MD2 and PG's gate capacitor CPG

The pair is common-centroid over its two rows (ABBA over BAAB), with a dummy tied to TAIL at each row end, and it sits in its own n-well on TAIL. MD1 and MD3 sit in the middle of the rows of MP and MN, with the same finger width and length, and MD4 sits beside MB2. Each net runs on a Metal2 track in the channel beside its band and on a Metal3 spine where it joins another band or a capacitor. The spines of the pair's nets run side by side next to the pair, and the others at the right. BPC's capacitor, Cm1, Cm2 and Ck are stacked over the device array, with their top plates on the high-impedance nodes (and on SLEEP for Ck) and the bottom plates of Cm1, Cm2 and Ck on OUT. Every port is labelled on Metal2, and every device group has a substrate or well tap within 20 um of each diffusion. Before the GDS is written, every PCell variant becomes a static cell named `hiprailbuffer_core_<pcell>_<n>`, so that the macro can share a chip layout with another one drawn from the kit's PCells.

`signoff/hiprailbuffer_core.toml` (kind analog) judges the drawn core alone: DRC, LVS, the extraction and the row `core_phase_margin`. `signoff/hiprailbuffer.toml` gives the core its layout, so that every row there runs on the extracted core. The faults are planted by patch in a copy. The hv configuration plants one: XMP3's source switch in the hv bias block is gated by SLEEPB instead of SLEEP, so the BPC diode conducts across the supply in power-down, and the power-down current at typical must miss its row. In the core's configuration the pair's n-well is strapped to VDD, which LVS must catch. The buffer's configuration plants three. Cm1 is landed on the mirror diode in the schematic, which the layout script follows, and the hold row must catch it. The bias block's tail mirror diode is drawn twice as wide, which halves the tail current and must fail the unity-gain frequency row. The gate of the IREF pin's power-down switch is tied to VSS, so the switch stays closed in power-down, and the power-down current at typical must miss its row.

## Set-up

You need the tools below on the PATH and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`):

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs every bench at every corner and judges the locked limits |
| ngspice (45) | every bench and test |
| Python 3 with numpy | the layout script, the kit-rule script, the model's fit and runner, the tests, the records and the `.pz` record; `.ci/run` installs numpy from PyPI where Python lacks it |
| Icarus Verilog (`iverilog`, `vvp`) | the real-number model; `.ci/run` installs the `iverilog` package where it is missing |
| KLayout's Python module (`klayout.db`) | the layout script, with the kit's PCells; `.ci/run` installs the `klayout` package from PyPI where Python lacks it |
| KLayout (`klayout`) | only the layout picture, `make layout-plot` |
| matplotlib | only the datasheet's plots, `make plots`, which installs it from PyPI where it is missing |
| GNU make | the targets below |

Run the main job, the follower at the typical corner, which prints its figures:

```
make follower
```

Run the tests, which are the known-answer tests of the openloop, bias_step, settle, psrr, hold, swing, powerdown and wake benches, the tests of the records, of the stress record and of the ratio record, of the model and its measures, of the model bench, of the model's fit, of the input-range bench and the plots' curve reading, of the kit-rule script (which then measures the built core), of the pair-capacitance measure (which then measures the extracted core), a check that two builds of the layout give one sha256, a check that the core's GDS shares no cell name with a macro of bare kit cells, and a check that every block inside the hv cells has the suffix `_hv`, then draw the core (`make layout`, which writes `build/gds/hiprailbuffer_core.gds`), run `signoff run` on each configuration in `signoff/`, and print `signoff/pending`:

```
make test
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which is the case for both buffer configurations while the wake kick is missed. CI (`.ci/run`) runs `make test` on a clean clone with an empty HOME. On commit ccbe5c9 that took 27 min 32 s on 8 cores, against 15 min 24 s on commit c23657d, whose circuits, benches and configurations are the same. `signoff/hiprailbuffer_core.toml` gave SIGNOFF PASS. `signoff/hiprailbuffer.toml` gave SIGNOFF OPEN, with 22 of its 26 rows met, the wake kick, the model's wake-up and the two load-range rows standing in `signoff/pending`, the stretch ripple row printed as missed, and its three faults caught. `signoff/hiprailbuffer_hv.toml` gave SIGNOFF OPEN, with 21 of its 26 rows met, `ugf_margin`, the two load-range rows, the wake kick and the model's wake-up standing in `signoff/pending`, the stretch ripple row printed as missed, and its fault caught. The longest parts are the 1.2 V buffer's three faults, which rerun hold, openloop or powerdown at every corner (971 s), and its rows (341 s), then the hv rows (129 s).

Other targets: `make benches` runs each bench once at typical, `make bench-NAME` runs one (at tt_3p30V_27C with `CONFIG=signoff/hiprailbuffer_hv.toml`), `make pz` prints the closed-loop peaking record of the built circuit and of a variant at gm2 = 2 gmf (of the built circuit only with `CONFIG=signoff/hiprailbuffer_hv.toml`), `make pair-caps` extracts the core and prints the wiring capacitance of INP and INN and their coupling to TAIL, `make plots` redraws the datasheet's open-loop, supply-rejection and settle plots from runs at typical, and `make layout-plot` redraws `doc/hiprailbuffer_core_layout.png` from the built GDS. `signoff sim signoff/hiprailbuffer.toml model --corner CORNER` fits the model at one corner and prints both settlings, and leaves the fitted parameter file `hiprailbuffer.params` in its run folder.

These records are run by hand, outside CI, and each rewrites its page under `doc/`. Each takes the configuration of a variant from `CONFIG`, which defaults to `signoff/hiprailbuffer.toml`. `make crossings CONFIG=signoff/hiprailbuffer_hv.toml` runs the same record on the 3.3 V variant at its own corners, with the crossings of `records/crossings_hv.toml`, in `build/hv/`, and writes `doc/hv/crossings.rst`. Where a record below names typical or ss, 1.14 V, -20 C, the 3.3 V variant takes its own typical and slow cold corners, tt_3p30V_27C and ss_3p00V_m20C. The records of the 1.2 V variant are:

- `make crossings` runs openloop (0, 20, 100, 150 and 200 pF), hold, psrr and swing at the five corners and at the crossings that `records/crossings.toml` adds, and writes `doc/crossings.rst` with the rows' verdicts and the project's own margins (about 210 s).
- `make saturation` writes `benches/saturation.sp` from the devices in `circuit/` (`build/hv/saturation.sp` from `circuit/hv/` for the 3.3 V variant), runs it at the same corners, and writes VDS - VDSAT of every MOS device, the idle current of MP and MN against typical, the kick budget of entering power-down and the input headroom to `doc/saturation.rst`. It also writes `build/saturation_rails.sp` (`build/hv/` for the 3.3 V variant), which holds OUT 0.15 V from each rail by a DC shift in an opened loop as the swing bench does, runs it at the five corners with the supply of the swing rows (1.14 V, or 3.0 V for the 3.3 V variant), and adds the current, VDS and VDSAT of MP and MN at each rail to the page (about 20 s).
- `make stress` writes `build/stress_settle.sp`, `build/stress_wake.sp` and `build/stress_power_up.sp` from the circuits of `benches/settle.sp` and `benches/wake.sp` and the devices in `circuit/` (in `build/hv/` from `circuit/hv/` for the 3.3 V variant). It runs the settle step, the wake bench's PD sequence at 20 pF and 100 pF, and the wake bench's power-up with PD held low at 20 pF and 100 pF, at the ff corners of the highest supply. It writes the largest VGS, VDS, VGD and VBS of every MOS device, with the run and time where each was seen, to `doc/stress.rst`. An sg13_lv figure is set beside the corner's supply and an sg13_hv figure beside the 3.3 V for which the kit states its thick-oxide parameters, and a figure above it is flagged (about 25 s).
- `make datasheet-records` runs the input-range bench, the openloop bench at 0, 20, 100, 150 and 200 pF, and hold's supply current at the five corners, and writes `doc/operating_range.rst` (about 110 s).
- `make mismatch` runs the offset bench over 200 fixed-seed samples on the schematic and on the extracted core at typical, which give the offset sigma with its 95% interval and the supply-current spread, and 20 samples of psrr at ss, 1.14 V, -20 C, and writes `doc/mismatch.rst` (about 14 min).
- `make ratio` runs openloop, settle and the saturation deck on the built circuit and on a copy with `records/variants/literal_ratio.patch`, a second stage at gm2/gmf = 2, and writes `doc/ratio.rst` (about 1 min). The patch is written for `circuit/`, so this record refuses any other configuration.
- `make wake-records` runs the wake bench at typical and at ss, 1.14 V, -20 C with 20 pF and 100 pF, with the rows' PD sequence, with the 50 mV, 10 MHz ripple on VDD, with PD falling right after power-up, and with PD pulses of 0.3 us, and writes `doc/wake.rst` (about 3 min).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, with the top `hiprailbuffer.sp`, and the hv variant's blocks in `circuit/hv/` |
| `layout/` | the script that draws the core, `kit_pcells.py`, which loads the kit's PCells for it and for the cell-name test, the script that pictures it, and `rules.py`, which measures LU.b and the wide-metal spacing on a built GDS |
| `model/` | the real-number SystemVerilog model, its step testbench, its runner and settle measure, the fit, and an example parameter file |
| `benches/` | ngspice decks, one a bench, and the model's command bench with its decks in `benches/model/` |
| `records/` | the scripts of the records with their shared module `records.py`, the configurations of the crossings for each variant, the literal-ratio variant in `records/variants/`, and `ngspice_tt.py`, the small module that runs ngspice at typical outside `signoff` for the `.pz` record and the known-answer tests |
| `signoff/` | the configurations of the buffer, of the drawn core and of the hv buffer, the locked limits and the pending list |
| `tests/` | the project's own tests, the helpers that several of them share in `tests/checks.py`, their test cells in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, its plots, design notes, the design review table and the generated records, those of the hv variant in `doc/hv/` |
