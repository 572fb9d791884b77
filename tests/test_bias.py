from pathlib import Path

import pytest

import kit_ngspice
from saulen import bias, design, lines, pdk

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLISTS = ROOT / "build" / "netlists"
BASE_MA = 0.0186          # Q2 base current at typical, from the gain cell's schematic


@pytest.fixture(scope="module")
def params():
    return design.bias_generator(design.load())


# hand calculations

def test_vbe_falls_with_temperature_and_rises_with_current():
    assert bias.vbe(1.0) == pytest.approx(0.8775)
    assert bias.vbe(10.0) - bias.vbe(1.0) == pytest.approx(0.0873)
    assert bias.vbe(1.0, 85.0) < bias.vbe(1.0, 27.0)


def test_vbe_refuses_no_current():
    with pytest.raises(bias.BiasError):
        bias.vbe(0.0)


def test_vbb_by_hand(params):
    emitter = pdk.rppd_ohm(1.7, 1.17)
    base = pdk.rppd_ohm(0.5, 6.0)
    expected = bias.vbe(1.25) + 1.25e-3 * emitter + 1.25e-3 / bias.NPN_BETA * base
    assert bias.vbb(params) == pytest.approx(expected)
    assert 1.10 < expected < 1.20


def test_vbb_follows_the_res_corner(params):
    assert bias.vbb(params, "bcs") < bias.vbb(params, "typ") < bias.vbb(params, "wcs")


def test_cas_drop_is_a_ratio(params):
    drops = [bias.cas_drop(params, res) for res in ("bcs", "typ", "wcs")]
    assert max(drops) - min(drops) < 0.005
    low = dict(params, reference_top_length_um=params["reference_top_length_um"] / 2)
    assert bias.cas_drop(low) < 0.6 * bias.cas_drop(params)


def test_cas_drop_refuses_a_starved_multiplier(params):
    with pytest.raises(bias.BiasError, match="sink"):
        bias.cas_drop(dict(params, reference_bottom_length_um=1.0, reference_units=1))


def test_line_drops_of_two_cells_by_hand(params):
    line = dict(params["line"], cells=2, output_widths_um=[10.0, 10.0, 10.0], output_segment_um=200.0,
                finger_ohm=300.0, fingers=6, lead_lengths_um=[100.0, 300.0], lead_widths_um=[50.0, 6.0])
    two = dict(params, line=line, cell_current_ma=10.0)
    segment = 0.011 * 200.0 / 10.0
    half = segment / 2
    lead = 0.011 * (100.0 / 50.0 + 300.0 / 6.0)
    termination = 50.0 + lead + half

    # tap 2 above tap 1; OUT and VTERM at VCC
    g1, g2 = 1 / termination + 1 / segment, 1 / segment + 1 / half
    determinant = g1 * g2 - 1 / segment ** 2
    rise1 = (-0.01 * g2 - 0.01 / segment) / determinant
    rise2 = (-0.01 * g1 - 0.01 / segment) / determinant
    drops = bias.line_drops(two)
    assert drops == pytest.approx([-rise1, -rise2])
    assert drops[0] > drops[1] > 0


def test_line_drops_follow_sheet_and_temperature(params):
    typical = bias.line_drops(params)
    hot = bias.line_drops(params, 0.0145, 85.0)
    ratio = 0.0145 / 0.011 * (1 + lines.STACK.tc1 * 58.0)

    # the termination's feed into the near end does not scale with the line, so a little less
    assert hot[0] == pytest.approx(typical[0] * ratio, rel=0.04)
    assert hot[0] < typical[0] * ratio
    assert typical == sorted(typical, reverse=True)


def test_divider_lengths_reproduce_the_line(params):
    lengths = bias.divider_lengths(params)
    offsets = bias.tap_offsets(dict(params, divider_lengths_um=lengths))
    assert offsets == pytest.approx(bias.line_drops(params), abs=2e-4)


