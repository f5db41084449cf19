# sa_cross sizing report

`birsa size sa_cross` sizes the input pair (N1, N2), the load pair (P1, P2) and the foot of `sa_cross`, and times the sense enable. It takes the Pelgrom coefficients that `birsa mismatch` fits to Birsa's own Monte Carlo runs, measures how strongly each pair's mismatch reaches the input, and keeps the smallest input pair whose mean plus 3 hand sigma stays within 75 % of the 35 mV offset row. The read energy at `ff_125C_3v63` with 500 ps SAE edges and the height left under the area row are its constraints, and it may enlarge the load pair. A sweep of nominal read transients then chooses the foot, and the ramp bench gives the sense-enable delay. The head, the transmission gates and the logic keep the sizes of `design/sa_cross.start.toml`.

The sized design is 4 fingers of 0.9/0.6 µm for each input device, 8 fingers of 0.5/0.6 µm for each load device, a foot of 0.42/0.5 µm, and a sense-enable delay of 0.949 ns at a read current of 50 µA.

The mismatch fit and the first pair choice were first run at commit 2a8e140. Every other figure below, and the same fit and pair choice again, was made at commit 5c0ef4a. The fit and the sizing come from `make design`, which runs `birsa mismatch` and `birsa size sa_cross --bitline-cap 0.3p --precharge 0.5 --yield-sigma 3 --read-current 50u`. The Monte Carlo figures come from `signoff run signoff/sa_cross.toml` and `birsa check offset sa_cross`, on the schematic, with 40 fixed samples at each corner.

## Mismatch fit

Each deck holds 100 pairs of one geometry. Each device is diode-connected and fed the same drain current, and the gate-voltage difference of a pair is one sample of its threshold difference, because the kit's models draw one mismatch sample for each instance. The current is 16 µA a square for the nMOS and 3.4 µA a square for the pMOS. Those are the current densities of N1 and P1 in a nominal operating point at `tt_025C_3v30`, just after the foot and the head turn on with Q and QB at VDD/2, when each pair device acts as a diode. The 48 decks take 4 s on 8 cores.

Every geometry and corner has its own seed. With one seed, the models would draw the same deviates in the same instance order, and every geometry would repeat one draw scaled by its area.

| Pair | Fit | A (mV·µm) | sqrt(2) × card (mV·µm) | Against the card | rms residual | Sampling error of A |
|---|---|---|---|---|---|---|
| nMOS | all three corners | 11.38 | 11.60 | -1.9 % | 8.0 % | 2.1 % |
| nMOS | tt_025C_3v30 | 10.72 | 11.60 | -7.6 % | 6.6 % | 3.7 % |
| nMOS | ss_125C_2v97 | 12.36 | 11.60 | +6.6 % | 6.5 % | 3.7 % |
| nMOS | ss_n40C_2v97 | 11.07 | 11.60 | -4.6 % | 8.8 % | 3.7 % |
| pMOS | all three corners | 17.41 | 16.97 | +2.6 % | 8.2 % | 2.1 % |
| pMOS | tt_025C_3v30 | 16.69 | 16.97 | -1.6 % | 7.4 % | 3.7 % |
| pMOS | ss_125C_2v97 | 17.19 | 16.97 | +1.3 % | 7.7 % | 3.7 % |
| pMOS | ss_n40C_2v97 | 18.36 | 16.97 | +8.2 % | 10.6 % | 3.7 % |

The card values are 8.2 mV·µm a device for the nMOS and 12 mV·µm for the pMOS. `birsa check mismatch` holds every fitted coefficient within 15 % of sqrt(2) times them, and passes. The rms residual is the rms of (sigma - A·x)/(A·x) over the points of a fit, with x = 1/sqrt(WL). A sigma from 100 pairs has a sampling error of 1/sqrt(2·99) = 7.1 %. The residuals of 6.5 to 10.6 % are therefore about what sampling alone gives, and a line through the origin fits the points within their scatter. The largest departure is the nMOS at 0.42/0.5 µm, 29.05 mV at ss_125C_2v97 against 23.04 mV at tt_025C_3v30, which is more than sampling would give between two corners.

Each deck also prints gds/gm of its first device (0.009 to 0.072). A diode's gate-voltage difference is the threshold difference times gm/(gm + gds), so the measured sigmas read up to about 7 % below those of the threshold, most at 0.42/0.5 µm. We have not corrected for it.

Raw sigmas of the gate-voltage difference, in mV, with the seed of each deck:

