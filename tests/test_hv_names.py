#!/usr/bin/env python3
"""Subcircuit names of the hv variant"""

import glob
import os
import sys
import tempfile

from checks import Checklist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HV = os.path.join(ROOT, "circuit", "hv")
CASES = os.path.join(ROOT, "tests", "cases")
LEAVES = ("hiprailbuffer_bias", "hiprailbuffer_core")
SUFFIX = "_hv"


class HvNameError(Exception):
    pass


CHECKS = Checklist("test_hv_names", (HvNameError,))
check, failures = CHECKS.check, CHECKS.failures


def check_include(folder, path, number, words):
    """Raise unless an .include line names an existing file of the folder itself."""
    if len(words) < 2:
        raise HvNameError(f"{path}:{number}: {words[0]} without a file")
    target = os.path.realpath(os.path.join(folder, words[1].strip("'\"")))
    if os.path.dirname(target) != os.path.realpath(folder):
        raise HvNameError(f"{path}:{number}: includes {words[1]}, outside {folder}")
    if not os.path.isfile(target):
        raise HvNameError(f"{path}:{number}: includes {words[1]}, which does not exist")


def subckt_names(folder):
    """Every .subckt of folder/*.sp as (name, file), names in lower case as ngspice reads them."""
    if not os.path.isdir(folder):
        raise HvNameError(f"no folder {folder}")
    paths = sorted(glob.glob(os.path.join(folder, "*.sp")))
    if not paths:
        raise HvNameError(f"{folder} holds no .sp file")
    found = []
    for path in paths:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                keyword = words[0].lower() if words else ""
                if keyword == ".subckt":
                    if len(words) < 2:
                        raise HvNameError(f"{path}:{number}: .subckt without a name")
                    found.append((words[1].lower(), os.path.basename(path)))
                elif keyword in (".include", ".inc"):
                    check_include(folder, path, number, words)
    return found


def check_folder(folder):
    """Return the sorted names of folder; raise unless every block but the two leaf cells carries the
    suffix and each leaf cell is defined in its own file."""
    found = subckt_names(folder)
    stray = sorted({f"{name} in {file}" for name, file in found if name not in LEAVES and not name.endswith(SUFFIX)})
    if stray:
        raise HvNameError(f"without the suffix {SUFFIX}: {', '.join(stray)}")
    for leaf in LEAVES:
        if (leaf, leaf + ".sp") not in found:
            raise HvNameError(f"{leaf} is not defined in {leaf}.sp")
    return sorted({name for name, _ in found})


def passes(label, folder, want=None):
    """Check that folder passes, with the given names where want is given."""
    try:
        names = check_folder(folder)
    except HvNameError as error:
        check(label, False, str(error))
    else:
        check(label, want is None or names == want, ", ".join(names))


def fails_naming(label, folder, word):
    """Check that folder fails with a message that names word, so that it fails for its own reason."""
    try:
        check_folder(folder)
    except HvNameError as error:
        check(label, word in str(error), str(error))
    else:
        check(label, False, "no error raised")


# Known folders
passes("the good folder passes", os.path.join(CASES, "hv_names_good"),
       ["hiprailbuffer_bias", "hiprailbuffer_core", "stage_hv"])
fails_naming("a block without the suffix fails", os.path.join(CASES, "hv_names_unsuffixed"), "second_stage")
fails_naming("a missing leaf cell fails", os.path.join(CASES, "hv_names_no_leaf"), "hiprailbuffer_bias")
fails_naming("an include from outside the folder fails", os.path.join(CASES, "hv_names_outside"), "outside")
fails_naming("a missing folder fails", os.path.join(CASES, "hv_names_none"), "no folder")

# Make the empty and the garbled folder here, because git keeps no empty folder
with tempfile.TemporaryDirectory() as empty:
    fails_naming("an empty folder fails", empty, "no .sp file")
    with open(os.path.join(empty, "hiprailbuffer_bias.sp"), "w") as handle:
        handle.write("* Bias without a name\n\n.subckt\n.ends\n")
    fails_naming("a .subckt without a name fails", empty, "without a name")

# Check the variant's own folder last
passes("circuit/hv passes", HV)

if failures:
    print(f"test_hv_names: {len(failures)} failed: {', '.join(failures)}")
    sys.exit(1)
print("test_hv_names: all passed")
