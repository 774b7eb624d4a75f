# Skerro cells against the kit

`skerro compare A B [C ...] [--corner typ,slow,fast] [--load 10f]` puts Skerro
cells, kit cells (`sg13g2_*`) and named references built from kit cells side by
side: area; worst-input delay, rise and fall; energy per event and per idle
cycle with the clock's share apart; leakage and any bias current; the input
capacitance of the worst input. It prints a table, and writes
`build/compare/<A>_vs_<B>....md` and a PNG bar chart normalised to the first
operand.

```
skerro compare skr_dor8_lck sg13g2_or4_1            # OR8 domino against 2 x or4_1 + or2_1
skerro compare skr_dor16_sfld ripple16 ripple16_wire # against the RD53-class ripple chain
skerro compare skr_cntbit_x1 sg13g2_dfrbp_1          # against 2 x dfrbp_1 + mux2_1
skerro compare --library                             # the table below (docs/compare.json)
```

**What stands for what.** The first operand that is a Skerro cell or a
reference sets the function; a kit cell that cannot do it alone stands for the
kit's own circuit of that function (`skerro/compare/references.py`):

| function | kit cell typed | compared with |
|---|---|---|
| OR8 (domino) | `sg13g2_or4_1`, `sg13g2_or2_1` | `ref_or8`: 2 × sg13g2_or4_1 into sg13g2_or2_1 |
| OR16 (domino) | `sg13g2_or4_1`, `sg13g2_or2_1` | `ref_or16`: 4 × sg13g2_or4_1 into sg13g2_or4_1 |
| OR16 | (reference) | `ripple16`, `ripple16_wire`: 15 × sg13g2_or2_1 in a chain |
| counter bit | `sg13g2_dfrbp_1`, `sg13g2_mux2_1` | `ref_cntbit`: 2 × sg13g2_dfrbp_1 + sg13g2_mux2_1 (reset driven inverted, the shift flop's reset held high) |
| buffer | `sg13g2_buf_1/2/4/8/16` | itself |
| mask latch | `sg13g2_dlhr_1` | itself, EN → GATE, RESET_B held high |
| hit latch | `sg13g2_dlhrq_1` | itself, HIT → GATE, D held high, RD → RESET_B inverted |
| token pass | `sg13g2_nor2b_1`, `sg13g2_and2_1` | `ref_tokpass`: both |
| pulse stretcher | `sg13g2_dlygate4sd3_1` | `ref_stretch`: sg13g2_dlygate4sd3_1 + sg13g2_or2_1 |

**Both sides extracted.** Every implementation goes through the same
klayout-pex run (`skerro/flow/pex.py`, 2.5D, RC) and is refused if kpex's LVS
does not match: a Skerro cell from its generated layout, a kit cell from the
kit's `sg13g2_stdcell.gds` against its subcircuit in the kit's CDL, a reference
as one row of kit cells placed abutted and wired (Via1 on each pin, Metal2
stubs, Metal3 tracks; `skerro/compare/rows.py`) against the flat expansion of
the kit's CDL. Every reference row was checked clean with the kit's DRC deck
(`--no_density`). Where kpex leaves a rail-side diffusion terminal off its
net's resistor network (sg13g2_dfrbp_1: source diffusion joined to the rail
through the tap's Activ, which has no sheet resistance in kpex's tech data) the
terminal is joined to the rail's port node and nothing else is accepted.

**Bench.** skerro sim's bench on both sides (every input through the kit's
sg13g2_buf_1, the stated load on every output, 2 ns vectors, energy from the
cell's own supply), with a walk per function that is mapped onto each
implementation's pins and checked against the function at every strobe; the
definitions of every figure are in `skerro/compare/functions.py` and under the
table. Leakage and bias: the settled supply current (20 µs per state, reltol
1e-5) in stated static states (`skerro/compare/leakage.py`).

## The library

<!-- TABLE BEGIN (skerro compare --library) -->
Measured at typ, 10 fF on every output (`skerro compare --library`; figures in docs/compare.json). Each cell: Skerro / kit equivalent.

Both sides extracted, layout against layout: klayout-pex `--pdk ihp-sg13g2 --2.5D --mode RC --threads 1` on the Skerro cell's generated layout, on the kit cell's layout from the kit's sg13g2_stdcell.gds, and on a reference's row of kit cells (abutted, wired on Metal2/Metal3, the wiring extracted with it); each checked by kpex's LVS against its CDL.

