"""python -m saulen.build CELL: validate, write the Magic script, run Magic, fix up the GDS."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import design, gds, pdk
from .cells import gain_cell

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GENERATORS = {"gain_cell": gain_cell.build}


def script_for(cell, design_path=design.DESIGN_FILE):
    if cell not in GENERATORS:
        raise design.ParameterError("cell", cell, ", ".join(sorted(GENERATORS)))
    values = design.load(design_path)
    design.kit(values)
    pdk.pdk_root()
    params = design.gain_cell(values)
    ring = design.guard_ring(values)
    return GENERATORS[cell](params, ring, BUILD / "devices")


def run_magic(script, cell):
    tcl = BUILD / "tcl" / f"{cell}.tcl"
    gds_out = BUILD / "gds" / f"{cell}.gds"
    work = BUILD / "magic" / cell
    tcl.parent.mkdir(parents=True, exist_ok=True)
    gds_out.parent.mkdir(parents=True, exist_ok=True)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    script.write_gds(gds_out.resolve())
    tcl.write_text(script.text())
    if gds_out.exists():
        gds_out.unlink()

    log = work / "magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk.magicrc()),
                                 str(tcl.resolve())], cwd=work, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text()
    if result.returncode != 0 or not gds_out.is_file() or f"wrote {gds_out.resolve()}" not in text:
        raise RuntimeError(f"Magic did not write {gds_out} (exit {result.returncode}); see {log}")
    for line in text.splitlines():
        if line.lower().startswith("error") or "invalid command" in line or "usage:" in line.lower():
            raise RuntimeError(f"Magic reported a problem building {cell}: {line} (see {log})")
    gds.add_extblock(gds_out)
    return gds_out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m saulen.build")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            script = script_for(cell)
            print(f"built {run_magic(script, cell).relative_to(ROOT)}")
    except (design.ParameterError, pdk.KitError) as error:
        print(f"saulen.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
