# Noise figures of the domino cells (`skerro noise`)

```
skerro noise PATTERN [--corner typ,slow,fast] [--temp 110] [--vdd 0.8,0.9,1.0,1.1,1.2]
```

PATTERN is a cell, a glob or a comma list of domino cells (`skr_dor8_*`,
`skr_dor16_*`), or `all` (every domino cell). `--corner` picks the kit's
model sections (typ = `mos_tt`, slow = `mos_ss`, fast = `mos_ff`; default
typ); the temperature is `--temp` (default 110 °C, the first paper's); `--vdd`
lists the supplies of VIL and the hold test. Everything runs on the extracted
netlist `build/pex/CELL/CELL.spice` (extracted first if stale), each bench
its own ngspice job on the shared pool (`skerro.pool`, one ngspice thread
each), with a progress line per job. Output: one table per cell on stdout,
`build/noise/CELL.json` (every figure, the sweeps and curves), and two PNGs,
`build/noise/CELL_ani.png` (highest X against the noise amplitude, every
run of the searches) and `build/noise/CELL_vil.png` (X(Vin) per supply,
VIL marked). A run over every domino cell also writes `docs/noise.json`,
the small committed summary the datasheets' noise section and the table
below are generated from. Bad input (unknown cell, a cell that is not a
domino, a supply outside 0.6–1.4 V, a temperature that is not a number or is
outside −40…150 °C, an unknown corner) is one line on stderr and exit 1,
before anything runs; the outputs are written only after every job has
succeeded, each through a temporary file.

Code: `skerro/noise/` (`bench.py` the decks, `measure.py` the figures,
`run.py` the command, `report.py` tables, plots, datasheet section). The
hold test there is the library's only one (`skerro.domino_table` and
`tests/test_domino.py` call it).

## Method

**Bench** (`skerro/noise/bench.py`). The cell has its own supply (energy
and currents are the cell's alone). CLK and every quiet input are driven by
the kit's `sg13g2_buf_1` from an ideal 50 ps ramp, as in `skerro sim` (the
first paper takes its inputs "from a cascaded stage", section V); X drives
10 fF. A clock cycle of period T is T/2 precharge then T/2 evaluate. Two
clocks: the first paper's 1 GHz (0.5 ns evaluate) and the column clock,
the period of `blocks/column16/column16.sdc` (10 ns; read from that file),
the clock the routed block's precharge clock runs at (docs/block.md).

**K** is the first paper's eq. (6) from the drawn sizes, computed by
`skerro.domino` (docs/domino.md); `skerro noise` reports the spec's value
and `tests/test_noise.py` keeps it equal to docs/domino.md's table and to
`docs/noise.json`.

**Output event.** Four clock cycles with A0 high in every evaluate phase
(A0's source switches with CLK's), then three with every input low. The
output event is the time X spends above VDD/2 in the last switching cycle:
from X's rise crossing in evaluate to its fall crossing after CLK falls. If
X does not reach VDD/2 within the evaluate window the cell has no event at
that clock. The same run gives the A0→X delay (50 % to 50 % at the pins)
and the energy per cycle from the cell's supply, switching (the mean of the
last two switching cycles) and idle (the last two idle cycles); average
power = energy per cycle / T.

