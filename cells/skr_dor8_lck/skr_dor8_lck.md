# skr_dor8_lck

Domino OR8, long-channel keeper + open-loop difference amplifier (OLDA): inputs may be high during precharge.

The first paper's section III on SG13G2 1.2 V devices; every choice made where the text leaves the circuit open is in notes['choices'] (skerro.domino.LCK_CHOICES). CLK low precharges (N4 high, N2 low, X = 0); CLK high evaluates: an input high connects N2 to N1, M4 pulls N4 down against its diode load and X = A0 | ... | A7. The clocked tail M5 is a foot: inputs may be high during precharge.

Area 12.96 x 3.78 um = 48.99 um^2 (27 sites of the kit's CoreSite).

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
| A0 | input | 1.38 / 1.35 / 1.43 |
| A1 | input | 1.35 / 1.32 / 1.39 |
| A2 | input | 1.35 / 1.32 / 1.39 |
| A3 | input | 1.35 / 1.32 / 1.39 |
| A4 | input | 1.35 / 1.32 / 1.39 |
| A5 | input | 1.35 / 1.32 / 1.39 |
| A6 | input | 1.35 / 1.32 / 1.39 |
| A7 | input | 1.33 / 1.30 / 1.37 |
| CLK | input | 4.35 / 4.13 / 4.65 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_dor8_lck_pinout.png)

