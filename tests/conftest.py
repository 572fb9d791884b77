import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import subprocess

import klayout.db as kdb
import pytest


@pytest.fixture(scope="session")
def built_layout():
    """Makes a cell's GDS from source and reads it."""
    def read(cell):
        subprocess.run(["make", "-s", f"build/gds/{cell}.gds"], cwd=ROOT, check=True)
        layout = kdb.Layout()
        layout.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
        return layout
    return read
