"""The sfld, ftd, ck and df styles of the domino generator (skerro.layout.domino,
which holds the levels, islands and wiring pieces they share; lck is in
skerro.layout.domino_lck).  `domino_layout(cl)` picks the style.
"""
from __future__ import annotations

from .. import template as T
from ..errors import SkerroError
from ..tech import rule
from .cell import CellLayout
from .domino import (G, S, Array, Island, _Reach, _island, _n_invp, b1_pad_pin, compat_cols, d_riser,
                     draw_island, edge_x, endcap_x, extend_gate, gap_strip_gate, half_strip, hband,
                     inv_gap, inverter_bar, inverter_nmos, inverter_parts, inverter_pmos, keeper_pre_islands,
                     left_column, levels, m1_edge, place, poly_bar, poly_contact, right_edge, snap, snap_up,
                     strap, track_pads, vline, input_pins)


# =========================================================================
# styles
# =========================================================================
def sfld(cl: CellLayout, n: int):
    """Footless: X | INVN | VSS | IN0 | D | IN1 | VSS | ... | VSS (NMOS);
    INVP fingers, then VDD | KEEP | D (raised) and D | PRE | VDD | PRE ... (PMOS;
    keeper_pre_islands)."""
    L = levels()
    arr = Array(n, "D", "VSS")
    nitems = inverter_nmos(arr.build(), cl.spec.device("INVN").nf)
    nisl = Island("n", nitems, L.na0, "nmos")
    place(cl, nisl, edge_x())
    draw_island(cl, nisl)
    inverter_bar(cl, nitems)
    xs, inv = inverter_parts(nitems)
    for s in arr.outer_strips:
        strap(cl, s, y0=0.0)
    for s in arr.inner_strips:
        strap(cl, s, y1=L.node[1])
    left_column(cl, xs, inv, arr.inner_strips[-1].x)
    pa = inverter_pmos(cl, xs, inv, _n_invp(cl))
    pb, pc, keep, dstrip, pres = keeper_pre_islands(cl, pa.x1 + rule("Act_b") + half_strip())
    pre = pres[0]
    W = T.cell_width(right_edge(nisl, pa, pb, pc))
    hi = W - m1_edge()
    # X: strap (drawn) + the b2 line to the keeper gate; the line is the pin
    xline(cl, xs, keep)
    hband(cl, inv.x, dstrip.x, L.b1, ends=(True, False))
    d_riser(cl, dstrip)
    b1_pad_pin(cl, "CLK", pre, dstrip.x + rule("M1_a") / 2 + rule("M1_b"), hi)
    input_pins(cl, arr.gates, xs.x + rule("M1_a") / 2 + rule("M1_b"), hi)
    compat_cols(cl, nitems)
    cl.width = W
    cl.frame()


def xline(cl: CellLayout, xs: S, last: G):
    """X on b2 from the X strap to the last X gate contact; the pin."""
    L = levels()
    cw, e = rule("Cnt_a"), rule("M1_c1")
    cl.pin("X", xs.x - rule("M1_a") / 2, L.b2[0], last.x + cw / 2 + e, L.b2[1])


