"""What `skerro noise` shows: the per-cell table (stdout), the PNGs, the
library's committed results (docs/noise.json), the generated table in
docs/noise.md beside the papers' values, and the datasheet section.

The papers' values below are the few numbers the generated table compares
against, cited by table and row; they are reported, never pass marks.
"""
from __future__ import annotations

from pathlib import Path

from .. import ROOT
from ..errors import SkerroError
from . import bench as B

DOC = ROOT / "docs" / "noise.md"
BEGIN, END = "<!-- TABLE BEGIN (skerro noise all) -->", "<!-- TABLE END -->"

# The library's styles with a column in the first paper's tables.
PAPER1_STYLE = {"sfld": "SFLD", "lck": "OLDA"}
# First paper, Table 1 (ANI, ANI normalised to SFLD), rows fan-in 8 and 16,
# columns SFLD and "OLDA Proposed"; 90 nm PTM LP, 1 V, 110 C, 1 GHz.
PAPER1_T1 = {8: {"SFLD": (0.45, 1.0), "OLDA": (0.69, 1.53)},
             16: {"SFLD": (0.39, 1.0), "OLDA": (0.64, 1.64)}}
# First paper, Table 2 (power P_t, its unit not stated, and P_tn normalised
# to SFLD), rows fan-in 8 and 16, columns SFLD and "OLDA proposed".
PAPER1_T2 = {8: {"SFLD": (25.3, 1.0), "OLDA": (24.0, 0.94)},
             16: {"SFLD": (29.4, 1.0), "OLDA": (23.8, 0.78)}}
# Second paper, Table 2: VIL (mV) of the conditional keeper and the
# diode-footed domino at each supply (V).
PAPER2_T2 = {"ck": {0.8: 380.0061, 0.9: 412.8481, 1.0: 449.9281, 1.1: 504.5413, 1.2: 543.7096},
             "df": {0.8: 396.5633, 0.9: 444.1028, 1.0: 492.9904, 1.1: 542.7832, 1.2: 593.7402}}


def _m3b(cell: str) -> str:
    from ..cellspec import load
    if any(d.name == "M3B" for d in load(cell).CELL.devices):
        return ("CONFIRMED with M3B (added, issue 12: the M1-M3 branch conducts only while an input is high; "
                "the paper's circuit drew 4.9 µA)")
    return "CONFIRMED"


def _r(v, nd=4):
    return None if v is None else float(f"{v:.{nd}g}")


def _mv(v):
    return None if v is None else round(v * 1e3, 1)


def _f(v, fmt="{:.2f}", none="–"):
    return none if v is None else fmt.format(v)


def _ani_text(a: dict) -> str:
    return ">1" if a["ani"] is None else f"{a['ani']:.2f}"