Bench: every input through the kit's sg13g2_buf_1 (own supply), 10 fF on every output, 2 ns vectors, delays 50 % to 50 % at the pins, energy from the cell's own VDD; clock energy = VDD × the charge into the clock pins at their rising edges; input capacitance = charge into or out of the pin over its worst edge / VDD (Miller charge included); leakage + bias = VDD × the settled supply current, mean over the stated static states.

| Skerro cell | kit equivalent | area µm² | delay rise ps | delay fall ps | energy / event fJ (+ clock) | energy / idle cycle fJ (+ clock) | leakage + bias nW | C in, worst fF |
|---|---|---|---|---|---|---|---|---|
| `skr_cntbit_x1` | `ref_cntbit` | 94.3 / 123.4 | 266 / 248 | 374 / 230 | 54.3 / 78.8 | 20.08 / 31.14 | 0.822 / 1.23 | 4.31 / 6.68 |
| `skr_dor16_df` | `ref_or16` | 47.2 / 72.6 | 548 / 206 | 236 / 479 | 72.8 / 58.7 | 2.38 / 0.01 | 0.872 / 0.92 | 2.75 / 3.52 |
| `skr_dor16_lck` | `ref_or16` | 69.0 / 72.6 | 819 / 206 | 558 / 479 | 144.5 / 58.7 | 6.29 / 0.01 | 2.95 / 0.92 | 1.64 / 3.52 |
| `skr_dor16_sfld` | `ref_or16` | 36.3 / 72.6 | 102 / 206 | 141 / 479 | 62.9 / 58.7 | 4.27 / 0.01 | 0.607 / 0.92 | 2.79 / 3.52 |
| `skr_dor8_ck` | `ref_or8` | 25.4 / 38.1 | 94 / 184 | 156 / 362 | 57.8 / 53.6 | 9.89 / 0.00 | 0.378 / 0.467 | 2.72 / 3.52 |
| `skr_dor8_df` | `ref_or8` | 30.8 / 38.1 | 591 / 184 | 181 / 362 | 59.9 / 53.6 | 2.27 / 0.00 | 0.433 / 0.467 | 2.73 / 3.52 |
| `skr_dor8_ftd` | `ref_or8` | 30.8 / 38.1 | 107 / 184 | 116 / 362 | 64.4 / 53.6 | 12.89 / 0.00 | 0.308 / 0.467 | 2.71 / 3.52 |
| `skr_dor8_lck` | `ref_or8` | 49.0 / 38.1 | 783 / 184 | 492 / 362 | 132.2 / 53.6 | 6.12 / 0.00 | 2.74 / 0.467 | 1.61 / 3.52 |
| `skr_dor8_sfld` | `ref_or8` | 20.0 / 38.1 | 81 / 184 | 159 / 362 | 49.5 / 53.6 | 2.30 / 0.00 | 0.381 / 0.467 | 2.76 / 3.52 |
| `skr_hitlat_x1` | `sg13g2_dlhrq_1` | 16.3 / 27.2 | 126 / 198 | 271 / 93 | 31.4 / 57.0 | 0.00 / 0.00 | 0.0856 / 0.364 | 1.79 / 3.23 |
| `skr_mask_x1` | `sg13g2_dlhr_1` | 20.0 / 32.7 | 166 / 222 | 261 / 206 | 27.3 / 53.8 | 0.00 / 0.00 | 0.0813 / 0.443 | 5.27 / 3.24 |
| `skr_pclkbuf_x2` | `sg13g2_buf_2` | 10.9 / 9.1 | 94 / 71 | 94 / 73 | 35.3 / 32.7 | 0.00 / 0.00 | 0.147 / 0.162 | 3.12 / 3.30 |
| `skr_pclkbuf_x4` | `sg13g2_buf_4` | 14.5 / 14.5 | 102 / 79 | 100 / 67 | 52.5 / 45.9 | 0.00 / 0.00 | 0.273 / 0.308 | 4.19 / 4.52 |
| `skr_stretch_x1` | `ref_stretch` | 23.6 / 25.4 | 198 / 100 | 2552 / 549 | 46.4 / 80.7 | 0.00 / 0.00 | 0.221 / 0.484 | 3.89 / 5.78 |
| `skr_tokpass_x1` | `ref_tokpass` | 23.6 / 18.1 | 143 / 144 | 150 / 96 | 25.5 / 34.4 | 0.00 / 0.00 | 0.175 / 0.231 | 4.06 / 7.32 |