**ANI** (first paper, section IV.A: a noise pulse as long as the output,
amplitude raised until the output fails). The pulse is an ideal trapezoid
on A0 alone (the other inputs held low by their drivers) or on every input,
50 ps edges, rising (at half height) with the CLK pin's rise. Its
half-height width is the output event's duration, cut at the end of the
evaluate window (an input high in precharge is outside a footless domino's
contract, not noise); with no output event it fills the evaluate window.
Since X falls only after CLK falls, the event mostly outlasts the evaluate
window and the pulse fills it; a slow cell (a late X rise) gets a shorter
pulse (the `pulse` column of the per-cell table says which). **Failure**:
X crosses VDD/2 at any time from the pulse's start to the end of the
following precharge (equivalently, D falls below the output inverter's
switching point). The amplitude is stepped by VDD/10 up to the first
failure, then bisected five times (resolution VDD/320, 3–4 mV) in one
ngspice run (`alterparam`). **ANI = failing amplitude / VDD**, the middle
of the last bracket; higher is more immune (the paper reads its ANI the
same way: OLDA's higher ANI is its gain). Normalised: divided by the sfld
cell of the same fan-in at the same clock, supply and mode (the sfld cell
always runs as the reference).

**VIL**: the unity-gain point of the transfer X(Vin) in evaluate (CLK
high), the lowest Vin at which dX/dVin reaches 1, with A0 alone (the other
inputs at 0) and with all inputs tied. The transfer is traced by a slow
input ramp (0.1 V/µs after CLK has risen; quasi-static: within 2 mV of a
ten times slower ramp on `skr_dor8_lck`, the slowest cell) and resampled on
a 1 mV grid. Not a DC sweep: ngspice's DC sweep of this bistable circuit
jumped to the X-high solution with D still at 0.97 VDD (skr_dor8_sfld,
1.0 V), which put VIL 160 mV low.

**Hold**: after 100 ns of precharge, evaluate with every input low for
10 µs (a shorter window misses a missing keeper at mos_tt: kit-notes) at
`--temp`, at mos_tt and mos_ff, at each supply of `--vdd` and always at
0.8 and 1.2 V. It holds while the highest X over the window stays below
10 % of VDD; the margin is 10 % VDD minus the highest X (worst of tt/ff).
The lowest supply that holds is the lowest from which every higher supply
holds at both models.

**Supply current in evaluate**: the cell's supply current averaged over
the last microsecond of the hold window (evaluate, inputs low); leakage:
averaged over the end of the precharge before it; **bias = evaluate −
leakage**, the standing current of a style that draws one in evaluate (the
lck comparator M1-M3-M5 while N1 is high drew 4.9 µA at typ until M3B,
issue 12, switched that branch off while no input is high), about zero for
every cell now.
Reported at the kit's typ corner (mos_tt, 1.2 V, 25 °C, the Liberty's
typ) and at 1.2 V, `--temp`, mos_tt and mos_ff.

## The client's faults (tests/test_noise.py, CI)

Each is a damaged copy of the extracted netlist; the damaged devices are
found through the device table (model, gate net, drain/source nets, W, L).

| fault | what the test sees |
|---|---|
| keeper removed from `skr_dor8_ck` (KS and KL2, the X-gated keepers) | the 110 °C hold fails at mos_tt (X reaches VDD) |
| keeper removed from every other cell (KEEP; for lck M2, the only device holding N4 in evaluate) | the hold fails at mos_tt in every one |
| diode foot DIO of `skr_dor16_df` shorted (F tied to VSS) | VIL (mos_tt, 1.2 V, 110 °C) of A0 alone 673 → 394 mV (−280 mV), all inputs 550 → 251 mV (−299 mV); two runs of the intact netlist agree to the bit; the test asserts a change above 10 × the run-to-run difference + 10 mV |

CI also measures one ANI point per cell (A0 alone, column clock, mos_tt,
1.2 V, 110 °C) and checks it against `docs/noise.json` (±0.01), records the
hold and bias figures (`skerro.targets.record`), and checks K and the
command's bad input.

## Results

<!-- TABLE BEGIN (skerro noise all) -->
Generated by `skerro noise all` (extracted netlists; mos_tt models, 110 °C unless stated; settings in docs/noise.json).

**ANI** (failing pulse amplitude / VDD, A0 alone / all inputs; ANIn = / sfld of the same fan-in) at mos_tt, 110 °C, beside the first paper's Table 1 (90 nm, 1 V, 110 °C, 1 GHz):

