"""Named references built from kit cells, and which kit cells stand for which function.

Each reference is a row of kit cells (skerro.compare.rows) with the pins of
the Skerro function it is compared with; where the kit cell's pin has the
other polarity or is tied, the pin map says so (`Map`).

OR8 / OR16 (the kit's static tree of the same fan-in; kit-notes):
  ref_or8    2 x sg13g2_or4_1 into sg13g2_or2_1
  ref_or16   4 x sg13g2_or4_1 into sg13g2_or4_1 (5 x or4_1)
RD53-class column hit-OR (a static ripple chain from pixel to pixel, no clock):
  ripple16       15 x sg13g2_or2_1, stage k ORs hit A<k> into the chain, abutted
  ripple16_wire  the same, one stage per pixel at PIXEL_PITCH: the chain runs
                 one pixel pitch on Metal3 between stages (drawn and extracted)
Counter bit (what the kit needs for count, load and shift):
  ref_cntbit  sg13g2_dfrbp_1 wired as a toggle flop (D = Q_N, CLK = T), a
              sg13g2_mux2_1 (S = LD: A1 = Q, A0 = SI) and a second
              sg13g2_dfrbp_1 (CLK = SCK, D = mux) for the shift stage; the
              kit's reset is active low (RESET_B = not RST, driven so by the
              bench) and the shift flop's RESET_B is held high by the bench
              (a tie cell would add sg13g2_tiehi; it is not counted, as in the
              client's 123.4 um^2)
Others: ref_tokpass (sg13g2_nor2b_1 + sg13g2_and2_1), ref_stretch
(sg13g2_dlygate4sd3_1 + sg13g2_or2_1: X = A | delayed A).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .rows import Inst, Row

# RD53A/B pixels are 50 x 50 um; the nearest whole number of the kit's 0.48 um sites is 104.
PIXEL_PITCH = 49.92


def _or_tree8() -> Row:
    return Row("ref_or8", [
        Inst("u0", "sg13g2_or4_1", {"A": "A0", "B": "A1", "C": "A2", "D": "A3", "X": "n0"}),
        Inst("u2", "sg13g2_or2_1", {"A": "n0", "B": "n1", "X": "X"}),
        Inst("u1", "sg13g2_or4_1", {"A": "A4", "B": "A5", "C": "A6", "D": "A7", "X": "n1"}),
    ], [f"A{k}" for k in range(8)] + ["X"], summary="static OR8: 2 x sg13g2_or4_1 into sg13g2_or2_1")


def _or_tree16() -> Row:
    first = [Inst(f"u{k}", "sg13g2_or4_1", {p: f"A{4 * k + j}" for j, p in enumerate("ABCD")} | {"X": f"n{k}"})
             for k in range(4)]
    root = Inst("u4", "sg13g2_or4_1", {"A": "n0", "B": "n1", "C": "n2", "D": "n3", "X": "X"})
    return Row("ref_or16", first[:2] + [root] + first[2:], [f"A{k}" for k in range(16)] + ["X"],
               summary="static OR16: 4 x sg13g2_or4_1 into sg13g2_or4_1")


def _ripple(name: str, pitch: float | None) -> Row:
    insts = []
    for k in range(1, 16):
        prev = "A0" if k == 1 else f"c{k - 1}"
        insts.append(Inst(f"s{k}", "sg13g2_or2_1", {"A": f"A{k}", "B": prev, "X": "X" if k == 15 else f"c{k}"}))
    where = "abutted" if pitch is None else f"one stage per {pitch:g} um pixel, Metal3 between stages"
    return Row(name, insts, [f"A{k}" for k in range(16)] + ["X"], pitch=pitch,
               summary=f"static ripple OR16: 15 x sg13g2_or2_1 in a chain ({where})")


def _cntbit() -> Row:
    return Row("ref_cntbit", [
        Inst("cnt", "sg13g2_dfrbp_1", {"CLK": "T", "D": "qn", "RESET_B": "RST_N", "Q": "Q", "Q_N": "qn"}),
        Inst("mux", "sg13g2_mux2_1", {"S": "LD", "A1": "Q", "A0": "SI", "X": "d2"}),
        Inst("sh", "sg13g2_dfrbp_1", {"CLK": "SCK", "D": "d2", "RESET_B": "RB2", "Q": "SO"}),
    ], ["T", "RST_N", "LD", "SI", "SCK", "RB2", "Q", "SO"],
        summary="counter bit from kit cells: 2 x sg13g2_dfrbp_1 + sg13g2_mux2_1")


def _tokpass() -> Row:
    return Row("ref_tokpass", [
        Inst("u0", "sg13g2_nor2b_1", {"A": "REQ", "B_N": "TI", "Y": "TO"}),
        Inst("u1", "sg13g2_and2_1", {"A": "TI", "B": "REQ", "X": "GNT"}),
    ], ["TI", "REQ", "TO", "GNT"], summary="token pass from kit cells: sg13g2_nor2b_1 + sg13g2_and2_1")


def _stretch() -> Row:
    return Row("ref_stretch", [
        Inst("u0", "sg13g2_dlygate4sd3_1", {"A": "A", "X": "d"}),
        Inst("u1", "sg13g2_or2_1", {"A": "A", "B": "d", "X": "X"}),
    ], ["A", "X"], summary="pulse stretcher from kit cells: sg13g2_dlygate4sd3_1 + sg13g2_or2_1")


ROWS = {
    "ref_or8": _or_tree8, "ref_or16": _or_tree16,
    "ripple16": lambda: _ripple("ripple16", None),
    "ripple16_wire": lambda: _ripple("ripple16_wire", PIXEL_PITCH),
    "ref_cntbit": _cntbit, "ref_tokpass": _tokpass, "ref_stretch": _stretch,
}


@dataclass(frozen=True)
class Map:
    """How an implementation's pins stand for the function's (canonical) pins.

    pins: canonical pin -> implementation pin; inverted: canonical pins whose
    implementation pin has the other polarity; tied: implementation input ->
    '0'/'1' held by the bench; the rest of the implementation's outputs are left open."""
    pins: dict = field(default_factory=dict)
    inverted: frozenset = frozenset()
    tied: dict = field(default_factory=dict)


