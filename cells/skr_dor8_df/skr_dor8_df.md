# skr_dor8_df

Domino OR8, diode-footed with current mirror: every A input must be low while CLK is low.

CLK low precharges D high (X = 0); CLK high evaluates: X = A0 | ... | A7. The inputs' sources join at F, held one diode drop up by DIO (gate = drain = F): an input that is off sees a negative gate-source voltage, so the inputs leak less and need a larger noise to turn on. MIR (gate F) mirrors the evaluation current into D to make up for the slower pull-down; FB (gate X) shorts F once X has risen, which turns the mirror off and lets the input finish pulling D to 0. A long-channel feedback keeper (gate X) holds D, weak enough for the mirrored current to win.

Area 9.12 x 3.78 um = 34.47 um^2 (19 sites of the kit's CoreSite).

## Function

- `X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)`

## Function table

| CLK | A0..A7 | X before | X |
|---|---|---|---|
| 0 | all 0 | - | 0 |
| 0 | any 1 | - | x |
| 1 | all 0 | 0 | 0 |
| 1 | any 1 | - | 1 |
| 1 | all 0 | 1 | 1 |

`X` before: the output when the row starts; `any 1`: at least one of A0..A7 high (the model gives the same answer for each alone); `x`: not defined (the datasheet's input rule is broken).

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
| X | output | - |
| A0 | input | 2.18 / 2.08 / 2.29 |
| A1 | input | 2.23 / 2.13 / 2.34 |
| A2 | input | 2.24 / 2.13 / 2.35 |
| A3 | input | 2.23 / 2.13 / 2.35 |
| A4 | input | 2.23 / 2.13 / 2.34 |
| A5 | input | 2.23 / 2.13 / 2.35 |
| A6 | input | 2.23 / 2.13 / 2.34 |
| A7 | input | 2.17 / 2.06 / 2.28 |
| CLK | input | 4.41 / 4.18 / 4.67 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_dor8_df_pinout.png)

![schematic](skr_dor8_df_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_dor8_df_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 558 (182) / 1253 (587) / 4124 (1665) | 1123 (361) / 2296 (1119) / 6458 (3072) | 249 (88) / 674 (286) / 2585 (829) |
| A1 -> X rise | 558 (182) / 1253 (587) / 4124 (1665) | 1123 (361) / 2296 (1119) / 6458 (3072) | 249 (88) / 674 (286) / 2585 (829) |
| A2 -> X rise | 558 (182) / 1252 (587) / 4124 (1665) | 1123 (361) / 2296 (1119) / 6458 (3072) | 249 (88) / 674 (286) / 2585 (829) |
| A3 -> X rise | 558 (182) / 1252 (587) / 4124 (1665) | 1123 (361) / 2296 (1119) / 6458 (3072) | 249 (88) / 674 (286) / 2585 (829) |
| A4 -> X rise | 558 (182) / 1252 (587) / 4124 (1665) | 1123 (361) / 2296 (1119) / 6458 (3072) | 249 (88) / 674 (286) / 2585 (829) |
| A5 -> X rise | 558 (182) / 1252 (587) / 4124 (1665) | 1123 (361) / 2296 (1119) / 6458 (3072) | 249 (88) / 674 (286) / 2585 (829) |
| A6 -> X rise | 558 (182) / 1252 (587) / 4124 (1665) | 1123 (361) / 2296 (1119) / 6458 (3072) | 249 (88) / 674 (286) / 2585 (829) |
| A7 -> X rise | 557 (182) / 1252 (587) / 4124 (1665) | 1122 (361) / 2296 (1119) / 6457 (3072) | 249 (88) / 674 (286) / 2584 (829) |
| CLK -> X fall | 81 (34) / 366 (281) / 1052 (1194) | 125 (55) / 567 (466) / 1897 (1985) | 55 (24) / 240 (193) / 466 (816) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| hold_rising A0 rise vs CLK | 0 | 0 | 0 |
| hold_rising A0 fall vs CLK | 0 | 0 | 0 |
| setup_falling A0 rise vs CLK | 0 | 0 | 0 |
| setup_falling A0 fall vs CLK | 0 | 0 | 0 |
| hold_rising A1 rise vs CLK | 0 | 0 | 0 |
| hold_rising A1 fall vs CLK | 0 | 0 | 0 |
| setup_falling A1 rise vs CLK | 0 | 0 | 0 |
| setup_falling A1 fall vs CLK | 0 | 0 | 0 |
| hold_rising A2 rise vs CLK | 0 | 0 | 0 |
| hold_rising A2 fall vs CLK | 0 | 0 | 0 |
| setup_falling A2 rise vs CLK | 0 | 0 | 0 |
| setup_falling A2 fall vs CLK | 0 | 0 | 0 |
| hold_rising A3 rise vs CLK | 0 | 0 | 0 |
| hold_rising A3 fall vs CLK | 0 | 0 | 0 |
| setup_falling A3 rise vs CLK | 0 | 0 | 0 |
| setup_falling A3 fall vs CLK | 0 | 0 | 0 |
| hold_rising A4 rise vs CLK | 0 | 0 | 0 |
| hold_rising A4 fall vs CLK | 0 | 0 | 0 |
| setup_falling A4 rise vs CLK | 0 | 0 | 0 |
| setup_falling A4 fall vs CLK | 0 | 0 | 0 |
| hold_rising A5 rise vs CLK | 0 | 0 | 0 |
| hold_rising A5 fall vs CLK | 0 | 0 | 0 |
| setup_falling A5 rise vs CLK | 0 | 0 | 0 |
| setup_falling A5 fall vs CLK | 0 | 0 | 0 |
| hold_rising A6 rise vs CLK | 0 | 0 | 0 |
| hold_rising A6 fall vs CLK | 0 | 0 | 0 |
| setup_falling A6 rise vs CLK | 0 | 0 | 0 |
| setup_falling A6 fall vs CLK | 0 | 0 | 0 |
| hold_rising A7 rise vs CLK | 0 | 0 | 0 |
| hold_rising A7 fall vs CLK | 0 | 0 | 0 |
| setup_falling A7 rise vs CLK | 0 | 0 | 0 |
| setup_falling A7 fall vs CLK | 0 | 0 | 0 |
| min_pulse_width_high CLK | 643 | 1293 | 290 |
| min_pulse_width_low CLK | 43 | 61 | 31 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 19.68 / 20.82 / 28.69 | 15.91 / 16.87 / 21.98 | 23.83 / 24.89 / 36.60 |
| A1 -> X rise | 19.68 / 20.82 / 28.70 | 15.91 / 16.86 / 21.99 | 23.82 / 24.89 / 36.61 |
| A2 -> X rise | 19.68 / 20.82 / 28.70 | 15.91 / 16.87 / 21.99 | 23.82 / 24.89 / 36.62 |
| A3 -> X rise | 19.68 / 20.82 / 28.70 | 15.91 / 16.87 / 21.99 | 23.82 / 24.89 / 36.62 |
| A4 -> X rise | 19.68 / 20.82 / 28.71 | 15.91 / 16.87 / 21.99 | 23.82 / 24.90 / 36.62 |
| A5 -> X rise | 19.68 / 20.82 / 28.70 | 15.91 / 16.87 / 21.99 | 23.82 / 24.89 / 36.62 |
| A6 -> X rise | 19.68 / 20.82 / 28.70 | 15.91 / 16.87 / 21.99 | 23.82 / 24.89 / 36.62 |
| A7 -> X rise | 19.67 / 20.82 / 28.70 | 15.90 / 16.86 / 21.99 | 23.82 / 24.89 / 36.62 |
| CLK -> X fall | 30.33 / 31.16 / 31.36 | 24.29 / 25.10 / 25.16 | 37.28 / 38.29 / 38.67 |
| A0 fall, no output change | 0.60 / 0.36 / 0.27 | 0.46 / 0.32 / 0.23 | 0.76 / 0.41 / 0.32 |
| A1 fall, no output change | 0.53 / 0.29 / 0.20 | 0.40 / 0.26 / 0.17 | 0.65 / 0.31 / 0.21 |
| A2 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.26 / 0.17 | 0.65 / 0.30 / 0.20 |
| A3 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.26 / 0.17 | 0.65 / 0.30 / 0.20 |
| A4 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.26 / 0.17 | 0.65 / 0.30 / 0.20 |
| A5 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.26 / 0.17 | 0.65 / 0.30 / 0.20 |
| A6 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.26 / 0.17 | 0.65 / 0.30 / 0.20 |
| A7 fall, no output change | 0.52 / 0.29 / 0.20 | 0.39 / 0.26 / 0.17 | 0.64 / 0.30 / 0.20 |
| CLK rise, no output change | -4.40 / -5.20 / -5.56 | -3.30 / -3.88 / -4.17 | -5.88 / -6.83 / -7.23 |
| CLK fall, no output change | 4.40 / 5.20 / 5.57 | 3.30 / 3.89 / 4.21 | 5.88 / 6.83 / 7.24 |
| leakage (nW) | 0.371 | 2.183 | 0.373 |

## Domino figures

- keeper ratio K (keeper): 0.0224

## Waveforms

The cell's `skerro sim skr_dor8_df` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_df_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0224
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), >1* (all inputs); – / – of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: >1 (A0 alone), 0.91 (all inputs); – / 2.47 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.79 (A0 alone), 0.66 (all inputs); 1.42 / 1.71 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.67 (A0 alone), 0.57 (all inputs); 1.33 / 1.68 of the sfld cell
- VIL, A0 alone / all inputs (mV): 690 / 597 at 0.8 V, 711 / 618 at 0.9 V, 727 / 633 at 1 V, 738 / 645 at 1.1 V, 747 / 653 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 8 / 8 mV at tt / ff, margin 112 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0004 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 656.6 ps, mean 660.4 ps, σ 57.3 ps, worst 833.0 ps; the derate over nominal that covers 3σ / 4.5σ: 26.7 % / 39.8 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 8.6 / 9.2 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.1 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_df` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 34.5 | 38.1 | 0.905 |
| delay rise ps | 620 | 184 | 3.37 |
| delay fall ps | 120 | 362 | 0.33 |
| energy / event fJ (+ clock) | 65.8 | 53.6 | 1.23 |
| energy / idle cycle fJ (+ clock) | 5.94 | 0.00 | 1.59e+03 |
| leakage + bias nW | 0.448 | 0.467 | 0.96 |
| C in, worst fF | 2.51 | 3.52 | 0.712 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
