# sa_cross layout study

`birsa layout sa_cross` draws the whole amplifier, the circuit variant `short_enable` of the sa_cross sizing report (Circuit variants), and signoff extracts it with wire resistance (`parasitics = "rc"`) and runs every row on the extracted netlist at the five locked corners and at the crossings kept in the configuration, with 40 fixed samples. This study gives the floorplan, the wiring of each signal net against its budget, how the sizes and the wiring were brought to agree, the rows on the schematic beside the extracted netlist, the offset, the read energy, the crossings of passives against transistors and the planted faults.

Runs named below:

- The extracted run: `signoff run signoff/sa_cross.toml` on this 8-core machine, on the tree of commit bc20b77 before it was committed, which differed from it in the `poly_spacing_cut` patch (Planted faults), `signoff/pending` and the comments of two test cases. Its `spec/values.csv` equals, value for value, that of an earlier `signoff run signoff/sa_cross.toml --only drawn,spec` of the same design.
- The schematic run: `signoff run build/sa_cross_schematic.toml --only spec` on the same tree, a copy of `signoff/sa_cross.toml` whose only change sets the layout of `sa_cross` aside (`layout = ""` in its `[[cell]]` table), so that every row runs on the schematic.
- The searches of Closing the loop: `birsa size sa_cross --bitline-cap 0.3p --precharge 0.5 --yield-sigma 3 --read-current 50u --circuit short_enable` with the start files named there, each into a scratch design file, and `signoff run signoff/sa_cross.toml --only drawn,spec` on the drawing of each of the three attempts, all outside CI on the trees that led to commit bc20b77.
- The Monte Carlo, the passives probe and the faults' probe, each outside CI on the same tree, with the commands given in their sections.

## The cell

![Layout of sa_cross](sa_cross-layout.png)

The picture is written by `birsa plot-layout sa_cross` from `build/gds/sa_cross.gds`, with the latch cells flattened into it. It shows diffusion (green), poly (red), li1, met1, met2 and met3, the n-wells in pale yellow, and the port labels.

| Figure | Value | Source |
|---|---|---|
| Width | 14.0 µm, two columns of the 7.0 µm bitcell pitch | signoff's `sa_cross.width_um`, the `width` row (met, at its limit) |
| Height | 32.09 µm | the area over the width |
| Area | 449.26 µm² against 500 µm² | signoff's `sa_cross.area_um2`, the `area` row (10.1 % of margin) |
| Input pair cell | 47.476 µm², 9.13 µm wide | signoff's `sa_cross_pair` figures |
| Load pair cell | 100.45 µm², 12.78 µm wide | signoff's `sa_cross_load` figures |
| Wiring between signal nets and to the rails | 84.0 fF | `birsa wiring sa_cross` of the extracted run's netlist, the rails' own capacitance between them left out |
| n-wells | two: the load pair's, and the pMOS rows' | the picture |

From the bottom: the VSS rail in met1; an nMOS row with each output inverter's nMOS, each NAND gate's nMOS pair in one diffusion, and the SAE inverter's nMOS in the middle; the channels of that row and of the pMOS row above it, which meet; the pMOS row with the same devices in pMOS; a tap strip that ties the pMOS rows' well to VDD; a pMOS row with the transmission gates' TP1 and TP2 and the head, two fingers about the centre line; an nMOS row with TN1 and TN2 and the foot, two fingers about the centre line; the input pair in its p+ ring; and directly above it the load pair, whose n+ ring rests on the VDD rail. Q and QB are therefore short straps from the input pair's drains to the load pair's, the SAE inverter stands in the logic rows beside the NAND gates that SAE also drives, with SAEB taken up to the head and the gates' nMOS on lanes about the centre line, and each NAND gate stands under the lane of the latch node that it reads. Each row feeds a channel of horizontal met2 tracks beside it, and vertical met3 lanes join the channels and land on the latch cells' tracks. Only BL, Q, F, H and VDD and their mirror images pass a latch cell.

BL and BLB are met3 pins on the top edge at x = 3.5 and 10.5 µm, 7.0 µm apart, DOUT a met3 pin on the bottom edge, SAE a met2 pin on the left side, and VDD and VSS run along the top and bottom edges in met1, the whole width, so that cells abut.

Every device of the Q side has its mirror image on the QB side about the vertical centre line, in the same layer, and the foot and the head are each two fingers about it: `test_latch_nodes_and_bitlines_run_on_mirror_images`, `test_latch_lanes_have_mirrored_neighbours` and `test_no_enable_lane_runs_beside_a_latch_lane` hold the drawing. The generator now moves a transmission gate outward where the foot between the two gates needs the room, so that every foot that the sizing may try, among them the one of the `tail_shrunk` fault, can be drawn.

## Wiring against the budget

