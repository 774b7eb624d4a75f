# Characterisation: `skerro char` and the Liberty files

```
skerro char --corner typ|slow|fast|all [CELLS]     # writes lib/skerro_<corner>.lib
skerro datasheet [CELLS]                            # writes cells/<cell>/<cell>.md (+ two PNGs)
python -m skerro.char.kitcompare --cell sg13g2_or4_1 --corner typ   # our flow on a kit cell vs the kit's Liberty
make liberty                                        # skerro char --corner all all
```

| file | corner | models | VDD | T |
|---|---|---|---|---|
| `lib/skerro_typ_1p20V_25C.lib` | typ | `mos_tt` | 1.20 V | 25 C |
| `lib/skerro_slow_1p08V_125C.lib` | slow | `mos_ss` | 1.08 V | 125 C |
| `lib/skerro_fast_1p32V_m40C.lib` | fast | `mos_ff` | 1.32 V | -40 C |

The corners are `skerro.sim.corners.CORNERS` (the kit's own Liberty corners).
Everything is written in-project (`skerro/char/`); charlib from PyPI was not
used (its reported defects are the ones this flow must not have: sequential
arcs, function strings, OSDI models).

## What is simulated

* **Netlist**: the extracted netlist of the cell (`skerro.flow.pex`,
  klayout-pex 2.5D) at net level, ports in the CellSpec's pin order: every
  extracted resistor shorted and the capacitances summed per pair of nets
  (`skerro.char.netlist.net_level_netlist`). The wiring resistance is left
  out because klayout-pex 0.6.12 does not repeat below the net: two runs on
  the same GDS split a net's capacitance among its resistor-separated pieces
  differently (six runs on `skr_dor16_lck` gave four different netlists; a
  clean-clone CI run regenerated a different Liberty), while the totals
  between nets agree to 1e-6 fF. (The element order and the sub-node
  numbers kpex changes from run to run as well are made canonical when the
  netlist is written, `skerro.flow.netlist_order`; the capacitance split is
  the circuit kpex extracted, which no writer can undo.) Measured price on `skr_dor8_sfld` A0->X:
  delays 0.9-2.4 % shorter than with the resistors (they are 10-144 ohm).
  It also halves the time: each resistor was a matrix node at which the PSP
  devices are evaluated (`skr_dor8_sfld` A0->X 4.1 -> 2.2 s). The kit's
  PSP models through its `.spiceinit` (copied into each run directory with
  `set num_threads=1`).
* **Tables** on the kit's own indices, read from the kit's Liberty of the same
  corner: 7 input slews 0.0186-2.5074 ns x 7 loads 0.001-0.3 pF
  (`TIMING_DELAY_7x7ds1`, `POWER_7x7ds1`), 4 x 4 constraint slews
  (`CONSTRAINT_4x4`), `passive_POWER_7x1ds1` for input-pin power.
* **Thresholds** as the kit's: delay 50 % to 50 %, transition 20-80 %, no
  derating. An input edge is a linear ramp; a 20-80 % slew s is a 0-100 %
  ramp of s / 0.6. The load is a capacitor on the output.

## Arcs: what a cell declares

A measurement is a *sequence of input vectors* (`skerro/char/arcs.py`): the
first vector sets every input, the following ones change some, and the last
one changes only the related pin, with the swept slew. Everything before it
puts the cell into the state the arc starts from, with fast edges. The
simulator needs no other knowledge of the cell, so sequential cells bring
their own reset/load sequences. A cell gets its arcs from, first found:

1. `def arcs(spec) -> CellArcs` in its generator module `cells/<cell>/<cell>.py`;
2. `spec.notes["arcs"]` (a `CellArcs`);
3. the default for its kind:
   * **domino** (`notes['style']`): `An -> X` rise only (X never falls on an
     input; only the precharge pulls it down), `CLK -> X` fall (precharge)
     on every domino and `CLK -> X` rise (A0 already high) on footed ones
     only: a footless cell must not see a high input while CLK is low.
     Hidden power: `An` falling in evaluation and `CLK` toggling with all
     inputs low. Function `CLK & (A0 | ...)`, positive unate.
   * **combinational** (`spec.function`, or `notes['functions']` = {output:
     function} for several outputs): every input to every output it affects,
     sensitised by the first side-input vector (in counting order) that makes
     the output follow it; unateness from the function.

`CellArcs` holds `delays` (`DelayArc(pin, related, {edge: Sequence},
timing_type, sense)`), `constraints` (`ConstraintArc(pin, related,
timing_type, {edge: ConstraintStim(prepare, related_edge, output, expect,
kind)})`), `hidden` (input-pin power), `leakage` (`LeakState(when, prepare,
expect)`), `functions`, `clocks`, raw Liberty groups (`ff (IQ,IQN) {...}`) and
an optional logic `model`. Worked examples: `kitcompare.kit_dfrbp_1()` (flip-flop
with clock-to-Q, setup/hold, recovery/removal) and `arcs.latch_arcs(spec, d,
en, q, qn)` (a latch transparent while EN is high: D->Q, EN->Q,
setup/hold against EN falling). A sequential cell declares, e.g.:

```python
def arcs(spec):
    from skerro.char.arcs import latch_arcs
    return latch_arcs(spec, d="D", en="EN", q="Q", qn="QN")
```

`check_arcs` refuses a sequence that does not start from a full vector, names
a pin the cell does not have, or does not end on its own edge.

## The decks: many table points in one ngspice process

* **Delay jobs** (`spice.py`): one job is one cell, corner and arc group
  (related pin, output). Its sequences are laid end to end; each vector is a
  *step*: ramp, then wait for the cell to come to rest -- the cell's own
  settle time when an output moves, 0.2 ns when the cell's logic model (the
  Verilog reference model for combinational and domino cells) says no
  output moves. A `.control` block walks the 49 points: for each it `alter`s
  the input PWL vectors and the load and runs `tran` and `meas` -- one
  process, 49 transients, no `reset` (which costs ~20 ms a point). Every
  output must sit within 2 % of a rail at the end of every step, and every
  measured edge must have happened; a point that fails is re-run with 4x
  the settle time (three times at most, then an error).
