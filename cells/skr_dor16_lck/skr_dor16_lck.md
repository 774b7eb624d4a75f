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
| A0 | input | 1.38 / 1.35 / 1.43 |
| A1 | input | 1.35 / 1.31 / 1.39 |
| A2 | input | 1.34 / 1.31 / 1.39 |
| A3 | input | 1.34 / 1.31 / 1.39 |
| A4 | input | 1.34 / 1.31 / 1.39 |
| A5 | input | 1.34 / 1.31 / 1.39 |
| A6 | input | 1.34 / 1.31 / 1.39 |
| A7 | input | 1.34 / 1.31 / 1.39 |
| A8 | input | 1.34 / 1.31 / 1.39 |
| A9 | input | 1.34 / 1.31 / 1.39 |
| A10 | input | 1.35 / 1.31 / 1.39 |
| A11 | input | 1.34 / 1.31 / 1.39 |
| A12 | input | 1.34 / 1.31 / 1.39 |
| A13 | input | 1.36 / 1.32 / 1.40 |
| A14 | input | 1.35 / 1.32 / 1.40 |
| A15 | input | 1.32 / 1.29 / 1.37 |
| CLK | input | 4.45 / 4.21 / 4.75 |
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
| A0 -> X rise | 758 (123) / 1145 (240) / 3040 (701) | 1365 (224) / 1895 (413) / 3986 (1104) | 375 (66) / 677 (140) / 2345 (446) |
| A1 -> X rise | 756 (123) / 1143 (240) / 3037 (701) | 1360 (224) / 1890 (413) / 3981 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A2 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A3 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A4 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A5 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A6 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A7 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A8 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A9 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A10 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A11 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A12 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A13 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A14 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| A15 -> X rise | 755 (123) / 1142 (240) / 3036 (701) | 1359 (224) / 1889 (413) / 3980 (1104) | 374 (66) / 676 (140) / 2344 (446) |
| CLK -> X rise | 633 (123) / 908 (242) / 1636 (714) | 1133 (224) / 1579 (414) / 2617 (1104) | 314 (66) / 488 (140) / 937 (471) |
| CLK -> X fall | 468 (137) / 934 (495) / 2663 (1819) | 745 (219) / 1441 (814) / 3988 (3040) | 309 (91) / 653 (335) / 1909 (1236) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high CLK | 776 | 1407 | 383 |
| min_pulse_width_low CLK | 637 | 1041 | 447 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 52.27 / 82.50 / 219.02 | 41.46 / 61.57 / 146.58 | 58.63 / 103.49 / 312.47 |
| A1 -> X rise | 52.28 / 82.51 / 218.98 | 41.47 / 61.57 / 146.56 | 58.66 / 103.51 / 312.43 |
| A2 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.49 / 312.39 |
| A3 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A4 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A5 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A6 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A7 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A8 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A9 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A10 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A11 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.63 / 103.48 / 312.39 |
| A12 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.63 / 103.48 / 312.39 |
| A13 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A14 -> X rise | 52.26 / 82.48 / 218.94 | 41.45 / 61.55 / 146.53 | 58.64 / 103.48 / 312.39 |
| A15 -> X rise | 52.25 / 82.47 / 218.94 | 41.44 / 61.54 / 146.52 | 58.62 / 103.47 / 312.38 |
| CLK -> X rise | 43.02 / 77.72 / 237.34 | 33.48 / 55.76 / 151.60 | 47.93 / 100.39 / 354.81 |
| CLK -> X fall | 40.41 / 74.24 / 224.96 | 32.91 / 55.21 / 146.40 | 45.05 / 94.19 / 341.27 |
| A0 fall, no output change | 4.20 / 13.44 / 78.16 | 2.99 / 7.08 / 35.76 | 6.59 / 24.27 / 148.00 |
| A1 fall, no output change | 4.18 / 13.42 / 78.14 | 2.98 / 7.07 / 35.74 | 6.58 / 24.25 / 147.97 |
| A2 fall, no output change | 4.19 / 13.43 / 78.15 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A3 fall, no output change | 4.20 / 13.43 / 78.15 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A4 fall, no output change | 4.20 / 13.43 / 78.15 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A5 fall, no output change | 4.20 / 13.43 / 78.15 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A6 fall, no output change | 4.20 / 13.43 / 78.15 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A7 fall, no output change | 4.20 / 13.43 / 78.15 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A8 fall, no output change | 4.20 / 13.43 / 78.15 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A9 fall, no output change | 4.20 / 13.43 / 78.16 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A10 fall, no output change | 4.20 / 13.43 / 78.15 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A11 fall, no output change | 4.20 / 13.44 / 78.15 | 2.99 / 7.08 / 35.75 | 6.60 / 24.27 / 147.98 |
| A12 fall, no output change | 4.20 / 13.44 / 78.15 | 2.99 / 7.08 / 35.76 | 6.60 / 24.27 / 147.98 |
| A13 fall, no output change | 4.19 / 13.43 / 78.16 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A14 fall, no output change | 4.20 / 13.43 / 78.15 | 2.99 / 7.08 / 35.75 | 6.59 / 24.27 / 147.98 |
| A15 fall, no output change | 4.20 / 13.44 / 78.16 | 3.00 / 7.09 / 35.76 | 6.60 / 24.28 / 147.99 |
| CLK rise, no output change | -0.06 / 1.38 / 13.37 | -0.20 / 0.33 / 5.35 | 0.71 / 4.54 / 30.36 |
| CLK fall, no output change | 4.45 / 6.68 / 20.12 | 3.37 / 4.37 / 10.45 | 6.63 / 10.75 / 37.66 |
| leakage (nW) | 6040.479 | 2686.688 | 11526.206 |

## Domino figures

- keeper ratio K (M6-M7 (N4)): 0.0497

## Waveforms

The cell's `skerro sim skr_dor16_lck` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor16_lck_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): M6-M7 (N4) 0.0497
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.92* (all inputs); – / 2.29 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.98* (A0 alone), 0.76* (all inputs); 1.67 / 2.24 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1 V, clock period 10 ns: 0.81 (A0 alone), 0.65 (all inputs); 1.45 / 1.85 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.69 (A0 alone), 0.55 (all inputs); 1.36 / 1.77 of the sfld cell
- VIL, A0 alone / all inputs (mV): 509 / 379 at 0.8 V, 551 / 418 at 0.9 V, 584 / 448 at 1 V, 610 / 471 at 1.1 V, 631 / 489 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 12 / 13 mV at tt / ff, margin 107 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 0.000 µA (beyond leakage), leakage 0.0006 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 845.2 ps, mean 847.8 ps, σ 60.0 ps, worst 963.4 ps; the derate over nominal that covers 3σ / 4.5σ: 21.6 % / 32.3 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 9.4 / 12.4 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.4 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓, worst of inputs low and A0 high).

| | `skr_dor16_lck` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 69.0 | 72.6 | 0.95 |
| delay rise ps | 811 | 206 | 3.94 |
| delay fall ps | 552 | 479 | 1.15 |
| energy / event fJ (+ clock) | 143.8 | 58.7 | 2.45 |
| energy / idle cycle fJ (+ clock) | 6.12 | 0.01 | 832 |
| leakage + bias nW | 3.06 | 0.92 | 3.33 |
| C in, worst fF | 1.44 | 3.52 | 0.409 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
