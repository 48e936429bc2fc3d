#!/usr/bin/env python3
"""Poles of the closed follower for both second-stage ratios"""

import math
import os
import re
import shutil
import sys

import ngspice_tt
import records

ROOT = records.ROOT

# gm2 = 2 gmf: M24 narrowed into strong inversion, BPC lowered to keep its current
SPEC_RATIO = [
    ("second_stage.sp", "XM24 GP BPC X VDD sg13_lv_pmos w=60u l=0.5u ng=6",
     "XM24 GP BPC X VDD sg13_lv_pmos w=3u l=0.5u ng=1"),
    ("hiprailbuffer_bias.sp", "XMP3 BPC BPC YP3 VDD sg13_lv_pmos w=0.8u l=1u ng=1",
     "XMP3 BPC BPC YP3 VDD sg13_lv_pmos w=0.8u l=4u ng=1"),
]

# The edits name lines of the circuit in this folder only
SPEC_RATIO_CIRCUIT = "circuit"

VARIANTS = [("gmf_2gm2", []), ("gm2_2gmf", SPEC_RATIO)]
LOADS = ["20p", "100p"]
POLE = re.compile(r"^pole\(\d+\)\s*=\s*([-+0-9.eE]+),\s*([-+0-9.eE]+)")
PEAK = re.compile(r"^peak\s*=\s*([-+0-9.eE]+)\s+at=\s*([-+0-9.eE]+)")


def variants(setup):
    """The circuits to run, the literal-ratio edits only on the circuit that they are written for."""
    if setup.circuit == SPEC_RATIO_CIRCUIT:
        return VARIANTS
    return [variant for variant in VARIANTS if not variant[1]]


def copy_circuit(setup, circuit):
    """Copy the top cell and the variant's cells into one folder, as the decks include them."""
    os.makedirs(circuit)
    for folder in dict.fromkeys(["circuit", setup.circuit]):
        for name in sorted(os.listdir(os.path.join(ROOT, folder))):
            if name.endswith(".sp"):
                shutil.copy(os.path.join(ROOT, folder, name), circuit)


def run(setup, variant, edits, cload):
    folder = os.path.join(ROOT, setup.build, "pz", f"{variant}_{cload}")
    circuit = os.path.join(folder, "circuit")
    shutil.rmtree(folder, ignore_errors=True)
    copy_circuit(setup, circuit)

    # Apply the variant's edits
    for name, old, new in edits:
        path = os.path.join(circuit, name)
        text = open(path).read()
        if old not in text:
            raise RuntimeError(f"{name}: no line '{old}'")
        open(path, "w").write(text.replace(old, new))

    deck = open(os.path.join(ROOT, "benches", "pz.sp")).read().splitlines()[1:]
    deck = [f".param cload={cload}" if line.startswith(".param cload") else line for line in deck]
    # Load both model sets, since a variant may be built from either
    typical = setup.corner_settings[setup.typical]
    code, log = ngspice_tt.run(folder, ngspice_tt.header("closed follower poles", typical, hv=True)
                               + "\n".join(deck) + "\n", 600)
    poles = [complex(float(m.group(1)), float(m.group(2)))
             for m in map(POLE.match, log.splitlines()) if m]
    gave_up = "iteration limit reached" in log
    if code != 0 and not gave_up:
        raise RuntimeError(f"{variant} {cload}: ngspice exited {code}")
    if gave_up:
        print(f"{variant} CL={cload}: ngspice's pole search gave up at its iteration limit")
        poles = []
    found = [m for m in map(PEAK.match, log.splitlines()) if m]
    if len(found) != 1:
        raise RuntimeError(f"{variant} {cload}: closed-loop peak not measured")
    return poles, float(found[0].group(1)), float(found[0].group(2))


def damping(peak):
    """Damping of a second-order pair from its peaking, 0.707 and over when flat."""
    if peak <= 1.0:
        return None
    # Solve 1 / (2 z sqrt(1 - z^2)) = peak for z below 0.707
    return math.sqrt((1 - math.sqrt(1 - 1 / peak ** 2)) / 2)


def main(arguments=None):
    parser = records.argument_parser("Print the closed follower's poles and peaking at typical.")
    options = parser.parse_args(arguments)
    setup = records.variant_of(parser, options.config)
    chosen = variants(setup)
    if len(chosen) < len(VARIANTS):
        print(f"the gm2 = 2 gmf edits are written for {SPEC_RATIO_CIRCUIT}/, so only the built circuit of "
              f"{setup.circuit}/ is run")
    if options.list:
        for variant, _ in chosen:
            print(f"{variant}: CL={', '.join(LOADS)} at {setup.typical} in {os.path.join(setup.build, 'pz')}")
        return 0

    floor = 2 * math.pi * 10e3
    for variant, edits in chosen:
        for cload in LOADS:
            poles, peak, fpeak = run(setup, variant, edits, cload)
            zeta = damping(peak)
            shown = "0.707 or more" if zeta is None else f"{zeta:.2f}"
            print(f"{variant} CL={cload}: closed-loop peak {20 * math.log10(peak):.2f} dB "
                  f"at {fpeak / 1e6:.2f} MHz, pair damping {shown}")

            # Flag a pole list that repeats itself, which is the solver failing
            listed = [pole for pole in poles if abs(pole) >= floor and pole.imag >= 0]
            repeats = len(listed) - len(set(listed))
            rhp = sum(1 for pole in listed if pole.real > 0)
            print(f"  .pz: {len(poles)} poles, {len(listed)} above 10 kHz, {repeats} repeated, "
                  f"{rhp} in the right half plane")
            for pole in sorted(set(listed), key=abs)[:12]:
                side = "RHP" if pole.real > 0 else "   "
                print(f"    {side} {abs(pole) / 2 / math.pi / 1e6:9.3f} MHz  damping "
                      f"{-pole.real / abs(pole):6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
