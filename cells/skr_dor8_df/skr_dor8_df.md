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
| A3 | input | 2.22 / 2.12 / 2.34 |
| A4 | input | 2.22 / 2.11 / 2.33 |
| A5 | input | 2.22 / 2.12 / 2.33 |
| A6 | input | 2.22 / 2.11 / 2.33 |
| A7 | input | 2.15 / 2.05 / 2.27 |
| CLK | input | 1.55 / 1.48 / 1.64 |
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
| A0 -> X rise | 501 (180) / 1200 (581) / 4083 (1652) | 1009 (352) / 2181 (1105) / 6368 (3044) | 227 (86) / 654 (284) / 2556 (824) |
| A1 -> X rise | 501 (180) / 1200 (581) / 4083 (1652) | 1010 (352) / 2182 (1105) / 6368 (3044) | 227 (86) / 654 (284) / 2556 (824) |
| A2 -> X rise | 501 (180) / 1200 (581) / 4083 (1652) | 1009 (352) / 2181 (1105) / 6368 (3044) | 227 (86) / 654 (284) / 2556 (824) |
| A3 -> X rise | 501 (180) / 1200 (581) / 4083 (1652) | 1009 (352) / 2181 (1105) / 6368 (3044) | 227 (86) / 654 (284) / 2556 (824) |
| A4 -> X rise | 501 (180) / 1200 (581) / 4083 (1652) | 1009 (352) / 2181 (1105) / 6368 (3044) | 227 (86) / 654 (284) / 2556 (824) |
| A5 -> X rise | 501 (180) / 1200 (581) / 4083 (1652) | 1009 (352) / 2181 (1105) / 6368 (3044) | 227 (86) / 654 (284) / 2556 (824) |
| A6 -> X rise | 501 (180) / 1200 (581) / 4083 (1652) | 1009 (352) / 2181 (1105) / 6368 (3044) | 227 (86) / 654 (284) / 2556 (824) |
| A7 -> X rise | 501 (180) / 1200 (581) / 4082 (1652) | 1009 (352) / 2181 (1105) / 6367 (3044) | 226 (86) / 653 (284) / 2556 (824) |
| CLK -> X fall | 142 (49) / 470 (290) / 1439 (1201) | 221 (78) / 694 (477) / 2346 (1994) | 93 (34) / 329 (198) / 808 (822) |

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
| min_pulse_width_high CLK | 582 | 1174 | 267 |
| min_pulse_width_low CLK | 92 | 135 | 63 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 18.66 / 20.19 / 28.72 | 14.99 / 16.16 / 21.79 | 22.76 / 24.32 / 36.62 |
| A1 -> X rise | 18.65 / 20.19 / 28.72 | 14.98 / 16.16 / 21.80 | 22.75 / 24.31 / 36.63 |
| A2 -> X rise | 18.65 / 20.19 / 28.73 | 14.98 / 16.16 / 21.80 | 22.75 / 24.32 / 36.64 |
| A3 -> X rise | 18.65 / 20.19 / 28.73 | 14.98 / 16.16 / 21.80 | 22.75 / 24.32 / 36.64 |
| A4 -> X rise | 18.65 / 20.19 / 28.73 | 14.98 / 16.16 / 21.80 | 22.75 / 24.32 / 36.64 |
| A5 -> X rise | 18.65 / 20.19 / 28.73 | 14.98 / 16.16 / 21.80 | 22.75 / 24.32 / 36.64 |
| A6 -> X rise | 18.65 / 20.19 / 28.73 | 14.98 / 16.16 / 21.80 | 22.75 / 24.32 / 36.64 |
| A7 -> X rise | 18.65 / 20.19 / 28.73 | 14.98 / 16.16 / 21.80 | 22.74 / 24.31 / 36.64 |
| CLK -> X fall | 24.93 / 25.98 / 26.24 | 20.10 / 21.08 / 21.21 | 30.57 / 31.73 / 32.33 |
| A0 fall, no output change | 0.60 / 0.36 / 0.27 | 0.45 / 0.31 / 0.23 | 0.81 / 0.47 / 0.37 |
| A1 fall, no output change | 0.53 / 0.29 / 0.20 | 0.40 / 0.26 / 0.17 | 0.72 / 0.37 / 0.28 |
| A2 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.25 / 0.17 | 0.72 / 0.37 / 0.27 |
| A3 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.25 / 0.17 | 0.72 / 0.37 / 0.27 |
| A4 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.25 / 0.17 | 0.72 / 0.37 / 0.27 |
| A5 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.25 / 0.17 | 0.72 / 0.37 / 0.27 |
| A6 fall, no output change | 0.52 / 0.29 / 0.20 | 0.40 / 0.25 / 0.17 | 0.72 / 0.37 / 0.27 |
| A7 fall, no output change | 0.52 / 0.28 / 0.20 | 0.39 / 0.25 / 0.17 | 0.71 / 0.37 / 0.28 |
| CLK rise, no output change | -1.45 / -1.73 / -1.90 | -1.09 / -1.28 / -1.42 | -1.91 / -2.30 / -2.48 |
| CLK fall, no output change | 1.45 / 1.74 / 1.91 | 1.10 / 1.29 / 1.45 | 1.91 / 2.30 / 2.48 |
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
- ANI at 1.2 V, clock period 1 ns: 0.96 (A0 alone), 0.83 (all inputs); 1.74 / 2.25 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.79 (A0 alone), 0.66 (all inputs); 1.41 / 1.69 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.66 (A0 alone), 0.57 (all inputs); 1.32 / 1.67 of the sfld cell
- VIL, A0 alone / all inputs (mV): 690 / 597 at 0.8 V, 711 / 618 at 0.9 V, 727 / 633 at 1 V, 738 / 645 at 1.1 V, 747 / 653 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 5 / 6 mV at tt / ff, margin 114 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0004 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 602.7 ps, mean 614.0 ps, σ 50.5 ps, worst 731.6 ps; the derate over nominal that covers 3σ / 4.5σ: 27.0 % / 39.6 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 5.4 / 6.6 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.0 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_df` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 30.8 | 38.1 | 0.809 |
| delay rise ps | 583 | 184 | 3.17 |
| delay fall ps | 179 | 362 | 0.495 |
| energy / event fJ (+ clock) | 59.1 | 53.6 | 1.1 |
| energy / idle cycle fJ (+ clock) | 2.11 | 0.00 | 565 |
| leakage + bias nW | 0.432 | 0.467 | 0.925 |
| C in, worst fF | 2.50 | 3.52 | 0.711 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
