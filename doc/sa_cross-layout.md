# sa_cross layout study

`birsa layout sa_cross` draws the whole amplifier, and signoff extracts it with wire resistance (`parasitics = "rc"`) and runs every row on the extracted netlist at the five locked corners and at the crossings kept in the configuration, with 40 fixed samples. This study gives the cell, the wiring that extraction finds, the rows on the schematic beside the extracted netlist, what the first drawn cell taught about symmetry and sizes, and the crossings of passives against transistors.

Runs named below:

- The extracted run: `signoff run signoff/sa_cross.toml` at commit 6b742c5, the commit that drew the cell, on this 8-core machine, with the three crossings kept then. The CI run of commit b55db8f gave the same figures for every row that both hold, and adds the rows at the crossing `fs_125C_2v97` that the Crossings section below kept.
- The schematic run: `signoff run build/sa_cross_schematic.toml` at the same commit, a copy of `signoff/sa_cross.toml` whose only change sets the layout of `sa_cross` aside (`layout = ""`), so that every row runs on the schematic (sa_cross sizing report, Rows on the sized schematic).
- The attempts and the crossings below, each run outside CI at the same commit, with the commands given there.
- The planted faults' probes and the comparisons of time steps and solvers in the last two sections, run outside CI at commit 9982e48 or cee1bb9 as each names, and the CI runs of commit cee1bb9 and later, which those sections name.

## The cell

![Layout of sa_cross](sa_cross-layout.png)

The picture is written by `birsa plot-layout sa_cross` from `build/gds/sa_cross.gds`, with the latch cells flattened into it. It shows diffusion (green), poly (red), li1, met1, met2 and met3, the n-well in pale yellow, and the port labels.

| Figure | Value | Source |
|---|---|---|
| Width | 14.0 µm, two columns of the 7.0 µm bitcell pitch | signoff's `sa_cross.width_um`, the `width` row (met, at its limit) |
| Height | 34.84 µm | the area over the width |
| Area | 487.76 µm² against 500 µm² | signoff's `sa_cross.area_um2`, the `area` row (2.4 % of margin) |
| Input pair cell | 61.007 µm², 9.73 µm wide | signoff's `sa_cross_pair` figures |
| Load pair cell | 65.247 µm², 9.1 µm wide | signoff's `sa_cross_load` figures |
| Wiring capacitance | 126.6 fF, with 934 resistors | signoff's `sa_cross.wiring_fF` and its pex item |
| Wiring of the latch cells alone | 9.66 fF (input pair), 19.75 fF (load pair) | the same, for the listed cells, extracted without resistance |
| n-wells | one | the load pair and every pMOS device share it |

From the bottom: the VSS rail in met1; the input pair, whose p+ ring rests on the rail; a row of nMOS devices with the transmission gates' TN1 and TN2 at the sides and the second delay stage and the foot in the middle; a row with each NAND's nMOS and its output inverter's nMOS in one diffusion, and the SAE inverter and the first delay stage; a pMOS row with the output inverters, the NAND gates' pMOS and the SAE inverter and first delay stage; a pMOS row with TP1 and TP2 and the second delay stage and the head; the load pair, whose n+ ring rests on the VDD rail. From the row of the output inverters' pMOS up, everything stands in one n-well. Each row feeds a channel of horizontal met2 tracks above it, and vertical met3 lanes join the channels and land on the latch cells' Q, QB, F and H tracks. Straps at both sides join the supply tracks of the channels to the rails.

BL and BLB are met3 pins on the top edge at x = 3.5 and 10.5 µm, the centres of the two bitcell columns, 7.0 µm apart. DOUT is a met3 pin on the bottom edge, SAE a met2 pin on the left side, and VDD and VSS run along the top and bottom edges in met1, the whole width, so that cells abut.

## Symmetry

Q and QB float from the moment the transmission gates open until the foot turns on, and the enable nets switch in that time. A net that couples a femtofarad more to one latch node than to the other moves it by tens of millivolts. The first drawn cell (not committed) ran the enable nets beside the Q lane and not beside the QB lane. Its extracted netlist gave a nominal offset of 44.6 mV at `tt_025C_3v30` (`signoff sim ... offset --corner tt_025C_3v30 --samples 0`), and 1.0 mV when its coupling capacitors were taken out of a copy of that netlist. The drawn cell therefore holds these rules, and the tests of `tests/test_amplifier_layout.py` hold the first three:

