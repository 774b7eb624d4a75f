# The domino hit-OR family

Eight wide-OR dominoes, all `X = CLK & (A0 | ... | An)`: CLK low precharges
(X = 0), CLK high evaluates, X holds 1 until CLK falls. Pins `A0`..`A7` /
`A0`..`A15`, `CLK`, `X`; one 3.78 µm row; Metal1-only wiring (every Metal2
track over a cell is free). Sizes and circuits: `skerro/domino.py` and the
cell files; layout: `skerro/layout/domino.py`.

| style | cells | circuit | inputs while CLK is low |
|---|---|---|---|
| `sfld` | OR8, OR16 | footless, minimum feedback keeper (gate X) | must be low |
| `ftd` | OR8 | clocked foot NMOS, minimum feedback keeper | may be high |
| `ck` | OR8 | footless; conditional keeper (second paper, 2.1): KS (gate X) always, KL2 (gate X) in series with KL1 (gate CB) once CB, CLK inverted and delayed in the cell by a long-channel inverter (DN 0.15/1.0), has fallen | must be low |
| `df` | OR8, OR16 | diode foot (second paper, 2.4): inputs' sources on F, DIO (gate = drain = F) to VSS; MIR (gate F, 2 fingers) mirrors the evaluation current into D; FB (gate X) shorts F once X is high, which turns the mirror off and lets D reach 0; long-channel keeper | must be low (no clocked foot) |
| `lck` | OR8, OR16 | long-channel keeper + open-loop difference amplifier (first paper, III); choices below, and M3B (added: switches the M1-M3 branch on only while an input is high) | may be high (clocked tail M5) |

The Verilog model knows two classes, footless (`sfld`: an input high in
precharge gives X = x) and footed (`ftd`: X = 0); `ck` and `df` are footless,
`lck` footed (`skerro.verilog.DOMINO_CLASS`).

## Choices the papers leave open

- **df, the feedback transistor.** The text says FB "turns the mirror off".
  With FB in series with the mirror and gated by D (one reading), D stops at
  about 0.45 V on SG13G2 at 1.2 V: the inputs only pull D down to the diode
  voltage (~0.55 V) and FB turns off below its threshold, so X is not full
  swing. FB here is in parallel with the diode, gate X: once X rises, F goes
  to 0 (mirror off) and the inputs finish D. With X low (precharge, hold) the
  diode foot is in place and the off inputs see a negative Vgs.
- **df, keeper.** A minimum keeper (0.15/0.13) beats the mirrored current
  (D stays at 0.8 V): the keeper is 0.15/1.0.
