"""The lck style of the domino generator (skerro.layout.domino): long-channel
keeper + open-loop difference amplifier, the first paper's section III.

Kept apart from the shared generator only for its length; it uses the same
levels, islands and wiring pieces (skerro.layout.domino).
"""
from __future__ import annotations

from .. import template as T
from ..errors import SkerroError
from ..tech import rule
from .cell import CellLayout
from .domino import (G, Island, S, _island, compat_cols, draw_island, edge_x, endcap_x, gap_strip_gate, half_strip,
                     levels, m1_edge, place, poly_bar, poly_contact, right_edge, snap, snap_up, strap,
                     track_pads, via_spot_width, vline, x_via_spot, Array)


def _hpad(cl, x, y, half=None):
    """Metal1 over a contact at (x, y) that encloses it sideways (for a contact
    on a contact-high line): the end caps are horizontal."""
    h = endcap_x() if half is None else half
    cl.m1(x - h, y, x + h, y + rule("Cnt_a"))


def lck(cl: CellLayout, n: int):
    """Long-channel keeper + open-loop difference amplifier (first paper, III).

    NMOS, left to right:
      VSS T2 | N2 IN0 N1 ... N2 (array) | N3 M3 TAIL M4 N4 ML TAIL M5 VSS INVN X
    The array's N2 strips join on the low bus, its N1 strips on the node
    level.  At the left end T2 shares the first N2 strip and N1 rises to T1's
    drain.  The comparator island is raised off the low bus, so M4's gate
    takes its contact on the low bus (N2) itself, below its Activ; its
    strips have a contact row just above the bus (N3, N4, VSS, X) and one on
    the node level (TAIL), where N1 ends at M3's gate and TAIL runs.  N4
    leaves on the low bus beside TAIL and rises to b1, which carries it to
    T2, INVN, INVP and M2; X runs on b2 from INVN's drain to ML's gate and on
    to T1's gate.  CLK is the pin on M5's line, which continues up as M7.
    PMOS: N1 T1 VDD (left end) | VDD INVP X INVP VDD | VDD M1 N3 (M1's gate
    comes down to N3) | VDD M6 M7 N4 M2 VDD (M7 on M5's line; M2 a diode
    whose gate also reaches b1).
    """
    L = levels()
    cw, e, s_, w = rule("Cnt_a"), rule("M1_c1"), rule("M1_b"), rule("M1_a") / 2
    ec = endcap_x()
    ce = rule("Cnt_e")
    hs = half_strip()
    low = L.foot                                  # low bus (N2, then N4)
    ra0 = snap_up(low[1] + ce)                    # raised NMOS Activ bottom
    row1 = snap_up(ra0 + rule("Cnt_c"))           # contact row above the low bus
    if row1 + cw + s_ > L.node[0] + 1e-9:
        raise SkerroError(f"{cl.spec.name}: no room for a contact row between the low bus and the node level")
    row2 = L.node_cont                            # contact row on the node level
    tall = snap(L.na_max - ra0)                   # raised island height
    if ra0 + tall < row2 + cw + rule("Cnt_c") - 1e-9:
        raise SkerroError(f"{cl.spec.name}: raised NMOS too low for a node-level contact")
    sp_pad = snap_up(w + s_ + ec)                 # strap beside a thin-line contact pad
    sp_m1 = snap_up(2 * w + s_)                   # strap beside strap

    # ---- NMOS: left end + array ------------------------------------------------
    arr = Array(n, "N1", "N2", outer_bus=True)
    t2 = G("T2")
    vss_l = S("VSS", "low", h=snap_up(2 * hs))
    items = [vss_l, t2] + arr.build()
    x_riser = max(edge_x(), m1_edge() + w)
    ia = Island("n", items, L.na0, "array")
    place(cl, ia, snap_up(x_riser + sp_m1))
    n2e = arr.outer_strips[-1]

    # ---- NMOS: the comparator island ----------------------------------------------
    x_n3c = snap_up(max(n2e.x + hs + ce + cw / 2, n2e.x + w + s_ + ec))
    n3 = S("N3", [row1], h=snap_up(row1 + cw + rule("Cnt_c") - ra0))
    m3, tail1 = G("M3"), S("TAIL", [row2], h=tall)
    n_m4, n_ml = cl.spec.device("M4").nf, cl.spec.device("ML").nf
    if (n_m4 + n_ml) % 2:
        raise SkerroError(f"{cl.spec.name}: M4 and ML fingers must add up to an even number")
    m4s = [G("M4") for _ in range(n_m4)]
    mls = [G("ML") for _ in range(n_ml)]
    h_row1 = snap_up(row1 + cw + rule("Cnt_c") - ra0)
    m5 = G("M5")
    vss_r, invn, xs = S("VSS", [row1], h="min"), G("INVN"), S("X", [row1], h="min")
    g3 = snap_up(cw / 2 + ce + hs)                # M3's node-level contact clears the strips
    m3.gap = g3
    tail1.gap = g3
    xs.gap = sp_pad                               # X strap beside INVN's b1 contact
    # N3 M3 TAIL (M4 N4 M4 TAIL)... (ML N4 ML TAIL) M5 VSS INVN X: TAIL strips
    # contacted on the node level, N4 strips on the row above the low bus;
    # M4's fingers joined by a poly bar under their strips, on the low bus level
    # M3B (gate N2, contacted on the low bus below its Activ) in series under M3
    # on shared diffusion, when the cell has it: the M1-M3 branch then conducts
    # only while an input is high (skerro.domino.LCK_CHOICES)
    m3b = G("M3B") if any(d.name == "M3B" for d in cl.spec.devices) else None
    if m3b:     # M3B between N3 and M3 (M3's source stays on TAIL); its low-bus
        # contact's poly clear of M3's end cap
        m3.gap = snap_up(max(g3, cl.spec.device("M3").l / 2 + rule("Gat_b") + cw / 2 + rule("Cnt_d")))
    ritems = [n3] + ([m3b] if m3b else []) + [m3, tail1]
    n4s, tails = [], [tail1]
    for k, g_ in enumerate(m4s + mls):
        ritems.append(g_)
        if k % 2 == 0:
            st = S("N4", [row1], h=max(h_row1, min(cl.spec.device(g_.dev).w,
                                                  cl.spec.device((m4s + mls)[k + 1].dev).w)))
            n4s.append(st)
        else:
            st = S("TAIL", [row2], h=tall)
            tails.append(st)
        ritems.append(st)
    n4s[0].gap = sp_pad                           # N4's strap beside M4's low-bus contact
    m4 = m4s[0]
    tail3 = tails[-1]
    ritems += [m5, vss_r, invn, xs]
    ir = Island("n", ritems, ra0, "comparator")
    # PMOS over M5: VDD M6 M7 N4 M2 VDD, M7 on M5's line
    m6, m7, m2 = G("M6"), G("M7"), G("M2")
    h_up = snap_up(L.up_cont + cw + rule("Cnt_c") - L.pa0)
    aitems = [S("VDD", "up", h=h_up), m6, m7, S("N4", "up", h=h_up), m2, S("VDD", "up", h=h_up)]
    ip = Island("p", aitems, L.pa0, "amp")
    place(cl, ip, 0.0)
    # gaps that depend on the PMOS island: ML's b2 contact clear of its Activ,
    # the N4 riser and the CLK pad between TAIL and M5, X clear of M2's b1 contact
    left_reach = snap(m7.x - ip.x0)               # PMOS Activ left of M7 (= M5)
    right_reach = snap(m2.x - m7.x)
    m5.gap = snap_up(sp_m1 + sp_pad)              # the N4 riser, then the CLK pad
    place(cl, ir, snap_up(x_n3c + cw / 2 + ce + hs))
    # ML's b2 contact clear of the PMOS Activ over M5
    need_ml = snap_up(left_reach + ce + cw / 2)
    ml = mls[-1]
    if m5.x - ml.x < need_ml:
        d = snap(need_ml - (m5.x - ml.x))
        for it in ritems[ritems.index(m5):]:
            it.x = snap(it.x + d)
    # M2 sits on INVN's line (both gates N4): INVN moves right to it
    if invn.x - m5.x < right_reach:
        d = snap(right_reach - (invn.x - m5.x))
        invn.x = snap(invn.x + d)
        xs.x = snap(xs.x + d)
    dx = snap(m5.x - m7.x)
    for it in aitems:
        it.x = snap(it.x + dx)
    draw_island(cl, ia)
    draw_island(cl, ir)
    draw_island(cl, ip)
    poly_bar(cl, m4s, low[0])
    strap(cl, vss_l, y0=0.0)
    for st in arr.outer_strips:
        strap(cl, st, y0=low[0])
    for st in arr.inner_strips:
        strap(cl, st, y1=L.node[1])

    # ---- PMOS islands over the left end and the array --------------------------
    t1 = G("T1", gap=sp_pad)
    it1 = _island(cl, [S("N1", "all", h="isl"), t1, S("VDD", "up", h="isl")], L.pa0r, x_riser, "t1")
    invps = [G("INVP") for _ in range(cl.spec.device("INVP").nf)]
    iitems = [S("VDD", "up", h="max")]
    for k, g_ in enumerate(invps):
        iitems += [g_, S("X" if k % 2 == 0 else "VDD", "b2" if k % 2 == 0 else "up", h="max")]
    # the inverter island clear of T2's b1 contact (its gates reach b1 too)
    x_inv0 = max(it1.x1 + rule("Act_b") + hs,
                 t2.x + 2 * (cw / 2 + rule("Cnt_d")) + rule("Gat_b") - gap_strip_gate(0.13))
    iinv = _island(cl, iitems, L.pa0, snap_up(x_inv0), "inv")
    m1g = G("M1")
    i1items = [S("VDD", "up", h=h_up), m1g, S("N3", "up", h=h_up)]
    ip1 = Island("p", i1items, L.pa0, "m1")
    place(cl, ip1, 0.0)
    dxx = snap(x_n3c - m1g.x)
    for it in i1items:
        it.x = snap(it.x + dxx)
    if ip1.x0 < iinv.x1 + rule("Act_b") - 1e-9:
        raise SkerroError(f"{cl.spec.name}: M1 island overlaps the inverter island")
    draw_island(cl, ip1)
    for isl in (ip, ip1, it1, iinv):
        for st in isl.items:
            if isinstance(st, S) and st.net == "VDD":
                strap(cl, st, y1=T.HEIGHT)

    # ---- wiring ----------------------------------------------------------------
    vline(cl, vss_r.x, 0.0, row1 + cw)
    _hpad(cl, vss_r.x, row1)
    # N1: node level from the left riser across the array to M3's gate; riser to T1
    cl.m1(x_riser - w, L.node[0], m3.x + cw / 2, L.node[1])
    poly_contact(cl, m3, L.node_cont, m1=False)
    strap(cl, it1[0], y0=L.node[0])
    # N2: low bus from the array to M4's gate (contact on the bus, below M4's Activ)
    poly_contact(cl, m4, low[0], m1=False)
    if m3b:
        poly_contact(cl, m3b, low[0], m1=False)
    cl.m1(arr.outer_strips[0].x - w, low[0], m4.x + ec, low[1])
    # N3: contact row to M1's gate line, which runs up to M1
    _hpad(cl, n3.x, row1)
    cl.m1(x_n3c - ec, row1, n3.x + ec, row1 + cw)
    gc = G("M1c")
    gc.x, gc.l, gc.poly = x_n3c, rule("Gat_a"), [row1, row1 + cw]
    poly_contact(cl, gc, row1, m1=False)
    cl.box("GatPoly", x_n3c - gc.l / 2, row1, x_n3c + gc.l / 2, m1g.poly[0] + 0.01)
    # M1 and M2 diodes: drain strip to a contact on the own gate, beside the strip
    for g_, d_ in ((m1g, i1items[2]), (m2, aitems[3])):
        strap(cl, d_)
        yd = d_.conts[0]
        poly_contact(cl, g_, yd, m1=False)
        a_, b_ = sorted((g_.x, d_.x))
        cl.m1(a_ - (ec if g_.x < d_.x else w), yd, b_ + (w if g_.x < d_.x else ec), yd + cw)
    # TAIL: node level across the three TAIL strips
    cl.m1(tail1.x - cw / 2, L.node[0], tail3.x + cw / 2, L.node[1])
    # N4: contact rows down to the low bus, bus right to the riser, riser to b1;
    # b1 from T2's gate to M2's gate
    for st in n4s:
        _hpad(cl, st.x, row1)
        vline(cl, st.x, low[0], row1 + cw)
    x_r4 = snap(tail3.x + sp_m1)
    cl.m1(n4s[0].x - w, low[0], x_r4 + w, low[1])
    vline(cl, x_r4, low[0], L.b1[1])

    def up_to(gg, y_cont, top=None):
        """A minimum-width line from gate gg's end to a contact at y_cont (and on to top)."""
        lw = rule("Gat_a") / 2
        y_hi = max(y_cont + cw, top or 0)
        cl.box("GatPoly", gg.x - lw, gg.poly[1] - 0.01, gg.x + lw, y_hi)
        gg.poly[1] = y_hi
        poly_contact(cl, gg, y_cont, m1=False)

    def down_to(gg, y_cont):
        lw = rule("Gat_a") / 2
        cl.box("GatPoly", gg.x - lw, y_cont, gg.x + lw, gg.poly[0] + 0.01)
        gg.poly[0] = y_cont
        poly_contact(cl, gg, y_cont, m1=False)

    up_to(t2, L.b1_cont)
    up_to(invn, L.b1_cont)
    for g_ in invps:
        down_to(g_, L.b1_cont)
    # INVN's line continues up as M2's gate
    cl.box("GatPoly", invn.x - 0.065, L.b1_cont, invn.x + 0.065, m2.poly[0] + 0.01)
    cl.m1(t2.x - ec, L.b1[0], invn.x + ec, L.b1[1])
    for g_ in mls:
        up_to(g_, L.b2_cont)
    # CLK: M5's line up to M7, pin pad on the pad level; M6 joined to M7 by a bar
    cl.box("GatPoly", m5.x - 0.065, m5.poly[1] - 0.01, m5.x + 0.065, m7.poly[0] + 0.01)
    poly_bar(cl, [m6, m7], snap_up(max(m6.y0 + m6.w, m7.y0 + m7.w) + rule("Gat_d")))
    # X: NMOS drain up to b2; b2 from T1's gate to the X strap; INVP's X strips on it
    _hpad(cl, xs.x, row1)
    vline(cl, xs.x, row1, L.b2[1])
    x_via_spot(cl, xs.x - w, xs.x - w + via_spot_width())
    for st in iitems:
        if isinstance(st, S) and st.net == "X":
            strap(cl, st, flush_bottom=True)
    poly_contact(cl, t1, L.b2_cont, m1=False)
    cl.pin("X", t1.x - ec, L.b2[0], xs.x + w, L.b2[1])
    # pins on the pad level
    W = T.cell_width(right_edge(ir, ip, ip1, it1, ia, iinv))
    pads = track_pads([g_.x for g_ in arr.gates], x_riser + w + s_, x_r4 - w - s_,
                      L.pad[1] - L.pad[0])
    for k, (g_, (a, b)) in enumerate(zip(arr.gates, pads)):
        poly_contact(cl, g_, L.pad_cont, m1=False)
        cl.pin(f"A{k}", a, L.pad[0], b, L.pad[1])
    poly_contact(cl, m5, L.pad_cont, m1=False)
    (a, b), = track_pads([m5.x], x_r4 + w + s_, xs.x - w - s_, L.pad[1] - L.pad[0])
    cl.pin("CLK", a, L.pad[0], b, L.pad[1])
    compat_cols(cl, items)
    cl.width = W
    cl.frame()
