# skr_dor8_ck

Domino OR8, conditional keeper: every A input must be low while CLK is low.

CLK low precharges D high (X = 0); CLK high evaluates: X = A0 | ... | A7. KS, a minimum feedback keeper (gate X), is on whenever X is low. KL2 (gate X) in series with KL1 (gate CB) is a larger keeper that only turns on once CB, the clock inverted and delayed in the cell by a slow inverter (DN long channel, DP), has fallen: inputs that rise within that window after CLK see only KS; later, while D has not fallen, the larger keeper holds D.

Area 7.20 x 3.78 um = 27.22 um^2 (15 sites of the kit's CoreSite).

## Function

- `X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)`

## Function table

| CLK | A0..A7 | X before | X |
|---|---|---|---|
| 0 | all 0 | - | 0 |
| 0 | any 1 | - | x |
| 1 | all 0 | 0 | 0 |
| 1 | any 1 | - | 1 |
| 1 | all 0 | 1 | 1 |

`X` before: the output when the row starts; `any 1`: at least one of A0..A7 high (the model gives the same answer for each alone); `x`: not defined (the datasheet's input rule is broken).

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
| X | output | - |
| A0 | input | 2.17 / 2.07 / 2.29 |
| A1 | input | 2.19 / 2.08 / 2.30 |
| A2 | input | 2.17 / 2.07 / 2.29 |
| A3 | input | 2.17 / 2.06 / 2.28 |
| A4 | input | 2.17 / 2.06 / 2.29 |
| A5 | input | 2.18 / 2.08 / 2.30 |
| A6 | input | 2.18 / 2.07 / 2.29 |
| A7 | input | 2.09 / 1.98 / 2.20 |
| CLK | input | 5.82 / 5.48 / 6.20 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_dor8_ck_pinout.png)

![schematic](skr_dor8_ck_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_dor8_ck_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 65 (20) / 334 (181) / 1490 (795) | 103 (30) / 453 (279) / 1958 (1215) | 45 (14) / 249 (119) / 1105 (521) |
| A1 -> X rise | 65 (20) / 334 (181) / 1490 (795) | 102 (30) / 452 (279) / 1958 (1215) | 45 (14) / 249 (119) / 1105 (521) |
| A2 -> X rise | 65 (20) / 334 (181) / 1490 (795) | 102 (30) / 452 (279) / 1958 (1215) | 45 (14) / 249 (119) / 1105 (521) |
| A3 -> X rise | 65 (20) / 334 (181) / 1490 (795) | 102 (30) / 452 (279) / 1957 (1214) | 45 (14) / 249 (119) / 1105 (521) |
| A4 -> X rise | 65 (20) / 334 (181) / 1490 (795) | 102 (30) / 452 (279) / 1957 (1214) | 45 (14) / 249 (119) / 1105 (521) |
| A5 -> X rise | 65 (20) / 334 (181) / 1490 (795) | 102 (30) / 452 (279) / 1957 (1214) | 45 (14) / 249 (119) / 1105 (521) |
| A6 -> X rise | 65 (20) / 334 (181) / 1490 (795) | 102 (30) / 452 (279) / 1957 (1214) | 45 (14) / 249 (119) / 1105 (521) |
| A7 -> X rise | 65 (20) / 334 (181) / 1490 (795) | 102 (30) / 452 (279) / 1957 (1214) | 45 (14) / 249 (119) / 1105 (521) |
| CLK -> X fall | 75 (24) / 368 (270) / 1090 (1182) | 116 (39) / 563 (448) / 1938 (1967) | 51 (16) / 242 (185) / 501 (806) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| hold_rising A0 rise vs CLK | 0 | 0 | 0 |
| hold_rising A0 fall vs CLK | 0 | 0 | 0 |
| setup_falling A0 rise vs CLK | 0 | 0 | 0 |
| setup_falling A0 fall vs CLK | 0 | 0 | 0 |
| hold_rising A1 rise vs CLK | 0 | 0 | 0 |
| hold_rising A1 fall vs CLK | 0 | 0 | 0 |
| setup_falling A1 rise vs CLK | 0 | 0 | 0 |
| setup_falling A1 fall vs CLK | 0 | 0 | 0 |
| hold_rising A2 rise vs CLK | 0 | 0 | 0 |
| hold_rising A2 fall vs CLK | 0 | 0 | 0 |
| setup_falling A2 rise vs CLK | 0 | 0 | 0 |
| setup_falling A2 fall vs CLK | 0 | 0 | 0 |
| hold_rising A3 rise vs CLK | 0 | 0 | 0 |
| hold_rising A3 fall vs CLK | 0 | 0 | 0 |
| setup_falling A3 rise vs CLK | 0 | 0 | 0 |
| setup_falling A3 fall vs CLK | 0 | 0 | 0 |
| hold_rising A4 rise vs CLK | 0 | 0 | 0 |
| hold_rising A4 fall vs CLK | 0 | 0 | 0 |
| setup_falling A4 rise vs CLK | 0 | 0 | 0 |
| setup_falling A4 fall vs CLK | 0 | 0 | 0 |
| hold_rising A5 rise vs CLK | 0 | 0 | 0 |
| hold_rising A5 fall vs CLK | 0 | 0 | 0 |
| setup_falling A5 rise vs CLK | 0 | 0 | 0 |
| setup_falling A5 fall vs CLK | 0 | 0 | 0 |
| hold_rising A6 rise vs CLK | 0 | 0 | 0 |
| hold_rising A6 fall vs CLK | 0 | 0 | 0 |
| setup_falling A6 rise vs CLK | 0 | 0 | 0 |
| setup_falling A6 fall vs CLK | 0 | 0 | 0 |
| hold_rising A7 rise vs CLK | 0 | 0 | 0 |
| hold_rising A7 fall vs CLK | 0 | 0 | 0 |
| setup_falling A7 rise vs CLK | 0 | 0 | 0 |
| setup_falling A7 fall vs CLK | 0 | 0 | 0 |
| min_pulse_width_high CLK | 63 | 95 | 45 |
| min_pulse_width_low CLK | 43 | 61 | 31 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 12.35 / 26.10 / 93.16 | 9.87 / 17.47 / 55.33 | 15.08 / 37.40 / 144.61 |
| A1 -> X rise | 12.36 / 26.12 / 93.18 | 9.87 / 17.49 / 55.35 | 15.09 / 37.42 / 144.64 |
| A2 -> X rise | 12.36 / 26.12 / 93.18 | 9.87 / 17.49 / 55.35 | 15.10 / 37.43 / 144.64 |
| A3 -> X rise | 12.36 / 26.12 / 93.18 | 9.87 / 17.49 / 55.35 | 15.09 / 37.43 / 144.64 |
| A4 -> X rise | 12.36 / 26.13 / 93.19 | 9.87 / 17.50 / 55.36 | 15.10 / 37.44 / 144.66 |
| A5 -> X rise | 12.36 / 26.14 / 93.20 | 9.87 / 17.51 / 55.37 | 15.11 / 37.45 / 144.67 |
| A6 -> X rise | 12.36 / 26.14 / 93.20 | 9.87 / 17.50 / 55.36 | 15.10 / 37.45 / 144.67 |
| A7 -> X rise | 12.37 / 26.16 / 93.23 | 9.87 / 17.52 / 55.38 | 15.11 / 37.48 / 144.69 |
| CLK -> X fall | 25.43 / 25.91 / 28.45 | 20.48 / 20.84 / 21.62 | 31.11 / 32.23 / 40.39 |
| A0 fall, no output change | 0.40 / 0.24 / 0.19 | 0.32 / 0.20 / 0.15 | 0.48 / 0.26 / 0.20 |
| A1 fall, no output change | 0.41 / 0.24 / 0.20 | 0.30 / 0.19 / 0.14 | 0.48 / 0.27 / 0.21 |
| A2 fall, no output change | 0.41 / 0.24 / 0.19 | 0.30 / 0.18 / 0.14 | 0.48 / 0.27 / 0.21 |
| A3 fall, no output change | 0.40 / 0.24 / 0.20 | 0.30 / 0.19 / 0.14 | 0.48 / 0.27 / 0.21 |
| A4 fall, no output change | 0.40 / 0.24 / 0.19 | 0.30 / 0.18 / 0.14 | 0.48 / 0.27 / 0.21 |
| A5 fall, no output change | 0.38 / 0.23 / 0.18 | 0.29 / 0.17 / 0.13 | 0.46 / 0.25 / 0.19 |
| A6 fall, no output change | 0.39 / 0.23 / 0.18 | 0.29 / 0.17 / 0.13 | 0.46 / 0.25 / 0.20 |
| A7 fall, no output change | 0.37 / 0.22 / 0.18 | 0.28 / 0.17 / 0.13 | 0.45 / 0.25 / 0.19 |
| CLK rise, no output change | -3.40 / -3.31 / -0.95 | -2.54 / -2.59 / -1.75 | -4.51 / -3.84 / 3.78 |
| CLK fall, no output change | 6.76 / 6.43 / 8.78 | 5.19 / 4.95 / 5.64 | 8.57 / 8.70 / 16.42 |
| leakage (nW) | 0.316 | 1.975 | 0.287 |

## Domino figures

- keeper ratio K (evaluation window (KS)): 0.0411
- keeper ratio K (after the delay (KS + KL1-KL2)): 0.0822

## Waveforms

The cell's `skerro sim skr_dor8_ck` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_ck_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): after the delay (KS + KL1-KL2) 0.0822, evaluation window (KS) 0.0411
- ANI at 1 V, clock period 1 ns: 0.67 (A0 alone), 0.45 (all inputs); 1.04 / 1.04 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.60 (A0 alone), 0.39 (all inputs); 1.08 / 1.07 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.63 (A0 alone), 0.43 (all inputs); 1.12 / 1.10 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.58 (A0 alone), 0.38 (all inputs); 1.14 / 1.11 of the sfld cell
- VIL, A0 alone / all inputs (mV): 546 / 384 at 0.8 V, 586 / 404 at 0.9 V, 621 / 420 at 1 V, 652 / 433 at 1.1 V, 680 / 444 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 4 / 4 mV at tt / ff, margin 116 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0004 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 94.6 ps, mean 94.6 ps, σ 1.5 ps, worst 99.1 ps; the derate over nominal that covers 3σ / 4.5σ: 4.8 % / 7.1 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 4.3 / 5.2 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 6.3 (3σ: yes, 4.5σ: yes)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_ck` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 27.2 | 38.1 | 0.714 |
| delay rise ps | 94 | 184 | 0.512 |
| delay fall ps | 117 | 362 | 0.324 |
| energy / event fJ (+ clock) | 59.7 | 53.6 | 1.11 |
| energy / idle cycle fJ (+ clock) | 11.43 | 0.00 | 3.06e+03 |
| leakage + bias nW | 0.387 | 0.467 | 0.828 |
| C in, worst fF | 2.51 | 3.52 | 0.713 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