- **lck** (`skerro.domino.LCK_CHOICES`, in each lck spec's notes): NMOS inputs
  between N1 (drains, held high by T1, gate X) and N2 (sources); comparator
  M3 (gate N1) / M4 (gate N2, 3 fingers in OR8, 4 in OR16) with diode loads
  M1 (N3) / M2 (N4), tail M5 (gate CLK); N4 precharged through M6 (long, gate tied to CLK: it is
  on whenever M7 can conduct, which is what "on all the time" needs; the
  paper's "M6 off in evaluate" cannot hold for an always-on device) in series
  with M7 (minimum, gate CLK); T2 discharges N2 with its gate on N4 (high in
  precharge, and in evaluate while no input is high, so T2 also keeps N2 low
  for the 10 µs hold: with T2 off in evaluate N2 floats up through the
  inputs' leakage); ML (added, gate X) holds N4 low through M5 once X is high,
  so X stays 1 for the whole evaluate phase. M3B (added, issue 12, gate N2)
  in series with M3: with every input low N1 is high, M3 conducts and the
  M1-M3 branch drew 4.9 µA all through evaluate (the paper's "supply not used
  to keep N4 high" refuted, docs/noise.md). Since N2 never rises above N1 −
  Vtn on SG13G2 the pair never steers: TAIL sits near 0 V and M4 works as a
  common-source stage, so the branch decides nothing. M3B turns it on only
  while an input is high (N2 up): the idle evaluate draws leakage alone
  (0.0002 µA beyond leakage at typ, against 4.9 µA), one site wider. N2 and N1 are reduced-swing
  nodes, stated in `notes['swing']` (N2 0..0.66 VDD; N1 0.745..1 VDD in OR8,
  0.80..1 VDD in OR16) and checked by `skerro sim` at typ and slow. N1's low
  end is where N1 and N2 meet once T1 lets go; it moves with the corner (0.64
  VDD in OR8 at fast), so a fraction of VDD holds for two corners, not three.
- **On SG13G2 at 1.2 V** the diode foot and the OLDA comparator are slow: a
  node driven through an NMOS pass or held one threshold up leaves the next
  NMOS gate a few hundred mV of overdrive (Vtn ≈ 0.45 V plus body effect).
  To evaluate within the 2 ns vectors of `skerro sim` at the slow corner, lck
  uses three (OR8) or four (OR16) M4 fingers, and df OR16 four mirror
  fingers.  Every style uses 0.96 µm inputs, the NMOS row's full height.

## Keeper ratio K

K = μp (W/L)keeper / (μn (W/L)evaluation), the first paper's eq. (6), from
the drawn sizes: (W/L)evaluation is the path through one input (with the
foot, or the diode, in series: 1/Σ(L/W)); keeper paths in parallel add.
μp/μn = `MU_RATIO` = 0.263 from the kit's models: the peak linear-region
transconductance (|Vds| = 50 mV, Vgs swept 0..1.2 V, mos_tt, 25 °C) of
W = 1 µm, L = 2 µm sg13_lv_pmos and sg13_lv_nmos, since gm,max = μ Cox (W/L)
Vds and the two devices share Cox; L = 2 µm keeps velocity saturation out.
`skerro.domino.measure_mu_ratio()` reruns it (and a test keeps the constant
within 2 % of it).

| cell | K |
|---|---|
| `skr_dor8_sfld`, `skr_dor16_sfld` | 0.041 |
| `skr_dor8_ftd` | 0.062 (input and the two-finger foot in series) |
| `skr_dor8_ck` | 0.041 in the evaluation window (KS), 0.082 after the delay (KS + KL1-KL2) |
| `skr_dor8_df`, `skr_dor16_df` | 0.022 (input and diode in series) |
| `skr_dor8_lck`, `skr_dor16_lck` | 0.050 (M6-M7 against one input; they only conduct in precharge) |

## Sizes chosen by the sweep (issue 12)

`skerro sweep` (docs/sweep.md) measured every style around its committed
sizes on extracted layouts; what changed, and why:

- **Precharge.** CLK↓→X↓ is D's rise through PRE (about 20 fF on D in OR8:
  the inputs' drains and the skewed inverter's 2.64 µm PMOS gate), then X's
  fall through INVN. With PRE at 0.50 µm (the most a raised PMOS island
  holds) it took 172–332 ps. PRE now has its own island at the PMOS row's
  full height (0.88 µm a finger, the fingers joined by a poly bar above the
  Activ, its D strips tied to the keeper's on b2; `keeper_pre_islands`): two
  fingers in `sfld` OR8 and `ck`, three in `df` OR8, four in `sfld` OR16,
  `ftd` and `df` OR16, within the cells' old width for `sfld`.
- **Precharge against the Liberty's slowest CLK slew.** With those fingers
  the Liberty's CLK↓→X↓ table went negative at the fast corner (mos_ff,
  1.32 V, −40 °C) at the slowest CLK slew, 2.5 ns: PRE turns on when CLK
  falls below VDD − |Vtp|, and a strong PRE raised D and dropped X before
  CLK reached its 50 % point (−0.08 to −0.17 ns in `sfld`, `ck` and `df`;
  the kit's Liberty has no delay at or below zero, and tests/test_char.py
  refuses one). PRE is therefore sized down again in those five cells, to
  a size whose tables stay positive at every corner: one 0.88 µm finger in
  `sfld` OR8 and `ck` (two gave −0.08 / −0.12 ns), `df` OR8 (three gave
  −0.14 ns, two −0.11 ns) and `df` OR16, whose INVN is back to one 0.58 µm
  finger (with two INVN fingers three PRE fingers gave −0.05 ns, with one
  −0.03 ns; two PRE fingers lost D in the slow corner's evaluate leakage
  state); two in `sfld` OR16 (four gave −0.17 ns; three not tried). Their precharge misses the 120 ps
  target again (targets.toml, docs/compare.md); `ftd` (four fingers behind
  its foot) and `lck` keep theirs. A precharge both fast and positive at a
  2.5 ns CLK slew needs a CLK input stage inside the cell (a threshold at
  VDD/2 instead of PRE's own), the next step for issue 12.
- **INVN.** Its gate takes D on the node level, which must clear its Activ,
  so one finger is at most 0.58 µm. `df` OR16's X fall was INVN's alone
  after D is up (126 ps with six PRE fingers): INVN takes a second finger
  left of the X strip, joined under the NMOS row by a poly bar (2 × 0.48 µm).
- **ftd foot.** With the foot in series, `ftd`'s A→X was 1.45–1.5 × sfld's:
  the foot takes two 0.96 µm fingers (the second F strip joins the bus on the
  node level), 1.28 × sfld; K falls to 0.062.
- **lck bias.** M3B added in series with M3 (choices above): the idle
  evaluate draws leakage alone.
- **Not reached by sizing** (each a row of targets.toml): sfld's A→X (65 /
  71 ps; the sweep's fastest OR8 point is about 80 ps: D's 20 fF and the
  inverter's own delay, each input through `sg13g2_buf_1`), sfld's area (one
  site over, above), `df` and `lck` within 1.3 × sfld, and `lck`'s
  precharge. `df`: F rises to about 0.59 V, so an input pulls D with 0.6 V of
  gate drive and the mirror's gate sits at F; D stalls near 0.55 V, where the
  inverter barely switches, until FB (gate X) shorts F. Wider diode, mirror
  (within the 0.58 µm the node-level gate contacts allow), keeper and INVN
  move A→X by a few per cent (docs/sweep.md). `lck`: N2 reaches only
  N1 − Vtn (about 0.5–0.6 V at typ), which leaves M4 a 0.1–0.15 V overdrive;
  N4 also starts above VDD (CLK's rise couples through M7). M4's width, M2's
  length, INVN and M6-M7 move A→X between 690 and 820 ps. `lck`'s precharge
  (490 / 550 ps) is N4's rise through M6-M7, the long-channel keeper that is
  the style's idea (K 0.05): M7 at 0.88 µm and M6 at 0.30 µm long reach
  400 ps (docs/sweep.md). Within these
  styles' ideas the next step is a different circuit (an N2 that swings to
  VDD, a foot diode bypassed once the evaluation has started), not a size.

## Layout

The NMOS row holds the input array (one gate every 0.51 µm, the contacted
pitch, sources and drains shared) and the style's few NMOS devices at its
ends; the PMOS row above holds every PMOS device. Lines run on fixed bands:
the node level (D), the pad level (one input pad per gate, holding the 1.68 µm
Metal1 track and a Metal2 track), b1 (D back to the PMOS side) and b2 (X,
and the X pin); nets cross between bands on gate poly. The width is set by
the NMOS row: n inputs plus the inverter is n + 1 gates, (n + 1) × 0.51 +
0.30 µm of Activ plus the abutment margins: 5.10 µm for OR8 (11 sites,
20.0 µm²) and 9.18 µm for OR16 (20 sites, 36.3 µm²). The client's targets
(19 and 36 µm²) would need the inverter's NMOS out of the row, which the
template's NWell edge (no room for a second NMOS row) does not allow; they
are missed by one site. PRE's fingers (issue 12) fit over the array in both
sfld cells; in `ftd`, `ck`, `df` and `lck` (M3B) the cells grew by one to
four sites (areas in the table below).

## Measured

<!-- TABLE BEGIN (python -m skerro.domino_table) -->
Measured at typ (extracted netlists, inputs through sg13g2_buf_1, 10 fF on X; `python -m skerro.domino_table`):

| cell | A→X rise ps | CLK↓→X↓ ps | CLK↑→X↑ ps | energy/cycle, 1 input rises fJ | energy/cycle, idle fJ | area µm² | X after 10 µs hold, 110 °C, tt / ff mV |
|---|---|---|---|---|---|---|---|
| `skr_dor8_sfld` | 81 | 159 | – | 47.2 | 0.0 | 5.28 × 3.78 = 20.0 | 4 / 5 |
| `skr_dor8_ftd` | 107 | 116 | 139 | 51.4 | 0.0 | 8.16 × 3.78 = 30.8 | 3 / 3 |
| `skr_dor8_ck` | 94 | 156 | – | 51.3 | 3.4 | 6.72 × 3.78 = 25.4 | 3 / 4 |
| `skr_dor8_df` | 591 | 181 | – | 57.6 | 0.0 | 8.16 × 3.78 = 30.8 | 5 / 6 |
| `skr_dor8_lck` | 783 | 492 | 647 | 126.0 | 0.1 | 12.96 × 3.78 = 49.0 | 13 / 13 |
| `ref_or8` | 184 | – | – | 53.6 | – | 10.08 × 3.78 = 38.1 | – |
| `skr_dor16_sfld` | 102 | 141 | – | 58.6 | 0.0 | 9.60 × 3.78 = 36.3 | 3 / 5 |
| `skr_dor16_df` | 548 | 236 | – | 70.4 | 0.0 | 12.48 × 3.78 = 47.2 | 4 / 5 |
| `skr_dor16_lck` | 819 | 558 | 638 | 138.3 | 0.3 | 18.24 × 3.78 = 69.0 | 13 / 13 |
| `ref_or16` | 206 | – | – | 58.7 | – | 19.20 × 3.78 = 72.6 | – |

Static references: rows of kit cells, wired and extracted like the cells (skerro.compare); energy of one input's rise and fall; no clock.  A clock cycle is 8 ns (2 ns precharge, 6 ns evaluate).  Hold: the highest X over 10 µs of evaluate with every input low (a keeper that fails lets X rise to VDD).
<!-- TABLE END -->

The delay targets after extraction (OR8 ≤ 65 ps, OR16 ≤ 71 ps) are not met
by any style; the footless cells come closest. The papers' 90 nm figures are
not pass marks here.
