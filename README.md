# hiprailbuffer

hiprailbuffer is a class-AB, three-stage unity-gain buffer with a rail-to-rail output, built from IHP SG13G2 low-voltage (sg13_lv) devices. It holds the mid-rail common mode of a receiver's I/Q baseband while it drives 100 pF of decoupling in parallel with 20 kOhm, on a 1.14 to 1.32 V supply that it shares with digital logic, from -20 to 85 C. Its frequency compensation is transconductance with capacitances feedback (TCFC). The outer Miller capacitor Cm1 with an rppd nulling resistor sets the dominant pole, and Cm2 lands on the source of M24, the cascode of the second stage, which is gmf.

```
            V1            X   M24 (gmf)  GP               OUT
 INP ──┐ ┌───────┐   ┌──────────────┐   ┌───────────┐   ┌────────┐
       ├─┤ input ├─┬─┤ second stage ├─┬─┤ class-AB  ├─┬─┤ MP, MN ├──┬── OUT
 INN ──┘ │ stage │ │ │ M21..M24     │ │ │ control   │ │ └────────┘  │
         └───────┘ │ └──────┬───────┘ │ └───────────┘ GN            │
                   │        X         GP                              │
                   │        └────────────── Cm2 (5.05 pF) ────────────┤
                   └── Rz (2.7 kOhm) ── Cm1 (4.06 pF) ────────────────┘
   IREF (5 uA) ── hiprailbuffer_bias ── BP, BN, BPC, BNC to every stage
```

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD | supply | 1.14 to 1.32 V |
| VSS | supply | ground |
| INP | input | non-inverting input, at mid-rail in use |
| INN | input | inverting input, tied to OUT for the follower |
| OUT | output | drives 100 pF and 20 kOhm |
| IREF | input | 5 uA sunk from the supply into the bias block |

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

| Row | Limit | Typical (tt, 1.2 V, 27 C) | Worst corner | Tag | Run |
|---|---|---|---|---|---|
| Follower error at mid-rail | at most 1 mV | 0.097 mV | 0.177 mV, ss, 1.14 V, -20 C | extracted | R1, R2 |
| Supply current (IREF included) | at most 220 uA | 192.6 uA | typical only (260.6 uA at ff, 1.32 V, 85 C) | extracted | R1, R4 |
| Open-loop DC gain, 100 pF | at least 85 dB | 97.1 dB | 95.0 dB, ss, 1.14 V, 85 C | extracted | R1, R2 |
| Unity-gain frequency, 100 pF | at least 3 MHz | 4.77 MHz | 3.48 MHz, ss, 1.14 V, 85 C | extracted | R1, R2 |
| Phase margin, 100 pF / 20 pF | at least 50 deg | 61.3 / 63.8 deg | 56.2 deg, ff, 1.32 V, 85 C, 100 pF | extracted | R1, R2 |
| Gain margin, 100 pF / 20 pF | no row | 12.7 / 20.7 dB | 10.4 dB, ff, 1.32 V, -20 C, 100 pF | extracted | R1, R2 |
| Supply rejection at DC | at least 60 dB | 70.5 dB | 67.6 dB, ss, 1.14 V, -20 C | extracted | R1, R2 |
| Supply rejection at 100 kHz | at least 26 dB | 63.4 dB | 59.6 dB, ss, 1.14 V, 85 C | extracted | R1, R2 |
| 0.1% settling, 0.2 V step, 100 pF | at most 1.5 us | 0.271 us | 0.372 us, ss, 1.14 V, 85 C | extracted | R1, R3 |
| Gain, output at 0.15 V, 1.14 V | at least 60 dB | 90.4 dB | 86.5 dB, ff, 85 C | extracted | R1, R2 |
| Gain, output at VDD-0.15 V, 1.14 V | at least 60 dB | 96.2 dB | 91.5 dB, ff, 85 C | extracted | R1, R2 |
| Offset sigma, 50 samples | at most 2 mV | 0.614 mV (0.797 mV schematic) | typical only | extracted, schematic | R1 |
| Phase margin of the core alone, 20 pF / 100 pF | at least 50 deg | 63.8 / 61.3 deg | 56.2 deg, ff, 1.32 V, 85 C, 100 pF | extracted | R6 |
| Model settling against the transistors | within 15% | 6.1% | 8.7%, ss, 1.14 V, -20 C | model against extracted | R7 |
| Input noise at 100 kHz (stretch) | at most 40 nV/rtHz | 23.9 nV/rtHz | 28.5 nV/rtHz, ss, 1.14 V, 85 C | extracted | R1, R3 |
| Output ripple, 50 mV 10 MHz on VDD (stretch) | at most 3 mVpp | 36.4 mVpp, missed | typical only | extracted | R1 |

The devices and connections of the circuits and the layout script are those of commit 63c41da in every run. The drawn core measures 137.6 um by 145.6 um, and signoff gives `hiprailbuffer_core.area_um2` = 20029 um2 (R6, which also shows DRC clean and LVS matched). `layout/rules.py`, the project's own measure of two kit rules, gives a largest LU.b distance of 9.86 um and no wide-metal spacing below its rule on the built core.

The model's settling agrees with the extracted transistors within 8.7% at every corner. It is early at every corner, and with the tail current halved it still agrees within 4.3% at typical (0.470 us against 0.491 us, on a patched copy, R8 in the datasheet).

The bias block is not drawn yet and keeps estimated wire loads on its four lines. Mismatch is judged only for the offset row, at typical, as the specification states it, and the supply current over mismatch reaches 222.6 uA in 1 sample of 20 at typical (R5). The gain margin is below 8 dB from 150 pF at ff, 1.32 V, -20 C (7.9 dB, R4) and is 6.9 dB at 150 pF at the crossing of ss, 1.14 V, -20 C with bcs passives (R2). ngspice's pole search does not converge on this circuit, so `make pz` records the closed-loop peaking instead (see `doc/design_notes.rst`).

