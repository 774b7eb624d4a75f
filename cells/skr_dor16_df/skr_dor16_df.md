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
| A0 | input | 2.32 / 2.22 / 2.42 |
| A1 | input | 2.41 / 2.31 / 2.51 |
| A2 | input | 2.44 / 2.34 / 2.55 |
| A3 | input | 2.45 / 2.35 / 2.55 |
| A4 | input | 2.44 / 2.34 / 2.55 |
| A5 | input | 2.45 / 2.35 / 2.55 |
| A6 | input | 2.44 / 2.34 / 2.55 |
| A7 | input | 2.44 / 2.33 / 2.54 |
| A8 | input | 2.43 / 2.33 / 2.54 |
| A9 | input | 2.43 / 2.33 / 2.53 |
| A10 | input | 2.43 / 2.32 / 2.53 |
| A11 | input | 2.43 / 2.33 / 2.53 |
| A12 | input | 2.43 / 2.32 / 2.53 |
| A13 | input | 2.43 / 2.33 / 2.53 |
| A14 | input | 2.41 / 2.31 / 2.52 |
| A15 | input | 2.32 / 2.22 / 2.43 |
| CLK | input | 1.77 / 1.69 / 1.85 |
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
| A0 -> X rise | 474 (155) / 1108 (555) / 3814 (1610) | 950 (305) / 1985 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A1 -> X rise | 474 (155) / 1108 (555) / 3814 (1610) | 949 (305) / 1985 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A2 -> X rise | 474 (155) / 1108 (555) / 3814 (1610) | 949 (305) / 1985 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A3 -> X rise | 474 (155) / 1107 (555) / 3814 (1610) | 949 (305) / 1984 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A4 -> X rise | 474 (155) / 1108 (555) / 3814 (1610) | 949 (305) / 1985 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A5 -> X rise | 474 (155) / 1107 (555) / 3814 (1610) | 949 (305) / 1984 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A6 -> X rise | 474 (155) / 1108 (555) / 3814 (1610) | 949 (305) / 1985 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A7 -> X rise | 474 (155) / 1107 (555) / 3814 (1610) | 949 (305) / 1984 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A8 -> X rise | 474 (155) / 1108 (555) / 3814 (1610) | 949 (305) / 1985 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A9 -> X rise | 474 (155) / 1107 (555) / 3814 (1610) | 949 (305) / 1984 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A10 -> X rise | 474 (155) / 1108 (555) / 3814 (1610) | 949 (305) / 1985 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A11 -> X rise | 474 (155) / 1107 (555) / 3814 (1610) | 949 (305) / 1984 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A12 -> X rise | 474 (155) / 1108 (555) / 3814 (1610) | 949 (305) / 1985 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A13 -> X rise | 474 (155) / 1107 (555) / 3814 (1610) | 949 (305) / 1984 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A14 -> X rise | 474 (155) / 1108 (555) / 3814 (1610) | 949 (305) / 1985 (1046) / 5813 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| A15 -> X rise | 474 (155) / 1107 (555) / 3814 (1609) | 949 (305) / 1984 (1046) / 5812 (2933) | 222 (74) / 622 (273) / 2424 (815) |
| CLK -> X fall | 193 (61) / 537 (297) / 1649 (1205) | 305 (97) / 795 (488) / 2598 (2000) | 124 (41) / 380 (203) / 987 (826) |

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
| min_pulse_width_high CLK | 541 | 1095 | 248 |
| min_pulse_width_low CLK | 130 | 199 | 86 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 19.18 / 20.50 / 28.16 | 15.38 / 16.37 / 21.14 | 23.42 / 24.96 / 36.24 |
| A1 -> X rise | 19.14 / 20.47 / 28.15 | 15.36 / 16.35 / 21.14 | 23.38 / 24.93 / 36.23 |
| A2 -> X rise | 19.17 / 20.50 / 28.17 | 15.38 / 16.37 / 21.16 | 23.41 / 24.97 / 36.27 |
| A3 -> X rise | 19.15 / 20.48 / 28.16 | 15.36 / 16.36 / 21.15 | 23.39 / 24.94 / 36.25 |
| A4 -> X rise | 19.17 / 20.50 / 28.18 | 15.38 / 16.37 / 21.16 | 23.41 / 24.97 / 36.27 |
| A5 -> X rise | 19.15 / 20.48 / 28.16 | 15.36 / 16.36 / 21.15 | 23.39 / 24.94 / 36.25 |
| A6 -> X rise | 19.17 / 20.50 / 28.18 | 15.38 / 16.37 / 21.16 | 23.41 / 24.97 / 36.27 |
| A7 -> X rise | 19.15 / 20.48 / 28.16 | 15.36 / 16.36 / 21.15 | 23.39 / 24.94 / 36.25 |
| A8 -> X rise | 19.17 / 20.50 / 28.18 | 15.38 / 16.37 / 21.16 | 23.41 / 24.97 / 36.27 |
| A9 -> X rise | 19.15 / 20.48 / 28.16 | 15.36 / 16.36 / 21.15 | 23.39 / 24.94 / 36.25 |
| A10 -> X rise | 19.17 / 20.50 / 28.17 | 15.38 / 16.37 / 21.16 | 23.41 / 24.96 / 36.27 |
| A11 -> X rise | 19.15 / 20.48 / 28.16 | 15.36 / 16.36 / 21.15 | 23.39 / 24.94 / 36.25 |
| A12 -> X rise | 19.17 / 20.50 / 28.17 | 15.38 / 16.37 / 21.16 | 23.41 / 24.96 / 36.27 |
| A13 -> X rise | 19.15 / 20.48 / 28.16 | 15.36 / 16.36 / 21.14 | 23.39 / 24.94 / 36.25 |
| A14 -> X rise | 19.17 / 20.50 / 28.17 | 15.38 / 16.37 / 21.16 | 23.41 / 24.96 / 36.27 |
| A15 -> X rise | 19.13 / 20.46 / 28.14 | 15.34 / 16.34 / 21.13 | 23.36 / 24.92 / 36.23 |
| CLK -> X fall | 37.98 / 39.17 / 39.41 | 30.82 / 31.86 / 32.06 | 46.03 / 47.44 / 48.21 |
| A0 fall, no output change | 0.49 / 0.35 / 0.27 | 0.37 / 0.30 / 0.22 | 0.69 / 0.57 / 0.48 |
| A1 fall, no output change | 0.43 / 0.30 / 0.22 | 0.32 / 0.25 / 0.18 | 0.61 / 0.47 / 0.38 |
| A2 fall, no output change | 0.38 / 0.25 / 0.17 | 0.28 / 0.21 / 0.14 | 0.56 / 0.41 / 0.33 |
| A3 fall, no output change | 0.40 / 0.27 / 0.19 | 0.30 / 0.23 / 0.16 | 0.58 / 0.44 / 0.35 |
| A4 fall, no output change | 0.38 / 0.25 / 0.17 | 0.28 / 0.21 / 0.14 | 0.55 / 0.41 / 0.32 |
| A5 fall, no output change | 0.40 / 0.27 / 0.19 | 0.30 / 0.23 / 0.16 | 0.58 / 0.44 / 0.35 |
| A6 fall, no output change | 0.38 / 0.25 / 0.17 | 0.28 / 0.21 / 0.14 | 0.55 / 0.41 / 0.33 |
| A7 fall, no output change | 0.41 / 0.27 / 0.19 | 0.30 / 0.23 / 0.16 | 0.58 / 0.44 / 0.36 |
| A8 fall, no output change | 0.38 / 0.25 / 0.17 | 0.28 / 0.21 / 0.14 | 0.55 / 0.41 / 0.33 |
| A9 fall, no output change | 0.41 / 0.27 / 0.20 | 0.30 / 0.23 / 0.16 | 0.58 / 0.44 / 0.36 |
| A10 fall, no output change | 0.38 / 0.25 / 0.17 | 0.29 / 0.21 / 0.14 | 0.56 / 0.41 / 0.33 |
| A11 fall, no output change | 0.41 / 0.27 / 0.20 | 0.30 / 0.23 / 0.16 | 0.58 / 0.44 / 0.36 |
| A12 fall, no output change | 0.38 / 0.25 / 0.17 | 0.29 / 0.21 / 0.14 | 0.56 / 0.41 / 0.33 |
| A13 fall, no output change | 0.41 / 0.27 / 0.20 | 0.30 / 0.23 / 0.16 | 0.58 / 0.44 / 0.36 |
| A14 fall, no output change | 0.38 / 0.25 / 0.17 | 0.28 / 0.21 / 0.14 | 0.56 / 0.41 / 0.33 |
| A15 fall, no output change | 0.42 / 0.29 / 0.21 | 0.31 / 0.24 / 0.17 | 0.60 / 0.46 / 0.37 |
| CLK rise, no output change | -1.40 / -1.75 / -2.00 | -1.06 / -1.28 / -1.48 | -1.84 / -2.34 / -2.61 |
| CLK fall, no output change | 1.40 / 1.75 / 2.01 | 1.07 / 1.28 / 1.51 | 1.84 / 2.34 / 2.62 |
| leakage (nW) | 0.621 | 3.626 | 0.473 |

