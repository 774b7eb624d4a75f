# Sizing sweep of the domino styles (`skerro sweep`)

```
skerro sweep [CELLS] [--set DEV=W[xNF][lL],...[;...]] [--quick] [--write]
```

Every point is a domino cell with some devices resized, drawn by the cell's
own generator in the 3.78 µm row (a size the row cannot hold is reported, not
drawn smaller), extracted with the library's klayout-pex settings (its LVS
against the variant's netlist first) and measured with the library's benches
(`skerro/domino_sweep.py`): A→X and precharge CLK↓→X↓ as `skerro compare`
measures them (typ, inputs through `sg13g2_buf_1`, 10 fF on X; the same
figures as docs/domino.md and targets.toml), energy per cycle (typ, one input
rising in an 8 ns cycle), the noise figures of docs/noise.md at mos_tt,
1.2 V, 110 °C (energy per cycle with A0 high in every evaluate and ANI with
the pulse on A0 alone / on every input, at 1 GHz and at the column clock;
VIL of A0 alone / all inputs), the 110 °C hold at mos_ff (highest X over
10 µs of evaluate with every input low; it holds below 120 mV) and the bias
current in evaluate at typ (1.2 V, 25 °C).

The grid (`GRID_TEXT` in the module) varies, around each cell as committed
(`base`), what the style leaves free: precharge fingers, output inverter,
keeper, inputs (all styles); foot (ftd); the conditional keeper KL1-KL2 and
the delay of CB (ck); diode and mirror (df); comparator M4, loads M1/M2, the
bias branch M3 and N4's precharge M6-M7 (lck). `--write` writes
`docs/sweep.csv` (every figure of every point), the table below and
`docs/sweep.png` (A→X against ANI, every point, per style). `--set` measures
extra points (one per `;`-separated list) and `--quick` only the `skerro
compare` figures, for exploring. Each point's row is cached in
`build/sweep/` against its netlist, the benches' code and the module's
`MEASURE_VERSION` (a grid edit measures only the new points). A full run (all eight cells,
57 points, 2-3 ngspice minutes a point) took about 25 minutes on three
cores (`taskset -c 2,3,4`, `SKERRO_JOBS=3`).

## What the sweep decided (docs/domino.md, "Sizes chosen by the sweep")

