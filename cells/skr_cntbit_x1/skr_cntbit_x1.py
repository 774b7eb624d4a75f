"""skr_cntbit_x1: toggle counter bit with asynchronous reset, parallel load and shift stage.

Count stage: the six-NAND edge-triggered flip-flop (three NAND latches),
clocked by T with D = QN, so the bit toggles on every rising edge of T; RST
high forces Q = 0 at once whatever T does, and leaves the input latch at rest
so that RST may fall while T is high without a toggle.  Shift stage: the same
flip-flop clocked by SCK, without reset, whose D is Q while LD is high (load)
and SI while LD is low (shift); SO is its output.  Only NAND gates and two
inverters, every gate a joined NMOS/PMOS pair: no clock inverters, no
transmission gates.

Eight bits chained Q -> T (next bit) form a ripple counter; chained SO -> SI
(common LD, SCK) they form the read-out shift register, which loads and shifts
while the counter keeps counting.  Chained Q -> T the bits count down (each
rising edge of a bit's Q is a borrow into the next bit), so after n hits from
reset the eight bits read (-n) mod 256; the read-out negates once.

Timing reference points: Q from the rising edge of T and from the rising edge
of RST; RST recovery and removal against the rising edge of T; LD and SI setup
and hold against the rising edge of SCK; with LD high the count is sampled at
that SCK edge, so the last rising edge of T must lead it by T->Q plus the
setup of the shift stage's D; SO from the rising edge of SCK.
"""
from skerro.cellspec import CellSpec, Device, Pin, SUPPLY_PINS
from skerro.layout.static import Diff, Gate, static_layout

N, P = "n", "p"
INV = {"0": "1", "1": "0"}


def _rose(last, now):
    """'1' for a rising edge, 'x' for a possible one, '' for none."""
    if last == "0" and now == "1":
        return "1"
    if (last == "x" and now == "1") or (last == "0" and now == "x"):
        return "x"
    return ""


def reference(seq):
    """Python model (3-valued), as the Verilog model computes it."""
    q = so = t_last = k_last = "x"
    out = []
    for v in seq:
        q_old = q
        if v["RST"] == "1":
            q = "0"
        elif v["RST"] != "0":
            q = "x"
        else:
            edge = _rose(t_last, v["T"])
            if edge == "1":
                q = INV.get(q, "x")
            elif edge == "x":
                q = "x"
        edge = _rose(k_last, v["SCK"])
        if edge == "1":
            ld, si = v["LD"], v["SI"]
            so = q_old if ld == "1" else si if ld == "0" else (q_old if q_old == si else "x")
            so = so if so in "01" else "x"
        elif edge == "x":
            so = "x"
        t_last, k_last = v["T"], v["SCK"]
        out.append({"Q": q, "SO": so})
    return out


def vectors():
    """Reset, count (T rises toggle, T falls hold), load with T low and shift
    with T high (so a swap of LD and T shows), reset with T high and low (no
    toggle while reset, none on its release), LD and SI changing while SCK is
    high and on SCK's fall (no effect), counting between shifts, a reset
    between shifts (SO unaffected).  One input changes a vector."""
    state = {"T": "0", "RST": "1", "LD": "0", "SI": "0", "SCK": "0"}
    walk = []

    def step(**kw):
        state.update(kw)
        walk.append(dict(state))
    step()                                   # reset
    step(SCK="1"); step(SCK="0")             # shift SI = 0 in: SO known from here
    step(RST="0")
    step(T="1"); step(T="0")                 # count: Q 0 -> 1, T back low
    step(LD="1"); step(SCK="1")              # load Q = 1 with T low
    step(SCK="0"); step(LD="0")
    step(T="1")                              # Q 1 -> 0, T stays high
    step(SI="1"); step(SCK="1")              # shift SI = 1 in with T high
    step(SCK="0")
    step(T="0"); step(T="1")                 # Q 0 -> 1
    step(RST="1"); step(T="0"); step(T="1")  # reset with T high, T toggles in reset
    step(RST="0"); step(T="0"); step(T="1")  # release with T high: no toggle; then 0 -> 1
    step(LD="1"); step(SCK="1")              # load Q = 1
    step(LD="0"); step(SI="0")               # LD and SI change while SCK is high: no effect
    step(SCK="0")
    step(SCK="1"); step(SCK="0")             # shift SI = 0 in
    step(T="0"); step(T="1")                 # Q 1 -> 0
    step(LD="1"); step(SCK="1"); step(SCK="0")   # load Q = 0
    step(SI="1"); step(T="0"); step(T="1")   # Q 0 -> 1 (SI ignored while LD is high)
    step(SCK="1")                            # load Q = 1
    step(LD="0"); step(SCK="0"); step(SCK="1")   # shift SI = 1
    step(RST="1"); step(SCK="0")             # reset leaves SO alone
    step(SI="0"); step(SCK="1"); step(SCK="0")   # shift 0
    step(RST="0"); step(T="0")
    return walk