def test_committed_divider_is_the_sized_one(params):
    assert params["divider_lengths_um"] == pytest.approx(bias.divider_lengths(params), abs=0.006)


def test_divider_refuses_a_step_below_its_heads(params):
    with pytest.raises(bias.BiasError, match="wider rsil"):
        bias.divider_lengths(dict(params, divider_width_um=2.0))


def test_divider_currents_grow_towards_the_top(params):
    currents = bias.divider_currents(params, base_ma=0.02)
    assert currents[0] == pytest.approx(1.02)
    assert currents[-1] == pytest.approx(1.16)


def test_bad_res_corner(params):
    with pytest.raises(bias.BiasError, match="res corner"):
        bias.tap_offsets(params, "nominal")
    with pytest.raises(bias.BiasError, match="res corner"):
        bias.vbb(params, "nominal")


# against a DC simulation of the schematic

def simulate(work, res):
    for name in ("bias_mirror", "bias_generator"):
        assert (NETLISTS / f"{name}.spice").is_file(), f"build/netlists/{name}.spice is missing: run make netlists"
    text = (CASES / "bias_generator_dc.sp").read_text()
    text = text.replace("{models}", str(kit_ngspice.models())).replace("{res}", res).replace("{netlists}", str(NETLISTS))
    text = text.replace("{base_a}", f"{BASE_MA * 1e-3:g}")
    figures, output = kit_ngspice.run(work, text, timeout=120)
    assert {"vbb_v", "cas_drop_v", "offset8"} <= set(figures), f"ngspice printed no figures:\n{output[-2000:]}"
    return figures


@pytest.fixture(scope="module", params=["typ", "bcs", "wcs"])
def simulated(request, tmp_path_factory):
    return request.param, simulate(tmp_path_factory.mktemp(f"bias_{request.param}"), request.param)


def test_vbb_against_simulation(params, simulated):
    res, figures = simulated
    assert figures["vbb_v"] == pytest.approx(bias.vbb(params, res), abs=0.01)


def test_cas_drop_against_simulation(params, simulated):
    res, figures = simulated
    assert figures["cas_drop_v"] == pytest.approx(bias.cas_drop(params, res), abs=0.01)


def test_tap_offsets_against_simulation(params, simulated):
    res, figures = simulated
    expected = bias.tap_offsets(params, res, base_ma=BASE_MA)
    for tap, value in enumerate(expected, start=1):
        assert figures[f"offset{tap}"] == pytest.approx(value, rel=0.05, abs=0.0005), f"CAS{tap} at res {res}"


# The rsil divider follows the line's temperature but not TopMetal2's sheet corner, which no kit
# resistor shares. Listed in signoff/pending as saulen:miss:cas_divider_sheet.
CORNER_LINES = {
    "slow_hot_res_high": ("wcs", 85.0, 0.0145),
    "slow_hot_res_low": ("bcs", 85.0, 0.0145),
    "fast_cold_res_high": ("wcs", 0.0, 0.0075),
    "fast_cold_res_low": ("bcs", 0.0, 0.0075),
}


@pytest.mark.xfail(strict=True, reason="saulen:miss:cas_divider_sheet")
@pytest.mark.parametrize("corner", sorted(CORNER_LINES))
def test_divider_follows_the_line_at_every_corner(params, corner):
    res, temp, sheet = CORNER_LINES[corner]
    offsets = bias.tap_offsets(params, res, temp)
    drops = bias.line_drops(params, sheet, temp)
    assert offsets[0] == pytest.approx(drops[0], abs=0.010)


def test_divider_follows_temperature(params):
    hot = bias.tap_offsets(params, "typ", 85.0)
    typical = bias.tap_offsets(params, "typ", 27.0)
    assert hot[0] / typical[0] == pytest.approx(1 + pdk.RSIL_TC1 * 58.0)
    assert hot[0] > typical[0]
