"""The noise benches: ngspice decks around one domino cell's extracted netlist.

Shared conditions (stated once, used by every deck):

* the cell has its own supply `Vcell` (the energy and supply-current figures
  are the cell's alone); drivers have theirs (`Vdrv`, same voltage);
* CLK and every quiet input are driven by the kit's sg13g2_buf_1 from an
  ideal source, as in skerro.sim's bench ("input taken from a cascaded
  stage", first paper section V); X drives 10 fF (skerro.sim's default load);
* a clock cycle of period T is precharge (CLK low) for T/2, then evaluate
  (CLK high) for T/2: at the paper's 1 GHz that is the 0.5 ns evaluate;
* a noise pulse is an ideal trapezoid straight on the input pin(s), edges
  NOISE_EDGE (0-100 %, about the 20-80 % slew sg13g2_buf_1 gives at a pin
  divided by 0.6), its width counted at half its height.

The decks:

cycle_deck  N_SWITCH cycles with A0 high in every evaluate (X switches every
            cycle), then N_IDLE cycles with every input low: the output
            event's duration, A0->X delay and the energy per cycle of both.
ani_deck    one precharge-evaluate-precharge cycle with a noise pulse on A0
            alone or on all inputs; a loop inside ngspice (alterparam) sweeps
            the amplitude in VDD/N_COARSE steps up to the first failure, then
            bisects N_BISECT times.
vil_deck    the transfer X(Vin) with CLK high (evaluate), the input ramped
            slowly (quasi-static), A0 alone (others at 0) and all inputs tied.
hold_deck   a long precharge, then evaluate with every input low for the
            whole hold window: the highest X, and the cell's supply current
            at the end of precharge and at the end of evaluate.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..cellspec import CellSpec
from ..errors import SkerroError
from ..sim.bench import DEFAULT_LOAD, DRIVER, DRIVER_SUPPLY_NET, DUT, SOURCE_RAMP, SUPPLY_NET
from ..sim.corners import Corner, model_lines, stdcell_spice

# ngspice stops some decks of the 16-input cells with "timestep too small";
# such a deck is run again with each of these option lines in turn.
RETRIES = ("", ".option reltol=1e-4", ".option trtol=1")

PAPER_PERIOD = 1e-9          # s: the first paper's 1 GHz (section V), 0.5 ns evaluate
COLUMN_SDC = ROOT / "blocks" / "column16" / "column16.sdc"
NOISE_EDGE = 50e-12          # s, 0-100 % edge of a noise pulse
N_SWITCH, N_IDLE = 4, 3      # cycles of the cycle deck
N_COARSE, N_BISECT = 10, 5   # ANI search: VDD/10 steps, then 5 halvings (VDD/320)
HOLD_PRE = 100e-9            # s of precharge before the hold window
HOLD_WINDOW = 10e-6          # s of evaluate with every input low (kit-notes: shorter misses a keeper)
HOLD_STEP = 5e-9             # s, largest step of the hold transient
VIL_T0 = 10e-9               # s: CLK rises at VIL_T0/2, the input ramp starts at VIL_T0
VIL_RATE = 1e5               # V/s input ramp (0.1 V per us): within 2 mV of 1e4 V/s on skr_dor8_lck,
                             # the slowest cell (1e7 V/s moved its VIL by 0.2 V)
VIL_TSTEP = 5e-9             # s, largest step of the ramp (0.5 mV of input)
VIL_GRID = 1e-3              # V, the transfer curve is resampled on this grid for dX/dVin
FAIL_LEVEL = 0.5             # X crossing VDD/2 is a failure (noise) / a lost hold
HOLD_LIMIT = 0.10            # X must stay below 10 % of VDD through the hold window


@dataclass(frozen=True)
class Cond:
    """Model section, supply, temperature."""
    lib: str
    vdd: float
    temp: float

    @property
    def corner(self) -> Corner:
        return Corner(f"{self.lib}_{self.vdd:g}V_{self.temp:g}C", self.lib, self.vdd, self.temp, "")

    @property
    def label(self) -> str:
        return f"{self.lib} {self.vdd:g} V {self.temp:g} C"


def column_period() -> float:
    """The column16 block's clock period (s), read from its SDC: the clock the
    block's precharge clock runs at (docs/block.md)."""
    try:
        m = re.search(r"set\s+clk_period\s+([0-9.]+)", COLUMN_SDC.read_text())
    except OSError:
        m = None
    if not m:
        raise SkerroError(f"{COLUMN_SDC}: no 'set clk_period' line")
    return float(m.group(1)) * 1e-9


def clocks() -> dict[str, float]:
    """Clock name -> period (s)."""
    return {"1GHz": PAPER_PERIOD, "column": column_period()}