- Every wire of Q in the top cell is the mirror image of one of QB's about the centre line, in the same layer (`test_latch_nodes_and_bitlines_run_on_mirror_images`), and so are those of BL and BLB.
- The lanes beside the Q lane are the mirror images of those beside the QB lane (`test_latch_lanes_have_mirrored_neighbours`): F, X and H share one lane beside Q, and F, XB and H its mirror beside QB.
- No enable lane runs beside a latch lane (`test_no_enable_lane_runs_beside_a_latch_lane`). SAEDB runs on the centre line, and SAED, SAEB and SAE each on a lane and its mirror image, with tracks that reach both.
- In each channel the track of Q and QB lies farthest from the row that feeds it, so that no other net's stub crosses it, with a supply track beside it where there is one.
- Each group of enable devices in the middle of a row ends in a supply region on both sides.

The extracted mean offset (the middle of mean - 3 sigma and mean + 3 sigma in the values of the extracted run) at every corner, against the schematic's:

| Corner | Schematic, 100 ps (mV) | Extracted, 100 ps (mV) | Schematic, 500 ps (mV) | Extracted, 500 ps (mV) |
|---|---|---|---|---|
| tt_025C_3v30 | -0.45 | -1.62 | -0.31 | -1.54 |
| ss_125C_2v97 | -0.41 | +26.88 | -0.35 | +72.71 |
| ss_n40C_2v97 | -0.58 | -0.39 | -0.53 | +3.08 |
| ff_n40C_3v63 | -0.47 | -1.50 | -0.25 | -1.53 |
| ff_125C_3v63 | -0.30 | -2.39 | -0.13 | -3.02 |
| sf_n40C_3v63 | -0.39 | -1.59 | | |

The aim of 2 mV holds at `tt_025C_3v30`, `ss_n40C_2v97` (100 ps), `ff_n40C_3v63` and `sf_n40C_3v63`. It is missed by 0.4 to 1.1 mV at `ff_125C_3v63` and at `ss_n40C_2v97` with 500 ps edges, and widely at `ss_125C_2v97`, where the mean is not a coupling: there the latch resolves a small input only after the offset bench decides, at the end of the read window, so the search finds the input that resolves within it. The extracted sigma is 6.8 to 9.8 mV against 6.7 to 7.4 mV on the schematic, and `birsa check offset sa_cross` on the extracted values gave a hand sigma 0.79 to 1.10 times signoff's with the sensitivities of the schematic, and gives 0.70 to 1.10 with those of the extracted wiring (sa_cross sizing report), within its factor of 1.5.

## Sizes after extraction

The first sizing (commit 5c0ef4a) kept the head at 1.0 µm and the enable inverters at 0.7 µm, the hand sizes of the start file. The drawn cell's wiring loads the enable nets, X and DOUT, and slows the enable chain and the output stage most at `ss_125C_2v97`. Three attempts, each drawn by the generator of commit 6b742c5 and run on its extracted netlist without mismatch (`signoff sim signoff/sa_cross.toml read|offset --corner C --samples 0` on a copy holding the attempt's design file), and on the schematic at `ff_125C_3v63` with 500 ps edges (`--schematic --at tedge=500p`) for the energy that the sizing step holds:

| Attempt | Sizes | Schematic read energy, ff_125C_3v63, 500 ps (pJ) | Extracted delay (ns): tt / ss_125C / ss_n40C / ff_n40C / ff_125C | Extracted offset, nominal (mV): tt / ss_125C / ss_n40C / ff_n40C / ff_125C | Area (µm²) |
|---|---|---|---|---|---|
| 1, the first sizing | head 1.0, enable inverters 0.7, NAND 0.5, output inverters 0.5 / 1.0; pairs 4 × 0.9/0.6 and 8 × 0.5/0.6, foot 0.42/0.5 | 0.798 | 1.912 / none / 2.093 / 1.359 / 1.908 | 1.61 / 172.5 / 12.35 / -0.73 / 0.54 | 445.76 |
| 2, the design | head 2.0, enable inverters 1.4, sized again: pairs 4 × 0.6/0.8 and 4 × 0.9/0.6, foot 0.7/0.5 | 0.960 | 1.637 / 2.558 / 1.837 / 1.172 / 1.617 | -0.05 / 28.56 / 1.03 / 0.05 / -0.73 | 487.76 |
| 3 | as 2, with NAND gates 1.0 and output inverters 1.0 / 2.0 | 1.151 | 1.335 / 2.006 / 1.478 / 0.969 / 1.355 | -1.12 / 3.66 / -0.63 / -0.63 / -1.71 | 496.16 |

