# skr_dor16_df

Domino OR16, diode-footed with current mirror: every A input must be low while CLK is low.

CLK low precharges D high (X = 0); CLK high evaluates: X = A0 | ... | A15. The inputs' sources join at F, held one diode drop up by DIO (gate = drain = F): an input that is off sees a negative gate-source voltage, so the inputs leak less and need a larger noise to turn on. MIR (gate F) mirrors the evaluation current into D to make up for the slower pull-down; FB (gate X) shorts F once X has risen, which turns the mirror off and lets the input finish pulling D to 0. A long-channel feedback keeper (gate X) holds D, weak enough for the mirrored current to win.

Area 12.48 x 3.78 um = 47.17 um^2 (26 sites of the kit's CoreSite).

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
| A0 | input | 2.17 / 2.07 / 2.27 |
| A1 | input | 2.22 / 2.12 / 2.32 |
| A2 | input | 2.23 / 2.12 / 2.33 |
| A3 | input | 2.22 / 2.12 / 2.33 |
| A4 | input | 2.22 / 2.12 / 2.33 |
| A5 | input | 2.22 / 2.12 / 2.33 |
| A6 | input | 2.22 / 2.12 / 2.33 |
| A7 | input | 2.22 / 2.11 / 2.32 |
| A8 | input | 2.21 / 2.11 / 2.32 |
| A9 | input | 2.21 / 2.11 / 2.32 |
| A10 | input | 2.21 / 2.11 / 2.32 |
| A11 | input | 2.21 / 2.11 / 2.32 |
| A12 | input | 2.21 / 2.11 / 2.32 |
| A13 | input | 2.21 / 2.11 / 2.32 |
| A14 | input | 2.21 / 2.11 / 2.32 |
| A15 | input | 2.15 / 2.05 / 2.26 |
| CLK | input | 1.64 / 1.56 / 1.72 |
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
| A0 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5795 (2925) | 219 (74) / 618 (272) / 2418 (813) |
| A1 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 219 (74) / 618 (272) / 2418 (813) |
| A2 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A3 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A4 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1968 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A5 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1968 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A6 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A7 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A8 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A9 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A10 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A11 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A12 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A13 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A14 -> X rise | 466 (153) / 1100 (553) / 3805 (1605) | 934 (302) / 1969 (1042) / 5796 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| A15 -> X rise | 466 (153) / 1099 (553) / 3805 (1605) | 934 (302) / 1968 (1042) / 5795 (2925) | 218 (74) / 618 (272) / 2418 (813) |
| CLK -> X fall | 190 (61) / 534 (297) / 1640 (1204) | 300 (95) / 789 (486) / 2588 (1999) | 122 (41) / 378 (203) / 980 (825) |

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
| min_pulse_width_high CLK | 536 | 1080 | 248 |
| min_pulse_width_low CLK | 130 | 194 | 86 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 18.92 / 20.26 / 27.98 | 15.17 / 16.17 / 20.98 | 23.12 / 24.68 / 36.03 |
| A1 -> X rise | 18.92 / 20.25 / 27.98 | 15.17 / 16.17 / 20.98 | 23.11 / 24.68 / 36.04 |
| A2 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A3 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A4 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A5 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A6 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A7 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A8 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A9 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A10 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A11 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A12 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A13 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A14 -> X rise | 18.92 / 20.25 / 27.99 | 15.17 / 16.17 / 20.99 | 23.11 / 24.68 / 36.05 |
| A15 -> X rise | 18.91 / 20.25 / 27.99 | 15.16 / 16.16 / 20.99 | 23.10 / 24.68 / 36.04 |
| CLK -> X fall | 37.34 / 38.54 / 38.76 | 30.30 / 31.34 / 31.53 | 45.27 / 46.68 / 47.43 |
| A0 fall, no output change | 0.44 / 0.31 / 0.23 | 0.34 / 0.26 / 0.19 | 0.63 / 0.51 / 0.42 |
| A1 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.21 / 0.13 | 0.54 / 0.40 / 0.31 |
| A2 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A3 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A4 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A5 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A6 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A7 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A8 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A9 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A10 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A11 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A12 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A13 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A14 fall, no output change | 0.37 / 0.24 / 0.16 | 0.28 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| A15 fall, no output change | 0.37 / 0.24 / 0.16 | 0.27 / 0.20 / 0.13 | 0.53 / 0.39 / 0.31 |
| CLK rise, no output change | -1.38 / -1.71 / -1.95 | -1.04 / -1.25 / -1.44 | -1.81 / -2.29 / -2.54 |
| CLK fall, no output change | 1.38 / 1.71 / 1.95 | 1.05 / 1.25 / 1.47 | 1.81 / 2.29 / 2.55 |
| leakage (nW) | 0.621 | 3.626 | 0.473 |

## Domino figures

- keeper ratio K (keeper): 0.0224

## Waveforms

The cell's `skerro sim skr_dor16_df` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor16_df_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0224
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.89* (all inputs); – / 2.22 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.93 (A0 alone), 0.73 (all inputs); 1.61 / 2.14 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.75 (A0 alone), 0.56 (all inputs); 1.33 / 1.59 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.63 (A0 alone), 0.49 (all inputs); 1.25 / 1.61 of the sfld cell
- VIL, A0 alone / all inputs (mV): 623 / 500 at 0.8 V, 643 / 519 at 0.9 V, 656 / 533 at 1 V, 666 / 543 at 1.1 V, 673 / 550 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 4 / 5 mV at tt / ff, margin 115 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0007 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 553.3 ps, mean 562.4 ps, σ 35.4 ps, worst 662.1 ps; the derate over nominal that covers 3σ / 4.5σ: 20.8 % / 30.4 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 4.2 / 5.3 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.3 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor16_df` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 47.2 | 72.6 | 0.65 |
| delay rise ps | 540 | 206 | 2.62 |
| delay fall ps | 233 | 479 | 0.486 |
| energy / event fJ (+ clock) | 71.7 | 58.7 | 1.22 |
| energy / idle cycle fJ (+ clock) | 2.20 | 0.01 | 299 |
| leakage + bias nW | 0.871 | 0.92 | 0.947 |
| C in, worst fF | 2.52 | 3.52 | 0.716 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
