"""python -m saulen.build CELL: validate, write the Magic script, run Magic, fix up the GDS."""

import argparse
import shutil
import sys
from pathlib import Path

from . import design, gds, magic, pdk
from .cells import bias_generator, bias_mirror, driver40_core, finger_resistor, gain_cell, termination

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GENERATORS = {
    "gain_cell": lambda values: gain_cell.build(design.gain_cell(values), design.guard_ring(values),
                                                BUILD / "devices"),
    "finger_resistor": lambda values: finger_resistor.build(design.termination(values), design.guard_ring(values)),
    "termination": lambda values: termination.build(design.termination(values), design.guard_ring(values),
                                                    BUILD / "gds" / "finger_resistor.gds"),
    "bias_mirror": lambda values: bias_mirror.build(design.bias_mirror(values), design.guard_ring(values)),
    "bias_generator": lambda values: bias_generator.build(design.bias_generator(values), design.guard_ring(values),
                                                          BUILD / "gds" / "bias_mirror.gds", BUILD / "devices"),
    "driver40_core": lambda values: driver40_core.build(design.driver40_core(values), BUILD / "gds" / "gain_cell.gds",
                                                        BUILD / "gds" / "termination.gds",
                                                        BUILD / "gds" / "bias_generator.gds", BUILD / "devices"),
}


def script_for(cell, design_path=design.DESIGN_FILE):
    if cell not in GENERATORS:
        raise design.ParameterError("cell", cell, ", ".join(sorted(GENERATORS)))
    values = design.load(design_path)
    design.kit(values)
    pdk.pdk_root()
    return GENERATORS[cell](values)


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

    text = magic.run(tcl, work)
    if not gds_out.is_file() or f"wrote {gds_out.resolve()}" not in text:
        raise magic.MagicError(f"Magic did not write {gds_out}; see {work / 'magic.log'}")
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
    except magic.MagicError as error:
        print(f"saulen.build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
