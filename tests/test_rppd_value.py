import os
import re
import shutil
import subprocess

import pytest

from saulen import design, pdk

DECK = """* rppd branch value at the typical resistor corner
.lib cornerRES.lib res_typ
XR1 a 0 0 rppd w={width}u l={length}u b=0 m=1
V1 a 0 0.1
.control
op
let branch = 0.1 / (-i(V1))
echo branch_ohm $&branch
.endc
.end
"""


def simulated_ohm(tmp_path, width, length):
    kit = pdk.pdk_root() / pdk.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, tmp_path / ".spiceinit")
    (tmp_path / "rppd.sp").write_text(DECK.format(width=width, length=length))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    found = re.search(r"^branch_ohm ([0-9.eE+-]+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return float(found.group(1))


def test_branch_value_against_ngspice(tmp_path):
    # the generator sizes Re from the kit's closed form; the model card must agree
    params = design.gain_cell(design.load())
    formula = pdk.rppd_ohm(params["re_width_um"], params["re_length_um"])
    simulated = simulated_ohm(tmp_path, params["re_width_um"], params["re_length_um"])
    assert simulated == pytest.approx(formula, rel=0.03)
    assert formula / params["re_branches"] == pytest.approx(params["re_ohm"], rel=0.02)