* **Probe**: each kind of arc of a cell (A0..A15 of a domino are one kind)
  is first run at the fastest slew, at the lightest and the heaviest load,
  with generous steps. From it: the settle time (end of input ramp to 98 %
  of the output edge, x 1.3) as a line in the load, and the fastest output
  transition as a line in the load. Every job of the cell uses the longest
  settle line (a CLK arc first evaluates through A0, so it needs A0's
  settling too) -- a long-channel domino needs a nanosecond where a buffer
  needs 0.4 ns. The probe of a kind always runs on the same job, so the
  result does not depend on thread order. Without the probe (a one-load job
  of a cell without delay arcs) the rule is 0.4 ns + 12 ns/pF x load
  (x 1.7 slow, x 0.8 fast).
* **Time step**: the largest step of a point is 1/5 of the fastest output
  transition it can show: the probe's transition line at that load plus
  0.02 x input slew (1.5-60 ps). Against 1 ps steps: the kit's
  `sg13g2_or4_1` A->X delays within 0.9 %, transitions within 2.4 %, energy
  1.1 %; `skr_dor8_sfld` within 1.2 % / 2.7 % / 1.4 %. LTE control alone
  (a 50 ps ceiling) was 8 % / 130 % off.
* **Energy**: the charge each supply and each input source delivers is
  integrated by the simulator itself (a current-controlled source into 1 pF,
  `.ic` 0). A post-hoc `integ` of `i(VDD)` carried about 0.2 % of the load's
  C V^2 -- more than a small cell's internal energy. Internal energy of an
  edge = VDD x supply charge during the step - VDD x C_load x (output swing
  if rising); a falling output discharges its load to VSS. Hidden power
  (an input edge that moves no output) is the supply energy of that step.