| Device | W (µm) | L (µm) | Area (µm²) | tt_025C_3v30 | ss_125C_2v97 | ss_n40C_2v97 |
|---|---|---|---|---|---|---|
| nMOS | 0.42 | 0.5 | 0.21 | 23.04 (1001) | 29.05 (1101) | 21.54 (1201) |
| nMOS | 1.2 | 0.5 | 0.6 | 12.43 (1002) | 14.19 (1102) | 15.40 (1202) |
| nMOS | 4 | 0.5 | 2 | 7.52 (1003) | 7.87 (1103) | 8.77 (1203) |
| nMOS | 16 | 0.5 | 8 | 3.92 (1004) | 4.54 (1104) | 3.65 (1204) |
| nMOS | 0.42 | 1 | 0.42 | 17.24 (1005) | 18.34 (1105) | 19.29 (1205) |
| nMOS | 1 | 1 | 1 | 11.82 (1006) | 11.94 (1106) | 11.61 (1206) |
| nMOS | 3 | 1 | 3 | 6.75 (1007) | 6.90 (1107) | 5.91 (1207) |
| nMOS | 8 | 1 | 8 | 3.96 (1008) | 4.28 (1108) | 3.90 (1208) |
| pMOS | 0.42 | 0.5 | 0.21 | 37.71 (2001) | 37.47 (2101) | 43.22 (2201) |
| pMOS | 1.2 | 0.5 | 0.6 | 20.61 (2002) | 24.21 (2102) | 22.01 (2202) |
| pMOS | 4 | 0.5 | 2 | 13.25 (2003) | 10.69 (2103) | 10.46 (2203) |
| pMOS | 16 | 0.5 | 8 | 5.95 (2004) | 5.34 (2104) | 5.92 (2204) |
| pMOS | 0.42 | 1 | 0.42 | 22.89 (2005) | 26.39 (2105) | 25.91 (2205) |
| pMOS | 1 | 1 | 1 | 18.08 (2006) | 15.96 (2106) | 20.06 (2206) |
| pMOS | 3 | 1 | 3 | 10.16 (2007) | 10.15 (2107) | 9.76 (2207) |
| pMOS | 8 | 1 | 8 | 6.23 (2008) | 6.47 (2108) | 5.83 (2208) |

## Offset sensitivity

The hand offset sigma is the root sum of each pair's Pelgrom sigma times its offset sensitivity. Each sensitivity is measured by a nominal offset search of the offset bench with a 20 mV source in series with the gates of every finger of N1, and then of P1. The shift of the input offset, divided by 20 mV, is the sensitivity. The sizing step measures it at every corner and SAE edge rate of the configuration's offset rows, once on the start sizes, again on each choice of pairs and again on the chosen foot. The searches of one corner share one deck. The values of the sized design, from `design/sa_cross.toml`:

| Corner | Input pair, 100 ps | Load pair, 100 ps | Input pair, 500 ps | Load pair, 500 ps |
|---|---|---|---|---|
| tt_025C_3v30 | 0.742 | 0.322 | 0.806 | 0.332 |
| ss_125C_2v97 | 0.645 | 0.396 | 0.669 | 0.410 |
| ss_n40C_2v97 | 0.713 | 0.332 | 0.742 | 0.347 |
| ff_n40C_3v63 | 0.835 | 0.254 | 0.913 | 0.259 |
| ff_125C_3v63 | 0.757 | 0.313 | 0.815 | 0.317 |
| sf_n40C_3v63 | 0.894 | 0.220 | | |

The design review of the Birsa plan (Review of the sizing plan) found 0.42 to 0.59 for a ratio of transconductances at a DC point, against 0.22 to 0.32 in a 200-sample draw, because the head turns on after the foot, when the input pair has already built most of the split. With the foot of 2.0/0.5 µm of the start sizes, the load pair's measured weight was 0.15 to 0.23. The chosen foot of 0.42/0.5 µm is weaker, the input pair builds less of the split before the head turns on, and the load pair's weight rises to 0.22 to 0.41. This is why the sizing measures the sensitivities again on the chosen foot. The nominal offset of each search is within ±0.05 mV of zero, the resolution of the bisection, and is the mean in the hand estimate.

The hand sigma takes each corner's own fit at `tt_025C_3v30` and the slow corners, and the fit over all three corners at the other corners, where no deck was run.

## Choice

