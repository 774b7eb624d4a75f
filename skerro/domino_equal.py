"""The styles at equal delay, as the first paper compares them (its Tables 1-3).

From the sweep's committed rows (docs/sweep.csv, `skerro sweep --write`):
every style's cell as committed (the `base` point) against the sfld cell of
the same fan-in *at the same A->X*: the sfld figures are interpolated
(linearly in A->X) between the two sfld sweep points whose delays bracket the
style's.  Where the style is slower than every sfld point the sweep holds,
the slowest sfld point stands in and the delay ratio t_n is stated (and
enters GPC squared); sfld is not slowed beyond its grid by hand.

Normalised to that sfld reference: ANI_n (pulse on A0 alone, and on every
input; mos_tt, 1.2 V, 110 C, 1 GHz: the paper's clock), P_n (energy per
cycle at 1 GHz, A0 high in every evaluate, = power at 1 GHz; also at the
column clock), A_n (area), t_n (A->X at typ), and the first paper's eq. (11)
GPC = ANI_n / (P_n x t_n^2 x A_n) with ANI_n of A0 alone.  The paper's
figures beside ours are its normalised ones (90 nm PTM LP, 1 V, 110 C, 1 GHz;
Table 3 is at fan-in 32 only, the library's widest is 16).

`python -m skerro.domino_equal` prints the table from docs/sweep.csv.
"""
from __future__ import annotations

from .noise.report import PAPER1_STYLE, PAPER1_T1, PAPER1_T2

BEGIN, END = "<!-- EQUAL BEGIN (skerro sweep --write) -->", "<!-- EQUAL END -->"

# First paper, Table 3 (fan-in 32, all at one delay): area, power, ANI and GPC
# normalised to SFLD, column "OLDA Proposed".
PAPER1_T3 = {"OLDA": {"area": 1.19, "power": 0.72, "ani": 1.82, "gpc": 1.55}}

FIGS = ["a_x_ps", "ani_one_1GHz", "ani_all_1GHz", "e_1GHz_fj", "e_column_fj", "area_um2"]


def sfld_at(rows: list[dict], fanin: int, t: float) -> tuple[dict, str]:
    """sfld's figures at A->X t (interpolated between bracketing sweep points), and how."""
    pts = sorted((r for r in rows if r["style"] == "sfld" and r["fanin"] == fanin and not r.get("error")
                  and all(r.get(k) is not None for k in FIGS)), key=lambda r: r["a_x_ps"])
    if not pts:
        raise ValueError(f"no sfld point of fan-in {fanin} in the sweep")
    if t <= pts[0]["a_x_ps"]:
        return dict(pts[0]), f"fastest sfld point ({pts[0]['point']})"
    if t >= pts[-1]["a_x_ps"]:
        return dict(pts[-1]), f"slowest sfld point ({pts[-1]['point']}, {pts[-1]['a_x_ps']:g} ps)"
    for a, b in zip(pts, pts[1:]):
        if a["a_x_ps"] <= t <= b["a_x_ps"]:
            u = (t - a["a_x_ps"]) / (b["a_x_ps"] - a["a_x_ps"]) if b["a_x_ps"] > a["a_x_ps"] else 0.0
            ref = {k: a[k] + u * (b[k] - a[k]) for k in FIGS}
            return ref, f"sfld between {a['point']} and {b['point']}"
    raise AssertionError("unreachable")


ANIS = ("ani_one_1GHz", "ani_all_1GHz")


def normalised(rows: list[dict]) -> list[dict]:
    """Each style's base row against sfld at its delay.  An ANI the sweep gives
    as none (no amplitude up to VDD fails the cell) counts as 1, so its ANI_n
    and GPC are lower bounds (marked '>')."""
    out = []
    for r0 in rows:
        if r0.get("point") != "base" or r0.get("error"):
            continue
        r = dict(r0)
        floor = [k for k in ANIS if r.get(k) is None]
        for k in floor:
            r[k] = 1.0
        ref, how = sfld_at(rows, r["fanin"], r["a_x_ps"])
        n = {k: (r[k] / ref[k] if r.get(k) is not None and ref.get(k) else None) for k in FIGS}
        gpc = None
        if None not in (n["ani_one_1GHz"], n["e_1GHz_fj"], n["a_x_ps"], n["area_um2"]):
            gpc = n["ani_one_1GHz"] / (n["e_1GHz_fj"] * n["a_x_ps"] ** 2 * n["area_um2"])
        out.append({"row": r, "ref": ref, "how": how, "n": n, "gpc": gpc, "floor": floor})
    return sorted(out, key=lambda e: (e["row"]["fanin"], ["sfld", "ftd", "ck", "df", "lck"].index(e["row"]["style"])))


def _f(x, fmt="{:.2f}", floor: bool = False):
    return "–" if x is None else (">" if floor else "") + fmt.format(x)


