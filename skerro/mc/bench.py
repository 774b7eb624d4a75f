"""Monte Carlo decks: one domino cell's extracted netlist under the kit's local mismatch.

The kit's MOS models carry per-device mismatch in the `*_mismatch` sections of
cornerMOSlv.lib (sg13g2_moslv_mod_mismatch.lib: `agauss` on delvto, factuo, w
and l of every instance, sigma scaled by 1/sqrt(W L m)).  ngspice draws them
when it reads the circuit; a deck holds all samples of one job as

    setseed SEED+k ; mc_source ; run ; meas ... ; echo MC k ...

for k = 0..N-1: `mc_source` reads the circuit again with the generator
seeded, so sample k has the same devices in every run, on any machine, and a
job of samples a..b gives the same numbers as those samples of a larger job
(`setseed` then `mc_source` equals `.option seed` in the deck: measured).
Every device of the bench draws, the sg13g2_buf_1 drivers too: the cell sees
its drivers as a real neighbour row would.

Two decks (conditions stated in docs/mc.md):

evaluate_deck  the corner's model section with mismatch, the corner's supply
               and temperature: one precharge (CLK low, every input low), then
               an evaluate phase with A0 rising with CLK (one input against the
               keeper: the worst contention, a single pull-down path).  Per
               sample: the A0 -> X delay (50 % at the pins), or none when X does
               not reach VDD/2 before the evaluate phase ends (the keeper won).
hold_deck      at the hold temperature, every input low through the whole
               hold window: the highest X (the hold fails at 10 % of VDD).
"""
from __future__ import annotations

from pathlib import Path

from ..cellspec import CellSpec
from ..errors import SkerroError
from ..noise import bench as NB
from ..sim.bench import DEFAULT_LOAD

PRECHARGE = 1.0e-9         # s of precharge before the evaluate phase (D settles in < 0.3 ns)
EVAL_STEP = 20e-12         # s, largest step of the evaluate transient (skerro.sim.bench.TSTEP)
HOLD_STEP = NB.HOLD_STEP


def mismatch_section(lib: str) -> str:
    """The cornerMOSlv.lib section with local mismatch for a corner's section."""
    if lib.endswith(("_mismatch", "_stat")):
        raise SkerroError(f"model section {lib}: give the corner's plain section (mos_tt, ...)")
    return f"{lib}_mismatch"


def _samples(first: int, count: int, seed: int, body: list[str]) -> list[str]:
    """The control lines running `body` once per sample, each after its own seed."""
    out = []
    for k in range(first, first + count):
        out += [f"setseed {seed + k}", "mc_source", *[ln.replace("{k}", str(k)) for ln in body],
                "destroy all"]
    return out


def evaluate_deck(spec: CellSpec, netlist: Path, cond: NB.Cond, evaluate: float, first: int,
                  count: int, seed: int, run_dir: Path, option: str = "", mismatch: bool = True) -> Path:
    """Samples first..first+count-1; prints 'MCEVAL k t_a t_x' (t_x = -1: no X rise).
    mismatch=False: the corner's plain section, the nominal cell (count must be 1)."""
    if not mismatch and count != 1:
        raise SkerroError("the nominal evaluate run is one sample")
    mm = NB.Cond(mismatch_section(cond.lib), cond.vdd, cond.temp) if mismatch else cond
    v, half = cond.vdd, cond.vdd / 2
    t_rise = PRECHARGE
    t_stop = PRECHARGE + evaluate
    ins = NB.data_inputs(spec)
    L = NB._head(f"Monte Carlo evaluate, A0 alone, {count} samples from {first}", spec, netlist, mm, option)
    L += NB._driven("CLK", NB._pwl([(t_rise, 0.0, v)]))
    L += NB._driven(ins[0], NB._pwl([(t_rise, 0.0, v)]))
    for p in ins[1:]:
        L += NB._driven(p, "0")
    L += [NB._dut(spec, {}), f"Cload X 0 {DEFAULT_LOAD:g}",
          f".tran {EVAL_STEP:g} {t_stop:.6g}"]
    body = ["run",
            f"meas tran ta when v({ins[0].lower()})={half:.6g} rise=1",
            "let tx = -1",
            f"meas tran xm max v(x) from={t_rise:.6g} to={t_stop:.6g}",
            f"if xm > {half:.6g}",
            f"  meas tran tx when v(x)={half:.6g} rise=1",
            "end",
            "echo MCEVAL {k} $&ta $&tx"]
    L += [".control", *_samples(first, count, seed, body), ".endc", ".end", ""]
    path = Path(run_dir) / f"evaluate_{first}.cir"
    path.write_text("\n".join(L))
    return path


def hold_deck(spec: CellSpec, netlist: Path, cond: NB.Cond, first: int, count: int, seed: int,
              run_dir: Path, option: str = "", window: float = NB.HOLD_WINDOW) -> Path:
    """Samples first..first+count-1; prints 'MCHOLD k xmax'."""
    if window < NB.HOLD_WINDOW:
        raise SkerroError(f"hold window {window * 1e6:g} us: at least {NB.HOLD_WINDOW * 1e6:g} us "
                          "(a shorter one misses a missing keeper at mos_tt)")
    mm = NB.Cond(mismatch_section(cond.lib), cond.vdd, cond.temp)
    v = cond.vdd
    t1 = NB.HOLD_PRE + window
    L = NB._head(f"Monte Carlo hold {window * 1e6:g} us, every input low, {count} samples from {first}",
                 spec, netlist, mm, option)
    L += NB._driven("CLK", NB._pwl([(NB.HOLD_PRE, 0.0, v)]))
    for p in NB.data_inputs(spec):
        L += NB._driven(p, "0")
    L += [NB._dut(spec, {}), f"Cload X 0 {DEFAULT_LOAD:g}", f".tran {HOLD_STEP:g} {t1:.6g}"]
    body = ["run", f"meas tran xm max v(x) from={NB.HOLD_PRE:.6g} to={t1:.6g}", "echo MCHOLD {k} $&xm"]
    L += [".control", *_samples(first, count, seed, body), ".endc", ".end", ""]
    path = Path(run_dir) / f"hold_{first}.cir"
    path.write_text("\n".join(L))
    return path
