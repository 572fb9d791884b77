import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from saulen import design, lines

ROOT = Path(__file__).resolve().parent.parent
DESIGN_TEXT = (ROOT / "designs" / "driver40.toml").read_text()
C0 = 299_792_458.0
ETA0 = 4e-7 * math.pi * C0
LOAD_OHM = 70.0


# closed form at 4 um

def test_microstrip_by_hand():
    h, t, er = 9.75, 3.0, 4.1
    u, thick = 4.0 / h, t / h                                        # 0.410256, 0.307692

    def z_air(x):
        f = 6 + (2 * math.pi - 6) * math.exp(-(30.666 / x) ** 0.7528)
        return ETA0 / (2 * math.pi) * math.log(f / x + math.sqrt(1 + (2 / x) ** 2))

    # thickness correction
    coth_squared = 1 / math.tanh(math.sqrt(6.517 * u)) ** 2                       # 1.164230
    du_air = thick / math.pi * math.log(1 + 4 * math.e / (thick * coth_squared))  # 0.337438
    du_dielectric = (1 + 1 / math.cosh(math.sqrt(er - 1))) / 2 * du_air           # 0.225068
    u_air, u_dielectric = u + du_air, u + du_dielectric                           # 0.747695, 0.635325
    z1, zr = z_air(u_air), z_air(u_dielectric)                                    # 143.119, 152.612 ohm

    # effective permittivity at ur
    a = (1 + math.log((u_dielectric ** 4 + (u_dielectric / 52) ** 2) / (u_dielectric ** 4 + 0.432)) / 49
         + math.log(1 + (u_dielectric / 18.1) ** 3) / 18.7)                      # 0.973589
    b = 0.564 * ((er - 0.9) / (er + 3)) ** 0.053                                  # 0.540674
    eps_r = (er + 1) / 2 + (er - 1) / 2 * (1 + 10 / u_dielectric) ** (-a * b)     # 2.901685

    # bare strip
    z0_bare = zr / math.sqrt(eps_r)                                               # 89.591 ohm
    eps_bare = eps_r * (z1 / zr) ** 2                                             # 2.551902

    # cover
    cover, cover_permittivity = 1.9, (1.5 * 4.1 + 0.4 * 6.6) / 1.9                # 4.626316
    filling = (eps_bare - 1) / (er - 1)                                           # 0.500614
    reach = 1 - math.exp(-2 * cover / h)                                          # 0.322769
    share = reach * (1 - filling) * (cover_permittivity - 1)                      # 0.584514
    eps = eps_bare + share                                                        # 3.136416
    z0 = z1 / math.sqrt(eps)                                                      # 80.813 ohm

    line = lines.microstrip(4.0)
    assert line.z0 == pytest.approx(z0, rel=5e-3)
    assert line.eps_eff == pytest.approx(eps, rel=5e-3)
    assert line.z0_bare == pytest.approx(z0_bare, rel=5e-3)
    assert line.eps_bare == pytest.approx(eps_bare, rel=5e-3)
    assert line.inductance == pytest.approx(z1 / C0, rel=5e-3)                   # 477.39 nH/m
    assert line.capacitance == pytest.approx(eps / (C0 * z1), rel=5e-3)          # 73.100 pF/m
    assert math.sqrt(line.inductance / line.capacitance) == pytest.approx(line.z0, rel=1e-9)


def test_bare_2um_capacitance():
    line = lines.microstrip(2.0)
    per_um = line.eps_bare / (C0 * line.z0_bare * math.sqrt(line.eps_bare)) * 1e12   # aF/um
    assert per_um == pytest.approx(49.4, rel=0.01)


# ngspice