* **Pin capacitance**: the related input's charge in its step / VDD, averaged
  over the 7 slews at the lightest load; rise and fall separately.
* **Leakage**: one DC operating point with one copy of the cell per state (a
  long transient is wrong: after an edge the nodes inside a stack settle
  through leakage in microseconds; a kit OR4 still drew 25 x its leakage 90 ns
  after its last edge). Expected outputs are nodesets and are checked. A cell
  without a logic model (it holds state) is first walked into each state by a
  transient of its vectors; every node's end voltage seeds the DC point.
  `cell_leakage_power` is the mean over the states.
* **Constraints** (`constraints.py`): one process per constraint arc and
  edge, 16 points. The set-up vectors (a reset, a load, a shift: up to seven)
  are simulated once per job; every node's voltage at their end starts each
  search transient by `.ic`, so no transient replays them. Search per point,
  inside ngspice's control language (the edges' times computed there and
  moved by `alter`; control vectors kept in the `const` plot because each
  `tran` makes a new current plot): the table is smooth, so each point after
  the first is predicted from the points found (bilinear, or linear along a
  row or column), bracketed within +-6 ps of the prediction (the bracket
  widens fourfold while it misses) and bisected down to 3 ps. Interval
  +-(0.3 ns + 0.3 x both ramps); a result on its edge is an error. The
  reference run (the delay the push-out is measured against) runs at the
  widest offset for the first point and 0.3 ns above the prediction for the
  others; it is reused where it cannot differ: a delay launched by the clock
  depends only on the clock's slew, one launched through an open latch only
  on the data slew, and a kept value needs none. Pass: an output that must
  change has to be past 50 % at 1.1 x the reference delay from its
  launching edge (clock for a flip-flop, data through an open latch) and
  stay; an output that must keep its value may move at most 20 % of VDD.
  20 ps time steps (against 5 ps: within 3 ps, one point 9 ps). On
  `skr_cntbit_x1` these cut a job from 180 to 94-100 transients and from
  63 s to 31 s (with the net-level netlist), values within 3-5 ps of
  the plain bisection.
* **Operating points** of sequential cells are seeded with `.nodeset`s from
  one operating point computed first (without them ngspice needed gmin
  stepping, ~25 ms, for each of the ~200 transients of a constraint job).

## The Liberty files

Form as the kit's (`library.py`): same units (ns, pF, pJ, pW, uA, V),
thresholds and template names; `area` (from the LEF), `cell_leakage_power`
and per-state `leakage_power` with `when`; `pin` with `direction`,
`capacitance`, `rise_/fall_capacitance`, `max_transition`, `function`,
`min/max_capacitance`; `timing` groups with `timing_sense` / `timing_type`;
`internal_power` per arc and per hidden edge. Added, which the kit's files
lack: `voltage_map (VDD, ...)`, `voltage_map (VSS, 0)`, `pg_pin (VDD)`
(primary_power), `pg_pin (VSS)` (primary_ground), `related_power_pin` /
`related_ground_pin` on every pin and `related_pg_pin` on power groups.

**Determinism**: no date, host, user or run time is written; cells are sorted
by name; groups are written in a fixed order; every number is rounded by the
writer (`liberty.PRECISION`): times 4 decimals (0.1 ps), capacitance 5
(0.01 fF), energy 6 (0.001 fJ), leakage 1 (0.1 pW), area 4. ngspice runs
single-threaded. Two runs with 8 and with 2 workers gave identical files.
`skerro char CELLS` rewrites only those cells' groups and keeps the others
(and drops cells that no longer exist).

Negative hidden energies are real: when CLK rises on a domino, the precharge
PMOS's gate-drain capacitance pushes the dynamic node above VDD and charge
flows back into the supply; the CLK fall returns it (rise + fall > 0).

