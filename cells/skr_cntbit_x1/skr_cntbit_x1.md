# skr_cntbit_x1

Toggle counter bit (rising T) with async reset, parallel load into a shift stage (SCK).

Count stage: the six-NAND edge-triggered flip-flop (three NAND latches), clocked by T with D = QN, so the bit toggles on every rising edge of T; RST high forces Q = 0 at once whatever T does, and leaves the input latch at rest so that RST may fall while T is high without a toggle. Shift stage: the same flip-flop clocked by SCK, without reset, whose D is Q while LD is high (load) and SI while LD is low (shift); SO is its output. Only NAND gates and two inverters, every gate a joined NMOS/PMOS pair: no clock inverters, no transmission gates.

Area 24.96 x 3.78 um = 94.35 um^2 (52 sites of the kit's CoreSite).

## State table

| T | RST | LD | SI | SCK | Q before | SO before | Q | SO |
|---|---|---|---|---|---|---|---|---|
| 0 | 1 | 0 | 0 | ↑ | 0 | x | 0 | 0 |
| ↑ | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| 0 | 0 | 1 | 0 | ↑ | 1 | 0 | 1 | 1 |
| ↑ | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 1 |
| ↑ | 0 | 0 | 1 | 0 | 0 | 1 | 1 | 1 |
| 1 | ↑ | 0 | 1 | - | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 0 | ↑ | 1 | 1 | 1 | 0 |
| ↑ | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| ↑ | 0 | 1 | 1 | 0 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 1 | ↑ | 1 | 0 | 1 | 1 |
| 1 | 1 | 0 | 0 | ↑ | 0 | 1 | 0 | 0 |

Folded from the model's own check walk (47 steps): ↑/↓ an input's edge in that step, `-` either level, `before` the output's value when the step starts; `x`: not defined by the model. Only the steps that change an output are listed; in every other step of the walk the outputs hold.

## Pins

| pin | direction | capacitance fF (typ, slow, fast) |
|---|---|---|
| Q | output | - |
| SO | output | - |
| T | input | 4.80 / 4.56 / 5.05 |
| RST | input | 2.53 / 2.42 / 2.65 |
| LD | input | 4.26 / 4.10 / 4.45 |
| SI | input | 2.61 / 2.50 / 2.73 |
| SCK | input | 5.08 / 4.84 / 5.39 |
| VDD | power | - |
| VSS | ground | - |

## Pinout, schematic and layout

![pinout](skr_cntbit_x1_pinout.png)

![schematic](skr_cntbit_x1_sch.png)

Schematic: the transistors grouped into gates (channel-connected, from the CDL), named INV, NANDk, NORk or by their n PMOS + m NMOS count; inputs blue, outputs red, one track per net, a dot where a wire joins it. Transistor sizes: the CDL.

![layout](skr_cntbit_x1_layout.png)

Layout to scale (bar 1 um), pin names from the LEF.

## Delays

Delay 50 % to 50 % in ps, output transition in brackets, at three points of the Liberty table: 0.0186 ns slew with 1 fF, 0.3294 ns slew with 64.8 fF, 2.5074 ns slew with 300 fF.

| arc | typ | slow | fast |
|---|---|---|---|
| T -> Q rise | 199 (73) / 622 (499) / 2119 (1831) | 320 (112) / 949 (782) / 3251 (2884) | 136 (50) / 419 (318) / 1389 (1167) |
| T -> Q fall | 288 (73) / 867 (707) / 2909 (3053) | 465 (117) / 1398 (1183) / 4798 (5128) | 194 (51) / 591 (488) / 1956 (2102) |
| RST -> Q fall | 221 (71) / 835 (706) / 2939 (3053) | 355 (115) / 1322 (1182) / 4813 (5126) | 150 (50) / 584 (488) / 1991 (2102) |
| SCK -> SO rise | 162 (52) / 578 (458) / 2123 (1749) | 268 (80) / 864 (724) / 3224 (2755) | 99 (36) / 395 (291) / 1408 (1112) |
| SCK -> SO fall | 230 (52) / 798 (689) / 2819 (3035) | 371 (86) / 1293 (1154) / 4667 (5098) | 153 (37) / 543 (474) / 1891 (2088) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high T | 205 | 333 | 142 |
| min_pulse_width_low T | 101 | 155 | 68 |
| min_pulse_width_high RST | 118 | 194 | 82 |
| recovery_rising RST fall vs T | 422 | 551 | 336 |
| removal_rising RST fall vs T | -266 | -326 | -211 |
| setup_rising LD rise vs SCK | 432 | 608 | 320 |
| setup_rising LD fall vs SCK | 292 | 396 | 213 |
| hold_rising LD rise vs SCK | -234 | -318 | -182 |
| hold_rising LD fall vs SCK | -143 | -248 | -69 |
| setup_rising SI rise vs SCK | 396 | 551 | 295 |
| setup_rising SI fall vs SCK | 255 | 339 | 192 |
| hold_rising SI rise vs SCK | -196 | -266 | -158 |
| hold_rising SI fall vs SCK | -116 | -210 | -50 |
| min_pulse_width_high SCK | 138 | 229 | 96 |
| min_pulse_width_low SCK | 89 | 140 | 63 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| T -> Q rise | 35.20 / 26.25 / 31.73 | 20.47 / 20.70 / 23.20 | 32.31 / 33.62 / 51.00 |
| T -> Q fall | 19.35 / 20.17 / 23.21 | 15.26 / 15.84 / 16.67 | 24.20 / 25.76 / 38.93 |
| RST -> Q fall | 17.62 / 18.21 / 22.03 | 13.97 / 14.34 / 15.68 | 21.90 / 23.76 / 37.49 |
| SCK -> SO rise | 14.91 / 15.68 / 21.77 | 11.65 / 11.70 / 14.62 | 14.38 / 16.75 / 33.92 |
| SCK -> SO fall | 16.45 / 17.29 / 20.42 | 12.63 / 12.94 / 13.87 | 17.94 / 19.71 / 32.81 |
| T fall, no output change | 13.88 / 13.73 / 17.79 | 11.24 / 10.97 / 12.06 | 17.35 / 17.72 / 33.12 |
| RST fall, no output change | 20.29 / 20.34 / 24.14 | 16.10 / 15.91 / 17.09 | 25.92 / 26.74 / 40.61 |
| LD rise, no output change | -0.67 / -0.55 / 3.78 | -0.34 / -0.48 / 1.11 | -1.03 / 0.14 / 14.47 |
| LD fall, no output change | 6.25 / 6.39 / 10.67 | 4.94 / 4.83 / 6.32 | 7.78 / 9.14 / 23.44 |
| SI rise, no output change | 10.70 / 15.41 / 19.60 | 9.15 / 12.03 / 13.58 | 17.17 / 19.64 / 33.75 |
| SI fall, no output change | 18.38 / 16.65 / 20.46 | 14.63 / 13.03 / 14.28 | 20.42 / 22.22 / 35.12 |
| SCK fall, no output change | 7.17 / 7.34 / 11.27 | 5.68 / 5.66 / 6.96 | 8.92 / 9.82 / 23.60 |
| leakage (nW) | 0.819 | 3.681 | 1.633 |

## Waveforms

The cell's `skerro sim skr_cntbit_x1` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_cntbit_x1_wave.png)

## Against the kit

Beside `ref_cntbit`, both extracted, at typ with 10 fF (docs/compare.md: rise = T↑→Q↑, fall = T↑→Q↓).

| | `skr_cntbit_x1` | `ref_cntbit` | ratio |
|---|---|---|---|
| area µm² | 94.3 | 123.4 | 0.765 |
| delay rise ps | 266 | 248 | 1.07 |
| delay fall ps | 374 | 230 | 1.62 |
| energy / event fJ (+ clock) | 54.3 | 78.8 | 0.689 |
| energy / idle cycle fJ (+ clock) | 20.08 | 31.14 | 0.645 |
| leakage + bias nW | 0.822 | 1.23 | 0.67 |
| C in, worst fF | 4.31 | 6.68 | 0.645 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
