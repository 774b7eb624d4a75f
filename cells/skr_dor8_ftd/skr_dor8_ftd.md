# skr_dor8_ftd

Domino OR8, footed (clocked foot NMOS): inputs may be high during precharge.

CLK low precharges the dynamic node D high (X = 0) with the foot off; CLK high evaluates: X = A0 | ... | A7. A minimum feedback keeper (gate X) holds D against leakage. The foot's gate line continues up as the precharge gate.

Area 8.16 x 3.78 um = 30.84 um^2 (17 sites of the kit's CoreSite).

## Function

- `X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)`

## Function table

| CLK | A0..A7 | X before | X |
|---|---|---|---|
| 0 | all 0 | - | 0 |
| 0 | any 1 | - | 0 |
| 1 | all 0 | 0 | 0 |
| 1 | any 1 | - | 1 |
| 1 | all 0 | 1 | 1 |

`X` before: the output when the row starts; `any 1`: at least one of A0..A7 high (the model gives the same answer for each alone); `x`: not defined (the datasheet's input rule is broken).

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
| X | output | - |
| A0 | input | 2.33 / 2.22 / 2.45 |
| A1 | input | 2.40 / 2.29 / 2.51 |
| A2 | input | 2.38 / 2.27 / 2.50 |
| A3 | input | 2.36 / 2.25 / 2.48 |
| A4 | input | 2.39 / 2.28 / 2.50 |
| A5 | input | 2.39 / 2.28 / 2.51 |
| A6 | input | 2.39 / 2.28 / 2.51 |
| A7 | input | 2.33 / 2.22 / 2.45 |
| CLK | input | 10.24 / 9.70 / 10.84 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_dor8_ftd_pinout.png)

![schematic](skr_dor8_ftd_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_dor8_ftd_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 80 (21) / 310 (128) / 1197 (537) | 128 (34) / 418 (194) / 1580 (816) | 54 (15) / 232 (86) / 843 (359) |
| A1 -> X rise | 80 (21) / 310 (128) / 1197 (537) | 128 (34) / 418 (194) / 1579 (816) | 54 (15) / 232 (86) / 843 (359) |
| A2 -> X rise | 80 (21) / 310 (128) / 1197 (537) | 128 (34) / 418 (194) / 1579 (816) | 54 (15) / 232 (86) / 843 (359) |
| A3 -> X rise | 80 (21) / 310 (128) / 1197 (537) | 127 (34) / 418 (194) / 1579 (816) | 54 (15) / 232 (86) / 843 (359) |
| A4 -> X rise | 80 (21) / 310 (128) / 1197 (537) | 127 (34) / 418 (194) / 1579 (816) | 54 (15) / 232 (86) / 843 (359) |
| A5 -> X rise | 80 (21) / 310 (128) / 1197 (537) | 127 (34) / 418 (194) / 1579 (816) | 54 (15) / 232 (86) / 843 (359) |
| A6 -> X rise | 80 (21) / 310 (128) / 1197 (537) | 127 (34) / 418 (194) / 1579 (816) | 54 (15) / 232 (86) / 843 (359) |
| A7 -> X rise | 79 (21) / 310 (128) / 1196 (537) | 127 (34) / 418 (194) / 1579 (816) | 54 (15) / 231 (86) / 843 (359) |
| CLK -> X rise | 97 (21) / 288 (128) / 981 (535) | 156 (34) / 415 (194) / 1359 (816) | 66 (15) / 202 (86) / 726 (360) |
| CLK -> X fall | 68 (22) / 351 (268) / 1198 (1182) | 104 (36) / 542 (446) / 1954 (1966) | 46 (15) / 237 (183) / 778 (812) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high CLK | 86 | 140 | 63 |
| min_pulse_width_low CLK | 34 | 46 | 31 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 14.06 / 21.11 / 56.11 | 11.22 / 14.79 / 33.18 | 17.19 / 28.72 / 83.17 |
| A1 -> X rise | 14.04 / 21.10 / 56.10 | 11.20 / 14.78 / 33.16 | 17.17 / 28.70 / 83.15 |
| A2 -> X rise | 14.07 / 21.13 / 56.13 | 11.23 / 14.81 / 33.19 | 17.20 / 28.74 / 83.19 |
| A3 -> X rise | 14.04 / 21.11 / 56.12 | 11.21 / 14.80 / 33.18 | 17.17 / 28.73 / 83.17 |
| A4 -> X rise | 14.06 / 21.14 / 56.14 | 11.22 / 14.82 / 33.20 | 17.20 / 28.75 / 83.20 |
| A5 -> X rise | 14.04 / 21.12 / 56.12 | 11.20 / 14.80 / 33.19 | 17.17 / 28.73 / 83.18 |
| A6 -> X rise | 14.06 / 21.14 / 56.14 | 11.22 / 14.82 / 33.20 | 17.20 / 28.75 / 83.20 |
| A7 -> X rise | 14.04 / 21.13 / 56.14 | 11.20 / 14.81 / 33.20 | 17.16 / 28.75 / 83.20 |
| CLK -> X rise | 8.57 / 13.16 / 49.91 | 7.19 / 9.40 / 25.86 | 9.78 / 18.97 / 107.88 |
| CLK -> X fall | 36.66 / 38.24 / 59.86 | 29.19 / 29.98 / 37.81 | 45.42 / 51.70 / 120.53 |
| A0 fall, no output change | 0.52 / 0.29 / 0.21 | 0.40 / 0.23 / 0.17 | 0.70 / 0.36 / 0.28 |
| A1 fall, no output change | 0.65 / 0.41 / 0.34 | 0.41 / 0.25 / 0.19 | 0.70 / 0.38 / 0.29 |
| A2 fall, no output change | 0.61 / 0.36 / 0.29 | 0.38 / 0.21 / 0.15 | 0.65 / 0.32 / 0.23 |
| A3 fall, no output change | 0.62 / 0.38 / 0.31 | 0.39 / 0.23 / 0.16 | 0.67 / 0.34 / 0.26 |
| A4 fall, no output change | 0.60 / 0.36 / 0.29 | 0.37 / 0.21 / 0.14 | 0.64 / 0.31 / 0.23 |
| A5 fall, no output change | 0.62 / 0.38 / 0.31 | 0.38 / 0.23 / 0.16 | 0.66 / 0.34 / 0.26 |
| A6 fall, no output change | 0.60 / 0.36 / 0.29 | 0.37 / 0.21 / 0.14 | 0.64 / 0.31 / 0.23 |
| A7 fall, no output change | 0.60 / 0.38 / 0.31 | 0.38 / 0.22 / 0.16 | 0.65 / 0.34 / 0.26 |
| CLK rise, no output change | -7.52 / -7.71 / -7.75 | -5.73 / -5.88 / -5.91 | -9.83 / -9.96 / -9.98 |
| CLK fall, no output change | 7.54 / 7.71 / 7.75 | 5.75 / 5.88 / 5.94 | 9.83 / 9.94 / 9.96 |
| leakage (nW) | 0.287 | 1.809 | 0.313 |

## Domino figures

- keeper ratio K (keeper): 0.0616

## Waveforms

The cell's `skerro sim skr_dor8_ftd` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_ftd_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0616
- ANI at 1 V, clock period 1 ns: 0.68 (A0 alone), 0.47 (all inputs); 1.08 / 1.09 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.59 (A0 alone), 0.40 (all inputs); 1.06 / 1.08 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.57 (A0 alone), 0.40 (all inputs); 1.03 / 1.03 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.52 (A0 alone), 0.35 (all inputs); 1.02 / 1.04 of the sfld cell
- VIL, A0 alone / all inputs (mV): 504 / 364 at 0.8 V, 536 / 381 at 0.9 V, 564 / 395 at 1 V, 589 / 406 at 1.1 V, 610 / 416 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 3 / 3 mV at tt / ff, margin 117 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 0.000 µA (beyond leakage), leakage 0.0002 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 146.9 ps, mean 147.2 ps, σ 2.7 ps, worst 154.1 ps; the derate over nominal that covers 3σ / 4.5σ: 5.8 % / 8.6 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 3.6 / 3.7 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 5.2 (3σ: yes, 4.5σ: yes)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓, worst of inputs low and A0 high).

| | `skr_dor8_ftd` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 30.8 | 38.1 | 0.809 |
| delay rise ps | 107 | 184 | 0.581 |
| delay fall ps | 116 | 362 | 0.32 |
| energy / event fJ (+ clock) | 64.4 | 53.6 | 1.2 |
| energy / idle cycle fJ (+ clock) | 12.89 | 0.00 | 3.45e+03 |
| leakage + bias nW | 0.308 | 0.467 | 0.659 |
| C in, worst fF | 2.71 | 3.52 | 0.77 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
