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
| T | input | 4.76 / 4.52 / 5.02 |
| RST | input | 2.49 / 2.38 / 2.61 |
| LD | input | 4.06 / 3.90 / 4.24 |
| SI | input | 2.67 / 2.57 / 2.79 |
| SCK | input | 4.92 / 4.70 / 5.23 |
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
| T -> Q rise | 204 (74) / 628 (499) / 2132 (1832) | 329 (115) / 960 (782) / 3270 (2885) | 139 (51) / 423 (319) / 1396 (1167) |
| T -> Q fall | 285 (73) / 864 (708) / 2902 (3054) | 460 (118) / 1393 (1185) / 4788 (5129) | 193 (52) / 589 (489) / 1951 (2103) |
| RST -> Q fall | 224 (72) / 838 (707) / 2944 (3053) | 359 (117) / 1326 (1183) / 4820 (5127) | 151 (51) / 586 (488) / 1994 (2102) |
| SCK -> SO rise | 162 (53) / 580 (460) / 2126 (1754) | 267 (83) / 867 (728) / 3228 (2764) | 100 (37) / 396 (292) / 1410 (1115) |
| SCK -> SO fall | 235 (54) / 804 (690) / 2832 (3036) | 381 (89) / 1303 (1157) / 4682 (5101) | 157 (38) / 549 (476) / 1902 (2089) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high T | 211 | 343 | 142 |
| min_pulse_width_low T | 106 | 160 | 73 |
| min_pulse_width_high RST | 121 | 194 | 82 |
| recovery_rising RST fall vs T | 420 | 557 | 338 |
| removal_rising RST fall vs T | -273 | -334 | -215 |
| setup_rising LD rise vs SCK | 413 | 576 | 307 |
| setup_rising LD fall vs SCK | 266 | 359 | 198 |
| hold_rising LD rise vs SCK | -219 | -300 | -174 |
| hold_rising LD fall vs SCK | -123 | -214 | -55 |
| setup_rising SI rise vs SCK | 394 | 546 | 295 |
| setup_rising SI fall vs SCK | 248 | 326 | 185 |
| hold_rising SI rise vs SCK | -201 | -271 | -159 |
| hold_rising SI fall vs SCK | -112 | -201 | -47 |
| min_pulse_width_high SCK | 141 | 234 | 96 |
| min_pulse_width_low SCK | 86 | 130 | 59 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| T -> Q rise | 33.40 / 26.71 / 32.16 | 20.80 / 21.10 / 23.60 | 32.75 / 34.08 / 51.43 |
| T -> Q fall | 18.72 / 19.54 / 22.60 | 14.75 / 15.31 / 16.16 | 23.44 / 25.00 / 38.17 |
| RST -> Q fall | 17.46 / 18.02 / 21.81 | 13.82 / 14.18 / 15.50 | 21.67 / 23.48 / 37.19 |
| SCK -> SO rise | 14.85 / 15.39 / 21.41 | 11.62 / 11.53 / 14.39 | 14.73 / 16.77 / 33.83 |
| SCK -> SO fall | 16.58 / 17.31 / 20.38 | 12.72 / 12.94 / 13.81 | 18.29 / 19.76 / 32.76 |
| T fall, no output change | 14.95 / 14.61 / 18.63 | 11.92 / 11.68 / 12.74 | 18.31 / 18.76 / 34.04 |
| RST fall, no output change | 21.09 / 21.17 / 24.91 | 16.74 / 16.59 / 17.75 | 26.95 / 27.75 / 41.56 |
| LD rise, no output change | -0.33 / -0.23 / 4.08 | -0.09 / -0.22 / 1.36 | -0.64 / 0.53 / 14.81 |
| LD fall, no output change | 6.15 / 6.29 / 10.54 | 4.85 / 4.75 / 6.22 | 7.66 / 9.01 / 23.27 |
| SI rise, no output change | 10.62 / 14.58 / 18.74 | 9.03 / 11.41 / 12.90 | 16.64 / 18.68 / 32.83 |
| SI fall, no output change | 17.94 / 16.69 / 20.55 | 14.39 / 13.10 / 14.35 | 20.27 / 22.19 / 35.31 |
| SCK fall, no output change | 7.35 / 7.52 / 11.45 | 5.84 / 5.81 / 7.11 | 9.16 / 10.04 / 23.81 |
| leakage (nW) | 0.819 | 3.681 | 1.633 |

## Waveforms

The cell's `skerro sim skr_cntbit_x1` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_cntbit_x1_wave.png)

## Against the kit

Beside `ref_cntbit`, both extracted, at typ with 10 fF (docs/compare.md: rise = T↑→Q↑, fall = T↑→Q↓).

| | `skr_cntbit_x1` | `ref_cntbit` | ratio |
|---|---|---|---|
| area µm² | 94.3 | 123.4 | 0.765 |
| delay rise ps | 271 | 248 | 1.09 |
| delay fall ps | 370 | 230 | 1.61 |
| energy / event fJ (+ clock) | 55.1 | 78.8 | 0.699 |
| energy / idle cycle fJ (+ clock) | 19.94 | 31.14 | 0.64 |
| leakage + bias nW | 0.809 | 1.23 | 0.659 |
| C in, worst fF | 4.11 | 6.68 | 0.615 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