The step enumerates finger widths from 0.42 to 2.0 µm, lengths from 0.5 to 1.2 µm and 4 or 8 fingers for both pairs. It keeps the candidates whose cells, drawn by the layout generator, fit the 14.0 µm width. The pairs may stand at most 21.7 µm high together, which is the 35.7 µm that the area row leaves at 14.0 µm width less 14 µm that we reserve for two rows of the other devices. The read energy grows with the gate area of either pair, so a trial whose pairs are both at least as large as one over the energy row is not run.

The pairs are chosen on the foot of the start sizes (2.0/0.5 µm), and their sensitivities are measured again on each choice.

| Pass | Input pair | Load pair | Mean + 3 hand sigma, as chosen | Then, with sensitivities measured on it |
|---|---|---|---|---|
| 1 | 8 × 0.5 / 0.5 µm, 2.0 µm² | 8 × 0.5 / 0.6 µm, 2.4 µm² | 26.25 mV | 26.80 mV, over the target |
| 2 | 4 × 0.9 / 0.6 µm, 2.16 µm² | 8 × 0.5 / 0.6 µm, 2.4 µm² | 25.80 mV | 24.19 mV, met |

The second pass gives the pairs of the design. The input pair is 4 fingers of 0.9/0.6 µm, 2.16 µm² a device, and the load pair 8 fingers of 0.5/0.6 µm, 2.4 µm² a device. The cells are 8.8 µm and 12.78 µm wide (signoff's figures). With the chosen foot, the sensitivities measured again put the mean plus 3 hand sigma at 22.99 mV, so the pairs were not chosen again. The nominal read energy at `ff_125C_3v63` with 500 ps edges is 0.798 pJ. The offset target held, so no margin gave way.

The nearest candidates that lost in the second pass, each with its best load, are listed below. The hand-sized pair of the schematic study (4 × 1.0/0.5 µm) is among them.

| Input pair | Best load | Mean + 3 hand sigma | Reason |
|---|---|---|---|
| 4 × 0.6 / 0.8 | 8 × 2 / 0.7 | 27.26 mV | Over the 26.25 mV target |
| 4 × 0.8 / 0.6 | 8 × 2 / 0.7 | 27.26 mV | Over the target |
| 4 × 0.7 / 0.7 | 8 × 2 / 0.7 | 26.99 mV | Over the target |
| 8 × 0.5 / 0.5 | 8 × 2 / 0.7 | 26.72 mV | Over the target |
| 4 × 0.5 / 1.0 | 8 × 2 / 0.7 | 26.72 mV | Over the target |
| 4 × 1.0 / 0.5 | 8 × 2 / 0.7 | 26.72 mV | Over the target |
| 8 × 0.42 / 0.6 | 8 × 2 / 0.7 | 26.61 mV | Over the target |
| 4 × 0.42 / 1.2 | 8 × 2 / 0.7 | 26.61 mV | Over the target |

In the first pass, the input pair 4 × 0.7/0.7 µm met the target only with a load of 8 × 1.6/0.6 µm, and drew 1.110 pJ, so no trial with both pairs at least that large was run. No candidate lost on height. The passes and the losses come from the summary that `birsa size` prints. `make design` took 61 s on 8 cores, of which the mismatch fit took 4 s.

## Foot

The foot is swept over W = 0.42, 0.7, 1.0, 1.5, 2.0 and 3.0 µm and L = 0.5, 0.7 and 1.0 µm, with the chosen pairs and nominal read transients at 100 ps SAE edges. The delay is the larger of both reads at the two slow corners, the read energy the larger at the two fast corners, and the disabled current the largest at the four corners at 125 °C, which include the crossings kept below. The glitch is the largest over the slow and fast corners.

The delay falls as the foot gets weaker, as the probe of the schematic found. A weak foot lets the head pull both latch nodes up before it has resolved them, and DOUT rises in the read of a zero too (7.80 % of VDD with 0.42/1.0 µm). Such a foot is fast for the wrong reason, and the rule of the smallest foot within 5 % of the fastest would keep it. The step therefore counts a foot only while its nominal glitch stays within 25 % of the 10 % row. Among those, 0.42/0.7 µm is the fastest (1.154 ns), and the smallest foot within 5 % of it is 0.42/0.5 µm (1.176 ns, 1.9 % slower).

| W (µm) | L (µm) | Delay, slow corners (ns) | Glitch (%) | Energy, fast corners (pJ) | Disabled current, 125 °C (nA) |
|---|---|---|---|---|---|
| 0.42 (chosen) | 0.5 | 1.176 | 0.61 | 0.737 | 6.705 |
| 0.42 | 0.7 | 1.154 | 1.76 | 0.759 | 6.705 |
| 0.42 | 1 | 1.117 | 7.80 | 0.813 | 6.705 |
| 0.7 | 0.5 | 1.221 | 0.61 | 0.738 | 6.705 |
| 0.7 | 0.7 | 1.207 | 0.62 | 0.758 | 6.705 |
| 0.7 | 1 | 1.174 | 2.94 | 0.793 | 6.705 |
| 1 | 0.5 | 1.250 | 0.61 | 0.744 | 6.705 |
| 1 | 0.7 | 1.246 | 0.61 | 0.766 | 6.705 |
| 1 | 1 | 1.226 | 1.40 | 0.799 | 6.705 |
| 1.5 | 0.5 | 1.283 | 0.61 | 0.756 | 6.705 |
| 1.5 | 0.7 | 1.291 | 0.61 | 0.785 | 6.705 |
| 1.5 | 1 | 1.283 | 0.85 | 0.826 | 6.705 |
| 2 | 0.5 | 1.308 | 0.61 | 0.771 | 6.705 |
| 2 | 0.7 | 1.324 | 0.61 | 0.805 | 6.705 |
| 2 | 1 | 1.327 | 0.76 | 0.856 | 6.705 |
| 3 | 0.5 | 1.350 | 0.61 | 0.801 | 6.705 |
| 3 | 0.7 | 1.379 | 0.69 | 0.846 | 6.705 |
| 3 | 1 | 1.400 | 1.19 | 0.918 | 6.705 |

The disabled current does not depend on the foot, which is off with SAE low, and is highest at the crossing `sf_125C_3v63`.

![Delay and read energy of the foot sweep](sa_cross-foot-sweep.png)

The plot is written by `birsa plot-foot` from the sweep in `design/sa_cross.toml`.

## Sense-enable delay

The sense-enable delay is the time from the start of the read current until Q minus QB holds the required swing, through the column device and the transmission gate. The required swing is the mean plus 3 hand sigma (22.99 mV) and at least 100 mV, so 100 mV. The ramp bench runs at every corner of the configuration with 50 µA of read current on 0.3 pF, without mismatch, and the step keeps the largest time.

| Corner | Bitline to 100 mV (ns) | Lag of Q - QB (ns) | Sense-enable delay (ns) |
|---|---|---|---|
| tt_025C_3v30 | 0.637 | 0.178 | 0.815 |
| ss_125C_2v97 | 0.630 | 0.318 | 0.949 |
| ss_n40C_2v97 | 0.633 | 0.257 | 0.890 |
| ff_n40C_3v63 | 0.642 | 0.105 | 0.748 |
| ff_125C_3v63 | 0.638 | 0.173 | 0.811 |
| sf_n40C_3v63 | 0.641 | 0.107 | 0.749 |
| sf_125C_3v63 | 0.638 | 0.178 | 0.816 |
| fs_125C_3v63 | 0.635 | 0.214 | 0.849 |

The sense-enable delay of the design is 0.949 ns, at `ss_125C_2v97`, in `design/sa_cross.toml` (`[sense_enable]`) for the datasheet and the Verilog model. C·ΔV/I gives 0.600 ns for the bitline. The bench's 0.630 to 0.642 ns also charges the latch node and device capacitance through the transmission gate. The lag of the RC into the latch node adds 0.105 to 0.318 ns, most at the slow hot corner. `test_sense_enable_delay_against_the_hand_figure` compares the bench with C·ΔV/I plus R·C on a stand-in of 20 kΩ into 10 fF (0.800 ns by hand, 0.854 ns on the bench, within the test's 10 %).

