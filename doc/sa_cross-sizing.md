# sa_cross sizing report

`birsa size sa_cross` chooses the input pair (N1, N2) and the load pair (P1, P2) of `sa_cross` for offset. It takes the Pelgrom coefficients that `birsa mismatch` fits to Birsa's own Monte Carlo runs, measures how strongly each pair's mismatch reaches the input, and keeps the smallest input pair whose mean plus 3 hand sigma stays within 75 % of the 35 mV offset row. The read energy at `ff_125C_3v63` with 500 ps SAE edges and the height left under the area row are its constraints, and it may enlarge the load pair. The foot, the head, the transmission gates and the logic keep the sizes of `design/sa_cross.start.toml`. The foot and the sense-enable delay are sized in a later step.

Every figure below was made at commit 2a8e140. The mismatch fit and the sizing come from `make design`, which runs `birsa mismatch` and `birsa size sa_cross --bitline-cap 0.3p --precharge 0.5 --yield-sigma 3`. The Monte Carlo figures come from `signoff run signoff/sa_cross.toml` and `birsa check offset sa_cross`, on the schematic, with 40 fixed samples at each corner.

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

The hand offset sigma is the root sum of each pair's Pelgrom sigma times its offset sensitivity. Each sensitivity is measured by a nominal offset search of the offset bench with a 20 mV source in series with the gates of every finger of N1, and then of P1. The shift of the input offset, divided by 20 mV, is the sensitivity. The sizing step measures it at every corner and both SAE edge rates, once on the start sizes and again on each choice. The six searches of a corner share one deck. The values of the chosen design, from `design/sa_cross.toml`:

| Corner | Input pair, 100 ps | Load pair, 100 ps | Input pair, 500 ps | Load pair, 500 ps |
|---|---|---|---|---|
| tt_025C_3v30 | 0.869 | 0.186 | 0.937 | 0.190 |
| ss_125C_2v97 | 0.811 | 0.229 | 0.835 | 0.234 |
| ss_n40C_2v97 | 0.845 | 0.210 | 0.879 | 0.215 |
| ff_n40C_3v63 | 0.942 | 0.151 | 1.016 | 0.151 |
| ff_125C_3v63 | 0.884 | 0.190 | 0.947 | 0.195 |

The load pair's weight is 0.15 to 0.23. The design review of the Birsa plan (Review of the sizing plan) found 0.42 to 0.59 for a ratio of transconductances at a DC point, which would have sized the input pair past the energy row. The measured weight is lower because the head turns on after the foot, when the input pair has already built most of the split. The input pair's weight is 0.81 to 1.02. The nominal offset of each search is within ±0.05 mV of zero, the resolution of the bisection, and is the mean in the hand estimate.

The hand sigma takes each corner's own fit at `tt_025C_3v30` and the slow corners, and the fit over all three corners at the fast corners, where no deck was run.

## Choice

The step enumerates finger widths from 0.42 to 2.0 µm, lengths from 0.5 to 1.2 µm and 4 or 8 fingers for both pairs. It keeps the candidates whose cells, drawn by the layout generator, fit the 14.0 µm width. The pairs may stand at most 21.7 µm high together, which is the 35.7 µm that the area row leaves at 14.0 µm width less 14 µm that we reserve for two rows of the other devices. The read energy grows with the gate area of either pair, so a trial whose pairs are both at least as large as one over the energy row is not run.

| Pass | Input pair | Load pair | Mean + 3 hand sigma, as chosen | Then, with sensitivities measured on it |
|---|---|---|---|---|
| 1 | 8 × 0.5 / 0.5 µm, 2.0 µm² | 8 × 0.5 / 0.6 µm, 2.4 µm² | 26.25 mV | 26.80 mV, over the target |
| 2 | 4 × 0.9 / 0.6 µm, 2.16 µm² | 8 × 0.5 / 0.6 µm, 2.4 µm² | 25.80 mV | 24.19 mV, met |

