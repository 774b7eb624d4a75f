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
| A0 | input | 2.33 / 2.22 / 2.44 |
| A1 | input | 2.38 / 2.28 / 2.50 |
| A2 | input | 2.37 / 2.27 / 2.49 |
| A3 | input | 2.37 / 2.26 / 2.49 |
| A4 | input | 2.39 / 2.28 / 2.51 |
| A5 | input | 2.44 / 2.34 / 2.56 |
| A6 | input | 2.36 / 2.25 / 2.48 |
| A7 | input | 2.30 / 2.20 / 2.42 |
| CLK | input | 1.70 / 1.63 / 1.79 |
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
| A0 -> X rise | 58 (16) / 273 (123) / 1076 (532) | 92 (25) / 368 (188) / 1442 (810) | 40 (11) / 199 (83) / 727 (353) |
| A1 -> X rise | 58 (16) / 272 (123) / 1076 (532) | 91 (25) / 368 (188) / 1442 (810) | 40 (11) / 199 (83) / 727 (353) |
| A2 -> X rise | 58 (16) / 272 (123) / 1076 (532) | 91 (25) / 368 (188) / 1442 (810) | 40 (11) / 199 (83) / 727 (353) |
| A3 -> X rise | 58 (16) / 272 (123) / 1076 (532) | 91 (25) / 368 (188) / 1442 (810) | 40 (11) / 199 (83) / 727 (353) |
| A4 -> X rise | 58 (16) / 272 (123) / 1076 (532) | 91 (25) / 368 (188) / 1442 (810) | 40 (11) / 199 (83) / 727 (353) |
| A5 -> X rise | 58 (16) / 272 (123) / 1076 (532) | 91 (25) / 368 (188) / 1442 (810) | 40 (11) / 199 (83) / 727 (353) |
| A6 -> X rise | 58 (16) / 272 (123) / 1076 (532) | 91 (25) / 368 (188) / 1442 (810) | 40 (11) / 199 (83) / 727 (353) |
| A7 -> X rise | 58 (16) / 272 (123) / 1076 (532) | 91 (25) / 368 (188) / 1442 (810) | 40 (11) / 199 (83) / 727 (353) |
| CLK -> X fall | 120 (34) / 448 (274) / 1381 (1186) | 187 (55) / 659 (453) / 2276 (1972) | 79 (23) / 310 (186) / 758 (810) |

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
| A0 -> X rise | 12.36 / 19.14 / 51.91 | 9.76 / 13.25 / 30.62 | 15.20 / 26.05 / 76.53 |
| A1 -> X rise | 12.35 / 19.15 / 51.92 | 9.75 / 13.26 / 30.63 | 15.19 / 26.06 / 76.54 |
| A2 -> X rise | 12.36 / 19.19 / 51.95 | 9.76 / 13.29 / 30.66 | 15.20 / 26.10 / 76.58 |
| A3 -> X rise | 12.34 / 19.16 / 51.93 | 9.75 / 13.27 / 30.64 | 15.18 / 26.08 / 76.55 |
| A4 -> X rise | 12.36 / 19.20 / 51.96 | 9.76 / 13.29 / 30.67 | 15.21 / 26.11 / 76.59 |
| A5 -> X rise | 12.38 / 19.21 / 51.99 | 9.77 / 13.31 / 30.69 | 15.22 / 26.14 / 76.62 |
| A6 -> X rise | 12.33 / 19.17 / 51.94 | 9.73 / 13.27 / 30.66 | 15.16 / 26.09 / 76.57 |
| A7 -> X rise | 12.36 / 19.21 / 51.98 | 9.75 / 13.30 / 30.69 | 15.20 / 26.13 / 76.62 |
| CLK -> X fall | 20.46 / 21.44 / 21.65 | 16.57 / 17.46 / 17.57 | 24.93 / 25.99 / 26.57 |
| A0 fall, no output change | 0.55 / 0.35 / 0.28 | 0.43 / 0.28 / 0.22 | 0.66 / 0.39 / 0.31 |
| A1 fall, no output change | 0.52 / 0.33 / 0.27 | 0.44 / 0.30 / 0.24 | 0.69 / 0.43 / 0.36 |
| A2 fall, no output change | 0.47 / 0.27 / 0.21 | 0.40 / 0.25 / 0.20 | 0.61 / 0.35 / 0.28 |
| A3 fall, no output change | 0.49 / 0.30 / 0.23 | 0.42 / 0.27 / 0.22 | 0.64 / 0.38 / 0.31 |
| A4 fall, no output change | 0.46 / 0.26 / 0.20 | 0.39 / 0.25 / 0.19 | 0.60 / 0.34 / 0.27 |
| A5 fall, no output change | 0.44 / 0.25 / 0.19 | 0.37 / 0.23 / 0.18 | 0.58 / 0.32 / 0.25 |
| A6 fall, no output change | 0.48 / 0.29 / 0.23 | 0.41 / 0.27 / 0.22 | 0.63 / 0.38 / 0.31 |
| A7 fall, no output change | 0.44 / 0.26 / 0.20 | 0.38 / 0.24 / 0.19 | 0.59 / 0.34 / 0.28 |
| CLK rise, no output change | -2.01 / -2.05 / -2.06 | -1.52 / -1.56 / -1.56 | -2.58 / -2.61 / -2.61 |
| CLK fall, no output change | 2.00 / 2.05 / 2.06 | 1.53 / 1.57 / 1.59 | 2.60 / 2.63 / 2.63 |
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

- A0→X at typ: nominal 84.1 ps, mean 84.4 ps, σ 1.9 ps, worst 90.9 ps; the derate over nominal that covers 3σ / 4.5σ: 7.3 % / 10.7 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 4.3 / 5.0 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 4.2 (3σ: yes, 4.5σ: NO)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_sfld` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 20.0 | 38.1 | 0.524 |
| delay rise ps | 81 | 184 | 0.442 |
| delay fall ps | 159 | 362 | 0.439 |
| energy / event fJ (+ clock) | 49.5 | 53.6 | 0.923 |
| energy / idle cycle fJ (+ clock) | 2.30 | 0.00 | 616 |
| leakage + bias nW | 0.381 | 0.467 | 0.816 |
| C in, worst fF | 2.76 | 3.52 | 0.784 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