Sizes are finger widths in µm at L = 0.5 µm, unless a pair gives W/L. "None" means that DOUT did not reach 90 % of VDD within the read window, so the read gave no delay.

The second attempt is the design: the sizing step runs again with the head at 2.0 µm and the enable inverters at 1.4 µm in the start file and chooses new pairs and a new foot (sa_cross sizing report). Its read of a one now finishes at every corner, and its nominal offset is within 1.1 mV of zero everywhere but `ss_125C_2v97`. The third comes within 0.3 % of the delay row at `ss_125C_2v97` and brings the offset there to 3.7 mV, but its schematic draws 1.151 pJ, and `birsa size` with those start sizes finds no pair within the energy row, so it cannot be the design. The delay at `ss_125C_2v97` therefore stays open, with its figure, in `signoff/pending`.

## Rows on the schematic and on the extracted netlist

The table below was written by `make layout-study` (`birsa study --compare`) from the values of the schematic run and the extracted run, and from the run logs of the extracted run where signoff wrote no value for a row, and copied here unchanged. Each line is one row at one corner, 40 samples.

Generated by 'birsa study --compare'. Schematic: signoff run build/sa_cross_schematic.toml at commit 6b742c5. Extracted: signoff run signoff/sa_cross.toml at commit 6b742c5. Do not edit.

Each figure is the worst of its run at that corner, the one with the least margin. The change is the extracted figure less the schematic's, and for a row bounded on both sides the change of its magnitude.

