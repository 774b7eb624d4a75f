"""skr_hitlat_x1: hit latch, set by HIT, cleared by RD, set-dominant.

Two cross-coupled NOR2 gates and an output inverter: QB = !(HIT | Y),
Y = !(QB | RD), Q = !QB.  Q = HIT | (Q & !RD).

HIT wins when both are high: while HIT is high the NOR gate it drives holds
QB low whatever RD does, so Q stays 1.  A read that overlaps a hit can
therefore never clear that hit while it is still asserted: if HIT outlasts RD
the hit is still in the latch for the next read, and a pixel's HIT comes
through the pulse stretcher, which keeps it high longer than a read pulse is
allowed to last.  The clear can only remove hits whose HIT has already ended,
i.e. hits the read has seen.  Both falling together is a race; the timing
check in the model marks it.
"""
from skerro.cellspec import CellSpec, Device, Pin, SUPPLY_PINS
from skerro.layout.static import Diff, Gate, static_layout
from skerro.verilog import evaluate, parse_function

NEXT = parse_function("HIT | (S & !RD)")      # S: the stored value


def reference(seq):
    """Python model of the latch (3-valued), as the Verilog model computes it."""
    q, out = "x", []
    for v in seq:
        q = evaluate(NEXT, {"HIT": v["HIT"], "RD": v["RD"], "S": q})
        out.append({"Q": q})
    return out


def vectors():
    """Every state and control input, one input changing at a time: clear, set,
    hold, clear, set, both high (HIT wins), HIT falls first (cleared), RD rises
    first then HIT (set), RD falls first (kept)."""
    walk = ["01", "00", "10", "00", "01", "00", "10", "11", "01", "00",
            "01", "11", "10", "00", "10", "11", "10", "00"]
    return [{"HIT": w[0], "RD": w[1]} for w in walk]


VERILOG = {
    "body": """
// HIT sets, RD clears; HIT wins while both are high: Q = HIT | (Q & !RD).
reg q;
always @(HIT or RD)
    q = HIT | (q & ~RD);
// HIT or RD held from time 0: apply it once every time-0 assignment is done
// (the always block may start after the testbench's initial values are set).
initial #0 q = HIT | (q & ~RD);
assign Q = q;
""",
    "specify": """
(HIT => Q) = (0.05, 0.05);
(RD => Q) = (0.05, 0.05);
// HIT falling near RD's fall is a race (cleared before the window, kept after)
$setup(HIT, negedge RD, 0.0);
$hold(negedge RD, HIT, 0.0);
$width(posedge HIT, 0.0);
$width(posedge RD, 0.0);
""",
    "arcs": [("HIT", "Q"), ("RD", "Q")],
}

CELL = CellSpec(
    name="skr_hitlat_x1",
    summary="Hit latch: HIT sets, RD clears, HIT wins when both are high",
    pins=[Pin("HIT", "INPUT"), Pin("RD", "INPUT"), Pin("Q", "OUTPUT")] + SUPPLY_PINS,
    function="",
    devices=[
        # QB = !(HIT | Y); HIT's PMOS sits at the output so QB's stack node is precharged by Y
        Device("HAP", "p", d="HX", g="Y", s="VDD", w=0.42),
        Device("HBP", "p", d="QB", g="HIT", s="HX", w=0.42),
        Device("HAN", "n", d="QB", g="HIT", s="VSS", w=0.30),
        Device("HBN", "n", d="QB", g="Y", s="VSS", w=0.30),
        # Y = !(QB | RD)
        Device("RAP", "p", d="RX", g="RD", s="VDD", w=0.42),
        Device("RBP", "p", d="Y", g="QB", s="RX", w=0.42),
        Device("RAN", "n", d="Y", g="QB", s="VSS", w=0.30),
        Device("RBN", "n", d="Y", g="RD", s="VSS", w=0.30),
        # Q = !QB
        Device("QP", "p", d="Q", g="QB", s="VDD", w=0.60),
        Device("QN", "n", d="Q", g="QB", s="VSS", w=0.30),
    ],
    notes={"verilog": VERILOG, "vectors": vectors, "reference": reference},
)


