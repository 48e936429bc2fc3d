#!/usr/bin/env python3
"""Cell names of the core against another macro drawn from the kit's PCells"""

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "hiprailbuffer_core.py")
CORE = "hiprailbuffer_core"
sys.path.insert(0, os.path.join(ROOT, "layout"))

import klayout.db as db  # noqa: E402

import kit_pcells  # noqa: E402, F401, registers the SG13_dev library, as the layout script does


class CellNameError(Exception):
    pass


def read_names(path):
    if not os.path.isfile(path):
        raise CellNameError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CellNameError(f"cannot read {path}: {str(error).splitlines()[0]}")
    names = {cell.name for cell in layout.each_cell()}
    if not names:
        raise CellNameError(f"{path} holds no cell")
    return names


def shared_names(core, other):
    """Read both GDS into one layout, as a chip assembly does, and return the names they share."""
    core_names = read_names(core)
    other_names = read_names(other)
    chip = db.Layout()
    chip.read(core)
    chip.read(other)
    merged = sum(1 for _ in chip.each_cell())
    shared = sorted(core_names & other_names)

    # KLayout rebuilds a PCell variant that carries its context instead of merging it, so cells of one name
    # can survive as two here and still merge in another reader
    if not shared and merged != len(core_names) + len(other_names):
        raise CellNameError(f"{merged} cells in the assembly against {len(core_names)} + {len(other_names)}")
    return shared


def unprefixed_names(core):
    return sorted(name for name in read_names(core) if name != CORE and not name.startswith(CORE + "_"))


# Build the core into a folder of its own
def build_core(folder):
    path = os.path.join(folder, CORE + ".gds")
    result = subprocess.run([sys.executable, SCRIPT, "--gds", path], capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise CellNameError(f"build exited {result.returncode}: {result.stderr.strip()[-400:]}")
    return path


# Draw a second macro from the kit's PCells with their own names
def build_other(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("other_macro")
    devices = [
        ("nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
        ("pmos", {"w": "2u", "l": "0.13u", "ng": 2}),
        ("cmim", {"w": "10u", "l": "10u"}),
        ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal3", "vn_columns": 2, "vn_rows": 2}),
    ]
    for number, (name, params) in enumerate(devices):
        cell = layout.create_cell(name, "SG13_dev", params)
        assert cell is not None, f"SG13_dev has no PCell {name}; the kit library did not load"
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(20.0 * number, 0))))
    path = os.path.join(folder, "other_macro.gds")
    layout.write(path)
    return path


# Copy the core with one of its cells renamed to a bare kit name
def rename_copy(core, folder, bare):
    layout = db.Layout()
    layout.read(core)
    cell = next(cell for cell in layout.each_cell() if cell.name.startswith(f"{CORE}_{bare}_"))
    cell.name = bare
    path = os.path.join(folder, f"renamed_{bare}.gds")
    layout.write(path)
    return path


def expect_error(label, core, other):
    try:
        shared = shared_names(core, other)
    except CellNameError as error:
        print(f"  {label}: refused, {error}")
        return
    raise AssertionError(f"{label}: read without error, shared {shared}")


def main():
    print("cell names: core against a macro of bare kit cells")
    failures = 0
    with tempfile.TemporaryDirectory() as folder:
        try:
            core = build_core(folder)
            other = build_other(folder)
            print(f"  built the core ({len(read_names(core))} cells) and the other macro "
                  f"({len(read_names(other))} cells)")
        except (CellNameError, subprocess.TimeoutExpired) as error:
            print(f"  FAIL {error}")
            print("cell names: FAIL")
            return 1

        # Refuse a missing and a garbled GDS
        garbage = os.path.join(folder, "garbage.gds")
        with open(garbage, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58 this is no stream " * 40)
        empty = os.path.join(folder, "empty.gds")
        open(empty, "wb").close()
        checks = [
            ("missing core GDS", lambda: expect_error("missing core GDS", os.path.join(folder, "none.gds"), other)),
            ("garbage core GDS", lambda: expect_error("garbage core GDS", garbage, other)),
            ("empty core GDS", lambda: expect_error("empty core GDS", empty, other)),
            ("garbage other GDS", lambda: expect_error("garbage other GDS", core, garbage)),
        ]

        # Catch a cell renamed back to a kit name
        def renamed():
            copy = rename_copy(core, folder, "cmim")
            shared = shared_names(copy, other)
            if shared != ["cmim"]:
                raise AssertionError(f"renamed copy: shared {shared} against ['cmim']")
            print(f"  renamed copy: shared {shared} reported")
        checks.append(("renamed copy", renamed))

        # Check the built core itself
        def built():
            shared = shared_names(core, other)
            missing = unprefixed_names(core)
            print(f"  built core: shared {shared or 'none'}, cells without the {CORE}_ prefix {missing or 'none'}")
            if shared or missing:
                raise AssertionError("the built core shares cell names or lacks the prefix")
        checks.append(("built core", built))

        for label, check in checks:
            try:
                check()
            except (AssertionError, CellNameError) as error:
                failures += 1
                print(f"  FAIL {label}: {error}")
    print("cell names: " + ("PASS" if not failures else f"FAIL, {failures} checks"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