# -------------------------------------------------------------- per cell ---
def cell_table(c: dict) -> str:
    """The stdout table of one cell (the full result of run.assemble)."""
    s = c["settings"]
    L = [f"{c['cell']} ({c['style']}, OR{c['fanin']}), {s['temp']:g} C; K (eq. 6): "
         + ", ".join(f"{k} {v}" for k, v in c["K"].items())]
    L.append("  ANI = failing noise amplitude / VDD (pulse = output event, cut at the evaluate window; "
             "fail = X > VDD/2); norm = / sfld of the same fan-in")
    L.append(f"    {'model':<7} {'VDD':>4} {'clock':<7} {'event ps':>8} {'A->X ps':>7} {'one':>5} {'all':>5} "
             f"{'norm one':>8} {'norm all':>8}  {'E sw fJ':>7} {'E idle fJ':>9} {'P sw uW':>7}  pulse")
    for a in sorted(c["ani"], key=lambda a: (a["lib"], a["clock"], a["vdd"])):
        L.append(f"    {a['lib']:<7} {a['vdd']:>4g} {a['clock']:<7} {_f(a['event'] and a['event'] * 1e12, '{:.0f}'):>8} "
                 f"{_f(a['delay'] and a['delay'] * 1e12, '{:.0f}'):>7} {_ani_text(a['one']):>5} {_ani_text(a['all']):>5} "
                 f"{_f(a['one'].get('norm')):>8} {_f(a['all'].get('norm')):>8}  {a['e_switch'] * 1e15:>7.1f} "
                 f"{a['e_idle'] * 1e15:>9.2f} {a['p_switch'] * 1e6:>7.1f}  {a['one']['width'] * 1e12:.0f} ps "
                 f"({a['one']['width_from']})")
    L.append("  VIL mV (unity gain of X(Vin), evaluate), A0 alone / all inputs tied:")
    for lib in s["libs"]:
        L.append(f"    {lib:<7} " + "  ".join(f"{v['vdd']:g} V {_f(_mv(v['one']), '{:.0f}')}/{_f(_mv(v['all']), '{:.0f}')}"
                                            for v in c["vil"] if v["lib"] == lib))
    hs = c["hold_summary"]
    L.append(f"  hold {s['temp']:g} C, {s['hold_window_s'] * 1e6:g} us, inputs low (X < {B.HOLD_LIMIT:.0%} VDD), "
             "highest X mV (tt/ff) per supply:")
    by = {}
    for h in c["hold"]:
        by.setdefault(h["vdd"], {})[h["lib"]] = h
    L.append("    " + "  ".join(f"{v:g} V {by[v]['mos_tt']['xmax'] * 1e3:.0f}/{by[v]['mos_ff']['xmax'] * 1e3:.0f}"
                                 + ("" if all(h["holds"] for h in by[v].values()) else " FAIL") for v in sorted(by)))
    L.append(f"    verdict: 1.2 V {'holds' if hs['holds_1p2'] else 'FAILS'}, 0.8 V "
             f"{'holds' if hs['holds_0p8'] else 'FAILS'}; lowest supply that holds: "
             f"{_f(hs['lowest_vdd'], '{:g} V', 'none')}; margin at 1.2 V {hs['margin_1p2'] * 1e3:.0f} mV")
    t = c["typ"]
    L.append(f"  supply current in evaluate, inputs low: typ (mos_tt 1.2 V 25 C) {t['i_eval'] * 1e6:.3f} uA = "
             f"bias {_v(t['bias'] * 1e6, '{:.3f}')} uA + leakage {t['i_pre'] * 1e6:.4f} uA")
    hot = [h for h in c["hold"] if h["vdd"] == 1.2]
    L.append("    at " + ", ".join(f"{h['lib']} 1.2 V {h['temp']:g} C: bias {_v(h['bias'] * 1e6, '{:.3f}')} uA, "
                                   f"leakage {h['i_pre'] * 1e6:.4f} uA" for h in hot))
    if c.get("png"):
        L.append("  plots: " + ", ".join(c["png"]))
    return "\n".join(L)


# ----------------------------------------------------------------- plots ---
def _save(fig, path: Path) -> Path:
    from ..fsutil import atomic_path
    with atomic_path(path) as tmp:
        fig.savefig(tmp, dpi=80)
    return path


