# Skerro

A small cell library for the IHP SG13G2 130 nm open kit: wide-fan-in domino OR
cells for a detector column's hit-OR line, their precharge clock buffers, and
pixel/counter cells, all in the kit's 3.78 µm rows beside `sg13g2_stdcell`.

## The two commands

```
make            # builds the library: every cell's GDS under build/gds, and the
                # committed CDL, LEF and Verilog views regenerated from source
make test       # the whole check (CI runs this via .ci/run)
```

Both set up everything on a fresh machine of this image: `make` creates a
project-local virtual environment `.venv` (from `python3`, 3.11) and installs
the package with what it imports from PyPI. Nothing is installed by hand.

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
  schematic.py     xschem .sch/.sym writer and CDL export
  lef.py verilog.py  views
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
skerro sim CELL|all [--corner typ,slow[,fast]] [--load 10f]
                           # ngspice on the extracted netlist, checked against the Verilog model
```
A cell argument may be a glob (`'skr_dor8_*'`) or a comma list. Bad input
(unknown cell, missing kit, failing tool) gives one line and exit 1.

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
| `skr_dor8_sfld` | footless domino OR8, X = CLK & (A0..A7); inputs low in precharge | 20.0 |
| `skr_dor8_ftd` | footed domino OR8; inputs may be high in precharge | 23.6 |
| `skr_dor8_ck` | conditional-keeper domino OR8 (second paper, 2.1) | 25.4 |
| `skr_dor8_df` | diode-footed domino OR8 (second paper, 2.4) | 29.0 |
| `skr_dor8_lck` | long-channel keeper + open-loop difference amplifier OR8 (first paper, III) | 47.2 |
| `skr_dor16_sfld` | footless domino OR16 | 36.3 |
| `skr_dor16_df` | diode-footed domino OR16 | 47.2 |
| `skr_dor16_lck` | long-channel keeper OR16 | 67.1 |

Domino circuits, keeper ratios K and the measured table: `docs/domino.md`.

CLK low is precharge (X = 0), CLK high is evaluate.

## Checks (`make test`)

Each check has a damaged copy in the tests that it must catch: DRC (Metal1 and
GatPoly spacing cut), LVS (a gate's only contact removed, two inputs swapped,
the dynamic node cut), LEF (a pin moved off its shape), pin grid, abutment (a
shifted cell, an unflipped row), XOR (a renamed kit cell), Verilog (wrong
function), CDL (wrong device), simulation (two inputs swapped, the dynamic
node D and the buffer's Y1 cut off their gates, a CLK-to-X coupling glitch
only the hold window sees, a stated swing not reached, a supply short in
the DC test). Stage times print at the end of the run.
