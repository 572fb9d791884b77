"""SG13G2 facts that the generators and checks rely on."""

import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"

# SG13G2 Process Specification, section 2.15 (mA per cut, mA per um of width)
CONTACT_MA = 0.3
VIA_MA = 0.4
TOPVIA1_MA = 1.4
TOPVIA2_MA = 10.0
METAL1_MA_PER_UM = 1.0
METAL_MA_PER_UM = 2.0
TOPMETAL1_MA_PER_UM = 15.0
TOPMETAL2_MA_PER_UM = 16.0

# SG13G2 Process Specification, section 2.14, targets (ohm per cut)
CONTACT_PPLY_OHM = 15.0
VIA_OHM = 9.0
TOPVIA1_OHM = 2.2
TOPVIA2_OHM = 1.1

# SG13G2 Process Specification, section 2.8, and the kit's rppd model
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_HEAD_TC1 = -950e-6
RPPD_SHEET_CORNERS = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_MA_PER_UM = 1.2          # DC through the body, per um of width

# SG13G2 Process Specification, section 2.7, and the kit's rsil model
RSIL_SHEET_OHM = 7.0
RSIL_SHEET_CORNERS = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}
RSIL_HEAD_OHM_M = 4.5e-6     # per head, times 1/w
RSIL_WIDTH_DELTA = 0.01
RSIL_TC1 = 3100e-6
RSIL_MIN_WIDTH = 0.5
RSIL_MIN_LENGTH = 0.5

# SG13G2 Process Specification, section 2.13, and Layout Rules, TopMetal2 (um)
TOPMETAL2_MIN_WIDTH = 2.0
TOPMETAL2_WIDTH_LOSS = 0.34    # largest drawn-to-printed loss

# SG13G2 Layout Rules, section 3.1 (um)
LAYOUT_GRID_UM = 0.005

# SG13G2 Layout Rules, sections 5 and 6 (um)
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ACTIV_ENCLOSURE = 0.07
RPPD_MIN_WIDTH = 0.5
RPPD_MIN_LENGTH = 0.5
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_M = 35e-6      # per head, times 1/w
MIM_MIN_SIDE = 1.14
MIM_MAX_AREA_UM2 = 5625.0
MIM_FARAD_PER_UM2 = 1.5e-15
NPN_NX_RANGE = (1, 10)
NPN_EMITTER_MA = 3.0          # model card's valid range per emitter


class KitError(RuntimeError):
    pass


def pdk_root():
    """PDK_ROOT, checked to hold this kit."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {KIT} folder")
    return Path(root)


def check_kit(kit):
    if kit != KIT:
        raise KitError(f"kit = {kit!r} is not supported; the generators draw for {KIT!r} only")
    return kit


def magicrc():
    return pdk_root() / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"


def klayout_path():
    return pdk_root() / KIT / "libs.tech" / "klayout"


def rppd_contacts_per_head(width_um):
    """Contacts in one head row of a Magic-drawn rppd (bar 0)."""
    usable = width_um - 2 * CONT_ACTIV_ENCLOSURE + CONT_SPACE
    return max(0, int(usable / (CONT_SIZE + CONT_SPACE) + 1e-9))


def rppd_head_width_um(contacts):
    """Narrowest rppd whose head row holds this many contacts, on the layout grid.

    The kit's deck allows one row only, because Rppd.c wants every head contact exactly 0.20 um
    from SalBlock. A second row or a head wider than the body fails it.
    """
    width = contacts * (CONT_SIZE + CONT_SPACE) - CONT_SPACE + 2 * CONT_ACTIV_ENCLOSURE
    return math.ceil(width / LAYOUT_GRID_UM - 1e-6) * LAYOUT_GRID_UM


def rppd_body_floor_um(current_ma):
    """Narrowest rppd body for a DC current, on the layout grid."""
    return math.ceil(current_ma / RPPD_MA_PER_UM / LAYOUT_GRID_UM - 1e-6) * LAYOUT_GRID_UM


def topmetal2_floor_um(current_ma):
    """Narrowest drawn TopMetal2 line for a DC current, after the worst width loss."""
    return max(TOPMETAL2_MIN_WIDTH, current_ma / TOPMETAL2_MA_PER_UM + TOPMETAL2_WIDTH_LOSS)


def rppd_ohm(width_um, length_um, sheet_ohm=RPPD_SHEET_OHM):
    """Kit rppd value for b = 0, heads included."""
    width_m = width_um * 1e-6
    return 2 * RPPD_HEAD_OHM_M / width_m + sheet_ohm * length_um / (width_um + 0.006)


def rsil_ohm(width_um, length_um, sheet_ohm=RSIL_SHEET_OHM, temp_c=27.0):
    """Kit rsil value for b = 0, heads included, at a temperature."""
    width_m = width_um * 1e-6
    value = 2 * RSIL_HEAD_OHM_M / width_m + sheet_ohm * length_um / (width_um + RSIL_WIDTH_DELTA)
    return value * (1 + RSIL_TC1 * (temp_c - 27.0))
