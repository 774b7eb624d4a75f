# skr_dor16_lck

Domino OR16, long-channel keeper + open-loop difference amplifier (OLDA): inputs may be high during precharge.

The first paper's section III on SG13G2 1.2 V devices; every choice made where the text leaves the circuit open is in notes['choices'] (skerro.domino.LCK_CHOICES). CLK low precharges (N4 high, N2 low, X = 0); CLK high evaluates: an input high connects N2 to N1, M4 pulls N4 down against its diode load and X = A0 | ... | A15. The clocked tail M5 is a foot: inputs may be high during precharge.

Area 17.76 x 3.78 um = 67.13 um^2 (37 sites of the kit's CoreSite).

## Function

- `X = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15)`

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
| A0 | input | 1.38 / 1.35 / 1.43 |
| A1 | input | 1.35 / 1.31 / 1.39 |
| A2 | input | 1.34 / 1.31 / 1.39 |
| A3 | input | 1.34 / 1.31 / 1.39 |
| A4 | input | 1.34 / 1.31 / 1.39 |
| A5 | input | 1.34 / 1.31 / 1.39 |
| A6 | input | 1.34 / 1.31 / 1.39 |
| A7 | input | 1.34 / 1.31 / 1.39 |
| A8 | input | 1.34 / 1.31 / 1.39 |
| A9 | input | 1.34 / 1.31 / 1.39 |
| A10 | input | 1.35 / 1.31 / 1.39 |
| A11 | input | 1.34 / 1.31 / 1.39 |
| A12 | input | 1.34 / 1.31 / 1.39 |
| A13 | input | 1.36 / 1.32 / 1.40 |
| A14 | input | 1.35 / 1.32 / 1.40 |
| A15 | input | 1.32 / 1.29 / 1.37 |
| CLK | input | 4.45 / 4.21 / 4.75 |
| X | output | - |
| VDD | power | - |
| VSS | ground | - |

## Schematic and layout

![schematic](skr_dor16_lck_sch.png)

![layout](skr_dor16_lck_layout.png)

## Delays

At input slew 0.0966 ns and load 23.4 fF (a point of the Liberty table), 50 % to 50 %, in ps; output transition 20-80 % in brackets.

| arc | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 900 (173) | 1584 (308) | 473 (96) |
| A1 -> X rise | 898 (173) | 1579 (308) | 472 (96) |
| A2 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A3 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A4 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A5 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A6 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A7 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A8 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A9 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A10 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A11 -> X rise | 897 (173) | 1578 (308) | 472 (96) |
| A12 -> X rise | 897 (173) | 1578 (308) | 472 (96) |
| A13 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A14 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| A15 -> X rise | 897 (173) | 1578 (308) | 471 (96) |
| CLK -> X rise | 760 (174) | 1343 (307) | 391 (96) |
| CLK -> X fall | 647 (270) | 1020 (434) | 434 (183) |

## Energy and leakage

Internal energy per output edge at the same table point (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| A0 -> X rise | 62.01 | 48.15 | 72.75 |
| A1 -> X rise | 62.02 | 48.15 | 72.77 |
| A2 -> X rise | 61.99 | 48.13 | 72.75 |
| A3 -> X rise | 61.99 | 48.13 | 72.75 |
| A4 -> X rise | 61.99 | 48.13 | 72.75 |
| A5 -> X rise | 61.99 | 48.13 | 72.75 |
| A6 -> X rise | 61.99 | 48.13 | 72.75 |
| A7 -> X rise | 61.99 | 48.13 | 72.75 |
| A8 -> X rise | 61.99 | 48.13 | 72.75 |
| A9 -> X rise | 61.99 | 48.13 | 72.75 |
| A10 -> X rise | 61.99 | 48.13 | 72.75 |
| A11 -> X rise | 61.99 | 48.13 | 72.75 |
| A12 -> X rise | 61.99 | 48.13 | 72.75 |
| A13 -> X rise | 61.99 | 48.13 | 72.75 |
| A14 -> X rise | 61.99 | 48.13 | 72.75 |
| A15 -> X rise | 61.98 | 48.12 | 72.74 |
| CLK -> X rise | 54.07 | 40.79 | 64.28 |
| CLK -> X fall | 51.18 | 40.24 | 59.70 |
| A0 fall, no output change | 6.52 | 4.02 | 11.03 |
| A1 fall, no output change | 6.50 | 4.01 | 11.01 |
| A2 fall, no output change | 6.51 | 4.02 | 11.03 |
| A3 fall, no output change | 6.51 | 4.02 | 11.03 |
| A4 fall, no output change | 6.51 | 4.02 | 11.03 |
| A5 fall, no output change | 6.51 | 4.02 | 11.03 |
| A6 fall, no output change | 6.51 | 4.02 | 11.03 |
| A7 fall, no output change | 6.51 | 4.02 | 11.03 |
| A8 fall, no output change | 6.51 | 4.02 | 11.03 |
| A9 fall, no output change | 6.51 | 4.02 | 11.03 |
| A10 fall, no output change | 6.51 | 4.02 | 11.03 |
| A11 fall, no output change | 6.51 | 4.02 | 11.03 |
| A12 fall, no output change | 6.51 | 4.02 | 11.03 |
| A13 fall, no output change | 6.51 | 4.02 | 11.03 |
| A14 fall, no output change | 6.51 | 4.02 | 11.03 |
| A15 fall, no output change | 6.52 | 4.02 | 11.04 |
| CLK rise, no output change | 0.25 | -0.07 | 1.59 |
| CLK fall, no output change | 5.00 | 3.59 | 7.73 |
| leakage (nW) | 6040.479 | 2686.688 | 11526.206 |

## Domino figures

- keeper ratio K (M6-M7 (N4)): 0.0497

## Noise

From `skerro noise all` on the extracted netlist (docs/noise.md has the method; mos_tt, 110 °C unless stated).

- keeper ratio K (first paper, eq. 6): M6-M7 (N4) 0.0497
- ANI at 1 V, clock period 1 ns: >1* (A0 alone), 0.94* (all inputs); – / 2.41 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1.2 V, clock period 1 ns: 0.99* (A0 alone), 0.77* (all inputs); 1.73 / 2.32 of the sfld cell (*no output event: the pulse fills the evaluate window)
- ANI at 1 V, clock period 10 ns: 0.82 (A0 alone), 0.66 (all inputs); 1.46 / 1.86 of the sfld cell
- ANI at 1.2 V, clock period 10 ns: 0.69 (A0 alone), 0.55 (all inputs); 1.37 / 1.79 of the sfld cell
- VIL, A0 alone / all inputs (mV): 515 / 384 at 0.8 V, 557 / 424 at 0.9 V, 590 / 454 at 1 V, 617 / 478 at 1.1 V, 638 / 496 at 1.2 V
- hold, 110 °C, 10 µs, inputs low: holds at 1.2 V (highest X 8 / 12 mV at tt / ff, margin 108 mV to 10 % VDD), holds at 0.8 V; lowest supply that holds: 0.8 V
- supply current in evaluate, inputs low, typ (1.2 V, 25 °C): bias 4.900 µA (beyond leakage), leakage 0.0006 µA

## Against the kit

Beside `ref_or16`, both extracted, at typ with 10 fF (docs/compare.md: rise = A↑→X↑ in evaluate, worst A, fall = precharge CLK↓→X↓, worst of inputs low and A0 high).

| | `skr_dor16_lck` | `ref_or16` | ratio |
|---|---|---|---|
| area µm² | 67.1 | 72.6 | 0.925 |
| delay rise ps | 817 | 206 | 3.97 |
| delay fall ps | 552 | 479 | 1.15 |
| energy / event fJ (+ clock) | 165.3 | 58.7 | 2.82 |
| energy / idle cycle fJ (+ clock) | 46.29 | 0.01 | 6.29e+03 |
| leakage + bias nW | 2.94e+03 | 0.92 | 3.2e+03 |
| C in, worst fF | 1.44 | 3.52 | 0.409 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
