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
| A0 | input | 1.37 / 1.33 / 1.41 |
| A1 | input | 1.34 / 1.30 / 1.38 |
| A2 | input | 1.33 / 1.30 / 1.38 |
| A3 | input | 1.33 / 1.30 / 1.38 |
| A4 | input | 1.33 / 1.30 / 1.38 |
| A5 | input | 1.33 / 1.30 / 1.38 |
| A6 | input | 1.33 / 1.30 / 1.38 |
| A7 | input | 1.31 / 1.27 / 1.35 |
| CLK | input | 4.41 / 4.18 / 4.71 |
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
| A0 -> X rise | 714 (116) / 1112 (232) / 3023 (700) | 1285 (208) / 1824 (397) / 3942 (1101) | 346 (62) / 657 (136) / 2339 (445) |
| A1 -> X rise | 712 (116) / 1109 (233) / 3020 (701) | 1279 (208) / 1818 (397) / 3936 (1101) | 345 (62) / 656 (136) / 2338 (445) |
| A2 -> X rise | 711 (115) / 1108 (233) / 3019 (701) | 1278 (209) / 1816 (397) / 3935 (1101) | 345 (62) / 655 (136) / 2338 (445) |
| A3 -> X rise | 711 (115) / 1108 (233) / 3019 (701) | 1278 (209) / 1816 (397) / 3935 (1101) | 345 (62) / 655 (136) / 2338 (445) |
| A4 -> X rise | 711 (115) / 1108 (233) / 3019 (701) | 1278 (209) / 1816 (397) / 3935 (1101) | 345 (62) / 655 (136) / 2338 (445) |
| A5 -> X rise | 711 (115) / 1108 (233) / 3019 (701) | 1278 (209) / 1816 (397) / 3935 (1101) | 345 (62) / 655 (136) / 2338 (445) |
| A6 -> X rise | 711 (115) / 1108 (233) / 3019 (701) | 1278 (209) / 1816 (397) / 3935 (1101) | 345 (62) / 655 (136) / 2338 (445) |
| A7 -> X rise | 711 (115) / 1108 (233) / 3019 (701) | 1278 (209) / 1817 (397) / 3935 (1101) | 345 (62) / 655 (136) / 2338 (445) |
| CLK -> X rise | 626 (116) / 887 (233) / 1593 (713) | 1118 (208) / 1543 (396) / 2558 (1102) | 308 (62) / 475 (136) / 905 (468) |
| CLK -> X fall | 404 (119) / 866 (476) / 2569 (1803) | 642 (189) / 1331 (784) / 3864 (3012) | 268 (80) / 609 (321) / 1840 (1226) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high CLK | 738 | 1333 | 360 |
| min_pulse_width_low CLK | 478 | 778 | 332 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 43.91 / 73.73 / 208.94 | 34.57 / 54.27 / 138.52 | 48.67 / 93.53 / 302.47 |
| A1 -> X rise | 43.92 / 73.72 / 208.89 | 34.58 / 54.27 / 138.49 | 48.69 / 93.54 / 302.42 |
| A2 -> X rise | 43.89 / 73.70 / 208.85 | 34.55 / 54.25 / 138.46 | 48.67 / 93.52 / 302.37 |
| A3 -> X rise | 43.89 / 73.70 / 208.84 | 34.55 / 54.24 / 138.46 | 48.67 / 93.52 / 302.37 |
| A4 -> X rise | 43.89 / 73.70 / 208.84 | 34.55 / 54.24 / 138.46 | 48.67 / 93.52 / 302.37 |
| A5 -> X rise | 43.89 / 73.70 / 208.84 | 34.55 / 54.24 / 138.46 | 48.67 / 93.52 / 302.37 |
| A6 -> X rise | 43.89 / 73.70 / 208.84 | 34.55 / 54.24 / 138.46 | 48.67 / 93.52 / 302.37 |
| A7 -> X rise | 43.88 / 73.69 / 208.84 | 34.54 / 54.24 / 138.46 | 48.66 / 93.50 / 302.36 |
| CLK -> X rise | 39.13 / 72.69 / 229.66 | 30.32 / 51.83 / 145.92 | 43.48 / 94.87 / 347.62 |
| CLK -> X fall | 37.40 / 71.09 / 213.66 | 30.33 / 52.56 / 137.93 | 40.55 / 90.66 / 330.43 |
| A0 fall, no output change | 4.17 / 13.32 / 77.46 | 2.97 / 7.02 / 35.40 | 6.63 / 24.20 / 147.15 |
| A1 fall, no output change | 4.16 / 13.31 / 77.46 | 2.96 / 7.01 / 35.39 | 6.57 / 24.11 / 146.92 |
| A2 fall, no output change | 4.17 / 13.33 / 77.48 | 2.97 / 7.02 / 35.40 | 6.58 / 24.13 / 146.93 |
| A3 fall, no output change | 4.17 / 13.33 / 77.48 | 2.97 / 7.02 / 35.40 | 6.58 / 24.13 / 146.93 |
| A4 fall, no output change | 4.17 / 13.33 / 77.48 | 2.97 / 7.02 / 35.40 | 6.58 / 24.13 / 146.93 |
| A5 fall, no output change | 4.17 / 13.33 / 77.48 | 2.97 / 7.02 / 35.40 | 6.58 / 24.13 / 146.93 |
| A6 fall, no output change | 4.17 / 13.33 / 77.48 | 2.97 / 7.02 / 35.41 | 6.58 / 24.13 / 146.93 |
| A7 fall, no output change | 4.18 / 13.33 / 77.48 | 2.98 / 7.03 / 35.41 | 6.59 / 24.14 / 146.94 |
| CLK rise, no output change | -0.22 / 0.98 / 12.55 | -0.30 / 0.12 / 4.85 | 0.36 / 3.78 / 28.88 |
| CLK fall, no output change | 4.08 / 6.29 / 19.81 | 3.12 / 4.08 / 10.24 | 5.98 / 10.09 / 37.21 |
| leakage (nW) | 5946.522 | 2643.872 | 11363.241 |

## Domino figures

- keeper ratio K (M6-M7 (N4)): 0.0497

## Waveforms

The cell's `skerro sim skr_dor8_lck` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_lck_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): M6-M7 (N4) 0.0497
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.97* (all inputs); – / 2.24 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.96 (A0 alone), 0.80 (all inputs); 1.73 / 2.17 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.82 (A0 alone), 0.69 (all inputs); 1.48 / 1.78 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.69 (A0 alone), 0.58 (all inputs); 1.37 / 1.69 of the sfld cell
- VIL, A0 alone / all inputs (mV): 527 / 427 at 0.8 V, 568 / 466 at 0.9 V, 601 / 496 at 1 V, 627 / 519 at 1.1 V, 648 / 537 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 12 / 13 mV at tt / ff, margin 107 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 0.000 µA (beyond leakage), leakage 0.0005 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 804.9 ps, mean 800.6 ps, σ 67.2 ps, worst 1028.5 ps; the derate over nominal that covers 3σ / 4.5σ: 24.5 % / 37.0 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 9.5 / 12.2 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 1.3 (3σ: NO, 4.5σ: NO)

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