## Crossings

The locked corners leave out the crossings of sf and fs with both temperatures and both supplies, and the fast hot corner at low supply and the slow cold corner at high supply. `signoff/sa_cross_crossings.toml` adds them to the configuration, with the binding rows and the glitch row at each of them, and is run outside CI by `signoff sim signoff/sa_cross_crossings.toml BENCH --schematic --samples 40` for the idle, read and offset benches, at 100 ps SAE edges. The table was written by `birsa study` from the values of those runs at commit 787a00d, whose device sizes and netlists equal those of 5c0ef4a. Each entry is the worst of 40 samples, or mean ± 3 sigma for the offset.

| Row | Limit | Unit | sf_n40C_2v97 | sf_n40C_3v63 | sf_125C_2v97 | sf_125C_3v63 | fs_n40C_2v97 | fs_n40C_3v63 | fs_125C_2v97 | fs_125C_3v63 | ff_125C_2v97 | ss_n40C_3v63 | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset | at least -35, at most 35 | mV | -22.7 | -23.02 | -21.15 | -21.73 | -19.36 | -20.61 | 19.54 | -20 | -20.14 | -21.69 | 34.24 % |
| delay | at most 2 | ns | 0.7908 | 0.6251 | 1.058 | 0.8659 | 0.7949 | 0.6288 | 1.065 | 0.8713 | 0.9464 | 0.6973 | 46.73 % |
| kickback | at most 20 | mV | 1.479 | 2.097 | 1.753 | 2.352 | 1.707 | 2.66 | 2.063 | 2.845 | 2.075 | 2.246 | 85.77 % |
| disabled_current | at most 10 | nA | 0.06753 | 0.08453 | 6.934 | 8.256 | 0.06842 | 0.08515 | 0.6621 | 0.8258 | 3.191 | 0.08292 | 17.44 % |
| energy | at most 1 | pJ | 0.4174 | 0.6693 | 0.4555 | 0.7228 | 0.3939 | 0.6465 | 0.4376 | 0.7029 | 0.4677 | 0.6341 | 27.72 % |
| glitch | at most 10 | % | 0.5558 | 0.6027 | 0.6636 | 0.7287 | 0.2818 | 0.359 | 0.4012 | 0.4874 | 0.561 | 0.4189 | 92.71 % |

