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
| A0 | input | 1.54 / 1.51 / 1.58 |
| A1 | input | 1.54 / 1.51 / 1.58 |
| A2 | input | 1.56 / 1.53 / 1.60 |
| A3 | input | 1.56 / 1.53 / 1.60 |
| A4 | input | 1.57 / 1.53 / 1.61 |
| A5 | input | 1.56 / 1.53 / 1.60 |
| A6 | input | 1.56 / 1.53 / 1.60 |
| A7 | input | 1.49 / 1.46 / 1.53 |
| CLK | input | 4.49 / 4.26 / 4.79 |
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
| A0 -> X rise | 726 (117) / 1124 (233) / 3027 (700) | 1315 (210) / 1857 (397) / 3970 (1100) | 352 (63) / 662 (136) / 2332 (446) |
| A1 -> X rise | 722 (117) / 1119 (233) / 3023 (700) | 1308 (210) / 1848 (398) / 3962 (1100) | 351 (63) / 660 (136) / 2330 (446) |
| A2 -> X rise | 722 (117) / 1120 (233) / 3023 (700) | 1308 (210) / 1849 (398) / 3963 (1100) | 351 (63) / 660 (136) / 2330 (446) |
| A3 -> X rise | 721 (117) / 1118 (233) / 3022 (700) | 1306 (210) / 1847 (398) / 3960 (1100) | 350 (63) / 660 (136) / 2330 (446) |
| A4 -> X rise | 722 (117) / 1119 (233) / 3023 (700) | 1308 (210) / 1849 (398) / 3962 (1100) | 351 (63) / 660 (136) / 2330 (446) |
| A5 -> X rise | 721 (117) / 1118 (233) / 3022 (700) | 1306 (210) / 1847 (398) / 3960 (1100) | 350 (63) / 660 (136) / 2330 (446) |
| A6 -> X rise | 722 (117) / 1120 (233) / 3023 (700) | 1309 (210) / 1850 (398) / 3963 (1100) | 351 (63) / 660 (136) / 2330 (446) |
| A7 -> X rise | 721 (117) / 1119 (233) / 3022 (700) | 1306 (210) / 1847 (398) / 3961 (1100) | 350 (63) / 660 (136) / 2330 (446) |
| CLK -> X rise | 601 (116) / 850 (235) / 1448 (717) | 1076 (209) / 1493 (398) / 2387 (1104) | 296 (63) / 449 (136) / 814 (476) |
| CLK -> X fall | 409 (122) / 874 (478) / 2596 (1806) | 652 (192) / 1342 (788) / 3893 (3017) | 271 (81) / 615 (323) / 1864 (1228) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high CLK | 721 | 1313 | 350 |
| min_pulse_width_low CLK | 492 | 798 | 341 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 40.04 / 66.73 / 180.75 | 31.09 / 48.85 / 123.12 | 46.14 / 85.25 / 253.81 |
| A1 -> X rise | 40.03 / 66.71 / 180.66 | 31.07 / 48.83 / 123.07 | 46.14 / 85.25 / 253.72 |
| A2 -> X rise | 40.04 / 66.73 / 180.68 | 31.08 / 48.85 / 123.09 | 46.16 / 85.26 / 253.74 |
| A3 -> X rise | 40.01 / 66.69 / 180.63 | 31.05 / 48.82 / 123.05 | 46.13 / 85.23 / 253.68 |
| A4 -> X rise | 40.04 / 66.72 / 180.67 | 31.08 / 48.84 / 123.08 | 46.15 / 85.25 / 253.73 |
| A5 -> X rise | 40.01 / 66.69 / 180.63 | 31.05 / 48.82 / 123.05 | 46.13 / 85.23 / 253.68 |
| A6 -> X rise | 40.03 / 66.71 / 180.67 | 31.07 / 48.84 / 123.08 | 46.14 / 85.25 / 253.73 |
| A7 -> X rise | 39.97 / 66.65 / 180.59 | 31.02 / 48.79 / 123.02 | 46.07 / 85.18 / 253.64 |
| CLK -> X rise | 33.54 / 66.19 / 217.99 | 25.47 / 45.94 / 136.61 | 38.98 / 89.13 / 334.28 |
| CLK -> X fall | 37.98 / 71.55 / 213.82 | 30.91 / 53.10 / 138.48 | 41.25 / 90.84 / 328.93 |
| A0 fall, no output change | 3.69 / 11.83 / 69.52 | 2.52 / 5.96 / 30.30 | 6.22 / 22.72 / 139.39 |
| A1 fall, no output change | 3.66 / 11.84 / 69.72 | 2.50 / 5.96 / 30.42 | 6.12 / 22.63 / 139.24 |
| A2 fall, no output change | 3.70 / 11.88 / 69.78 | 2.53 / 5.99 / 30.46 | 6.17 / 22.69 / 139.34 |
| A3 fall, no output change | 3.67 / 11.85 / 69.74 | 2.51 / 5.97 / 30.43 | 6.14 / 22.65 / 139.25 |
| A4 fall, no output change | 3.70 / 11.88 / 69.79 | 2.53 / 6.00 / 30.46 | 6.17 / 22.69 / 139.34 |
| A5 fall, no output change | 3.67 / 11.85 / 69.74 | 2.51 / 5.97 / 30.43 | 6.14 / 22.65 / 139.25 |
| A6 fall, no output change | 3.71 / 11.89 / 69.80 | 2.54 / 6.00 / 30.47 | 6.19 / 22.70 / 139.35 |
| A7 fall, no output change | 3.71 / 11.88 / 69.75 | 2.54 / 6.00 / 30.46 | 6.18 / 22.68 / 139.27 |
| CLK rise, no output change | -2.17 / -2.44 / -2.71 | -1.73 / -1.91 / -2.13 | -2.47 / -2.39 / -2.55 |
| CLK fall, no output change | 3.17 / 3.39 / 3.76 | 2.45 / 2.57 / 2.88 | 4.61 / 4.64 / 4.95 |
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
- ANI at 1.2 V, clock period 1 ns: 0.96 (A0 alone), 0.80 (all inputs); 1.74 / 2.18 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.82 (A0 alone), 0.69 (all inputs); 1.48 / 1.79 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.69 (A0 alone), 0.58 (all inputs); 1.37 / 1.70 of the sfld cell
- VIL, A0 alone / all inputs (mV): 527 / 427 at 0.8 V, 568 / 466 at 0.9 V, 601 / 496 at 1 V, 627 / 519 at 1.1 V, 648 / 537 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 13 / 13 mV at tt / ff, margin 107 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 0.000 µA (beyond leakage), leakage 0.0005 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 790.0 ps, mean 818.6 ps, σ 68.0 ps, worst 1027.3 ps; the derate over nominal that covers 3σ / 4.5σ: 29.4 % / 42.3 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 13.4 / 14.3 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 0.7 (3σ: NO, 4.5σ: NO)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓, worst of inputs low and A0 high).

| | `skr_dor8_lck` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 49.0 | 38.1 | 1.29 |
| delay rise ps | 783 | 184 | 4.26 |
| delay fall ps | 492 | 362 | 1.36 |
| energy / event fJ (+ clock) | 132.2 | 53.6 | 2.47 |
| energy / idle cycle fJ (+ clock) | 6.12 | 0.00 | 1.64e+03 |
| leakage + bias nW | 2.74 | 0.467 | 5.87 |
| C in, worst fF | 1.61 | 3.52 | 0.458 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