## Domino figures

- keeper ratio K (keeper): 0.0224

## Waveforms

The cell's `skerro sim skr_dor16_df` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor16_df_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0224
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.89* (all inputs); – / 2.21 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.93 (A0 alone), 0.73 (all inputs); 1.60 / 2.15 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.75 (A0 alone), 0.56 (all inputs); 1.33 / 1.58 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.63 (A0 alone), 0.49 (all inputs); 1.25 / 1.61 of the sfld cell
- VIL, A0 alone / all inputs (mV): 623 / 500 at 0.8 V, 643 / 519 at 0.9 V, 656 / 533 at 1 V, 666 / 543 at 1.1 V, 673 / 550 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 4 / 5 mV at tt / ff, margin 115 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0007 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 561.8 ps, mean 565.3 ps, σ 32.7 ps, worst 661.9 ps; the derate over nominal that covers 3σ / 4.5σ: 18.1 % / 26.8 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 4.2 / 5.4 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.6 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor16_df` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 47.2 | 72.6 | 0.65 |
| delay rise ps | 548 | 206 | 2.66 |
| delay fall ps | 236 | 479 | 0.493 |
| energy / event fJ (+ clock) | 72.8 | 58.7 | 1.24 |
| energy / idle cycle fJ (+ clock) | 2.38 | 0.01 | 323 |
| leakage + bias nW | 0.872 | 0.92 | 0.948 |
| C in, worst fF | 2.75 | 3.52 | 0.78 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