VERILOG = {
    "body": """
// Count: Q toggles on each rising edge of T; RST high forces Q = 0 at once.
// Shift: on each rising edge of SCK, SO takes Q (LD high) or SI (LD low).
reg q, so, t_last, k_last;
always @(T or RST) begin
    if (RST === 1'b1) q = 1'b0;
    else if (RST !== 1'b0) q = 1'bx;
    else if (t_last === 1'b0 && T === 1'b1) q = ~q;
    else if ((t_last === 1'bx && T === 1'b1) || (t_last === 1'b0 && T === 1'bx)) q = 1'bx;
    t_last = T;
end
always @(SCK) begin
    if (k_last === 1'b0 && SCK === 1'b1)
        so = (LD === 1'b1) ? q : (LD === 1'b0) ? SI : ((q === SI) ? q : 1'bx);
    else if ((k_last === 1'bx && SCK === 1'b1) || (k_last === 1'b0 && SCK === 1'bx))
        so = 1'bx;
    k_last = SCK;
end
// A reset held from time 0 gives no event the always blocks are sure to see
// (their start races the testbench's initial values): once every time-0
// assignment is done (zero delay), take the levels as they are, without an edge.
initial begin
    #0;
    if (RST === 1'b1) q = 1'b0;
    t_last = T;
    k_last = SCK;
end
assign Q = q;
assign SO = so;
""",
    "specify": """
(T => Q) = (0.05, 0.05);
(RST => Q) = (0.05, 0.05);
(SCK => SO) = (0.05, 0.05);
// reset release against the count clock
$recovery(negedge RST, posedge T, 0.0);
$removal(negedge RST, posedge T, 0.0);
// load select and shift data against the shift clock
$setup(LD, posedge SCK, 0.0);
$hold(posedge SCK, LD, 0.0);
$setup(SI, posedge SCK, 0.0);
$hold(posedge SCK, SI, 0.0);
$width(posedge T, 0.0);
$width(negedge T, 0.0);
$width(posedge SCK, 0.0);
$width(negedge SCK, 0.0);
$width(posedge RST, 0.0);
""",
    "arcs": [("T", "Q"), ("RST", "Q"), ("SCK", "SO")],
}


def _d(name, kind, d, g, s, w):
    return Device(name, kind, d=d, g=g, s=s, w=w)


WN2, WN3, WP = 0.42, 0.54, 0.62     # NAND2 / NAND3 NMOS, all PMOS (contacts on the 2.52 track)


def _nand(out, ins, wn, tag):
    """A NAND gate: PMOS in parallel, NMOS in series (ins[0] next to the output)."""
    devs = [_d(f"{tag}P{k}", P, out, a, "VDD", WP) for k, a in enumerate(ins)]
    nodes = [out] + [f"{tag}X{k}" for k in range(1, len(ins))] + ["VSS"]
    devs += [_d(f"{tag}N{k}", N, nodes[k], a, nodes[k + 1], wn) for k, a in enumerate(ins)]
    return devs


def _gate(out, ins, tag):
    """Devices of a gate of GATES: one input is an inverter, more a NAND."""
    if len(ins) == 1:
        return [_d(f"{tag}P", P, out, ins[0], "VDD", WP), _d(f"{tag}N", N, out, ins[0], "VSS", WN2)]
    return _nand(out, ins, WN3 if len(ins) == 3 else WN2, tag)


# The gates left to right (output, inputs with the first next to the output,
# device-name tag); two neighbours share a supply column.  The order keeps at
# most five signals side by side between gates (it was searched for the
# fewest nets crossing any gap; the router needs that more than anything).
# Count flip-flop (clock T): the six-NAND edge-triggered flip-flop with D = QN;
# RB low forces C2 = C4 = QN = 1, so Q = 0 and the input latch rests.
# Load select DD = LD ? Q : SI.  Shift flip-flop (clock SCK): the same six-NAND
# flip-flop without reset, D = DD.
GATES = [
    ("RB", ["RST"], "RB"), ("C1", ["C2", "C4"], "C1"),
    ("C2", ["C1", "RB", "T"], "C2"), ("C3", ["C2", "C4", "T"], "C3"),
    ("C4", ["C3", "QN", "RB"], "C4"), ("QN", ["Q", "C3", "RB"], "CN"),
    ("Q", ["C2", "QN"], "CQ"), ("LA", ["LD", "Q"], "LA"),
    ("LB", ["LD"], "LB"), ("LS", ["SI", "LB"], "LS"),
    ("DD", ["LS", "LA"], "DD"), ("S4", ["S3", "DD"], "S4"),
    ("SN", ["SO", "S3"], "SN"), ("SO", ["S2", "SN"], "SO"),
    ("S3", ["S4", "S2", "SCK"], "S3"), ("S1", ["S4", "S2"], "S1"),
    ("S2", ["S1", "SCK"], "S2"),
]