def run_ngspice(work, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")
    (work / "ladder.inc").write_text(lines.models() + lines.ladder("seg", 230.0, 4.0))
    (work / "deck.cir").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=work, env=environment,
                            capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def deck(temperature, sheet, body):
    return (f"ladder seg, 230 um of 4 um\n.param tm2_sheet_ohm={sheet}\n.temp {temperature}\n"
            f".include ladder.inc\n{body}\n.end\n")


AC_BODY = f"""X1 near far 0 seg
I1 0 near dc 0 ac 1
RL far 0 {LOAD_OHM}
.control
foreach frequency 10e9 100e9
ac lin 1 $frequency $frequency
let near_re = real(v(near))
let near_im = imag(v(near))
let far_re = real(v(far))
let far_im = imag(v(far))
echo "point $frequency $&near_re $&near_im $&far_re $&far_im"
end
.endc"""


@pytest.fixture(scope="module")
def ladder_points(tmp_path_factory):
    output = run_ngspice(tmp_path_factory.mktemp("ac"), deck(27, 0.011, AC_BODY))
    points = {}
    for match in re.finditer(r"^point (\S+) (\S+) (\S+) (\S+) (\S+)$", output, re.MULTILINE):
        frequency, near_re, near_im, far_re, far_im = map(float, match.groups())
        points[frequency] = (complex(near_re, near_im), complex(far_re, far_im))
    assert set(points) == {10e9, 100e9}, f"ngspice printed no usable points:\n{output}"
    return points


def continuous_line(frequency, length_m=230e-6):
    line = lines.microstrip(4.0)
    omega = 2 * np.pi * frequency
    series = lines.series_impedance(4.0, frequency)
    shunt = 1j * omega * line.capacitance
    zc, gl = np.sqrt(series / shunt), np.sqrt(series * shunt) * length_m
    zin = zc * (LOAD_OHM + zc * np.tanh(gl)) / (zc + LOAD_OHM * np.tanh(gl))
    transfer = LOAD_OHM / (LOAD_OHM * np.cosh(gl) + zc * np.sinh(gl))
    return zin, transfer


@pytest.mark.parametrize("frequency", [10e9, 100e9])
def test_ladder_against_continuous_line(ladder_points, frequency):
    near, far = ladder_points[frequency]
    zin, transfer = continuous_line(frequency)
    omega = 2 * np.pi * frequency
    delay = -np.angle(far / near) / omega
    expected_delay = -np.angle(transfer) / omega
    magnitude_error = abs(near) / abs(zin) - 1
    delay_error = delay / expected_delay - 1
    assert abs(magnitude_error) <= 0.02 and abs(delay_error) <= 0.02, (
        f"at {frequency / 1e9:g} GHz: |Zin| {abs(near):.2f} against {abs(zin):.2f} ohm "
        f"({magnitude_error:+.1%}), delay {delay * 1e12:.3f} against {expected_delay * 1e12:.3f} ps "
        f"({delay_error:+.1%})")


@pytest.mark.parametrize("temperature, sheet, expected", [
    (85, 0.0145, 0.0145 * 57.5 * (1 + 3.8e-3 * 58)),     # 1.01751 ohm
    (27, 0.011, 0.011 * 57.5),                            # 0.6325 ohm
])
def test_ladder_dc_resistance(tmp_path, temperature, sheet, expected):
    body = 'X1 near 0 0 seg\nI1 0 near dc 1\n.control\nop\necho "resistance $&v(near)"\n.endc'
    output = run_ngspice(tmp_path, deck(temperature, sheet, body))
    found = re.findall(r"^resistance (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, f"ngspice printed no resistance:\n{output}"
    assert float(found[0]) == pytest.approx(expected, rel=5e-3)


# sections

@pytest.mark.parametrize("length, sections", [(230.0, 10), (20.0, 1)])
def test_section_count(length, sections):
    text = lines.ladder("seg", length, 4.0)
    inductors = [row for row in text.splitlines() if row.startswith("L") and not row.startswith("LX")]
    assert len(inductors) == sections


# bad inputs

@pytest.mark.parametrize("width, message", [(1.9, "minimum of 2 um"), ("4.0", "not a number"),
                                            (None, "not a number"), (float("nan"), "not a number")])
def test_bad_width(width, message):
    with pytest.raises(lines.LineError, match=message):
        lines.microstrip(width)


def write_design(tmp_path, old, new):
    assert old in DESIGN_TEXT
    path = tmp_path / "driver40.toml"
    path.write_text(DESIGN_TEXT.replace(old, new))
    return path


WIDTHS_LINE = re.search(r"^output_widths_um = \[.*\]", DESIGN_TEXT, re.MULTILINE).group(0)
CURRENT = tomllib.loads(DESIGN_TEXT)["driver"]["line_cell_current_ma"]
CELLS = tomllib.loads(DESIGN_TEXT)["driver"]["cells"]


def widths_line(values):
    return "output_widths_um = [" + ", ".join(f"{value:g}" for value in values) + "]"


# near-end half segment just under its floor: N cells of 11.5 mA at 16 mA/um plus 0.34 um
# (7.5275 um for N = 10)
FLOOR = CELLS * CURRENT / 16 + 0.34
NARROW = (WIDTHS_LINE, widths_line([FLOOR - 0.005] + [10.0] * CELLS))
SHORT_LIST = (WIDTHS_LINE, widths_line([10.0] * CELLS))
GARBLED = ("[driver]", "[driver")
NO_KIT = ('kit = "ihp-sg13g2"', 'kit = "nokit"')


def test_narrow_output_width(tmp_path):
    assert len(design.driver(design.load())["output_widths_um"]) == CELLS + 1
    design.driver(design.load(write_design(tmp_path, WIDTHS_LINE, widths_line([FLOOR + 0.005] + [10.0] * CELLS))))
    with pytest.raises(design.ParameterError, match="16 mA/um"):
        design.driver(design.load(write_design(tmp_path, *NARROW)))


def test_wrong_width_count(tmp_path):
    with pytest.raises(design.ParameterError, match=f"a list of {CELLS + 1} widths"):
        design.driver(design.load(write_design(tmp_path, *SHORT_LIST)))


def test_unreadable_design(tmp_path):
    with pytest.raises(design.ParameterError, match="an existing TOML file"):
        design.load(tmp_path / "absent.toml")
    with pytest.raises(design.ParameterError, match="valid TOML"):
        design.load(write_design(tmp_path, *GARBLED))


@pytest.mark.parametrize("change", [NARROW, SHORT_LIST, GARBLED, NO_KIT, None])
def test_command_line_rejects_bad_design(tmp_path, change):
    bad = write_design(tmp_path, *change) if change else tmp_path / "absent.toml"
    output = tmp_path / "out" / "driver40_lines.spice"
    result = subprocess.run([sys.executable, "-m", "saulen.lines", str(output), "--design", str(bad)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stderr.startswith("lines: ")
    assert not output.exists()


# design facts

def test_segment_cells():
    assert design.segment_cells(10) == [10, 9, 8, 7, 6, 5, 6, 7, 8, 9, 10]
    assert design.segment_cells(1) == [1, 1]


def test_line_current_matches_cell_current_limit():
    limits = tomllib.loads((ROOT / "signoff" / "driver40.limits.toml").read_text())
    rows = [row for row in limits.get("spec", []) if row.get("name") == "cell_current"]
    assert len(rows) == 1, "signoff/driver40.limits.toml has no single cell_current row"
    assert tomllib.loads(DESIGN_TEXT)["driver"]["line_cell_current_ma"] == rows[0]["max"]


# the lead between the output line's near end and T1

def test_lead_sections_in_series(tmp_path):
    params = dict(design.driver(design.load()), lead_lengths_um=[100.0, 300.0], lead_widths_um=[50.0, 6.6])
    path = lines.write_driver_lines(params, tmp_path / "lines.spice")
    text = path.read_text()
    assert "driver40_lead_1: 100 um of 50 um" in text and "driver40_lead_2: 300 um of 6.6 um" in text
    assert ".subckt driver40_lead a b vss\nX1 a m1 vss driver40_lead_1\nX2 m1 b vss driver40_lead_2\n" in text

    # its DC resistance is both sections' squares at the corner's sheet
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    body = ('.param tm2_sheet_ohm=0.0145\n.temp 85\n.include lines.spice\nX1 near 0 0 driver40_lead\n'
            'I1 0 near dc 1\n.control\nop\necho "resistance $&v(near)"\n.endc\n.end\n')
    (tmp_path / "deck.cir").write_text("lead\n" + body)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.findall(r"^resistance (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout + result.stderr
    expected = 0.0145 * (100.0 / 50.0 + 300.0 / 6.6) * (1 + 3.8e-3 * 58)
    assert float(found[0]) == pytest.approx(expected, rel=5e-3)


def test_no_lead_writes_no_lead_subcircuit(tmp_path):
    params = {key: value for key, value in design.driver(design.load()).items() if not key.startswith("lead_")}
    text = lines.write_driver_lines(params, tmp_path / "lines.spice").read_text()
    assert "driver40_lead" not in text
