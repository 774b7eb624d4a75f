# skr_dor16_sfld

Domino OR16, footless: every A input must be low while CLK is low.

CLK low precharges the dynamic node D high (X = 0); CLK high evaluates: X = A0 | ... | A15. A minimum feedback keeper (gate X) holds D against the inputs' leakage (10 us at 110 C, tt and ff). Layout: skerro.layout.domino.

Area 9.60 x 3.78 um = 36.29 um^2 (20 sites of the kit's CoreSite).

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
| A0 | input | 2.18 / 2.07 / 2.29 |
| A1 | input | 2.19 / 2.08 / 2.31 |
| A2 | input | 2.18 / 2.07 / 2.30 |
| A3 | input | 2.19 / 2.08 / 2.31 |
| A4 | input | 2.18 / 2.08 / 2.30 |
| A5 | input | 2.18 / 2.07 / 2.30 |
| A6 | input | 2.17 / 2.06 / 2.28 |
| A7 | input | 2.17 / 2.06 / 2.28 |
| A8 | input | 2.17 / 2.06 / 2.28 |
| A9 | input | 2.16 / 2.05 / 2.28 |
| A10 | input | 2.16 / 2.05 / 2.27 |
| A11 | input | 2.16 / 2.05 / 2.27 |
| A12 | input | 2.16 / 2.05 / 2.27 |
| A13 | input | 2.16 / 2.05 / 2.27 |
| A14 | input | 2.16 / 2.05 / 2.27 |
| A15 | input | 2.07 / 1.97 / 2.19 |
| CLK | input | 0.99 / 0.94 / 1.03 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_dor16_sfld_pinout.png)

