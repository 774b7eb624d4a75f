# CI: what it runs, what it costs, what it may cost

`.ci/run` runs `make test` on a clean clone (it sets up `.venv` and
`.venv-pex` first), then prints the wall time, records it as the figures
`ci_minutes` / `ci_minutes_budget`, and prints every unmet row of
`targets.toml` under `=== UNMET TARGETS` and the test counts, whatever
happened before. An unmet target never fails the run; a failing test does.

## How the suite runs

* One pytest-xdist worker per core this process may use (`skerro.pool.jobs()`:
  `SKERRO_JOBS`, else the CPU affinity, so `taskset -c 0,1` gives two), a
  whole test file per worker (`--dist loadfile`), so each file's module
  fixtures (the library simulation, the Liberty regeneration, the routed
  block, the kit DRC run) run once.
* Files are handed out in the Makefile's `TEST_ORDER`: the Liberty
  regeneration (`test_char.py`) and the routed block (`test_block.py`)
  first, on one worker each; two short files next (a worker holds a second
  file while it runs its first); then the rest, longest first. Both long
  files use both cores themselves (ngspice jobs, OpenROAD threads), so the
  cores stay busy to the end.
* The stage timer (`tests/stage_timer.py`) prints each file's wall time and
  CPU (its process and every tool it ran) and records the CPU as
  `ci_stage_cpu_s:<file>`; `targets.toml` holds a budget for each long
  stage, so a stage that outgrows its budget shows in the unmet list.

## Budget

Two cores give 7,200 CPU-seconds an hour. A stage's CPU is what it costs on
any machine; on two cores its wall share is CPU / 2.

Measured on a clean clone pinned to two cores (`taskset -c 0,1`, `make`
then `.ci/run`, 16 December 2026): `make` 132 s; `.ci/run` 2,600 s (43.3
min); 4,937 CPU-s over the stages, so the two cores were busy 95 % of the
run.

Measured again on 17 December 2026 with the real column (issue 13): a
clean-clone `.ci/run` pinned to six cores (`taskset -c 2-7`, beside a
two-core run on cores 0-1), 972 passed in 1,779 s (29.7 min), 8,226 CPU-s
over the stages. The two-core run of the same tree (`taskset -c 0,1`, `.ci/run`
alone, beside the six-core runs on the other cores): 973 passed, **67.5
min, over the client's hour**; 7,597 CPU-s over the stages (the two cores
97 % busy): test_char 2,754, test_block 2,622 (3,437 s of wall), test_pinaccess
778, test_sim 623, test_abut_xor 229, test_noise 174, test_drc_lvs 104,
test_pixel 84, test_mc 65, test_compare 58, the rest 103. A second six-core run of the
final tree: 972 passed and one Ctrl-C test that found klayout still running
the moment skerro had returned (fixed: the stop now waits for the killed
groups), 33.2 min, 8,503 CPU-s.

| stage | budget CPU-s (targets.toml) | CPU-s, 17 Dec (six cores) | wall s, six cores |
|---|---|---|---|
| test_char (three Liberty files regenerated and compared, OpenSTA, re-simulation) | 900 | 2,852 | 1,074 |
| test_block (column16 on the platform's tracks, allcells on the tech LEF's, kit DRC/LVS, antenna, timing, damaged copies) | 600 | 2,585 | 1,776 |
| test_pinaccess (OpenROAD pin access of every cell over both grids, LEF check) | — | 823 | 879 |
| test_sim (every cell at typ and slow against its Verilog model) | 550 | 650 | 386 |
| test_drc_lvs | 150 | 304 | 595 |
| test_abut_xor | 150 | 231 | 306 |
| test_compare | 150 | 196 | 223 |
| test_noise | 250 | 181 | 49 |
| test_datasheet | 100 | 149 | 189 |
| test_pixel | 150 | 76 | 136 |
| test_mc | 100 | 71 | 19 |
| everything else | 150 | 108 | 258 |
| **all stages** | **3,600 (30 min on two cores)** | **8,226** | 1,779 (whole run) |

Where the hour goes now: the Liberty regeneration as before, and the two
routed blocks (the column's placement and detailed routing on the
platform's 0.42 grid took 492 s and 813 s of wall in the CI run beside
another; 362 s of routing alone on four cores) with OpenROAD's pin access
of every cell at seven site offsets in both orientations (823 CPU-s).
The column is routed once for its test and its shuttle reports. Routing it
on the tech LEF's grid instead (115 s there before the counter bit's
`edge` change) is not possible while it does not route clean there.