`birsa check wiring sa_cross` compared the extracted run's netlist with `design/sa_cross.wiring.toml`, the wiring that the sizing saw, and passed: 85 pairs of nets, none more than 20 % or 1 fF off, the largest relative change +52.7 % on QB to XBM (0.034 against 0.022 fF), the worst lopsided net VDD (3.868 fF to Q against 3.838 fF to QB, 0.030 fF apart against the 0.05 fF limit), and Q's and QB's totals 25.079 and 25.065 fF, 0.014 fF apart against 0.1 fF. The wiring file is the extraction of the earlier design's drawing in this floorplan (Closing the loop), written by `birsa wiring sa_cross` on the tree of commit ebf4486 with this issue's generators and design file uncommitted, as its header says.

Each signal net's wiring, with every other net and the rails counted, against the plan's budget (architecture, Energy and wiring):

| Net | Wiring file (fF) | Extracted run (fF) | Budget (fF) | Over the budget |
|---|---|---|---|---|
| Q | 24.39 | 25.08 | 14, with the latch cells | 1.79 times |
| QB | 24.36 | 25.07 | 14, with the latch cells | 1.79 times |
| SAE | 17.53 | 17.58 | 3 | 5.9 times |
| SAEB | 11.40 | 11.69 | 3 | 3.9 times |
| H | 11.24 | 12.29 | 3 | 4.1 times |
| F | 6.94 | 7.03 | 3 | 2.3 times |
| X | 4.91 | 5.00 | 3 | 1.7 times |
| XB | 4.87 | 4.96 | 3 | 1.7 times |
| DOUT | 4.39 | 4.39 | 3 | 1.5 times |
| DOUTB | 4.32 | 4.33 | 3 | 1.4 times |
| XM, XBM | 0.23 | 0.33 | 0.2, the series node of a gate | 1.7 times |
| BL, BLB | 3.84 | 4.18 | none | |

The extracted figures are from the extracted run's netlist (`birsa wiring sa_cross --netlist build/extracted/sa_cross.spice --out FILE`, outside the repository). No signal net keeps within its budget. Q and QB carry most of their wiring inside the latch cells, whose eight load fingers of 1.6 µm and the input pair's drains and ring make up the larger part; the straps between the cells are short. SAE reaches the foot, both transmission gates' pMOS, both NAND gates and the SAE inverter on lanes at both sides of the cell, and H reaches the load pair's sources across its whole width. The misses stand in `signoff/pending` under `birsa:sizing:wiring`; the rows are judged on the extracted netlist, which carries all of it.

## Closing the loop

The sizing lays the capacitors of `design/sa_cross.wiring.toml` over the schematic in every deck, so a design is sized for the wiring that its own drawing must then have. Four searches were run on the committed wiring file, the extraction of the drawing of the previous design file (a search on the wiring of an earlier drawing, 71.4 fF in all). Each sized every role listed in its start file, from nominal runs at every corner of the rows:

| Search | Start | Result | Read energy, ff_125C_3v63, 500 ps, with the wiring (pJ) | Nominal delay, worst corner (ns) | Designs evaluated, time on 8 cores |
|---|---|---|---|---|---|
| A | the variant study's sizes, foot 2 × 0.42 / 0.5 µm | pair 4 × 0.42 / 0.7, load 8 × 1.6 / 0.6, foot 2 × 0.42 / 1.5, enable_p 0.42 | 1.529 | 2.012 | 355, 1,300 s |
| B, the design's | the previous design's sizes | pair 4 × 0.42 / 0.7, load 8 × 1.6 / 0.6, foot 2 × 0.42 / 0.5, gate_n 1.0, enable_p 0.42 | 1.620 | 1.647 | 128, 1,037 s |
| C | B's choice with enable_p held at 1.0 | pair 4 × 0.7 / 0.8, load 8 × 2.0 / 0.7 | 1.729 | 1.720 | 278, 1,002 s |
| D | the previous design's sizes with enable_p held at 1.0 | as B, but load 8 × 2.0 / 0.6 and nand_p 0.7 | 1.692 | 1.759 | 118, 969 s |

