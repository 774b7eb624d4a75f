"""The kit's layers and the design rules Skerro's generators rely on.

Layer names and GDS numbers are those of the kit's layer properties
(`libs.tech/klayout/tech/sg13g2.lyp`); `tests/test_tech.py` reads the .lyp and
checks this table against it.  Rule values are not typed here: they are read
from the kit's DRC deck table (`drc/rule_decks/sg13g2_tech_default.json`)
under the deck's own rule names, so a kit update moves them.
"""
from __future__ import annotations

import json
import os
from functools import lru_cache
from pathlib import Path

from .errors import SkerroError

# name in the kit's .lyp -> (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

# The rules the generators use, with what each means in the kit's manual.
RULES_USED = {
    "Act_a": "min Activ width",
    "Act_b": "min Activ space",
    "Act_c": "min Activ extension past GatPoly (source/drain)",
    "Gat_a": "min GatPoly width (1.2 V channel length)",
    "Gat_b": "min GatPoly space",
    "Gat_c": "min GatPoly extension over Activ (end cap)",
    "Gat_d": "min GatPoly space to Activ",
    "Cnt_a": "Cont width (min and max)",
    "Cnt_b": "min Cont space",
    "Cnt_c": "min Activ enclosure of Cont",
    "Cnt_d": "min GatPoly enclosure of Cont",
    "Cnt_e": "min Cont on GatPoly space to Activ",
    "Cnt_f": "min Cont on Activ space to GatPoly",
    "Cnt_g2": "min pSD overlap of Cont on pSD-Activ",
    "M1_a": "min Metal1 width",
    "M1_b": "min Metal1 space",
    "M1_c1": "min Metal1 endcap enclosure of Cont",
    "M1_d": "min Metal1 area (um2)",
    "M1_e": "min Metal1 space next to a line wider than 0.3 um",
    "pSD_c": "min pSD enclosure of P+Activ in NWell",
    "pSD_i": "min pSD enclosure of PFET gate",
    "pSD_j": "min pSD space to NFET gate",
    "NW_c": "min NWell enclosure of P+Activ",
    "NW_d": "min NWell space to N+Activ",
    "NW_e": "min NWell enclosure of NWell tie",
    "LU_a": "max space from P+Activ in NWell to an NWell tie (latch-up; the longest reach of a cell rule)",
    "LU_b": "max space from N+Activ in PWell to a substrate tie (latch-up)",
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SkerroError("PDK_ROOT is not set: the IHP SG13G2 kit is needed ($PDK_ROOT/ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SkerroError(f"kit not found: {kit} does not exist")
    return kit


def kit_path(*parts: str) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise SkerroError(f"kit file missing: {p}")
    return p


@lru_cache(maxsize=1)
def rules() -> dict[str, float]:
    """Rule name -> value (um) from the kit's DRC deck table."""
    table = kit_path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    data = json.loads(table.read_text())["drc_rules"]
    missing = [r for r in RULES_USED if r not in data]
    if missing:
        raise SkerroError(f"kit DRC table lacks rules {missing}")
    return {k: float(v) for k, v in data.items() if isinstance(v, (int, float))}


def rule(name: str) -> float:
    return rules()[name]


# Devices: the kit's 1.2 V (sg13_lv) MOS names, as the kit's CDL and LVS deck use them.
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