# function -> named references that implement it, with their pin maps
REFERENCES: dict[str, dict[str, Map]] = {
    "or8": {"ref_or8": Map()},
    "or16": {"ref_or16": Map(), "ripple16": Map(), "ripple16_wire": Map()},
    "cntbit": {"ref_cntbit": Map({"RST": "RST_N"}, frozenset({"RST"}), {"RB2": "1"})},
    "tokpass": {"ref_tokpass": Map()},
    "stretch": {"ref_stretch": Map()},
}

# function -> kit cell -> what stands for it: a reference name, or a Map onto the kit cell itself
KIT_EQUIVALENT: dict[str, dict[str, str | Map]] = {
    "or8": {"sg13g2_or4_1": "ref_or8", "sg13g2_or2_1": "ref_or8"},
    "or16": {"sg13g2_or4_1": "ref_or16", "sg13g2_or2_1": "ref_or16"},
    "cntbit": {"sg13g2_dfrbp_1": "ref_cntbit", "sg13g2_mux2_1": "ref_cntbit"},
    "buf": {c: Map() for c in ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_buf_8", "sg13g2_buf_16")},
    "mask": {"sg13g2_dlhr_1": Map({"EN": "GATE", "QN": "Q_N"}, tied={"RESET_B": "1"})},
    "hitlat": {"sg13g2_dlhrq_1": Map({"HIT": "GATE", "RD": "RESET_B"}, frozenset({"RD"}), {"D": "1"})},
    "tokpass": {"sg13g2_nor2b_1": "ref_tokpass", "sg13g2_and2_1": "ref_tokpass"},
    "stretch": {"sg13g2_dlygate4sd3_1": "ref_stretch"},
}

# the library table (docs/compare.md): each Skerro cell against its nearest kit equivalent
NEAREST = {
    "skr_pclkbuf_x2": "sg13g2_buf_2", "skr_pclkbuf_x4": "sg13g2_buf_4",
    "skr_hitlat_x1": "sg13g2_dlhrq_1", "skr_mask_x1": "sg13g2_dlhr_1",
    "skr_cntbit_x1": "ref_cntbit", "skr_tokpass_x1": "ref_tokpass", "skr_stretch_x1": "ref_stretch",
}


def row(name: str) -> Row:
    from .rows import check
    return check(ROWS[name]())