CELL = CellSpec(
    name="skr_cntbit_x1",
    summary="Toggle counter bit (rising T) with async reset, parallel load into a shift stage (SCK)",
    pins=[Pin("Q", "OUTPUT"), Pin("SO", "OUTPUT"), Pin("T", "INPUT"), Pin("RST", "INPUT"), Pin("LD", "INPUT"),
          Pin("SI", "INPUT"), Pin("SCK", "INPUT")] + SUPPLY_PINS,
    function="",
    devices=[d for g in GATES for d in _gate(*g)],
    notes={"verilog": VERILOG, "vectors": vectors, "reference": reference,
           # T and SI are wired from the neighbouring bit's Q and SO at another
           # level: Metal2 kept for two Metal3 tracks (template.pin_metal2_clear);
           # with one, both column16 routes spent most of their time on spacing
           # violations and shorts at exactly these pins
           "metal3_tracks": {"T": 2, "SI": 2}},
)


def _block(out, ins, tag):
    """Columns of one gate, output end first, ending on a shared VSS/VDD column.
    NAND2: PMOS VDD-a-Y-b-VDD so that both ends of the gate are supply strips on
    the P side; NAND3 and the inverter: Y-a-VDD-b-Y-c-VDD."""
    if len(ins) == 1:                             # inverter
        return [Diff(n=out, p=out), Gate(n=f"{tag}N", p=f"{tag}P"), Diff(n="VSS", p="VDD")]
    k = len(ins)
    cols = [Diff(n=out, p=out if k == 3 else "VDD")]
    for i in range(k):
        cols.append(Gate(n=f"{tag}N{i}", p=f"{tag}P{i}"))
        if i < k - 1:
            p = ("VDD" if i % 2 == 0 else out) if k == 3 else out
            cols.append(Diff(n=f"{tag}X{i + 1}", p=p, nc=False))
    cols.append(Diff(n="VSS", p="VDD"))
    return cols


def _island(a, b):
    """Two gates back to back on one shared VSS/VDD column."""
    return _block(*a) + _block(*b)[::-1][1:]


COLUMNS = []
for _k in range(0, len(GATES) - 1, 2):
    COLUMNS += _island(GATES[_k], GATES[_k + 1])
if len(GATES) % 2:
    COLUMNS += _block(*GATES[-1])


def layout(cl):
    # columns 0.05 um further in than the template's edge margin: the route the
    # default placement gives (with the grid-independent pin bars) made
    # klayout-pex's resistance network cut net RB (880 MOhm across one Metal2
    # polygon), so the extracted netlist did not count
    static_layout(cl, COLUMNS, edge=0.38)