No crossing misses a row. Three set a row's worst value, and each is kept in `signoff/sa_cross.toml` as a corner with that row, which CI now runs with 40 samples:

- Offset at `sf_n40C_3v63`, -23.02 mV against -21.88 mV at the worst locked corner (`offset_at_crossing`).
- Kickback at `fs_125C_3v63`, 2.845 mV against 2.714 mV (`kickback_at_crossing`).
- Disabled current at `sf_125C_3v63`, 8.256 nA against 3.836 nA (`disabled_current_at_crossing`). This is the tightest row of the design, with 17 % of margin. We have not separated the leakage by device. `sf_125C_2v97` gives 6.934 nA and is not kept, because it does not set the worst value.

The nominal runs (`--samples 0`) found the glitch highest at `sf_125C_3v63` too (0.684 % against 0.605 % at `ff_125C_3v63`), but with 40 samples `ff_125C_3v63` stays the worst (0.799 %), so that crossing is not kept for the glitch. The rows at 500 ps SAE edges were not run at the crossings.

## Hand sigma against the Monte Carlo

`birsa check offset sa_cross` compares the hand sigma with the sigma of signoff's 40 samples at every corner of each offset row. The check fails beyond a factor of 1.5 either way and passes here.

| Corner | Hand, 100 ps (mV) | signoff, 100 ps (mV) | Ratio | Hand, 500 ps (mV) | signoff, 500 ps (mV) | Ratio |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 6.43 | 6.830 | 0.941 | 6.88 | 7.198 | 0.956 |
| ss_125C_2v97 | 6.97 | 6.585 | 1.058 | 7.24 | 6.711 | 1.079 |
| ss_n40C_2v97 | 6.66 | 6.810 | 0.978 | 6.94 | 6.964 | 0.997 |
| ff_n40C_3v63 | 7.07 | 7.187 | 0.984 | 7.65 | 7.679 | 0.996 |
| ff_125C_3v63 | 6.83 | 6.962 | 0.981 | 7.25 | 7.300 | 0.993 |
| sf_n40C_3v63 | 7.35 | 7.539 | 0.975 | | | |

The hand sigma is 0.94 to 1.08 times signoff's. It counts only the two pairs, while the Monte Carlo also draws the transmission gates, the NAND gates and the other devices. With the foot of the start sizes, at commit 2a8e140, the ratio was 0.89 to 1.03.

The fixed 40 samples scatter by about 11 % in sigma. The step's 75 % target was therefore also held against a 200-sample Monte Carlo of the sized schematic at `ff_n40C_3v63`, the corner of the largest hand sigma, with seeds 1001 to 1200, which signoff's fixed samples do not use. The command was `birsa montecarlo sa_cross --corner ff_n40C_3v63 --samples 200 --first-seed 1001`, run outside CI at commit 5c0ef4a. Its runs hold the same model section and instance order as signoff's decks, and `test_a_sample_equals_signoffs_sample_of_the_same_seed` shows that a seed gives signoff's offset exactly.

| SAE edges | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Against 26.25 mV |
|---|---|---|---|---|---|
| 100 ps | 0.02 | 7.57 | -22.68 | 22.72 | Met |
| 500 ps | -0.04 | 8.15 | -24.49 | 24.40 | Met, 93 % of the target |