def tstep(period: float) -> float:
    # 10 ps at 1 GHz: against 2 ps the ANI search moved by under 1 mV (skr_dor8_sfld)
    return period / 100


def data_inputs(spec: CellSpec) -> list[str]:
    return [p.name for p in spec.signal_pins if p.direction == "INPUT" and p.name != "CLK"]


def _head(title: str, spec: CellSpec, netlist: Path, cond: Cond, option: str) -> list[str]:
    return [f"* skerro noise: {spec.name}, {title}, {cond.label}",
            f".include {stdcell_spice()}",
            f".include {Path(netlist).resolve()}",
            *model_lines(cond.corner),
            f"Vcell {SUPPLY_NET} 0 {cond.vdd:g}",
            f"Vdrv {DRIVER_SUPPLY_NET} 0 {cond.vdd:g}"] + ([option] if option else [])


def _driven(pin: str, pwl: str) -> list[str]:
    return [f"Vsrc_{pin} src_{pin} 0 {pwl}", f"Xdrv_{pin} {pin} src_{pin} {DRIVER_SUPPLY_NET} 0 {DRIVER}"]


def _dut(spec: CellSpec, nets: dict[str, str], inst: str = DUT, supply: str = SUPPLY_NET) -> str:
    out = []
    for p in spec.pins:
        out.append(supply if p.use == "POWER" else "0" if p.use == "GROUND" else nets.get(p.name, p.name))
    return f"{inst} {' '.join(out)} {spec.name}"


