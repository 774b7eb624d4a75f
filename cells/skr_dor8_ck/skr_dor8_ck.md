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
| A1 | input | 2.18 / 2.07 / 2.30 |
| A2 | input | 2.17 / 2.06 / 2.28 |
| A3 | input | 2.16 / 2.05 / 2.27 |
| A4 | input | 2.18 / 2.08 / 2.30 |
| A5 | input | 2.18 / 2.07 / 2.29 |
| A6 | input | 2.18 / 2.07 / 2.29 |
| A7 | input | 2.09 / 1.98 / 2.21 |
| CLK | input | 4.51 / 4.25 / 4.81 |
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
| A0 -> X rise | 69 (24) / 454 (352) / 2057 (1566) | 108 (38) / 637 (540) / 2822 (2402) | 48 (17) / 325 (228) / 1479 (1019) |
| A1 -> X rise | 69 (24) / 454 (352) / 2057 (1566) | 108 (38) / 637 (540) / 2822 (2402) | 48 (17) / 325 (228) / 1479 (1019) |
| A2 -> X rise | 69 (24) / 454 (352) / 2057 (1566) | 108 (38) / 637 (540) / 2822 (2402) | 48 (17) / 325 (228) / 1479 (1019) |
| A3 -> X rise | 69 (25) / 454 (352) / 2056 (1566) | 108 (38) / 637 (540) / 2822 (2402) | 48 (17) / 325 (228) / 1479 (1019) |
| A4 -> X rise | 69 (25) / 454 (352) / 2056 (1566) | 108 (38) / 637 (540) / 2821 (2402) | 48 (17) / 325 (228) / 1479 (1019) |
| A5 -> X rise | 69 (25) / 454 (352) / 2056 (1566) | 108 (38) / 637 (540) / 2821 (2402) | 48 (17) / 325 (228) / 1479 (1019) |
| A6 -> X rise | 69 (25) / 454 (352) / 2056 (1566) | 108 (38) / 637 (540) / 2821 (2402) | 48 (17) / 325 (228) / 1479 (1019) |
| A7 -> X rise | 69 (25) / 453 (352) / 2056 (1566) | 108 (38) / 637 (540) / 2821 (2402) | 48 (17) / 325 (228) / 1479 (1019) |
| CLK -> X fall | 96 (27) / 414 (269) / 1278 (1181) | 151 (44) / 615 (445) / 2159 (1964) | 63 (18) / 282 (185) / 666 (806) |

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
| min_pulse_width_high CLK | 60 | 95 | 45 |
| min_pulse_width_low CLK | 60 | 86 | 45 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 10.21 / 29.44 / 117.96 | 8.15 / 19.28 / 70.95 | 12.36 / 42.07 / 179.25 |
| A1 -> X rise | 10.23 / 29.48 / 117.99 | 8.16 / 19.31 / 70.98 | 12.38 / 42.11 / 179.29 |
| A2 -> X rise | 10.22 / 29.47 / 117.99 | 8.16 / 19.31 / 70.98 | 12.38 / 42.11 / 179.28 |
| A3 -> X rise | 10.23 / 29.48 / 118.00 | 8.16 / 19.31 / 70.99 | 12.38 / 42.12 / 179.29 |
| A4 -> X rise | 10.23 / 29.49 / 118.01 | 8.16 / 19.32 / 71.00 | 12.39 / 42.13 / 179.31 |
| A5 -> X rise | 10.23 / 29.49 / 118.01 | 8.16 / 19.32 / 70.99 | 12.39 / 42.13 / 179.31 |
| A6 -> X rise | 10.22 / 29.49 / 118.01 | 8.15 / 19.32 / 70.99 | 12.38 / 42.13 / 179.30 |
| A7 -> X rise | 10.23 / 29.51 / 118.03 | 8.16 / 19.34 / 71.01 | 12.39 / 42.15 / 179.33 |
| CLK -> X fall | 21.51 / 21.81 / 24.49 | 17.37 / 17.57 / 18.47 | 26.26 / 27.17 / 35.39 |
| A0 fall, no output change | 0.31 / 0.19 / 0.15 | 0.26 / 0.16 / 0.13 | 0.38 / 0.22 / 0.17 |
| A1 fall, no output change | 0.30 / 0.18 / 0.14 | 0.23 / 0.14 / 0.11 | 0.34 / 0.19 / 0.15 |
| A2 fall, no output change | 0.30 / 0.18 / 0.14 | 0.23 / 0.14 / 0.11 | 0.35 / 0.19 / 0.15 |
| A3 fall, no output change | 0.30 / 0.18 / 0.14 | 0.23 / 0.14 / 0.11 | 0.34 / 0.19 / 0.15 |
| A4 fall, no output change | 0.28 / 0.16 / 0.13 | 0.22 / 0.13 / 0.10 | 0.32 / 0.17 / 0.13 |
| A5 fall, no output change | 0.29 / 0.17 / 0.13 | 0.22 / 0.13 / 0.10 | 0.33 / 0.18 / 0.14 |
| A6 fall, no output change | 0.29 / 0.17 / 0.14 | 0.23 / 0.14 / 0.11 | 0.33 / 0.18 / 0.14 |
| A7 fall, no output change | 0.28 / 0.17 / 0.14 | 0.22 / 0.14 / 0.11 | 0.32 / 0.18 / 0.14 |
| CLK rise, no output change | -1.63 / -1.51 / 0.84 | -1.20 / -1.22 / -0.38 | -2.14 / -1.51 / 6.08 |
| CLK fall, no output change | 5.03 / 4.70 / 7.04 | 3.90 / 3.65 / 4.32 | 6.35 / 6.46 / 14.17 |
| leakage (nW) | 0.260 | 1.601 | 0.226 |