The noise figure includes the 4.1 nV/rtHz of the bench's 1 kOhm source resistance. What is still open is listed in `signoff/pending`, and `doc/design_notes.rst` explains each miss.

## Layout

![Drawn core](doc/hiprailbuffer_core_layout.png)

`layout/hiprailbuffer_core.py` draws the core with klayout.db and the kit's PCells. It reads the devices, their sizes and their nets from `circuit/hiprailbuffer_core.sp` and the files it includes, so the drawing follows the schematic, and it stops if a device of the netlist is missing from its bands or drawn with the wrong number of fingers. The devices sit in nine bands, from the bottom:

- MN with MD3, MB2 and MB2T with MD4 and MD4T, and MS1 with MS1T
- the GN sink MS3 and M21, with room at the right for the power-down clamps
- two rows of the mirror M3/M4, with dummies at the row ends
- two rows of the input pair
- the tail M0, the second-stage mirror (M23A, M22, M23B) with M24, and Rz
- the NMOS-stack feed MS2 with MS2T
- MP with MD1, MB1 and MD2

The pair is common-centroid over its two rows (ABBA over BAAB), with a dummy tied to TAIL at each row end, and it sits in its own n-well on TAIL. MD1 and MD3 sit in the middle of the rows of MP and MN, with the same finger width and length, and MD4 sits beside MB2. Each net runs on a Metal2 track in the channel beside its band and on a Metal3 spine where it joins another band or a capacitor. The spines of the pair's nets run side by side next to the pair, and the others at the right. Cm1, Cm2 and BPC's capacitor are stacked over the device array, with their top plates on the high-impedance nodes and the bottom plates of Cm1 and Cm2 on OUT. Every port is labelled on Metal2, and every device group has a substrate or well tap within 20 um of each diffusion.

`signoff/hiprailbuffer_core.toml` (kind analog) judges the drawn core alone: DRC, LVS, the extraction and the row `core_phase_margin`. `signoff/hiprailbuffer.toml` gives the core its layout, so that every row there runs on the extracted core. The faults are planted by patch in a copy. In the core's configuration the pair's n-well is strapped to VDD, which LVS must catch. The buffer's configuration plants two. Cm1 is landed on the mirror diode in the schematic, which the layout script follows, and the hold row must catch it. The bias block's tail mirror diode is drawn twice as wide, which halves the tail current and must fail the unity-gain frequency row.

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

Run the tests, which are the known-answer test of the openloop bench, the tests of the records, of the model and its settle measure, of the model's fit, of the input-range bench and the plots' curve reading, and of the kit-rule script (which then measures the built core), then draw the core (`make layout`, which writes `build/gds/hiprailbuffer_core.gds`), run `signoff run` on each configuration in `signoff/`, and print `signoff/pending`:

```
make test
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. CI (`.ci/run`) runs `make test` on a clean clone with an empty HOME. On commit 9c4e6d7 that took 3 min 59 s on 8 cores, and both configurations gave SIGNOFF PASS, with the stretch ripple row printed as missed. The longest part is the two faults of `signoff/hiprailbuffer.toml`, which rebuild the layout and rerun hold or openloop at every corner (162 s), then its rows, the model bench among them (42 s). Every row's figure in that run equals the one in the tables above.

Other targets: `make benches` runs each bench once at typical, `make bench-NAME` runs one, `make pz` prints the closed follower's pole record for both second-stage ratios, `make plots` redraws the datasheet's open-loop, supply-rejection and settle plots from runs at typical, and `make layout-plot` redraws `doc/hiprailbuffer_core_layout.png` from the built GDS. `signoff sim signoff/hiprailbuffer.toml model --corner CORNER` fits the model at one corner and prints both settlings, and leaves the fitted parameter file `hiprailbuffer.params` in its run folder.

These records are run by hand, outside CI, and each rewrites its page under `doc/`:

- `make crossings` runs openloop (20, 100 and 150 pF), hold, psrr and swing at the five corners and at the crossings that `benches/crossings.toml` adds, and writes `doc/crossings.rst` with the rows' verdicts and the project's own margins (about 100 s).
- `make saturation` writes `benches/saturation.sp` from the devices in `circuit/`, runs it at the same corners, and writes VDS - VDSAT of every MOS device and the input headroom to `doc/saturation.rst` (about 5 s).
- `make datasheet-records` runs the input-range bench, the openloop bench at 0, 20, 100, 150 and 200 pF, and hold's supply current at the five corners, and writes `doc/operating_range.rst` (about 60 s).
- `make mismatch` runs 20 mismatch samples of psrr and of hold's supply current at their worst corners and at typical, and writes `doc/mismatch.rst` (about 250 s).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, with the top `hiprailbuffer.sp` |
| `layout/` | the script that draws the core, the script that pictures it, and `rules.py`, which measures LU.b and the wide-metal spacing on a built GDS |
| `model/` | the real-number SystemVerilog model, its step testbench, its runner and settle measure, the fit, and an example parameter file |
| `benches/` | ngspice decks, one a bench, the model's command bench with its decks in `benches/model/`, the `.pz` record script, the small module that runs ngspice at typical outside `signoff`, and the scripts and configuration of the records |
| `signoff/` | the configurations of the buffer and of the drawn core, the locked limits and the pending list |
| `tests/` | the project's own tests, their test cells in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, its plots, design notes, the design review table and the generated records |