def table(rows: list[dict]) -> str:
    es = normalised(rows)
    L = ["| cell | A→X ps (t_n) | sfld reference | ANI one / all (ANI_n) | energy/cycle 1 GHz fJ (P_n) "
         "| energy/cycle column clock fJ (/ sfld) | area µm² (A_n) | GPC eq. (11) | first paper (normalised to SFLD) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for e in es:
        r, n = e["row"], e["n"]
        st = PAPER1_STYLE.get(r["style"])
        paper = "–"
        if st and st != "SFLD":
            t1 = PAPER1_T1.get(r["fanin"], {}).get(st)
            t2 = PAPER1_T2.get(r["fanin"], {}).get(st)
            t3 = PAPER1_T3[st]
            paper = (f"Table 1 ANI_n {t1[1]:.2f}; Table 2 P_n {t2[1]:.2f}; Table 3 (fan-in 32) "
                     f"A_n {t3['area']:.2f}, GPC {t3['gpc']:.2f}")
        elif st == "SFLD":
            paper = "1 (reference)"
        fo, fa = "ani_one_1GHz" in e["floor"], "ani_all_1GHz" in e["floor"]
        dag = "" if r.get("a0_x_1GHz_ps") is not None else " †"
        L.append(f"| `{r['cell']}` | {r['a_x_ps']:g} ({_f(n['a_x_ps'])}) | {e['how']} | "
                 f"{_f(r['ani_one_1GHz'], floor=fo)} / {_f(r['ani_all_1GHz'], floor=fa)} "
                 f"({_f(n['ani_one_1GHz'], floor=fo)} / {_f(n['ani_all_1GHz'], floor=fa)}) | "
                 f"{_f(r['e_1GHz_fj'], '{:.1f}')}{dag} ({_f(n['e_1GHz_fj'])}) | "
                 f"{_f(r['e_column_fj'], '{:.1f}')} ({_f(n['e_column_fj'])}) | "
                 f"{_f(r['area_um2'], '{:.1f}')} ({_f(n['area_um2'])}) | {_f(e['gpc'], floor=fo)} | {paper} |")
    L += ["", "'>': no pulse up to VDD failed the cell (ANI counted as 1: a lower bound). "
          "†: X does not reach VDD/2 within the 0.5 ns evaluate window at 1 GHz (no output event): "
          "that energy is not a switching figure, and P_n and GPC of the row say nothing.", "",
          "Directions of the papers' claimed gains, at equal delay where the sweep reaches it:", ""]
    L += directions(es)
    return "\n".join(L)


def directions(es: list[dict]) -> list[str]:
    out = []
    for e in es:
        r, n = e["row"], e["n"]
        if r["style"] == "sfld":
            continue
        equal = abs(n["a_x_ps"] - 1) < 0.02
        eq = "at equal delay" if equal else f"at {n['a_x_ps']:.2f}x sfld's delay (sfld reaches no slower point)"

        def verdict(ok: bool) -> str:
            # against a faster sfld a gain is not decided: sfld's ANI rises and its
            # energy falls as it is slowed (its IN=0.3 points)
            if equal:
                return "CONFIRMED" if ok else "REFUTED"
            return ("not decided at equal delay (" + ("holds" if ok else "fails")
                    + " against sfld's slowest point)")
        ani = n["ani_one_1GHz"]
        ge = ">" if "ani_one_1GHz" in e["floor"] else ""
        if r["style"] == "lck":
            t1 = PAPER1_T1[r["fanin"]]["OLDA"][1]
            t2 = PAPER1_T2[r["fanin"]]["OLDA"][1]
            ev = r.get("a0_x_1GHz_ps") is not None
            pw = (f"power {n['e_1GHz_fj']:.2f}x (paper {t2:.2f}x, lower): "
                  f"{verdict(n['e_1GHz_fj'] < 1)}" if ev else
                  f"power: not comparable at 1 GHz (the cell does not evaluate within 0.5 ns; at the column "
                  f"clock {n['e_column_fj']:.2f}x sfld: {verdict(n['e_column_fj'] < 1)})")
            out.append(f"- `{r['cell']}` (OLDA), {eq}: ANI {ge}{ani:.2f}x sfld (paper {t1:.2f}x): "
                       f"{verdict(ani > 1)}; {pw}; "
                       f"GPC {ge}{e['gpc']:.2f} (paper, fan-in 32: {PAPER1_T3['OLDA']['gpc']:.2f}, above 1): "
                       f"{gpc_verdict(e, equal)}.")
        else:
            if r["style"] == "ftd":     # no paper claims anything for the plain footed cell
                out.append(f"- `{r['cell']}`, {eq}: ANI {ge}{ani:.2f}x sfld (no claim in the papers; its "
                           f"foot lets inputs be high in precharge); GPC {ge}{e['gpc']:.2f}.")
                continue
            claim = {"ck": "second paper, 2.1: the conditional keeper raises noise tolerance at little delay",
                     "df": "second paper, 2.4: the diode foot raises noise tolerance"}[r["style"]]
            out.append(f"- `{r['cell']}`, {eq}: ANI {ge}{ani:.2f}x sfld ({claim}): "
                       f"{verdict(ani > 1)}; GPC {ge}{e['gpc']:.2f}.")
    return out


def gpc_verdict(e: dict, equal: bool) -> str:
    """GPC above 1?  Away from equal delay it is still decided when even t_n = 1
    leaves ANI_n / (P_n x A_n) below 1: slowing sfld to the style's delay only
    raises sfld's ANI and lowers its energy (the sweep's sfld points), so both
    ratios would fall."""
    n = e["n"]
    if e["row"].get("a0_x_1GHz_ps") is None:
        return "not decided (no output event at 1 GHz, so no power figure there)"
    if equal:
        return "CONFIRMED" if e["gpc"] > 1 else "REFUTED"
    bound = n["ani_one_1GHz"] / (n["e_1GHz_fj"] * n["area_um2"])
    if bound < 1 and not e["floor"]:
        return f"REFUTED (at equal delay it would be at most ANI_n / (P_n x A_n) = {bound:.2f})"
    return "not decided at equal delay"


def main():
    from .domino_sweep import read_csv
    print(table(read_csv()))


if __name__ == "__main__":
    main()