| Row | Limit | Unit | Corner | Schematic | Extracted | Change | Margin extracted |
|---|---|---|---|---|---|---|---|
| offset | at least -35, at most 35 | mV | tt_025C_3v30 | -21 | -24.99 | +3.996 | 28.59 % |
| offset | at least -35, at most 35 | mV | ss_125C_2v97 | -21.73 | 47.26 | +25.54 | -35.03 % (missed) |
| offset | at least -35, at most 35 | mV | ss_n40C_2v97 | -20.63 | -23.46 | +2.837 | 32.96 % |
| offset | at least -35, at most 35 | mV | ff_n40C_3v63 | -20.64 | -24.9 | +4.263 | 28.86 % |
| offset | at least -35, at most 35 | mV | ff_125C_3v63 | -21.39 | -25.41 | +4.012 | 27.41 % |
| delay | at most 2 | ns | tt_025C_3v30 | 0.7464 | 1.67 | +0.9239 | 16.48 % |
| delay | at most 2 | ns | ss_125C_2v97 | 1.097 | 2.581 | +1.484 | -29.03 % (missed) |
| delay | at most 2 | ns | ss_n40C_2v97 | 0.8307 | 1.884 | +1.053 | 5.82 % |
| delay | at most 2 | ns | ff_n40C_3v63 | 0.5397 | 1.192 | +0.6518 | 40.42 % |
| delay | at most 2 | ns | ff_125C_3v63 | 0.7317 | 1.644 | +0.9122 | 17.80 % |
| kickback | at most 20 | mV | tt_025C_3v30 | 2.138 | 12.16 | +10.02 | 39.19 % |
| kickback | at most 20 | mV | ss_125C_2v97 | 1.805 | 7.525 | +5.72 | 62.38 % |
| kickback | at most 20 | mV | ss_n40C_2v97 | 1.513 | 9.585 | +8.072 | 52.07 % |
| kickback | at most 20 | mV | ff_n40C_3v63 | 2.565 | 15.08 | +12.51 | 24.61 % |
| kickback | at most 20 | mV | ff_125C_3v63 | 2.713 | 13.99 | +11.28 | 30.05 % |
| disabled_current | at most 10 | nA | tt_025C_3v30 | 0.0694 | 0.06933 | -7.41e-05 | 99.31 % |
| disabled_current | at most 10 | nA | ss_125C_2v97 | 0.5919 | 0.6548 | +0.06287 | 93.45 % |
| disabled_current | at most 10 | nA | ss_n40C_2v97 | 0.04875 | 0.04853 | -0.0002287 | 99.51 % |
| disabled_current | at most 10 | nA | ff_n40C_3v63 | 0.06226 | 0.062 | -0.0002568 | 99.38 % |
| disabled_current | at most 10 | nA | ff_125C_3v63 | 3.949 | 4.112 | +0.1628 | 58.88 % |
| energy | at most 1 | pJ | tt_025C_3v30 | 0.637 | 1.735 | +1.098 | -73.49 % (missed) |
| energy | at most 1 | pJ | ss_125C_2v97 | 0.5038 | 1.34 | +0.8357 | -33.95 % (missed) |
| energy | at most 1 | pJ | ss_n40C_2v97 | 0.459 | 1.252 | +0.7933 | -25.23 % (missed) |
| energy | at most 1 | pJ | ff_n40C_3v63 | 0.803 | 2.176 | +1.373 | -117.59 % (missed) |
| energy | at most 1 | pJ | ff_125C_3v63 | 0.8799 | 2.36 | +1.48 | -135.99 % (missed) |
| swing_6sigma (stretch) | at most 10 | mV | tt_025C_3v30 | 6.848 | 7.792 | +0.9432 | 22.08 % |
| swing_6sigma (stretch) | at most 10 | mV | ss_125C_2v97 | 7.104 | 6.793 | -0.3115 | 32.07 % |
| swing_6sigma (stretch) | at most 10 | mV | ss_n40C_2v97 | 6.681 | 7.691 | +1.009 | 23.09 % |
| swing_6sigma (stretch) | at most 10 | mV | ff_n40C_3v63 | 6.723 | 7.8 | +1.077 | 22.00 % |
| swing_6sigma (stretch) | at most 10 | mV | ff_125C_3v63 | 7.031 | 7.674 | +0.6423 | 23.26 % |
| glitch | at most 10 | % | tt_025C_3v30 | 0.4569 | 4 | +3.543 | 60.00 % |
| glitch | at most 10 | % | ss_125C_2v97 | 0.4541 | 4.189 | +3.735 | 58.11 % |
| glitch | at most 10 | % | ss_n40C_2v97 | 0.3219 | 3.854 | +3.533 | 61.46 % |
| glitch | at most 10 | % | ff_n40C_3v63 | 0.5039 | 3.792 | +3.288 | 62.08 % |
| glitch | at most 10 | % | ff_125C_3v63 | 2.172 | 4.167 | +1.995 | 58.33 % |
| offset_slow_sae | at least -35, at most 35 | mV | tt_025C_3v30 | -22.18 | -25.17 | +2.988 | 28.09 % |
| offset_slow_sae | at least -35, at most 35 | mV | ss_125C_2v97 | -22.38 | 102.3 | +79.87 | -192.15 % (missed) |
| offset_slow_sae | at least -35, at most 35 | mV | ss_n40C_2v97 | -21.19 | 24.57 | +3.381 | 29.79 % |
| offset_slow_sae | at least -35, at most 35 | mV | ff_n40C_3v63 | -22.2 | -26.36 | +4.152 | 24.70 % |
| offset_slow_sae | at least -35, at most 35 | mV | ff_125C_3v63 | -22.4 | -26.42 | +4.014 | 24.53 % |
| delay_slow_sae | at most 2 | ns | tt_025C_3v30 | 0.7767 | 1.728 | +0.9508 | 13.62 % |
| delay_slow_sae | at most 2 | ns | ss_125C_2v97 | 1.145 | 2.618 | +1.473 | -30.90 % (missed) |
| delay_slow_sae | at most 2 | ns | ss_n40C_2v97 | 0.8728 | 1.953 | +1.08 | 2.36 % |
| delay_slow_sae | at most 2 | ns | ff_n40C_3v63 | 0.5561 | 1.233 | +0.6765 | 38.37 % |
| delay_slow_sae | at most 2 | ns | ff_125C_3v63 | 0.7574 | 1.692 | +0.9345 | 15.40 % |
| kickback_slow_sae | at most 20 | mV | tt_025C_3v30 | 2.226 | 12.88 | +10.65 | 35.61 % |
| kickback_slow_sae | at most 20 | mV | ss_125C_2v97 | 1.88 | 6.49 | +4.61 | 67.55 % |
| kickback_slow_sae | at most 20 | mV | ss_n40C_2v97 | 1.586 | 10.19 | +8.601 | 49.07 % |
| kickback_slow_sae | at most 20 | mV | ff_n40C_3v63 | 2.653 | 15.47 | +12.81 | 22.67 % |
| kickback_slow_sae | at most 20 | mV | ff_125C_3v63 | 2.633 | 14.3 | +11.67 | 28.50 % |
| energy_slow_sae | at most 1 | pJ | tt_025C_3v30 | 0.6729 | 1.739 | +1.066 | -73.93 % (missed) |
| energy_slow_sae | at most 1 | pJ | ss_125C_2v97 | 0.5163 | 1.329 | +0.8129 | -32.93 % (missed) |
| energy_slow_sae | at most 1 | pJ | ss_n40C_2v97 | 0.4646 | 1.244 | +0.7793 | -24.39 % (missed) |
| energy_slow_sae | at most 1 | pJ | ff_n40C_3v63 | 0.891 | 2.22 | +1.329 | -121.98 % (missed) |
| energy_slow_sae | at most 1 | pJ | ff_125C_3v63 | 0.9695 | 2.402 | +1.433 | -140.21 % (missed) |
| glitch_slow_sae | at most 10 | % | tt_025C_3v30 | 0.4454 | 3.149 | +2.704 | 68.51 % |
| glitch_slow_sae | at most 10 | % | ss_125C_2v97 | 0.3989 | 3.852 | +3.453 | 61.48 % |
| glitch_slow_sae | at most 10 | % | ss_n40C_2v97 | 0.2284 | 3.262 | +3.034 | 67.38 % |
| glitch_slow_sae | at most 10 | % | ff_n40C_3v63 | 0.4809 | 2.548 | +2.067 | 74.52 % |
| glitch_slow_sae | at most 10 | % | ff_125C_3v63 | 2.135 | 4.329 | +2.194 | 56.71 % |
| offset_at_crossing | at least -35, at most 35 | mV | sf_n40C_3v63 | -20.44 | -25.33 | +4.89 | 27.62 % |
| kickback_at_crossing | at most 20 | mV | fs_125C_3v63 | 2.795 | 13.21 | +10.42 | 33.93 % |
| disabled_current_at_crossing | at most 10 | nA | sf_125C_3v63 | 8.168 | 8.333 | +0.1649 | 16.67 % |

