"""The domino hit-OR family at circuit level: device tables and keeper ratios.

Every domino cell file calls `spec(...)` with its style, fan-in and sizes; the
device table it returns is the one source of sizes (layout, schematic, CDL).

Styles (all: CLK low precharges, X = 0; CLK high evaluates, X = OR of the A
inputs, holding 1 until CLK falls):

  sfld  footless, small feedback keeper.  Inputs must be low in precharge.
  ftd   footed (clocked foot NMOS).  Inputs may be high in precharge.
  ck    footless with a conditional keeper (second paper, 2.1): a small
        feedback keeper always, and a larger one in series with a PMOS whose
        gate is CB, the clock inverted and delayed by a slow inverter in the
        cell, so the larger keeper only helps once the evaluation window is
        over and only while X is low (D has not fallen).
  df    diode-footed (second paper, 2.4): the input sources go to F, a
        diode-connected NMOS foot; a mirror NMOS (gate F) pulls D; a feedback
        NMOS (gate X) shorts F once X has risen, turning the mirror off and
        letting the inputs finish D.  No clocked foot: inputs must be low in
        precharge.
  lck   long-channel keeper + open-loop difference amplifier (first paper,
        section III): see `LCK_CHOICES`.  The clocked tail M5 is a foot:
        inputs may be high in precharge.

Keeper ratio K (first paper, eq. 6) is mu_p (W/L)_keeper / (mu_n (W/L)_eval)
from the drawn sizes; (W/L)_eval is one input transistor (an OR evaluates
through a single input), series devices combine as 1/sum(L/W).  The
mobility ratio MU_RATIO is measured from the kit's models by
`measure_mu_ratio()` (see docs/domino.md for the method).
"""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from .cellspec import CellSpec, Device, Pin, SUPPLY_PINS
from .errors import SkerroError

# mu_p / mu_n of sg13_lv_pmos / sg13_lv_nmos, mos_tt, 25 C: peak linear-region
# transconductance at |Vds| = 50 mV of W = 1 um, L = 2 um devices (long
# channel, so velocity saturation does not enter); gm_max = mu Cox (W/L) Vds,
# so the ratio of the two peaks is mu_p/mu_n.  Re-measured by
# tests/test_domino.py::test_mu_ratio_matches_models.
MU_RATIO = 0.263

FOOTED = {"sfld": False, "ftd": True, "ck": False, "df": False, "lck": True}

LCK_CHOICES = {
    "input block": "NMOS inputs IN0..INn in parallel between N1 (drains) and N2 "
                   "(sources): an input high connects N2 to N1",
    "N1": "held high by T1 (PMOS, gate X) while X is low; the comparator's M3 input",
    "N2": "pulled low by T2; rises to about VDD - Vtn when an input is high; M4's input",
    "T2": "gate on N4, not on an inverted clock: N4 is high in precharge (T2 discharges "
          "N2 as the paper says) and stays high in an evaluate phase with every input "
          "low, so T2 also keeps N2 low against the inputs' leakage for the 10 us hold "
          "at 110 C (with T2 off in evaluate N2 floats and charges up); T2 is long and "
          "narrow so an input overpowers it",
    "M1/M2": "diode-connected PMOS loads of M3 (node N3) and M4 (node N4); long and "
             "narrow so M4 can pull N4 well below the inverter's threshold",
    "M3B": "added (not in the paper): NMOS in series with M3 (M3B N3->NS, M3 NS->TAIL), gate N2. "
           "With every input low N1 is high and M3 conducts, so the M1-M3 branch drew a standing "
           "current all through evaluate (4.9 uA at typ: the paper's 'supply not used to keep N4 "
           "high' refuted); N2 never rises above N1 - Vtn on SG13G2, so the pair does not steer "
           "and the branch decides nothing.  M3B switches the branch on only while an input is "
           "high (N2 up): the idle evaluate draws leakage alone",
    "M5": "clocked tail (gate CLK): the comparator only works in evaluate, and as a "
          "foot it makes the cell safe with inputs high in precharge",
    "M6/M7": "N4's precharge path: M7 minimum PMOS gated by CLK (on in precharge), "
             "in series with M6, a long-channel PMOS.  The paper has M6 'turned on all "
             "the time' (and later 'off in evaluate', which cannot both hold); its gate "
             "is tied to CLK: on whenever M7 can conduct, off when M7 is off, so the "
             "pair behaves as an always-on M6 would, without a VSS tie in the PMOS row",
    "T1": "PMOS VDD->N1, gate X (output-driven): releases N1 once X is high",
    "ML": "added (not in the paper): NMOS N4->TAIL, gate X.  Once X is high it holds "
          "N4 low through M5 until CLK falls, so X stays 1 for the whole evaluate "
          "phase (domino behaviour) after T1 has released N1 and N2 has decayed",
    "output": "inverter N4 -> X, full swing; N4 and N2 are reduced-swing nodes "
              "(notes['swing'])",
}