## Constraints the tools enforce (issue 15.1)

* **Minimum pulse widths** (`pulse.py`, `PulseStim` in a cell's arcs):
  `min_pulse_width_high` / `_low` as scalar pin attributes (the kit writes a
  4-point `mpw_CONSTRAINT_4x4` table; ours is its first point, the fastest
  slew, at the lightest load: a quarter of the cost). One ngspice process per
  pulse: the set-up vectors once (`constraints.prepared_state`), then the
  width between the pulse's 50 % points bisected from one ramp (31 ps) to
  3 ns x corner factor, to 5 ps, ~12 transients, about 1 s. Pass: the output
  ends within 10 % of its rail 1.5 ns x corner factor after the pulse
  (`end`), or reaches 90 % during it (`reach`). What each pulse must do:
  domino CLK low -- X, high after an evaluation, is back low and stays low
  with every input low (the keeper completes D); domino CLK high -- the last
  input, pulsed with CLK, still brings X to 90 %; cntbit T and SCK high and
  low -- the flip-flop still toggles (shifts); RST high -- a counted Q is
  cleared; hitlat HIT / RD high -- Q set / cleared; mask EN high -- a new D
  loaded; stretch A high -- X reaches 90 %. The set-up steps settle 2 ns x
  corner factor (`pulse.PREP_SETTLE`; the constraint jobs' 0.4 ns is too
  short for an lck evaluation at slow, 1.4 ns, and the low pulse then starts
  from X = 0 and passes at any width). Added cost: 29 pulses a corner, about
  70 s of CPU at slow (cntbit 5 s a pulse, a domino 1.5-3 s), about 3 min
  for the three corners. Slow corner, high/low in ns: sfld 0.08/0.18, ftd
  0.14/0.19, df 1.14/0.22, lck 1.33/0.78 (OR8); cntbit T 0.33/0.15, SCK
  0.24/0.13, RST 0.19; hitlat HIT 0.12, RD 0.11; mask EN 0.14; stretch A 0.07.
* **Footless input window**: every A input of sfld, ck and df (not ftd, lck:
  `skerro.domino.FOOTED`) carries `hold_rising` and `setup_falling` against
  CLK with 0 ns tables: each of its edges must come after CLK rises and
  before CLK falls, i.e. inside evaluate. Chosen over `non_seq_*` because
  every timer checks setup/hold against a clock pin; the 0 is the rule itself
  (the order at the pins), not a measurement. `protect.window_slack` shows
  OpenSTA reporting it: an input arriving at 7 ns with CLK high 0-5 ns
  violates.
* **Hit latch**: `latch (IQ,IQN) { clear : "RD"; preset : "HIT";
  clear_preset_var1 : H; clear_preset_var2 : L; }` (set-dominant), HIT -> Q a
  `preset` arc, RD -> Q a `clear` arc, the race of their falls
  `non_seq_hold_falling`. No clock pin. Workarounds: OpenSTA times through
  preset/clear arcs only with `set sta_preset_clear_arcs_enabled 1` (without
  it the hit latch's Q has no path; `verify.sta_check` sets it, and so must a
  flow's SDC); Yosys accepts the group with `read_liberty -lib` (what ORFS
  uses; tested with `synth` + `abc` onto the kit), but `read_liberty` without
  `-lib` refuses a latch without `enable`/`data_in`.
* **Protection**: `dont_use : true` on `library.DONT_USE` (skr_stretch_x1);
  `cell_footprint` is the cell name without `skr_` (no two cells
  interchangeable); `revision` is the package version (importlib.metadata;
  `skerro export` keeps it and refuses a file whose revision differs).
* **Capacitances**: every input has both `rise_` and `fall_capacitance`
  (edges no arc makes are hidden-power sequences: cntbit RST fall, hitlat
  HIT and RD fall, mask EN fall). `max_capacitance` of an output is the load
  at which its slowest transition (any arc, edge, input slew) reaches
  `default_max_transition` in the slow corner's tables, linear between
  columns and extrapolated from the last two beyond 0.3 pF; the same value
  in all three files (`char.slow_caps`; without slow in the run, from the
  slow file present).
* Checked by `protect.problems` in tests/test_char.py, each with damaged copies.

## Trust checks (`tests/test_char.py`)

* every committed Liberty file is regenerated (all cells, all corners, all
  cores) and must equal the committed one: every character, and every
  number within 1e-4 relative or 3e-6 absolute (`libdiff.first_difference`).
  klayout-pex does not give one netlist for one layout: now and then it
  splits a coupling capacitance otherwise between nets, and a clean-clone CI
  run moved one power value of skr_dor8_lck at the fast corner in its sixth
  decimal (0.046127 -> 0.046128); a stale file moves values by per cent;
* the files' form: units, thresholds, the kit's indices, voltage_map, pg_pins,
  functions (a domino's `CLK & (A0 | ...)`), every output has arcs, every
  input a capacitance, no table value <= 0;
* OpenSTA (`sta`) reads the kit's Liberty and ours, links a netlist that uses
  every cell (inputs through `sg13g2_buf_1`, outputs into `sg13g2_buf_1`) and
  must time a path through every cell output, with no warning; pins,
  directions and areas agree with the LEFs. Damaged: a renamed pin, a wrong
  area;
* one arc per cell (its first, at the middle table point) is simulated again
  by a deck written in `verify.py` from scratch (explicit PWL times, 3 ns
  holds, 1 ps steps) and must be within 10 % of the table (delay and
  transition). Damaged: the same comparison on a copy with that delay
  halved must fail;
* the constraint search on the kit's `sg13g2_dfrbp_1` (setup, fastest slews)
  must land within 15 ps of the kit's value.

## Against the kit

`python -m skerro.char.kitcompare --cell sg13g2_or4_1 --corner typ` runs this
flow on the kit's own netlist of `sg13g2_or4_1` (`libs.ref/sg13g2_stdcell/spice`)
and divides by the kit's Liberty, point by point. A->X at typ
(rows: input slew 0.0186 ... 2.5074 ns; columns: load 0.001 ... 0.3 pF):

```
cell_rise ours/kit                                  rise_transition ours/kit
0.961 0.981 0.989 0.995 0.995 0.994 0.994           1.016 0.999 0.999 0.996 0.997 0.995 0.994
0.913 0.944 0.954 0.956 0.967 0.975 0.982           0.901 0.995 0.996 1.000 0.996 0.995 0.994
0.956 0.964 0.971 0.978 0.972 0.978 0.984           0.878 0.992 0.996 0.998 0.996 0.995 0.994
0.996 0.994 0.995 0.996 0.999 0.998 0.997           0.932 0.990 0.994 0.996 0.996 0.995 0.994
1.021 1.015 1.015 1.015 1.012 1.008 1.003           0.951 0.993 0.999 0.995 0.996 0.995 0.994
1.043 1.030 1.030 1.028 1.024 1.018 1.012           0.963 0.983 0.995 0.994 0.996 0.995 0.994
1.063 1.048 1.044 1.041 1.035 1.028 1.020           0.980 0.991 0.995 0.999 0.996 0.994 0.994

cell_fall ours/kit                                  fall_transition ours/kit
0.941 0.966 0.977 0.982 0.987 0.987 0.988           1.002 0.998 1.000 1.002 0.996 0.988 0.987
0.933 0.961 0.968 0.976 0.982 0.984 0.986           0.999 1.002 1.001 0.999 0.997 0.988 0.987
0.937 0.960 0.968 0.974 0.982 0.984 0.986           0.985 1.003 0.999 0.999 0.994 0.985 0.987
0.948 0.965 0.970 0.975 0.980 0.983 0.985           1.001 0.991 0.993 0.993 0.990 0.986 0.987
0.956 0.972 0.976 0.980 0.986 0.987 0.988           1.013 1.002 1.001 0.997 0.995 0.988 0.986
0.975 0.985 0.987 0.990 0.993 0.993 0.992           1.024 1.004 1.002 1.003 0.999 0.991 0.987
1.016 1.015 1.013 1.012 1.009 1.007 1.002           1.008 1.000 1.000 0.995 0.993 0.989 0.987
```

| corner | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|
| typ | 0.913-1.063 | 0.878-1.016 | 0.933-1.016 | 0.985-1.024 |
| slow | 0.911-1.059 | 0.888-1.024 | 0.941-1.015 | 0.981-1.044 |
| fast | 0.940-1.061 | 0.890-1.033 | 0.941-1.049 | 0.980-1.032 |

The largest departures are at the corners of the table: slow inputs into
light loads (our linear ramp against the kit's characterisation waveform)
and the second slew row. Leakage per state: ours 0.6-0.95 of the kit's (we
count the VDD current only). Internal energy: ours about 0.8 of the kit's
(the kit's definition of the subtracted load energy is not documented).

Sequential, `--cell sg13g2_dfrbp_1` at typ: CLK->Q delays 0.92-1.01 of the
kit's, transitions 0.97-1.2; setup (D rise/fall) and recovery within -1..+53
ps of the kit's, removal within -18..+1 ps; hold within -6..+10 ps except the
slowest-D row (up to +100 ps: ours is more pessimistic there).
`--cell sg13g2_dlhq_1` (built with `latch_arcs`): D->Q and GATE->Q delays
0.92-1.02 of the kit's; setup (D fall) within -3..+8 ps, setup (D rise)
within -6..+115 ps (ours more pessimistic for slow GATE edges), hold within
-8..+3 ps. A flip-flop constraint arc edge took 20-31 s of ngspice, a latch's
10-12 s.

## Speed

**Now (December 2026, this release):** 534 jobs for three corners (the
minimum-pulse-width decks and the hit latch's and counter bit's new arcs
added 29 pulses a corner, about 200 CPU-s). `SKERRO_JOBS=2 taskset -c 0,1`
on a clean build (no extraction cached), tests/test_char.py alone: its
stage **2,675 CPU-s, 1,524 s wall**; the regeneration in it 1,465 s wall
(`liberty_minutes` 24.4), of which 74 s extracting the fifteen cells
(about 150 CPU-s of klayout-pex); the file's other tests 53 CPU-s. A second
run (after the hit latch's enable/data_in change): 2,741 CPU-s, 1,420 s
wall, regeneration 1,358 s; the machine's load moves these by about 5 %.
`skerro char --corner all all` alone took 2,873 CPU-s on eight workers
(439 s wall) and 2,815 CPU-s on six; inside `.ci/run` beside the other test
files the stage measured 3,005 CPU-s. That is the one stage far over its CI budget (docs/ci.md,
`liberty_minutes` <= 5 in targets.toml: about 600 CPU-s).

### Where the time goes (profile of this release)

Seconds of ngspice job time (`skerro char` prints this split as "by kind of
job"), three corners, two workers on two cores:

| kind | s | share | what |
|---|---|---|---|
| delay tables | 1,500 | 54 % | 49 transients per arc group; 88 of the groups are domino `An -> X` (332 s at typ) |
| constraint tables | 919 | 33 % | 15 tables a corner x 16 points; the counter bit's ten are 90 % of it |
| minimum pulse widths | 175 | 6 % | 29 pulses a corner, ~12 transients each |
| hidden power | 155 | 6 % | one job per cell, all its input edges on one time line |
| leakage | 32 | 1 % | operating points |

By cell: `skr_cntbit_x1` 1,300 s (47 %: ten constraint tables of about 35 s
each at typ, its three delay groups 117 s), the three OR16s 740 s, the five
OR8s 485 s, everything else 257 s. Per corner: typ 861 s, slow 1,052 s,
fast 868 s.

What a transient costs: a delay job's points are its simulated time over its
largest time step (1/5 of the expected output transition), so the cost is
set by the measured edge itself: `skr_dor16_lck A0 -> X` at typ is 49
transients, 5,889 time points, 2.8 Newton iterations a point, 0.74 ms a
point; a counter-bit constraint table 96 transients, 17,588 points at the
20 ps step, 1.36 ms a point (74 PSP devices). Only 13 % of the delay jobs'
time points lie before their first measured step (the set-up that a
prepared `.ic` state could replace: 31 % on the counter bit and hit latch,
9-17 % on the dominoes) and 9 % in quiet settles. An ngspice process
costs 0.1 CPU-s reading the kit's model library plus about 0.1 s building
the instances and the operating point; about 300 processes a corner, so
start-up is 6-7 % of the whole. The operating point at the start of each
of a job's transients is about 8 % of a domino job (49 `op` 0.34 s of 4.3
s).

### Measured and not taken (issue 10, item 3)

Every change below was measured against this release's decks; none both
saves a worthwhile share and leaves the committed values where they are,
so the files are unchanged (the regeneration is byte for byte with two
workers, as before with eight).

* **Earlier tries** (the speed-up helper's measurements, December 2026): a
  constraint search that predicts the next offset from the output levels of
  the last two runs (a counter-bit setup table 96 -> 59 transients, but the
  mask latch's D-rise setup landed on another pass/fail boundary, 217 ps
  off); waiting only for a measured edge's own settle time (15-24 % fewer
  time points on the dominoes, but 4.4 % energy on tokpass, and the lck
  comparator's static current makes its internal power depend on the wait).
* **Time step left to ngspice's error control** (no `tmax`): constraint
  points of the counter bit's LD hold table move by up to 186 ps (a 100 ps
  cap: up to 20 ps); a delay job's transitions by up to 15 %. Twice the
  delay step: 38 % fewer points, transitions up to 9 % off.
* **A coarser constraint step**: all 45 constraint tables (three corners)
  with 25 ps instead of 20 ps cost 666 instead of 815 CPU-s (-18 %, about
  5 % of the whole regeneration; at 20 ps the same run reproduced every
  committed table exactly), the counter bit's within 4.5 ps, but the mask
  latch's D-rise setup moved by up to 12 ps at typ and 18.5 ps at fast (the
  table that the output-level search moved by 217 ps). On the counter bit's LD
  hold table alone: 25 ps within 2.7 ps, 30 ps 30 % fewer time points and
  up to 6 ps.
* **Fewer transients per constraint point**: a point costs about 6 (4-5
  where the bilinear prediction from three neighbours exists, median miss
  3 ps; 8-11 in the first row and column, whose copied or extrapolated
  predictions miss by a median 87-133 and 15-21 ps). Replaying the search
  on all 45 committed tables with a pass/fail oracle: 101 transients a
  table; a 5 or 6 ps resolution saves 9 or 12 %, wider first brackets for
  copied predictions 3 %, extrapolating along the slew values instead of the
  index costs 9 % more (the tables are not linear in slew). A search on
  the output's level is what landed 217 ps off before.
* **Constraint runs ended at the decision** instead of also at the end of a
  slow data ramp: 5 % of the setup runs' simulated time (estimated from
  the committed tables).
* **Hidden power of the domino inputs in one evaluate phase** (A0 up and
  down, A1 up and down, ...): the OR16 lck's hidden job 15.0 -> 9.9 s, but its
  comparator's bias current makes the energy depend on the time spent
  evaluating (A15's fall power -0.47 fJ at the slowest slew, CLK's rise
  +0.23 fJ) and the sfld's An fall power moved by 0.016-0.028 fJ (4-7 %).
* **ngspice settings**: the KLU solver, and loading only the PSP module
  instead of the kit's four OSDI modules: no measurable change.

What did change: `kpex --version` (part of every extraction's fingerprint,
0.66 CPU-s a call) is asked once per process instead of on every lookup of
a cached netlist (the regeneration's fifteen, each re-simulated arc's, and
those of test_sim, test_noise, test_pixel, test_domino, test_compare).

The previous release, for comparison:

Measured on this machine with two workers pinned to two cores
(`SKERRO_JOBS=2 taskset -c 0,1 skerro char --corner all all`): the whole
library, fifteen cells at three corners, in **896 s of characterisation
(15.0 min wall with extraction and start-up), 1761 s of CPU**. Seconds of
ngspice per cell and corner (sum of its jobs):

| cell | arc groups | typ | slow | fast |
|---|---|---|---|---|
| skr_pclkbuf_x2 | 1 | 1.5 | 1.3 | 1.5 |
| skr_pclkbuf_x4 | 1 | 1.9 | 1.9 | 2.3 |
| skr_stretch_x1 | 1 | 6.8 | 10.7 | 3.0 |
| skr_hitlat_x1 | 2 + 1 constraint | 6.7 | 7.9 | 6.5 |
| skr_tokpass_x1 | 4 | 13.2 | 15.4 | 11.7 |
| skr_mask_x1 | 4 + 4 constraint | 29.0 | 32.1 | 26.2 |
| skr_dor8_sfld | 9 + hidden | 15.7 | 16.1 | 16.2 |
| skr_dor8_ftd | 9 + hidden | 18.3 | 19.8 | 20.7 |
| skr_dor8_ck | 9 + hidden | 16.9 | 17.8 | 17.5 |
| skr_dor8_df | 9 + hidden | 17.4 | 21.8 | 14.6 |
| skr_dor8_lck | 9 + hidden | 28.0 | 34.6 | 27.6 |
| skr_dor16_sfld | 17 + hidden | 37.2 | 38.2 | 40.0 |
| skr_dor16_df | 17 + hidden | 45.6 | 62.2 | 41.7 |
| skr_dor16_lck | 17 + hidden | 61.6 | 74.3 | 67.2 |
| skr_cntbit_x1 | 3 + hidden + 10 constraint | 264.0 | 308.8 | 237.7 |
| **sum** | | 564 | 663 | 534 |

How it grows: a delay group costs 49 transients plus, once per kind of arc,
a two-point probe; the time per transient grows with devices x netlist
nodes x time points. An OR16 costs 2.5 x an OR8 (twice the groups, larger
netlist), a slow long-channel output (lck) 1.7 x. The slow corner costs
~1.2 x typ, fast ~1 x. A constraint table costs 16 points x 4-6 transients
(about 100 a table): 7 s for the mask latch, 20-25 s for the counter bit's
flip-flops. The counter bit, two flip-flops with ten constraint tables and
74 devices, is 46 % of the library; every further flip-flop cell will add
about 4 minutes of CPU for three corners. Jobs run longest first, so the
wall time on n cores is about CPU / n once there are more jobs than cores.

What brought the library inside 15 minutes (it was 30 min on two cores
with the pixel cells added): the constraint search from a prepared state,
predicted brackets and reused reference delays (a constraint job 63 s ->
31 s, "The decks" above); the net-level netlist (about 2 x on every cell, delays 0.9-2.4 % shorter,
"What is simulated"); the logic model marking quiet set-up steps
of the sequential cells. Earlier: 49 points per process with `alter`
instead of `reset`, simulator-integrated charges, per-cell settle times and
time steps from a probe, seeded operating points. What is left, with its
price: time step 1/4 of the transition instead of 1/5 (-15 %, transitions
up to 4.7 % off instead of 2.7 %); a 40 ps constraint time step (-35 % on
constraints, values up to 10 ps off); 5 ps constraint resolution.