- Precharge (since sized down again in five cells, docs/domino.md: the fast
  corner's CLK↓→X↓ went negative at the slowest CLK slew): PRE on its own full-height island, 2-4 fingers of 0.88 µm
  (`base` rows; `PRE=...` rows show the step), `df` OR16 with INVN in two
  fingers: every cell but `lck` at or under 120 ps.
- `ftd`: the two-finger foot takes A→X from 1.45-1.5 to 1.28 × sfld
  (`FOOT=0.96x1` rows).
- `lck`: M3B brings the evaluate bias to leakage (`bias µA` column).
- Limits: no sfld point is under 80 ps (OR8) or 100 ps (OR16); `df`'s best
  is its mirror widened (`MIR=0.58x4`, 460 ps, which misses the precharge
  target), `lck`'s the wider M4 (690 / 740 ps): both stay 4-9 × sfld. The
  narrow-input sfld points (`IN=0.3`) slow sfld to 160-190 ps and raise its
  ANI to 0.74-0.79; `IN=0.15` has no room for the shared source contact.

![delay against ANI](sweep.png)

<!-- SWEEP BEGIN (skerro sweep --write) -->
| cell | point | area µm² | K | A→X ps | CLK↓→X↓ ps | energy/cycle fJ (typ, 8 ns) | 1 GHz / column fJ | ANI one / all, 1 GHz | ANI one / all, column | VIL one / all mV | hold ff mV | bias µA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `skr_dor16_df` | `base` | 47.17 | 0.022 | 539.8 | 232.8 | 69.53 | 60.36 / 69.94 | 0.927 / 0.727 | 0.63 / 0.495 | 673 / 550 | 5.1 | -0 |
| `skr_dor16_df` | `PRE=0.88x5` | 54.43 | 0.022 | 587.8 | 128 | 74.69 | 59.67 / 76.14 | – / 0.811 | 0.636 / 0.492 | 673 / 551 | 7.3 | -0 |
| `skr_dor16_df` | `INVN=0.58x1` | 47.17 | 0.022 | 539.8 | 232.8 | 69.53 | 60.36 / 69.94 | 0.927 / 0.727 | 0.63 / 0.495 | 673 / 550 | 5.1 | -0 |
| `skr_dor16_df` | `INVN=0.58x2` | 50.8 | 0.022 | 579.8 | 199.9 | 74.62 | 61.63 / 75.38 | 0.977 / 0.786 | 0.639 / 0.502 | 688 / 564 | 3.9 | -0 |
| `skr_dor16_df` | `DIO=0.58` | 47.17 | 0.014 | 551 | 232.8 | 69.73 | 60.05 / 70.05 | 0.936 / 0.745 | 0.642 / 0.514 | 699 / 575 | 5.1 | -0 |
| `skr_dor16_df` | `MIR=0.58x6` | 52.62 | 0.022 | 478.6 | 238.6 | 70.13 | 64.4 / 70.7 | 0.889 / 0.689 | 0.608 / 0.483 | 631 / 508 | 5 | -0 |
| `skr_dor16_lck` | `base` | 68.95 | 0.050 | 810.8 | 551.6 | 137.76 | 39.17 / 150.15 | 0.977 / 0.758 | 0.686 / 0.545 | 631 / 489 | 12.6 | 0 |
| `skr_dor16_lck` | `M4=0.96x4` | 68.95 | 0.050 | 740 | 575.8 | 141.06 | 36.38 / 154.05 | 0.958 / 0.736 | 0.667 / 0.527 | 606 / 466 | 12.1 | 0 |
| `skr_dor16_lck` | `INVN=0.58` | 68.95 | 0.050 | 821.9 | 514.2 | 138.89 | 44.57 / 151.86 | 0.98 / 0.761 | 0.686 / 0.548 | 645 / 504 | 11.6 | 0 |
| `skr_dor16_lck` | `M3=0.15l2.0` | 74.39 | 0.050 | 812.4 | 578.8 | 134.67 | 36.7 / 145.72 | 0.977 / 0.761 | 0.686 / 0.545 | 631 / 489 | 12.8 | 0.001 |
| `skr_dor16_sfld` | `base` | 36.29 | 0.041 | 99.8 | 138.8 | 57.88 | 59.17 / 58.63 | 0.577 / 0.339 | 0.505 / 0.308 | 594 / 358 | 4.8 | -0 |
| `skr_dor16_sfld` | `PRE=0.88x3` | 36.29 | 0.041 | 101 | 119.7 | 58.67 | 60.6 / 60.08 | 0.58 / 0.339 | 0.505 / 0.308 | 594 / 358 | 4.7 | -0 |
| `skr_dor16_sfld` | `INVP=0.88x4` | 36.29 | 0.041 | 98.3 | 148 | 61.92 | 63.23 / 62.63 | 0.577 / 0.336 | 0.502 / 0.305 | 591 / 356 | 5.3 | -0 |
| `skr_dor16_sfld` | `KEEP=0.3` | 36.29 | 0.082 | 103.1 | 140 | 59.63 | 61.11 / 60.51 | 0.605 / 0.348 | 0.545 / 0.323 | 642 / 379 | 4.8 | -0 |
| `skr_dor16_sfld` | `KEEP=0.51` | 36.29 | 0.140 | 111.6 | 141.9 | 64 | 65.36 / 64.51 | 0.655 / 0.367 | 0.611 / 0.352 | 722 / 410 | 4.8 | -0 |
| `skr_dor16_sfld` | `IN=0.7` | 36.29 | 0.056 | 112.7 | 129.1 | 53.89 | 55.16 / 54.69 | 0.617 / 0.358 | 0.545 / 0.327 | 644 / 382 | 5.3 | -0 |
| `skr_dor16_sfld` | `IN=0.3` | 36.29 | 0.132 | 183 | 113.2 | 48.91 | 49.96 / 49.58 | 0.767 / 0.414 | 0.67 / 0.383 | 794 / 450 | 6.4 | -0 |
| `skr_dor16_sfld` | `IN=0.15` | layout: no room for a contact in strip VSS at x=0.86 |||||||||||
| `skr_dor16_sfld` | `IN=0.15,KEEP=0.51` | layout: no room for a contact in strip VSS at x=0.86 |||||||||||
| `skr_dor8_ck` | `base` | 25.4 | 0.082 | 92.8 | 154.5 | 50.73 | 49.2 / 49.02 | 0.595 / 0.389 | 0.577 / 0.38 | 680 / 444 | 3.9 | -0 |
| `skr_dor8_ck` | `PRE=0.88` | 25.4 | 0.082 | 92.8 | 154.5 | 50.73 | 49.2 / 49.02 | 0.595 / 0.389 | 0.577 / 0.38 | 680 / 444 | 3.9 | -0 |
| `skr_dor8_ck` | `KS=0.3` | 25.4 | 0.123 | 96.3 | 155.9 | 52.54 | 51.09 / 50.95 | 0.623 / 0.402 | 0.605 / 0.395 | 716 / 462 | 3.8 | -0 |
| `skr_dor8_ck` | `KL1=0.5,KL2=0.5` | 25.4 | 0.110 | 97.7 | 156.3 | 53.81 | 50.87 / 50.74 | 0.614 / 0.398 | 0.605 / 0.395 | 719 / 463 | 4.3 | -0 |
| `skr_dor8_ck` | `DN=0.15l0.5` | 23.59 | 0.082 | 92.8 | 152.2 | 50.23 | 48.76 / 48.31 | 0.605 / 0.395 | 0.577 / 0.38 | 680 / 444 | 4.1 | -0 |
| `skr_dor8_ck` | `DN=0.15l2.0` | 29.03 | 0.082 | 92.8 | 158 | 51.64 | 49.72 / 50.32 | 0.57 / 0.377 | 0.558 / 0.373 | 680 / 444 | 3.4 | -0 |
| `skr_dor8_df` | `base` | 30.84 | 0.022 | 582.7 | 179.3 | 57.05 | 50.98 / 56.66 | 0.958 / 0.827 | 0.664 / 0.57 | 747 / 653 | 6.3 | -0 |
| `skr_dor8_df` | `PRE=0.88x4` | 36.29 | 0.022 | 642.7 | 114.6 | 61.4 | 47.06 / 62.19 | 0.948 / 0.845 | 0.67 / 0.577 | 747 / 653 | 6.8 | -0 |
| `skr_dor8_df` | `DIO=0.58` | 30.84 | 0.014 | 594.5 | 179.3 | 57.23 | 50.94 / 56.71 | 0.973 / 0.833 | 0.68 / 0.583 | 766 / 669 | 6.3 | -0 |
| `skr_dor8_df` | `MIR=0.58x4` | 32.66 | 0.022 | 437.5 | 185.8 | 56.65 | 55.93 / 56.99 | 0.864 / 0.733 | 0.614 / 0.527 | 673 / 581 | 6.3 | -0 |
| `skr_dor8_df` | `INVN=0.4` | 30.84 | 0.022 | 562.2 | 204.4 | 55.16 | 50.63 / 54.92 | 0.93 / 0.798 | 0.658 / 0.567 | 739 / 645 | 6.9 | -0 |
| `skr_dor8_df` | `KEEP=0.3l1.0` | 30.84 | 0.045 | 698.1 | 183.4 | 63.37 | 48.52 / 61.47 | – / 0.908 | 0.727 / 0.636 | 836 / 738 | 7.2 | -0 |
| `skr_dor8_df` | `KEEP=0.15l2.0` | 30.84 | 0.011 | 583.4 | 181.7 | 58.21 | 51.48 / 58.41 | 0.964 / 0.842 | 0.63 / 0.536 | 667 / 575 | 7.1 | -0 |
| `skr_dor8_ftd` | `base` | 30.84 | 0.062 | 105.5 | 114.9 | 50.92 | 53.99 / 53.47 | 0.586 / 0.395 | 0.517 / 0.355 | 611 / 416 | 3.4 | 0 |
| `skr_dor8_ftd` | `PRE=0.88x3` | 29.03 | 0.062 | 102.2 | 122.1 | 49.59 | 51.87 / 51.46 | 0.58 / 0.392 | 0.517 / 0.355 | 611 / 416 | 3.7 | 0 |
| `skr_dor8_ftd` | `FOOT=0.96x1` | 30.84 | 0.082 | 126.4 | 110.8 | 51.54 | 54.3 / 53.97 | 0.614 / 0.417 | 0.533 / 0.37 | 626 / 431 | 3.9 | 0 |
| `skr_dor8_ftd` | `FOOT=0.96x1,PRE=0.88x3` | 29.03 | 0.082 | 122.1 | 117.4 | 50.22 | 52.25 / 51.89 | 0.605 / 0.414 | 0.533 / 0.367 | 626 / 431 | 4.3 | 0 |
| `skr_dor8_ftd` | `INVP=0.88x4` | 30.84 | 0.062 | 105 | 121.8 | 55.08 | 58.05 / 57.56 | 0.586 / 0.395 | 0.514 / 0.355 | 606 / 413 | 3.9 | 0 |
| `skr_dor8_ftd` | `KEEP=0.3` | 30.84 | 0.123 | 110.2 | 115.9 | 52.8 | 56.26 / 55.57 | 0.62 / 0.414 | 0.564 / 0.383 | 665 / 447 | 3.5 | 0 |
| `skr_dor8_lck` | `base` | 48.99 | 0.050 | 774.3 | 487.7 | 125.54 | 45.05 / 136.59 | 0.958 / 0.798 | 0.692 / 0.58 | 648 / 537 | 12.8 | 0 |
| `skr_dor8_lck` | `M4=0.96x3` | 48.99 | 0.050 | 688.4 | 505.1 | 128.09 | 41.48 / 139.19 | 0.936 / 0.773 | 0.673 / 0.564 | 623 / 514 | 12.5 | 0 |
| `skr_dor8_lck` | `INVN=0.58` | 48.99 | 0.050 | 786.8 | 454.2 | 126.65 | 50.15 / 138.31 | 0.961 / 0.805 | 0.695 / 0.583 | 663 / 552 | 11.8 | 0 |
| `skr_dor8_lck` | `M2=0.15l1.0` | 50.8 | 0.050 | 782.7 | 518.7 | 108.7 | 39.52 / 116.03 | 0.958 / 0.802 | 0.692 / 0.583 | 614 / 505 | 12.7 | 0 |
| `skr_dor8_lck` | `M6=0.88l0.3,M7=0.88` | 48.99 | 0.073 | 818.3 | 396.7 | 126.81 | 59.57 / 137.25 | 0.97 / 0.808 | 0.695 / 0.586 | 648 / 537 | 16.5 | 0 |
| `skr_dor8_lck` | `M3=0.15l2.0` | 54.43 | 0.050 | 775.9 | 507.7 | 122.3 | 41.77 / 132.35 | 0.958 / 0.802 | 0.692 / 0.583 | 648 / 537 | 12.8 | 0.001 |
| `skr_dor8_lck` | `M1=0.15l2.0` | 48.99 | 0.050 | 774.5 | 499.6 | 122.67 | 44.36 / 130.04 | 0.958 / 0.798 | 0.692 / 0.58 | 648 / 537 | 12.8 | 0 |
| `skr_dor8_sfld` | `base` | 19.96 | 0.041 | 79.9 | 156.9 | 46.65 | 47.19 / 46.82 | 0.552 / 0.367 | 0.505 / 0.342 | 594 / 400 | 4.7 | -0 |
| `skr_dor8_sfld` | `PRE=0.88` | 19.96 | 0.041 | 79.9 | 156.9 | 46.65 | 47.19 / 46.82 | 0.552 / 0.367 | 0.505 / 0.342 | 594 / 400 | 4.7 | -0 |
| `skr_dor8_sfld` | `PRE=0.88x3` | 21.77 | 0.041 | 83.4 | 105 | 48.99 | 50.69 / 50.32 | 0.558 / 0.37 | 0.505 / 0.342 | 594 / 400 | 5.7 | -0 |
| `skr_dor8_sfld` | `INVN=0.58x2` | 21.77 | 0.041 | 84.3 | 135.4 | 49.54 | 50.23 / 49.91 | 0.561 / 0.373 | 0.511 / 0.348 | 604 / 406 | 3.7 | -0 |
| `skr_dor8_sfld` | `INVP=0.7x3` | 19.96 | 0.041 | 82.4 | 149.4 | 44.58 | 45.1 / 44.71 | 0.552 / 0.367 | 0.508 / 0.345 | 598 / 403 | 4.4 | -0 |
| `skr_dor8_sfld` | `INVP=0.88x4` | 19.96 | 0.041 | 79.3 | 170.8 | 50.71 | 51.31 / 51.15 | 0.552 / 0.367 | 0.502 / 0.342 | 591 / 398 | 5.1 | -0 |
| `skr_dor8_sfld` | `KEEP=0.3` | 19.96 | 0.082 | 82.7 | 158.3 | 48.2 | 48.9 / 48.56 | 0.58 / 0.383 | 0.545 / 0.364 | 642 / 425 | 4.6 | -0 |
| `skr_dor8_sfld` | `KEEP=0.51` | 19.96 | 0.140 | 89.7 | 160.7 | 51.94 | 52.57 / 52.03 | 0.639 / 0.411 | 0.611 / 0.395 | 722 / 464 | 4.4 | -0 |
| `skr_dor8_sfld` | `IN=0.7` | 19.96 | 0.056 | 90.5 | 147 | 44.66 | 45.2 / 44.78 | 0.592 / 0.389 | 0.545 / 0.367 | 644 / 428 | 5.1 | -0 |
| `skr_dor8_sfld` | `IN=0.3` | 19.96 | 0.132 | 149.2 | 130.6 | 42.62 | 43.04 / 42.71 | 0.73 / 0.455 | 0.67 / 0.433 | 794 / 507 | 5.9 | -0 |
| `skr_dor8_sfld` | `IN=0.15` | layout: no room for a contact in strip VSS at x=0.86 |||||||||||
| `skr_dor8_sfld` | `IN=0.15,KEEP=0.51` | layout: no room for a contact in strip VSS at x=0.86 |||||||||||
<!-- SWEEP END -->

## The styles at equal delay (first paper, Tables 1–3)

Generated from `docs/sweep.csv` by `skerro sweep --write` (or printed by
`python -m skerro.domino_equal`; method in `skerro/domino_equal.py`): every
cell as committed against the sfld cell of the same fan-in interpolated to
the same A→X along sfld's own sweep points (its keeper, inverter, precharge
and input sizes). ANI: mos_tt, 1.2 V, 110 °C, 1 GHz (the paper's clock;
A0 alone / every input). P_n: energy per cycle at 1 GHz (A0 high in every
evaluate), which at one clock is the power ratio. GPC = ANI_n / (P_n × t_n² ×
A_n), the first paper's eq. (11), with ANI_n of A0 alone.

