# The routed check block `column16`

`skerro block column16` proves that every Skerro cell can be placed and routed
among kit cells by the open flow, and that the result passes the kit's own
checks. CI runs it (`tests/test_block.py`).

## What the block is

`blocks/column16/` models the read-out of a 16-pixel detector column:

- The 16 hits are registered in kit flops. These flops drive the A inputs of
  the wide domino ORs.
- Each domino's CLK comes from the precharge clock `PCLK` through the Skerro
  clock buffers, in a chain.
- The clock inputs of sequential cells (`SCK`, `CK`) take the block clock
  `CLK`, so CTS reaches them, and `HIT` inputs take the registered hits.
- Every other Skerro input is a bit of a kit-flop configuration shift register.
- Every Skerro output that no other Skerro cell uses is captured in a kit flop.
- An XOR of the captures (`OBS`) and an OR of the domino captures (`HITOR`)
  leave the block, so Yosys removes nothing.

`column16.v` is generated from `cell_names()` (`skerro/flow/block.py`). A new
cell is part of the block once it exists. Each cell is placed twice: copy 0 in
an N row and copy 1 in an FS row (`place_skerro.tcl`, FIRM). So the router
must reach every pin both ways up. `make` regenerates the file, and the test
fails if the committed copy is stale.

| file | role |
|---|---|
| `column16.v` | generated Verilog |
| `column16.sdc` | one 10 ns clock for the kit flops; `PCLK` is timed as an input, so CTS leaves the Skerro buffers as drawn |
| `config.mk` | ORFS configuration for platform ihp-sg13g2 |
| `dont_touch.tcl` | connects the supplies, then sets `set_dont_touch` on every Skerro instance (a dont_touch instance is skipped by `global_connect`) |
| `place_skerro.tcl` | puts the Skerro instances into both row orientations |
| `pdn.tcl` | Metal1 followpins and TopMetal1 straps; the platform's ring wants a 100 µm core |

Flow choices, and why they were made:

- **Views.** The kit's own tech LEF, stdcell LEF, Liberty, GDS and CDL are
  used, not the platform's older copies.
- **Tracks.** The routing tracks come from the kit tech LEF: Metal1 0.42 and
  Metal2 0.48, which `skerro.template` checks against. The platform's
  `make_tracks.tcl` swaps these two pitches.
- **Floorplan.** The die and core lie on that track grid, and the core is sized
  from the synthesized area at 35 % utilization. At 45 %, with the five pixel
  cells (which wire on Metal2 inside) and straps every 20 µm, the detailed
  router needed a "stubborn tiles" iteration of 29 CPU minutes for its last
  4 violations (hit lines beside a strap's via stack and beside a stretcher);
  at 35 % with straps every 40 µm it routes clean in under 2 CPU minutes.
- **Power.** Metal1 followpins and TopMetal1 straps 2.2 µm wide every 40 µm
  (`pdn.tcl`). Every strap drops a via stack to each row, and its Metal2 to
  Metal5 pads block routing; a small block needs few straps.
- **Pin access of cells that wire on Metal2.** A pin's own Metal2 (its Metal1
  wired on through Via1 inside the cell) is part of the pin's LEF PORT, not
  OBS: as OBS it covered the pin (DRT-0073 on `skr_stretch_x1/A`,
  `skr_tokpass_x1/REQ`). Around each pin's Metal1/Metal2 track crossing the
  cell keeps 0.72 µm of Metal2 track free (the Metal2 minimum area Mn.d over
  its width): with only the via pad kept free, the router found no access
  point on pins boxed in by cell Metal2 (DRT-0073 on `skr_mask_x1/Q`,
  `skr_cntbit_x1/LD`). Both are template rules (`skerro.lef`,
  `skerro.layout.static`).
- **Clock sinks stay movable.** Every Skerro instance is `dont_touch` except
  those with a pin on the block clock `CLK` (the counter bit's `SCK`): CTS
  must reconnect a sink to its clock buffers, which a `dont_touch` instance
  refuses (ODB-0370).
- **Fill.** `FILL_CELLS` is set to fill cells only, because decaps break M1.b.
- **No CTS dummy loads.** A dummy load is an inverter with an open output.
- **Skerro cells are `dont_use` for the flow.** The resizer had taken the
  clock buffers as data buffers.
- **Skerro Liberty.** The block uses `lib/skerro_*.lib` when all three corners
  exist. Until then it uses a provisional Liberty written into `build/` (pins,
  function, area, placeholder delays), and one test fails until the committed
  files are present.

## What is checked

- The detailed router leaves zero violations, and its logs contain no
  pin-access message (DRT-0068/0071/0073/0074).
- Every Skerro instance of the Verilog is in the routed DEF, in both
  orientations, and the flow added no Skerro instance of its own.
- The kit's `run_drc.py --no_density` (main and maximal decks) finds nothing in
  `6_final.gds`.
- The kit's `run_lvs.py --run_mode=deep` matches `6_final.gds` against a
  reference CDL. That CDL is the kit stdcell CDL, plus the Skerro CDLs, plus
  OpenROAD's `write_cdl -include_fillers` netlist of `6_final.odb`.

Each check has a damaged copy in `tests/test_block.py` that it must catch:

| damaged copy | what catches it |
|---|---|
| a LEF with Metal2 and Via1 blocked over one cell (that cell alone in the block, to keep the run short) | the router stops: `[ERROR DRT-0073] No access point for u0_skr_pclkbuf_x2/A` |
| one Skerro instance shifted by half a site in the merged GDS | kit DRC: Cnt.b, M1.b, M1.d, pSD.b |
| two inputs of a Skerro instance swapped in the reference CDL | kit LVS mismatch |
| a router log with violations | the log reader |
| a block Verilog that lacks a cell | the staleness check |

## Run time and results

These figures are for four cells (8 Skerro instances, 63 cells plus 136 fill
cells, 52.8 × 52.9 µm core). They were measured on 2 cores (`taskset -c 0,1`,
`SKERRO_JOBS=2`):

| stage | s |
|---|---|
| synth | 2–3 |
| floorplan | 4–5 |
| place | 5–6 |
| cts | 2–5 |
| route | 11–21 |
| finish (fill, GDS) | 6–10 |
| kit DRC | 18–27 |
| kit LVS | 4 |
| **whole block** | **about 60–80** |

The whole `tests/test_block.py` takes 115 s on 2 cores: the block, plus a
second flow run to route with the damaged LEF, plus one DRC run and one LVS
run on damaged copies.

Results:

- 0 routing violations and 0 pin-access messages.
- Every cell is placed in both N and FS rows.
- Kit DRC: 0 violations.
- Kit LVS: match.

The time grows with the number of cells mostly through route and DRC. Each new
cell adds two instances and a few flops.