The hand sigma at this corner is 0.93 and 0.94 times the 200-sample sigma.

## Rows on the sized schematic

The table was written by `make study` (`birsa study`) from the values of `signoff run signoff/sa_cross.toml` at commit 5c0ef4a, 40 samples at each corner.

| Row | Limit | Unit | tt_025C_3v30 | ss_125C_2v97 | ss_n40C_2v97 | ff_n40C_3v63 | ff_125C_3v63 | sf_n40C_3v63 | sf_125C_3v63 | fs_125C_3v63 | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset | at least -35, at most 35 | mV | -20.67 | 19.77 | -20.6 | -21.88 | -21.02 |  |  |  | 37.49 % |
| delay | at most 2 | ns | 0.8057 | 1.209 | 0.9076 | 0.5739 | 0.7872 |  |  |  | 39.55 % |
| kickback | at most 20 | mV | 2.12 | 1.829 | 1.504 | 2.528 | 2.714 |  |  |  | 86.43 % |
| disabled_current | at most 10 | nA | 0.09205 | 0.535 | 0.06624 | 0.08546 | 3.836 |  |  |  | 61.64 % |
| energy | at most 1 | pJ | 0.5427 | 0.428 | 0.3901 | 0.6836 | 0.7441 |  |  |  | 25.59 % |
| swing_6sigma (stretch) | at most 10 | mV | 6.83 | 6.585 | 6.81 | 7.187 | 6.962 |  |  |  | 28.13 % |
| glitch | at most 10 | % | 0.4701 | 0.4535 | 0.3323 | 0.4819 | 0.799 |  |  |  | 92.01 % |
| offset_slow_sae | at least -35, at most 35 | mV | -21.64 | 20.26 | -20.95 | -23.22 | -21.92 |  |  |  | 33.66 % |
| delay_slow_sae | at most 2 | ns | 0.8387 | 1.263 | 0.9554 | 0.5916 | 0.8142 |  |  |  | 36.83 % |
| kickback_slow_sae | at most 20 | mV | 2.208 | 1.897 | 1.595 | 2.615 | 2.646 |  |  |  | 86.77 % |
| energy_slow_sae | at most 1 | pJ | 0.5674 | 0.437 | 0.3964 | 0.7453 | 0.8057 |  |  |  | 19.43 % |
| glitch_slow_sae | at most 10 | % | 0.301 | 0.2813 | 0.2194 | 0.3224 | 0.7935 |  |  |  | 92.07 % |
| offset_at_crossing | at least -35, at most 35 | mV |  |  |  |  |  | -23.02 |  |  | 34.24 % |
| kickback_at_crossing | at most 20 | mV |  |  |  |  |  |  |  | 2.845 | 85.77 % |
| disabled_current_at_crossing | at most 10 | nA |  |  |  |  |  |  | 8.256 |  | 17.44 % |

Every binding row and every project row is met at every corner. We aimed at a 25 % margin on every binding row at the worst corner. The read energy at 100 ps edges holds it with 26 %, and the project row at 500 ps edges misses it with 19 %. The disabled current at the kept crossing `sf_125C_3v63` has 17 %, which the locked corners did not show. Against the hand sizes of the schematic study, the sized design has more offset margin (37 % against 34 %) and delay margin (40 % against 36 %), and less energy margin at 500 ps edges (19 % against 23 %). Both pairs grew (the input pair from 2.0 to 2.16 µm² a device and the load pair from 1.4 to 2.4 µm²), and the foot shrank from 2.0/0.5 µm to 0.42/0.5 µm. We have not separated the share of each in the energy.

The stretch row is met, with a sigma of at most 7.2 mV against 10 mV. The hand mean plus 6 sigma, the required bitline swing, is 38.6 to 44.1 mV at 100 ps edges against 60 mV (`hand_swing_6sigma_mv` in `design/sa_cross.toml`).

## Not run

- No layout of `sa_cross` and no extraction, so every Monte Carlo figure is of the schematic, and passives against transistors (ss with low R and C, ff with high R and C) were not run.
- The crossings were run at 100 ps SAE edges only.
- Own runs use the nominal resistors and capacitors of each process section. The cells hold no kit resistor or capacitor, so the R and C corners of the locked table do not change them.
- The 14 µm height reserved for the other devices is an estimate until the layout exists.
- The sense-enable delay is timed with a read current of 50 µA, an input until the bitcell is drawn.
