# skr_dor16_df

Domino OR16, diode-footed with current mirror: every A input must be low while CLK is low.

CLK low precharges D high (X = 0); CLK high evaluates: X = A0 | ... | A15. The inputs' sources join at F, held one diode drop up by DIO (gate = drain = F): an input that is off sees a negative gate-source voltage, so the inputs leak less and need a larger noise to turn on. MIR (gate F) mirrors the evaluation current into D to make up for the slower pull-down; FB (gate X) shorts F once X has risen, which turns the mirror off and lets the input finish pulling D to 0. A long-channel feedback keeper (gate X) holds D, weak enough for the mirrored current to win.

Area 14.40 x 3.78 um = 54.43 um^2 (30 sites of the kit's CoreSite).

## Function

- `X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15)`

## Function table

| CLK | A0..A15 | X before | X |
|---|---|---|---|
| 0 | all 0 | - | 0 |
| 0 | any 1 | - | x |
| 1 | all 0 | 0 | 0 |
| 1 | any 1 | - | 1 |
| 1 | all 0 | 1 | 1 |

`X` before: the output when the row starts; `any 1`: at least one of A0..A15 high (the model gives the same answer for each alone); `x`: not defined (the datasheet's input rule is broken).

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
| X | output | - |
| A0 | input | 2.20 / 2.10 / 2.30 |
| A1 | input | 2.22 / 2.12 / 2.33 |
| A2 | input | 2.24 / 2.14 / 2.34 |
| A3 | input | 2.24 / 2.14 / 2.34 |
| A4 | input | 2.24 / 2.14 / 2.34 |
| A5 | input | 2.24 / 2.14 / 2.34 |
| A6 | input | 2.23 / 2.13 / 2.33 |
| A7 | input | 2.23 / 2.13 / 2.33 |
| A8 | input | 2.23 / 2.13 / 2.33 |
| A9 | input | 2.23 / 2.13 / 2.33 |
| A10 | input | 2.23 / 2.13 / 2.33 |
| A11 | input | 2.23 / 2.13 / 2.33 |
| A12 | input | 2.23 / 2.13 / 2.33 |
| A13 | input | 2.23 / 2.13 / 2.33 |
| A14 | input | 2.23 / 2.13 / 2.33 |
| A15 | input | 2.17 / 2.07 / 2.28 |
| CLK | input | 5.87 / 5.56 / 6.21 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_dor16_df_pinout.png)

![schematic](skr_dor16_df_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_dor16_df_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1096 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 654 (280) / 2472 (826) |
| A1 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A2 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A3 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A4 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A5 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A6 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A7 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A8 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A9 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A10 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A11 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A12 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A13 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A14 -> X rise | 550 (166) / 1180 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5947 (2983) | 255 (79) / 653 (280) / 2472 (826) |
| A15 -> X rise | 550 (166) / 1179 (570) / 3882 (1635) | 1095 (322) / 2128 (1075) / 5946 (2983) | 255 (79) / 653 (280) / 2471 (826) |
| CLK -> X fall | 77 (26) / 298 (177) / 763 (737) | 120 (42) / 448 (292) / 1392 (1228) | 52 (18) / 195 (122) / 282 (504) |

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
| hold_rising A8 rise vs CLK | 0 | 0 | 0 |
| hold_rising A8 fall vs CLK | 0 | 0 | 0 |
| setup_falling A8 rise vs CLK | 0 | 0 | 0 |
| setup_falling A8 fall vs CLK | 0 | 0 | 0 |
| hold_rising A9 rise vs CLK | 0 | 0 | 0 |
| hold_rising A9 fall vs CLK | 0 | 0 | 0 |
| setup_falling A9 rise vs CLK | 0 | 0 | 0 |
| setup_falling A9 fall vs CLK | 0 | 0 | 0 |
| hold_rising A10 rise vs CLK | 0 | 0 | 0 |
| hold_rising A10 fall vs CLK | 0 | 0 | 0 |
| setup_falling A10 rise vs CLK | 0 | 0 | 0 |
| setup_falling A10 fall vs CLK | 0 | 0 | 0 |
| hold_rising A11 rise vs CLK | 0 | 0 | 0 |
| hold_rising A11 fall vs CLK | 0 | 0 | 0 |
| setup_falling A11 rise vs CLK | 0 | 0 | 0 |
| setup_falling A11 fall vs CLK | 0 | 0 | 0 |
| hold_rising A12 rise vs CLK | 0 | 0 | 0 |
| hold_rising A12 fall vs CLK | 0 | 0 | 0 |
| setup_falling A12 rise vs CLK | 0 | 0 | 0 |
| setup_falling A12 fall vs CLK | 0 | 0 | 0 |
| hold_rising A13 rise vs CLK | 0 | 0 | 0 |
| hold_rising A13 fall vs CLK | 0 | 0 | 0 |
| setup_falling A13 rise vs CLK | 0 | 0 | 0 |
| setup_falling A13 fall vs CLK | 0 | 0 | 0 |
| hold_rising A14 rise vs CLK | 0 | 0 | 0 |
| hold_rising A14 fall vs CLK | 0 | 0 | 0 |
| setup_falling A14 rise vs CLK | 0 | 0 | 0 |
| setup_falling A14 fall vs CLK | 0 | 0 | 0 |
| hold_rising A15 rise vs CLK | 0 | 0 | 0 |
| hold_rising A15 fall vs CLK | 0 | 0 | 0 |
| setup_falling A15 rise vs CLK | 0 | 0 | 0 |
| setup_falling A15 fall vs CLK | 0 | 0 | 0 |
| min_pulse_width_high CLK | 628 | 1259 | 295 |
| min_pulse_width_low CLK | 46 | 66 | 36 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 22.49 / 22.95 / 29.79 | 18.09 / 18.51 / 22.72 | 27.52 / 27.90 / 38.93 |
| A1 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A2 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A3 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A4 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A5 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A6 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A7 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A8 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A9 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A10 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A11 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A12 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A13 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A14 -> X rise | 22.48 / 22.95 / 29.80 | 18.08 / 18.51 / 22.73 | 27.52 / 27.90 / 38.95 |
| A15 -> X rise | 22.48 / 22.94 / 29.79 | 18.07 / 18.51 / 22.73 | 27.51 / 27.89 / 38.94 |
| CLK -> X fall | 46.48 / 47.55 / 47.74 | 37.39 / 38.38 / 38.46 | 56.67 / 58.11 / 58.80 |
| A0 fall, no output change | 0.47 / 0.34 / 0.25 | 0.36 / 0.29 / 0.21 | 0.65 / 0.54 / 0.44 |
| A1 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A2 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A3 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A4 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A5 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A6 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A7 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A8 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A9 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A10 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.15 | 0.54 / 0.40 / 0.31 |
| A11 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A12 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A13 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A14 fall, no output change | 0.39 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.54 / 0.40 / 0.31 |
| A15 fall, no output change | 0.38 / 0.25 / 0.17 | 0.29 / 0.22 / 0.14 | 0.53 / 0.40 / 0.31 |
| CLK rise, no output change | -5.52 / -6.73 / -7.28 | -4.11 / -5.01 / -5.45 | -7.55 / -8.89 / -9.50 |
| CLK fall, no output change | 5.52 / 6.73 / 7.28 | 4.11 / 5.02 / 5.48 | 7.55 / 8.89 / 9.50 |
| leakage (nW) | 0.691 | 4.019 | 0.581 |

## Domino figures

- keeper ratio K (keeper): 0.0224

## Waveforms

The cell's `skerro sim skr_dor16_df` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor16_df_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0224
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.94* (all inputs); – / 2.35 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.94* (A0 alone), 0.78* (all inputs); 1.61 / 2.31 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1 V, clock period 10 ns: 0.77 (A0 alone), 0.58 (all inputs); 1.37 / 1.64 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.64 (A0 alone), 0.50 (all inputs); 1.27 / 1.62 of the sfld cell
- VIL, A0 alone / all inputs (mV): 630 / 506 at 0.8 V, 650 / 526 at 0.9 V, 664 / 541 at 1 V, 675 / 552 at 1.1 V, 683 / 560 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 6 / 5 mV at tt / ff, margin 114 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0008 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 634.9 ps, mean 632.4 ps, σ 42.8 ps, worst 758.2 ps; the derate over nominal that covers 3σ / 4.5σ: 19.8 % / 30.0 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 6.2 / 5.9 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.5 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor16_df` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 54.4 | 72.6 | 0.75 |
| delay rise ps | 606 | 206 | 2.94 |
| delay fall ps | 110 | 479 | 0.23 |
| energy / event fJ (+ clock) | 85.0 | 58.7 | 1.45 |
| energy / idle cycle fJ (+ clock) | 7.87 | 0.01 | 1.07e+03 |
| leakage + bias nW | 0.904 | 0.92 | 0.983 |
| C in, worst fF | 2.53 | 3.52 | 0.718 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