## Domino figures

- keeper ratio K (evaluation window (KS)): 0.0411
- keeper ratio K (after the delay (KS + KL1-KL2)): 0.0822

## Waveforms

The cell's `skerro sim skr_dor8_ck` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_dor8_ck_wave.png)

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): after the delay (KS + KL1-KL2) 0.0822, evaluation window (KS) 0.0411
- ANI at 1 V, clock period 1 ns: 0.67 (A0 alone), 0.45 (all inputs); 1.06 / 1.05 of the sfld cell
- ANI at 1.2 V, clock period 1 ns: 0.60 (A0 alone), 0.40 (all inputs); 1.09 / 1.08 of the sfld cell
- ANI at 1 V, clock period 10 ns: 0.63 (A0 alone), 0.43 (all inputs); 1.13 / 1.10 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.58 (A0 alone), 0.39 (all inputs); 1.15 / 1.13 of the sfld cell
- VIL, A0 alone / all inputs (mV): 551 / 388 at 0.8 V, 591 / 408 at 0.9 V, 627 / 424 at 1 V, 660 / 439 at 1.1 V, 690 / 451 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 2 / 4 mV at tt / ff, margin 116 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias -0.000 µA (beyond leakage), leakage 0.0003 µA

## Monte Carlo

From `skerro mc all` on the extracted netlist with the kit's mismatch models (docs/mc.md; 100 samples, 20 of the hold):

- A0→X at typ: nominal 112.4 ps, mean 112.2 ps, σ 2.1 ps, worst 119.6 ps; the derate over nominal that covers 3σ / 4.5σ: 5.3 % / 8.1 %
- the keeper won (no evaluation within 5 ns) in 0 of 100 samples; the 110 °C hold was lost in 0 of 40 (highest X 2.9 / 3.8 mV at tt / ff)
- sigma level against nominal + 10 % and the hold: 5.6 (3σ: yes, 4.5σ: yes)

## Against the kit

Beside `ref_or8`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓).

| | `skr_dor8_ck` | `ref_or8` | ratio |
|---|---|---|---|
| area µm² | 25.4 | 38.1 | 0.667 |
| delay rise ps | 114 | 184 | 0.622 |
| delay fall ps | 140 | 362 | 0.388 |
| energy / event fJ (+ clock) | 54.3 | 53.6 | 1.01 |
| energy / idle cycle fJ (+ clock) | 9.82 | 0.00 | 2.63e+03 |
| leakage + bias nW | 0.333 | 0.467 | 0.713 |
| C in, worst fF | 2.51 | 3.52 | 0.713 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