Sizes in µm, W/L a finger, one finger where no count is given. In search A's foot sweep no foot met the 2 ns delay row nominally (2.012 to 3.695 ns), 25 of the 30 over 3 ns, where DOUT rose in the read of a zero and fell only after SAE; its choice is slower than B's. The previous design itself, on this wiring, read the zero that follows a one wrongly at `ss_125C_2v97`, both on the back-annotated schematic (glitch 99.8 %) and on its extracted netlist, in all 40 samples (a partial `signoff run --only drawn,spec` of its drawing, stopped after the read bench's five locked corners at 100 ps; 8 of 40 at `ss_n40C_2v97`). A probe of that netlist at `ss_125C_2v97` without mismatch (`signoff sim signoff/sa_cross.toml read --corner ss_125C_2v97 --samples 0`, with the latch nodes printed in a copy of its deck) showed why: 0.1 ns before the second read, Q and QB still stood at 1.527 and 1.457 V against bitlines of 1.436 and 1.534 V. After SAE fell, SAEB stood at 0.83 V 0.4 ns later, so the head stayed on while the transmission gates joined the latch nodes to the bitlines again, and the charge of Q, QB, H and the load pair went back through the gates too slowly for the next read.

Search B's design, drawn and extracted, passed `birsa check wiring` against the same wiring file, and its extracted run (`--only drawn,spec`, stopped after the five locked corners at 100 ps) met every row there but the read energy, save one sample of 40 at `ss_125C_2v97`: it read the zero wrongly (glitch 14.2 %, delay 2.457 ns), and two more gave 9.9 and 8.6 %. With the width of the SAE inverter's pMOS set to 1.0 µm in a copy of those three samples' decks, they gave 2.72, 2.72 and 2.73 %: SAEB then rises before the gates join the bitlines. The search judges nominal runs, so it cannot see a tail of samples; `design/sa_cross.chosen.toml` therefore takes search B's choice with `enable_p` at 1.0 µm and says so in its header. That is the design, and its extracted run below meets every row but those listed in `signoff/pending`.

Searches C and D, with `enable_p` held at 1.0 µm from the start, each went on to a larger load pair: the delay row's 25 % margin can't be met, so in each sweep the rows that give way keep only the sizes within 5 % of the best delay, and the search trades energy for a few picoseconds. Their drawings missed the wiring file by 1.15 fF between H and Q, over the 1 fF that `birsa check wiring` allows, and a fifth search (166 designs, 1,102 s), on the extraction of D's drawing, went on to an input pair of 8 × 0.8 / 0.6 µm and 1.743 pJ. The loop was closed at search B's design, with one size held, not at a fixed point of the search: the design's extraction agrees with the wiring that sized it, as the check holds on every CI run, but the search run again on that wiring does not return the same sizes. `signoff/pending` keeps that in `birsa:sizing:wiring`.

CI does not run the search (`make search`), which took 16 to 22 minutes on 8 cores in these searches, and 20 to 24 minutes with the joint pair step that came later (sa_cross sizing report, Joint pair step). `make` measures the chosen sizes again from `design/sa_cross.chosen.toml` (the offset sensitivities, the rows and the sense-enable delay, in 51 s on 8 cores), and signoff's `rebuilt` check holds the result to `design/sa_cross.toml`.

## Rows on the schematic and on the extracted netlist

The table below was written by `make layout-study` (`birsa study --compare`) from the values of the schematic run and the extracted run, and copied here unchanged. Each line is one row at one corner, 40 samples. The delay figures are for 10 fF on the DOUT pin, the read bench's load, beside DOUT's own wiring in the extracted netlist; more load adds delay.

Generated by 'birsa study --compare'. Schematic: signoff run build/sa_cross_schematic.toml --only spec on the tree of commit bc20b77. Extracted: signoff run signoff/sa_cross.toml on the tree of commit bc20b77, before its poly_spacing_cut patch. Do not edit.

Each figure is the worst of its run at that corner, the one with the least margin. The change is the extracted figure less the schematic's, and for a row bounded on both sides the change of its magnitude.

| Row | Limit | Unit | Corner | Schematic | Extracted | Change | Margin extracted |
|---|---|---|---|---|---|---|---|
| offset | at least -35, at most 35 | mV | tt_025C_3v30 | -22.66 | -23.7 | +1.037 | 32.29 % |
| offset | at least -35, at most 35 | mV | ss_125C_2v97 | -22.22 | -24.32 | +2.096 | 30.51 % |
| offset | at least -35, at most 35 | mV | ss_n40C_2v97 | -22.79 | -22.95 | +0.1639 | 34.42 % |
| offset | at least -35, at most 35 | mV | ff_n40C_3v63 | -23.51 | -23.87 | +0.3643 | 31.80 % |
| offset | at least -35, at most 35 | mV | ff_125C_3v63 | 22.7 | -24.51 | +1.81 | 29.96 % |
| delay | at most 2 | ns | tt_025C_3v30 | 0.5536 | 1.164 | +0.6108 | 41.78 % |
| delay | at most 2 | ns | ss_125C_2v97 | 0.8392 | 1.792 | +0.9532 | 10.38 % |
| delay | at most 2 | ns | ss_n40C_2v97 | 0.6273 | 1.355 | +0.7277 | 32.25 % |
| delay | at most 2 | ns | ff_n40C_3v63 | 0.3938 | 0.8181 | +0.4243 | 59.10 % |
| delay | at most 2 | ns | ff_125C_3v63 | 0.5434 | 1.121 | +0.5778 | 43.94 % |
| kickback | at most 20 | mV | tt_025C_3v30 | 3.54 | 6.569 | +3.029 | 67.16 % |
| kickback | at most 20 | mV | ss_125C_2v97 | 3.004 | 5.733 | +2.729 | 71.34 % |
| kickback | at most 20 | mV | ss_n40C_2v97 | 2.8 | 5.746 | +2.946 | 71.27 % |
| kickback | at most 20 | mV | ff_n40C_3v63 | 4.575 | 7.321 | +2.746 | 63.39 % |
| kickback | at most 20 | mV | ff_125C_3v63 | 4.614 | 7.227 | +2.613 | 63.86 % |
| disabled_current | at most 10 | nA | tt_025C_3v30 | 0.08259 | 0.08291 | +0.0003261 | 99.17 % |
| disabled_current | at most 10 | nA | ss_125C_2v97 | 0.4852 | 0.5607 | +0.07555 | 94.39 % |
| disabled_current | at most 10 | nA | ss_n40C_2v97 | 0.06071 | 0.06031 | -0.0004075 | 99.40 % |
| disabled_current | at most 10 | nA | ff_n40C_3v63 | 0.07849 | 0.07816 | -0.0003289 | 99.22 % |
| disabled_current | at most 10 | nA | ff_125C_3v63 | 2.912 | 3.135 | +0.2231 | 68.65 % |
| energy | at most 1 | pJ | tt_025C_3v30 | 0.6687 | 1.173 | +0.5044 | -17.30 % (missed) |
| energy | at most 1 | pJ | ss_125C_2v97 | 0.4916 | 0.8395 | +0.3479 | 16.05 % |
| energy | at most 1 | pJ | ss_n40C_2v97 | 0.4394 | 0.7926 | +0.3532 | 20.74 % |
| energy | at most 1 | pJ | ff_n40C_3v63 | 0.8526 | 1.573 | +0.7201 | -57.27 % (missed) |
| energy | at most 1 | pJ | ff_125C_3v63 | 0.9722 | 1.677 | +0.7043 | -67.65 % (missed) |
| swing_6sigma (stretch) | at most 10 | mV | tt_025C_3v30 | 7.487 | 7.722 | +0.2351 | 22.78 % |
| swing_6sigma (stretch) | at most 10 | mV | ss_125C_2v97 | 7.326 | 7.584 | +0.2576 | 24.16 % |
| swing_6sigma (stretch) | at most 10 | mV | ss_n40C_2v97 | 7.486 | 7.563 | +0.0766 | 24.37 % |
| swing_6sigma (stretch) | at most 10 | mV | ff_n40C_3v63 | 7.749 | 7.929 | +0.18 | 20.71 % |
| swing_6sigma (stretch) | at most 10 | mV | ff_125C_3v63 | 7.565 | 7.945 | +0.3803 | 20.55 % |
| glitch | at most 10 | % | tt_025C_3v30 | 0.585 | 2.211 | +1.626 | 77.89 % |
| glitch | at most 10 | % | ss_125C_2v97 | 0.6358 | 2.845 | +2.209 | 71.55 % |
| glitch | at most 10 | % | ss_n40C_2v97 | 0.3477 | 2.192 | +1.844 | 78.08 % |
| glitch | at most 10 | % | ff_n40C_3v63 | 0.655 | 1.688 | +1.033 | 83.12 % |
| glitch | at most 10 | % | ff_125C_3v63 | 5.372 | 3.338 | -2.035 | 66.62 % |
| offset_slow_sae | at least -35, at most 35 | mV | tt_025C_3v30 | -25.36 | -25.27 | -0.09247 | 27.80 % |
| offset_slow_sae | at least -35, at most 35 | mV | ss_125C_2v97 | -23.56 | 24.99 | +1.429 | 28.60 % |
| offset_slow_sae | at least -35, at most 35 | mV | ss_n40C_2v97 | -23.71 | -23.02 | -0.6898 | 34.22 % |
| offset_slow_sae | at least -35, at most 35 | mV | ff_n40C_3v63 | -28.57 | 27.04 | -1.533 | 22.74 % |
| offset_slow_sae | at least -35, at most 35 | mV | ff_125C_3v63 | -26.6 | -27.16 | +0.5605 | 22.39 % |
| delay_slow_sae | at most 2 | ns | tt_025C_3v30 | 0.5695 | 1.217 | +0.6472 | 39.16 % |
| delay_slow_sae | at most 2 | ns | ss_125C_2v97 | 0.8731 | 1.853 | +0.9799 | 7.35 % |
| delay_slow_sae | at most 2 | ns | ss_n40C_2v97 | 0.6552 | 1.415 | +0.7599 | 29.25 % |
| delay_slow_sae | at most 2 | ns | ff_n40C_3v63 | 0.3976 | 0.8572 | +0.4595 | 57.14 % |
| delay_slow_sae | at most 2 | ns | ff_125C_3v63 | 0.5557 | 1.163 | +0.6074 | 41.85 % |
| kickback_slow_sae | at most 20 | mV | tt_025C_3v30 | 4.659 | 5.905 | +1.246 | 70.48 % |
| kickback_slow_sae | at most 20 | mV | ss_125C_2v97 | 3.168 | 6.025 | +2.857 | 69.87 % |
| kickback_slow_sae | at most 20 | mV | ss_n40C_2v97 | 2.769 | 6.408 | +3.64 | 67.96 % |
| kickback_slow_sae | at most 20 | mV | ff_n40C_3v63 | 7.989 | 9.153 | +1.164 | 54.24 % |
| kickback_slow_sae | at most 20 | mV | ff_125C_3v63 | 7.63 | 8.904 | +1.273 | 55.48 % |
| energy_slow_sae | at most 1 | pJ | tt_025C_3v30 | 0.6932 | 1.185 | +0.4913 | -18.45 % (missed) |
| energy_slow_sae | at most 1 | pJ | ss_125C_2v97 | 0.5023 | 0.8359 | +0.3336 | 16.41 % |
| energy_slow_sae | at most 1 | pJ | ss_n40C_2v97 | 0.4501 | 0.7899 | +0.3399 | 21.01 % |
| energy_slow_sae | at most 1 | pJ | ff_n40C_3v63 | 0.9077 | 1.615 | +0.7073 | -61.50 % (missed) |
| energy_slow_sae | at most 1 | pJ | ff_125C_3v63 | 1.024 | 1.719 | +0.695 | -71.89 % (missed) |
| glitch_slow_sae | at most 10 | % | tt_025C_3v30 | 0.4952 | 0.5825 | +0.0873 | 94.17 % |
| glitch_slow_sae | at most 10 | % | ss_125C_2v97 | 0.5919 | 0.9389 | +0.347 | 90.61 % |
| glitch_slow_sae | at most 10 | % | ss_n40C_2v97 | 0.2814 | 0.4904 | +0.209 | 95.10 % |
| glitch_slow_sae | at most 10 | % | ff_n40C_3v63 | 0.4575 | 0.7279 | +0.2704 | 92.72 % |
| glitch_slow_sae | at most 10 | % | ff_125C_3v63 | 3.502 | 2.967 | -0.5352 | 70.33 % |
| offset_at_crossing | at least -35, at most 35 | mV | sf_n40C_3v63 | -24.21 | -24.51 | +0.2995 | 29.98 % |
| kickback_at_crossing | at most 20 | mV | fs_125C_3v63 | 3.586 | 7.355 | +3.768 | 63.23 % |
| disabled_current_at_crossing | at most 10 | nA | sf_125C_3v63 | 5.882 | 6.341 | +0.4592 | 36.59 % |
| delay_at_crossing | at most 2 | ns | fs_125C_2v97 | 0.7457 | 2.915 | +2.169 | -45.75 % (missed) |
| delay_slow_sae_at_crossing | at most 2 | ns | fs_125C_2v97 | 0.7903 | 2.835 | +2.045 | -41.75 % (missed) |
| offset_slow_sae_at_crossing | at least -35, at most 35 | mV | fs_125C_2v97 | -21.35 | -23.74 | +2.386 | 32.17 % |
| energy_at_crossing | at most 1 | pJ | fs_125C_2v97 | 0.5176 | 1.076 | +0.5586 | -7.63 % (missed) |
| energy_at_crossing | at most 1 | pJ | fs_125C_3v63 | 0.9099 | 1.546 | +0.6366 | -54.65 % (missed) |
| energy_at_crossing | at most 1 | pJ | sf_125C_3v63 | 0.934 | 1.611 | +0.6773 | -61.13 % (missed) |
| energy_slow_sae_at_crossing | at most 1 | pJ | fs_125C_2v97 | 0.5326 | 1.042 | +0.509 | -4.17 % (missed) |
| energy_slow_sae_at_crossing | at most 1 | pJ | sf_125C_3v63 | 0.9749 | 1.651 | +0.6761 | -65.10 % (missed) |
| glitch_at_crossing | at most 10 | % | sf_125C_3v63 | 5.43 | 3.684 | -1.746 | 63.16 % |
| glitch_slow_sae_at_crossing | at most 10 | % | sf_125C_3v63 | 3.833 | 3.644 | -0.1896 | 63.56 % |

On the schematic every row is met but the read energy with 500 ps edges at `ff_125C_3v63` (1.024 pJ). Extraction adds 0.50 to 0.72 pJ of read energy at every corner, 0.4 to 0.65 ns of delay at the typical and fast corners and 0.7 to 1.0 ns at the slow ones, and 2.2 ns at the crossing `fs_125C_2v97`, where 4 of 40 samples read wrongly; the worst offset moves by at most 2.4 mV.

## Offset

The extracted mean offset (the middle of mean - 3 sigma and mean + 3 sigma in the values of the extracted run) and sigma at every corner:

| Corner | Mean, 100 ps (mV) | Sigma, 100 ps (mV) | Mean, 500 ps (mV) | Sigma, 500 ps (mV) |
|---|---|---|---|---|
| tt_025C_3v30 | -0.53 | 7.72 | -0.74 | 8.17 |
| ss_125C_2v97 | -1.57 | 7.58 | +1.80 | 7.73 |
| ss_n40C_2v97 | -0.27 | 7.56 | -0.01 | 7.67 |
| ff_n40C_3v63 | -0.08 | 7.93 | +0.16 | 8.96 |
| ff_125C_3v63 | -0.68 | 7.95 | -1.33 | 8.61 |
| sf_n40C_3v63 | -0.11 | 8.13 | | |
| fs_125C_2v97 | | | -1.95 | 7.26 |

Every mean is within 2 mV of zero, against +26.9 and +72.7 mV at `ss_125C_2v97` in the previous floorplan. The nominal mean at the slow hot corner is set by the balance of foot and head, not by coupling: a nominal offset search of the sizing's own deck (`birsa.sizing.offset.sensitivities`, outside CI) on the previous design's sizes and this floorplan's wiring gave -6.4 mV at `ss_125C_2v97` with the foot at 2 × 0.42 / 1.0 µm, +3.1 mV at 2 × 0.42 / 0.5 µm and -22.1 mV with the head in four fingers, while 10 fF more on DOUTB moved it by less than 0.1 mV. The worst offset of the rows is -27.16 mV at `ff_125C_3v63` with 500 ps edges, 22 % under the 35 mV row, short of the 25 % aim by 0.9 mV.

A 200-sample Monte Carlo on the extracted netlist at `ff_125C_3v63`, the corner of the worst offset of the rows, with seeds 3001 to 3200, which neither signoff's 40 samples nor the sizing report's Monte Carlo (seeds 1001 to 1200) use: `birsa montecarlo sa_cross --corner ff_125C_3v63 --samples 200 --first-seed 3001 --netlist FILE`, outside CI, with FILE a copy of the extracted run's netlist (2,030 s on 8 cores, shared with other runs):

| SAE edges | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) | Against the 35 mV row | Against the sizing's 26.25 mV target |
|---|---|---|---|---|---|---|
| 100 ps | -1.95 | 7.45 | -24.31 | 20.40 | met, 31 % of margin | met |
| 500 ps | -2.77 | 8.07 | -26.98 | 21.44 | met, 23 % of margin | 0.73 mV over |

