# Pixel and counter cells

Five static CMOS cells every pixel of a column uses, drawn by
`skerro/layout/static.py` (a column placer and gridded two-layer router for
static gates, transmission gates and latches) from each cell's device table
and column list. sg13_lv devices only, row height 3.78 µm, widths on the
0.48 µm site. Unlike the domino and buffer cells they wire on **Metal2 as well
as Metal1** inside the cell; their Metal2 is OBS in the LEF except where it
belongs to a pin's own net (then it is part of the pin's PORT), and every
signal pin is one Metal1 island holding a Metal1-track × Metal2-track
crossing with a Metal1 bar along its level that takes a Via1 anywhere within
one site (0.77 × 0.21 µm), and 0.68 × 0.77 µm of Metal2 kept clear over it:
room for the router's via pad and a Via2 on any Metal3 track, so the pin is
reached on the platform's 0.42 µm Metal2 grid at every site offset as well as
on the tech LEF's 0.48 µm grid (`template.pin_access_bar`,
`template.pin_metal2_clear`; docs/block.md).

| cell | function | W × H µm | area µm² | nearest kit cells | kit µm² |
|---|---|---|---|---|---|
| `skr_hitlat_x1` | HIT sets, RD clears, HIT wins | 4.32 × 3.78 | 16.33 | 2× nor2_1 + inv_1 | 19.96 |
| `skr_mask_x1` | Q = D while EN high; QN | 5.28 × 3.78 | 19.96 | dlhq_1 (+ inv_1 for QN) | 30.84 (36.28) |
| `skr_cntbit_x1` | toggle bit, async reset, load + shift | 24.96 × 3.78 | 94.35 | 2× dfrbp_1 + mux2_1 | 123.4 |
| `skr_tokpass_x1` | TO = TI & !REQ, GNT = TI & REQ | 6.24 × 3.78 | 23.59 | and2_1 + nor2b_1 | 18.14 |
| `skr_stretch_x1` | X = A, falls late | 6.24 × 3.78 | 23.59 | none (delay gates filter a short pulse) | — |
| total | | | 177.82 | | |

The counter bit is 76 % of what the kit needs for the same job (a count
flip-flop with reset, a shift flip-flop, a load mux), under the 99 µm² target.
The token pass is larger than the kit pair because its TO stage is sized for
the chain (1.2 µm PMOS).

## Behaviour and timing

**Hit latch.** QB = !(HIT | Y), Y = !(QB | RD), Q = !QB. While HIT is high
QB is held low whatever RD does, so a read overlapping a hit cannot clear it
while it is asserted: if HIT (stretched, see below) outlasts RD the hit is
still there for the next read. When both fall within about 30 ps of each other
the latch ends cleared (extracted, all three corners); HIT falling 30 ps or
more after RD keeps it. The model's `$setup`/`$hold` of HIT against RD's fall
marks that window. In the Liberty the latch is a set/reset latch as the
kit writes its set/reset cells: `preset : "HIT"`, `clear : "RD"`,
`clear_preset_var1 : H` (HIT wins), HIT→Q a `preset` arc and RD→Q a `clear`
arc (OpenSTA times them with `set sta_preset_clear_arcs_enabled 1`). It also
carries `enable : "HIT"` and `data_in : "HIT"`, the same set said once more
(while HIT is high the latch is open to a 1): ORFS's synthesis reads the
Liberty as a Yosys whitebox (`read_liberty -wb`), which refuses a latch with
only clear and preset (tests/test_char.py reads it both ways and keeps the
refused form as its damaged copy). The window's safe side is the
`non_seq_hold_falling` table of HIT against
RD: how long HIT must stay after RD falls for the hit to be kept. The other
side (HIT falling just before RD, where the worst case is a hit read twice)
has no table: its pass/fail boundary jumps by up to 200 ps between
neighbouring slews, a race inside the NOR pair that a table would
misrepresent.

**Mask latch.** D enters through a tristate inverter enabled by EN (D sees
only gates); a transmission gate closes the loop from QN while EN is low.
Nothing else reaches the storage node, so the value holds through any number
of hits and reads. QN is a stage the loop needs anyway.

**Counter bit.** Two six-NAND edge-triggered flip-flops (only NAND gates and
two inverters; no transmission gates, no clock inverters, every gate a joined
NMOS/PMOS pair). A transmission-gate version (56 devices) was tried first and
did not route in one row: its cut gates alternate the two clock phases, and
too many nets crossed each column for the row's tracks; the NAND version,
ordered for the fewest nets crossing any gap (five), routes in 24.0 µm (24.96 µm with the grid-independent pin access). Count: clocked by T, D = QN, so Q toggles on
each rising edge of T; RST high forces Q = 0 at once and leaves the input
latch at rest, so RST may fall while T is high with no toggle. Shift: clocked
by SCK, D = LD ? Q : SI, output SO. Timing points: Q from T↑ and RST↑; RST
recovery/removal against T↑; LD and SI setup/hold against SCK↑; with LD high
the count is sampled at SCK↑ (the last T↑ must lead it by T→Q plus setup); SO
from SCK↑. Eight bits chained Q → T count down: after n hits from reset they
read (−n) mod 256, which the read-out negates once; chained SO → SI they shift
out the loaded value while counting goes on.

**Token pass.** Two NAND2 + inverter paths; TI's NMOS sits next to the NAND
output, the GNT side is small so TI carries little load. The key figure, a
16-pixel chain with no requests, TI0 → TO15 (later of rise and fall, 50 %),
5 fF of wire per link and 2 fF on each GNT, extracted netlist:

| | typ | slow | fast |
|---|---|---|---|
| 5 fF per link | 1.95 ns | 3.13 ns | 1.27 ns |
| no wire | 1.49 ns | 2.36 ns | 0.97 ns |

about 120 ps a pixel at typ. `tests/test_pixel.py` holds the typ figure at
≤ 2.0 ns.

**Pulse stretcher.** Three skewed inverters (a strong device for the edge
that follows A's rise, a 0.15/1.2 µm device for the edge that follows its
fall) and an output inverter. A 100 ps pulse on A (30 ps edges, 5 fF on X),
extracted netlist — X stays high after A falls for:

| typ | slow | fast |
|---|---|---|
| 2.56 ns | 4.46 ns | 1.61 ns |

Stated: at least 1.5 ns at every corner, low again by 5 ns. The Verilog model
says exactly that (X = 1 until 1.5 ns after A falls, unknown until 5 ns, then
0), read once per `skerro sim` vector period (2 ns), so the model and SPICE
see the same times; `$width(posedge A, 0.1)` states the shortest pulse.

## Checks particular to these cells (`tests/test_pixel.py`)

LVS catches swapped inputs on every cell with two or more (LD and T on the
counter bit); `skerro sim` catches LD and T swapped in the counter bit's
extracted netlist; literal walks for each model and broken models that fail
them; the stretch minimum at three corners and the chain figure at typ on the
extracted netlists, each with a damaged netlist (short weak devices, a narrow
TO driver) that misses it; the column checker; the route cache against a fresh
route; Metal2 OBS in the LEF.