| cell | K | 1 V, T = 1 ns: one / all (ANIn one / all) | 1.2 V, T = 1 ns: one / all (ANIn one / all) | 1 V, T = 10 ns: one / all (ANIn one / all) | 1.2 V, T = 10 ns: one / all (ANIn one / all) | first paper Table 1: ANI (ANIn) |
|---|---|---|---|---|---|---|
| `skr_dor16_df` | 0.0224 | >1* / 0.89* (– / 2.21) | 0.93 / 0.73 (1.60 / 2.15) | 0.75 / 0.56 (1.33 / 1.58) | 0.63 / 0.49 (1.25 / 1.61) | – |
| `skr_dor16_lck` | 0.0497 | >1* / 0.92* (– / 2.30) | 0.98* / 0.76* (1.68 / 2.24) | 0.81 / 0.65 (1.45 / 1.85) | 0.69 / 0.55 (1.36 / 1.77) | OLDA OR16: 0.64 (1.64) |
| `skr_dor16_sfld` | 0.0411 | 0.67 / 0.40 (1.00 / 1.00) | 0.58 / 0.34 (1.00 / 1.00) | 0.56 / 0.35 (1.00 / 1.00) | 0.51 / 0.31 (1.00 / 1.00) | SFLD OR16: 0.39 (1.00) |
| `skr_dor8_ck` | 0.0411 / 0.0822 | 0.66 / 0.45 (1.05 / 1.04) | 0.59 / 0.39 (1.08 / 1.06) | 0.63 / 0.43 (1.12 / 1.10) | 0.58 / 0.38 (1.14 / 1.11) | – |
| `skr_dor8_df` | 0.0224 | >1* / 0.99* (– / 2.31) | 0.96 / 0.83 (1.75 / 2.27) | 0.79 / 0.66 (1.41 / 1.68) | 0.66 / 0.57 (1.32 / 1.67) | – |
| `skr_dor8_ftd` | 0.0616 | 0.68 / 0.47 (1.08 / 1.09) | 0.59 / 0.40 (1.06 / 1.08) | 0.57 / 0.40 (1.03 / 1.03) | 0.52 / 0.35 (1.02 / 1.04) | – |
| `skr_dor8_lck` | 0.0497 | >1* / 0.97* (– / 2.26) | 0.96 / 0.80 (1.74 / 2.18) | 0.82 / 0.69 (1.48 / 1.79) | 0.69 / 0.58 (1.37 / 1.70) | OLDA OR8: 0.69 (1.53) |
| `skr_dor8_sfld` | 0.0411 | 0.63 / 0.43 (1.00 / 1.00) | 0.55 / 0.37 (1.00 / 1.00) | 0.56 / 0.39 (1.00 / 1.00) | 0.51 / 0.34 (1.00 / 1.00) | SFLD OR8: 0.45 (1.00) |

\* no output event at this clock (X does not reach VDD/2 in the evaluate window): the pulse fills the evaluate window.

**Power** (mos_tt, 110 °C; switching: A0 high in every evaluate; idle: every input low), beside the first paper's Table 2 (1 GHz; P_t, unit not stated; P_tn = / SFLD). † X had no output event in the switching cycle (the cell does not evaluate within 0.5 ns there): not a switching figure.