The 200 samples give a sigma 6 % and 6 % under the 40 samples' 7.95 and 8.61 mV at that corner, and a mean 1.3 and 1.4 mV further from zero. With 500 ps edges mean plus 3 sigma is 0.73 mV over the sizing's target of 75 % of the row; the row itself holds with 23 % of margin, 2 points short of the 25 % aim.

## Read energy

The read energy misses its 1 pJ row at every corner but the slow ones: worst 1.677 pJ at `ff_125C_3v63` with 100 ps edges and 1.719 pJ with 500 ps edges (the extracted run), 1.611 and 1.651 pJ at the crossing `sf_125C_3v63`. Three attempts, each sized, drawn and extracted, against the plan's aim of 0.9 pJ:

| Attempt | Drawing | Worst read energy on the extracted netlist, ff_125C_3v63 (pJ) | Other rows | Run |
|---|---|---|---|---|
| 1 | The previous floorplan, with four rows of logic between the latch pairs | 2.36 at 100 ps, 2.40 at 500 ps | delay and offset missed at `ss_125C_2v97` | the CI run of commit ebf4486, as `signoff/pending` gave it |
| 2 | This floorplan, the previous design's sizes | 1.558 at 100 ps | the read of a zero wrong in 40 of 40 samples at `ss_125C_2v97` | `signoff run --only drawn,spec`, stopped after the locked corners at 100 ps |
| 3 | This floorplan, search B's sizes with `enable_p` at 1.0 µm (the design) | 1.677 at 100 ps, 1.719 at 500 ps | every row met but those listed | the extracted run |

