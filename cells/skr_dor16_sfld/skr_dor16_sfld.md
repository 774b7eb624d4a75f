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
| A0 | input | 2.33 / 2.22 / 2.45 |
| A1 | input | 2.39 / 2.28 / 2.50 |
| A2 | input | 2.38 / 2.27 / 2.49 |
| A3 | input | 2.38 / 2.27 / 2.49 |
| A4 | input | 2.40 / 2.29 / 2.51 |
| A5 | input | 2.45 / 2.34 / 2.57 |
| A6 | input | 2.40 / 2.29 / 2.51 |
| A7 | input | 2.46 / 2.36 / 2.58 |
| A8 | input | 2.40 / 2.29 / 2.52 |
| A9 | input | 2.37 / 2.26 / 2.48 |
| A10 | input | 2.38 / 2.27 / 2.50 |
| A11 | input | 2.36 / 2.25 / 2.47 |
| A12 | input | 2.38 / 2.27 / 2.50 |
| A13 | input | 2.35 / 2.24 / 2.47 |
| A14 | input | 2.36 / 2.25 / 2.47 |
| A15 | input | 2.23 / 2.13 / 2.35 |
| CLK | input | 3.19 / 3.03 / 3.36 |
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
| A0 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A1 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A2 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A3 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A4 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A5 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A6 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A7 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A8 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A9 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A10 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A11 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A12 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A13 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A14 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (31) / 413 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| A15 -> X rise | 76 (20) / 306 (125) / 1167 (533) | 122 (32) / 412 (190) / 1567 (810) | 51 (14) / 227 (85) / 802 (354) |
| CLK -> X fall | 101 (29) / 416 (271) / 1270 (1182) | 158 (47) / 620 (449) / 2151 (1967) | 67 (19) / 283 (186) / 658 (806) |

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
| min_pulse_width_high CLK | 74 | 120 | 54 |
| min_pulse_width_low CLK | 63 | 90 | 45 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 13.37 / 20.20 / 54.19 | 10.61 / 14.09 / 32.10 | 16.36 / 27.49 / 80.07 |
| A1 -> X rise | 13.36 / 20.21 / 54.20 | 10.60 / 14.10 / 32.11 | 16.35 / 27.50 / 80.08 |
| A2 -> X rise | 13.37 / 20.24 / 54.23 | 10.61 / 14.12 / 32.14 | 16.36 / 27.54 / 80.12 |
| A3 -> X rise | 13.35 / 20.22 / 54.21 | 10.60 / 14.11 / 32.12 | 16.34 / 27.52 / 80.09 |
| A4 -> X rise | 13.37 / 20.25 / 54.24 | 10.61 / 14.13 / 32.15 | 16.36 / 27.55 / 80.13 |
| A5 -> X rise | 13.38 / 20.27 / 54.27 | 10.62 / 14.15 / 32.17 | 16.38 / 27.58 / 80.16 |
| A6 -> X rise | 13.35 / 20.24 / 54.24 | 10.60 / 14.12 / 32.14 | 16.34 / 27.54 / 80.12 |
| A7 -> X rise | 13.37 / 20.25 / 54.24 | 10.61 / 14.13 / 32.15 | 16.36 / 27.55 / 80.13 |
| A8 -> X rise | 13.36 / 20.25 / 54.24 | 10.60 / 14.13 / 32.15 | 16.35 / 27.55 / 80.13 |
| A9 -> X rise | 13.33 / 20.23 / 54.23 | 10.58 / 14.11 / 32.13 | 16.32 / 27.52 / 80.11 |
| A10 -> X rise | 13.36 / 20.24 / 54.24 | 10.60 / 14.12 / 32.15 | 16.35 / 27.55 / 80.13 |
| A11 -> X rise | 13.33 / 20.23 / 54.23 | 10.58 / 14.11 / 32.14 | 16.32 / 27.53 / 80.11 |
| A12 -> X rise | 13.36 / 20.24 / 54.24 | 10.60 / 14.12 / 32.15 | 16.35 / 27.54 / 80.12 |
| A13 -> X rise | 13.33 / 20.23 / 54.23 | 10.58 / 14.11 / 32.13 | 16.32 / 27.53 / 80.11 |
| A14 -> X rise | 13.36 / 20.24 / 54.24 | 10.60 / 14.12 / 32.15 | 16.35 / 27.55 / 80.13 |
| A15 -> X rise | 13.32 / 20.24 / 54.24 | 10.57 / 14.11 / 32.15 | 16.31 / 27.54 / 80.12 |
| CLK -> X fall | 32.82 / 33.76 / 33.96 | 26.63 / 27.49 / 27.58 | 39.86 / 40.93 / 41.45 |
| A0 fall, no output change | 0.41 / 0.27 / 0.22 | 0.28 / 0.19 / 0.14 | 0.50 / 0.31 / 0.25 |
| A1 fall, no output change | 0.50 / 0.36 / 0.31 | 0.28 / 0.19 / 0.14 | 0.54 / 0.35 / 0.29 |
| A2 fall, no output change | 0.44 / 0.30 / 0.25 | 0.23 / 0.14 / 0.10 | 0.47 / 0.28 / 0.22 |
| A3 fall, no output change | 0.47 / 0.33 / 0.28 | 0.26 / 0.16 / 0.12 | 0.50 / 0.31 / 0.25 |
| A4 fall, no output change | 0.43 / 0.30 / 0.25 | 0.23 / 0.14 / 0.09 | 0.46 / 0.27 / 0.21 |
| A5 fall, no output change | 0.42 / 0.28 / 0.23 | 0.21 / 0.12 / 0.08 | 0.44 / 0.25 / 0.20 |
| A6 fall, no output change | 0.44 / 0.31 / 0.26 | 0.24 / 0.15 / 0.11 | 0.47 / 0.29 / 0.23 |
| A7 fall, no output change | 0.43 / 0.30 / 0.25 | 0.23 / 0.14 / 0.09 | 0.46 / 0.27 / 0.21 |
| A8 fall, no output change | 0.44 / 0.31 / 0.26 | 0.23 / 0.14 / 0.10 | 0.47 / 0.28 / 0.22 |
| A9 fall, no output change | 0.46 / 0.33 / 0.28 | 0.25 / 0.16 / 0.12 | 0.49 / 0.31 / 0.26 |
| A10 fall, no output change | 0.44 / 0.31 / 0.26 | 0.23 / 0.14 / 0.10 | 0.47 / 0.28 / 0.23 |
| A11 fall, no output change | 0.46 / 0.33 / 0.28 | 0.25 / 0.16 / 0.12 | 0.49 / 0.31 / 0.26 |
| A12 fall, no output change | 0.44 / 0.31 / 0.26 | 0.23 / 0.14 / 0.10 | 0.47 / 0.28 / 0.23 |
| A13 fall, no output change | 0.46 / 0.33 / 0.28 | 0.25 / 0.16 / 0.12 | 0.49 / 0.31 / 0.26 |
| A14 fall, no output change | 0.44 / 0.31 / 0.26 | 0.23 / 0.14 / 0.10 | 0.47 / 0.28 / 0.23 |
| A15 fall, no output change | 0.46 / 0.33 / 0.29 | 0.25 / 0.17 / 0.12 | 0.49 / 0.32 / 0.26 |
| CLK rise, no output change | -3.73 / -3.96 / -4.01 | -2.83 / -3.00 / -3.05 | -4.92 / -5.11 / -5.14 |
| CLK fall, no output change | 3.73 / 3.96 / 4.02 | 2.83 / 3.01 / 3.09 | 4.92 / 5.12 / 5.15 |
| leakage (nW) | 0.456 | 2.962 | 0.333 |