def plots(c: dict, out_dir: Path) -> list[Path]:
    """CELL_ani.png: highest X against the noise amplitude (every run of the
    searches, first model); CELL_vil.png: X(Vin) per supply with VIL marked."""
    from matplotlib.figure import Figure
    lib = c["settings"]["libs"][0]
    fig = Figure(figsize=(6.4, 3.8))
    ax = fig.subplots()
    for a in sorted((a for a in c["ani"] if a["lib"] == lib), key=lambda a: (a["clock"], a["vdd"])):
        for mode, ls in (("one", "-"), ("all", "--")):
            pts = sorted(a[mode]["sweep"])
            ax.plot([p[0] / a["vdd"] for p in pts], [p[1] / a["vdd"] for p in pts], ls, marker=".", ms=3, lw=0.8,
                    label=f"{a['clock']} {a['vdd']:g} V {mode}")
    ax.axhline(B.FAIL_LEVEL, color="0.6", lw=0.6)
    ax.set_xlabel("noise pulse amplitude / VDD")
    ax.set_ylabel("highest X / VDD")
    ax.set_title(f"{c['cell']}: noise pulse sweep ({lib}, {c['settings']['temp']:g} C)", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    p1 = _save(fig, out_dir / f"{c['cell']}_ani.png")
    fig = Figure(figsize=(6.4, 3.8))
    ax = fig.subplots()
    for k, v in enumerate(x for x in c["vil"] if x["lib"] == lib):
        col = f"C{k}"
        for mode, ls in (("one", "-"), ("all", "--")):
            pts = v[f"curve_{mode}"]
            ax.plot([p[0] for p in pts], [p[1] for p in pts], ls, color=col, lw=0.8,
                    label=f"{v['vdd']:g} V" if mode == "one" else None)
            if v[mode] is not None:
                ax.axvline(v[mode], color=col, lw=0.4, ls=":")
    ax.set_xlabel("Vin (V): A0 alone solid, all inputs dashed; VIL dotted")
    ax.set_ylabel("X (V)")
    ax.set_title(f"{c['cell']}: transfer in evaluate ({lib}, {c['settings']['temp']:g} C)", fontsize=9)
    ax.legend(fontsize=6)
    fig.tight_layout()
    p2 = _save(fig, out_dir / f"{c['cell']}_vil.png")
    return [p1, p2]


# ------------------------------------------------------- library results ---
def library_results(cells: dict[str, dict]) -> dict:
    """The small committed summary of a full run (docs/noise.json)."""
    first = next(iter(cells.values()))["settings"]
    out = {"settings": {k: first[k] for k in ("corners", "libs", "temp", "vdds", "hold_window_s", "clocks_s")},
           "cells": {}}
    for n, c in sorted(cells.items()):
        out["cells"][n] = {
            "style": c["style"], "fanin": c["fanin"], "K": c["K"],
            "ani": [{"lib": a["lib"], "vdd": a["vdd"], "clock": a["clock"],
                     "event_ps": _r(a["event"] and a["event"] * 1e12, 3),
                     "delay_ps": _r(a["delay"] and a["delay"] * 1e12, 3),
                     "pulse_ps": _r(a["one"]["width"] * 1e12, 3), "pulse_from": a["one"]["width_from"],
                     "one": _r(a["one"]["ani"], 3), "all": _r(a["all"]["ani"], 3),
                     "norm_one": _r(a["one"].get("norm"), 3), "norm_all": _r(a["all"].get("norm"), 3),
                     "e_switch_fj": _r(a["e_switch"] * 1e15, 3), "e_idle_fj": _r(a["e_idle"] * 1e15, 3),
                     "p_switch_uw": _r(a["p_switch"] * 1e6, 3), "p_idle_uw": _r(a["p_idle"] * 1e6, 3)}
                    for a in sorted(c["ani"], key=lambda a: (a["lib"], a["clock"], a["vdd"]))],
            "vil": [{"lib": v["lib"], "vdd": v["vdd"], "one_mv": _mv(v["one"]), "all_mv": _mv(v["all"])}
                    for v in c["vil"]],
            "hold": {"xmax_mv": {f"{h['lib']} {h['vdd']:g} V": _mv(h["xmax"]) for h in c["hold"]},
                     "holds_1p2": c["hold_summary"]["holds_1p2"], "holds_0p8": c["hold_summary"]["holds_0p8"],
                     "lowest_vdd": c["hold_summary"]["lowest_vdd"],
                     "margin_1p2_mv": _mv(c["hold_summary"]["margin_1p2"])},
            "current_ua": {
                "typ 1.2 V 25 C": {"eval": _r(c["typ"]["i_eval"] * 1e6, 3), "bias": _r(c["typ"]["bias"] * 1e6, 3),
                                   "leakage": _r(c["typ"]["i_pre"] * 1e6, 3)},
                **{f"{h['lib']} 1.2 V {h['temp']:g} C": {"eval": _r(h["i_eval"] * 1e6, 3),
                                                        "bias": _r(h["bias"] * 1e6, 3),
                                                        "leakage": _r(h["i_pre"] * 1e6, 3)}
                   for h in c["hold"] if h["vdd"] == 1.2}},
        }
    return out


def load_results(path: Path | None = None) -> dict | None:
    import json
    from .run import RESULTS
    path = path or RESULTS
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except ValueError:
        raise SkerroError(f"{path}: unreadable noise results (run `skerro noise all`)")


def _ani_of(cell: dict, lib: str, vdd: float, clock: str) -> dict | None:
    return next((a for a in cell["ani"] if a["lib"] == lib and a["vdd"] == vdd and a["clock"] == clock), None)


def _v(x, fmt="{:.2f}"):
    if x is None:
        return "–"
    text = fmt.format(x)
    return text[1:] if text.startswith("-") and not any(ch in "123456789" for ch in text) else text   # no "-0.000"


def _sw(a: dict | None, key: str, fmt: str) -> str:
    """A switching-cycle figure, marked † when X had no output event in it."""
    if a is None:
        return "–"
    return _v(a[key], fmt) + ("†" if a["event_ps"] is None else "")


def _p_ratio(a: dict | None, ref: dict | None, key: str = "p_switch_uw") -> float | None:
    """a / ref of a switching figure, only when both cells have an output event."""
    if not a or not ref or a["event_ps"] is None or ref["event_ps"] is None:
        return None
    return a[key] / ref[key]


def _ani_cell(a: dict | None, key: str) -> str:
    if a is None:
        return "–"
    v = a[key]
    txt = ">1" if v is None else f"{v:.2f}"
    return txt + ("*" if a["pulse_from"].startswith("evaluate window (no") else "")


def library_table(r: dict) -> str:
    s = r["settings"]
    cells = r["cells"]
    lib = s["libs"][0]
    clocks = s["clocks_s"]
    t = s["temp"]
    col = {name: f"{p * 1e9:g} ns" for name, p in clocks.items()}
    L = [f"Generated by `skerro noise all` (extracted netlists; {lib} models, {t:g} °C unless stated; "
         f"settings in docs/noise.json).", ""]
    # ANI
    L += [f"**ANI** (failing pulse amplitude / VDD, A0 alone / all inputs; ANIn = / sfld of the same fan-in) "
          f"at {lib}, {t:g} °C, beside the first paper's Table 1 (90 nm, 1 V, 110 °C, 1 GHz):", "",
          "| cell | K | " + " | ".join(f"{v:g} V, T = {col[c]}: one / all (ANIn one / all)"
                                      for c in clocks for v in (1.0, 1.2)) + " | first paper Table 1: ANI (ANIn) |",
          "|---|---|" + "---|" * (2 * len(clocks)) + "---|"]
    for n, c in cells.items():
        row = [f"`{n}`", " / ".join(f"{v:g}" for v in c["K"].values())]
        for clock in clocks:
            for v in (1.0, 1.2):
                a = _ani_of(c, lib, v, clock)
                row.append("–" if a is None else f"{_ani_cell(a, 'one')} / {_ani_cell(a, 'all')} "
                           f"({_v(a['norm_one'])} / {_v(a['norm_all'])})")
        p = PAPER1_T1.get(c["fanin"], {}).get(PAPER1_STYLE.get(c["style"], ""))
        row.append(f"{PAPER1_STYLE[c['style']]} OR{c['fanin']}: {p[0]:.2f} ({p[1]:.2f})" if p else "–")
        L.append("| " + " | ".join(row) + " |")
    L += ["", "\\* no output event at this clock (X does not reach VDD/2 in the evaluate window): the pulse "
          "fills the evaluate window.", ""]
    # power
    L += [f"**Power** ({lib}, {t:g} °C; switching: A0 high in every evaluate; idle: every input low), beside the "
          "first paper's Table 2 (1 GHz; P_t, unit not stated; P_tn = / SFLD). † X had no output event in "
          "the switching cycle (the cell does not evaluate within 0.5 ns there): not a switching figure.", "",
          "| cell | A0→X ps, 1 GHz, 1.0 / 1.2 V | energy/cycle switching fJ, 1 GHz, 1.0 / 1.2 V | idle fJ, "
          "1 GHz, 1.0 / 1.2 V | average power switching µW, 1 GHz, 1.0 / 1.2 V | P / sfld, 1 GHz, 1.0 / 1.2 V | "
          "energy/cycle switching fJ, T = " + col["column"] + ", 1.0 / 1.2 V | first paper Table 2: P_t (P_tn) |",
          "|---|---|---|---|---|---|---|---|"]
    for n, c in cells.items():
        a1, a2 = _ani_of(c, lib, 1.0, "1GHz"), _ani_of(c, lib, 1.2, "1GHz")
        c1, c2 = _ani_of(c, lib, 1.0, "column"), _ani_of(c, lib, 1.2, "column")
        ref = cells.get(f"skr_dor{c['fanin']}_sfld", {"ani": []})
        r1, r2 = (_p_ratio(x, _ani_of(ref, lib, v, "1GHz")) for x, v in ((a1, 1.0), (a2, 1.2)))
        p = PAPER1_T2.get(c["fanin"], {}).get(PAPER1_STYLE.get(c["style"], ""))
        L.append(f"| `{n}` | {_sw(a1, 'delay_ps', '{:.0f}')} / {_sw(a2, 'delay_ps', '{:.0f}')} | "
                 f"{_sw(a1, 'e_switch_fj', '{:.1f}')} / {_sw(a2, 'e_switch_fj', '{:.1f}')} | "
                 f"{_v(a1 and a1['e_idle_fj'], '{:.2f}')} / {_v(a2 and a2['e_idle_fj'], '{:.2f}')} | "
                 f"{_sw(a1, 'p_switch_uw', '{:.1f}')} / {_sw(a2, 'p_switch_uw', '{:.1f}')} | "
                 f"{_v(r1)} / {_v(r2)} | {_sw(c1, 'e_switch_fj', '{:.1f}')} / {_sw(c2, 'e_switch_fj', '{:.1f}')} | "
                 + (f"{PAPER1_STYLE[c['style']]} OR{c['fanin']}: {p[0]:g} ({p[1]:.2f})" if p else "–") + " |")
    L.append("")
    # VIL
    vdds = s["vdds"]
    L += [f"**VIL** mV (unity gain of X(Vin) in evaluate; A0 alone / all inputs tied) at {lib}, {t:g} °C, "
          "beside the second paper's Table 2 (90 nm):", "",
          "| cell | " + " | ".join(f"{v:g} V" for v in vdds) + " |", "|---|" + "---|" * len(vdds)]
    for n, c in cells.items():
        by = {v["vdd"]: v for v in c["vil"] if v["lib"] == lib}
        L.append(f"| `{n}` | " + " | ".join(f"{_v(by[v]['one_mv'], '{:.0f}')} / {_v(by[v]['all_mv'], '{:.0f}')}"
                                            if v in by else "–" for v in vdds) + " |")
    for style, label in (("ck", "Conditional Keeper"), ("df", "Diode footed Domino")):
        L.append(f"| second paper Table 2, {label} | "
                 + " | ".join(_v(PAPER2_T2[style].get(v), "{:.0f}") for v in vdds) + " |")
    L.append("")
    # hold and currents
    hv = sorted({float(k.split()[1]) for c in cells.values() for k in c["hold"]["xmax_mv"]})
    L += [f"**Hold** ({t:g} °C, every input low through {s['hold_window_s'] * 1e6:g} µs of evaluate; holds while "
          f"X < {B.HOLD_LIMIT:.0%} VDD): highest X mV at mos_tt / mos_ff, and the supply current in evaluate "
          "with every input low, bias (beyond leakage) and leakage:", "",
          "| cell | " + " | ".join(f"{v:g} V" for v in hv) + " | verdict | margin at 1.2 V mV | "
          "bias / leakage µA, typ 1.2 V 25 °C | bias µA, 1.2 V tt / ff " + f"{t:g} °C |",
          "|---|" + "---|" * len(hv) + "---|---|---|---|"]
    for n, c in cells.items():
        h = c["hold"]
        cur = c["current_ua"]
        typ = cur["typ 1.2 V 25 C"]
        hot = [cur.get(f"{lib_} 1.2 V {t:g} C", {}).get("bias") for lib_ in ("mos_tt", "mos_ff")]
        verdict = ("holds at every supply" if h["lowest_vdd"] == min(hv) else
                   f"holds from {h['lowest_vdd']:g} V" if h["lowest_vdd"] else "FAILS at 1.2 V")
        L.append(f"| `{n}` | " + " | ".join(f"{_v(h['xmax_mv'].get(f'mos_tt {v:g} V'), '{:.0f}')} / "
                                            f"{_v(h['xmax_mv'].get(f'mos_ff {v:g} V'), '{:.0f}')}" for v in hv)
                 + f" | {verdict} | {_v(h['margin_1p2_mv'], '{:.0f}')} | {_v(typ['bias'], '{:.3f}')} / "
                 f"{_v(typ['leakage'], '{:.4f}')} | {_v(hot[0], '{:.3f}')} / {_v(hot[1], '{:.3f}')} |")
    L += ["", "**The papers' claims on SG13G2** (after extraction; computed from the tables above):", ""]
    L += [f"- {c}" for c in claims(r)]
    return "\n".join(L)


def _compare(cells, lib, a_name, b_name, key, points) -> list[tuple[str, float | None]]:
    """(label, a/b of `key`) at each (clock, vdd) point; None where either has no output event."""
    out = []
    for clock, v in points:
        x = _ani_of(cells[a_name], lib, v, clock)
        y = _ani_of(cells[b_name], lib, v, clock)
        ok = x and y and x["event_ps"] is not None and y["event_ps"] is not None
        out.append((f"{clock} {v:g} V", (x[key] / y[key]) if ok and x[key] and y[key] else None))
    return out


def _verdict(vals: list[float | None], better) -> str:
    got = [v for v in vals if v is not None]
    if not got:
        return "NOT COMPARABLE (no output event)"
    n = sum(1 for v in got if better(v))
    return "CONFIRMED" if n == len(got) else "REFUTED" if n == 0 else f"MIXED ({n} of {len(got)} points)"


def claims(r: dict) -> list[str]:
    """Each claimed gain of the two papers, confirmed or refuted from this run:
    compared only where both cells have an output event (a cell that does
    not evaluate in the window has neither a noise failure nor a switching
    cycle to compare)."""
    cells, lib = r["cells"], r["settings"]["libs"][0]
    points = [(clock, v) for clock in r["settings"]["clocks_s"] for v in (1.0, 1.2)]
    out = []

    def text(pairs, fmt="{:.2f}"):
        return ", ".join(f"{lab}: {_v(x, fmt) if x is not None else 'no output event'}" for lab, x in pairs)

    for f in (8, 16):
        sf, lk = f"skr_dor{f}_sfld", f"skr_dor{f}_lck"
        if sf not in cells or lk not in cells:
            continue
        one = _compare(cells, lib, lk, sf, "one", points)
        al = _compare(cells, lib, lk, sf, "all", points)
        out.append(f"First paper, Table 1: OLDA has {PAPER1_T1[f]['OLDA'][1]:.2f}x the ANI of SFLD at fan-in {f}. "
                   f"SG13G2, lck / sfld ANI, A0 alone: {text(one)}; all inputs: {text(al)}: "
                   f"{_verdict([x for _, x in one + al], lambda v: v > 1)}.")
        pw = _compare(cells, lib, lk, sf, "e_switch_fj", points)
        out.append(f"First paper, Table 2: OLDA draws {PAPER1_T2[f]['OLDA'][1]:.2f}x the power of SFLD at fan-in {f}. "
                   f"SG13G2, lck / sfld energy per switching cycle: {text(pw)}: "
                   f"{_verdict([x for _, x in pw], lambda v: v < 1)} (the paper compares at equal delay; "
                   "the library's cells are not sized to equal delay).")
    for f in (8, 16):
        lk = f"skr_dor{f}_lck"
        if lk in cells:
            b = cells[lk]["current_ua"]["typ 1.2 V 25 C"]["bias"]
            out.append(f"First paper, section III.B: with every input low the supply is not used to keep N4 high. "
                       f"SG13G2 `{lk}`: {b:.2f} µA of bias current in evaluate at typ (1.2 V, 25 °C): "
                       f"{'REFUTED (the comparator M1-M3-M5 conducts while N1 is high)' if b > 0.1 else _m3b(lk)}.")
    ck, df = cells.get("skr_dor8_ck"), cells.get("skr_dor8_df")
    if ck and df:
        vc = {v["vdd"]: v for v in ck["vil"] if v["lib"] == lib}
        vd = {v["vdd"]: v for v in df["vil"] if v["lib"] == lib}
        common = sorted(set(vc) & set(vd))
        higher = [v for v in common if (vd[v]["one_mv"] or 0) > (vc[v]["one_mv"] or 0)]
        out.append("Second paper, Table 2: the diode-footed domino has a higher VIL than the conditional keeper at "
                   "every supply 0.8-1.2 V. SG13G2 (OR8, A0 alone): df above ck at "
                   f"{len(higher)} of {len(common)} supplies, by "
                   + ", ".join(f"{vd[v]['one_mv'] - vc[v]['one_mv']:+.0f} mV at {v:g} V" for v in common)
                   + (": CONFIRMED." if len(higher) == len(common) else ": REFUTED.")
                   + f" Paper: {PAPER2_T2['df'][0.8] - PAPER2_T2['ck'][0.8]:+.0f} to "
                   f"{PAPER2_T2['df'][1.2] - PAPER2_T2['ck'][1.2]:+.0f} mV.")
        rising = all(all((x[a]["one_mv"] or 0) < (x[b]["one_mv"] or 0) for a, b in zip(common, common[1:]))
                     for x in (vc, vd))
        out.append("Second paper, Table 2: VIL of both rises with the supply. SG13G2: "
                   + ("CONFIRMED" if rising else "REFUTED") + f" for ck and df between {common[0]:g} and "
                   f"{common[-1]:g} V.")
        pw = _compare(cells, lib, "skr_dor8_df", "skr_dor8_ck", "e_switch_fj", points)
        out.append("Second paper, section 3: the diode-footed domino consumes less power than the conditional "
                   f"keeper. SG13G2, df / ck energy per switching cycle: {text(pw)}: "
                   f"{_verdict([x for _, x in pw], lambda v: v < 1)}.")
    return out


def write_doc(text: str, path: Path = DOC, begin: str = BEGIN, end: str = END) -> None:
    """Replace what stands between the markers of a generated table in a document."""
    doc = path.read_text()
    if begin not in doc or end not in doc:
        raise SkerroError(f"{path}: no {begin} ... {end} markers")
    a, rest = doc.split(begin, 1)
    _, b = rest.split(end, 1)
    from ..fsutil import write_atomic
    write_atomic(path, a + begin + "\n" + text + "\n" + end + b)


# ------------------------------------------------------------- datasheet ---
def datasheet_lines(name: str, results: dict | None = None) -> list[str]:
    """The datasheet's noise section for a domino cell, from docs/noise.json
    (the last full `skerro noise all`); [] for a cell not in it."""
    r = load_results() if results is None else results
    if not r or name not in r["cells"]:
        return []
    c, s = r["cells"][name], r["settings"]
    lib, t = s["libs"][0], s["temp"]
    L = ["## Noise", "",
         f"From `skerro noise all` on the extracted netlist (docs/noise.md has the method; {lib}, {t:g} °C unless "
         "stated).", "",
         "- keeper ratio K (first paper, eq. 6): " + ", ".join(f"{k} {v}" for k, v in c["K"].items())]
    for a in c["ani"]:
        if a["lib"] != lib:
            continue
        L.append(f"- ANI at {a['vdd']:g} V, clock period {s['clocks_s'][a['clock']] * 1e9:g} ns: "
                 f"{_ani_cell(a, 'one')} (A0 alone), {_ani_cell(a, 'all')} (all inputs); "
                 f"{_v(a['norm_one'])} / {_v(a['norm_all'])} of the sfld cell"
                 + (" (*no output event: the pulse fills the evaluate window)" if a["pulse_from"].startswith(
                     "evaluate window (no") else ""))
    vil = [v for v in c["vil"] if v["lib"] == lib]
    L.append("- VIL, A0 alone / all inputs (mV): " + ", ".join(
        f"{_v(v['one_mv'], '{:.0f}')} / {_v(v['all_mv'], '{:.0f}')} at {v['vdd']:g} V" for v in vil))
    h = c["hold"]
    L.append(f"- hold, {t:g} °C, {s['hold_window_s'] * 1e6:g} µs, inputs low: "
             + ("holds" if h["holds_1p2"] else "FAILS") + " at 1.2 V (highest X "
             + " / ".join(f"{h['xmax_mv'][k]:.0f}" for k in ("mos_tt 1.2 V", "mos_ff 1.2 V"))
             + f" mV at tt / ff, margin {h['margin_1p2_mv']:.0f} mV to 10 % VDD), "
             + ("holds" if h["holds_0p8"] else "fails") + " at 0.8 V; lowest supply that holds: "
             + (f"{h['lowest_vdd']:g} V" if h["lowest_vdd"] else "none"))
    typ = c["current_ua"]["typ 1.2 V 25 C"]
    L.append(f"- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias {typ['bias']:.3f} µA "
             f"(beyond leakage), leakage {typ['leakage']:.4f} µA")
    L.append("")
    return L