The best figure that meets the other rows is the design's, 1.719 pJ. The split of its read energy by supply group, `birsa energy sa_cross --corner ff_125C_3v63 --tedge 500p`, nominal, on the back-annotated schematic (1.626 pJ, 5.4 % under the extracted worst of 40) and on the schematic alone (`--no-wiring`):

| Supply group | With the wiring (pJ) | Schematic alone (pJ) |
|---|---|---|
| Enable inverter | 0.242 | 0.107 |
| Head and latch | 0.688 | 0.468 |
| Transmission gates | 0.000 | 0.000 |
| Output gates (NAND) | 0.421 | 0.236 |
| Output inverters | 0.284 | 0.188 |
| Wiring to VDD | -0.009 | |
| Sum | 1.626 | 0.998 |
| SAE driver, not in the sum | 0.420 | 0.148 |

The schematic alone already draws the whole row at the fast hot corner. The head and latch take the largest part: the load pair of 8 × 1.6 / 0.6 µm that the offset target asks for, at the input pair of 4 × 0.42 / 0.7 µm, puts about 9.6 µm² of gate on each latch node, 7.7 µm² of it the load device's, and each read swings both nodes and H by most of the supply. The NAND gates conduct while the latch nodes pass through VDD/2, and the output inverter drives DOUT's 10 fF and its own 2 µm pMOS. A smaller load pair would cost offset margin that the pair step does not give, and the wiring adds 0.63 pJ. The row stays open in `signoff/pending` with this figure, as the plan allows after three attempts.

