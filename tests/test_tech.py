"""The tech table against the kit, and the template against the kit's own cells."""
import re

import klayout.db as db
import pytest

from skerro import template as T
from skerro.tech import LAYERS, RULES_USED, kit_path, rules


def test_layers_match_kit_lyp():
    lyp = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp").read_text()
    kit = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", lyp))
    for name, (l, d) in LAYERS.items():
        key = name if "." in name else f"{name}.drawing"
        if name == "prBoundary":
            key = "prBoundary.boundary"
        assert kit.get(key) == f"{l}/{d}", f"{name}: ours {l}/{d}, kit {kit.get(key)}"


def test_rules_come_from_kit_deck():
    r = rules()
    for name in RULES_USED:
        assert name in r


@pytest.mark.parametrize("kit_cell", ["sg13g2_inv_1", "sg13g2_dfrbp_1"])
def test_template_frame_matches_kit(kit_cell):
    """Rails, height and NWell of the template equal those of the kit's cells."""
    ly = db.Layout()
    ly.read(str(kit_path("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")))
    c = ly.cell(kit_cell)
    bnd = db.Region(c.shapes(ly.layer(*LAYERS["prBoundary"]))).bbox().to_dtype(ly.dbu)
    assert abs(bnd.height() - T.HEIGHT) < 1e-6
    assert abs(bnd.width() / T.SITE_WIDTH - round(bnd.width() / T.SITE_WIDTH)) < 1e-6
    m1 = db.Region(c.shapes(ly.layer(*LAYERS["Metal1"])))
    w = bnd.width()
    for y0, y1 in (T.VSS_RAIL, T.VDD_RAIL):
        rail = db.Region(db.DBox(0, y0, w, y1).to_itype(ly.dbu))
        assert (rail - m1).is_empty(), f"template rail {y0}..{y1} not covered in {kit_cell}"
    nw = db.Region(c.shapes(ly.layer(*LAYERS["NWell"]))).bbox().to_dtype(ly.dbu)
    assert abs(nw.top - T.NWELL_Y[1]) < 1e-6
    assert abs(nw.left + T.NWELL_X_OVERHANG) < 1e-6