<!-- EQUAL BEGIN (skerro sweep --write) -->
| cell | A→X ps (t_n) | sfld reference | ANI one / all (ANI_n) | energy/cycle 1 GHz fJ (P_n) | energy/cycle column clock fJ (/ sfld) | area µm² (A_n) | GPC eq. (11) | first paper (normalised to SFLD) |
|---|---|---|---|---|---|---|---|---|
| `skr_dor8_sfld` | 79.9 (1.00) | sfld between INVP=0.88x4 and base | 0.55 / 0.37 (1.00 / 1.00) | 47.2 (1.00) | 46.8 (1.00) | 20.0 (1.00) | 1.00 | 1 (reference) |
| `skr_dor8_ftd` | 105.5 (1.00) | sfld between IN=0.7 and IN=0.3 | 0.59 / 0.40 (0.93 / 0.97) | 54.0 (1.21) | 53.5 (1.21) | 30.8 (1.55) | 0.50 | – |
| `skr_dor8_ck` | 92.8 (1.00) | sfld between IN=0.7 and IN=0.3 | 0.59 / 0.39 (1.00 / 0.99) | 49.2 (1.09) | 49.0 (1.10) | 25.4 (1.27) | 0.72 | – |
| `skr_dor8_df` | 582.7 (3.91) | slowest sfld point (IN=0.3, 149.2 ps) | 0.96 / 0.83 (1.31 / 1.82) | 51.0 (1.18) | 56.7 (1.33) | 30.8 (1.55) | 0.05 | – |
| `skr_dor8_lck` | 774.3 (5.19) | slowest sfld point (IN=0.3, 149.2 ps) | 0.96 / 0.80 (1.31 / 1.75) | 45.0 (1.05) | 136.6 (3.20) | 49.0 (2.45) | 0.02 | Table 1 ANI_n 1.53; Table 2 P_n 0.94; Table 3 (fan-in 32) A_n 1.19, GPC 1.55 |
| `skr_dor16_sfld` | 99.8 (1.00) | sfld between INVP=0.88x4 and base | 0.58 / 0.34 (1.00 / 1.00) | 59.2 (1.00) | 58.6 (1.00) | 36.3 (1.00) | 1.00 | 1 (reference) |
| `skr_dor16_df` | 539.8 (2.95) | slowest sfld point (IN=0.3, 183 ps) | 0.93 / 0.73 (1.21 / 1.76) | 60.4 (1.21) | 69.9 (1.41) | 47.2 (1.30) | 0.09 | – |
| `skr_dor16_lck` | 810.8 (4.43) | slowest sfld point (IN=0.3, 183 ps) | 0.98 / 0.76 (1.27 / 1.83) | 39.2 † (0.78) | 150.2 (3.03) | 69.0 (1.90) | 0.04 | Table 1 ANI_n 1.64; Table 2 P_n 0.78; Table 3 (fan-in 32) A_n 1.19, GPC 1.55 |

