# skr_dor16_df

Domino OR16, diode-footed with current mirror: every A input must be low while CLK is low.

CLK low precharges D high (X = 0); CLK high evaluates: X = A0 | ... | A15. The inputs' sources join at F, held one diode drop up by DIO (gate = drain = F): an input that is off sees a negative gate-source voltage, so the inputs leak less and need a larger noise to turn on. MIR (gate F) mirrors the evaluation current into D to make up for the slower pull-down; FB (gate X) shorts F once X has risen, which turns the mirror off and lets the input finish pulling D to 0. A long-channel feedback keeper (gate X) holds D, weak enough for the mirrored current to win.

Area 12.48 x 3.78 um = 47.17 um^2 (26 sites of the kit's CoreSite).

## Function

- `X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15)`

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
| A0 | input | 2.17 / 2.06 / 2.27 |
| A1 | input | 2.21 / 2.11 / 2.32 |
| A2 | input | 2.22 / 2.12 / 2.33 |
| A3 | input | 2.22 / 2.12 / 2.33 |
| A4 | input | 2.22 / 2.12 / 2.32 |
| A5 | input | 2.22 / 2.12 / 2.32 |
| A6 | input | 2.22 / 2.12 / 2.32 |
| A7 | input | 2.21 / 2.11 / 2.32 |
| A8 | input | 2.21 / 2.11 / 2.32 |
| A9 | input | 2.21 / 2.11 / 2.32 |
| A10 | input | 2.21 / 2.11 / 2.32 |
| A11 | input | 2.21 / 2.11 / 2.32 |
| A12 | input | 2.21 / 2.11 / 2.32 |
| A13 | input | 2.21 / 2.11 / 2.32 |
| A14 | input | 2.21 / 2.11 / 2.32 |
| A15 | input | 2.15 / 2.05 / 2.26 |
| CLK | input | 1.06 / 1.02 / 1.11 |
| X | output | - |
| VDD | power | - |
| VSS | ground | - |

## Schematic and layout

![schematic](skr_dor16_df_sch.png)

![layout](skr_dor16_df_layout.png)

## Delays

At input slew 0.0966 ns and load 23.4 fF (a point of the Liberty table), 50 % to 50 %, in ps; output transition 20-80 % in brackets.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 672 (310) | 1290 (592) | 342 (151) |
| A1 -> X rise | 673 (310) | 1290 (592) | 342 (151) |
| A2 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A3 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A4 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A5 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A6 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A7 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A8 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A9 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A10 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A11 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A12 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A13 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A14 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| A15 -> X rise | 672 (310) | 1290 (592) | 341 (151) |
| CLK -> X fall | 416 (164) | 647 (269) | 277 (111) |

## Energy and leakage

Internal energy per output edge at the same table point (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 18.84 | 15.04 | 23.11 |
| A1 -> X rise | 18.83 | 15.04 | 23.10 |
| A2 -> X rise | 18.83 | 15.04 | 23.10 |
| A3 -> X rise | 18.83 | 15.04 | 23.10 |
| A4 -> X rise | 18.83 | 15.04 | 23.10 |
| A5 -> X rise | 18.83 | 15.04 | 23.10 |
| A6 -> X rise | 18.83 | 15.04 | 23.10 |
| A7 -> X rise | 18.83 | 15.04 | 23.10 |
| A8 -> X rise | 18.83 | 15.04 | 23.10 |
| A9 -> X rise | 18.83 | 15.04 | 23.10 |
| A10 -> X rise | 18.83 | 15.04 | 23.10 |
| A11 -> X rise | 18.83 | 15.04 | 23.10 |
| A12 -> X rise | 18.83 | 15.04 | 23.10 |
| A13 -> X rise | 18.83 | 15.04 | 23.10 |
| A14 -> X rise | 18.83 | 15.04 | 23.10 |
| A15 -> X rise | 18.83 | 15.03 | 23.10 |
| CLK -> X fall | 36.86 | 29.94 | 44.85 |
| A0 fall, no output change | 0.39 | 0.31 | 0.57 |
| A1 fall, no output change | 0.32 | 0.26 | 0.47 |
| A2 fall, no output change | 0.32 | 0.25 | 0.47 |
| A3 fall, no output change | 0.32 | 0.25 | 0.47 |
| A4 fall, no output change | 0.32 | 0.25 | 0.47 |
| A5 fall, no output change | 0.32 | 0.25 | 0.47 |
| A6 fall, no output change | 0.32 | 0.25 | 0.47 |
| A7 fall, no output change | 0.32 | 0.25 | 0.47 |
| A8 fall, no output change | 0.32 | 0.25 | 0.47 |
| A9 fall, no output change | 0.32 | 0.25 | 0.47 |
| A10 fall, no output change | 0.32 | 0.25 | 0.47 |
| A11 fall, no output change | 0.32 | 0.25 | 0.47 |
| A12 fall, no output change | 0.32 | 0.25 | 0.47 |
| A13 fall, no output change | 0.32 | 0.25 | 0.47 |
| A14 fall, no output change | 0.32 | 0.25 | 0.47 |
| A15 fall, no output change | 0.32 | 0.25 | 0.47 |
| CLK rise, no output change | -0.95 | -0.71 | -1.24 |
| CLK fall, no output change | 0.95 | 0.71 | 1.28 |
| leakage (nW) | 0.613 | 3.570 | 0.462 |

## Domino figures

- keeper ratio K (keeper): 0.0224

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0224
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.86* (all inputs); – / 2.20 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.90 (A0 alone), 0.71 (all inputs); 1.58 / 2.14 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.75 (A0 alone), 0.56 (all inputs); 1.33 / 1.60 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.63 (A0 alone), 0.51 (all inputs); 1.24 / 1.66 of the sfld cell
- VIL, A0 alone / all inputs (mV): 623 / 499 at 0.8 V, 643 / 519 at 0.9 V, 656 / 533 at 1 V, 666 / 543 at 1.1 V, 673 / 550 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 3 / 4 mV at tt / ff, margin 116 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0007 µA

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor16_df` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 47.2 | 72.6 | 0.65 |
| delay rise ps | 532 | 206 | 2.58 |
| delay fall ps | 332 | 479 | 0.693 |
| energy / event fJ (+ clock) | 70.2 | 58.7 | 1.2 |
| energy / idle cycle fJ (+ clock) | 1.42 | 0.01 | 193 |
| leakage + bias nW | 0.866 | 0.92 | 0.942 |
| C in, worst fF | 2.52 | 3.52 | 0.716 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
