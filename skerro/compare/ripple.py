"""Where a domino OR16 beats the read-out chips' static ripple chain (ripple16), and where not.

Power of a column's hit-OR with hits arriving at rate r (per second, any
input) and, for the domino, a clock at f:

  domino   P_d = f * E_cyc + P_leak,d + r * dE_d
           E_cyc = idle clock cycle energy (cell + clock pin) - P_leak,d * 8 ns
           dE_d  = (event cycle energy) - (idle cycle energy), both with the clock pin
  ripple   P_r = P_leak,r + r * E_hit,r
           E_hit,r = energy of one input's rise and fall, mean over the 16
           positions (a hit at the chain's start switches all 15 stages), less
           P_leak,r * 8 ns

The domino costs less when r * (E_hit,r - dE_d) > f * E_cyc + P_leak,d - P_leak,r:
above the break-even rate r* (hits per second), or h* = r*/f hits per clock
cycle.  When E_hit,r <= dE_d the ripple chain costs less at every rate.

Latency: the domino answers A->X after an input that arrives in evaluate; an
input arriving in precharge waits for the next evaluate, at most the
precharge phase (a quarter of the period on the bench: 2 ns of 8 ns), so its
worst latency is A->X + 0.25 / f; the ripple chain's is its worst A->X (the
hit at the far end of the chain).  The domino is faster in the worst case when
f > 0.25 / (t_ripple - t_domino).
"""
from __future__ import annotations

CYCLE = 8e-9              # s, the bench's clock cycle
PRECHARGE_DUTY = 0.25     # of the period (2 ns of 8 ns on the bench)
FREQS = (40e6, 160e6, 320e6)


def break_even(dom, rip, f: float) -> float | None:
    """Hit rate (1/s) above which the domino costs less at clock f; None: never."""
    e_cyc = dom.e_idle + dom.e_idle_clock - dom.leak * CYCLE
    de_d = (dom.e_event + dom.e_event_clock) - (dom.e_idle + dom.e_idle_clock)
    e_hit = rip.e_event - rip.leak * CYCLE
    den = e_hit - de_d
    if den <= 0:
        return None
    return max(0.0, (f * e_cyc + dom.leak - rip.leak) / den)


def latency_frequency(dom, rip) -> float | None:
    """Clock frequency above which the domino's worst latency beats the chain's; None: never."""
    gap = rip.rise - dom.rise
    return None if gap <= 0 else PRECHARGE_DUTY / gap


def section(dominoes, ripples, corner: str) -> list[str]:
    """Markdown lines: the table of each domino against each ripple chain."""
    from .references import PIXEL_PITCH
    L = ["", f"## The column hit-OR: OR16 dominoes against the ripple chain ({corner})", "",
         "`ripple16`: 15 × sg13g2_or2_1, each stage ORs its pixel's hit into the chain (the chain enters "
         "the or2's B input), abutted; `ripple16_wire`: the same with one stage per pixel, "
         f"{PIXEL_PITCH:g} µm apart (RD53-class 50 µm pixels, 104 sites of 0.48 µm), the chain drawn as a "
         "0.20 µm Metal3 line of that length between stages and extracted with the row (2.5D, RC), "
         "only the Metal1 rails drawn in the gaps (they stand for the pixel below the wire). The ripple's area counts its or2 cells only (the wire "
         "runs over the pixels). The dominoes' own input wiring from the pixels is not included on either side.",
         "", "Break-even hit rate: the domino costs less above it (hits per second on the column; "
         "in brackets, hits per clock cycle). Latency: the clock frequency above which the domino's "
         "worst latency (A→X plus waiting out a precharge of a quarter period) beats the chain's worst A→X.", "",
         "| domino | chain | A→X ps, domino / chain | energy per hit fJ, domino extra / chain "
         "| idle per clock cycle fJ | " + " | ".join(f"break-even at {f / 1e6:g} MHz" for f in FREQS)
         + " | domino faster above | precharge fits below | area µm² |",
         "|---|---|---|---|---|" + "---|" * len(FREQS) + "---|---|---|"]
    summary = []
    for d in dominoes:
        for r in ripples:
            de_d = (d.e_event + d.e_event_clock) - (d.e_idle + d.e_idle_clock)
            cells = []
            for f in FREQS:
                be = break_even(d, r, f)
                cells.append("never" if be is None else f"{be / 1e6:.3g} MHz ({be / f:.2g} per cycle)")
            lf = latency_frequency(d, r)
            fmax = PRECHARGE_DUTY / d.fall
            L.append(f"| `{d.operand}` | `{r.impl}` | {d.rise * 1e12:.0f} / {r.rise * 1e12:.0f} | "
                     f"{de_d * 1e15:.1f} / {r.e_event * 1e15:.1f} | {(d.e_idle + d.e_idle_clock) * 1e15:.2f} | "
                     + " | ".join(cells) + f" | {'never' if lf is None else f'{lf / 1e6:.0f} MHz'} | "
                     f"{fmax / 1e6:.0f} MHz | {d.area:.1f} / {r.area:.1f} |")
            summary.append(_summary(d, r, lf, fmax))
    L += ["", "Who wins:", ""] + [f"- {x}" for x in summary]
    L += ["", "The ripple chain pays nothing while no hit comes (leakage only); the domino pays its clock "
          "every cycle. Latency counts a hit that arrives in precharge; \"precharge fits below\" is the "
          "clock at which the precharge quarter still holds CLK↓→X↓. Method: skerro/compare/ripple.py."]
    return L


def _summary(d, r, lf, fmax) -> str:
    """One sentence: the hit rate and clock frequency at which each wins."""
    hs = [(f, break_even(d, r, f)) for f in FREQS]
    hs = [(f, None if be is None else be / f) for f, be in hs]
    if all(h is None or h >= 1 for _, h in hs):
        energy = (f"`{r.impl}` costs less energy at any hit rate a clocked OR can take at "
                  f"{'/'.join(f'{f / 1e6:g}' for f in FREQS)} MHz (break-even at one hit per cycle or more, or never)")
    else:
        energy = (f"`{d.operand}` costs less energy once more than "
                  + " / ".join("(none: 1 or more)" if h is None or h >= 1 else f"{h:.2g}" for _, h in hs)
                  + f" of the clock cycles carry a hit at {'/'.join(f'{f / 1e6:g}' for f in FREQS)} MHz, "
                  f"`{r.impl}` below")
    if lf is None:
        speed = f"`{r.impl}` is never slower"
    elif lf < fmax:
        speed = (f"`{d.operand}` has the shorter worst latency with a clock between {lf / 1e6:.0f} and "
                 f"{fmax / 1e6:.0f} MHz, `{r.impl}` below {lf / 1e6:.0f} MHz")
    else:
        speed = f"`{r.impl}` has the shorter worst latency at every clock the domino's precharge allows"
    return f"`{d.operand}` against `{r.impl}`: {energy}; {speed}; areas {d.area:.0f} / {r.area:.0f} µm²."