The earlier measurements "alone" (one test file on its own, `SKERRO_JOBS=2
taskset -c 0,1`, 16 December 2026): test_char 2,675-2,741 CPU-s from a clean
build, test_sim 506 CPU-s with the extraction cached.

The Liberty regeneration is the stage that does not fit: 3,005 CPU-s in
CI on two cores, 2,675-2,741 CPU-s on its own (regeneration 1,358-1,465 s wall, of
which about 150 CPU-s are the fifteen extractions that whichever stage
runs first pays, and 2,780 s of ngspice job time: delay tables 54 %,
constraint tables 33 %, minimum pulse widths 6 %, hidden power 6 %,
leakage 1 %; the counter bit alone 47 %; the file's other tests 53 CPU-s),
against 1,761 CPU-s that the previous release measured before the
minimum-pulse-width decks, the hit latch's new arcs and the net-level
netlist. Its own target is `liberty_minutes` <= 5 min on two
cores; until it is met, `ci_stage_cpu_s:test_char.py` and `ci_minutes`
stay in the unmet list. docs/char.md ("Speed") has the profile and every
lever measured for it, with its price.

test_sim on its own: the library simulation (fifteen cells at typ and slow,
one transient each) is 245 s of its 296 s wall, the three OR16s (250 ns of
vectors at a 20 ps step, full RC netlist) about 60 % of that; the damaged
netlists 33 s. Nothing in it is simulated twice: the counter bit's LD/T
damage already reuses the library run, each other damaged copy is a
different netlist. Its 652 CPU-s in CI included 35 netlist lookups each
asking `kpex --version` (23 CPU-s; now once per process, below); the rest
of the difference came with running beside another stage (not measured
apart).

## What made it fit so far (doing less twice, never checking less)

* Kit DRC of many layouts in one run of the kit's decks
  (`skerro.flow.drc.drc_cells`): every cell plus the two damaged DRC copies
  in one GDS, cells 25 um apart (beyond the latch-up reach LU.a/LU.b, so no
  neighbour's tie can hide a missing one), markers given back to the cell
  whose box holds them, a marker in no cell an error. 15 cells: 22 s instead
  of 15 x 15 s. The three abutment arrays (library, shifted, unflipped) in
  one run likewise, the damaged arrays of two cells (the damage is the same
  at any size): 295 s -> 103 s.
* The detailed router reuses the pin access global routing computed
  (`-no_pin_access`; the access points are stored in the database): route
  stage 259 -> 84 CPU-s, still 0 violations, kit DRC 0, LVS match.
* The counter bit's LD/T damage test reuses the library simulation for the
  intact netlist instead of simulating it again; the halved-delay Liberty
  damage re-simulates the cheapest cell.
* Extraction once per cell per run, shared by sim, char, noise and compare
  (cached by fingerprint, locked across processes); the fingerprint's
  `kpex --version` (0.66 CPU-s a call) is asked once per process, not on
  every lookup of a cached netlist (31 lookups in test_char, 35 in
  test_sim, more in noise, pixel, domino and compare).

## Levers left

* Characterisation (docs/char.md, "Speed", measured December 2026): no
  lever that leaves the committed values in place is worth more than a few
  per cent. Process start-up is 6-7 % (0.2 CPU-s for each of ~300
  processes a corner, half of it reading the kit's model library, which
  every deck parses again); the set-up replayed before a delay job's first
  measured step is 13 % of their time points; a better constraint
  predictor saves 3 % of the search's transients (a 5-6 ps resolution
  9-12 %, values up to 6 ps off). Four times less
  needs a change of method with a stated tolerance: a 25 ps constraint step
  saves 18 % of the constraint tables' CPU (5 % of the regeneration) but
  moves the mask latch's D-rise setup by up to 18.5 ps; fewer table points
  or a coarser delay step move transitions by several per cent. `python -m skerro.char.libdiff
  OLD.lib NEW.lib` states how far such a change moved every kind of number.
* The routed blocks (issue 13): test_block.py went from 595 to 1,409 CPU-s
  (measured 16 Dec 2026 on three cores beside other runs; the column16 and
  test_block rows of the table). The earlier stages' 4,937 CPU-s become
  about 5,750 + make, about 49 min on two cores if they stay as busy: inside
  the client's hour, not inside `ci_minutes` (30). The column's detailed
  routing on the platform's tracks is the largest part (365 s wall on
  two threads against 115 s on the tech LEF's tracks); routing column16 on
  the tech LEF's tracks in CI and allcells on the platform's would cost
  less, but allcells does not route on the platform's tracks yet (DRT-0085
  beside the domino cells, docs/block.md).
