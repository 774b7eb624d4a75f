# Skerro

A small cell library for the IHP SG13G2 130 nm open kit: wide-fan-in domino OR
cells for a detector column's hit-OR line, their precharge clock buffers, and
pixel/counter cells, all in the kit's 3.78 µm rows beside `sg13g2_stdcell`.

## The two commands

```
make            # builds the library: every cell's GDS under build/gds, and the
                # committed CDL, LEF and Verilog views regenerated from source
                # (and the merged release set in build/release)
make test       # the whole check (CI runs this via .ci/run)
make results    # after changing a cell: every committed measured result regenerated
                # (Liberty, docs/noise.json, docs/mc.json, docs/compare.md, docs/domino.md, datasheets)
```

Both set up everything on a fresh machine of this image: `make` creates a
project-local virtual environment `.venv` (from `python3`, 3.11) and installs
the package with what it imports from PyPI. Nothing is installed by hand.

## Targets: what is promised and not met yet

`targets.toml` lists every figure the library promises (value, unit, corner,
bench, the command that measures it, the issue or document that set it). The
tests and commands that measure a figure write it into `build/figures.json`;
`skerro targets` (or `make targets`) prints every row with its measured value
and met / UNMET (a row nothing measured, or a time measured on more cores than
the target is for, counts as not met). `.ci/run` prints the unmet rows at the
end of every run under the heading `=== UNMET TARGETS`. An unmet row never fails
CI by itself and is never hidden: a row leaves the file only once it is met.
**No release is cut while the list holds an unmet row.**

Nothing else in the suite is skipped: no `skip`, `skipif`, `xfail` or
deselection (`tests/test_targets.py` checks the suite for them); every tool a
test needs is in the image or installed by `make`.

## What it relies on, and where it comes from

| what | where | used for |
|---|---|---|
| IHP SG13G2 kit 0.3.0 | `$PDK_ROOT/ihp-sg13g2` (image) | DRC/LVS decks, rule table, layer table, stdcells for abutment and XOR, xschem symbols, ngspice models |
| EDA Python with `klayout` | `$PYTHON_EXE` (image) | runs the kit's `run_drc.py` and `run_lvs.py` |
| xschem 3.4.7 | PATH (image) | schematic → CDL export, symbols |
| Icarus Verilog 13, Verilator 5 | PATH (image) | Verilog model checks |
| `klayout` (0.30) | PyPI, into `.venv` | layout generation (klayout.db), DRC/LVS report reading, XOR |
| `click` | PyPI, into `.venv` | the `skerro` command |
| `pytest` | PyPI, into `.venv` | the test suite |
| `numpy`, `matplotlib` | PyPI, into `.venv` | waveform measurement, PNG plots |
| `klayout-pex` 0.6.12 | PyPI, into `.venv-pex` (Python 3.12.1 from pyenv, image) | parasitic extraction |
| ngspice 45 | PATH (image) | simulation with the kit's PSP models |