Met on the extracted netlist: kickback (least margin 23 %, at `ff_n40C_3v63` with 500 ps edges), disabled current (59 %, and 17 % at the crossing `sf_125C_3v63`), glitch (57 %), the offset at every corner but `ss_125C_2v97` (least 25 %), the delay at every corner but `ss_125C_2v97` (least 2.4 %, at `ss_n40C_2v97` with 500 ps edges), area and width.

Missed, each listed in `signoff/pending` with its figure:

- Offset and delay at `ss_125C_2v97`, both edge rates: 47.3 mV and 102.3 mV at 3 sigma, 2.58 ns and 2.62 ns. The attempts above show the cost of more drive: the delay is met only with a schematic energy over its row.
- Read energy at every corner: 1.24 to 2.40 pJ against 1 pJ. The schematic draws 0.46 to 0.97 pJ. The extracted netlist draws 0.8 to 1.5 pJ more: the charge of the wiring on every net that switches in a read (the enable nets, X, DOUT, H, F and the latch nodes), and the longer crowbar currents of slower edges. With the coupling capacitors of an earlier drawn cell taken out, its read energy at `ff_125C_3v63` fell from 1.78 pJ to 0.81 pJ, close to the schematic's. No sizing that the step accepts leaves the margin that this wiring needs, and the sizing step does not see the wiring. Re-sizing with the extracted wiring counted is the next step, and until then the rows stand open.

The stretch row `swing_6sigma` is met on the extracted netlist (sigma at most 7.8 mV).

## Crossings

The read and idle benches were run on the extracted netlist, outside CI, at the slow corners with low R and C and the fast corners with high R and C, and at the crossings that the sizing report names, with 40 samples: `signoff sim signoff/sa_cross_crossings.toml read|idle --corner C --samples 40` at commit 6b742c5, and the offset bench at `fs_125C_2v97` and `sf_n40C_3v63`. The worst of 40 samples, or mean ± 3 sigma for the offset:

| Corner | Delay 100 / 500 ps (ns) | Kickback 100 / 500 ps (mV) | Energy 100 / 500 ps (pJ) | Glitch 100 / 500 ps (%) | Disabled current (nA) | Offset 100 / 500 ps (mV) |
|---|---|---|---|---|---|---|
| ss_125C_2v97_lowrc | 2.581 / 2.618 | 7.52 / 6.49 | 1.340 / 1.329 | 4.19 / 3.85 | 0.655 | |
| ss_n40C_2v97_lowrc | 1.884 / 1.953 | 9.59 / 10.19 | 1.252 / 1.244 | 3.85 / 3.26 | 0.0485 | |
| ff_n40C_3v63_highrc | 1.192 / 1.233 | 15.08 / 15.47 | 2.176 / 2.220 | 3.79 / 2.55 | 0.0620 | |
| ff_125C_3v63_highrc | 1.644 / 1.692 | 13.99 / 14.30 | 2.360 / 2.402 | 4.17 / 4.33 | 4.112 | |
| fs_125C_2v97 | 2.342 / 2.427 | 8.82 / 8.31 | 1.360 / 1.354 | 4.03 / 3.66 | 0.688 | 31.11 / 58.82 |
| fs_125C_3v63 | 1.894 / 1.959 | 13.21 / 13.87 | 2.231 / 2.245 | 4.01 / 3.37 | 0.869 | |
| sf_125C_3v63 | 1.743 / 1.775 | 13.43 / 13.35 | 2.318 / 2.354 | 5.71 / 6.46 | 8.333 | |
| sf_n40C_3v63 | | | | | | -25.33 / -26.90 |

