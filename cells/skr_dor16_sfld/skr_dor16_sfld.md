# skr_dor16_sfld

Domino OR16, footless: every A input must be low while CLK is low.

CLK low precharges the dynamic node D high (X = 0); CLK high evaluates: X = A0 | ... | A15. A minimum feedback keeper (gate X) holds D against the inputs' leakage (10 us at 110 C, tt and ff). Layout: skerro.layout.domino.

Area 9.60 x 3.78 um = 36.29 um^2 (20 sites of the kit's CoreSite).

## Function

- `X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15)`

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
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
| X | output | - |
| VDD | power | - |
| VSS | ground | - |

## Schematic and layout

![schematic](skr_dor16_sfld_sch.png)

![layout](skr_dor16_sfld_layout.png)

## Delays

At input slew 0.0966 ns and load 23.4 fF (a point of the Liberty table), 50 % to 50 %, in ps; output transition 20-80 % in brackets.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A1 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A2 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A3 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A4 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A5 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A6 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A7 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A8 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A9 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A10 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A11 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A12 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A13 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A14 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| A15 -> X rise | 146 (54) | 210 (84) | 108 (37) |
| CLK -> X fall | 364 (139) | 563 (229) | 243 (93) |

## Energy and leakage

Internal energy per output edge at the same table point (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 14.53 | 10.95 | 18.71 |
| A1 -> X rise | 14.55 | 10.96 | 18.73 |
| A2 -> X rise | 14.54 | 10.96 | 18.72 |
| A3 -> X rise | 14.54 | 10.96 | 18.72 |
| A4 -> X rise | 14.54 | 10.96 | 18.73 |
| A5 -> X rise | 14.55 | 10.96 | 18.73 |
| A6 -> X rise | 14.54 | 10.95 | 18.72 |
| A7 -> X rise | 14.54 | 10.95 | 18.72 |
| A8 -> X rise | 14.54 | 10.95 | 18.72 |
| A9 -> X rise | 14.54 | 10.95 | 18.72 |
| A10 -> X rise | 14.54 | 10.95 | 18.72 |
| A11 -> X rise | 14.54 | 10.95 | 18.72 |
| A12 -> X rise | 14.54 | 10.95 | 18.72 |
| A13 -> X rise | 14.54 | 10.95 | 18.72 |
| A14 -> X rise | 14.54 | 10.95 | 18.72 |
| A15 -> X rise | 14.54 | 10.95 | 18.73 |
| CLK -> X fall | 29.10 | 23.73 | 35.21 |
| A0 fall, no output change | 0.22 | 0.21 | 0.27 |
| A1 fall, no output change | 0.32 | 0.19 | 0.33 |
| A2 fall, no output change | 0.32 | 0.20 | 0.33 |
| A3 fall, no output change | 0.32 | 0.20 | 0.33 |
| A4 fall, no output change | 0.32 | 0.20 | 0.33 |
| A5 fall, no output change | 0.32 | 0.19 | 0.33 |
| A6 fall, no output change | 0.33 | 0.20 | 0.34 |
| A7 fall, no output change | 0.33 | 0.20 | 0.34 |
| A8 fall, no output change | 0.33 | 0.20 | 0.34 |
| A9 fall, no output change | 0.33 | 0.20 | 0.34 |
| A10 fall, no output change | 0.33 | 0.20 | 0.34 |
| A11 fall, no output change | 0.33 | 0.20 | 0.34 |
| A12 fall, no output change | 0.33 | 0.20 | 0.34 |
| A13 fall, no output change | 0.33 | 0.20 | 0.34 |
| A14 fall, no output change | 0.33 | 0.20 | 0.34 |
| A15 fall, no output change | 0.32 | 0.20 | 0.34 |
| CLK rise, no output change | -1.14 | -0.86 | -1.60 |
| CLK fall, no output change | 1.22 | 0.93 | 1.58 |
| leakage (nW) | 0.427 | 2.781 | 0.297 |

## Domino figures

- keeper ratio K (keeper): 0.0411

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0411
- ANI at 1 V, clock period 1 ns: 0.66 (A0 alone), 0.39 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.57 (A0 alone), 0.33 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.56 (A0 alone), 0.35 (all inputs); 1.00 / 1.00 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.51 (A0 alone), 0.31 (all inputs); 1.00 / 1.00 of the sfld cell
- VIL, A0 alone / all inputs (mV): 493 / 318 at 0.8 V, 524 / 332 at 0.9 V, 551 / 343 at 1 V, 574 / 352 at 1.1 V, 594 / 358 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 2 / 2 mV at tt / ff, margin 118 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0005 µA

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor16_sfld` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 36.3 | 72.6 | 0.5 |
| delay rise ps | 97 | 206 | 0.469 |
| delay fall ps | 280 | 479 | 0.584 |
| energy / event fJ (+ clock) | 57.1 | 58.7 | 0.974 |
| energy / idle cycle fJ (+ clock) | 1.32 | 0.01 | 180 |
| leakage + bias nW | 0.595 | 0.92 | 0.647 |
| C in, worst fF | 2.51 | 3.52 | 0.713 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
