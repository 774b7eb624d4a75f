# skr_dor8_sfld

Domino OR8, footless: every A input must be low while CLK is low.

CLK low precharges the dynamic node D high (X = 0); CLK high evaluates: X = A0 | ... | A7. A minimum feedback keeper (gate X) holds D against the inputs' leakage (10 us at 110 C, tt and ff). Layout: skerro.layout.domino.

Area 5.28 x 3.78 um = 19.96 um^2 (11 sites of the kit's CoreSite).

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
| A0 | input | 2.17 / 2.07 / 2.29 |
| A1 | input | 2.18 / 2.08 / 2.30 |
| A2 | input | 2.18 / 2.07 / 2.30 |
| A3 | input | 2.19 / 2.08 / 2.30 |
| A4 | input | 2.18 / 2.07 / 2.30 |
| A5 | input | 2.19 / 2.08 / 2.31 |
| A6 | input | 2.16 / 2.05 / 2.28 |
| A7 | input | 2.07 / 1.96 / 2.19 |
| CLK | input | 1.55 / 1.47 / 1.64 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_dor8_sfld_pinout.png)

![schematic](skr_dor8_sfld_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_dor8_sfld_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 58 (16) / 271 (123) / 1073 (531) | 90 (24) / 367 (187) / 1438 (810) | 40 (11) / 198 (83) / 725 (353) |
| A1 -> X rise | 58 (16) / 271 (123) / 1073 (531) | 90 (25) / 367 (187) / 1438 (810) | 40 (11) / 198 (83) / 725 (353) |
| A2 -> X rise | 58 (16) / 271 (123) / 1073 (531) | 90 (25) / 367 (187) / 1438 (810) | 40 (11) / 198 (83) / 725 (353) |
| A3 -> X rise | 58 (16) / 271 (123) / 1073 (531) | 90 (25) / 367 (187) / 1438 (810) | 40 (11) / 198 (83) / 725 (353) |
| A4 -> X rise | 57 (16) / 271 (123) / 1073 (531) | 90 (25) / 367 (187) / 1438 (810) | 40 (11) / 198 (83) / 725 (353) |
| A5 -> X rise | 57 (16) / 271 (123) / 1073 (531) | 90 (25) / 366 (187) / 1438 (810) | 40 (11) / 198 (83) / 725 (353) |
| A6 -> X rise | 57 (16) / 271 (123) / 1073 (531) | 90 (25) / 366 (187) / 1438 (810) | 40 (11) / 198 (83) / 725 (353) |
| A7 -> X rise | 57 (16) / 271 (123) / 1073 (531) | 90 (25) / 366 (187) / 1438 (810) | 40 (11) / 198 (83) / 725 (353) |
| CLK -> X fall | 118 (34) / 445 (273) / 1374 (1185) | 184 (54) / 656 (452) / 2267 (1971) | 78 (22) / 309 (186) / 752 (809) |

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
| min_pulse_width_high CLK | 57 | 86 | 40 |
| min_pulse_width_low CLK | 77 | 115 | 54 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 12.13 / 18.96 / 51.68 | 9.57 / 13.10 / 30.46 | 14.92 / 25.82 / 76.23 |
| A1 -> X rise | 12.13 / 18.98 / 51.71 | 9.58 / 13.12 / 30.48 | 14.93 / 25.85 / 76.27 |
| A2 -> X rise | 12.13 / 18.97 / 51.71 | 9.57 / 13.12 / 30.48 | 14.92 / 25.84 / 76.26 |
| A3 -> X rise | 12.13 / 18.98 / 51.71 | 9.57 / 13.12 / 30.48 | 14.93 / 25.84 / 76.26 |
| A4 -> X rise | 12.13 / 18.98 / 51.71 | 9.57 / 13.12 / 30.48 | 14.93 / 25.85 / 76.27 |
| A5 -> X rise | 12.14 / 19.00 / 51.74 | 9.58 / 13.14 / 30.50 | 14.94 / 25.87 / 76.29 |
| A6 -> X rise | 12.12 / 18.98 / 51.72 | 9.57 / 13.12 / 30.48 | 14.92 / 25.85 / 76.27 |
| A7 -> X rise | 12.12 / 19.00 / 51.74 | 9.56 / 13.13 / 30.50 | 14.92 / 25.87 / 76.29 |
| CLK -> X fall | 20.07 / 21.05 / 21.25 | 16.26 / 17.15 / 17.25 | 24.46 / 25.55 / 26.09 |
| A0 fall, no output change | 0.49 / 0.29 / 0.23 | 0.38 / 0.23 / 0.18 | 0.59 / 0.32 / 0.25 |
| A1 fall, no output change | 0.44 / 0.25 / 0.18 | 0.38 / 0.24 / 0.18 | 0.60 / 0.34 / 0.27 |
| A2 fall, no output change | 0.45 / 0.25 / 0.19 | 0.39 / 0.25 / 0.19 | 0.60 / 0.34 / 0.27 |
| A3 fall, no output change | 0.45 / 0.25 / 0.19 | 0.39 / 0.25 / 0.19 | 0.60 / 0.34 / 0.27 |
| A4 fall, no output change | 0.44 / 0.25 / 0.19 | 0.38 / 0.24 / 0.19 | 0.59 / 0.34 / 0.27 |
| A5 fall, no output change | 0.42 / 0.23 / 0.17 | 0.37 / 0.23 / 0.18 | 0.57 / 0.32 / 0.25 |
| A6 fall, no output change | 0.44 / 0.25 / 0.19 | 0.38 / 0.25 / 0.19 | 0.60 / 0.34 / 0.27 |
| A7 fall, no output change | 0.43 / 0.25 / 0.19 | 0.37 / 0.24 / 0.19 | 0.58 / 0.34 / 0.27 |
| CLK rise, no output change | -1.95 / -1.99 / -2.00 | -1.47 / -1.51 / -1.51 | -2.50 / -2.53 / -2.53 |
| CLK fall, no output change | 1.94 / 1.98 / 1.99 | 1.48 / 1.52 / 1.53 | 2.52 / 2.55 / 2.55 |
| leakage (nW) | 0.291 | 1.876 | 0.252 |

## Domino figures

- keeper ratio K (keeper): 0.0411

## Waveforms

The cell's `skerro sim skr_dor8_sfld` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_sfld_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0411
- ANI at 1 V, clock period 1 ns: 0.63 (A0 alone), 0.43 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.55 (A0 alone), 0.37 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.56 (A0 alone), 0.39 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.51 (A0 alone), 0.34 (all inputs); 1.00 / 1.00 of the sfld cell
- VIL, A0 alone / all inputs (mV): 493 / 353 at 0.8 V, 524 / 369 at 0.9 V, 551 / 382 at 1 V, 574 / 392 at 1.1 V, 594 / 400 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 4 / 5 mV at tt / ff, margin 115 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0003 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 82.5 ps, mean 82.3 ps, σ 1.8 ps, worst 86.7 ps; the derate over nominal that covers 3σ / 4.5σ: 6.4 % / 9.6 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 4.2 / 4.8 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 4.7 (3σ: yes, 4.5σ: yes)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_sfld` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 20.0 | 38.1 | 0.524 |
| delay rise ps | 80 | 184 | 0.435 |
| delay fall ps | 157 | 362 | 0.433 |
| energy / event fJ (+ clock) | 48.7 | 53.6 | 0.909 |
| energy / idle cycle fJ (+ clock) | 2.09 | 0.00 | 560 |
| leakage + bias nW | 0.381 | 0.467 | 0.816 |
| C in, worst fF | 2.51 | 3.52 | 0.712 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