# Two NOR2 islands (the PMOS stacks share uncontacted diffusion) and the inverter.
COLUMNS = [
    # Y = !(QB | RD)
    Diff(n="VSS", p="VDD"), Gate(n="RBN", p="RAP"), Diff(n="Y", p="RX", pc=False),
    Gate(n="RAN", p="RBP"), Diff(n="VSS", p="Y"),
    # QB = !(HIT | Y), then Q = !QB
    Diff(n="VSS", p="QB"), Gate(n="HAN", p="HBP"), Diff(n="QB", p="HX", pc=False),
    Gate(n="HBN", p="HAP"), Diff(n="VSS", p="VDD"), Gate(n="QN", p="QP"), Diff(n="Q", p="Q"),
]


def layout(cl):
    static_layout(cl, COLUMNS)


def arcs(spec):
    """Liberty arcs of the set-dominant SR latch.

    HIT -> Q rise from the cleared state, RD -> Q fall from the set state,
    both asynchronous.  The race of HIT's fall against RD's fall (both high,
    Q = 1) is the constraint: hold_falling is how long after RD falls HIT
    must stay for the hit to be kept.  Timing point of every arc: the 50 %
    crossing at the HIT and RD pins.
    """
    from skerro.char.arcs import (CellArcs, ConstraintArc, ConstraintStim, DelayArc, HiddenPower,
                                  LeakState, PulseStim, Sequence)
    cleared = ("HIT=0 RD=1", "RD=0")
    is_set = ("HIT=0 RD=1", "RD=0", "HIT=1", "HIT=0")
    delays = [
        DelayArc("Q", "HIT", {"rise": Sequence((*cleared, "HIT=1"))},
                 timing_type="preset", sense="positive_unate"),
        DelayArc("Q", "RD", {"fall": Sequence((*is_set, "RD=1"))},
                 timing_type="clear", sense="negative_unate"),
    ]
    both = ("HIT=0 RD=1", "RD=0", "HIT=1", "RD=1")       # Q = 1, both high
    # Only the side of the race that can lose a hit is a Liberty constraint: HIT
    # must stay high hold_falling after RD falls for the hit to be kept.  On the
    # other side (HIT falling just before RD) the worst case is a hit read twice;
    # its pass/fail boundary is not monotonic in the two slews (the clear is a
    # pulse-width race inside the NOR pair), so a table of it would mislead.
    constraints = [
        ConstraintArc("HIT", "RD", "non_seq_hold_falling",
                      {"fall": ConstraintStim(both, "fall", "Q", "1", "after")}),
    ]
    leakage = [
        LeakState("!HIT & !RD & !Q", cleared, "Q=0"),
        LeakState("!HIT & !RD & Q", is_set, "Q=1"),
        LeakState("HIT & !RD", (*cleared, "HIT=1"), "Q=1"),
        LeakState("!HIT & RD", ("HIT=0 RD=1",), "Q=0"),
        LeakState("HIT & RD", both, "Q=1"),
    ]
    # A set/reset latch, as the kit writes its set/reset flip-flops: HIT presets,
    # RD clears, and with both high Q = 1 (set-dominant: clear_preset_var1 H).
    # No clock: HIT -> Q is a preset arc, RD -> Q a clear arc, and the race of
    # the two falling edges a non_seq_hold_falling constraint (the kit's
    # non_seq_* between SET_B and RESET_B).  `enable` and `data_in` both HIT
    # state the same set once more (while HIT is high the latch is open to a 1):
    # Yosys reads a Liberty latch as a whitebox (ORFS synthesis: read_liberty -wb)
    # only with both, and refuses clear and preset alone.
    group = ('latch (IQ,IQN) {\n  clear : "RD";\n  data_in : "HIT";\n  enable : "HIT";\n  preset : "HIT";\n'
             '  clear_preset_var1 : H;\n  clear_preset_var2 : L;\n}',)
    # the shortest HIT pulse that sets Q, the shortest RD pulse that clears it
    pulses = [PulseStim("HIT", "high", cleared, "Q", "1"), PulseStim("RD", "high", is_set, "Q", "0")]
    # the edges that move no output: their energy and the other half of the pin capacitances
    hidden = [HiddenPower("HIT", {"fall": Sequence((*cleared, "HIT=1", "HIT=0"))}),
              HiddenPower("RD", {"fall": Sequence(("HIT=0 RD=1", "RD=0"))})]
    return CellArcs(delays=delays, constraints=constraints, leakage=leakage, hidden=hidden,
                    functions={"Q": "IQ"}, liberty_groups=group, model=reference,
                    pulses=pulses)
