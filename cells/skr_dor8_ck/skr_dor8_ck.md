# skr_dor8_ck

Domino OR8, conditional keeper: every A input must be low while CLK is low.

CLK low precharges D high (X = 0); CLK high evaluates: X = A0 | ... | A7. KS, a minimum feedback keeper (gate X), is on whenever X is low. KL2 (gate X) in series with KL1 (gate CB) is a larger keeper that only turns on once CB, the clock inverted and delayed in the cell by a slow inverter (DN long channel, DP), has fallen: inputs that rise within that window after CLK see only KS; later, while D has not fallen, the larger keeper holds D.

Area 6.72 x 3.78 um = 25.40 um^2 (14 sites of the kit's CoreSite).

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
| A0 | input | 2.32 / 2.22 / 2.44 |
| A1 | input | 2.38 / 2.27 / 2.50 |
| A2 | input | 2.36 / 2.26 / 2.48 |
| A3 | input | 2.37 / 2.26 / 2.49 |
| A4 | input | 2.38 / 2.28 / 2.50 |
| A5 | input | 2.41 / 2.30 / 2.53 |
| A6 | input | 2.38 / 2.27 / 2.50 |
| A7 | input | 2.27 / 2.16 / 2.39 |
| CLK | input | 4.58 / 4.32 / 4.88 |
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
| A0 -> X rise | 65 (20) / 333 (182) / 1487 (795) | 102 (30) / 452 (279) / 1954 (1215) | 45 (14) / 249 (119) / 1103 (521) |
| A1 -> X rise | 65 (20) / 333 (182) / 1487 (795) | 102 (30) / 452 (279) / 1954 (1215) | 45 (14) / 248 (119) / 1103 (521) |
| A2 -> X rise | 65 (20) / 333 (182) / 1487 (795) | 102 (30) / 452 (279) / 1954 (1215) | 45 (14) / 249 (119) / 1103 (521) |
| A3 -> X rise | 65 (20) / 333 (182) / 1487 (795) | 102 (30) / 452 (279) / 1954 (1215) | 45 (14) / 248 (119) / 1103 (521) |
| A4 -> X rise | 65 (20) / 333 (182) / 1487 (795) | 102 (30) / 452 (279) / 1954 (1215) | 45 (14) / 248 (119) / 1103 (521) |
| A5 -> X rise | 65 (20) / 333 (182) / 1487 (795) | 102 (30) / 452 (279) / 1954 (1215) | 45 (14) / 248 (119) / 1103 (521) |
| A6 -> X rise | 65 (20) / 333 (182) / 1487 (795) | 102 (30) / 452 (279) / 1954 (1215) | 45 (14) / 248 (119) / 1103 (521) |
| A7 -> X rise | 65 (20) / 333 (182) / 1487 (795) | 101 (30) / 452 (279) / 1954 (1215) | 45 (14) / 248 (119) / 1103 (521) |
| CLK -> X fall | 112 (33) / 435 (273) / 1340 (1186) | 175 (53) / 644 (454) / 2231 (1972) | 73 (22) / 300 (187) / 721 (809) |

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
| min_pulse_width_high CLK | 60 | 90 | 45 |
| min_pulse_width_low CLK | 72 | 105 | 50 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 12.50 / 26.22 / 93.22 | 9.97 / 17.57 / 55.38 | 15.27 / 37.53 / 144.64 |
| A1 -> X rise | 12.49 / 26.23 / 93.22 | 9.96 / 17.57 / 55.39 | 15.25 / 37.53 / 144.64 |
| A2 -> X rise | 12.52 / 26.27 / 93.27 | 9.98 / 17.61 / 55.43 | 15.29 / 37.59 / 144.70 |
| A3 -> X rise | 12.50 / 26.26 / 93.25 | 9.96 / 17.60 / 55.42 | 15.26 / 37.57 / 144.68 |
| A4 -> X rise | 12.52 / 26.29 / 93.28 | 9.98 / 17.62 / 55.44 | 15.29 / 37.60 / 144.71 |
| A5 -> X rise | 12.50 / 26.28 / 93.28 | 9.96 / 17.61 / 55.44 | 15.28 / 37.60 / 144.71 |
| A6 -> X rise | 12.52 / 26.29 / 93.29 | 9.98 / 17.63 / 55.45 | 15.29 / 37.61 / 144.73 |
| A7 -> X rise | 12.50 / 26.30 / 93.30 | 9.96 / 17.63 / 55.45 | 15.27 / 37.62 / 144.73 |
| CLK -> X fall | 23.21 / 23.75 / 26.35 | 18.77 / 19.22 / 20.03 | 28.32 / 29.48 / 37.73 |
| A0 fall, no output change | 0.47 / 0.30 / 0.24 | 0.37 / 0.25 / 0.20 | 0.55 / 0.33 / 0.27 |
| A1 fall, no output change | 0.49 / 0.33 / 0.27 | 0.37 / 0.25 / 0.21 | 0.58 / 0.36 / 0.30 |
| A2 fall, no output change | 0.42 / 0.26 / 0.20 | 0.32 / 0.20 / 0.15 | 0.50 / 0.28 / 0.22 |
| A3 fall, no output change | 0.44 / 0.28 / 0.23 | 0.34 / 0.21 / 0.17 | 0.53 / 0.31 / 0.25 |
| A4 fall, no output change | 0.41 / 0.25 / 0.20 | 0.31 / 0.19 / 0.15 | 0.49 / 0.28 / 0.22 |
| A5 fall, no output change | 0.41 / 0.25 / 0.20 | 0.31 / 0.20 / 0.15 | 0.49 / 0.28 / 0.22 |
| A6 fall, no output change | 0.40 / 0.24 / 0.19 | 0.30 / 0.18 / 0.14 | 0.48 / 0.26 / 0.20 |
| A7 fall, no output change | 0.41 / 0.25 / 0.21 | 0.31 / 0.19 / 0.15 | 0.48 / 0.28 / 0.23 |
| CLK rise, no output change | -1.63 / -1.53 / 0.83 | -1.19 / -1.22 / -0.38 | -2.14 / -1.50 / 6.10 |
| CLK fall, no output change | 5.01 / 4.67 / 7.02 | 3.88 / 3.62 / 4.30 | 6.31 / 6.43 / 14.14 |
| leakage (nW) | 0.295 | 1.849 | 0.261 |

## Domino figures

- keeper ratio K (evaluation window (KS)): 0.0411
- keeper ratio K (after the delay (KS + KL1-KL2)): 0.0822

## Waveforms

The cell's `skerro sim skr_dor8_ck` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_ck_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): after the delay (KS + KL1-KL2) 0.0822, evaluation window (KS) 0.0411
- ANI at 1 V, clock period 1 ns: 0.66 (A0 alone), 0.45 (all inputs); 1.05 / 1.04 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.59 (A0 alone), 0.39 (all inputs); 1.08 / 1.06 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.63 (A0 alone), 0.43 (all inputs); 1.12 / 1.10 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.58 (A0 alone), 0.38 (all inputs); 1.14 / 1.11 of the sfld cell
- VIL, A0 alone / all inputs (mV): 546 / 384 at 0.8 V, 586 / 404 at 0.9 V, 621 / 420 at 1 V, 652 / 433 at 1.1 V, 680 / 444 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 3 / 4 mV at tt / ff, margin 116 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0003 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 93.3 ps, mean 93.5 ps, σ 1.6 ps, worst 96.6 ps; the derate over nominal that covers 3σ / 4.5σ: 5.3 % / 7.8 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 3.2 / 4.2 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 5.8 (3σ: yes, 4.5σ: yes)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_ck` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 25.4 | 38.1 | 0.667 |
| delay rise ps | 94 | 184 | 0.513 |
| delay fall ps | 156 | 362 | 0.431 |
| energy / event fJ (+ clock) | 57.8 | 53.6 | 1.08 |
| energy / idle cycle fJ (+ clock) | 9.89 | 0.00 | 2.65e+03 |
| leakage + bias nW | 0.378 | 0.467 | 0.81 |
| C in, worst fF | 2.72 | 3.52 | 0.774 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
