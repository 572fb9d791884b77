"""Kit devices drawn by the KLayout PCells of SG13_dev, for Magic to read as they are."""

import json
import os
import subprocess
import tempfile
import textwrap
from pathlib import Path

from . import pdk

PCELL_SCRIPT = textwrap.dedent("""
    import json
    import pya

    job = json.loads(job_text)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if pya.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("SG13_dev PCell library is not loaded")
    top = layout.create_cell(job["cell"])
    pcell = layout.create_cell(job["pcell"], "SG13_dev", job["params"])
    if pcell is None:
        raise SystemExit("no PCell " + job["pcell"])
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    layout.flatten(top.cell_index(), -1, True)
    if top.bbox().empty():
        raise SystemExit("PCell " + job["pcell"] + " drew nothing")
    layout.write(job["out"])
""")


def device_name(pcell, params):
    parts = [pcell]
    for key in sorted(params):
        value = str(params[key]).replace(".", "p").replace("u", "")
        parts.append(f"{key.lower()}{value}")
    return "_".join(parts)


def pcell_gds(pcell, params, folder):
    """Write one PCell variant into folder/NAME.gds, top cell NAME; returns (name, path)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = device_name(pcell, params)
    out = folder / f"{name}.gds"
    script = folder / f"{name}.py"
    script.write_text(PCELL_SCRIPT)
    job = json.dumps({"cell": name, "pcell": pcell, "params": params, "out": str(out.resolve())})
    if out.exists():
        out.unlink()

    # The kit's PCell library writes each preprocessed module to the temp folder under a fixed
    # name and deletes it after loading, so KLayout runs that start together (signoff builds its
    # fault copies at once) must each have a temp folder of their own. No bytecode goes into the
    # shared PDK tree either.
    with tempfile.TemporaryDirectory(prefix="saulen-klayout-") as private:
        env = dict(os.environ, KLAYOUT_PATH=str(pdk.klayout_path()), PYTHONDONTWRITEBYTECODE="1", TMPDIR=private)
        result = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"job_text={job}"],
                                env=env, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not out.is_file():
        raise RuntimeError(f"KLayout could not draw {pcell} {params}:\n{result.stdout}\n{result.stderr}")
    return name, out
