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
| D | input | 1.77 / 1.69 / 1.87 |
| EN | input | 4.17 / 4.05 / 4.29 |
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
| D -> Q rise | 120 (42) / 563 (508) / 2083 (2236) | 198 (65) / 848 (788) / 3232 (3468) | 81 (29) / 376 (327) / 1340 (1431) |
| D -> Q fall | 162 (52) / 631 (524) / 2250 (2296) | 260 (84) / 1001 (886) / 3675 (3893) | 104 (36) / 424 (353) / 1499 (1542) |
| EN -> Q rise | 104 (42) / 544 (508) / 2026 (2238) | 173 (66) / 821 (788) / 3147 (3469) | 69 (29) / 364 (327) / 1317 (1432) |
| EN -> Q fall | 189 (53) / 657 (524) / 2177 (2292) | 307 (84) / 1061 (886) / 3628 (3891) | 121 (35) / 432 (353) / 1428 (1539) |
| D -> QN rise | 207 (31) / 634 (494) / 2140 (2221) | 335 (48) / 966 (767) / 3296 (3446) | 131 (20) / 420 (315) / 1377 (1418) |
| D -> QN fall | 163 (30) / 626 (506) / 2221 (2278) | 270 (50) / 1000 (860) / 3688 (3866) | 108 (20) / 422 (341) / 1448 (1528) |
| EN -> QN rise | 233 (31) / 662 (494) / 2089 (2220) | 379 (49) / 1023 (766) / 3269 (3446) | 148 (20) / 432 (316) / 1322 (1416) |
| EN -> QN fall | 148 (30) / 607 (507) / 2154 (2279) | 247 (49) / 976 (859) / 3596 (3867) | 97 (20) / 409 (340) / 1406 (1529) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| setup_falling D rise vs EN | 833 | 1047 | 747 |
| setup_falling D fall vs EN | 241 | 376 | 148 |
| hold_falling D rise vs EN | -542 | -756 | -422 |
| hold_falling D fall vs EN | -197 | -307 | -118 |
| min_pulse_width_high EN | 86 | 145 | 59 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| D -> Q rise | 5.76 / 6.23 / 10.51 | 4.74 / 4.98 / 6.90 | 6.94 / 8.34 / 21.38 |
| D -> Q fall | 12.23 / 12.94 / 17.46 | 9.77 / 10.23 / 12.36 | 15.16 / 16.99 / 30.58 |
| EN -> Q rise | 5.56 / 5.83 / 13.43 | 4.70 / 4.58 / 7.66 | 6.49 / 8.73 / 32.67 |
| EN -> Q fall | 10.85 / 11.37 / 16.75 | 8.78 / 8.99 / 11.44 | 13.20 / 15.13 / 32.55 |
| D -> QN rise | 10.90 / 11.02 / 12.91 | 8.69 / 8.79 / 9.20 | 13.54 / 14.01 / 22.24 |
| D -> QN fall | 7.20 / 7.37 / 9.29 | 5.91 / 5.99 / 6.45 | 8.67 / 9.71 / 17.52 |
| EN -> QN rise | 9.41 / 9.38 / 11.79 | 7.61 / 7.42 / 8.07 | 11.46 / 11.96 / 22.23 |
| EN -> QN fall | 7.00 / 7.02 / 10.79 | 5.87 / 5.68 / 6.92 | 8.22 / 9.64 / 23.13 |
| EN fall, no output change | 5.28 / 5.25 / 7.89 | 4.24 / 4.07 / 4.88 | 6.43 / 7.22 / 16.95 |
| leakage (nW) | 0.092 | 0.512 | 0.148 |

## Waveforms

The cell's `skerro sim skr_mask_x1` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_mask_x1_wave.png)

## Against the kit

Beside `sg13g2_dlhr_1`, both extracted, at typ with 10 fF (docs/compare.md: rise = EN↑→Q↑, fall = EN↑→Q↓).

| | `skr_mask_x1` | `sg13g2_dlhr_1` | ratio |
|---|---|---|---|
| area µm² | 20.0 | 32.7 | 0.611 |
| delay rise ps | 166 | 222 | 0.75 |
| delay fall ps | 261 | 206 | 1.27 |
| energy / event fJ (+ clock) | 27.3 | 53.8 | 0.508 |
| energy / idle cycle fJ (+ clock) | 0.00 | 0.00 | 0.183 |
| leakage + bias nW | 0.0813 | 0.443 | 0.183 |
| C in, worst fF | 5.27 | 3.24 | 1.62 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
