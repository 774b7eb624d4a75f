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
| A0 | input | 2.15 / 2.05 / 2.27 |
| A1 | input | 2.19 / 2.08 / 2.31 |
| A2 | input | 2.19 / 2.08 / 2.30 |
| A3 | input | 2.18 / 2.07 / 2.29 |
| A4 | input | 2.19 / 2.08 / 2.31 |
| A5 | input | 2.19 / 2.08 / 2.31 |
| A6 | input | 2.19 / 2.08 / 2.30 |
| A7 | input | 2.13 / 2.03 / 2.25 |
| CLK | input | 2.94 / 2.78 / 3.11 |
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
| A0 -> X rise | 87 (25) / 323 (133) / 1257 (542) | 140 (39) / 435 (201) / 1630 (824) | 59 (18) / 243 (91) / 910 (363) |
| A1 -> X rise | 87 (25) / 323 (133) / 1257 (542) | 139 (39) / 435 (201) / 1630 (824) | 59 (18) / 243 (91) / 910 (363) |
| A2 -> X rise | 87 (25) / 323 (133) / 1257 (542) | 140 (39) / 435 (201) / 1630 (824) | 59 (18) / 243 (91) / 910 (363) |
| A3 -> X rise | 87 (25) / 323 (133) / 1257 (542) | 139 (39) / 435 (201) / 1630 (824) | 59 (18) / 243 (91) / 910 (363) |
| A4 -> X rise | 87 (25) / 323 (133) / 1257 (542) | 139 (39) / 435 (201) / 1630 (824) | 59 (18) / 243 (91) / 910 (363) |
| A5 -> X rise | 87 (25) / 323 (133) / 1257 (542) | 139 (39) / 435 (201) / 1630 (824) | 59 (18) / 243 (91) / 910 (363) |
| A6 -> X rise | 87 (25) / 323 (133) / 1257 (542) | 139 (39) / 435 (201) / 1630 (824) | 59 (18) / 243 (91) / 910 (363) |
| A7 -> X rise | 87 (25) / 323 (133) / 1257 (542) | 139 (39) / 435 (201) / 1630 (824) | 59 (18) / 243 (91) / 910 (363) |
| CLK -> X rise | 108 (25) / 334 (131) / 1210 (544) | 174 (39) / 466 (201) / 1620 (824) | 74 (18) / 243 (90) / 859 (362) |
| CLK -> X fall | 223 (52) / 579 (286) / 1902 (1194) | 349 (84) / 852 (475) / 2815 (1986) | 144 (34) / 417 (194) / 1360 (815) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high CLK | 92 | 145 | 68 |
| min_pulse_width_low CLK | 127 | 194 | 86 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 13.11 / 20.73 / 57.22 | 10.26 / 14.21 / 33.22 | 16.27 / 28.47 / 85.61 |
| A1 -> X rise | 13.12 / 20.74 / 57.23 | 10.27 / 14.22 / 33.24 | 16.27 / 28.48 / 85.63 |
| A2 -> X rise | 13.11 / 20.74 / 57.22 | 10.26 / 14.22 / 33.23 | 16.27 / 28.48 / 85.62 |
| A3 -> X rise | 13.11 / 20.74 / 57.23 | 10.26 / 14.22 / 33.23 | 16.27 / 28.48 / 85.63 |
| A4 -> X rise | 13.12 / 20.74 / 57.23 | 10.26 / 14.22 / 33.24 | 16.27 / 28.48 / 85.63 |
| A5 -> X rise | 13.12 / 20.74 / 57.23 | 10.26 / 14.22 / 33.24 | 16.27 / 28.48 / 85.63 |
| A6 -> X rise | 13.12 / 20.75 / 57.23 | 10.27 / 14.22 / 33.24 | 16.27 / 28.49 / 85.63 |
| A7 -> X rise | 13.13 / 20.77 / 57.26 | 10.27 / 14.24 / 33.26 | 16.28 / 28.52 / 85.66 |
| CLK -> X rise | 12.43 / 18.04 / 49.12 | 9.74 / 12.78 / 28.18 | 15.36 / 24.33 / 78.12 |
| CLK -> X fall | 26.72 / 27.80 / 32.31 | 21.51 / 22.50 / 24.19 | 33.51 / 34.85 / 50.49 |
| A0 fall, no output change | 0.53 / 0.28 / 0.20 | 0.41 / 0.24 / 0.17 | 0.70 / 0.35 / 0.26 |
| A1 fall, no output change | 0.58 / 0.33 / 0.25 | 0.40 / 0.23 / 0.16 | 0.68 / 0.33 / 0.24 |
| A2 fall, no output change | 0.58 / 0.33 / 0.26 | 0.40 / 0.24 / 0.17 | 0.69 / 0.33 / 0.25 |
| A3 fall, no output change | 0.58 / 0.33 / 0.25 | 0.40 / 0.24 / 0.17 | 0.68 / 0.33 / 0.25 |
| A4 fall, no output change | 0.58 / 0.33 / 0.25 | 0.40 / 0.24 / 0.16 | 0.68 / 0.33 / 0.24 |
| A5 fall, no output change | 0.58 / 0.33 / 0.25 | 0.40 / 0.24 / 0.16 | 0.68 / 0.33 / 0.24 |
| A6 fall, no output change | 0.58 / 0.33 / 0.25 | 0.40 / 0.23 / 0.16 | 0.68 / 0.33 / 0.24 |
| A7 fall, no output change | 0.56 / 0.31 / 0.24 | 0.38 / 0.22 / 0.15 | 0.65 / 0.31 / 0.23 |
| CLK rise, no output change | -1.18 / -1.21 / -1.21 | -0.91 / -0.93 / -0.93 | -1.56 / -1.57 / -1.57 |
| CLK fall, no output change | 1.20 / 1.22 / 1.22 | 0.93 / 0.94 / 0.95 | 1.56 / 1.56 / 1.56 |
| leakage (nW) | 0.216 | 1.361 | 0.224 |

## Domino figures

- keeper ratio K (keeper): 0.0616

## Waveforms

The cell's `skerro sim skr_dor8_ftd` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_ftd_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): keeper 0.0616
- ANI at 1 V, clock period 1 ns: 0.68 (A0 alone), 0.46 (all inputs); 1.06 / 1.07 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.59 (A0 alone), 0.40 (all inputs); 1.06 / 1.08 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.57 (A0 alone), 0.40 (all inputs); 1.03 / 1.03 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.52 (A0 alone), 0.35 (all inputs); 1.02 / 1.04 of the sfld cell
- VIL, A0 alone / all inputs (mV): 504 / 364 at 0.8 V, 536 / 381 at 0.9 V, 564 / 395 at 1 V, 589 / 406 at 1.1 V, 610 / 416 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 3 / 3 mV at tt / ff, margin 117 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 0.000 µA (beyond leakage), leakage 0.0002 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 129.3 ps, mean 129.8 ps, σ 2.2 ps, worst 138.4 ps; the derate over nominal that covers 3σ / 4.5σ: 5.6 % / 8.2 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 2.6 / 2.9 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 5.6 (3σ: yes, 4.5σ: yes)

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