## Domino figures

- keeper ratio K (keeper): 0.0411

## Waveforms

The cell's `skerro sim skr_dor16_sfld` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor16_sfld_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0411
- ANI at 1 V, clock period 1 ns: 0.67 (A0 alone), 0.40 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.58 (A0 alone), 0.34 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.56 (A0 alone), 0.35 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.51 (A0 alone), 0.31 (all inputs); 1.00 / 1.00 of the sfld cell
- VIL, A0 alone / all inputs (mV): 493 / 318 at 0.8 V, 524 / 332 at 0.9 V, 551 / 343 at 1 V, 574 / 352 at 1.1 V, 594 / 358 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 3 / 5 mV at tt / ff, margin 115 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0005 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 105.9 ps, mean 106.2 ps, σ 2.3 ps, worst 112.2 ps; the derate over nominal that covers 3σ / 4.5σ: 6.9 % / 10.2 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 3.9 / 5.4 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 4.4 (3σ: yes, 4.5σ: NO)

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor16_sfld` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 36.3 | 72.6 | 0.5 |
| delay rise ps | 102 | 206 | 0.493 |
| delay fall ps | 141 | 479 | 0.294 |
| energy / event fJ (+ clock) | 62.9 | 58.7 | 1.07 |
| energy / idle cycle fJ (+ clock) | 4.27 | 0.01 | 580 |
| leakage + bias nW | 0.607 | 0.92 | 0.66 |
| C in, worst fF | 2.79 | 3.52 | 0.792 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