`PDK` is set to `ihp-sg13g2` by the Makefile and by every tool call the
package makes (the shell's `PDK` is `sky130A`).

## Layout of the repository

```
skerro/            the package
  template.py      the row template: every frame number (height, tracks, site, rails, wells, taps, levels)
  tech.py          the kit's layer table and the rules used (values read from the kit's DRC table)
  cellspec.py      a cell: pins, function, device table (the one source of sizes)
  layout/          klayout.db primitives (cell.py) and shared generators (buffer.py, domino.py)
  flow/            the kit's DRC and LVS, abutment array, XOR against kit cells
  flow/pex.py      parasitic extraction (klayout-pex) into build/pex
  sim/             ngspice benches on extracted netlists: corners, vectors, measurement, PNG
  noise/ mc/       domino noise figures (skerro noise) and Monte Carlo on keeper contention (skerro mc)
  schematic.py     xschem .sch/.sym writer and CDL export
  lef.py verilog.py  views
  export.py        the release set: merged views (skerro export)
  cli.py           the skerro command
cells/<cell>/      <cell>.py (generator + spec), .sch .sym .cdl .lef .v
tests/             pytest suite; tests/cases (our inputs), tests/fixtures (taken from elsewhere)
```

## Commands

```
skerro build CELL|all      # GDS + regenerate CDL, LEF, Verilog
skerro drc CELL|all        # kit DRC, both decks, --no_density; table; exit 1 on any violation
skerro lvs CELL|all        # kit LVS (deep) vs the xschem CDL; verdict from the LVS database
skerro abut [CELL|all]     # abutment array among kit cells, flipped rows, kit DRC
skerro pex CELL|all        # parasitic extraction (klayout-pex) -> build/pex/CELL/CELL.spice
skerro sim CELL|all [--corner typ,slow[,fast]|all] [--load 10f]
                           # ngspice on the extracted netlist, checked against the Verilog model
skerro char [CELLS] --corner typ|slow|fast|all
                           # Liberty lib/skerro_<corner>.lib from ngspice on the extracted netlists
skerro datasheet [CELLS]   # cells/CELL/CELL.md with schematic and layout pictures (also run by make)
skerro block column16|column16_kit|allcells [--tracks platform|techlef] [--verilog-only]
                           # a routed block (ORFS): violations, pin access, placement, kit DRC and
                           # LVS, antenna, density, timing at typ/slow (docs/block.md)
skerro block               # lists the blocks
skerro --version, -h       # the package version (pyproject), help (also `skerro CMD -h`)
skerro targets [--unmet]   # the promised figures (targets.toml) beside what was measured
skerro noise CELLS|all [--corner typ] [--temp 110] [--vdd 0.8,...,1.2]
                           # domino noise figures (K, ANI, VIL, 110 C hold, power, bias): docs/noise.md
skerro mc CELLS|all [--runs 100] [--hold-runs 20] [--corner typ] [--seed 1]
                           # Monte Carlo on keeper contention (kit mismatch models): delay spread,
                           # keeper wins, 110 C hold, sigma level, yield at 3/4.5 sigma: docs/mc.md
skerro sweep [CELLS] [--set DEV=W[xNF][lL],...] [--quick] [--write]
                           # sizing sweep of the domino styles, extracted: delay, energy,
                           # ANI, VIL, hold, bias per point -> docs/sweep.md/.csv/.png
skerro compare A B [C ...] [--corner typ,slow,fast] [--load 10f]
                           # Skerro cells, kit cells (sg13g2_*) and kit references (ref_or8, ripple16...)
                           # side by side, both extracted: build/compare/*.md + PNG; docs/compare.md
skerro compare --library   # every cell against its nearest kit equivalent -> docs/compare.md/.json
skerro export DIR          # the release set (merged LEF, GDS, Verilog, CDL, three Liberty files) into DIR
```
A cell argument may be a glob (`'skr_dor8_*'`) or a comma list. Bad input
(unknown cell, missing kit, failing tool, an unwritable `build/` or `cells/`,
`SKERRO_JOBS` not a whole number of 1 or more) gives one line and exit 1.
Ctrl-C ends a command within 2 s with its tools (each runs in its own process
group, ended by `skerro.pool`) and removes the run directories of unfinished
jobs; every file is written to a unique temp name and renamed (never half a
view; the umask's mode), and two runs of one cell at once wait for each other
(`skerro/fsutil.py`). `tests/test_cli.py` checks each of these.

## Release set (`skerro export DIR`; `make` leaves it in `build/release/`)

`skerro.lef`, `skerro.gds`, `skerro.v`, `skerro.cdl` and the three Liberty
files, each holding every cell once and one version string, `skerro
<version>` (the package version, as `skerro --version` prints it; no date, so
two exports give the same bytes): a comment in the first line of the text
views, `revision` in the Liberty files, the GDS library name. The LEF defines
`SITE CoreSite` (the kit's values) so that it loads beside the tech LEF alone;
beside the kit's `sg13g2_stdcell.lef` OpenROAD notes the second definition as
INFO ODB-0394. Merged from the committed per-cell views and `build/gds`;
`skerro/export.py` checks the set before renaming it into DIR (a missing view
is one line: run make). In an ORFS `config.mk` for platform ihp-sg13g2, with
`SKERRO` set to the release directory
(`ADDITIONAL_LIBS` is ignored there; see `blocks/column16/config.mk`):

```
export ADDITIONAL_LEFS = $(SKERRO)/skerro.lef
export ADDITIONAL_GDS = $(SKERRO)/skerro.gds
export ADDITIONAL_TYP_LIBS = $(SKERRO)/skerro_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(SKERRO)/skerro_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(SKERRO)/skerro_fast_1p32V_m40C.lib
export DONT_USE_CELLS += skr_*
```

`DONT_USE_CELLS += skr_*`: a flow must never pick or swap a Skerro cell on
its own. Every one is instantiated by hand for a timing discipline the
synthesis and resizer do not know (a domino evaluates only while CLK is high,
footless ones need their inputs low in precharge); the resizer took the
precharge clock buffers as data buffers, and `report_equiv_cells` groups
`skr_stretch_x1` (a pulse stretcher) with the clock buffers. The three cells
whose function is a plain buffer, `skr_pclkbuf_x2`, `skr_pclkbuf_x4` and
`skr_stretch_x1`, must also be held with `set_dont_touch` on their instances
before floorplan (as `blocks/allcells/dont_touch.tcl` does), or
`remove_buffers` deletes them; the other Skerro instances stay free so the
resizer can buffer their inputs and CTS can reconnect the counter bit's SCK.
The Liberty files protect the same cells without the flow's help:
`skr_stretch_x1` is `dont_use : true`, and every cell has its own
`cell_footprint`, so no resizer swaps one Skerro cell for another (not even
`skr_pclkbuf_x2` for `_x4`); the footless dominoes' inputs carry their
evaluate window as setup/hold against CLK (docs/char.md). The hit latch
`skr_hitlat_x1` is a set/reset latch (HIT presets, RD clears): OpenSTA times
its HIT -> Q and RD -> Q arcs only with `set sta_preset_clear_arcs_enabled 1`
in the SDC.

## Liberty (`skerro char`, docs/char.md)

`lib/skerro_typ_1p20V_25C.lib`, `lib/skerro_slow_1p08V_125C.lib`,
`lib/skerro_fast_1p32V_m40C.lib`: the kit's conventions (ns, pF, 50 % delay,
20-80 % slew, 7x7 tables on the kit's indices, 4x4 constraints) plus
`voltage_map` and `pg_pin`. Characterised from the extracted netlist at net
level (wiring resistors shorted: klayout-pex does not repeat below the net,
and the committed files must; delays 0.9-2.4 % shorter than with them, see
docs/char.md). Written by our own ngspice decks (49 table points
in one process per arc group; constraints searched inside ngspice);
deterministic (fixed rounding, no dates; 2 and 8 workers give the same
bytes), and CI regenerates every file and fails on any byte of difference.
Cost: the whole library (15 cells, three corners) takes about 15 minutes on
two cores (measured with `taskset -c 0,1`, `SKERRO_JOBS=2`; docs/char.md,
"Speed"); the counter bit alone, with its ten constraint tables, is 45 % of
it. The time grows with arc groups x netlist size per cell; a constraint
table costs 16 points x 4-6 transients (each point bracketed around a
prediction from its neighbours, then bisected to 3 ps). On the kit's own
`sg13g2_or4_1` (A->X) the flow gives 0.91-1.06 of the kit's delays at every
table point and corner (docs/char.md).

## Extraction and simulation

**Engine: klayout-pex** (`kpex --pdk ihp-sg13g2 --2.5D --mode RC`), in its own
Python 3.12 venv `.venv-pex` that `make` creates. Measured on skr_dor8_ftd:
Magic 8.3.629 from the image takes 0.3 s a cell against kpex's 4-5 s, but kpex
warns that Magic before 8.3.679 doubles sidewall capacitance, and Magic's
input-to-input coupling there is 0.36 fF where kpex gives 0.20 fF. kpex also
runs an LVS first, so the extracted nets keep their schematic names (the
dynamic node stays `D`, so benches can probe it) and a layout that does not
match is refused (its verdict is read from the LVS database: kpex exits 0 on a
mismatch). RC mode costs the same extraction time as C-only and moves the
domino's A->X delay by about 2 %. The netlist (`build/pex/CELL/CELL.spice`,
never committed) is a `.subckt` named as the cell, ports in CellSpec pin
order, `X` instances of `sg13_lv_nmos`/`sg13_lv_pmos`; it is re-extracted only
when the layout geometry, the CDL or kpex change. From Python:
`skerro.flow.pex.extracted_netlist(cell)`.

**Bench** (`skerro/sim/`): one ngspice transient per cell and corner holds all
its vectors (2 ns each), runs in parallel across cells and corners, each in
`build/sim/CELL/CORNER/` with the kit's `.spiceinit` copied (PDK fixed, `set
num_threads=1`). Corners are the kit's Liberty corners: typ = `mos_tt` 1.2 V
25 C, slow = `mos_ss` 1.08 V 125 C, fast = `mos_ff` 1.32 V -40 C
(`skerro.sim.corners.CORNERS`). Every input is driven by the kit's
`sg13g2_buf_1` (from an ideal 50 ps ramp; the 20-80 % slew it gives at the
pins, 20-37 ps, is printed), outputs drive 10 fF unless `--load` says
otherwise. Outputs are read at 10 % / 90 % of VDD 1.9 ns into each vector.
The vectors are `skerro.verilog.standard_vectors` (plus a return to the
first vector for combinational cells, two idle clock cycles for dominoes, and
a CLK-rise-with-input-high cycle for footed ones) and the same list runs in
Icarus through the cell's Verilog model: every 0/1 the model gives must be
read back from SPICE. A domino's output must also hold its level over the
whole vector whenever the model says it keeps it (evaluate with all inputs
low: X stays 0 from the clock edge on). A reduced-swing node is stated in
the spec as `notes['swing'] = {'N1': (lo, hi)}` (fractions of VDD) and
checked; a cell with no output gets a DC supply-current test. The table per
corner lists every vector (model, SPICE, volts, hold, energy, delay), the main
arcs (50 % to 50 % at the cell pins) and the energy per cycle from the cell's
own supply; waveforms go to `build/sim/CELL/CELL_CORNER.png`.

Wall time (8-core machine, `SKERRO_JOBS=2` as on CI): extraction 4.5-5.5 s a
cell; one corner 0.5 s for a buffer, 6-7 s for a domino OR8 (73 vectors);
the whole library at typ and slow, extraction included, about 25 s.

## The template

`skerro/template.py`: height 3.78 µm (nine 0.42 µm Metal1 tracks), site
`CoreSite` 0.48 µm (the Metal2 pitch), VDD/VSS rails on Metal1 0.44 µm wide
centred on the cell edges, full-width p+ and n+ well ties under the rails
contacted once a site, NWell from y = 1.75 µm and pSD over the PMOS row from
1.76 µm with the kit's overhangs, so Skerro cells abut kit cells (checked by the
abutment array). Wiring inside cells is Metal1 only; Metal2 stays free for the
router. Every signal pin holds at least one Metal1-track/Metal2-track crossing
(checked per cell).

## Cells

| cell | function | area µm² |
|---|---|---|
| `skr_pclkbuf_x2` | X = A, precharge clock buffer for ~60 fF (8 OR8 CLK pins + wire) | 2.88 × 3.78 = 10.89 |
| `skr_pclkbuf_x4` | X = A, for ~120 fF (16 OR8 CLK pins + wire) | 3.84 × 3.78 = 14.52 |
| `skr_dor8_sfld` | footless domino OR8, X = CLK & (A0..A7); inputs low in precharge | 5.28 × 3.78 = 19.96 |
| `skr_dor8_ftd` | footed domino OR8; inputs may be high in precharge | 6.24 × 3.78 = 23.59 |
| `skr_dor8_ck` | conditional-keeper domino OR8 (second paper, 2.1) | 6.72 × 3.78 = 25.40 |
| `skr_dor8_df` | diode-footed domino OR8 (second paper, 2.4) | 7.68 × 3.78 = 29.03 |
| `skr_dor8_lck` | long-channel keeper + open-loop difference amplifier OR8 (first paper, III) | 12.48 × 3.78 = 47.17 |
| `skr_dor16_sfld` | footless domino OR16 | 9.60 × 3.78 = 36.29 |
| `skr_dor16_df` | diode-footed domino OR16 | 12.48 × 3.78 = 47.17 |
| `skr_dor16_lck` | long-channel keeper OR16 | 17.76 × 3.78 = 67.13 |
| `skr_hitlat_x1` | hit latch: HIT sets, RD clears, HIT wins | 4.32 × 3.78 = 16.33 |
| `skr_mask_x1` | configuration latch, Q = D while EN high; QN | 4.32 × 3.78 = 16.33 |
| `skr_cntbit_x1` | toggle counter bit (T), async reset, load + shift (LD, SI, SCK, SO) | 24.00 × 3.78 = 90.72 |
| `skr_tokpass_x1` | token pass: TO = TI & !REQ, GNT = TI & REQ | 6.24 × 3.78 = 23.59 |
| `skr_stretch_x1` | pulse stretcher: X = A, falls at least 1.5 ns late | 6.24 × 3.78 = 23.59 |

Domino circuits, keeper ratios K and the measured table: `docs/domino.md`.
Pixel cells, their timing points and the token-chain figure: `docs/pixel.md`.
Every cell has a one-page datasheet `cells/<cell>/<cell>.md` (generated).

CLK low is precharge (X = 0), CLK high is evaluate.

## Checks (`make test`)

Each check has a damaged copy in the tests that it must catch: DRC (Metal1 and
GatPoly spacing cut), LVS (a gate's only contact removed, two inputs swapped,
the dynamic node cut), LEF (a pin moved off its shape), pin grid, abutment (a
shifted cell, an unflipped row), XOR (a renamed kit cell), Verilog (wrong
function), CDL (wrong device), simulation (two inputs swapped, the dynamic
node D and the buffer's Y1 cut off their gates, a CLK-to-X coupling glitch
only the hold window sees, a stated swing not reached, a supply short in
the DC test), pixel cells (LD and T of the counter bit swapped, in the
layout for LVS and in a netlist for `skerro sim`; every asymmetric cell's
inputs swapped; a stretcher device made short; a weak token driver; a pin's
Metal2 moved into OBS), Liberty (a pin OpenSTA cannot time, a delay halved
against a re-simulated arc, an area that disagrees with the LEF; CI
regenerates all three files and compares them, numbers to 1e-4), datasheets (a
changed Liberty value makes the page stale) and the routed block (a cell
whose pins the router cannot reach, a shifted instance for DRC, swapped
inputs for LVS, a router log with violations, a block Verilog without a
cell), noise (a keeper removed fails the 110 °C hold, a shorted diode foot
moves VIL), compare (a stale table, an inverted tree input), targets (a
malformed row, a test file that skips), CLI faults (Ctrl-C, read-only
directories, bad SKERRO_JOBS) and the release set (a cell or version string
missing from a file).

How CI runs and what it may cost: `docs/ci.md`. The suite runs on one
pytest-xdist worker per usable core, a whole test file per worker, the two
longest files first; stage times (wall and CPU) print at the end of the run
and each stage's CPU is compared with its budget in `targets.toml`.

The routed blocks (`skerro block`, docs/block.md), through ORFS on
ihp-sg13g2 with the Skerro LEF, GDS and Liberty: the client's column
`column16` (16 pixels, OR16 hit line, placed freely at 65 %) on the
platform's tracks as installed, and the every-cell check `allcells` on the
tech LEF's tracks, each with 0 routing violations, no pin-access message,
kit DRC 0, kit LVS match and antenna 0 on the merged GDS. The column routes
just as clean on the tech LEF's tracks (`skerro block column16 --tracks
techlef`, run by hand: CI routes each block on one set-up).
