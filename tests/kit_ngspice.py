"""Runs an ngspice deck with the kit's .spiceinit, on one thread, for the tests that simulate kit devices."""

import os
import re
import shutil
import subprocess

from saulen import pdk

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def models():
    return pdk.pdk_root() / pdk.KIT / "libs.tech" / "ngspice" / "models"


def run(work, deck, files=None, timeout=300):
    """Writes deck.sp and the given {name: text} files into work and runs ngspice there; returns the
    "name = number" figures that it printed and its whole output."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    work.mkdir(parents=True, exist_ok=True)
    kit_init = pdk.pdk_root() / pdk.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    (work / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    for name, text in (files or {}).items():
        (work / name).write_text(text)
    (work / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=pdk.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=environment, capture_output=True,
                            text=True, timeout=timeout)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    return figures, output