| cell | A0→X ps, 1 GHz, 1.0 / 1.2 V | energy/cycle switching fJ, 1 GHz, 1.0 / 1.2 V | idle fJ, 1 GHz, 1.0 / 1.2 V | average power switching µW, 1 GHz, 1.0 / 1.2 V | P / sfld, 1 GHz, 1.0 / 1.2 V | energy/cycle switching fJ, T = 10 ns, 1.0 / 1.2 V | first paper Table 2: P_t (P_tn) |
|---|---|---|---|---|---|---|---|
| `skr_dor16_df` | –† / 365 | 23.2† / 60.4 | 8.61 / 0.03 | 23.2† / 60.4 | – / 1.01 | 49.8 / 70.9 | – |
| `skr_dor16_lck` | –† / –† | 12.2† / 39.2† | 1.03 / 37.90 | 12.2† / 39.2† | – / – | 87.5 / 151.0 | OLDA OR16: 23.8 (0.78) |
| `skr_dor16_sfld` | 158 / 108 | 41.9 / 60.0 | 0.02 / 0.02 | 41.9 / 60.0 | 1.00 / 1.00 | 42.1 / 59.4 | SFLD OR16: 29.4 (1.00) |
| `skr_dor8_ck` | 137 / 95 | 34.6 / 49.8 | 2.38 / 3.46 | 34.6 / 49.8 | 1.04 / 1.04 | 34.9 / 49.6 | – |
| `skr_dor8_df` | –† / 379 | 12.2† / 50.9 | 2.59 / 0.02 | 12.2† / 50.9 | – / 1.06 | 40.5 / 57.2 | – |
| `skr_dor8_ftd` | 214 / 144 | 37.9 / 54.5 | 0.04 / 0.07 | 37.9 / 54.5 | 1.14 / 1.14 | 37.8 / 54.0 | – |
| `skr_dor8_lck` | –† / 180 | 11.4† / 45.0 | 0.53 / 14.70 | 11.4† / 45.0 | – / 0.94 | 78.7 / 137.0 | OLDA OR8: 24 (0.94) |
| `skr_dor8_sfld` | 124 / 85 | 33.3 / 47.8 | 0.01 / 0.01 | 33.3 / 47.8 | 1.00 / 1.00 | 33.4 / 47.4 | SFLD OR8: 25.3 (1.00) |

**VIL** mV (unity gain of X(Vin) in evaluate; A0 alone / all inputs tied) at mos_tt, 110 °C, beside the second paper's Table 2 (90 nm):

| cell | 0.8 V | 0.9 V | 1 V | 1.1 V | 1.2 V |
|---|---|---|---|---|---|
| `skr_dor16_df` | 623 / 500 | 643 / 519 | 656 / 533 | 666 / 543 | 673 / 550 |
| `skr_dor16_lck` | 509 / 379 | 551 / 418 | 584 / 448 | 610 / 471 | 631 / 489 |
| `skr_dor16_sfld` | 493 / 318 | 524 / 332 | 551 / 343 | 574 / 352 | 594 / 358 |
| `skr_dor8_ck` | 546 / 384 | 586 / 404 | 621 / 420 | 652 / 433 | 680 / 444 |
| `skr_dor8_df` | 690 / 597 | 711 / 618 | 727 / 633 | 738 / 645 | 747 / 653 |
| `skr_dor8_ftd` | 504 / 364 | 536 / 381 | 564 / 395 | 589 / 406 | 610 / 416 |
| `skr_dor8_lck` | 527 / 427 | 568 / 466 | 601 / 496 | 627 / 519 | 648 / 537 |
| `skr_dor8_sfld` | 493 / 353 | 524 / 369 | 551 / 382 | 574 / 392 | 594 / 400 |
| second paper Table 2, Conditional Keeper | 380 | 413 | 450 | 505 | 544 |
| second paper Table 2, Diode footed Domino | 397 | 444 | 493 | 543 | 594 |

**Hold** (110 °C, every input low through 10 µs of evaluate; holds while X < 10% VDD): highest X mV at mos_tt / mos_ff, and the supply current in evaluate with every input low, bias (beyond leakage) and leakage:

| cell | 0.8 V | 0.9 V | 1 V | 1.1 V | 1.2 V | verdict | margin at 1.2 V mV | bias / leakage µA, typ 1.2 V 25 °C | bias µA, 1.2 V tt / ff 110 °C |
|---|---|---|---|---|---|---|---|---|---|
| `skr_dor16_df` | 3 / 2 | 2 / 4 | 4 / 4 | 4 / 4 | 4 / 5 | holds at every supply | 115 | 0.000 / 0.0007 | 0.000 / 0.003 |
| `skr_dor16_lck` | 8 / 8 | 9 / 10 | 10 / 12 | 12 / 13 | 13 / 13 | holds at every supply | 107 | 0.000 / 0.0006 | 0.144 / 0.570 |
| `skr_dor16_sfld` | 3 / 2 | 2 / 4 | 4 / 4 | 4 / 4 | 3 / 5 | holds at every supply | 115 | 0.000 / 0.0005 | 0.000 / 0.000 |
| `skr_dor8_ck` | 2 / 2 | 2 / 3 | 3 / 3 | 3 / 3 | 3 / 4 | holds at every supply | 116 | 0.000 / 0.0003 | -0.001 / -0.009 |
| `skr_dor8_df` | 4 / 3 | 3 / 5 | 5 / 4 | 4 / 5 | 4 / 6 | holds at every supply | 114 | 0.000 / 0.0004 | 0.000 / 0.001 |
| `skr_dor8_ftd` | 2 / 3 | 3 / 3 | 3 / 3 | 3 / 3 | 3 / 3 | holds at every supply | 117 | 0.000 / 0.0002 | 0.006 / 0.029 |
| `skr_dor8_lck` | 8 / 8 | 8 / 10 | 10 / 12 | 12 / 13 | 13 / 13 | holds at every supply | 107 | 0.000 / 0.0005 | 0.108 / 0.402 |
| `skr_dor8_sfld` | 3 / 2 | 2 / 4 | 4 / 3 | 3 / 4 | 4 / 5 | holds at every supply | 115 | 0.000 / 0.0003 | 0.000 / 0.000 |

**The papers' claims on SG13G2** (after extraction; computed from the tables above):