![schematic](skr_dor8_lck_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_dor8_lck_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 717 (116) / 1115 (232) / 3018 (700) | 1299 (208) / 1840 (396) / 3953 (1100) | 348 (63) / 658 (136) / 2328 (446) |
| A1 -> X rise | 714 (116) / 1112 (232) / 3015 (700) | 1294 (208) / 1835 (396) / 3948 (1100) | 348 (63) / 657 (136) / 2326 (446) |
| A2 -> X rise | 714 (116) / 1111 (232) / 3014 (700) | 1292 (207) / 1833 (396) / 3946 (1100) | 347 (63) / 657 (136) / 2326 (446) |
| A3 -> X rise | 714 (116) / 1111 (232) / 3014 (700) | 1292 (207) / 1833 (396) / 3946 (1100) | 347 (63) / 657 (136) / 2326 (446) |
| A4 -> X rise | 714 (116) / 1111 (232) / 3014 (700) | 1292 (207) / 1833 (396) / 3946 (1100) | 347 (63) / 657 (136) / 2326 (446) |
| A5 -> X rise | 714 (116) / 1111 (232) / 3014 (700) | 1292 (207) / 1833 (396) / 3946 (1100) | 347 (63) / 657 (136) / 2326 (446) |
| A6 -> X rise | 714 (116) / 1111 (232) / 3014 (700) | 1292 (207) / 1833 (396) / 3946 (1100) | 347 (63) / 657 (136) / 2326 (446) |
| A7 -> X rise | 714 (116) / 1111 (232) / 3014 (700) | 1293 (208) / 1833 (396) / 3946 (1100) | 347 (63) / 657 (136) / 2326 (446) |
| CLK -> X rise | 594 (115) / 843 (234) / 1441 (716) | 1063 (208) / 1481 (396) / 2375 (1103) | 293 (62) / 446 (136) / 810 (475) |
| CLK -> X fall | 405 (120) / 869 (477) / 2590 (1805) | 644 (190) / 1335 (786) / 3884 (3016) | 268 (80) / 612 (322) / 1860 (1227) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high CLK | 715 | 1303 | 350 |
| min_pulse_width_low CLK | 489 | 793 | 341 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 39.61 / 66.30 / 180.27 | 30.74 / 48.51 / 122.77 | 45.69 / 84.80 / 253.26 |
| A1 -> X rise | 39.63 / 66.31 / 180.23 | 30.75 / 48.51 / 122.75 | 45.72 / 84.82 / 253.22 |
| A2 -> X rise | 39.61 / 66.28 / 180.20 | 30.73 / 48.50 / 122.72 | 45.70 / 84.80 / 253.18 |
| A3 -> X rise | 39.60 / 66.28 / 180.20 | 30.73 / 48.49 / 122.72 | 45.70 / 84.79 / 253.18 |
| A4 -> X rise | 39.60 / 66.28 / 180.20 | 30.73 / 48.49 / 122.72 | 45.70 / 84.79 / 253.18 |
| A5 -> X rise | 39.60 / 66.28 / 180.20 | 30.73 / 48.49 / 122.72 | 45.70 / 84.79 / 253.18 |
| A6 -> X rise | 39.60 / 66.28 / 180.19 | 30.73 / 48.49 / 122.72 | 45.70 / 84.79 / 253.18 |
| A7 -> X rise | 39.58 / 66.26 / 180.18 | 30.71 / 48.47 / 122.71 | 45.67 / 84.77 / 253.16 |
| CLK -> X rise | 33.15 / 65.82 / 217.65 | 25.16 / 45.64 / 136.36 | 38.57 / 88.75 / 333.92 |
| CLK -> X fall | 37.48 / 71.08 / 213.35 | 30.50 / 52.71 / 138.09 | 40.74 / 90.35 / 328.43 |
| A0 fall, no output change | 3.65 / 11.78 / 69.42 | 2.48 / 5.92 / 30.23 | 6.16 / 22.64 / 139.25 |
| A1 fall, no output change | 3.65 / 11.82 / 69.67 | 2.49 / 5.95 / 30.39 | 6.10 / 22.59 / 139.11 |
| A2 fall, no output change | 3.67 / 11.83 / 69.68 | 2.50 / 5.96 / 30.41 | 6.11 / 22.61 / 139.11 |
| A3 fall, no output change | 3.67 / 11.84 / 69.68 | 2.50 / 5.96 / 30.41 | 6.11 / 22.61 / 139.12 |
| A4 fall, no output change | 3.67 / 11.84 / 69.68 | 2.50 / 5.96 / 30.41 | 6.11 / 22.61 / 139.12 |
| A5 fall, no output change | 3.67 / 11.84 / 69.68 | 2.50 / 5.96 / 30.41 | 6.11 / 22.61 / 139.12 |
| A6 fall, no output change | 3.67 / 11.84 / 69.68 | 2.50 / 5.96 / 30.41 | 6.11 / 22.61 / 139.12 |
| A7 fall, no output change | 3.69 / 11.85 / 69.69 | 2.52 / 5.98 / 30.42 | 6.13 / 22.62 / 139.12 |
| CLK rise, no output change | -2.12 / -2.38 / -2.63 | -1.69 / -1.86 / -2.07 | -2.41 / -2.31 / -2.45 |
| CLK fall, no output change | 3.14 / 3.34 / 3.69 | 2.42 / 2.54 / 2.82 | 4.56 / 4.57 / 4.86 |
| leakage (nW) | 3984.988 | 1791.019 | 7470.101 |

## Domino figures

- keeper ratio K (M6-M7 (N4)): 0.0497

## Waveforms

The cell's `skerro sim skr_dor8_lck` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_lck_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): M6-M7 (N4) 0.0497
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.97* (all inputs); – / 2.26 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.96 (A0 alone), 0.80 (all inputs); 1.74 / 2.17 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.82 (A0 alone), 0.69 (all inputs); 1.48 / 1.78 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.69 (A0 alone), 0.58 (all inputs); 1.37 / 1.69 of the sfld cell
- VIL, A0 alone / all inputs (mV): 527 / 427 at 0.8 V, 568 / 466 at 0.9 V, 601 / 496 at 1 V, 627 / 519 at 1.1 V, 648 / 537 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 12 / 13 mV at tt / ff, margin 107 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 0.000 µA (beyond leakage), leakage 0.0005 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 781.2 ps, mean 805.4 ps, σ 64.6 ps, worst 1077.6 ps; the derate over nominal that covers 3σ / 4.5σ: 27.9 % / 40.3 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 12.7 / 13.9 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 0.8 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓, worst of inputs low and A0 high).

| | `skr_dor8_lck` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 49.0 | 38.1 | 1.29 |
| delay rise ps | 774 | 184 | 4.21 |
| delay fall ps | 488 | 362 | 1.35 |
| energy / event fJ (+ clock) | 131.5 | 53.6 | 2.45 |
| energy / idle cycle fJ (+ clock) | 5.95 | 0.00 | 1.59e+03 |
| leakage + bias nW | 2.82 | 0.467 | 6.04 |
| C in, worst fF | 1.41 | 3.52 | 0.399 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
