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
| A0 | input | 2.16 / 2.05 / 2.27 |
| A1 | input | 2.20 / 2.09 / 2.31 |
| A2 | input | 2.19 / 2.08 / 2.30 |
| A3 | input | 2.16 / 2.05 / 2.28 |
| A4 | input | 2.17 / 2.06 / 2.29 |
| A5 | input | 2.17 / 2.06 / 2.28 |
| A6 | input | 2.17 / 2.06 / 2.28 |
| A7 | input | 2.13 / 2.02 / 2.24 |
| CLK | input | 10.07 / 9.52 / 10.66 |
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
| A0 -> X rise | 79 (21) / 309 (127) / 1194 (536) | 126 (33) / 416 (194) / 1576 (816) | 53 (15) / 231 (86) / 841 (359) |
| A1 -> X rise | 78 (21) / 309 (127) / 1194 (536) | 126 (33) / 416 (194) / 1576 (816) | 53 (15) / 231 (86) / 841 (359) |
| A2 -> X rise | 78 (21) / 309 (127) / 1194 (536) | 126 (33) / 416 (194) / 1576 (816) | 53 (15) / 231 (86) / 841 (359) |
| A3 -> X rise | 78 (21) / 309 (127) / 1194 (536) | 126 (33) / 416 (194) / 1576 (816) | 53 (15) / 230 (86) / 841 (359) |
| A4 -> X rise | 78 (21) / 309 (127) / 1194 (536) | 126 (33) / 416 (194) / 1576 (816) | 53 (15) / 230 (86) / 841 (359) |
| A5 -> X rise | 78 (21) / 309 (127) / 1194 (536) | 126 (33) / 416 (194) / 1576 (816) | 53 (15) / 230 (86) / 841 (359) |
| A6 -> X rise | 78 (21) / 309 (127) / 1194 (536) | 126 (33) / 416 (194) / 1576 (816) | 53 (15) / 230 (86) / 841 (359) |
| A7 -> X rise | 78 (21) / 309 (127) / 1194 (536) | 125 (33) / 416 (194) / 1575 (816) | 53 (15) / 230 (86) / 841 (359) |
| CLK -> X rise | 96 (21) / 286 (128) / 979 (535) | 154 (33) / 413 (194) / 1356 (816) | 65 (15) / 201 (86) / 724 (360) |
| CLK -> X fall | 67 (22) / 350 (268) / 1196 (1182) | 102 (36) / 540 (445) / 1950 (1965) | 45 (14) / 236 (183) / 777 (812) |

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
| A0 -> X rise | 13.87 / 20.95 / 55.92 | 11.07 / 14.67 / 33.04 | 16.96 / 28.52 / 82.91 |
| A1 -> X rise | 13.87 / 20.96 / 55.93 | 11.07 / 14.67 / 33.05 | 16.97 / 28.53 / 82.92 |
| A2 -> X rise | 13.88 / 20.96 / 55.93 | 11.07 / 14.67 / 33.04 | 16.97 / 28.53 / 82.92 |
| A3 -> X rise | 13.87 / 20.97 / 55.94 | 11.07 / 14.68 / 33.05 | 16.97 / 28.54 / 82.93 |
| A4 -> X rise | 13.87 / 20.97 / 55.94 | 11.06 / 14.68 / 33.05 | 16.97 / 28.54 / 82.94 |
| A5 -> X rise | 13.87 / 20.97 / 55.94 | 11.06 / 14.68 / 33.05 | 16.97 / 28.54 / 82.94 |
| A6 -> X rise | 13.87 / 20.97 / 55.94 | 11.07 / 14.68 / 33.05 | 16.97 / 28.54 / 82.94 |
| A7 -> X rise | 13.88 / 20.99 / 55.97 | 11.07 / 14.70 / 33.08 | 16.98 / 28.57 / 82.97 |
| CLK -> X rise | 8.37 / 12.98 / 49.77 | 7.03 / 9.26 / 25.74 | 9.55 / 18.78 / 107.74 |
| CLK -> X fall | 36.27 / 37.88 / 59.52 | 28.88 / 29.68 / 37.53 | 44.96 / 51.28 / 120.14 |
| A0 fall, no output change | 0.49 / 0.25 / 0.18 | 0.38 / 0.21 / 0.15 | 0.66 / 0.33 / 0.25 |
| A1 fall, no output change | 0.59 / 0.35 / 0.28 | 0.36 / 0.20 / 0.14 | 0.64 / 0.31 / 0.23 |
| A2 fall, no output change | 0.59 / 0.35 / 0.28 | 0.37 / 0.21 / 0.14 | 0.64 / 0.32 / 0.23 |
| A3 fall, no output change | 0.58 / 0.35 / 0.28 | 0.36 / 0.20 / 0.14 | 0.64 / 0.31 / 0.23 |
| A4 fall, no output change | 0.58 / 0.35 / 0.28 | 0.36 / 0.20 / 0.14 | 0.64 / 0.31 / 0.23 |
| A5 fall, no output change | 0.58 / 0.35 / 0.28 | 0.36 / 0.20 / 0.14 | 0.64 / 0.31 / 0.23 |
| A6 fall, no output change | 0.58 / 0.35 / 0.28 | 0.36 / 0.20 / 0.14 | 0.64 / 0.31 / 0.23 |
| A7 fall, no output change | 0.56 / 0.34 / 0.27 | 0.34 / 0.19 / 0.13 | 0.61 / 0.30 / 0.22 |
| CLK rise, no output change | -7.51 / -7.70 / -7.73 | -5.72 / -5.87 / -5.90 | -9.81 / -9.94 / -9.96 |
| CLK fall, no output change | 7.52 / 7.69 / 7.73 | 5.74 / 5.87 / 5.92 | 9.81 / 9.92 / 9.94 |
| leakage (nW) | 0.287 | 1.809 | 0.313 |

## Domino figures

- keeper ratio K (keeper): 0.0616

## Waveforms

The cell's `skerro sim skr_dor8_ftd` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_ftd_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0616
- ANI at 1 V, clock period 1 ns: 0.68 (A0 alone), 0.46 (all inputs); 1.07 / 1.08 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.59 (A0 alone), 0.40 (all inputs); 1.06 / 1.08 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.57 (A0 alone), 0.40 (all inputs); 1.03 / 1.03 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.52 (A0 alone), 0.35 (all inputs); 1.02 / 1.04 of the sfld cell
- VIL, A0 alone / all inputs (mV): 504 / 364 at 0.8 V, 536 / 381 at 0.9 V, 564 / 395 at 1 V, 589 / 406 at 1.1 V, 610 / 416 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 3 / 3 mV at tt / ff, margin 117 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 0.000 µA (beyond leakage), leakage 0.0002 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 145.5 ps, mean 145.5 ps, σ 2.7 ps, worst 152.0 ps; the derate over nominal that covers 3σ / 4.5σ: 5.5 % / 8.3 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 3.6 / 3.8 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 5.4 (3σ: yes, 4.5σ: yes)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓, worst of inputs low and A0 high).

| | `skr_dor8_ftd` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 30.8 | 38.1 | 0.809 |
| delay rise ps | 106 | 184 | 0.574 |
| delay fall ps | 115 | 362 | 0.317 |
| energy / event fJ (+ clock) | 63.6 | 53.6 | 1.19 |
| energy / idle cycle fJ (+ clock) | 12.66 | 0.00 | 3.39e+03 |
| leakage + bias nW | 0.308 | 0.467 | 0.66 |
| C in, worst fF | 2.51 | 3.52 | 0.713 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