The slow corners with low R and C and the fast ones with high R and C gave exactly the figures of `ss_125C_2v97`, `ss_n40C_2v97`, `ff_n40C_3v63` and `ff_125C_3v63` in the extracted run. signoff's res and cap corners choose the kit's resistor and capacitor model sections, while the wiring that it extracts keeps the same R and C at every corner: the extracted netlists of its `ss_125C_2v97` and `ff_n40C_3v63` runs are the same file. The crossing of passives against transistors therefore cannot be run through signoff for this cell, which holds no kit resistor or capacitor, and `signoff/pending` keeps it open with a reason that starts with 'tool:'. A probe stands in: the nominal read on the extracted netlist with every wiring resistance scaled by 1.2 or 0.8 and every wiring capacitance by 1.1 or 0.9, in a copy of the run's netlist outside the repository. These factors are assumed, not the kit's.

| Corner | Wiring R, C | Delay (ns) | Kickback (mV) | Energy (pJ) |
|---|---|---|---|---|
| ss_125C_2v97 | as extracted | 2.558 | 7.22 | 1.326 |
| ss_125C_2v97 | × 0.8, × 0.9 | 2.353 | 7.22 | 1.258 |
| ss_125C_2v97 | × 1.2, × 1.1 | 2.626 | 7.71 | 1.389 |
| ff_n40C_3v63 | as extracted | 1.173 | 14.92 | 2.155 |
| ff_n40C_3v63 | × 0.8, × 0.9 | 1.105 | 13.39 | 2.027 |
| ff_n40C_3v63 | × 1.2, × 1.1 | 1.241 | 16.43 | 2.282 |

With high R and C at the fast cold corner, the kickback rises by 1.5 mV; with the 40 samples' worst of 15.1 mV that leaves about 3 mV to the row.

Kept as corners of `signoff/sa_cross.toml`, with the rows that they miss or whose worst value they set, so that CI runs them:

- `fs_125C_2v97` misses the delay at both edge rates (2.34 and 2.43 ns), the offset with 500 ps edges (58.8 mV at 3 sigma) and the read energy: rows `delay_at_crossing`, `delay_slow_sae_at_crossing`, `offset_slow_sae_at_crossing` and `energy_at_crossing`, `energy_slow_sae_at_crossing`. Its offset with 100 ps edges is met (31.1 mV).
- `sf_125C_3v63` sets the worst glitch (5.71 % and 6.46 %, against 4.17 % and 4.33 % at the locked corners): `glitch_at_crossing` and `glitch_slow_sae_at_crossing`. It keeps the disabled current's worst value (8.33 nA, row `disabled_current_at_crossing`) and misses the read energy.
- `fs_125C_3v63` keeps `kickback_at_crossing` (13.2 mV, no longer the worst kickback on the extracted netlist) and misses the read energy.

Each missed row is listed in `signoff/pending`. The sizing step reads the configuration's offset rows and corners, so it now measures the sensitivities at `fs_125C_2v97` with 500 ps edges too, and times the sense enable there; the sense-enable delay of the design file moved from 0.906 ns at `ss_125C_2v97` to 0.908 ns at `fs_125C_2v97`, and no size changed.

## Planted faults

The two faults of the specification's rows (architecture, Planted faults) are patches of the code that reads the design file or draws from it, rebuilt with `make views`. `input_width_halved` puts the gates of N1's two fingers in the top row of the input pair on the common source F, in the netlist and in the layout, so that they are dummies and N1 keeps half its W. `tail_shrunk` puts the foot at the kit's minimum W in one finger, 0.42 / 0.5 µm; the sized foot of 0.7 / 0.5 µm is not at minimum W, so the fault's description keeps its L. In a copy with each patch applied, drc and lvs pass (`signoff run signoff/sa_cross.toml --only drc,lvs,pex`), so both faults keep every device legal.