'>': no pulse up to VDD failed the cell (ANI counted as 1: a lower bound). †: X does not reach VDD/2 within the 0.5 ns evaluate window at 1 GHz (no output event): that energy is not a switching figure, and P_n and GPC of the row say nothing.

Directions of the papers' claimed gains, at equal delay where the sweep reaches it:

- `skr_dor8_ftd`, at equal delay: ANI 0.93x sfld (no claim in the papers; its foot lets inputs be high in precharge); GPC 0.50.
- `skr_dor8_ck`, at equal delay: ANI 1.00x sfld (second paper, 2.1: the conditional keeper raises noise tolerance at little delay): REFUTED; GPC 0.72.
- `skr_dor8_df`, at 3.91x sfld's delay (sfld reaches no slower point): ANI 1.31x sfld (second paper, 2.4: the diode foot raises noise tolerance): not decided at equal delay (holds against sfld's slowest point); GPC 0.05.
- `skr_dor8_lck` (OLDA), at 5.19x sfld's delay (sfld reaches no slower point): ANI 1.31x sfld (paper 1.53x): not decided at equal delay (holds against sfld's slowest point); power 1.05x (paper 0.94x, lower): not decided at equal delay (fails against sfld's slowest point); GPC 0.02 (paper, fan-in 32: 1.55, above 1): REFUTED (at equal delay it would be at most ANI_n / (P_n x A_n) = 0.51).
- `skr_dor16_df`, at 2.95x sfld's delay (sfld reaches no slower point): ANI 1.21x sfld (second paper, 2.4: the diode foot raises noise tolerance): not decided at equal delay (holds against sfld's slowest point); GPC 0.09.
- `skr_dor16_lck` (OLDA), at 4.43x sfld's delay (sfld reaches no slower point): ANI 1.27x sfld (paper 1.64x): not decided at equal delay (holds against sfld's slowest point); power: not comparable at 1 GHz (the cell does not evaluate within 0.5 ns; at the column clock 3.03x sfld: not decided at equal delay (fails against sfld's slowest point)); GPC 0.04 (paper, fan-in 32: 1.55, above 1): not decided (no output event at 1 GHz, so no power figure there).
<!-- EQUAL END -->
