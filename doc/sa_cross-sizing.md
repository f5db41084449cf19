# sa_cross sizing report

`birsa size sa_cross` sizes the input pair (N1, N2), the load pair (P1, P2) and the foot of `sa_cross`, and times the sense enable. It takes the Pelgrom coefficients that `birsa mismatch` fits to Birsa's own Monte Carlo runs, measures how strongly each pair's mismatch reaches the input, and keeps the smallest input pair whose mean plus 3 hand sigma stays within 75 % of the 35 mV offset row. The read energy at `ff_125C_3v63` with 500 ps SAE edges and the height left under the area row are its constraints, and it may enlarge the load pair. A sweep of nominal read transients then chooses the foot, and the ramp bench gives the sense-enable delay. The head, the transmission gates and the logic keep the sizes of `design/sa_cross.start.toml`.

The sized design is 4 fingers of 0.6/0.8 µm for each input device, 4 fingers of 0.9/0.6 µm for each load device, a foot of 0.7/0.5 µm, and a sense-enable delay of 0.908 ns at a read current of 50 µA. The head is 2.0/0.5 µm and the enable inverters 1.4/0.5 µm.

This is the second sizing. The first, at commit 5c0ef4a, started from a head of 1.0 µm and enable inverters of 0.7 µm, and chose an input pair of 4 × 0.9/0.6 µm, a load pair of 8 × 0.5/0.6 µm and a foot of 0.42/0.5 µm. On the netlist extracted from the drawn cell, that design's read of a one at `ss_125C_2v97` did not finish within the read window, so the start sizes of the head and the enable inverters were doubled and the step run again (sa_cross layout study, Sizes after extraction). Every figure below is of the second sizing, made at commit 6b742c5, except the mismatch fit, which did not change, and the figures at the crossing `fs_125C_2v97`, which the layout study kept as a corner at commit b55db8f, where `make design` wrote them with every size unchanged.

The mismatch fit was first run at commit 2a8e140 and again at 5c0ef4a. The fit and the sizing come from `make design`, which runs `birsa mismatch` and `birsa size sa_cross --bitline-cap 0.3p --precharge 0.5 --yield-sigma 3 --read-current 50u`. The Monte Carlo figures of the schematic come from `signoff run build/sa_cross_schematic.toml` at commit 6b742c5, a copy of `signoff/sa_cross.toml` whose only change sets the layout of `sa_cross` aside (`layout = ""`), so that signoff runs every row on the schematic with 40 fixed samples at each corner, and from `birsa check offset sa_cross` on its values.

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

The hand offset sigma is the root sum of each pair's Pelgrom sigma times its offset sensitivity. Each sensitivity is measured by a nominal offset search of the offset bench with a 20 mV source in series with the gates of every finger of N1, and then of P1. The shift of the input offset, divided by 20 mV, is the sensitivity. The sizing step measures it at every corner and SAE edge rate of the configuration's offset rows, once on the start sizes, again on each choice of pairs and again on the chosen foot. The searches of one corner share one deck. The values of the sized design, from `design/sa_cross.toml`, with `fs_125C_2v97` at 500 ps edges from the row that the layout study kept there:

| Corner | Input pair, 100 ps | Load pair, 100 ps | Input pair, 500 ps | Load pair, 500 ps |
|---|---|---|---|---|
| tt_025C_3v30 | 0.620 | 0.439 | 0.674 | 0.464 |
| ss_125C_2v97 | 0.542 | 0.488 | 0.562 | 0.508 |
| ss_n40C_2v97 | 0.591 | 0.435 | 0.620 | 0.459 |
| ff_n40C_3v63 | 0.698 | 0.386 | 0.771 | 0.405 |
| ff_125C_3v63 | 0.649 | 0.420 | 0.703 | 0.430 |
| sf_n40C_3v63 | 0.737 | 0.366 | | |
| fs_125C_2v97 | | | 0.513 | 0.532 |

The design review of the Birsa plan (Review of the sizing plan) found 0.42 to 0.59 for a ratio of transconductances at a DC point, against 0.22 to 0.32 in a 200-sample draw, because the head turns on after the foot, when the input pair has already built most of the split. The load pair's weight depends on how much of the split the input pair has built when the head turns on. With the head of 1.0 µm and the foot of 0.42/0.5 µm of the first sizing it was 0.22 to 0.41. The head of 2.0 µm pulls the load pair in harder, and the weight is now 0.37 to 0.53, while the input pair's falls to 0.51 to 0.77. The nominal offset of each search is within 0.24 mV of zero and is the mean in the hand estimate.

