"""ngspice runs at the typical corner, outside signoff"""

import os
import shutil
import subprocess

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

HEADER = """* {title}, tt, 1.2 V, 27 C
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


def header(title):
    return HEADER.format(title=title, models=os.path.join(KIT, "models"))


def run(folder, text, timeout):
    """Write text as run.sp in folder, run ngspice there, keep run.log; return the code and log."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, ".spiceinit"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    return result.returncode, log