def ftd(cl: CellLayout, n: int):
    """Footed: X | INVN | VSS  and  F | IN0 | D | ... | F | FOOT | VSS (NMOS);
    INVP fingers, then VDD | KEEP | D (raised) and D | PRE | VDD ... with the
    first PRE finger on the foot's gate line (CLK), which takes the CLK pin on
    the pad level."""
    L = levels()
    arr = Array(n, "D", "F", outer_bus=True)
    n1 = [S("X", "low"), G("INVN", gap=inv_gap()), S("VSS", "low", h="min")]
    i1 = Island("n", n1, L.na0, "inv")
    place(cl, i1, edge_x())
    n2 = arr.build() + [G("FOOT"), S("VSS", "low", h="min")]
    nfoot = cl.spec.device("FOOT").nf
    if nfoot not in (1, 2):
        raise SkerroError(f"{cl.spec.name}: FOOT takes one or two fingers")
    if nfoot == 2:
        # F | FOOT | VSS | FOOT | F: the second F strip joins the array's last
        # one on the node level (free right of the D bus)
        n2 += [G("FOOT"), S("F", "low", h="min")]
    i2 = Island("n", n2, L.na0, "array")
    place(cl, i2, i1.x1 + rule("Act_b") + half_strip())
    draw_island(cl, i1)
    draw_island(cl, i2)
    xs, inv = n1[0], n1[1]
    foot = n2[len(arr.items)]
    strap(cl, n1[2], y0=0.0)
    strap(cl, n2[len(arr.items) + 1], y0=0.0)
    for s in arr.outer_strips:
        strap(cl, s, y0=L.foot[0])
    if nfoot == 2:
        f_end, f_last = n2[-1], arr.outer_strips[-1]
        strap(cl, f_end, y1=L.node[1])
        vline(cl, f_last.x, L.foot[0], L.node[1])
        cl.m1(f_last.x - rule("M1_a") / 2, L.node[0], f_end.x + rule("M1_a") / 2, L.node[1])
        poly_bar(cl, [foot, n2[-2]], snap_up(L.na0 + foot.w + rule("Gat_d")))
    hband(cl, arr.outer_strips[0].x, arr.outer_strips[-1].x, L.foot)
    for s in arr.inner_strips:
        strap(cl, s, y1=L.node[1])
    left_column(cl, xs, inv, arr.inner_strips[-1].x)
    pa = inverter_pmos(cl, xs, inv, _n_invp(cl))
    pb, pc, keep, dstrip, pres = keeper_pre_islands(cl, pa.x1 + rule("Act_b") + half_strip(), pre_at=foot.x)
    pre = pres[0]
    # the foot's line runs up to become PRE's gate
    extend_gate(cl, foot, foot.poly[0], pre.poly[0])
    W = T.cell_width(right_edge(i2, pa, pb, pc))
    hi = W - m1_edge()
    xline(cl, xs, keep)
    hband(cl, inv.x, dstrip.x, L.b1, ends=(True, False))
    d_riser(cl, dstrip)
    gates = arr.gates + [foot]
    pads = track_pads([g.x for g in gates], xs.x + rule("M1_a") / 2 + rule("M1_b"), hi, L.pad[1] - L.pad[0])
    for k, (g, (a, b)) in enumerate(zip(gates, pads)):
        poly_contact(cl, g, L.pad_cont, m1=False)
        cl.pin(f"A{k}" if g is not foot else "CLK", a, L.pad[0], b, L.pad[1])
    compat_cols(cl, n1 + n2)
    cl.width = W
    cl.frame()


def _sfld_nmos(cl: CellLayout, arr: Array, extra: list):
    """NMOS island of the footless styles: X | INVN | VSS | array | extra."""
    L = levels()
    nitems = inverter_nmos(arr.build(), cl.spec.device("INVN").nf) + extra
    nisl = Island("n", nitems, L.na0, "nmos")
    place(cl, nisl, edge_x())
    draw_island(cl, nisl)
    inverter_bar(cl, nitems)
    for s in arr.outer_strips:
        strap(cl, s, y0=0.0)
    for s in arr.inner_strips:
        strap(cl, s, y1=L.node[1])
    return nisl


def ck(cl: CellLayout, n: int):
    """Conditional keeper: _ck, with DN (and the DP island above it) moved
    right as far as the PMOS islands before DP need (PRE's fingers)."""
    extra = 0.0
    for _ in range(8):
        try:
            return _ck(cl, n, dn_gap=extra)
        except _Reach as e:
            cl.top.clear()
            cl.pins.clear()
            extra = snap_up(extra + e.dx)
    raise SkerroError(f"{cl.spec.name}: the DP island finds no place over DN")