The second pass is the design. The input pair is 4 fingers of 0.9/0.6 µm, 2.16 µm² a device, and the load pair 8 fingers of 0.5/0.6 µm, 2.4 µm² a device. The cells are 8.8 µm and 12.78 µm wide (signoff's figures). The nominal read energy at `ff_125C_3v63` with 500 ps edges is 0.829 pJ. The offset target held, so no margin gave way.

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

In the first pass, the input pair 4 × 0.7/0.7 µm met the target only with a load of 8 × 1.6/0.6 µm, and drew 1.110 pJ, so no trial with both pairs at least that large was run. No candidate lost on height. The passes and the losses come from the summary that `birsa size` prints at the commit that adds this report, which lists the energy losses of every pass and writes the same design file as at 2a8e140. `make design` took 39 s on 8 cores, of which the sizing took 35 s.

## Hand sigma against the Monte Carlo

`birsa check offset sa_cross` compares the hand sigma with the sigma of signoff's 40 samples at every corner. The check fails beyond a factor of 1.5 either way and passes here.

| Corner | Hand, 100 ps (mV) | signoff, 100 ps (mV) | Ratio | Hand, 500 ps (mV) | signoff, 500 ps (mV) | Ratio |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 6.65 | 7.496 | 0.887 | 7.14 | 7.861 | 0.908 |
| ss_125C_2v97 | 7.28 | 7.167 | 1.016 | 7.49 | 7.285 | 1.028 |
| ss_n40C_2v97 | 6.83 | 7.401 | 0.923 | 7.09 | 7.559 | 0.938 |
| ff_n40C_3v63 | 7.49 | 7.826 | 0.957 | 8.05 | 8.300 | 0.970 |
| ff_125C_3v63 | 7.17 | 7.586 | 0.945 | 7.66 | 7.922 | 0.967 |

The hand sigma is 0.89 to 1.03 times signoff's. It counts only the two pairs, while the Monte Carlo also draws the transmission gates, the NAND gates and the other devices.

The fixed 40 samples scatter by about 11 % in sigma. The step's 75 % target was therefore also held against a 200-sample Monte Carlo of the sized schematic at `ff_n40C_3v63`, the corner of the largest hand sigma, with seeds 1001 to 1200, which signoff's fixed samples do not use. The command was `birsa montecarlo sa_cross --corner ff_n40C_3v63 --samples 200 --first-seed 1001`, run outside CI. Its runs hold the same model section and instance order as signoff's decks, and `test_a_sample_equals_signoffs_sample_of_the_same_seed` shows that a seed gives signoff's offset exactly.

| SAE edges | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Against 26.25 mV |
|---|---|---|---|---|---|
| 100 ps | 0.09 | 7.86 | -23.49 | 23.67 | Met |
| 500 ps | 0.02 | 8.48 | -25.41 | 25.45 | Met, 97 % of the target |

The hand sigma at this corner is 0.95 times the 200-sample sigma at both edge rates.

## Rows on the sized schematic

The table was written by `make study` (`birsa study`) from the values of `signoff run signoff/sa_cross.toml` at commit 2a8e140, 40 samples at each corner.

| Row | Limit | Unit | tt_025C_3v30 | ss_125C_2v97 | ss_n40C_2v97 | ff_n40C_3v63 | ff_125C_3v63 | Least margin |
|---|---|---|---|---|---|---|---|---|
| offset | at least -35, at most 35 | mV | -23.05 | -21.94 | -22.74 | -24.1 | -23.29 | 31.14 % |
| delay | at most 2 | ns | 0.8904 | 1.335 | 0.9836 | 0.638 | 0.892 | 33.26 % |
| kickback | at most 20 | mV | 2.105 | 1.816 | 1.495 | 2.507 | 2.691 | 86.55 % |
| disabled_current | at most 10 | nA | 0.09205 | 0.535 | 0.06624 | 0.08546 | 3.836 | 61.64 % |
| energy | at most 1 | pJ | 0.5752 | 0.4536 | 0.4149 | 0.7245 | 0.7789 | 22.11 % |
| swing_6sigma (stretch) | at most 10 | mV | 7.496 | 7.167 | 7.401 | 7.826 | 7.586 | 21.74 % |
| glitch | at most 10 | % | 0.4709 | 0.4537 | 0.3315 | 0.4845 | 0.6314 | 93.69 % |
| offset_slow_sae | at least -35, at most 35 | mV | -24.01 | -22.22 | -23.12 | -25.39 | -24.19 | 27.47 % |
| delay_slow_sae | at most 2 | ns | 0.9222 | 1.387 | 1.03 | 0.654 | 0.9174 | 30.67 % |
| kickback_slow_sae | at most 20 | mV | 2.194 | 1.882 | 1.584 | 2.602 | 2.627 | 86.87 % |
| energy_slow_sae | at most 1 | pJ | 0.5986 | 0.4619 | 0.4206 | 0.7844 | 0.8371 | 16.29 % |
| glitch_slow_sae | at most 10 | % | 0.2593 | 0.2836 | 0.2208 | 0.3137 | 0.3752 | 96.25 % |

Every binding row and every project row is met at all five corners. We aimed at a 25 % margin on every binding row at the worst corner. The energy rows miss that aim, with 22 % at 100 ps edges and 16 % at 500 ps edges, against 29 % and 23 % for the hand sizes in the schematic study. Both pairs grew (the input pair from 2.0 to 2.16 µm² a device and the load pair from 1.4 to 2.4 µm²), and both latch nodes carry their gate capacitance. We have not separated the share of each. The extracted netlist will add the wiring of both latch nodes.

The stretch row is met, with a sigma of at most 7.8 mV against 10 mV. The hand mean plus 6 sigma, the required bitline swing, is 39.9 to 45.0 mV at 100 ps edges against 60 mV (`hand_swing_6sigma_mv` in `design/sa_cross.toml`).

## Not run

- The foot and the sense-enable delay are not sized yet, and the sensitivities will be measured again once the foot is chosen.
- No layout of `sa_cross` and no extraction, so every Monte Carlo figure is of the schematic.
- The crossings of the specification's ranges (sf and fs corners, and the other combinations of temperature and supply) were not run.
- Own runs use the nominal resistors and capacitors of each process section. The cells hold no kit resistor or capacitor, so the R and C corners of the locked table do not change them.
- The 14 µm height reserved for the other devices is an estimate until the layout exists.
