# Kit PCell library
import os
import shutil
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

# Load the kit's PCells through a temporary folder of this run alone. The loader writes and deletes files of
# fixed names in the temporary folder, so two builds at once, such as signoff's fault builds, break each other.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pcells_")
try:
    import sg13g2_pycell_lib  # noqa: E402, F401, registers the SG13_dev library
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None
