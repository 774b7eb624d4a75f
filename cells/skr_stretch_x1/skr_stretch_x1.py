"""skr_stretch_x1: pulse stretcher, X rises with A and falls a stated time after A falls.

Three skewed inverters and an output inverter.  Each skewed stage has a strong
device for the edge that follows A's rise and a long, narrow device for the
edge that follows A's fall, so a short pulse on A (100 ps) passes at once and
its end is delayed three times.  Only the kit's sg13_lv devices: the delay is
the weak devices' current into the next stage's gate and drain capacitance.
"""
from skerro.cellspec import CellSpec, Device, Pin, SUPPLY_PINS
from skerro.layout.static import Diff, Gate, static_layout

WEAK_W, WEAK_L = 0.15, 1.20
# The stretch (ns): X stays high this long after A falls, measured on the
# extracted netlist (klayout-pex RC) with a 100 ps pulse on A (30 ps edges) and
# 5 fF on X; the schematic alone gives 1.1 / 1.7 / 3.1.
STRETCH_NS = {"typ": 2.6, "slow": 4.5, "fast": 1.6}
STRETCH_MIN_NS = 1.5     # stated: X high at least this long after A falls, every corner
STRETCH_MAX_NS = 5.0     # stated: X low by this long after A falls, every corner
MIN_PULSE_NS = 0.1       # shortest pulse on A the stretch is stated for

# The model is read once a vector period, the period of skerro sim's bench,
# so the model and the SPICE run see the same times after A falls.
from skerro.sim.bench import PERIOD as _SIM_PERIOD  # noqa: E402
STEP_NS = round(_SIM_PERIOD * 1e9, 6)


# The model's window is the characterized stretch, not a stated figure: the
# A -> X cell_fall of the fast and the slow Liberty (lib/skerro_<corner>.lib)
# at skerro.verilog_timing's stated table point; `skerro build` writes them
# into the model (tokens @HOLD_MIN@ / @HOLD_MAX@).
HOLD_ARCS = {"HOLD_MIN": ("X", "A", "cell_fall", "fast"), "HOLD_MAX": ("X", "A", "cell_fall", "slow")}


def hold_window() -> tuple[float, float]:
    """(X surely high until, X surely low from) ns after A falls, rounded as the model writes them."""
    from skerro.verilog_timing import arc_delay
    return tuple(round(arc_delay("skr_stretch_x1", *HOLD_ARCS[k]), 4) for k in ("HOLD_MIN", "HOLD_MAX"))


def reference(seq, step=STEP_NS):
    """X = 1 while A is high and until the fast corner's characterized stretch
    after it falls, unknown until the slow corner's (the corner decides where),
    then 0; each vector is read `step` ns after it is applied, as the model is."""
    hold_min, hold_max = hold_window()
    out, prev, t0, before = [], None, 0.0, "x"
    for k, v in enumerate(seq):
        a = v["A"]
        if a == "0":
            if prev != "0":                      # A fell (or starts low): the window opens
                t0, before = k * step, ("1" if prev == "1" else "x")
            t = (k + 1) * step - t0
            x = "0" if t >= hold_max else ("x" if t >= hold_min else before)
        else:
            x = "1" if a == "1" else "x"
        out.append({"X": x})
        prev = a
    return out


def vectors():
    """A low, then two pulses, each fall held low until past the slow stretch."""
    hold = int(hold_window()[1] // STEP_NS) + 1
    walk = "0" * hold + ("1" + "0" * hold) * 2 + "11" + "0" * hold
    return [{"A": a} for a in walk]


VERILOG = {
    "body": f"""
// X rises with A; after A falls X stays 1 for @HOLD_MIN@ ns (fast corner), is
// unknown until @HOLD_MAX@ ns (slow corner) and is 0 from then on: the A -> X
// cell_fall of the fast and slow Liberty at the stated lookup point.  gen counts
// A's changes: a window event of an earlier fall is dropped.
reg x_;
/* verilator lint_off PROCASSINIT */
reg [31:0] gen = 32'd0;
reg [31:0] tmin = 32'd0;
reg [31:0] tmax = 32'd0;
/* verilator lint_on PROCASSINIT */
/* verilator lint_off ASSIGNDLY */
always @(A) begin
    gen = gen + 32'd1;
    if (A === 1'b1) x_ = 1'b1;
    else if (A === 1'b0) begin
        tmin <= #(@HOLD_MIN@) gen;
        tmax <= #(@HOLD_MAX@) gen;
    end else x_ = 1'bx;
end
/* verilator lint_on ASSIGNDLY */
// A held high from time 0: X follows once every time-0 assignment is done.
initial #0 if (A === 1'b1) x_ = 1'b1;
always @(tmin) if (tmin == gen && x_ !== 1'b0) x_ = 1'bx;
always @(tmax) if (tmax == gen) x_ = 1'b0;
assign X = x_;
""",
    "specify": f"""
(A => X) = (0.05, 0.05);
$width(posedge A, {MIN_PULSE_NS});
""",
    "arcs": [("A", "X")],
    # the body times X's fall itself: the path (if (A) (A => X)) gives A's rise only
    "edge_only": {("A", "X"): "posedge"},
    "liberty": HOLD_ARCS,
}

CELL = CellSpec(
    name="skr_stretch_x1",
    summary="Pulse stretcher: X high from A's rise until a stated time after A's fall",
    pins=[Pin("X", "OUTPUT"), Pin("A", "INPUT")] + SUPPLY_PINS,
    function="A",
    devices=[
        Device("S1P", "p", d="N1", g="A", s="VDD", w=WEAK_W, l=WEAK_L),
        Device("S1N", "n", d="N1", g="A", s="VSS", w=0.42),
        Device("S2P", "p", d="N2", g="N1", s="VDD", w=0.84),
        Device("S2N", "n", d="N2", g="N1", s="VSS", w=WEAK_W, l=WEAK_L),
        Device("S3P", "p", d="N3", g="N2", s="VDD", w=WEAK_W, l=WEAK_L),
        Device("S3N", "n", d="N3", g="N2", s="VSS", w=0.42),
        Device("OP", "p", d="X", g="N3", s="VDD", w=0.84),
        Device("ON", "n", d="X", g="N3", s="VSS", w=0.42),
    ],
    notes={"verilog": VERILOG, "vectors": vectors, "reference": reference, "vector_step_ns": STEP_NS,
           "stretch_ns": STRETCH_NS, "stretch_min_ns": STRETCH_MIN_NS, "stretch_max_ns": STRETCH_MAX_NS,
           "min_pulse_ns": MIN_PULSE_NS},
)


# Each long (weak) gate shares its column with a gate of the other row, so
# the long columns are paid for once.
COLUMNS = [
    Diff(n="N1", p="N2"), Gate(n="S1N", p="S2P"), Diff(n="VSS", p="VDD"),
    Gate(n="S2N", p="S1P"), Diff(n="N2", p="N1"),
    Diff(n="N3", p="X"), Gate(n="S3N", p="OP"), Diff(n="VSS", p="VDD"),
    Gate(n="ON", p="S3P"), Diff(n="X", p="N3"),
]


def layout(cl):
    static_layout(cl, COLUMNS)


def arcs(spec):
    """The default A -> X arcs, and A's minimum high pulse: the shortest one
    whose rise still brings X to 90 % of VDD (then the stretch holds it)."""
    from skerro.char.arcs import PulseStim, combinational_arcs
    a = combinational_arcs(spec)
    a.pulses = [PulseStim("A", "high", ("A=0",), "X", "1", "reach")]
    return a
