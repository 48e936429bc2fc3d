# hiprailbuffer

hiprailbuffer is a class-AB, three-stage unity-gain buffer with a rail-to-rail output, built from IHP SG13G2 low-voltage (sg13_lv) devices. It holds the mid-rail common mode of a receiver's I/Q baseband while it drives 100 pF of decoupling in parallel with 20 kOhm, on a 1.14 to 1.32 V supply that it shares with digital logic, from -20 to 85 C. Its frequency compensation is transconductance with capacitances feedback (TCFC): the outer Miller capacitor Cm1 with an rppd nulling resistor sets the dominant pole, and Cm2 lands on the source of M24, the second stage's cascode, which is gmf.

```
            V1            X   M24 (gmf)  GP               OUT
 INP ──┐ ┌───────┐   ┌──────────────┐   ┌───────────┐   ┌────────┐
       ├─┤ input ├─┬─┤ second stage ├─┬─┤ class-AB  ├─┬─┤ MP, MN ├──┬── OUT
 INN ──┘ │ stage │ │ │ M21..M24     │ │ │ control   │ │ └────────┘  │
         └───────┘ │ └──────┬───────┘ │ └───────────┘ GN            │
                   │        X         GP                              │
                   │        └────────────── Cm2 (3.75 pF) ────────────┤
                   └── Rz (2 kOhm) ── Cm1 (3.3 pF) ───────────────────┘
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

Every figure below is from the schematic (the core is not drawn yet), with the estimated wire loads, simulated by `signoff` with the kit's models. The typical column comes from single-bench runs such as `make bench-hold` (`signoff sim signoff/hiprailbuffer.toml BENCH --corner tt_1p20V_27C`). The worst-corner column comes from one whole `signoff run signoff/hiprailbuffer.toml` over the five corners of the locked limits, and for supply rejection from `signoff sim signoff/hiprailbuffer.toml psrr --corner CORNER` at each corner after the last change to BPC's capacitor.

| Row | Limit | Typical (tt, 1.2 V, 27 C) | Worst corner | Bench |
|---|---|---|---|---|
| Follower error at mid-rail | at most 1 mV | 0.229 mV | 0.367 mV, ss, 1.14 V, -20 C | hold |
| Supply current (IREF included) | at most 220 uA | 181.4 uA | typical only | hold |
| Open-loop DC gain, 100 pF | at least 85 dB | 96.2 dB | 94.0 dB, ss, 1.14 V, 85 C | openloop |
| Unity-gain frequency, 100 pF | at least 3 MHz | 5.24 MHz | 3.85 MHz, ss, 1.14 V, 85 C | openloop |
| Phase margin, 100 pF / 20 pF | at least 50 deg | 61.3 / 65.1 deg | 55.1 deg, ff, 1.32 V, 85 C, 100 pF | openloop |
| Gain margin, 100 pF / 20 pF | no limit | 8.3 / 17.8 dB | 5.8 dB, ff, 1.32 V, -20 C, 100 pF | openloop |
| Supply rejection at DC | at least 60 dB | 67.6 dB | 61.0 dB, ss, 1.14 V, -20 C | psrr |
| Supply rejection at 100 kHz | at least 26 dB | 63.6 dB | 59.2 dB, ss, 1.14 V, 85 C | psrr |
| 0.1% settling, 0.2 V step, 100 pF | at most 1.5 us | 0.180 us | 0.284 us, ss, 1.14 V, 85 C | settle |
| Gain, output at 0.15 V, 1.14 V | at least 60 dB | 89.7 dB | 85.3 dB, ff, 85 C | swing |
| Gain, output at VDD-0.15 V, 1.14 V | at least 60 dB | 94.5 dB | 89.1 dB, ff, 85 C | swing |
| Offset sigma, 50 samples | at most 2 mV | 0.986 mV | typical only | offset |
| Input noise at 100 kHz (stretch) | at most 40 nV/rtHz | 28.7 nV/rtHz | 33.8 nV/rtHz, ss, 1.14 V, 85 C | noise |
| Output ripple, 50 mV 10 MHz on VDD (stretch) | at most 3 mVpp | 33.7 mVpp, missed | typical only | ripple |
| Model settling against the transistors | within 15% | not built | | model |

Not covered yet: the core is not drawn, so nothing here comes from an extracted layout, and the wire loads are estimates. Mismatch is judged only for the offset row, at typical, as the specification states it, and `make mismatch` records the spread of supply rejection and supply current. The model, its settling row and the planted faults are not built. ngspice's pole search does not converge on this circuit, so `make pz` records the closed-loop peaking instead (see `doc/design_notes.rst`).

The noise figure includes the 4.1 nV/rtHz of the bench's 1 kOhm source resistance. The gain margin is printed by the openloop bench and has no row of its own. What is still open is listed in `signoff/pending`, and `doc/design_notes.rst` explains each miss.

## Set-up

You need the tools below on the PATH and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`):

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs every bench at every corner and judges the locked limits |
| ngspice (45) | every bench and test |
| Python 3 | the known-answer test and the `.pz` record |
| GNU make | the targets below |

Run the main job, the follower at the typical corner, which prints its figures:

```
make follower
```

Run the tests, which are the known-answer test of the openloop bench and the tests of the records' parsing and statistics, then `signoff run` on each configuration in `signoff/`, and then print `signoff/pending`:

```
make test
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. CI (`.ci/run`) runs `make test` on a clean clone with an empty HOME. That took 27 s on 8 cores, most of it in the 86 ngspice runs of the signoff run.

Other targets: `make benches` runs each bench once at typical, `make bench-NAME` runs one, and `make pz` prints the closed follower's pole record for both second-stage ratios.

These records are run by hand, outside CI, and each rewrites its page under `doc/`:

- `make crossings` runs openloop (20, 100 and 150 pF), hold, psrr and swing at the five corners and at the crossings that `benches/crossings.toml` adds, and writes `doc/crossings.rst` with the rows' verdicts and the project's own margins (about 40 s).
- `make saturation` writes `benches/saturation.sp` from the devices in `circuit/`, runs it at the same corners, and writes VDS - VDSAT of every MOS device and the input headroom to `doc/saturation.rst` (about 5 s).
- `make mismatch` runs 20 mismatch samples of psrr and of hold's supply current at their worst corners and at typical, and writes `doc/mismatch.rst` (about 80 s).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one hand-written SPICE subcircuit a block, with the top `hiprailbuffer.sp` |
| `benches/` | ngspice decks, one a bench, the `.pz` record script, the small module that runs ngspice at typical outside `signoff`, and the scripts and configuration of the records |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | the known-answer test of the openloop bench, the tests of the records, and their test cells |
| `doc/` | design notes, the design review table and the generated records |
