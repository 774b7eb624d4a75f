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
| A0 | input | 2.31 / 2.21 / 2.43 |
| A1 | input | 2.40 / 2.30 / 2.52 |
| A2 | input | 2.44 / 2.34 / 2.56 |
| A3 | input | 2.44 / 2.34 / 2.56 |
| A4 | input | 2.44 / 2.34 / 2.55 |
| A5 | input | 2.45 / 2.34 / 2.56 |
| A6 | input | 2.42 / 2.32 / 2.54 |
| A7 | input | 2.33 / 2.22 / 2.44 |
| CLK | input | 1.67 / 1.59 / 1.76 |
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
| A0 -> X rise | 509 (182) / 1208 (583) / 4091 (1655) | 1025 (358) / 2198 (1110) / 6385 (3052) | 230 (87) / 657 (285) / 2562 (826) |
| A1 -> X rise | 508 (182) / 1208 (583) / 4092 (1655) | 1024 (358) / 2197 (1110) / 6385 (3052) | 230 (87) / 657 (285) / 2562 (826) |
| A2 -> X rise | 508 (182) / 1208 (583) / 4091 (1655) | 1024 (358) / 2197 (1110) / 6385 (3052) | 230 (87) / 657 (285) / 2562 (826) |
| A3 -> X rise | 508 (182) / 1208 (583) / 4091 (1655) | 1024 (358) / 2196 (1110) / 6384 (3052) | 230 (87) / 657 (285) / 2562 (826) |
| A4 -> X rise | 508 (182) / 1208 (583) / 4091 (1655) | 1024 (358) / 2197 (1110) / 6385 (3052) | 230 (87) / 657 (285) / 2562 (826) |
| A5 -> X rise | 508 (182) / 1208 (583) / 4091 (1655) | 1024 (358) / 2196 (1110) / 6384 (3052) | 230 (87) / 657 (285) / 2562 (826) |
| A6 -> X rise | 509 (182) / 1208 (583) / 4091 (1655) | 1025 (358) / 2197 (1110) / 6385 (3052) | 230 (87) / 657 (285) / 2562 (826) |
| A7 -> X rise | 508 (182) / 1208 (583) / 4091 (1655) | 1024 (358) / 2197 (1110) / 6384 (3052) | 230 (87) / 657 (285) / 2561 (826) |
| CLK -> X fall | 144 (49) / 472 (291) / 1445 (1202) | 224 (79) / 697 (478) / 2354 (1995) | 95 (34) / 331 (199) / 813 (823) |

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
| min_pulse_width_high CLK | 591 | 1194 | 272 |
| min_pulse_width_low CLK | 92 | 140 | 63 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 18.89 / 20.41 / 28.89 | 15.18 / 16.35 / 21.95 | 23.03 / 24.56 / 36.82 |
| A1 -> X rise | 18.86 / 20.38 / 28.88 | 15.15 / 16.33 / 21.94 | 22.99 / 24.53 / 36.82 |
| A2 -> X rise | 18.88 / 20.41 / 28.90 | 15.17 / 16.35 / 21.96 | 23.02 / 24.57 / 36.85 |
| A3 -> X rise | 18.86 / 20.39 / 28.89 | 15.16 / 16.33 / 21.95 | 23.00 / 24.54 / 36.84 |
| A4 -> X rise | 18.88 / 20.41 / 28.91 | 15.17 / 16.35 / 21.96 | 23.02 / 24.57 / 36.86 |
| A5 -> X rise | 18.86 / 20.39 / 28.89 | 15.16 / 16.33 / 21.95 | 23.00 / 24.54 / 36.84 |
| A6 -> X rise | 18.88 / 20.41 / 28.90 | 15.17 / 16.35 / 21.96 | 23.02 / 24.57 / 36.85 |
| A7 -> X rise | 18.85 / 20.37 / 28.87 | 15.14 / 16.32 / 21.94 | 22.97 / 24.52 / 36.81 |
| CLK -> X fall | 25.30 / 26.35 / 26.62 | 20.40 / 21.39 / 21.52 | 31.02 / 32.20 / 32.80 |
| A0 fall, no output change | 0.64 / 0.40 / 0.31 | 0.49 / 0.35 / 0.26 | 0.84 / 0.50 / 0.40 |
| A1 fall, no output change | 0.59 / 0.35 / 0.26 | 0.45 / 0.30 / 0.21 | 0.77 / 0.43 / 0.33 |
| A2 fall, no output change | 0.54 / 0.30 / 0.21 | 0.41 / 0.26 / 0.18 | 0.71 / 0.37 / 0.27 |
| A3 fall, no output change | 0.56 / 0.32 / 0.23 | 0.42 / 0.28 / 0.20 | 0.73 / 0.40 / 0.30 |
| A4 fall, no output change | 0.54 / 0.30 / 0.21 | 0.40 / 0.26 / 0.17 | 0.71 / 0.37 / 0.27 |
| A5 fall, no output change | 0.56 / 0.32 / 0.23 | 0.42 / 0.28 / 0.20 | 0.73 / 0.40 / 0.30 |
| A6 fall, no output change | 0.54 / 0.30 / 0.21 | 0.41 / 0.26 / 0.17 | 0.71 / 0.37 / 0.27 |
| A7 fall, no output change | 0.57 / 0.33 / 0.25 | 0.43 / 0.29 / 0.21 | 0.74 / 0.41 / 0.32 |
| CLK rise, no output change | -1.46 / -1.76 / -1.94 | -1.11 / -1.30 / -1.44 | -1.95 / -2.33 / -2.52 |
| CLK fall, no output change | 1.46 / 1.76 / 1.94 | 1.11 / 1.31 / 1.47 | 1.95 / 2.33 / 2.52 |
| leakage (nW) | 0.330 | 1.933 | 0.322 |

## Domino figures

- keeper ratio K (keeper): 0.0224

## Waveforms

The cell's `skerro sim skr_dor8_df` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_df_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0224
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.99* (all inputs); – / 2.31 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.96 (A0 alone), 0.83 (all inputs); 1.75 / 2.27 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.79 (A0 alone), 0.66 (all inputs); 1.41 / 1.68 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.66 (A0 alone), 0.57 (all inputs); 1.32 / 1.67 of the sfld cell
- VIL, A0 alone / all inputs (mV): 690 / 597 at 0.8 V, 711 / 618 at 0.9 V, 727 / 633 at 1 V, 738 / 645 at 1.1 V, 747 / 653 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 4 / 6 mV at tt / ff, margin 114 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0004 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 611.0 ps, mean 620.2 ps, σ 52.3 ps, worst 728.7 ps; the derate over nominal that covers 3σ / 4.5σ: 27.2 % / 40.0 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 5.3 / 6.5 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.0 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_df` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 30.8 | 38.1 | 0.809 |
| delay rise ps | 591 | 184 | 3.21 |
| delay fall ps | 181 | 362 | 0.501 |
| energy / event fJ (+ clock) | 59.9 | 53.6 | 1.12 |
| energy / idle cycle fJ (+ clock) | 2.27 | 0.00 | 607 |
| leakage + bias nW | 0.433 | 0.467 | 0.927 |
| C in, worst fF | 2.73 | 3.52 | 0.776 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
