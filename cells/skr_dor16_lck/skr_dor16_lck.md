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
| A0 | input | 1.39 / 1.36 / 1.44 |
| A1 | input | 1.36 / 1.33 / 1.40 |
| A2 | input | 1.36 / 1.33 / 1.40 |
| A3 | input | 1.36 / 1.33 / 1.40 |
| A4 | input | 1.36 / 1.33 / 1.40 |
| A5 | input | 1.36 / 1.33 / 1.40 |
| A6 | input | 1.36 / 1.33 / 1.40 |
| A7 | input | 1.36 / 1.33 / 1.40 |
| A8 | input | 1.36 / 1.33 / 1.40 |
| A9 | input | 1.36 / 1.33 / 1.40 |
| A10 | input | 1.36 / 1.33 / 1.40 |
| A11 | input | 1.36 / 1.32 / 1.40 |
| A12 | input | 1.36 / 1.33 / 1.40 |
| A13 | input | 1.37 / 1.34 / 1.41 |
| A14 | input | 1.37 / 1.34 / 1.41 |
| A15 | input | 1.34 / 1.31 / 1.38 |
| CLK | input | 4.33 / 4.11 / 4.63 |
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
| A0 -> X rise | 755 (122) / 1143 (239) / 3029 (700) | 1369 (221) / 1902 (410) / 3988 (1100) | 374 (66) / 676 (140) / 2330 (446) |
| A1 -> X rise | 752 (122) / 1141 (240) / 3027 (700) | 1364 (221) / 1897 (411) / 3983 (1100) | 373 (66) / 675 (140) / 2329 (446) |
| A2 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A3 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A4 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A5 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A6 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A7 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A8 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A9 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A10 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A11 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A12 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A13 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A14 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| A15 -> X rise | 752 (122) / 1140 (240) / 3026 (700) | 1363 (221) / 1896 (411) / 3982 (1100) | 373 (66) / 675 (140) / 2328 (446) |
| CLK -> X rise | 590 (123) / 855 (242) / 1481 (716) | 1058 (222) / 1499 (410) / 2430 (1103) | 293 (66) / 457 (140) / 838 (475) |
| CLK -> X fall | 468 (138) / 937 (496) / 2682 (1820) | 746 (220) / 1443 (816) / 4008 (3042) | 309 (92) / 655 (335) / 1926 (1236) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high CLK | 753 | 1378 | 373 |
| min_pulse_width_low CLK | 652 | 1061 | 461 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 46.85 / 73.87 / 189.21 | 36.66 / 54.63 / 129.55 | 54.51 / 93.67 / 261.99 |
| A1 -> X rise | 46.86 / 73.89 / 189.19 | 36.67 / 54.64 / 129.54 | 54.54 / 93.70 / 261.97 |
| A2 -> X rise | 46.84 / 73.87 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A3 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A4 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A5 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A6 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A7 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A8 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A9 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A10 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A11 -> X rise | 46.84 / 73.86 / 189.15 | 36.65 / 54.62 / 129.51 | 54.51 / 93.67 / 261.93 |
| A12 -> X rise | 46.84 / 73.86 / 189.15 | 36.65 / 54.62 / 129.51 | 54.51 / 93.67 / 261.93 |
| A13 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.93 |
| A14 -> X rise | 46.84 / 73.86 / 189.15 | 36.66 / 54.62 / 129.51 | 54.52 / 93.67 / 261.92 |
| A15 -> X rise | 46.82 / 73.84 / 189.13 | 36.64 / 54.60 / 129.49 | 54.48 / 93.64 / 261.90 |
| CLK -> X rise | 36.20 / 69.80 / 224.06 | 27.66 / 48.64 / 140.70 | 42.16 / 93.29 / 339.69 |
| CLK -> X fall | 40.30 / 74.08 / 224.37 | 32.92 / 55.25 / 146.40 | 45.05 / 93.64 / 338.60 |
| A0 fall, no output change | 3.68 / 11.87 / 69.99 | 2.50 / 5.95 / 30.43 | 6.14 / 22.74 / 140.10 |
| A1 fall, no output change | 3.69 / 11.94 / 70.33 | 2.51 / 6.00 / 30.63 | 6.16 / 22.82 / 140.38 |
| A2 fall, no output change | 3.70 / 11.95 / 70.35 | 2.52 / 6.01 / 30.64 | 6.18 / 22.83 / 140.39 |
| A3 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A4 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A5 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A6 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A7 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A8 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A9 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A10 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.64 | 6.18 / 22.83 / 140.39 |
| A11 fall, no output change | 3.71 / 11.96 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A12 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A13 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A14 fall, no output change | 3.71 / 11.95 / 70.35 | 2.52 / 6.01 / 30.65 | 6.18 / 22.83 / 140.39 |
| A15 fall, no output change | 3.73 / 11.97 / 70.36 | 2.54 / 6.03 / 30.66 | 6.20 / 22.85 / 140.40 |
| CLK rise, no output change | -1.88 / -1.86 / -1.74 | -1.54 / -1.58 / -1.51 | -1.98 / -1.34 / -0.88 |
| CLK fall, no output change | 3.40 / 3.60 / 3.65 | 2.60 / 2.74 / 2.84 | 5.09 / 5.04 / 4.80 |
| leakage (nW) | 4079.008 | 1833.965 | 7630.706 |

## Domino figures

- keeper ratio K (M6-M7 (N4)): 0.0497

## Waveforms

The cell's `skerro sim skr_dor16_lck` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor16_lck_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): M6-M7 (N4) 0.0497
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.92* (all inputs); – / 2.31 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.98* (A0 alone), 0.76* (all inputs); 1.69 / 2.24 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1 V, clock period 10 ns: 0.81 (A0 alone), 0.65 (all inputs); 1.45 / 1.85 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.69 (A0 alone), 0.55 (all inputs); 1.36 / 1.77 of the sfld cell
- VIL, A0 alone / all inputs (mV): 509 / 379 at 0.8 V, 551 / 418 at 0.9 V, 584 / 448 at 1 V, 610 / 471 at 1.1 V, 631 / 489 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 12 / 13 mV at tt / ff, margin 107 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 0.000 µA (beyond leakage), leakage 0.0006 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 818.6 ps, mean 817.0 ps, σ 65.2 ps, worst 1048.3 ps; the derate over nominal that covers 3σ / 4.5σ: 23.7 % / 35.7 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 12.9 / 13.7 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.3 (3σ: NO, 4.5σ: NO)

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
