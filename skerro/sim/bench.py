"""The SPICE bench around one cell: drivers, load, supplies, one transient.

Every vector of a cell runs in ONE ngspice transient per corner: vector k
occupies [k*PERIOD, (k+1)*PERIOD).  Stated conditions:

* Inputs: an ideal source ramps 0 <-> VDD in SOURCE_RAMP (0-100 %) starting
  EDGE after the vector's start and drives the cell pin through the kit's
  sg13g2_buf_1, so the pin sees a kit cell's own edge and the pin's
  capacitance loads a real driver (the measured 20-80 % slew at the pins is
  printed with the results).  The drivers have their own supply, so the
  energy figure is the cell's alone.
* Output: each output pin drives `load` farads to ground (default 10 fF).
* Strobe: outputs are read STROBE after the vector's start, as logic at
  10 % / 90 % of VDD (of the stated swing for a reduced-swing output).
* The cell's VDD comes from its own source `Vcell`; the energy of a vector
  is the integral of VDD * I(Vcell) over its period.
"""
from __future__ import annotations

from pathlib import Path

from ..cellspec import CellSpec
from ..errors import SkerroError
from .corners import Corner, model_lines, stdcell_spice
from .vectors import SimVector

PERIOD = 2.0e-9          # s, one vector
EDGE = 0.1e-9            # s, source edge starts this long after the vector's start
SOURCE_RAMP = 50e-12     # s, ideal source ramp 0-100 % into the sg13g2_buf_1 driver
STROBE = 1.9e-9          # s after the vector's start
TSTEP = 20e-12        # s, transient step and maximum step: against 2 ps, delays within 0.5 ps,
                      # energy within 0.2 %, four times faster (measured on skr_dor8_ftd)
DEFAULT_LOAD = 10e-15    # F on each output
DRIVER = "sg13g2_buf_1"  # kit cell that drives every input pin

SUPPLY_NET = "vdd_cell"
DRIVER_SUPPLY_NET = "vdd_drv"
DUT = "xdut"


def net(pin: str, spec: CellSpec) -> str:
    """Bench net of a cell pin: signal pins keep their name, supplies map to the bench's."""
    p = next(p for p in spec.pins if p.name == pin)
    if p.use == "POWER":
        return SUPPLY_NET
    if p.use == "GROUND":
        return "0"
    return pin


def probe(node: str, spec: CellSpec) -> str:
    """Raw-file name of a node: a pin's bench net, or an inner net of the cell instance."""
    names = {p.name.upper(): p.name for p in spec.pins}
    if node.upper() in names:
        return f"v({net(names[node.upper()], spec)})".lower()
    return f"v({DUT}.{node})".lower()


def _pwl(values: list[str], vdd: float) -> str:
    pts = [(0.0, vdd if values[0] == "1" else 0.0)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t0 = k * PERIOD + EDGE
            a = vdd if values[k - 1] == "1" else 0.0
            b = vdd if values[k] == "1" else 0.0
            pts += [(t0, a), (t0 + SOURCE_RAMP, b)]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in pts)


def write_deck(spec: CellSpec, netlist: Path, vectors: list[SimVector], corner: Corner,
               load: float, run_dir: Path, probes: list[str], reltol: float | None = None,
               pin_currents: bool = False, trtol: float | None = None) -> Path:
    """Write run_dir/bench.cir; the raw file it writes is run_dir/bench.raw.

    pin_currents: a 0 V source between each driver and its pin, saved as
    i(vpin_<pin>) (the charge into the pin: input capacitance, clock energy)."""
    ins = [p.name for p in spec.signal_pins if p.direction.upper() == "INPUT"]
    outs = [p.name for p in spec.signal_pins if p.direction.upper() == "OUTPUT"]
    for v in vectors:
        bad = [n for n in ins if v.inputs.get(n) not in ("0", "1")]
        if bad:
            raise SkerroError(f"{spec.name}: vector {v.index} gives {bad} no 0/1 value")
    tstop = len(vectors) * PERIOD
    L = [f"* skerro bench: {spec.name} at {corner.name} ({corner.lib}, {corner.vdd:g} V, {corner.temp:g} C)",
         f".include {stdcell_spice()}",
         f".include {Path(netlist).resolve()}",
         *model_lines(corner),
         f"Vcell {SUPPLY_NET} 0 {corner.vdd:g}",
         f"Vdrv {DRIVER_SUPPLY_NET} 0 {corner.vdd:g}"]
    for n in ins:
        L.append(f"Vsrc_{n} src_{n} 0 PWL({_pwl([v.inputs[n] for v in vectors], corner.vdd)})")
        if pin_currents:
            L.append(f"Xdrv_{n} drv_{n} src_{n} {DRIVER_SUPPLY_NET} 0 {DRIVER}")
            L.append(f"Vpin_{n} drv_{n} {n} 0")
        else:
            L.append(f"Xdrv_{n} {n} src_{n} {DRIVER_SUPPLY_NET} 0 {DRIVER}")
    L.append(f"{DUT} " + " ".join(net(p.name, spec) for p in spec.pins) + f" {spec.name}")
    for o in outs:
        L.append(f"Cload_{o} {o} 0 {load:.6g}")
    # reltol: see simulate_netlist (a retry with a tighter tolerance).
    L += ([f".option reltol={reltol:g}"] if reltol else []) + ([f".option trtol={trtol:g}"] if trtol else []) + [
          f".tran {TSTEP:.6g} {tstop:.6g}",
          ".control",
          "set filetype=binary",
          "run",
          "write bench.raw " + " ".join(probes + ["i(vcell)"]
                                        + ([f"i(vpin_{n})".lower() for n in ins] if pin_currents else [])),
          ".endc",
          ".end", ""]
    path = Path(run_dir) / "bench.cir"
    path.write_text("\n".join(L))
    return path


def write_dc_deck(spec: CellSpec, netlist: Path, corner: Corner, run_dir: Path) -> Path:
    """Operating point of a cell with no output: its supply current (the DC test)."""
    L = [f"* skerro DC test: {spec.name} at {corner.name}",
         f".include {Path(netlist).resolve()}",
         *model_lines(corner),
         f"Vcell {SUPPLY_NET} 0 {corner.vdd:g}"]
    for p in spec.signal_pins:          # inputs of a cell without outputs are tied low
        L.append(f"Rtie_{p.name} {p.name} 0 1")
    L.append(f"{DUT} " + " ".join(net(p.name, spec) for p in spec.pins) + f" {spec.name}")
    L += [".control", "op", "print i(vcell)", ".endc", ".end", ""]
    path = Path(run_dir) / "dc.cir"
    path.write_text("\n".join(L))
    return path
