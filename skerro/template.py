"""The Skerro row template: the one place every cell-frame number lives.

The generators, the LEF writer, the abutment array and the tests all read this
module; none of them types a template number again.  All lengths are in
micrometres.  The numbers are chosen so that a Skerro cell abuts the kit's
`sg13g2_stdcell` cells (measured from the kit's LEF and GDS; see
`../shared/kit-notes.md`): same height, same site, same rails, same well and
implant edges, same in-cell well ties.
"""
from __future__ import annotations

# --- frame -------------------------------------------------------------------
HEIGHT = 3.78            # row height (kit CoreSite height)
SITE_NAME = "CoreSite"   # kit's site name, so our cells sit in kit rows
SITE_WIDTH = 0.48        # kit CoreSite width; also the Metal2 track pitch
TRACK_PITCH = 0.42       # Metal1 horizontal track pitch (tech LEF, offset 0)
N_TRACKS = round(HEIGHT / TRACK_PITCH)   # 9 tracks a row
M2_PITCH = SITE_WIDTH    # Metal2 vertical track pitch (tech LEF, offset 0)

# --- power rails on Metal1, centred on the cell's top and bottom edges --------
RAIL_WIDTH = 0.44        # same as the kit's rails so that rails merge when abutted
VSS_RAIL = (-RAIL_WIDTH / 2, RAIL_WIDTH / 2)
VDD_RAIL = (HEIGHT - RAIL_WIDTH / 2, HEIGHT + RAIL_WIDTH / 2)

# --- well ties, full cell width, under the rails (the kit ties wells in every cell)
PTAP_ACTIV = (-0.15, 0.15)          # p+ substrate tie: Activ + pSD, outside NWell
PTAP_PSD = (-0.18, 0.18)
NTAP_ACTIV = (HEIGHT - 0.15, HEIGHT + 0.15)   # n+ NWell tie: Activ in NWell, no pSD
TAP_CONT_PITCH = SITE_WIDTH         # one tie contact a site ...
TAP_CONT_OFFSET = SITE_WIDTH / 2    # ... centred in the site, as the kit does

# --- NWell and pSD: the same edges as the kit so that abutted cells merge ------
NWELL_Y = (1.75, HEIGHT + 0.39)     # 1.75 .. 4.17
NWELL_X_OVERHANG = 0.24             # NWell runs 0.24 past each cell edge
PSD_PMOS_Y = (1.76, 3.60)           # pSD over the PMOS row
PSD_X_OVERHANG = 0.07               # pSD runs 0.07 past each cell edge

# --- device rows ---------------------------------------------------------------
# NMOS Activ sits on NMOS_Y0 and may grow to NMOS_Y1 (largest NMOS W 0.58).
# PMOS Activ sits on PMOS_Y0 and may grow to PMOS_Y1 (largest PMOS W 1.20).
NMOS_Y0, NMOS_Y1 = 0.48, 1.06
PMOS_Y0, PMOS_Y1 = 2.06, 3.26
# Contact rows in the NMOS Activ: "low" contacts feed straps that run down to
# VSS or to the foot bus, "high" contacts feed straps that run up to the
# dynamic-node level.  Their bottoms:
NMOS_CONT_LOW = 0.55
NMOS_CONT_HIGH = 0.83
# --- in-cell wiring levels (Metal1, horizontal) --------------------------------
FOOT_BUS = (0.44, 0.60)   # foot node of footed dominoes (0.22 from the wide rail)
NODE_LEVEL = (1.15, 1.41) # dynamic-node / inner-node level; poly contacts at 1.20
NODE_CONT_Y = 1.20
PAD_LEVEL = (1.59, 1.90)  # input pads in the channel; poly contacts at 1.64
PAD_CONT_Y = 1.64
# Signal pins may not come closer to a rail than this (rule M1.e next to a 0.44 rail):
PIN_Y_MAX = VDD_RAIL[0] - 0.22
PIN_Y_MIN = VSS_RAIL[1] + 0.22

# --- horizontal placement of devices --------------------------------------------
EDGE_MARGIN = 0.33        # first strip's Activ edge from the cell edge
GATE_TO_STRIP = 0.255     # gate centre to contacted strip centre (0.065+0.11+0.08)
GATE_TO_STRIP_WIDE = 0.34 # where a strap crosses a level that a gate pad uses
PIN_STRIP_WIDTH = 0.30    # vertical input pin strips; <= 0.30 avoids rule M1.e