The plan aims them at the `offset` and `delay` rows. Both rows miss at `ss_125C_2v97` on the extracted netlist without a fault, and signoff's faults check counts a fault only where it turns a passing item into a failing one. Before choosing other rows, each fault was run with four samples a corner: `signoff sim signoff/sa_cross.toml offset --corner sf_n40C_3v63,tt_025C_3v30,ss_125C_2v97 --samples 4` and `signoff sim signoff/sa_cross.toml read --corner sf_125C_3v63,ss_125C_2v97,tt_025C_3v30,ff_125C_3v63 --samples 4`, each in a copy of commit 9982e48 (the read bench's 5 ps step) with the patch applied and `make views` run. The range of the four samples:

| Fault | Corner | Offset 100 / 500 ps (mV) | Delay 100 / 500 ps (ns) | Glitch 100 / 500 ps (%) |
|---|---|---|---|---|
| input_width_halved | sf_n40C_3v63 | -93.7 to -70.4 / -98.9 to -72.8 | | |
| input_width_halved | tt_025C_3v30 | -69.0 to -45.9 / -69.2 to -45.6 | | |
| input_width_halved | ss_125C_2v97 | -1.4 to 14.3 / 63.3 to 79.2 | | |
| tail_shrunk | sf_125C_3v63 | | 1.61 to 1.65 / 1.64 to 1.68 | 7.96 to 10.04 / 8.75 to 11.15 |
| tail_shrunk | ss_125C_2v97 | | 2.39 to 2.45 / 2.48 to 2.53 | 4.08 to 4.13 / 3.74 to 3.80 |
| tail_shrunk | tt_025C_3v30 | | 1.57 to 1.60 / 1.62 to 1.66 | 3.91 to 3.95 / 3.02 to 3.09 |
| tail_shrunk | ff_125C_3v63 | | 1.54 to 1.57 / 1.58 to 1.61 | 5.63 to 6.97 / 5.74 to 7.17 |

Without a fault, the extracted netlist gives a mean offset of +26.9 / +72.7 mV at `ss_125C_2v97` and -1.6 / -1.5 mV at `tt_025C_3v30` (Symmetry, above), a delay of 2.58 ns at `ss_125C_2v97` (worst of 40), and a glitch of at most 5.71 / 6.46 % at `sf_125C_3v63`. So:

- The halved N1 moves the offset by about -45 to -95 mV at `tt_025C_3v30` and `sf_n40C_3v63`, far outside the 35 mV row. At `ss_125C_2v97` it pulls against the drawn cell's own systematic offset and the four samples land inside the row with 100 ps edges; with 500 ps edges that corner's offset is set by the latch not resolving in time, with or without the fault. The entry is aimed at `offset_at_crossing`, the offset row at `sf_n40C_3v63`, which passes without the fault.
- The weak foot reads faster than the sized foot at every corner run (the foot sweep of the sizing report shows the same on the schematic), so no delay row can catch it, whether or not the row passes; that survival is listed as `birsa:miss:fault_tail_shrunk_delay`. The weak foot lets DOUT rise in the read of a zero instead, which the glitch rows judge: the entry is aimed at `glitch_slow_sae_at_crossing` at `sf_125C_3v63`, where half the samples above are already over 10 %.

## Simulation and CI time

Extraction with wire resistance makes every run slower than the schematic's. The first drawn cell had 2,361 resistors, most of them in the supply meshes of tap strips under the rails and of densely contacted rings, and one offset search took 14.3 s against about 0.7 s on the schematic; with the supply nets merged in a copy of its netlist it took 4.2 s. The drawn cell has no tap strips, since the latch cells' rings tie the well and the substrate and rest on the rails, and its ring contacts stand at three times the minimum pitch: 934 resistors.

The CI run of commit b55db8f (`.ci/run` on a clean clone, with an empty HOME, on this 8-core machine) took 824 s in all. signoff's spec check took 731 s of it, for 480 offset searches, 600 read transients and 240 operating points on the extracted netlist; drc, lvs and pex took 5 s. Before the layout, the CI run of commit d0d9cb0 took 350 s, of which the spec check on the schematic took 196 s for 440, 440 and 240 runs. The whole run stays under the 30 minutes that the issue allows on this machine.

