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

Measured again on 17 December 2026 with the real column (issue 13), before
the counter bit's pin change: a clean-clone `.ci/run` on two cores
(`taskset -c 0,1`, other runs on the other cores) took **75.1 min**, over
the client's hour: 8,832 CPU-s over the stages, test_block 3,064 (the
column's global route 724 CPU-s of pin access and detailed route 1,491, of
which OpenROAD's "stubborn tiles" iterations on two violations took 1,100),
test_char 3,312, test_pinaccess 781.

**This tree, 17 December 2026**: the counter bit keeps Metal2 for two Metal3
tracks at T and SI (docs/block.md), so the column's detailed route
converges in a few iterations, and the pin-access damaged copies are placed
once, where they fail. Clean clone, `CI=true taskset -c 0,1 bash .ci/run`
(only `make` of another clone beside it on other cores at the end):
975 passed, 0 failed, **51.1 min**, 5,947 CPU-s over the stages. The same
tree on six cores (`taskset -c 2-7`, beside the two-core run): 975 passed,
29.9 min.

| stage | budget CPU-s (targets.toml) | two cores: CPU-s | two cores: wall s | before (two cores, CPU-s) |
|---|---|---|---|---|
| test_char (three Liberty files regenerated and compared, OpenSTA, re-simulation) | 900 | 2,801 | 2,206 | 3,312 |
| test_block (column16 on the platform's tracks, allcells on the tech LEF's, kit DRC/LVS, antenna, timing, damaged copies) | 600 | 1,499 | 2,073 | 3,064 |
| test_pinaccess (OpenROAD pin access of every cell over both grids, LEF check) | — | 412 | 421 | 781 |
| test_sim (every cell at typ and slow against its Verilog model) | 550 | 497 | 380 | 627 |
| test_abut_xor | 150 | 231 | 231 | 225 |
| test_noise | 250 | 150 | 112 | 195 |
| test_drc_lvs | 150 | 97 | 87 | 202 |
| test_pixel | 150 | 61 | 98 | 87 |
| test_mc | 100 | 59 | 48 | 89 |
| test_compare | 150 | 49 | 76 | 83 |
| test_datasheet | 100 | 10 | 18 | 18 |
| everything else | 150 | 81 | 157 | 109 |
| **all stages** | **3,600 (30 min on two cores)** | **5,947** | 3,003 (whole run) | 8,832 |

The two cores were 99 % busy (5,947 CPU-s in 3,003 s of pytest). What is
left over the 30-minute target is the Liberty regeneration (2,801 CPU-s
against its 900) and the routed blocks (1,499 against 600).

Where the hour went before this tree: the Liberty regeneration, and the
column's routing on the platform's 0.42 grid, where OpenROAD's detailed
router reached 0 violations only through its "stubborn tiles" iterations
around two Metal2 violations at counter-bit pins (1,100 of 1,491 CPU-s),
and the pin-access damaged copies (430 CPU-s). Both are gone: the first by
fixing the cell (docs/block.md), the second by placing each damaged copy
once where it fails.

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
* The routed blocks (issue 13): test_block.py 1,499 CPU-s on two cores.
  The column's global route is 468 CPU-s of OpenROAD pin access (about a
  hundred distinct placements of the counter bit on the platform's tracks,
  14 CPU-s each; docs/block.md); on the tech LEF's tracks it is 78. Routing
  column16 on the tech LEF's tracks in CI and allcells on the platform's
  (both route clean on both, 17 December 2026) would save about 400 CPU-s,
  at the price of CI no longer routing the client's column on the stock
  set-up. Under load on more cores, OpenROAD's global placement burned
  108 CPU-s where it needs 3 (six threads beside five other busy workers,
  OpenMP threads spinning at barriers): `OMP_WAIT_POLICY=PASSIVE` for the
  flow's tools is the lever to measure there; on two cores it did not show.
