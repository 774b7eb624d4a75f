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
| A0 | input | 2.17 / 2.07 / 2.29 |
| A1 | input | 2.19 / 2.08 / 2.30 |
| A2 | input | 2.17 / 2.07 / 2.29 |
| A3 | input | 2.17 / 2.06 / 2.28 |
| A4 | input | 2.17 / 2.06 / 2.29 |
| A5 | input | 2.18 / 2.07 / 2.30 |
| A6 | input | 2.18 / 2.07 / 2.29 |
| A7 | input | 2.09 / 1.98 / 2.21 |
| CLK | input | 4.45 / 4.19 / 4.75 |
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
| A0 -> X rise | 64 (19) / 332 (182) / 1485 (795) | 100 (30) / 450 (279) / 1952 (1215) | 44 (13) / 248 (119) / 1101 (521) |
| A1 -> X rise | 64 (19) / 332 (182) / 1485 (795) | 100 (30) / 450 (279) / 1951 (1215) | 44 (13) / 248 (119) / 1101 (521) |
| A2 -> X rise | 64 (19) / 332 (182) / 1485 (795) | 100 (30) / 450 (279) / 1951 (1215) | 44 (13) / 248 (119) / 1101 (521) |
| A3 -> X rise | 64 (19) / 332 (182) / 1485 (795) | 100 (30) / 450 (279) / 1951 (1215) | 44 (13) / 248 (119) / 1101 (521) |
| A4 -> X rise | 64 (19) / 332 (182) / 1485 (795) | 100 (30) / 450 (279) / 1951 (1215) | 44 (13) / 248 (119) / 1101 (521) |
| A5 -> X rise | 64 (19) / 332 (182) / 1485 (795) | 100 (30) / 450 (279) / 1951 (1215) | 44 (13) / 248 (119) / 1101 (521) |
| A6 -> X rise | 64 (19) / 332 (182) / 1485 (795) | 100 (30) / 450 (279) / 1951 (1215) | 44 (13) / 248 (119) / 1101 (521) |
| A7 -> X rise | 64 (19) / 332 (182) / 1485 (795) | 100 (30) / 450 (279) / 1951 (1215) | 44 (13) / 248 (119) / 1101 (521) |
| CLK -> X fall | 110 (32) / 433 (273) / 1334 (1185) | 172 (52) / 641 (453) / 2224 (1971) | 72 (21) / 298 (187) / 716 (809) |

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
| min_pulse_width_low CLK | 69 | 100 | 50 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 12.26 / 26.02 / 92.97 | 9.78 / 17.41 / 55.20 | 14.97 / 37.28 / 144.31 |
| A1 -> X rise | 12.26 / 26.05 / 92.99 | 9.78 / 17.43 / 55.22 | 14.98 / 37.30 / 144.34 |
| A2 -> X rise | 12.27 / 26.05 / 93.00 | 9.78 / 17.43 / 55.22 | 14.99 / 37.31 / 144.34 |
| A3 -> X rise | 12.26 / 26.05 / 93.00 | 9.78 / 17.43 / 55.23 | 14.98 / 37.31 / 144.34 |
| A4 -> X rise | 12.27 / 26.06 / 93.01 | 9.79 / 17.44 / 55.23 | 14.99 / 37.32 / 144.35 |
| A5 -> X rise | 12.27 / 26.07 / 93.02 | 9.78 / 17.44 / 55.24 | 15.00 / 37.33 / 144.37 |
| A6 -> X rise | 12.27 / 26.07 / 93.02 | 9.78 / 17.44 / 55.24 | 14.99 / 37.33 / 144.37 |
| A7 -> X rise | 12.27 / 26.09 / 93.04 | 9.78 / 17.46 / 55.26 | 15.00 / 37.35 / 144.39 |
| CLK -> X fall | 22.84 / 23.38 / 25.97 | 18.47 / 18.92 / 19.72 | 27.88 / 29.05 / 37.28 |
| A0 fall, no output change | 0.41 / 0.24 / 0.19 | 0.33 / 0.20 / 0.16 | 0.49 / 0.26 / 0.20 |
| A1 fall, no output change | 0.41 / 0.24 / 0.19 | 0.31 / 0.19 / 0.14 | 0.49 / 0.27 / 0.21 |
| A2 fall, no output change | 0.41 / 0.24 / 0.19 | 0.31 / 0.19 / 0.14 | 0.49 / 0.27 / 0.21 |
| A3 fall, no output change | 0.41 / 0.24 / 0.19 | 0.31 / 0.19 / 0.15 | 0.49 / 0.27 / 0.21 |
| A4 fall, no output change | 0.40 / 0.24 / 0.19 | 0.31 / 0.19 / 0.14 | 0.48 / 0.27 / 0.21 |
| A5 fall, no output change | 0.38 / 0.23 / 0.17 | 0.29 / 0.17 / 0.13 | 0.46 / 0.25 / 0.19 |
| A6 fall, no output change | 0.39 / 0.23 / 0.18 | 0.30 / 0.18 / 0.14 | 0.47 / 0.25 / 0.20 |
| A7 fall, no output change | 0.38 / 0.23 / 0.18 | 0.29 / 0.17 / 0.13 | 0.45 / 0.25 / 0.20 |
| CLK rise, no output change | -1.61 / -1.50 / 0.87 | -1.16 / -1.19 / -0.35 | -2.10 / -1.46 / 6.15 |
| CLK fall, no output change | 4.93 / 4.59 / 6.94 | 3.81 / 3.55 / 4.24 | 6.21 / 6.33 / 14.05 |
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

- A0→X at typ: nominal 92.0 ps, mean 92.2 ps, σ 1.6 ps, worst 95.6 ps; the derate over nominal that covers 3σ / 4.5σ: 5.5 % / 8.1 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 3.3 / 4.3 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 5.6 (3σ: yes, 4.5σ: yes)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_ck` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 25.4 | 38.1 | 0.667 |
| delay rise ps | 93 | 184 | 0.505 |
| delay fall ps | 154 | 362 | 0.427 |
| energy / event fJ (+ clock) | 57.0 | 53.6 | 1.06 |
| energy / idle cycle fJ (+ clock) | 9.65 | 0.00 | 2.58e+03 |
| leakage + bias nW | 0.378 | 0.467 | 0.81 |
| C in, worst fF | 2.51 | 3.52 | 0.713 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