What each figure is, per kind of implementation:

- `ref_cntbit`, `skr_cntbit_x1`: rise = T↑→Q↑; fall = T↑→Q↓; event = one toggle: T rises and falls (mean of 0→1, 1→0); idle = one SCK cycle, SI = SO = 0, T still; clock T (event), SCK (idle)
- `ref_or16`, `ref_or8`, `ripple16`, `ripple16_wire`: rise = A↑→X↑, worst A; fall = A↓→X↓, worst A; event = one input rises and falls (mean over the inputs); idle = 8 ns, nothing moves
- `ref_stretch`, `skr_stretch_x1`: rise = A↑→X↑; fall = A↓→X↓ (the stretch); event = a 2 ns pulse on A and 10 ns after (12 ns); idle = 8 ns, nothing moves
- `ref_tokpass`, `skr_tokpass_x1`: rise = TI↑→TO/GNT↑, worst; fall = TI↓→TO/GNT↓, worst; event = a TI pulse (mean of REQ low and high); idle = 8 ns, nothing moves
- `sg13g2_buf_2`, `sg13g2_buf_4`, `skr_pclkbuf_x2`, `skr_pclkbuf_x4`: rise = A↑→X↑; fall = A↓→X↓; event = A rises and falls; idle = 8 ns, nothing moves
- `sg13g2_dlhr_1`, `skr_mask_x1`: rise = EN↑→Q↑; fall = EN↑→Q↓; event = D changes, EN pulses (Q changes); idle = 8 ns, nothing moves
- `sg13g2_dlhrq_1`, `skr_hitlat_x1`: rise = HIT↑→Q↑; fall = RD↑→Q↓; event = HIT pulse, then RD pulse; idle = 8 ns, nothing moves
- `skr_dor16_df`, `skr_dor16_sfld`, `skr_dor8_ck`, `skr_dor8_df`, `skr_dor8_sfld`: rise = A↑→X↑ in evaluate, worst A; fall = precharge CLK↓→X↓; event = 8 ns clock cycle, one input rises and falls (mean over the inputs); idle = 8 ns clock cycle, inputs low; clock CLK
- `skr_dor16_lck`, `skr_dor8_ftd`, `skr_dor8_lck`: rise = A↑→X↑ in evaluate, worst A; fall = precharge CLK↓→X↓, worst of inputs low and A0 high; event = 8 ns clock cycle, one input rises and falls (mean over the inputs); idle = 8 ns clock cycle, inputs low; clock CLK

## The column hit-OR: OR16 dominoes against the ripple chain (typ)

`ripple16`: 15 × sg13g2_or2_1, each stage ORs its pixel's hit into the chain (the chain enters the or2's B input), abutted; `ripple16_wire`: the same with one stage per pixel, 49.92 µm apart (RD53-class 50 µm pixels, 104 sites of 0.48 µm), the chain drawn as a 0.20 µm Metal3 line of that length between stages and extracted with the row (2.5D, RC), only the Metal1 rails drawn in the gaps (they stand for the pixel below the wire). The ripple's area counts its or2 cells only (the wire runs over the pixels). The dominoes' own input wiring from the pixels is not included on either side.

Break-even hit rate: the domino costs less above it (hits per second on the column; in brackets, hits per clock cycle). Latency: the clock frequency above which the domino's worst latency (A→X plus waiting out a precharge of a quarter period) beats the chain's worst A→X.