![schematic](skr_dor16_sfld_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_dor16_sfld_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A1 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A2 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A3 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A4 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A5 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A6 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A7 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A8 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A9 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A10 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A11 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A12 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A13 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A14 -> X rise | 72 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| A15 -> X rise | 71 (19) / 300 (123) / 1150 (533) | 114 (30) / 404 (189) / 1543 (810) | 48 (13) / 222 (84) / 788 (356) |
| CLK -> X fall | 227 (55) / 598 (290) / 1862 (1190) | 362 (90) / 889 (473) / 2839 (1976) | 145 (35) / 423 (196) / 1172 (815) |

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
| min_pulse_width_high CLK | 66 | 105 | 50 |
| min_pulse_width_low CLK | 170 | 259 | 114 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 12.25 / 19.30 / 53.12 | 9.62 / 13.28 / 31.23 | 15.11 / 26.40 / 78.65 |
| A1 -> X rise | 12.25 / 19.33 / 53.15 | 9.63 / 13.29 / 31.25 | 15.11 / 26.43 / 78.68 |
| A2 -> X rise | 12.25 / 19.32 / 53.14 | 9.62 / 13.29 / 31.25 | 15.11 / 26.43 / 78.67 |
| A3 -> X rise | 12.25 / 19.32 / 53.14 | 9.62 / 13.29 / 31.25 | 15.11 / 26.43 / 78.67 |
| A4 -> X rise | 12.24 / 19.33 / 53.15 | 9.62 / 13.29 / 31.26 | 15.10 / 26.43 / 78.69 |
| A5 -> X rise | 12.25 / 19.34 / 53.16 | 9.62 / 13.30 / 31.26 | 15.11 / 26.44 / 78.70 |
| A6 -> X rise | 12.23 / 19.32 / 53.15 | 9.61 / 13.29 / 31.25 | 15.09 / 26.43 / 78.68 |
| A7 -> X rise | 12.23 / 19.32 / 53.15 | 9.61 / 13.29 / 31.25 | 15.09 / 26.43 / 78.68 |
| A8 -> X rise | 12.23 / 19.32 / 53.15 | 9.61 / 13.29 / 31.25 | 15.09 / 26.43 / 78.68 |
| A9 -> X rise | 12.23 / 19.32 / 53.15 | 9.61 / 13.29 / 31.25 | 15.09 / 26.43 / 78.68 |
| A10 -> X rise | 12.23 / 19.32 / 53.15 | 9.61 / 13.29 / 31.25 | 15.09 / 26.43 / 78.68 |
| A11 -> X rise | 12.23 / 19.32 / 53.15 | 9.61 / 13.29 / 31.25 | 15.09 / 26.43 / 78.68 |
| A12 -> X rise | 12.23 / 19.32 / 53.15 | 9.61 / 13.29 / 31.25 | 15.09 / 26.43 / 78.68 |
| A13 -> X rise | 12.23 / 19.32 / 53.15 | 9.61 / 13.29 / 31.25 | 15.09 / 26.43 / 78.68 |
| A14 -> X rise | 12.23 / 19.32 / 53.15 | 9.61 / 13.29 / 31.25 | 15.09 / 26.43 / 78.68 |
| A15 -> X rise | 12.23 / 19.34 / 53.17 | 9.61 / 13.30 / 31.27 | 15.09 / 26.45 / 78.70 |
| CLK -> X fall | 28.70 / 29.45 / 29.72 | 23.38 / 24.05 / 24.26 | 35.19 / 35.58 / 36.41 |
| A0 fall, no output change | 0.30 / 0.17 / 0.12 | 0.26 / 0.17 / 0.12 | 0.41 / 0.22 / 0.16 |
| A1 fall, no output change | 0.40 / 0.27 / 0.22 | 0.24 / 0.15 / 0.11 | 0.46 / 0.28 / 0.22 |
| A2 fall, no output change | 0.40 / 0.27 / 0.23 | 0.24 / 0.16 / 0.11 | 0.47 / 0.28 / 0.23 |
| A3 fall, no output change | 0.40 / 0.27 / 0.23 | 0.24 / 0.16 / 0.11 | 0.47 / 0.28 / 0.23 |
| A4 fall, no output change | 0.40 / 0.27 / 0.23 | 0.24 / 0.15 / 0.11 | 0.46 / 0.28 / 0.23 |
| A5 fall, no output change | 0.40 / 0.27 / 0.22 | 0.24 / 0.15 / 0.11 | 0.46 / 0.28 / 0.23 |
| A6 fall, no output change | 0.41 / 0.28 / 0.23 | 0.25 / 0.16 / 0.12 | 0.47 / 0.29 / 0.24 |
| A7 fall, no output change | 0.41 / 0.28 / 0.23 | 0.25 / 0.16 / 0.12 | 0.47 / 0.29 / 0.24 |
| A8 fall, no output change | 0.41 / 0.28 / 0.23 | 0.25 / 0.16 / 0.12 | 0.47 / 0.29 / 0.24 |
| A9 fall, no output change | 0.41 / 0.28 / 0.23 | 0.25 / 0.16 / 0.12 | 0.47 / 0.29 / 0.24 |
| A10 fall, no output change | 0.41 / 0.28 / 0.23 | 0.25 / 0.16 / 0.12 | 0.47 / 0.29 / 0.24 |
| A11 fall, no output change | 0.41 / 0.28 / 0.23 | 0.25 / 0.16 / 0.12 | 0.47 / 0.29 / 0.24 |
| A12 fall, no output change | 0.41 / 0.28 / 0.23 | 0.25 / 0.16 / 0.12 | 0.47 / 0.29 / 0.24 |
| A13 fall, no output change | 0.41 / 0.28 / 0.23 | 0.25 / 0.16 / 0.12 | 0.47 / 0.29 / 0.24 |
| A14 fall, no output change | 0.41 / 0.28 / 0.23 | 0.25 / 0.16 / 0.12 | 0.47 / 0.29 / 0.24 |
| A15 fall, no output change | 0.40 / 0.28 / 0.23 | 0.24 / 0.16 / 0.12 | 0.46 / 0.29 / 0.24 |
| CLK rise, no output change | -1.11 / -1.17 / -1.19 | -0.85 / -0.89 / -0.89 | -1.56 / -1.62 / -1.62 |
| CLK fall, no output change | 1.19 / 1.25 / 1.26 | 0.92 / 0.95 / 0.99 | 1.55 / 1.60 / 1.61 |
| leakage (nW) | 0.427 | 2.781 | 0.297 |

## Domino figures

- keeper ratio K (keeper): 0.0411

## Waveforms

The cell's `skerro sim skr_dor16_sfld` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor16_sfld_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0411
- ANI at 1 V, clock period 1 ns: 0.68 (A0 alone), 0.40 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.59 (A0 alone), 0.34 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.56 (A0 alone), 0.35 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.51 (A0 alone), 0.31 (all inputs); 1.00 / 1.00 of the sfld cell
- VIL, A0 alone / all inputs (mV): 493 / 318 at 0.8 V, 524 / 332 at 0.9 V, 551 / 343 at 1 V, 574 / 352 at 1.1 V, 594 / 358 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 5 / 4 mV at tt / ff, margin 115 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0005 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 98.3 ps, mean 98.5 ps, σ 2.0 ps, worst 103.8 ps; the derate over nominal that covers 3σ / 4.5σ: 6.4 % / 9.5 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 2.3 / 2.5 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 4.8 (3σ: yes, 4.5σ: yes)

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor16_sfld` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 36.3 | 72.6 | 0.5 |
| delay rise ps | 103 | 206 | 0.501 |
| delay fall ps | 113 | 479 | 0.236 |
| energy / event fJ (+ clock) | 67.9 | 58.7 | 1.16 |
| energy / idle cycle fJ (+ clock) | 7.90 | 0.01 | 1.07e+03 |
| leakage + bias nW | 0.623 | 0.92 | 0.677 |
| C in, worst fF | 2.51 | 3.52 | 0.713 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