def _ck(cl: CellLayout, n: int, dn_gap: float = 0.0):
    """Conditional keeper (footless).

    NMOS: X | INVN | VSS | array | DN | CB.  DN (long channel, gate CLK) and
    DP form the slow inverter CLK -> CB; CB falls one delay after CLK rises.
    PMOS: INVP fingers | VDD KS D (raised: KS's gate on the X line) |
    D KL2 KL1 VDD PRE D | VDD DP CB.  KL1 (gate CB) and KL2 (gate X) in
    series are the larger keeper, on only once CB has fallen and while X is
    low; KS is the small keeper, always on while X is low.  KL2 takes X by a
    poly bar from KS, PRE takes CLK by a poly bar from DP, whose gate is DN's
    line (the CLK pin, on the pad level)."""
    L = levels()
    arr = Array(n, "D", "VSS")
    dn, cbn = G("DN"), S("CB", "low", h=snap_up(2 * half_strip()))
    if dn_gap:       # beyond the tall strip's gap (place() takes the larger)
        dl = cl.spec.device("DN").l
        dn.gap = snap_up(max(gap_strip_gate(dl), gap_strip_gate(dl, True)) + dn_gap)
    nisl = _sfld_nmos(cl, arr, [dn, cbn])
    xs, inv = inverter_parts(nisl.items)
    left_column(cl, xs, inv, arr.inner_strips[-1].x)
    pa = inverter_pmos(cl, xs, inv, _n_invp(cl))
    rg = snap_up(endcap_x() + rule("M1_b") + rule("M1_a") / 2)
    # B: raised, VDD | KS | D (the D riser)
    ks = G("KS")
    h_up = snap_up(L.up_cont + rule("Cnt_a") + rule("Cnt_c") - L.pa0r)   # one contact above b2
    pb = _island(cl, [S("VDD", "up", h=h_up), ks, S("D", "all", h=h_up, gap=rg)],
                 L.pa0r, pa.x1 + rule("Act_b") + half_strip(), "ks")
    poly_contact(cl, ks, L.b2_cont)
    dB = pb[2]
    # C: normal, D | KL2 | KL1 | VDD | PRE | D
    kl2, kl1, pre = G("KL2"), G("KL1"), G("PRE")
    pad_poly = rule("Cnt_a") / 2 + rule("Cnt_d")
    kl1.gap = snap_up(0.13 / 2 + rule("Gat_b") + pad_poly)
    # PRE's fingers: VDD | PRE | D | PRE | VDD ...
    pres = [pre] + [G("PRE") for _ in range(cl.spec.device("PRE").nf - 1)]
    c_items = [S("D", "b2"), kl2, kl1, S("VDD", "up", h="isl")]
    for k, g_ in enumerate(pres):
        c_items += [g_, S("D", "b2", h="isl") if k % 2 == 0 else S("VDD", "up", h="isl")]
    pc = _island(cl, c_items, L.pa0, pb.x1 + rule("Act_b") + half_strip(), "kl")
    # E: normal, VDD | DP | CB with DP on DN's line
    dp = G("DP")
    h_b1 = snap_up(L.b1[1] + rule("M1_b") + rule("M1_c1") + rule("Cnt_a") + rule("Cnt_c") - L.pa0)
    pe_ = _island(cl, [S("VDD", "above_b1", h=h_b1), dp, S("CB", "b2", h=h_b1)],
                  L.pa0, pc.x1 + rule("Act_b") + half_strip(), "dp", at=(dp, dn.x))
    # supplies
    for isl in (pb, pc, pe_):
        for s in isl.items:
            if isinstance(s, S) and s.net == "VDD":
                strap(cl, s, y1=T.HEIGHT)
    # X: strap + b2 line to KS; KS and KL2 joined by a poly bar above the Activ
    xline(cl, xs, ks)
    bar_y = snap_up(max(pb.items[0].top, pc.items[3].top, pe_.items[0].top) + rule("Gat_d"))
    poly_bar(cl, [ks, kl2], bar_y)
    # D: b1 from the inverter column to the riser on B's D strip, then b2 on to C
    hband(cl, inv.x, dB.x, L.b1, ends=(True, False))
    d_riser(cl, dB)
    dCs = [st for st in c_items if isinstance(st, S) and st.net == "D"]
    cl.m1(dB.x - rule("M1_a") / 2, L.b2[0], dCs[-1].x + endcap_x(), L.b2[1])
    for st in dCs:
        strap(cl, st, flush_bottom=True)
    # CLK: DN's line up to DP; DP and PRE joined by a poly bar
    extend_gate(cl, dn, dn.poly[0], dp.poly[0])
    poly_bar(cl, pres + [dp], bar_y)
    # CB: NMOS strap up to b1, b1 line left to KL1's contact, riser to DP's drain
    cbp = pe_[2]
    strap(cl, cbn, y1=L.b1[1])
    poly_contact(cl, kl1, L.b1_cont)
    cl.m1(kl1.x - endcap_x(), L.b1[0], cbn.x + rule("M1_a") / 2, L.b1[1])
    strap(cl, cbp, y0=L.b1[0])
    W = T.cell_width(right_edge(nisl, pa, pb, pc, pe_))
    # inputs and the CLK pin on the pad level (CLK on DN's line)
    gates = arr.gates + [dn]
    pads = track_pads([g.x for g in gates], xs.x + rule("M1_a") / 2 + rule("M1_b"),
                      cbn.x - rule("M1_a") / 2 - rule("M1_b"), L.pad[1] - L.pad[0])
    for k, (g, (a, b)) in enumerate(zip(gates, pads)):
        poly_contact(cl, g, L.pad_cont, m1=False)
        cl.pin(f"A{k}" if g is not dn else "CLK", a, L.pad[0], b, L.pad[1])
    compat_cols(cl, nisl.items)
    cl.width = W
    cl.frame()


