#!/usr/bin/env python3
"""Two builds of the core layout give the same GDS"""

import hashlib
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "hiprailbuffer_core.py")


def build(folder, seed):
    # Vary the hash seed, so that an unsorted set in the script shows as a changed file
    path = os.path.join(folder, "hiprailbuffer_core.gds")
    environment = dict(os.environ, PYTHONHASHSEED=str(seed))
    result = subprocess.run([sys.executable, SCRIPT, "--gds", path], capture_output=True, text=True,
                            env=environment, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"build in {folder} exited {result.returncode}: {result.stderr.strip()[-400:]}")
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise RuntimeError(f"build in {folder} wrote no GDS")
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def main():
    print("layout hash: two builds of the core")
    try:
        with tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            hashes = []
            for number, folder in enumerate((first, second), 1):
                hashes.append(build(folder, number))
                print(f"  build {number}: sha256 {hashes[-1]}")
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"  FAIL {error}")
        print("layout hash: FAIL")
        return 1
    same = hashes[0] == hashes[1]
    print("layout hash: " + ("PASS" if same else "FAIL, the two builds differ"))
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