## Passives against transistors

signoff's res and cap corners choose the kit's resistor and capacitor model sections, while the wiring that it extracts keeps one R and C at every corner, so the crossing of passives against transistors can't be run through signoff for this cell, and `signoff/pending` keeps it open with a reason that starts with 'tool:'. `birsa passives sa_cross --netlist build/extracted/sa_cross.spice --out-dir DIR`, outside CI, stands in: it writes two copies of the extracted run's netlist, low with each layer's wiring at the kit's minimum figures and high at its maximum ones, and a signoff configuration for each. The figures are the kit's own: the sheet resistance of each routing layer and the resistance of each cut in the minimum, nominal and maximum technology LEF of the kit's high-density cells, the capacitances of the minimum, nominal and maximum OpenRCX rules, and for poly, the contacts to diffusion and poly, diffusion and the wells, whose figures neither holds, the ratio of the same line in the corner styles ngspice(lrlc) and ngspice(hrhc) of the kit's Magic tech file. Each of Magic's resistors is split among the tech file's lines by extracting the cell again with each line changed by 2 %, and each capacitor is scaled as the capacitance between its two nets in an extraction with every capacitance line at its factor.

The probe gave back the given netlist at the nominal figures within 5e-6 in every resistor and every capacitance between two nets. The factors run from 0.72 to 1.33 for li1, 0.84 to 1.16 for met1 and met2, 0.81 to 1.19 for met3, and 0.15 to 3.33 for the cuts; the capacitance of the metal layers moves by 0.84 to 1.20. Over the extracted run's netlist, the median resistor took 0.63 low and 1.36 high, set by the contacts, and the median capacitor 0.87 low and 1.05 high; 0.64 % of the capacitance, with no line of its own, took the bound. A first run stopped: with li1's or met1's line changed by 2 % or 0.5 %, Magic numbered the nodes of the VSS mesh otherwise, so the resistors could not be found again by their place in the list. Each is now found again by its two nodes, and one that a run lacks takes the bound whole (none did in the run below).