def arcs(spec):
    """Liberty arcs of the two flip-flops.

    Count stage: T -> Q (rising_edge, both output edges), RST -> Q (clear),
    RST's recovery and removal against T's rise.  Shift stage: SCK -> SO
    (rising_edge), SI's and LD's setup and hold against SCK's rise.  Every
    timing point is the 50 % crossing at the cell's pins.  The count sampled
    by a load (Q into the shift stage) is internal: it has no pin to constrain,
    so its requirement (the last T rise leads SCK's rise by T->Q plus SI's
    setup) is stated in the datasheet instead.
    """
    from skerro.char.arcs import (CellArcs, ConstraintArc, ConstraintStim, DelayArc, HiddenPower,
                                  LeakState, PulseStim, Sequence)
    rst = "T=0 RST=1 LD=0 SI=0 SCK=0"
    counted = (rst, "RST=0", "T=1", "T=0")                 # Q = 1, T low
    so0 = (rst, "SCK=1", "SCK=0")                          # SO = 0 (shifted SI = 0)
    so1 = (rst, "SI=1", "SCK=1", "SCK=0", "SI=0")          # SO = 1, SI back to 0
    delays = [
        DelayArc("Q", "T", {"rise": Sequence((rst, "RST=0", "T=1")),
                            "fall": Sequence((*counted, "T=1"))},
                 timing_type="rising_edge", sense="non_unate"),
        DelayArc("Q", "RST", {"fall": Sequence((*counted, "RST=1"))},
                 timing_type="clear", sense="negative_unate"),
        DelayArc("SO", "SCK", {"rise": Sequence((*so0, "SI=1", "SCK=1")),
                               "fall": Sequence((*so1, "SCK=1"))},
                 timing_type="rising_edge", sense="non_unate"),
    ]
    # LD: with Q = 1 and SI = 0, SO shows which input the shift stage took.
    q1_ld0_so0 = (*counted, "SCK=1", "SCK=0")                      # LD = 0: SO = SI = 0
    q1_ld1_so1 = (*counted, "LD=1", "SCK=1", "SCK=0")              # LD = 1: SO = Q = 1
    constraints = [
        ConstraintArc("SI", "SCK", "setup_rising", {
            "rise": ConstraintStim(so0, "rise", "SO", "1", "before"),
            "fall": ConstraintStim((*so1, "SI=1"), "rise", "SO", "0", "before")}),
        ConstraintArc("SI", "SCK", "hold_rising", {
            "rise": ConstraintStim(so0, "rise", "SO", "0", "after"),
            "fall": ConstraintStim((*so1, "SI=1"), "rise", "SO", "1", "after")}),
        ConstraintArc("LD", "SCK", "setup_rising", {
            "rise": ConstraintStim(q1_ld0_so0, "rise", "SO", "1", "before"),
            "fall": ConstraintStim(q1_ld1_so1, "rise", "SO", "0", "before")}),
        ConstraintArc("LD", "SCK", "hold_rising", {
            "rise": ConstraintStim(q1_ld0_so0, "rise", "SO", "0", "after"),
            "fall": ConstraintStim(q1_ld1_so1, "rise", "SO", "1", "after")}),
        # RST falling: before T's rise the edge counts (Q 0 -> 1), after it it does not
        ConstraintArc("RST", "T", "recovery_rising", {
            "fall": ConstraintStim((rst,), "rise", "Q", "1", "before")}),
        ConstraintArc("RST", "T", "removal_rising", {
            "fall": ConstraintStim((rst,), "rise", "Q", "0", "after")}),
    ]
    # input edges that move no output: their energy, and the pin capacitance of LD and SI
    hidden = [HiddenPower("T", {"fall": Sequence((rst, "RST=0", "T=1", "T=0"))}),
              HiddenPower("RST", {"fall": Sequence((rst, "RST=0"))}),
              HiddenPower("SCK", {"fall": Sequence((*so0, "SCK=1", "SCK=0"))}),
              HiddenPower("LD", {"rise": Sequence((*so0, "LD=1")), "fall": Sequence((*so0, "LD=1", "LD=0"))}),
              HiddenPower("SI", {"rise": Sequence((*so0, "SI=1")), "fall": Sequence((*so0, "SI=1", "SI=0"))})]
    leakage = [
        LeakState("!T & RST & !LD & !SI & !SCK & !SO", so0, "Q=0 SO=0"),
        LeakState("!T & !RST & !LD & !SI & !SCK & Q", counted, "Q=1"),
        LeakState("T & !RST & !LD & !SI & !SCK & !Q", (*counted, "T=1"), "Q=0"),
        LeakState("!T & !RST & LD & !SI & !SCK & Q & SO", q1_ld1_so1, "Q=1 SO=1"),
    ]
    groups = ('ff (IQ,IQN) {\n  clocked_on : "T";\n  next_state : "IQN";\n  clear : "RST";\n}',
              'ff (IS,ISN) {\n  clocked_on : "SCK";\n  next_state : "(LD & IQ) | (!LD & SI)";\n}')
    # minimum pulses: the shortest clock high / low phase that still toggles Q
    # (shifts SO), the shortest RST pulse that clears a counted Q
    pulses = [PulseStim("T", "high", (rst, "RST=0"), "Q", "1"),
              PulseStim("T", "low", (rst, "RST=0", "T=1"), "Q", "0"),
              PulseStim("SCK", "high", (*so0, "SI=1"), "SO", "1"),
              PulseStim("SCK", "low", (*so0, "SI=1", "SCK=1", "SI=0"), "SO", "0"),
              PulseStim("RST", "high", counted, "Q", "0")]
    return CellArcs(delays=delays, constraints=constraints, hidden=hidden, leakage=leakage,
                    functions={"Q": "IQ", "SO": "IS"}, clocks=("T", "SCK"), liberty_groups=groups,
                    model=reference, pulses=pulses)