The hand sigma takes each corner's own fit at `tt_025C_3v30` and the slow corners, and the fit over all three corners at the other corners, where no deck was run.

## Choice

The step enumerates finger widths from 0.42 to 2.0 µm, lengths from 0.5 to 1.2 µm and 4 or 8 fingers for both pairs. It keeps the candidates whose cells, drawn by the layout generator, fit the 14.0 µm width. The pairs may stand at most 21.7 µm high together, which is the 35.7 µm that the area row leaves at 14.0 µm width less 14 µm that we reserve for two rows of the other devices. The read energy grows with the gate area of either pair, so a trial whose pairs are both at least as large as one over the energy row is not run.

The pairs are chosen on the foot of the start sizes (2.0/0.5 µm), and their sensitivities are measured again on each choice.

| Pass | Input pair | Load pair | Mean + 3 hand sigma, as chosen | Then, with sensitivities measured on it |
|---|---|---|---|---|
| 1 | 4 × 0.6 / 0.8 µm, 1.92 µm² | 4 × 0.9 / 0.6 µm, 2.16 µm² | 26.23 mV | 24.05 mV, met |

The first pass gives the pairs of the design. With the chosen foot, the sensitivities measured again put the mean plus 3 hand sigma at 23.90 mV (at `ff_n40C_3v63` with 500 ps edges), so the pairs were not chosen again. The nominal read energy at `ff_125C_3v63` with 500 ps edges is 0.960 pJ, 4 % under the row. The offset target held, so no margin gave way. The cells are 61.007 µm² and 65.247 µm² (signoff's figures).

The nearest candidates that lost, each with its best load:

| Input pair | Best load | Mean + 3 hand sigma | Reason |
|---|---|---|---|
| 4 × 0.6 / 0.6 | 8 × 2 / 0.7 | 29.73 mV | Over the 26.25 mV target |
| 4 × 0.5 / 0.8 | 8 × 2 / 0.7 | 28.22 mV | Over the target |
| 4 × 0.8 / 0.5 | 8 × 2 / 0.7 | 28.22 mV | Over the target |
| 8 × 0.42 / 0.5 | 8 × 2 / 0.7 | 27.55 mV | Over the target |
| 4 × 0.42 / 1.0 | 8 × 2 / 0.7 | 27.55 mV | Over the target |
| 4 × 0.6 / 0.7 | 8 × 2 / 0.7 | 27.55 mV | Over the target |
| 4 × 0.7 / 0.6 | 8 × 2 / 0.7 | 27.55 mV | Over the target |
| 4 × 0.9 / 0.5 | 8 × 2 / 0.7 | 26.62 mV | Over the target |

No candidate lost on height or energy. The passes and the losses come from the summary that `birsa size` prints, run again into a scratch file at commit 6b742c5, which gave a design file equal to the committed one. `make design` took 41 s on 8 cores.

## Foot

The foot is swept over W = 0.42, 0.7, 1.0, 1.5, 2.0 and 3.0 µm and L = 0.5, 0.7 and 1.0 µm, with the chosen pairs and nominal read transients at 100 ps SAE edges. The delay is the larger of both reads at the two slow corners, the read energy the larger at the two fast corners, and the disabled current the largest at the four corners at 125 °C, which include the crossings kept below. The glitch is the largest over the slow and fast corners.

The delay falls as the foot gets weaker. A weak foot lets the head pull both latch nodes up before it has resolved them, and DOUT rises in the read of a zero too (42.23 % of VDD with 0.42/1.0 µm). Such a foot is fast for the wrong reason, so the step counts a foot only while its nominal glitch stays within 25 % of the 10 % row. With the stronger head, every foot of 0.42 µm fails that (4.25 % at 0.42/0.5 µm). Among the feet that hold it, 0.7/0.5 µm is the fastest (1.066 ns), and it is the smallest within 5 % of itself.

| W (µm) | L (µm) | Delay, slow corners (ns) | Glitch (%) | Energy, fast corners (pJ) | Disabled current, 125 °C (nA) |
|---|---|---|---|---|---|
| 0.42 | 0.5 | 1.036 | 4.25 | 0.880 | 7.236 |
| 0.42 | 0.7 | 1.018 | 10.82 | 0.920 | 7.236 |
| 0.42 | 1 | 0.993 | 42.23 | 0.957 | 7.236 |
| 0.7 (chosen) | 0.5 | 1.066 | 1.43 | 0.871 | 7.236 |
| 0.7 | 0.7 | 1.052 | 3.87 | 0.897 | 7.236 |
| 0.7 | 1 | 1.025 | 13.68 | 0.949 | 7.236 |
| 1 | 0.5 | 1.087 | 0.69 | 0.874 | 7.236 |
| 1 | 0.7 | 1.077 | 1.92 | 0.898 | 7.236 |
| 1 | 1 | 1.056 | 6.21 | 0.938 | 7.236 |
| 1.5 | 0.5 | 1.109 | 0.59 | 0.887 | 7.236 |
| 1.5 | 0.7 | 1.105 | 0.94 | 0.913 | 7.236 |
| 1.5 | 1 | 1.089 | 3.38 | 0.954 | 7.236 |
| 2 | 0.5 | 1.125 | 0.59 | 0.902 | 7.236 |
| 2 | 0.7 | 1.126 | 0.64 | 0.932 | 7.236 |
| 2 | 1 | 1.114 | 2.35 | 0.978 | 7.236 |
| 3 | 0.5 | 1.150 | 0.59 | 0.930 | 7.236 |
| 3 | 0.7 | 1.158 | 0.59 | 0.971 | 7.236 |
| 3 | 1 | 1.153 | 1.53 | 1.032 | 7.236 |

The disabled current does not depend on the foot, which is off with SAE low, and is highest at the crossing `sf_125C_3v63`.

The figures of this table are those that `make design` wrote after the read bench's step went from 5 to 10 ps (sa_cross layout study, Simulation and CI time). With the 5 ps step of commit 6b742c5 they differed by at most 0.12 points of glitch (42.35 against 42.23 % at 0.42/1.0 µm) and 0.001 pJ, the delays were the same to 1 ps, and the step chose the same foot and pairs.

![Delay and read energy of the foot sweep](sa_cross-foot-sweep.png)

The plot is written by `birsa plot-foot` from the sweep in `design/sa_cross.toml`.

## Sense-enable delay

The sense-enable delay is the time from the start of the read current until Q minus QB holds the required swing, through the column device and the transmission gate. The required swing is the mean plus 3 hand sigma (23.90 mV) and at least 100 mV, so 100 mV. The ramp bench runs at every corner of the configuration with 50 µA of read current on 0.3 pF, without mismatch, and the step keeps the largest time.

| Corner | Bitline to 100 mV (ns) | Lag of Q - QB (ns) | Sense-enable delay (ns) |
|---|---|---|---|
| tt_025C_3v30 | 0.635 | 0.153 | 0.787 |
| ss_125C_2v97 | 0.629 | 0.277 | 0.906 |
| ss_n40C_2v97 | 0.631 | 0.223 | 0.855 |
| ff_n40C_3v63 | 0.639 | 0.091 | 0.730 |
| ff_125C_3v63 | 0.636 | 0.150 | 0.786 |
| sf_n40C_3v63 | 0.638 | 0.093 | 0.731 |
| sf_125C_3v63 | 0.636 | 0.155 | 0.791 |
| fs_125C_3v63 | 0.633 | 0.184 | 0.818 |
| fs_125C_2v97 | 0.629 | 0.279 | 0.908 |

The sense-enable delay of the design is 0.908 ns, at the crossing `fs_125C_2v97`, which the layout study kept as a corner (0.906 ns at `ss_125C_2v97`), in `design/sa_cross.toml` (`[sense_enable]`) for the datasheet and the Verilog model. These are schematic figures: the ramp bench is Birsa's own, and the extracted netlist was not run on it. C·ΔV/I gives 0.600 ns for the bitline. The bench's 0.629 to 0.639 ns also charges the latch node and device capacitance through the transmission gate. The lag of the RC into the latch node adds 0.091 to 0.279 ns, most at the hot corners of the slow nMOS. `test_sense_enable_delay_against_the_hand_figure` compares the bench with C·ΔV/I plus R·C on a stand-in of 20 kΩ into 10 fF (0.800 ns by hand, 0.854 ns on the bench, within the test's 10 %).

## Crossings

The locked corners leave out the crossings of sf and fs with both temperatures and both supplies, and the fast hot corner at low supply and the slow cold corner at high supply. `signoff/sa_cross_crossings.toml` adds them to the configuration, with the binding rows and the glitch row at each of them, and is run outside CI by `signoff sim signoff/sa_cross_crossings.toml BENCH --schematic --samples 40` for the idle, read and offset benches, at 100 ps SAE edges. The table below comes from the values of those runs at commit 6b742c5. Each entry is the worst of 40 samples, or mean ± 3 sigma for the offset.

| Row | Limit | Unit | sf_n40C_2v97 | sf_n40C_3v63 | sf_125C_2v97 | sf_125C_3v63 | fs_n40C_2v97 | fs_n40C_3v63 | fs_125C_2v97 | fs_125C_3v63 | ff_125C_2v97 | ss_n40C_3v63 | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset | at least -35, at most 35 | mV | -20.59 | -20.44 | -20.69 | -20.85 | -20.96 | -20.75 | -22.65 | -22.32 | -21.27 | -20.42 | 35.3 % |
| delay | at most 2 | ns | 0.7362 | 0.5856 | 0.9722 | 0.7987 | 0.7343 | 0.5861 | 0.9783 | 0.8052 | 0.8767 | 0.6449 | 51.1 % |
| kickback | at most 20 | mV | 1.518 | 2.139 | 1.767 | 2.354 | 1.705 | 2.639 | 2.025 | 2.795 | 2.08 | 2.256 | 86.0 % |
| disabled_current | at most 10 | nA | 0.05 | 0.0622 | 6.862 | 8.168 | 0.04965 | 0.06163 | 0.6454 | 0.8315 | 3.277 | 0.06071 | 18.3 % |
| energy | at most 1 | pJ | 0.4866 | 0.7807 | 0.5314 | 0.8502 | 0.4655 | 0.7609 | 0.5164 | 0.8332 | 0.5485 | 0.7435 | 15.0 % |
| glitch | at most 10 | % | 0.5641 | 0.6754 | 0.7639 | 2.058 | 0.2738 | 0.3524 | 0.4231 | 1.274 | 0.724 | 0.4001 | 79.4 % |

No crossing misses a row on the schematic. Against the worst locked corner of the schematic run (next section), the crossings set the worst value of three rows:

- Offset at `fs_125C_2v97`, -22.65 mV against -21.73 mV at `ss_125C_2v97`. In the first sizing the worst crossing was `sf_n40C_3v63`, which `signoff/sa_cross.toml` keeps with the row `offset_at_crossing` (-20.44 mV now).
- Kickback at `fs_125C_3v63`, 2.795 mV against 2.713 mV, kept as `kickback_at_crossing`.
- Disabled current at `sf_125C_3v63`, 8.168 nA against 3.949 nA, kept as `disabled_current_at_crossing`, the tightest figure of the schematic (18 % of margin).

The kept crossings and the passives against the transistors are run on the extracted netlist in the sa_cross layout study (Crossings). The rows at 500 ps SAE edges were not run at the crossings.

## Hand sigma against the Monte Carlo

`birsa check offset sa_cross` compares the hand sigma with the sigma of signoff's 40 samples at every corner of each offset row, and fails beyond a factor of 1.5 either way. On the values of the schematic run named above it passes:

| Corner | Hand, 100 ps (mV) | signoff, 100 ps (mV) | Ratio | Hand, 500 ps (mV) | signoff, 500 ps (mV) | Ratio |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 6.92 | 6.848 | 1.010 | 7.41 | 7.289 | 1.017 |
| ss_125C_2v97 | 7.48 | 7.104 | 1.053 | 7.77 | 7.343 | 1.058 |
| ss_n40C_2v97 | 7.19 | 6.681 | 1.076 | 7.58 | 6.887 | 1.101 |
| ff_n40C_3v63 | 7.33 | 6.723 | 1.090 | 7.95 | 7.317 | 1.087 |
| ff_125C_3v63 | 7.29 | 7.031 | 1.037 | 7.7 | 7.424 | 1.037 |
| sf_n40C_3v63 | 7.45 | 6.683 | 1.115 | | | |

The hand sigma is 1.01 to 1.12 times signoff's on the schematic. In CI the check reads the extracted netlist's samples, where the ratio is 0.79 to 1.10 (sa_cross layout study).

The fixed 40 samples scatter by about 11 % in sigma. The step's 75 % target was therefore also held against a 200-sample Monte Carlo of the sized schematic at `ff_n40C_3v63`, the corner of the largest hand sigma, with seeds 1001 to 1200, which signoff's fixed samples do not use. The command was `birsa montecarlo sa_cross --corner ff_n40C_3v63 --samples 200 --first-seed 1001`, run outside CI at commit 6b742c5. Its runs hold the same model section and instance order as signoff's decks, and `test_a_sample_equals_signoffs_sample_of_the_same_seed` shows that a seed gives signoff's offset exactly.

| SAE edges | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Against 26.25 mV |
|---|---|---|---|---|---|
| 100 ps | 0.01 | 7.56 | -22.67 | 22.70 | Met |
| 500 ps | 0.16 | 8.43 | -25.14 | 25.46 | Met, 97 % of the target |

The hand sigma at this corner is 0.97 (100 ps, 7.33 against 7.56 mV) and 0.94 (500 ps, 7.95 against 8.43 mV) times the 200-sample sigma.

## Rows on the sized schematic

The table was written by `birsa study` from the values of `signoff run build/sa_cross_schematic.toml` at commit 6b742c5 (the schematic run named at the top), 40 samples at each corner.

| Row | Limit | Unit | tt_025C_3v30 | ss_125C_2v97 | ss_n40C_2v97 | ff_n40C_3v63 | ff_125C_3v63 | sf_n40C_3v63 | sf_125C_3v63 | fs_125C_3v63 | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset | at least -35, at most 35 | mV | -21 | -21.73 | -20.63 | -20.64 | -21.39 |  |  |  | 37.93 % |
| delay | at most 2 | ns | 0.7464 | 1.097 | 0.8307 | 0.5397 | 0.7317 |  |  |  | 45.16 % |
| kickback | at most 20 | mV | 2.138 | 1.805 | 1.513 | 2.565 | 2.713 |  |  |  | 86.44 % |
| disabled_current | at most 10 | nA | 0.0694 | 0.5919 | 0.04875 | 0.06226 | 3.949 |  |  |  | 60.51 % |
| energy | at most 1 | pJ | 0.637 | 0.5038 | 0.459 | 0.803 | 0.8799 |  |  |  | 12.01 % |
| swing_6sigma (stretch) | at most 10 | mV | 6.848 | 7.104 | 6.681 | 6.723 | 7.031 |  |  |  | 28.96 % |
| glitch | at most 10 | % | 0.4569 | 0.4541 | 0.3219 | 0.5039 | 2.172 |  |  |  | 78.28 % |
| offset_slow_sae | at least -35, at most 35 | mV | -22.18 | -22.38 | -21.19 | -22.2 | -22.4 |  |  |  | 36.00 % |
| delay_slow_sae | at most 2 | ns | 0.7767 | 1.145 | 0.8728 | 0.5561 | 0.7574 |  |  |  | 42.74 % |
| kickback_slow_sae | at most 20 | mV | 2.226 | 1.88 | 1.586 | 2.653 | 2.633 |  |  |  | 86.74 % |
| energy_slow_sae | at most 1 | pJ | 0.6729 | 0.5163 | 0.4646 | 0.891 | 0.9695 |  |  |  | 3.05 % |
| glitch_slow_sae | at most 10 | % | 0.4454 | 0.3989 | 0.2284 | 0.4809 | 2.135 |  |  |  | 78.65 % |
| offset_at_crossing | at least -35, at most 35 | mV |  |  |  |  |  | -20.44 |  |  | 41.59 % |
| kickback_at_crossing | at most 20 | mV |  |  |  |  |  |  |  | 2.795 | 86.03 % |
| disabled_current_at_crossing | at most 10 | nA |  |  |  |  |  |  | 8.168 |  | 18.32 % |

Every binding row and every project row is met on the schematic at every corner. The read energy now leaves little: 12 % at 100 ps edges and 3 % at 500 ps edges, against 26 % and 19 % with the first sizing, because the head and the enable inverters doubled. The least offset margin is 37.9 % and 36.0 % at 100 and 500 ps edges (37.5 % and 33.7 % with the first sizing), and the least delay margin 45.2 % and 42.7 % (39.6 % and 36.8 % before). The glitch at `ff_125C_3v63` rose from 0.8 % to 2.2 % of VDD with the stronger head.

The stretch row is met, with a sigma of at most 7.4 mV against 10 mV. The hand mean plus 6 sigma, the required bitline swing, is 41.6 to 45.0 mV at 100 ps edges against 60 mV (`hand_swing_6sigma_mv` in `design/sa_cross.toml`).

These are the schematic's figures. On the netlist extracted from the drawn cell, the energy rows are missed at every corner, and the offset and delay rows at `ss_125C_2v97`; the sa_cross layout study gives each.

## Not run

- The crossings were run at 100 ps SAE edges only.
- Own runs use the nominal resistors and capacitors of each process section. The cells hold no kit resistor or capacitor, so the R and C corners of the locked table do not change them.
- The sizing step does not see the wiring of the drawn cell: its energy, delay and offset figures are of the schematic.
- The sense-enable delay is timed with a read current of 50 µA, an input until the bitcell is drawn.
