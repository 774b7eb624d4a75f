# skr_dor8_df

Domino OR8, diode-footed with current mirror: every A input must be low while CLK is low.

CLK low precharges D high (X = 0); CLK high evaluates: X = A0 | ... | A7. The inputs' sources join at F, held one diode drop up by DIO (gate = drain = F): an input that is off sees a negative gate-source voltage, so the inputs leak less and need a larger noise to turn on. MIR (gate F) mirrors the evaluation current into D to make up for the slower pull-down; FB (gate X) shorts F once X has risen, which turns the mirror off and lets the input finish pulling D to 0. A long-channel feedback keeper (gate X) holds D, weak enough for the mirrored current to win.

Area 8.16 x 3.78 um = 30.84 um^2 (17 sites of the kit's CoreSite).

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
| A0 | input | 2.17 / 2.06 / 2.28 |
| A1 | input | 2.21 / 2.11 / 2.33 |
| A2 | input | 2.22 / 2.12 / 2.34 |
| A3 | input | 2.22 / 2.12 / 2.33 |
| A4 | input | 2.22 / 2.11 / 2.33 |
| A5 | input | 2.22 / 2.12 / 2.33 |
| A6 | input | 2.22 / 2.11 / 2.33 |
| A7 | input | 2.15 / 2.05 / 2.27 |
| CLK | input | 1.56 / 1.48 / 1.64 |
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
| A0 -> X rise | 573 (250) / 2020 (1206) / 7381 (3961) | 1148 (480) / 3735 (2233) / 12539 (7090) | 264 (123) / 1032 (597) / 4047 (1998) |
| A1 -> X rise | 573 (250) / 2021 (1206) / 7381 (3961) | 1148 (480) / 3736 (2233) / 12540 (7090) | 264 (123) / 1033 (597) / 4048 (1998) |
| A2 -> X rise | 573 (250) / 2020 (1206) / 7381 (3961) | 1147 (480) / 3735 (2233) / 12540 (7090) | 264 (123) / 1033 (597) / 4048 (1998) |
| A3 -> X rise | 573 (250) / 2020 (1206) / 7381 (3961) | 1147 (480) / 3735 (2233) / 12540 (7090) | 264 (123) / 1032 (597) / 4048 (1998) |
| A4 -> X rise | 573 (250) / 2020 (1206) / 7381 (3961) | 1147 (480) / 3735 (2233) / 12540 (7090) | 264 (123) / 1032 (597) / 4048 (1998) |
| A5 -> X rise | 573 (250) / 2020 (1206) / 7381 (3961) | 1147 (480) / 3735 (2233) / 12540 (7090) | 264 (123) / 1032 (597) / 4048 (1998) |
| A6 -> X rise | 573 (250) / 2020 (1206) / 7381 (3961) | 1147 (480) / 3735 (2233) / 12540 (7090) | 264 (123) / 1033 (597) / 4048 (1998) |
| A7 -> X rise | 573 (250) / 2020 (1206) / 7380 (3961) | 1147 (480) / 3735 (2233) / 12539 (7090) | 264 (123) / 1032 (597) / 4047 (1998) |
| CLK -> X fall | 118 (40) / 439 (281) / 1345 (1194) | 184 (64) / 650 (464) / 2240 (1983) | 78 (28) / 302 (194) / 723 (816) |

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
| min_pulse_width_high CLK | 683 | 1358 | 318 |
| min_pulse_width_low CLK | 72 | 105 | 50 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 13.00 / 18.27 / 37.71 | 10.58 / 14.79 / 29.05 | 15.46 / 20.90 / 43.16 |
| A1 -> X rise | 13.00 / 18.27 / 37.72 | 10.58 / 14.79 / 29.06 | 15.46 / 20.91 / 43.19 |
| A2 -> X rise | 13.00 / 18.27 / 37.73 | 10.58 / 14.80 / 29.06 | 15.46 / 20.91 / 43.19 |
| A3 -> X rise | 13.00 / 18.27 / 37.73 | 10.58 / 14.80 / 29.06 | 15.46 / 20.91 / 43.19 |
| A4 -> X rise | 13.00 / 18.27 / 37.73 | 10.58 / 14.80 / 29.07 | 15.46 / 20.91 / 43.19 |
| A5 -> X rise | 13.00 / 18.27 / 37.73 | 10.58 / 14.80 / 29.06 | 15.46 / 20.91 / 43.19 |
| A6 -> X rise | 13.00 / 18.27 / 37.73 | 10.58 / 14.80 / 29.06 | 15.46 / 20.91 / 43.19 |
| A7 -> X rise | 12.99 / 18.27 / 37.72 | 10.58 / 14.79 / 29.06 | 15.45 / 20.91 / 43.19 |
| CLK -> X fall | 22.86 / 23.58 / 23.74 | 18.41 / 19.02 / 19.17 | 28.01 / 28.82 / 29.13 |
| A0 fall, no output change | 0.42 / 0.27 / 0.22 | 0.33 / 0.23 / 0.18 | 0.52 / 0.31 / 0.25 |
| A1 fall, no output change | 0.34 / 0.19 / 0.14 | 0.26 / 0.17 / 0.12 | 0.43 / 0.21 / 0.16 |
| A2 fall, no output change | 0.34 / 0.19 / 0.14 | 0.26 / 0.16 / 0.12 | 0.43 / 0.21 / 0.16 |
| A3 fall, no output change | 0.34 / 0.19 / 0.14 | 0.26 / 0.16 / 0.12 | 0.43 / 0.21 / 0.16 |
| A4 fall, no output change | 0.34 / 0.19 / 0.14 | 0.26 / 0.16 / 0.12 | 0.43 / 0.21 / 0.16 |
| A5 fall, no output change | 0.34 / 0.19 / 0.14 | 0.26 / 0.16 / 0.12 | 0.43 / 0.21 / 0.15 |
| A6 fall, no output change | 0.34 / 0.19 / 0.14 | 0.26 / 0.16 / 0.12 | 0.43 / 0.21 / 0.15 |
| A7 fall, no output change | 0.34 / 0.19 / 0.14 | 0.26 / 0.16 / 0.12 | 0.43 / 0.21 / 0.16 |
| CLK rise, no output change | -1.43 / -1.74 / -1.91 | -1.08 / -1.29 / -1.42 | -1.89 / -2.30 / -2.48 |
| CLK fall, no output change | 1.43 / 1.74 / 1.91 | 1.08 / 1.29 / 1.45 | 1.90 / 2.30 / 2.48 |
| leakage (nW) | 0.259 | 1.434 | 0.250 |

## Domino figures

- keeper ratio K (keeper): 0.0224

## Waveforms

The cell's `skerro sim skr_dor8_df` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_df_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0224
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), >1* (all inputs); – / – of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.99* (A0 alone), 0.86* (all inputs); 1.80 / 2.34 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1 V, clock period 10 ns: 0.80 (A0 alone), 0.66 (all inputs); 1.43 / 1.71 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.68 (A0 alone), 0.58 (all inputs); 1.35 / 1.69 of the sfld cell
- VIL, A0 alone / all inputs (mV): 704 / 611 at 0.8 V, 728 / 634 at 0.9 V, 746 / 652 at 1 V, 760 / 665 at 1.1 V, 772 / 677 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 4 / 6 mV at tt / ff, margin 114 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0003 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 798.4 ps, mean 807.7 ps, σ 69.0 ps, worst 985.1 ps; the derate over nominal that covers 3σ / 4.5σ: 27.1 % / 40.1 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 5.2 / 6.1 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.0 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_df` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 30.8 | 38.1 | 0.809 |
| delay rise ps | 777 | 184 | 4.23 |
| delay fall ps | 155 | 362 | 0.428 |
| energy / event fJ (+ clock) | 52.0 | 53.6 | 0.97 |
| energy / idle cycle fJ (+ clock) | 2.11 | 0.00 | 564 |
| leakage + bias nW | 0.341 | 0.467 | 0.73 |
| C in, worst fF | 2.50 | 3.52 | 0.711 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
