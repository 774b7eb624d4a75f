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
```
A cell argument may be a glob (`'skr_dor8_*'`) or a comma list. Bad input
(unknown cell, missing kit, failing tool) gives one line and exit 1.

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
| `skr_dor8_sfld` | footless domino OR8, X = CLK & (A0..A7); inputs low in precharge | 7.20 × 3.78 = 27.22 |
| `skr_dor8_ftd` | footed domino OR8; inputs may be high in precharge | 7.20 × 3.78 = 27.22 |

CLK low is precharge (X = 0), CLK high is evaluate.

## Checks (`make test`)

Each check has a damaged copy in the tests that it must catch: DRC (Metal1 and
GatPoly spacing cut), LVS (a gate's only contact removed, two inputs swapped,
the dynamic node cut), LEF (a pin moved off its shape), pin grid, abutment (a
shifted cell, an unflipped row), XOR (a renamed kit cell), Verilog (wrong
function), CDL (wrong device). Stage times print at the end of the run.