| domino | chain | A→X ps, domino / chain | energy per hit fJ, domino extra / chain | idle per clock cycle fJ | break-even at 40 MHz | break-even at 160 MHz | break-even at 320 MHz | domino faster above | precharge fits below | area µm² |
|---|---|---|---|---|---|---|---|---|---|---|
| `skr_dor16_df` | `ripple16` | 548 / 1079 | 70.4 / 172.3 | 2.38 | 0.92 MHz (0.023 per cycle) | 3.71 MHz (0.023 per cycle) | 7.43 MHz (0.023 per cycle) | 471 MHz | 1059 MHz | 47.2 / 136.1 |
| `skr_dor16_df` | `ripple16_wire` | 548 / 1356 | 70.4 / 204.0 | 2.38 | 0.702 MHz (0.018 per cycle) | 2.83 MHz (0.018 per cycle) | 5.67 MHz (0.018 per cycle) | 309 MHz | 1059 MHz | 47.2 / 136.1 |
| `skr_dor16_lck` | `ripple16` | 819 / 1079 | 138.2 / 172.3 | 6.29 | 7.39 MHz (0.18 per cycle) | 29.5 MHz (0.18 per cycle) | 58.9 MHz (0.18 per cycle) | 962 MHz | 448 MHz | 69.0 / 136.1 |
| `skr_dor16_lck` | `ripple16_wire` | 819 / 1356 | 138.2 / 204.0 | 6.29 | 3.83 MHz (0.096 per cycle) | 15.3 MHz (0.095 per cycle) | 30.5 MHz (0.095 per cycle) | 466 MHz | 448 MHz | 69.0 / 136.1 |
| `skr_dor16_sfld` | `ripple16` | 102 / 1079 | 58.6 / 172.3 | 4.27 | 1.49 MHz (0.037 per cycle) | 5.99 MHz (0.037 per cycle) | 12 MHz (0.037 per cycle) | 256 MHz | 1778 MHz | 36.3 / 136.1 |
| `skr_dor16_sfld` | `ripple16_wire` | 102 / 1356 | 58.6 / 204.0 | 4.27 | 1.16 MHz (0.029 per cycle) | 4.68 MHz (0.029 per cycle) | 9.37 MHz (0.029 per cycle) | 199 MHz | 1778 MHz | 36.3 / 136.1 |

Who wins:

- `skr_dor16_df` against `ripple16`: `skr_dor16_df` costs less energy once more than 0.023 / 0.023 / 0.023 of the clock cycles carry a hit at 40/160/320 MHz, `ripple16` below; `skr_dor16_df` has the shorter worst latency with a clock between 471 and 1059 MHz, `ripple16` below 471 MHz; areas 47 / 136 µm².
- `skr_dor16_df` against `ripple16_wire`: `skr_dor16_df` costs less energy once more than 0.018 / 0.018 / 0.018 of the clock cycles carry a hit at 40/160/320 MHz, `ripple16_wire` below; `skr_dor16_df` has the shorter worst latency with a clock between 309 and 1059 MHz, `ripple16_wire` below 309 MHz; areas 47 / 136 µm².
- `skr_dor16_lck` against `ripple16`: `skr_dor16_lck` costs less energy once more than 0.18 / 0.18 / 0.18 of the clock cycles carry a hit at 40/160/320 MHz, `ripple16` below; `ripple16` has the shorter worst latency at every clock the domino's precharge allows; areas 69 / 136 µm².
- `skr_dor16_lck` against `ripple16_wire`: `skr_dor16_lck` costs less energy once more than 0.096 / 0.095 / 0.095 of the clock cycles carry a hit at 40/160/320 MHz, `ripple16_wire` below; `ripple16_wire` has the shorter worst latency at every clock the domino's precharge allows; areas 69 / 136 µm².
- `skr_dor16_sfld` against `ripple16`: `skr_dor16_sfld` costs less energy once more than 0.037 / 0.037 / 0.037 of the clock cycles carry a hit at 40/160/320 MHz, `ripple16` below; `skr_dor16_sfld` has the shorter worst latency with a clock between 256 and 1778 MHz, `ripple16` below 256 MHz; areas 36 / 136 µm².
- `skr_dor16_sfld` against `ripple16_wire`: `skr_dor16_sfld` costs less energy once more than 0.029 / 0.029 / 0.029 of the clock cycles carry a hit at 40/160/320 MHz, `ripple16_wire` below; `skr_dor16_sfld` has the shorter worst latency with a clock between 199 and 1778 MHz, `ripple16_wire` below 199 MHz; areas 36 / 136 µm².

The ripple chain pays nothing while no hit comes (leakage only); the domino pays its clock every cycle. Latency counts a hit that arrives in precharge; "precharge fits below" is the clock at which the precharge quarter still holds CLK↓→X↓. Method: skerro/compare/ripple.py.
<!-- TABLE END -->

`make test` checks that this table is current without simulating: the figures
in docs/compare.json must have been measured from today's inputs (a digest of
every cell's generated layout, CDL, pins, style and model, the kit's stdcell
files, the measuring code, kpex's arguments and the bench settings) and the table must
be their rendering. After a change, `skerro compare --library` (about 3 minutes
on two cores once the extractions are cached, 8 from scratch) brings both back.