def df(cl: CellLayout, n: int):
    """Diode-footed (footless for the clock).

    NMOS: X | INVN | VSS | FB | F IN0 D ... IN7 F | DIO | VSS | MIR | D | MIR | VSS.
    The inputs' sources join on the low bus F.  DIO (gate = drain = F) is the
    diode foot; MIR (two fingers, gate F) mirrors DIO's current into D; FB
    (gate X) shorts F to VSS once X has risen, which turns the mirror off and
    lets the inputs finish pulling D to 0 without the diode drop.  FB shares
    the inverter's VSS strip and the array's first F strip; F runs on the
    node level at the right end (DIO's and MIR's gates), D comes back there on
    b1 and rises straight from MIR's drain to the keeper island above.
    PMOS: INVP | VDD KEEP D (raised, its D strip over the mirror's drain) |
    D PRE VDD PRE ... (keeper_pre_islands); KEEP's gate on the X line, the
    first PRE finger's line comes down to the pad level for the CLK pin.
    """
    L = levels()
    cw, s_, w = rule("Cnt_a"), rule("M1_b"), rule("M1_a") / 2
    ec = endcap_x()
    hs = half_strip()
    arr = Array(n, "D", "F", outer_bus=True)
    fb = G("FB")
    # FB sits between the inverter's VSS strip and the first F strip
    nitems = inverter_nmos([S("VSS", "low")] + [fb] + arr.build(), cl.spec.device("INVN").nf)
    ni = arr.items
    ni[-1].h = "min"
    l = 0.13
    nmir = cl.spec.device("MIR").nf
    if nmir % 2:
        raise SkerroError(f"{cl.spec.name}: MIR needs an even number of fingers")
    dio = G("DIO")
    mirs = [G("MIR") for _ in range(nmir)]
    mir1 = mirs[0]
    dio.gap = max(gap_strip_gate(l), snap_up(cw / 2 + rule("Cnt_e") + l / 2 + rule("Act_c") - gap_strip_gate(l)))
    # DIO VSS MIR D MIR VSS MIR D MIR VSS ...: the first D strip takes the riser
    dr = S("D", "high", h="min", gap=snap_up(2 * w + s_))
    nitems += [dio, S("VSS", "low", h="min")]
    dstrips = []
    for k, m in enumerate(mirs):
        nitems.append(m)
        if k % 2 == 0:
            st = dr if k == 0 else S("D", "high", h="min")
            dstrips.append(st)
            nitems.append(st)
        else:
            nitems.append(S("VSS", "low", h="min"))
    nisl = Island("n", nitems, L.na0, "nmos")
    place(cl, nisl, edge_x())
    draw_island(cl, nisl)
    inverter_bar(cl, nitems)
    xs, inv = inverter_parts(nitems)
    for st in nitems:
        if isinstance(st, S) and st.net == "VSS":
            strap(cl, st, y0=0.0)
    for st in arr.outer_strips:
        strap(cl, st, y0=L.foot[0])
    hband(cl, arr.outer_strips[0].x, arr.outer_strips[-1].x, L.foot)
    for st in arr.inner_strips:
        strap(cl, st, y1=L.node[1])
    left_column(cl, xs, inv, arr.inner_strips[-1].x)
    # F on the node level: last F strip, DIO's gate, MIR's gate; MIR's fingers
    # joined by a poly bar just above the Activ
    fl = arr.outer_strips[-1]
    strap(cl, fl, y1=L.node[1])
    poly_contact(cl, dio, L.node_cont, m1=False)
    poly_contact(cl, mir1, L.node_cont, m1=False)
    cl.m1(fl.x - w, L.node[0], mir1.x + cw / 2, L.node[1])
    poly_bar(cl, mirs, snap_up(max(mir1.y0 + mir1.w, dr.top) + rule("Gat_d")))
    # the mirror's D strips joined on the node level
    for st in dstrips:
        strap(cl, st, y1=L.node[1])
    if len(dstrips) > 1:
        cl.m1(dstrips[0].x - w, L.node[0], dstrips[-1].x + w, L.node[1])
    pa = inverter_pmos(cl, xs, inv, _n_invp(cl))
    # keeper island over the mirror: its D strip right above MIR's drain
    pb, pc, keep, dstrip, pres = keeper_pre_islands(cl, pa.x1 + rule("Act_b") + hs, d_at=dr.x)
    pre = pres[0]
    if abs(dstrip.x - dr.x) > 1e-6:
        dx = snap(dr.x - dstrip.x)
        raise SkerroError(f"{cl.spec.name}: keeper island D strip at {dstrip.x}, mirror drain at {dr.x} ({dx})")
    W = T.cell_width(right_edge(nisl, pa, pb, pc))
    # X: b2 from the X strap to the keeper's gate; FB's gate takes X on the
    # pad level, from the X strap beside it
    xline(cl, xs, keep)
    lw = rule("Gat_a") / 2
    poly_contact(cl, fb, L.pad_cont, m1=False)
    cl.pin("X", xs.x - w - 0.05, L.pad[0], fb.x + cw / 2, L.pad[1])
    # D: b1 from the inverter column to the riser, which runs from MIR's drain
    # straight up to the keeper island's D strip
    hband(cl, inv.x, dr.x, L.b1, ends=(True, False))
    vline(cl, dr.x, dr.conts[0] - rule("M1_c1"), dstrip.conts[-1] + cw + rule("M1_c1"))
    # CLK: PRE's line down to the pad level
    cl.box("GatPoly", pre.x - lw, L.pad_cont, pre.x + lw, pre.poly[0] + 0.01)
    pre.poly[0] = L.pad_cont
    poly_contact(cl, pre, L.pad_cont, m1=False)
    (a, b), = track_pads([pre.x], dr.x + w + s_, W - m1_edge(), L.pad[1] - L.pad[0])
    cl.pin("CLK", a, L.pad[0], b, L.pad[1])
    pads = track_pads([g_.x for g_ in arr.gates], fb.x + cw / 2 + s_, fl.x + 10, L.pad[1] - L.pad[0])
    for k, (g_, (a, b)) in enumerate(zip(arr.gates, pads)):
        poly_contact(cl, g_, L.pad_cont, m1=False)
        cl.pin(f"A{k}", a, L.pad[0], b, L.pad[1])
    compat_cols(cl, nitems)
    cl.width = W
    cl.frame()