- First paper, Table 1: OLDA has 1.53x the ANI of SFLD at fan-in 8. SG13G2, lck / sfld ANI, A0 alone: 1GHz 1 V: no output event, 1GHz 1.2 V: 1.74, column 1 V: 1.47, column 1.2 V: 1.37; all inputs: 1GHz 1 V: no output event, 1GHz 1.2 V: 2.19, column 1 V: 1.79, column 1.2 V: 1.70: CONFIRMED.
- First paper, Table 2: OLDA draws 0.94x the power of SFLD at fan-in 8. SG13G2, lck / sfld energy per switching cycle: 1GHz 1 V: no output event, 1GHz 1.2 V: 0.94, column 1 V: 2.36, column 1.2 V: 2.89: MIXED (1 of 3 points) (the paper compares at equal delay; the library's cells are not sized to equal delay).
- First paper, Table 1: OLDA has 1.64x the ANI of SFLD at fan-in 16. SG13G2, lck / sfld ANI, A0 alone: 1GHz 1 V: no output event, 1GHz 1.2 V: no output event, column 1 V: 1.45, column 1.2 V: 1.36; all inputs: 1GHz 1 V: no output event, 1GHz 1.2 V: no output event, column 1 V: 1.85, column 1.2 V: 1.77: CONFIRMED.
- First paper, Table 2: OLDA draws 0.78x the power of SFLD at fan-in 16. SG13G2, lck / sfld energy per switching cycle: 1GHz 1 V: no output event, 1GHz 1.2 V: no output event, column 1 V: 2.08, column 1.2 V: 2.54: REFUTED (the paper compares at equal delay; the library's cells are not sized to equal delay).
- First paper, section III.B: with every input low the supply is not used to keep N4 high. SG13G2 `skr_dor8_lck`: 0.00 µA of bias current in evaluate at typ (1.2 V, 25 °C): CONFIRMED with M3B (added, issue 12: the M1-M3 branch conducts only while an input is high; the paper's circuit drew 4.9 µA).
- First paper, section III.B: with every input low the supply is not used to keep N4 high. SG13G2 `skr_dor16_lck`: 0.00 µA of bias current in evaluate at typ (1.2 V, 25 °C): CONFIRMED with M3B (added, issue 12: the M1-M3 branch conducts only while an input is high; the paper's circuit drew 4.9 µA).
- Second paper, Table 2: the diode-footed domino has a higher VIL than the conditional keeper at every supply 0.8-1.2 V. SG13G2 (OR8, A0 alone): df above ck at 5 of 5 supplies, by +144 mV at 0.8 V, +126 mV at 0.9 V, +106 mV at 1 V, +87 mV at 1.1 V, +67 mV at 1.2 V: CONFIRMED. Paper: +17 to +50 mV.
- Second paper, Table 2: VIL of both rises with the supply. SG13G2: CONFIRMED for ck and df between 0.8 and 1.2 V.
- Second paper, section 3: the diode-footed domino consumes less power than the conditional keeper. SG13G2, df / ck energy per switching cycle: 1GHz 1 V: no output event, 1GHz 1.2 V: 1.02, column 1 V: 1.16, column 1.2 V: 1.15: REFUTED.
<!-- TABLE END -->

## Findings

Read with the generated tables above (numbers there, not here):

- **The paper's 1 GHz setting is beyond the slow styles at 110 °C.** With
  a 0.5 ns evaluate, `df` (OR8, OR16) and `lck` (OR8) have no output event
  at 1.0 V, and `skr_dor16_df` and `skr_dor16_lck` none at 1.2 V either: X
  does not reach VDD/2 before CLK falls. Their 1 GHz ANI (marked \*) and switching energies
  (marked †) are not like-for-like figures; the column clock (10 ns) is
  where every cell evaluates, and where the claims are decided.
- **ANI**: lck and df are well above sfld at every comparable point, all
  inputs noisy more than A0 alone; ck and ftd are within about 15 % of sfld
  (ck's larger keeper only arrives after its delay; ftd's K is 1.5 x sfld's
  with its two-finger foot in series). Every cell's ANI (as a fraction of
  VDD) is lower at 1.2 V than at 1.0 V. The first paper's gain of OLDA over
  SFLD holds on SG13G2 after extraction; its power gain does not (lck spends
  2.4-3 times sfld's energy per cycle at the column clock: with an input
  high the M1-M3 branch and M2 conduct through the whole evaluate). These
  cells are not at equal delay; docs/sweep.md compares them at sfld's delay.
- **Bias current**: every style draws only leakage in evaluate with every
  input low at typ; `lck` drew about 5 µA (the comparator M1-M3-M5 with N1
  high) until M3B (issue 12). At 110 °C lck's evaluate current is still
  0.1-0.6 µA above its precharge leakage (the M1-M3B-M3 branch and M4
  leaking). The Liberty states the bias in each lck cell's description (from
  docs/noise.json) and includes it in the leakage_power of the states with
  CLK high, where it flows.
- **VIL**: df is above ck at every supply, by more than in the second
  paper's Table 2; both rise with the supply as in the paper. A0 alone
  needs a higher input than all inputs tied (one evaluation path against
  the keeper instead of n).
- **Hold**: every domino cell holds 10 µs at 110 °C at mos_tt and mos_ff
  from 0.8 V to 1.2 V, so the lowest supply that holds is 0.8 V for all;
  the smallest margin is lck's.

## Cost

`skerro noise all` with the defaults (typ models, 110 °C, five supplies;
128 ngspice jobs: ANI/cycle at 2 supplies x 2 clocks for 8 cells, hold at
2 models x 5 supplies, VIL, the typ bias run) took **6 min 13-15 s** wall
in two runs (12 min CPU) pinned to two cores (`taskset -c 2,3`, two workers).
The CI part, `tests/test_noise.py` (43 ngspice runs: hold at tt and ff and
typ, every keeper removed, one ANI point per cell, VIL of the intact and
foot-shorted skr_dor16_df twice), takes 1 min 45 s on the same two cores.