def grid_x(k: int) -> float:
    """x of the k-th Metal2 track (and site edge)."""
    return round(k * M2_PITCH, 3)


def track_y(k: int) -> float:
    """y of the k-th Metal1 track."""
    return round(k * TRACK_PITCH, 3)


def cell_width(min_width: float) -> float:
    """Smallest whole number of sites that holds min_width."""
    import math
    n = math.ceil(round(min_width / SITE_WIDTH, 6))
    return round(n * SITE_WIDTH, 3)


# --- pin access -----------------------------------------------------------------
# A block router reaches a Metal1 pin with a Via1 centred on one of its vertical
# Metal2 tracks.  Where those tracks lie over a cell depends on the flow: the
# kit tech LEF has them at 0.48 pitch (one a site), the ORFS platform
# ihp-sg13g2 as installed at 0.42 (its make_tracks.tcl), so a cell on a 0.48
# site meets seven different offsets.  Every signal pin therefore offers a via
# anywhere along one whole site of its Metal1 level: any vertical track grid of
# pitch 0.48 or finer, at any offset, has a track there.
PIN_ACCESS_SPAN = SITE_WIDTH


def pin_access_bar() -> tuple[float, float]:
    """(half length, half height) in um of the Metal1 bar a pin holds along its
    level around its access point: a via centre anywhere within
    PIN_ACCESS_SPAN, with the via's Metal1 end cap (V1.a/2 + M1.c1) past the
    outermost one, and as tall as the via with its Metal1 enclosure
    (V1.a + 2 V1.c), so the router's via lies inside the pin wherever it lands."""
    from .tech import rule
    return (PIN_ACCESS_SPAN / 2 + rule("V1_a") / 2 + rule("M1_c1"),
            rule("V1_a") / 2 + rule("V1_c"))


# Horizontal Metal3 tracks a pin's Via2 can land on: one on every pin; a cell
# file asks for more on the pins a block wires from a neighbour's output at
# another level (notes['metal3_tracks']: every instance of a cell in a row puts
# a pin on the same level, and a Metal3 wire passing along it takes the one
# track there).  Two on every pin of every cell does not fit: skr_cntbit_x1 did
# not route in twelve widenings (+2.88 um), skr_mask_x1 grew from 5.28 to 6.24 um.
METAL3_PITCH_MAX = 0.48      # the coarsest horizontal Metal3 grid (platform 0.48, tech LEF 0.42)


def pin_metal2_clear(metal3_tracks: int = 1) -> tuple[float, float]:
    """(half width, half length) in um of the Metal2 kept free around a pin's
    access point, so the block router can drop a Via1 on whichever vertical
    Metal2 track crosses the access span, and go on up through a Via2 on
    `metal3_tracks` horizontal Metal3 tracks of any grid up to METAL3_PITCH_MAX:
    the span plus one Metal2 width (Mn.a) wide; as long as via centres over the
    span (one track) or over (tracks - 1) pitches either side of the level,
    plus a Via2's Metal2 end cap (Vn.a/2 + Vn.c1), at least the Metal2 minimum
    area (Mn.d / Mn.a).
    With only the via's room on one 0.48 track, a block on the platform's 0.42
    grid found no access point on pins boxed in by cell Metal2 (DRT-0073 on
    skr_cntbit_x1 RST and SI); with the Metal2 minimum area as the only length,
    its detailed router left shorts where no Metal3 track (0.48 pitch on the
    platform) crossed the kept room; with one Metal3 track, the column's
    detailed router spent most of its time on a few Metal2 spacing violations
    and shorts at the counter bits' T and SI, whose one track another net had
    taken (both track set-ups)."""
    from .tech import rule
    reach = PIN_ACCESS_SPAN / 2 if metal3_tracks <= 1 else (metal3_tracks - 1) * METAL3_PITCH_MAX
    half_len = max(reach + rule("Vn_a") / 2 + rule("Vn_c1"), rule("Mn_d") / rule("Mn_a") / 2)
    return PIN_ACCESS_SPAN / 2 + rule("Mn_a") / 2, half_len
