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
| T | input | 4.69 / 4.45 / 4.95 |
| RST | input | 2.45 / 2.34 / 2.56 |
| LD | input | 4.39 / 4.22 / 4.57 |
| SI | input | 2.51 / 2.40 / 2.62 |
| SCK | input | 5.01 / 4.78 / 5.30 |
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
| T -> Q rise | 198 (72) / 621 (498) / 2119 (1831) | 319 (111) / 948 (781) / 3250 (2884) | 135 (50) / 419 (318) / 1389 (1167) |
| T -> Q fall | 306 (73) / 888 (706) / 2947 (3053) | 496 (118) / 1430 (1183) / 4853 (5127) | 206 (52) / 604 (488) / 1985 (2102) |
| RST -> Q fall | 224 (71) / 837 (706) / 2947 (3052) | 358 (115) / 1325 (1182) / 4824 (5126) | 151 (50) / 585 (487) / 1996 (2102) |
| SCK -> SO rise | 164 (53) / 587 (466) / 2140 (1767) | 270 (83) / 880 (737) / 3248 (2787) | 105 (37) / 402 (295) / 1418 (1122) |
| SCK -> SO fall | 236 (54) / 805 (690) / 2833 (3036) | 382 (89) / 1304 (1156) / 4684 (5101) | 158 (38) / 549 (475) / 1903 (2089) |

## Constraints

From the Liberty, in ps, at the middle of each constraint table (both slews mid-range).

| constraint | typ | slow | fast |
|---|---|---|---|
| min_pulse_width_high T | 202 | 333 | 137 |
| min_pulse_width_low T | 101 | 155 | 68 |
| min_pulse_width_high RST | 121 | 194 | 82 |
| recovery_rising RST fall vs T | 418 | 544 | 338 |
| removal_rising RST fall vs T | -238 | -289 | -191 |
| setup_rising LD rise vs SCK | 394 | 542 | 297 |
| setup_rising LD fall vs SCK | 264 | 350 | 196 |
| hold_rising LD rise vs SCK | -212 | -288 | -169 |
| hold_rising LD fall vs SCK | -105 | -190 | -43 |
| setup_rising SI rise vs SCK | 373 | 510 | 279 |
| setup_rising SI fall vs SCK | 243 | 313 | 186 |
| hold_rising SI rise vs SCK | -190 | -259 | -151 |
| hold_rising SI fall vs SCK | -93 | -170 | -33 |
| min_pulse_width_high SCK | 147 | 239 | 100 |
| min_pulse_width_low SCK | 86 | 130 | 59 |

## Energy and leakage

Internal energy per output edge at the same three points, small / middle / large (fJ; the load's own C V^2 is not included), and the cell's leakage averaged over the states in the Liberty file.

| | typ | slow | fast |
|---|---|---|---|
| T -> Q rise | 31.59 / 26.10 / 31.60 | 20.34 / 20.58 / 23.10 | 32.11 / 33.43 / 50.85 |
| T -> Q fall | 20.80 / 21.48 / 24.43 | 16.44 / 16.98 / 17.73 | 25.97 / 27.41 / 40.31 |
| RST -> Q fall | 17.94 / 18.49 / 22.26 | 14.22 / 14.56 / 15.87 | 22.26 / 24.02 / 37.73 |
| SCK -> SO rise | 14.89 / 15.76 / 21.78 | 11.64 / 11.75 / 14.60 | 15.16 / 17.26 / 34.36 |
| SCK -> SO fall | 15.78 / 16.68 / 19.72 | 12.08 / 12.35 / 13.21 | 17.68 / 19.14 / 32.13 |
| T fall, no output change | 13.90 / 13.55 / 17.61 | 11.06 / 10.82 / 11.92 | 17.11 / 17.50 / 32.90 |
| RST fall, no output change | 19.88 / 20.06 / 23.82 | 15.76 / 15.58 / 16.73 | 25.38 / 26.24 / 40.06 |
| LD rise, no output change | -0.73 / -0.58 / 3.73 | -0.39 / -0.54 / 1.05 | -1.10 / 0.06 / 14.37 |
| LD fall, no output change | 6.42 / 6.55 / 10.82 | 5.07 / 4.96 / 6.44 | 7.98 / 9.33 / 23.61 |
| SI rise, no output change | 11.02 / 15.01 / 19.17 | 9.46 / 11.67 / 13.22 | 17.07 / 19.10 / 33.18 |
| SI fall, no output change | 17.22 / 15.52 / 19.37 | 13.58 / 12.12 / 13.40 | 19.07 / 21.05 / 33.76 |
| SCK fall, no output change | 7.45 / 7.64 / 11.56 | 5.92 / 5.90 / 7.20 | 9.28 / 10.18 / 23.93 |
| leakage (nW) | 0.819 | 3.680 | 1.633 |

## Waveforms

The cell's `skerro sim skr_cntbit_x1` run at typ on the extracted netlist (inputs blue, outputs red with the model's value marked at each strobe, supply current below).

![waveforms](skr_cntbit_x1_wave.png)

## Against the kit

Beside `ref_cntbit`, both extracted, at typ with 10 fF (docs/compare.md: rise = T↑→Q↑, fall = T↑→Q↓).

| | `skr_cntbit_x1` | `ref_cntbit` | ratio |
|---|---|---|---|
| area µm² | 90.7 | 123.4 | 0.735 |
| delay rise ps | 264 | 248 | 1.07 |
| delay fall ps | 392 | 230 | 1.7 |
| energy / event fJ (+ clock) | 54.6 | 78.8 | 0.693 |
| energy / idle cycle fJ (+ clock) | 20.09 | 31.14 | 0.645 |
| leakage + bias nW | 0.81 | 1.23 | 0.66 |
| C in, worst fF | 4.44 | 6.68 | 0.664 |

---
Generated by `skerro datasheet` from the cell's spec, LEF and lib/skerro_*.lib; characterisation method in docs/char.md.