def pins(fanin: int) -> list[Pin]:
    # the kit's pin order in every view: outputs, inputs, supplies (tests/test_pin_order.py)
    return ([Pin("X", "OUTPUT")] + [Pin(f"A{k}", "INPUT") for k in range(fanin)]
            + [Pin("CLK", "INPUT")] + SUPPLY_PINS)


def function(fanin: int) -> str:
    return "CLK & (" + " | ".join(f"A{k}" for k in range(fanin)) + ")"


def wl(*devs: Device) -> float:
    """W/L of devices in series (drawn W is per finger times fingers)."""
    return 1.0 / sum(d.l / (d.w * d.nf) for d in devs)


def keeper_ratio(devices: list[Device], keeper: list[list[str]], evaluate: list[str],
                 mu_ratio: float = MU_RATIO) -> float:
    """K of eq. (6): keeper paths (each a list of series device names, paths in
    parallel) over the evaluation path (series device names)."""
    by = {d.name: d for d in devices}
    k = sum(wl(*(by[n] for n in path)) for path in keeper)
    return round(mu_ratio * k / wl(*(by[n] for n in evaluate)), 4)


def spec(name: str, style: str, fanin: int, devices: list[Device], summary: str,
         k_paths: dict[str, list[list[str]]], evaluate: list[str], notes: dict | None = None) -> CellSpec:
    """A domino cell spec with its keeper ratios in notes['K']."""
    if style not in FOOTED:
        raise SkerroError(f"{name}: unknown domino style {style!r}")
    ks = {label: keeper_ratio(devices, paths, evaluate) for label, paths in k_paths.items()}
    n = {"style": style, "fanin": fanin, "footed": FOOTED[style],
         "inputs_in_precharge": "may be high" if FOOTED[style] else "must be low",
         "K": ks, "K_mu_ratio": MU_RATIO, "K_evaluate": evaluate, "K_paths": k_paths}
    n.update(notes or {})
    return CellSpec(name=name, summary=summary, pins=pins(fanin), devices=devices,
                    function=function(fanin), notes=n)


def resized(cell: CellSpec, name: str, sizes: dict[str, dict]) -> CellSpec:
    """A copy of a domino spec named `name` with some devices resized
    (sizes: device -> {w, l, nf}) and its keeper ratios recomputed: the
    sizing sweep's variants (skerro.domino_sweep)."""
    import dataclasses
    sizes = dict(sizes)
    if "IN" in sizes:            # every input device alike
        common = sizes.pop("IN")
        sizes.update({d.name: common for d in cell.devices if re.fullmatch(r"IN\d+", d.name)})
    unknown = sorted(set(sizes) - {d.name for d in cell.devices})
    if unknown:
        raise SkerroError(f"{cell.name}: no device {unknown[0]} to resize")
    devs = [dataclasses.replace(d, **sizes[d.name]) if d.name in sizes else d for d in cell.devices]
    n = dict(cell.notes)
    ev = n["K_evaluate"]
    n["K"] = {label: keeper_ratio(devs, paths, ev) for label, paths in n["K_paths"].items()}
    return CellSpec(name=name, summary=cell.summary, pins=list(cell.pins), devices=devs,
                    function=cell.function, notes=n)


def inputs(fanin: int, w: float, drain: str, source: str, l: float = 0.13) -> list[Device]:
    return [Device(f"IN{k}", "n", d=drain, g=f"A{k}", s=source, w=w, l=l) for k in range(fanin)]


# ---------------------------------------------------------------- mobility
MU_DECK = """* mu_p/mu_n from the kit models: peak linear gm, W=1u L=2u, |Vds|=50m
.lib cornerMOSlv.lib mos_tt
.temp 25
Vdn dn 0 0.05
Vgn gn 0 0
Xn dn gn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
Vdp dp 0 -0.05
Vgp gp 0 0
Xp dp gp 0 0 sg13_lv_pmos w=1u l=2u ng=1 m=1
.control
dc Vgn 0 1.2 0.01
let gmn = deriv(-i(Vdn))
meas dc gmn_max max gmn
dc Vgp 0 -1.2 -0.01
let gmp = deriv(i(Vdp))
meas dc gmp_max min gmp
.endc
.end
"""


def measure_mu_ratio(run_dir: Path | None = None) -> float:
    """Run the mobility deck in ngspice and return mu_p/mu_n."""
    from .sim.corners import prepare_run_dir, run_ngspice
    tmp = None
    if run_dir is None:
        tmp = tempfile.TemporaryDirectory(prefix="skerro_mu_")
        run_dir = Path(tmp.name)
    try:
        prepare_run_dir(Path(run_dir))
        deck = Path(run_dir) / "mu.sp"
        deck.write_text(MU_DECK)
        text = run_ngspice(deck, timeout=120).read_text(errors="replace")
        vals = dict(re.findall(r"(gm[np]_max)\s*=\s*([-+0-9.eE]+)", text))
        if len(vals) != 2:
            raise SkerroError(f"mobility deck gave no result (log in {run_dir})")
        return abs(float(vals["gmp_max"])) / abs(float(vals["gmn_max"]))
    finally:
        if tmp is not None:
            tmp.cleanup()