def _pwl(edges: list[tuple[float, float, float]], v0: float = 0.0) -> str:
    """PWL from (start, from, to) ramps of SOURCE_RAMP."""
    pts = [(0.0, v0)]
    for t, a, b in edges:
        pts += [(t, a), (t + SOURCE_RAMP, b)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def _clock_edges(period: float, cycles: int, vdd: float) -> list[tuple[float, float, float]]:
    e = []
    for k in range(cycles):
        e += [(k * period + period / 2, 0.0, vdd), ((k + 1) * period, vdd, 0.0)]
    return e


def cycle_deck(spec: CellSpec, netlist: Path, cond: Cond, period: float, run_dir: Path,
               option: str = "") -> Path:
    v = cond.vdd
    n = N_SWITCH + N_IDLE
    L = _head(f"clocked cycles, T = {period * 1e9:g} ns", spec, netlist, cond, option)
    L += _driven("CLK", _pwl(_clock_edges(period, n, v)))
    ins = data_inputs(spec)
    L += _driven(ins[0], _pwl(_clock_edges(period, N_SWITCH, v)))
    for p in ins[1:]:
        L += _driven(p, "0")
    L += [_dut(spec, {}), f"Cload X 0 {DEFAULT_LOAD:g}",
          f".tran {tstep(period):.4g} {n * period:.6g}",
          ".control", "set filetype=binary", "run",
          f"write cycle.raw v(clk) v({ins[0].lower()}) v(x) i(vcell)", ".endc", ".end", ""]
    path = Path(run_dir) / "cycle.cir"
    path.write_text("\n".join(L))
    return path


def ani_deck(spec: CellSpec, netlist: Path, cond: Cond, period: float, mode: str,
             start: float, width: float, run_dir: Path, option: str = "") -> Path:
    """The noise search.  `start` is the pulse's half-height rise (s, the CLK
    pin's rise), `width` its half-height width.  Prints 'NZ a xmax' per run and
    'NZRESULT lo hi' (highest passing, lowest failing amplitude; hi = -1: no
    failure up to VDD)."""
    if mode not in ("one", "all"):
        raise SkerroError(f"noise mode {mode!r}: expected one or all")
    v = cond.vdd
    r = NOISE_EDGE
    ins = data_inputs(spec)
    L = _head(f"noise pulse on {'A0' if mode == 'one' else 'all inputs'}, T = {period * 1e9:g} ns",
              spec, netlist, cond, option)
    L += [".param vn=0",
          f"Vnz nz 0 PWL(0 0 {start - r / 2:.6g} 0 {start + r / 2:.6g} {{vn}} "
          f"{start + width - r / 2:.6g} {{vn}} {start + width + r / 2:.6g} 0)"]
    L += _driven("CLK", _pwl(_clock_edges(period, 1, v)))
    nets = {}
    for k, p in enumerate(ins):
        if mode == "all" or k == 0:
            nets[p] = "nz"
        else:
            L += _driven(p, "0")
    tstop = 1.5 * period
    L += [_dut(spec, nets), f"Cload X 0 {DEFAULT_LOAD:g}"]

    def one_run(indent):
        return [f"{indent}alterparam vn = $&nz_a", f"{indent}reset",
                f"{indent}tran {tstep(period):.4g} {tstop:.6g}",
                f"{indent}meas tran xm max v(x) from={start:.6g} to={tstop:.6g}",
                f"{indent}set nzx = $&xm", f"{indent}echo NZ $&nz_a $nzx", f"{indent}destroy all"]
    half = FAIL_LEVEL * v
    L += [".control", "let nz_lo = 0", "let nz_hi = -1", "let nz_k = 0",
          f"while nz_k < {N_COARSE}", "  let nz_k = nz_k + 1", f"  let nz_a = nz_k * {v / N_COARSE:.6g}",
          *one_run("  "),
          f"  if $nzx > {half:.6g}", "    let nz_hi = nz_a", "    break", "  end", "  let nz_lo = nz_a", "end",
          "if nz_hi > 0", "  let nz_j = 0", f"  while nz_j < {N_BISECT}", "    let nz_j = nz_j + 1",
          "    let nz_a = (nz_lo + nz_hi) / 2", *one_run("    "),
          f"    if $nzx > {half:.6g}", "      let nz_hi = nz_a", "    else", "      let nz_lo = nz_a", "    end",
          "  end", "end", "echo NZRESULT $&nz_lo $&nz_hi", ".endc", ".end", ""]
    path = Path(run_dir) / f"ani_{mode}.cir"
    path.write_text("\n".join(L))
    return path


def vil_deck(spec: CellSpec, netlist: Path, cond: Cond, vdds: list[float], run_dir: Path,
             option: str = "") -> Path:
    """Two instances on one input source: `xone` (A0 = vin, the other inputs
    at 0) and `xall` (every input = vin).  CLK rises at VIL_T0 / 2, then vin
    ramps 0 -> VDD at VIL_RATE: a quasi-static transfer curve that stays on the
    branch a domino is on (X low, keeper on) until that branch ends.  (A DC
    sweep does not: ngspice's DC sweep jumped to the X-high solution of this
    bistable circuit with D still at 0.97 VDD.)  One run per supply
    (alterparam); writes vil_<k>.raw."""
    ins = data_inputs(spec)
    L = _head("transfer X(Vin), CLK high, input ramped", spec, netlist, cond, option)
    L += [".param vv=1", "Vcell2 vcell_v 0 {vv}",
          f"Vclk CLK 0 PWL(0 0 {VIL_T0 / 2:g} 0 {VIL_T0 / 2 + SOURCE_RAMP:g} {{vv}})",
          f"Vin vin 0 PWL(0 0 {VIL_T0:g} 0 {{{VIL_T0:g} + vv / {VIL_RATE:g}}} {{vv}})"]
    L.append(_dut(spec, {**{p: "0" for p in ins}, ins[0]: "vin", "X": "x_one"}, "xone", "vcell_v"))
    L.append(_dut(spec, {**{p: "vin" for p in ins}, "X": "x_all"}, "xall", "vcell_v"))
    L += [".control", "set filetype=binary"]
    for k, v in enumerate(vdds):
        t1 = VIL_T0 + v / VIL_RATE
        L += [f"alterparam vv = {v:g}", "reset", f"tran {VIL_TSTEP:g} {t1:.6g}",
              f"write vil_{k}.raw v(vin) v(x_one) v(x_all)", "destroy all"]
    L += [".endc", ".end", ""]
    path = Path(run_dir) / "vil.cir"
    path.write_text("\n".join(L))
    return path


def hold_deck(spec: CellSpec, netlist: Path, cond: Cond, run_dir: Path, option: str = "",
              window: float = HOLD_WINDOW) -> Path:
    if window < HOLD_WINDOW:
        raise SkerroError(f"hold window {window * 1e6:g} us: at least {HOLD_WINDOW * 1e6:g} us "
                          "(a shorter one misses a missing keeper at mos_tt)")
    v = cond.vdd
    t1 = HOLD_PRE + window
    L = _head(f"hold {window * 1e6:g} us, every input low", spec, netlist, cond, option)
    L += _driven("CLK", _pwl([(HOLD_PRE, 0.0, v)]))
    for p in data_inputs(spec):
        L += _driven(p, "0")
    L += [_dut(spec, {}), f"Cload X 0 {DEFAULT_LOAD:g}",
          f".tran {HOLD_STEP:g} {t1:.6g}",
          f".meas tran xmax max v(x) from={HOLD_PRE:.6g} to={t1:.6g}",
          f".meas tran i_pre avg i(vcell) from={HOLD_PRE / 2:.6g} to={HOLD_PRE * 0.99:.6g}",
          f".meas tran i_eval avg i(vcell) from={t1 - 1e-6:.6g} to={t1:.6g}",
          ".end", ""]
    path = Path(run_dir) / "hold.cir"
    path.write_text("\n".join(L))
    return path