On 2 cores the spec check would take about four times as long, some 49 minutes, and the whole run some 52 minutes. That is under the plan's hard limit of 60 minutes, but over its budget of 20 minutes for signoff on `sa_cross` with its faults and of 45 minutes in all. This estimate was not run on 2 cores; the run of commit cee1bb9 below was.

### With the planted faults

The two spec faults (Planted faults, above) add runs on the extracted netlist to the faults check: 40 offset searches under `input_width_halved`, each about 17 s of one core because an offset of over 50 mV makes the search widen its range first, and 40 read transients under `tail_shrunk`. The CI run of commit cee1bb9, the commit that added them (`.ci/run` on a clean clone with an empty HOME, held by `taskset` to 6 of this machine's 8 cores while another CI run held the other 2), took 1,300 s: the spec check 847 s, for 480 offset searches (3,205 s of one core, 6.7 s each), 600 read transients (1,720 s, 2.9 s each) and 240 operating points (82 s), and the faults check 357 s, of which the runs under `input_width_halved` took 685 s of one core and those under `tail_shrunk` 242 s. The same commit gave 6 of 6 faults caught. A second CI run of commit cee1bb9, held by `taskset` to 2 cores at the same time, took 3,021 s (50 minutes): the spec check 2,502 s and the faults check 327 s, the rest 192 s.

Two changes cut that time and leave the figures where they were:

- The read bench's time step went from 5 to 10 ps in the same commit; ngspice still shortens its step at each edge. Each bench was run nominally on the netlist that signoff extracts, at `tt_025C_3v30`, `ss_125C_2v97`, `ff_125C_3v63`, `sf_125C_3v63` and `fs_125C_2v97` with 100 and 500 ps SAE edges, at both steps (a deck that signoff wrote, with the corner's model sections, the step and the edge set by hand, run outside CI at commit 9982e48). The largest differences of 10 ps from 5 ps were 0.013 % on the delay, 0.045 % on the kickback, 0.017 % on the energy, 0.046 % on the glitch and 0.012 % on the reset, and one run took 5.1 s against 8.7 s. On the schematic, at `tt_025C_3v30`, `sf_125C_3v63` and `ff_125C_3v63`, the kickback, a shorter spike there, read up to 2.0 % low and the glitch up to 0.55 % low; on the schematic, the read bench serves only `make design` and the bench tests, and the design file that `make design` wrote with the 10 ps step kept every size (sa_cross sizing report, Foot). A 20 ps step gave 0.4 % on the extracted netlist but 9.8 % low on the schematic's kickback, and was not taken. A 20 ps step of the offset bench gave the same offset as 10 ps in six of seven extracted samples, but it moved the schematic's offsets enough that `make design` chose another input pair, load pair and foot (the offset target gave way), so the offset bench keeps its 10 ps step.
- signoff runs ngspice with its KLU solver (`[spice] options = "klu"` in `signoff/sa_cross.toml`), which solves the same equations as the default solver. `signoff run signoff/sa_cross.toml` with KLU, at the tree of commit cee1bb9 with that line added, held to 6 cores, gave every offset of the 480 searches equal to the CI run of commit cee1bb9, and every other value within 0.016 % (0.11 ps of delay, 0.00015 pJ of energy). Its spec check took 480 s: the offset searches took 1,763 s of one core (3.7 s each) and the read transients 962 s (1.6 s each). Its faults check took 195 s, with 362 and 137 s of one core under `input_width_halved` and `tail_shrunk`, and caught 6 of 6 with the same figures as the CI run. Birsa's own runs (`make design`) keep the default solver.

The CI run of commit f41bf32, the commit that chose KLU, held to 6 cores, took 738 s: the spec check 449 s and the faults check 193 s. Its spec check took 2,694 s of the 6 cores, against 5,082 s for commit cee1bb9, so on 2 cores we expect that check to take some 23 minutes and the whole run some 29 minutes, within the plan's 45 minutes in all but over its 20 minutes for signoff on `sa_cross` with its faults. This 2-core figure is an estimate from the time of one core; it had not been run when this section was written.

## Not run

- On the extracted netlist the read and idle benches were run at the seven corners of the Crossings table and the offset bench at two crossings; the other crossings of the sizing report were run on the schematic only.
- The ramp bench was not run on the extracted netlist, so the sense-enable delay of the design file is the schematic's.
- No figure was separated by net or by device here; the sa_cross sizing report (Wiring seen by the sizing, Where the read energy goes) gives the wiring of each net and the read energy of each supply group of this cell.
- The first drawn cell and the probes on its netlist are not committed; their figures are given for the reasons above and named by their command only.
