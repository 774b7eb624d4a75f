# skr_dor16_lck

Domino OR16, long-channel keeper + open-loop difference amplifier (OLDA): inputs may be high during precharge.

The first paper's section III on SG13G2 1.2 V devices; every choice made where the text leaves the circuit open is in notes['choices'] (skerro.domino.LCK_CHOICES). CLK low precharges (N4 high, N2 low, X = 0); CLK high evaluates: an input high connects N2 to N1, M4 pulls N4 down against its diode load and X = A0 | ... | A15. The clocked tail M5 is a foot: inputs may be high during precharge.

Area 18.24 x 3.78 um = 68.95 um^2 (38 sites of the kit's CoreSite).

## Function

- `X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15)`

## Function table

| CLK | A0..A15 | X before | X |
|---|---|---|---|
| 0 | all 0 | - | 0 |
| 0 | any 1 | - | 0 |
| 1 | all 0 | 0 | 0 |
| 1 | any 1 | - | 1 |
| 1 | all 0 | 1 | 1 |

`X` before: the output when the row starts; `any 1`: at least one of A0..A15 high (the model gives the same answer for each alone); `x`: not defined (the datasheet's input rule is broken).

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
| X | output | - |
| A0 | input | 1.55 / 1.52 / 1.60 |
| A1 | input | 1.55 / 1.52 / 1.59 |
| A2 | input | 1.57 / 1.54 / 1.61 |
| A3 | input | 1.57 / 1.54 / 1.61 |
| A4 | input | 1.58 / 1.55 / 1.62 |
| A5 | input | 1.57 / 1.54 / 1.61 |
| A6 | input | 1.58 / 1.55 / 1.62 |
| A7 | input | 1.57 / 1.54 / 1.61 |
| A8 | input | 1.58 / 1.55 / 1.62 |
| A9 | input | 1.57 / 1.54 / 1.61 |
| A10 | input | 1.57 / 1.54 / 1.62 |
| A11 | input | 1.54 / 1.51 / 1.58 |
| A12 | input | 1.55 / 1.52 / 1.59 |
| A13 | input | 1.57 / 1.54 / 1.61 |
| A14 | input | 1.58 / 1.54 / 1.62 |
| A15 | input | 1.51 / 1.47 / 1.55 |
| CLK | input | 4.47 / 4.24 / 4.77 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_dor16_lck_pinout.png)

![schematic](skr_dor16_lck_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_dor16_lck_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 764 (124) / 1152 (241) / 3039 (700) | 1386 (223) / 1919 (412) / 4006 (1102) | 378 (66) / 680 (140) / 2335 (446) |
| A1 -> X rise | 760 (123) / 1149 (240) / 3036 (700) | 1379 (223) / 1912 (411) / 3999 (1101) | 377 (67) / 679 (140) / 2334 (446) |
| A2 -> X rise | 761 (123) / 1149 (240) / 3036 (700) | 1379 (223) / 1913 (411) / 4000 (1101) | 377 (67) / 679 (140) / 2334 (446) |
| A3 -> X rise | 759 (123) / 1148 (240) / 3035 (700) | 1377 (223) / 1911 (411) / 3998 (1101) | 376 (67) / 678 (140) / 2333 (446) |
| A4 -> X rise | 760 (123) / 1149 (240) / 3036 (700) | 1379 (223) / 1913 (411) / 3999 (1101) | 377 (67) / 679 (140) / 2334 (446) |
| A5 -> X rise | 759 (123) / 1148 (240) / 3035 (700) | 1377 (223) / 1911 (411) / 3998 (1101) | 376 (67) / 678 (140) / 2333 (446) |
| A6 -> X rise | 760 (123) / 1149 (240) / 3036 (700) | 1379 (223) / 1913 (411) / 3999 (1101) | 377 (67) / 679 (140) / 2334 (446) |
| A7 -> X rise | 759 (123) / 1148 (240) / 3035 (700) | 1377 (223) / 1911 (411) / 3998 (1101) | 376 (67) / 678 (140) / 2333 (446) |
| A8 -> X rise | 760 (123) / 1149 (240) / 3036 (700) | 1379 (223) / 1913 (411) / 3999 (1101) | 377 (67) / 679 (140) / 2334 (446) |
| A9 -> X rise | 759 (123) / 1148 (240) / 3035 (700) | 1377 (223) / 1911 (411) / 3998 (1101) | 376 (67) / 678 (140) / 2333 (446) |
| A10 -> X rise | 760 (123) / 1149 (240) / 3036 (700) | 1379 (223) / 1913 (411) / 4000 (1101) | 377 (67) / 679 (140) / 2334 (446) |
| A11 -> X rise | 760 (123) / 1148 (240) / 3035 (700) | 1378 (223) / 1911 (411) / 3998 (1101) | 376 (67) / 678 (140) / 2333 (446) |
| A12 -> X rise | 761 (123) / 1149 (240) / 3036 (700) | 1380 (223) / 1913 (411) / 4000 (1101) | 377 (67) / 679 (140) / 2334 (446) |
| A13 -> X rise | 759 (123) / 1148 (240) / 3035 (700) | 1377 (223) / 1911 (411) / 3998 (1101) | 376 (67) / 678 (140) / 2333 (446) |
| A14 -> X rise | 761 (124) / 1149 (240) / 3036 (700) | 1380 (223) / 1913 (411) / 4000 (1101) | 377 (67) / 679 (140) / 2334 (446) |
| A15 -> X rise | 760 (123) / 1148 (240) / 3035 (700) | 1378 (223) / 1911 (411) / 3998 (1101) | 376 (67) / 678 (140) / 2333 (446) |
| CLK -> X rise | 597 (124) / 863 (243) / 1489 (716) | 1072 (224) / 1513 (413) / 2445 (1104) | 297 (67) / 460 (140) / 843 (474) |
| CLK -> X fall | 474 (140) / 943 (497) / 2691 (1821) | 756 (223) / 1454 (818) / 4020 (3044) | 313 (93) / 659 (336) / 1932 (1238) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high CLK | 762 | 1387 | 373 |
| min_pulse_width_low CLK | 654 | 1066 | 461 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 47.32 / 74.35 / 189.74 | 37.04 / 55.00 / 129.94 | 55.02 / 94.18 / 262.60 |
| A1 -> X rise | 47.31 / 74.33 / 189.66 | 37.03 / 54.99 / 129.90 | 55.02 / 94.18 / 262.52 |
| A2 -> X rise | 47.32 / 74.35 / 189.68 | 37.04 / 55.00 / 129.91 | 55.04 / 94.20 / 262.54 |
| A3 -> X rise | 47.29 / 74.32 / 189.63 | 37.01 / 54.98 / 129.88 | 55.01 / 94.16 / 262.49 |
| A4 -> X rise | 47.32 / 74.34 / 189.67 | 37.03 / 55.00 / 129.90 | 55.04 / 94.19 / 262.53 |
| A5 -> X rise | 47.29 / 74.32 / 189.63 | 37.01 / 54.98 / 129.88 | 55.01 / 94.16 / 262.49 |
| A6 -> X rise | 47.32 / 74.34 / 189.67 | 37.03 / 55.00 / 129.90 | 55.04 / 94.19 / 262.53 |
| A7 -> X rise | 47.29 / 74.32 / 189.63 | 37.01 / 54.98 / 129.88 | 55.01 / 94.16 / 262.49 |
| A8 -> X rise | 47.32 / 74.34 / 189.67 | 37.03 / 55.00 / 129.90 | 55.04 / 94.19 / 262.53 |
| A9 -> X rise | 47.29 / 74.32 / 189.63 | 37.01 / 54.98 / 129.88 | 55.01 / 94.16 / 262.49 |
| A10 -> X rise | 47.32 / 74.34 / 189.68 | 37.03 / 55.00 / 129.90 | 55.04 / 94.19 / 262.53 |
| A11 -> X rise | 47.29 / 74.31 / 189.63 | 37.01 / 54.97 / 129.87 | 55.00 / 94.16 / 262.48 |
| A12 -> X rise | 47.31 / 74.34 / 189.67 | 37.03 / 54.99 / 129.90 | 55.03 / 94.18 / 262.53 |
| A13 -> X rise | 47.29 / 74.32 / 189.63 | 37.01 / 54.98 / 129.88 | 55.01 / 94.16 / 262.49 |
| A14 -> X rise | 47.31 / 74.34 / 189.68 | 37.03 / 54.99 / 129.90 | 55.03 / 94.18 / 262.53 |
| A15 -> X rise | 47.25 / 74.28 / 189.60 | 36.98 / 54.94 / 129.84 | 54.96 / 94.12 / 262.44 |
| CLK -> X rise | 36.63 / 70.22 / 224.46 | 28.00 / 48.97 / 141.00 | 42.63 / 93.73 / 340.12 |
| CLK -> X fall | 40.86 / 74.62 / 224.92 | 33.38 / 55.69 / 146.85 | 45.63 / 94.21 / 339.17 |
| A0 fall, no output change | 3.72 / 11.93 / 70.11 | 2.53 / 6.00 / 30.50 | 6.21 / 22.81 / 140.20 |
| A1 fall, no output change | 3.70 / 11.96 / 70.39 | 2.52 / 6.01 / 30.66 | 6.16 / 22.83 / 140.48 |
| A2 fall, no output change | 3.74 / 12.00 / 70.44 | 2.55 / 6.04 / 30.70 | 6.21 / 22.88 / 140.55 |
| A3 fall, no output change | 3.71 / 11.97 / 70.41 | 2.53 / 6.02 / 30.67 | 6.18 / 22.85 / 140.49 |
| A4 fall, no output change | 3.74 / 12.00 / 70.45 | 2.55 / 6.04 / 30.70 | 6.21 / 22.89 / 140.55 |
| A5 fall, no output change | 3.71 / 11.97 / 70.41 | 2.53 / 6.02 / 30.67 | 6.18 / 22.85 / 140.49 |
| A6 fall, no output change | 3.74 / 12.00 / 70.45 | 2.55 / 6.04 / 30.70 | 6.21 / 22.89 / 140.55 |
| A7 fall, no output change | 3.71 / 11.97 / 70.41 | 2.53 / 6.02 / 30.67 | 6.18 / 22.85 / 140.49 |
| A8 fall, no output change | 3.74 / 12.00 / 70.45 | 2.55 / 6.04 / 30.70 | 6.21 / 22.89 / 140.55 |
| A9 fall, no output change | 3.71 / 11.97 / 70.41 | 2.53 / 6.02 / 30.67 | 6.18 / 22.85 / 140.49 |
| A10 fall, no output change | 3.74 / 12.00 / 70.45 | 2.55 / 6.04 / 30.70 | 6.21 / 22.89 / 140.55 |
| A11 fall, no output change | 3.72 / 11.97 / 70.41 | 2.53 / 6.03 / 30.68 | 6.19 / 22.86 / 140.50 |
| A12 fall, no output change | 3.74 / 12.00 / 70.45 | 2.56 / 6.04 / 30.70 | 6.22 / 22.89 / 140.54 |
| A13 fall, no output change | 3.71 / 11.97 / 70.41 | 2.53 / 6.02 / 30.67 | 6.18 / 22.85 / 140.49 |
| A14 fall, no output change | 3.75 / 12.01 / 70.45 | 2.56 / 6.05 / 30.70 | 6.22 / 22.89 / 140.56 |
| A15 fall, no output change | 3.75 / 12.00 / 70.43 | 2.56 / 6.05 / 30.70 | 6.22 / 22.88 / 140.52 |
| CLK rise, no output change | -1.93 / -1.93 / -1.82 | -1.58 / -1.62 / -1.57 | -2.05 / -1.42 / -0.97 |
| CLK fall, no output change | 3.44 / 3.65 / 3.71 | 2.62 / 2.78 / 2.89 | 5.14 / 5.10 / 4.88 |
| leakage (nW) | 4079.008 | 1833.965 | 7630.706 |

## Domino figures

- keeper ratio K (M6-M7 (N4)): 0.0497

## Waveforms

The cell's `skerro sim skr_dor16_lck` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor16_lck_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): M6-M7 (N4) 0.0497
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.92* (all inputs); – / 2.30 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.98* (A0 alone), 0.76* (all inputs); 1.68 / 2.24 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1 V, clock period 10 ns: 0.81 (A0 alone), 0.65 (all inputs); 1.45 / 1.85 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.69 (A0 alone), 0.55 (all inputs); 1.36 / 1.77 of the sfld cell
- VIL, A0 alone / all inputs (mV): 509 / 379 at 0.8 V, 551 / 418 at 0.9 V, 584 / 448 at 1 V, 610 / 471 at 1.1 V, 631 / 489 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 13 / 13 mV at tt / ff, margin 107 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 0.000 µA (beyond leakage), leakage 0.0006 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 828.1 ps, mean 834.6 ps, σ 55.4 ps, worst 986.5 ps; the derate over nominal that covers 3σ / 4.5σ: 20.9 % / 30.9 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 13.2 / 13.7 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.4 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓, worst of inputs low and A0 high).

| | `skr_dor16_lck` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 69.0 | 72.6 | 0.95 |
| delay rise ps | 819 | 206 | 3.98 |
| delay fall ps | 558 | 479 | 1.17 |
| energy / event fJ (+ clock) | 144.5 | 58.7 | 2.46 |
| energy / idle cycle fJ (+ clock) | 6.29 | 0.01 | 856 |
| leakage + bias nW | 2.95 | 0.92 | 3.21 |
| C in, worst fF | 1.64 | 3.52 | 0.466 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