The read and idle benches were run on both copies with 40 samples, `signoff sim DIR/sa_cross_low.toml read|idle --corner ss_125C_2v97,ss_n40C_2v97 --samples 40` and `signoff sim DIR/sa_cross_high.toml read|idle --corner ff_n40C_3v63,ff_125C_3v63 --samples 40`, which run every row of each bench, so the read at both SAE edges. The worst of 80 values of each row, against the extracted run at the same corners:

| Side, corners | Delay (ns) | Kickback (mV) | Energy (pJ) | Glitch (%) | Disabled current (nA) |
|---|---|---|---|---|---|
| Low R and C, ss_125C_2v97 and ss_n40C_2v97 | 1.661 / 1.721 | 5.35 / 5.30 | 0.803 / 0.801 | 2.48 / 0.73 | 0.561 |
| As extracted, the same corners | 1.792 / 1.853 | 5.75 / 6.41 | 0.840 / 0.836 | 2.85 / 0.94 | 0.561 |
| High R and C, ff_n40C_3v63 and ff_125C_3v63 | 1.147 / 1.188 | 8.08 / 8.21 | 1.703 / 1.744 | 4.06 / 3.67 | 3.135 |
| As extracted, the same corners | 1.121 / 1.163 | 7.32 / 9.15 | 1.677 / 1.719 | 3.34 / 2.97 | 3.135 |

Each pair of figures is 100 ps / 500 ps SAE edges. At the slow corners the low wiring reads 0.13 ns faster and draws less. At the fast corners the high wiring adds 0.026 pJ to the read energy, which misses its row either way, 0.8 mV of kickback at 100 ps (12 mV under the row) and 0.7 points of glitch; every other row keeps its margin, and the disabled current, an operating point, does not move. No case missed a row that the extracted run meets, so no new row or miss is listed. The slow corners with high R and C, the side on which the delay would move toward its row, were not run, as the plan names the crossings above.

## Planted faults

The six `[[fault]]` entries of `signoff/sa_cross.toml` are patches in `tests/faults/` that signoff's faults check plants in a copy of the project and rebuilds. The design now meets both rows that the plan names for the two spec faults on its extracted netlist, and the extracted run aimed both faults at them. In that run:

