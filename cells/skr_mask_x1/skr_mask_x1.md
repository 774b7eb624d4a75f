# skr_mask_x1

Mask latch: Q = D while EN is high, holds while EN is low; QN = !Q.

D enters through a tristate inverter enabled by EN (so D only sees gates), M = !D; Q = !M; QN = !Q. While EN is low a transmission gate closes the loop from QN back to M, so the value holds through any number of hits and reads (nothing else in the pixel reaches M). QN is the stage the loop needs anyway, so the pixel gets the inverted mask without an inverter of its own.

Area 5.28 x 3.78 um = 19.96 um^2 (11 sites of the kit's CoreSite).

## State table

| D | EN | Q before | QN before | Q | QN |
|---|---|---|---|---|---|
| ↑ | 1 | 0 | 1 | 1 | 0 |
| 1 | ↓ | 1 | 0 | 1 | 0 |
| ↓ | 0 | 1 | 0 | 1 | 0 |
| ↑ | 0 | 1 | 0 | 1 | 0 |
| 0 | ↑ | 1 | 0 | 0 | 1 |
| 0 | ↓ | 0 | 1 | 0 | 1 |
| ↑ | 0 | 0 | 1 | 0 | 1 |
| ↓ | 0 | 0 | 1 | 0 | 1 |
| ↑ | ↑ | 0 | 1 | 1 | 0 |
| ↓ | 1 | 1 | 0 | 0 | 1 |

Folded from the model's own check walk (14 steps): ↑/↓ an input's edge in that step, `-` either level, `before` the output's value when the step starts; `x`: not defined by the model.

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
| Q | output | - |
| QN | output | - |
| D | input | 1.71 / 1.63 / 1.80 |
| EN | input | 3.85 / 3.73 / 3.97 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_mask_x1_pinout.png)

![schematic](skr_mask_x1_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_mask_x1_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| D -> Q rise | 120 (43) / 563 (508) / 2080 (2236) | 196 (67) / 847 (787) / 3224 (3466) | 81 (30) / 376 (326) / 1340 (1430) |
| D -> Q fall | 162 (54) / 630 (522) / 2247 (2295) | 258 (86) / 998 (883) / 3666 (3890) | 104 (36) / 424 (352) / 1498 (1541) |
| EN -> Q rise | 106 (43) / 545 (508) / 2025 (2237) | 175 (66) / 821 (786) / 3141 (3468) | 71 (30) / 365 (327) / 1317 (1432) |
| EN -> Q fall | 187 (54) / 652 (523) / 2166 (2290) | 301 (86) / 1052 (883) / 3611 (3888) | 120 (36) / 430 (352) / 1423 (1538) |
| D -> QN rise | 204 (28) / 631 (491) / 2136 (2218) | 328 (44) / 960 (761) / 3286 (3442) | 130 (19) / 419 (314) / 1377 (1416) |
| D -> QN fall | 160 (27) / 623 (503) / 2218 (2275) | 263 (44) / 993 (854) / 3678 (3861) | 106 (18) / 421 (339) / 1447 (1526) |
| EN -> QN rise | 228 (28) / 655 (492) / 2077 (2218) | 368 (44) / 1012 (761) / 3250 (3441) | 145 (19) / 429 (314) / 1313 (1415) |
| EN -> QN fall | 147 (27) / 605 (504) / 2152 (2275) | 243 (44) / 970 (854) / 3589 (3861) | 97 (18) / 408 (338) / 1407 (1527) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| setup_falling D rise vs EN | 825 | 1034 | 743 |
| setup_falling D fall vs EN | 245 | 382 | 151 |
| hold_falling D rise vs EN | -536 | -746 | -422 |
| hold_falling D fall vs EN | -202 | -310 | -123 |
| min_pulse_width_high EN | 86 | 145 | 59 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| D -> Q rise | 5.51 / 6.08 / 10.43 | 4.48 / 4.79 / 6.76 | 6.70 / 8.25 / 21.37 |
| D -> Q fall | 11.87 / 12.68 / 17.26 | 9.43 / 9.97 / 12.15 | 14.78 / 16.75 / 30.41 |
| EN -> Q rise | 5.53 / 5.90 / 13.58 | 4.62 / 4.57 / 7.72 | 6.51 / 8.91 / 32.90 |
| EN -> Q fall | 10.54 / 11.17 / 16.63 | 8.48 / 8.78 / 11.28 | 12.89 / 14.98 / 32.57 |
| D -> QN rise | 10.54 / 10.57 / 12.44 | 8.35 / 8.37 / 8.76 | 13.16 / 13.52 / 21.75 |
| D -> QN fall | 6.95 / 7.01 / 8.92 | 5.65 / 5.64 / 6.10 | 8.44 / 9.34 / 17.17 |
| EN -> QN rise | 9.10 / 9.01 / 11.48 | 7.32 / 7.08 / 7.78 | 11.14 / 11.61 / 21.92 |
| EN -> QN fall | 6.96 / 6.81 / 10.50 | 5.78 / 5.45 / 6.61 | 8.24 / 9.48 / 22.90 |
| EN fall, no output change | 4.92 / 4.92 / 7.58 | 3.94 / 3.80 / 4.63 | 6.00 / 6.84 / 16.59 |
| leakage (nW) | 0.092 | 0.511 | 0.148 |

## Waveforms

The cell's `skerro sim skr_mask_x1` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_mask_x1_wave.png)

## Against the kit

Beside `sg13g2_dlhr_1`, both extracted, at typ with 10 fF (docs/compare.md: rise = EN↑→Q↑, fall = EN↑→Q↓).

| | `skr_mask_x1` | `sg13g2_dlhr_1` | ratio |
|---|---|---|---|
| area µm² | 16.3 | 32.7 | 0.5 |
| delay rise ps | 168 | 222 | 0.754 |
| delay fall ps | 258 | 206 | 1.25 |
| energy / event fJ (+ clock) | 26.9 | 53.8 | 0.499 |
| energy / idle cycle fJ (+ clock) | 0.00 | 0.00 | 0.183 |
| leakage + bias nW | 0.0813 | 0.444 | 0.183 |
| C in, worst fF | 4.86 | 3.24 | 1.5 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