| Fault | Rebuilt with | Aimed at | Caught |
|---|---|---|---|
| `input_width_halved`, the two fingers of N1 in the input pair's top row with their gates on F | `make views` | `spec:offset` | -136.4 mV at 3 sigma at `ff_125C_3v63`, 9 of the 10 bounds over the row |
| `tail_shrunk`, every finger of the foot at the kit's minimum W and four times the design's L (2 × 0.42 / 2.0 µm) | `make views` | `spec:delay` | 3.375 ns at `ss_125C_2v97`, 80 of 200 reads over the row |
| `output_bitline_short`, a met3 piece from DOUT's lane to BL's | `make layout` | `lvs:sa_cross` | "the ports BL and DOUT are shorted" |
| `poly_spacing_cut`, a dummy gate 0.1 µm from the input pair's first gate | `make layout` | `drc:sa_cross_pair` | see below |
| `guard_ring_missing` | `make layout` | `make check-layout` | "no p+ guard ring" |
| `dummies_missing` | `make layout` | `make check-layout` | "no dummy" |

The extracted run counted 5 of 6: `poly_spacing_cut` moved the top row's left dummy, and with the input pair of this design that narrowed the pair cell, so the amplifier's QB lane missed the cell's track and the build failed, which signoff counts as no catch. The patch now moves the bottom row's left dummy, which leaves the cell's outline as it is; in a copy with it applied, `make layout` built and `signoff run signoff/sa_cross.toml --only drc` failed on poly.2 (0.21 µm poly spacing) among others. signoff simulates the whole row that a fault is aimed at: under `input_width_halved` the plan's `offset` row is 200 offset searches on the extracted netlist at 5.6 s of one core each, or more where the offset is large. `.ci/run` on a clean clone of commit bb95a19, with an empty HOME and held by `taskset` to 2 of this machine's cores, with the faults as above, was still in the faults check after 56 minutes, under `input_width_halved`, and was stopped. `input_width_halved` is therefore aimed at `offset_at_crossing`, the offset row at `sf_n40C_3v63`, 40 searches. The same CI run of that commit with only this change, on 2 other cores at the same time, took 2,943 s: the spec check 2,196 s and the faults check 588 s, with 6 of 6 caught, `input_width_halved` by -127.0 mV at 3 sigma at `sf_n40C_3v63` and `tail_shrunk` by 3.375 ns at `ss_125C_2v97`. `tail_shrunk` stays aimed at `delay`, 200 reads at 2.6 s of one core each.

`tail_shrunk` could not be drawn at first in this floorplan: its foot of 2 × 0.42 / 2.0 µm did not fit between the transmission gates at their own x, and the generator now moves them outward (The cell). Before the full run, `signoff sim signoff/sa_cross.toml read --corner ss_125C_2v97,tt_025C_3v30,sf_125C_3v63 --samples 4` in a copy with the patch applied gave delays up to 3.255 ns at `ss_125C_2v97`, 8 of 12 values over the row, and a glitch of 16 to 95 % at `sf_125C_3v63`. The fault no longer reads faster than the sized foot, as it did with a foot of one finger at 0.42 / 0.5 µm (finding E1), and `birsa:miss:fault_tail_shrunk_delay` is gone from `signoff/pending`.

## Simulation and CI time

The extracted run took 3,622 s on this 8-core machine, its spec check 2,076 s and its faults check 1,542 s of it, while the Monte Carlo, the passives probe and the schematic run shared the cores, so those times are longer than the run's alone. Each of its runs, timed from its deck to its log under that load, took 22.4 s on average for the 480 offset searches, 8.8 s for the 600 read transients and 1.8 s for the 240 operating points. The CI run on 2 cores is in Planted faults above: 2,943 s, 49 minutes, under the plan's hard limit of 60 minutes but over its budget of 45 minutes in all and of 20 minutes for signoff on `sa_cross` with its faults (the spec check alone took 37 minutes).

The drawn cell's extraction holds 1,181 resistors and 290 capacitors, against 934 resistors in the previous floorplan.

The offset bench now steps at 50 ps at most within each trial, where it stepped at 10 ps, because the offset searches on the extracted netlist are the largest part of the spec check and `sa_mirror`'s run had to fit beside it. We ran `signoff sim signoff/sa_cross.toml offset` on the extracted netlist with the 50 ps step at `ss_125C_2v97` and `ff_125C_3v63`, 40 samples at both SAE edges, and set it beside the CI run of bb95a19. Every 3-sigma bound moved by 0.1 mV or less (0.095 mV at most, at `ff_125C_3v63`), which is the search's own resolution, and the sigma by 0.02 mV or less. Ten of those searches, run again with either step under the same load, took 11.4 s against 20.4 s on average. The sizing measures the chosen sizes with the same bench, so `design/sa_cross.toml` was written again with it, and its hand sigmas moved by 0.05 mV or less.

## Not run

- The search was not run to a fixed point: the design is search B's choice with one size held, and searches C, D and a fifth moved on to larger devices (Closing the loop).
- The ramp bench was not run on the extracted netlist; the sense-enable delay of the design file is that of the back-annotated schematic.
- The circuit variants were not ranked again on the extraction of the drawn variant; only the drawn variant was sized on its extraction.
- Searches A, C and D, the fifth search and attempt 2 are not committed; their figures are given for the reasons above and named by their command.
