# sa_cross sizing report

The drawn `sa_cross` is the circuit variant `short_enable` (Circuit variants, below), in the floorplan of the sa_cross layout study. Its sizes are those of `design/sa_cross.chosen.toml`: an input pair of 4 fingers of 0.42/0.7 µm a device, a load pair of 8 fingers of 1.6/0.6 µm, transmission gates of 1.0/0.5 (nMOS) and 0.42/0.5 µm (pMOS), a foot and a head of 2 fingers of 0.42/0.5 µm, an SAE inverter of 1.0/0.5 (nMOS) and 1.0/0.5 µm (pMOS), NAND gates of 1.0/0.5 (nMOS) and 0.5/0.5 µm (pMOS), and output inverters of 0.42/0.5 (nMOS) and 2.0/0.5 µm (pMOS). Every role but the SAE inverter's pMOS was chosen by a search of every role (`make search`) on the wiring file of the drawn cell's own extraction; that pMOS stands at 1.0 µm against the search's 0.42 µm, for a tail of mismatch samples that the search's nominal runs do not see. The layout study (Closing the loop) gives the searches, why this one was taken, and the rows on the extracted netlist.

`make` does not search: it measures the chosen sizes again from `design/sa_cross.chosen.toml`, which sizes no role, and writes the offset sensitivities, the rows and the sense-enable delay with the extracted wiring into `build/design/sa_cross.toml`, which `make design` copies to `design/sa_cross.toml`. The search's own record, with the sweeps of its last pass, is `design/sa_cross.search.toml`. The earlier sizings are kept below, where they explain the variant study and the sizing step.

The design file (`design/sa_cross.toml`, written by `make` and `make design` and committed at e69c4f2, unchanged at 69b7071) gives for the chosen sizes, nominal, with the wiring: mean plus 3 hand sigma 24.77 mV against the 26.25 mV target, the read energy at `ff_125C_3v63` 1.584 pJ with 100 ps and 1.625 pJ with 500 ps edges, a worst nominal delay of 1.589 ns (1.650 ns with 500 ps edges) with the read bench's 10 fF on DOUT, over the 1.5 ns that 25 % of margin leaves under the 2 ns row, and a sense-enable delay of 1.426 ns at `fs_125C_2v97`. The search's record (`design/sa_cross.search.toml`), with `enable_p` at 0.42 µm and the offset bench's earlier 10 ps step, gives 24.65 mV, 1.592 pJ and 1.620 pJ for the same figures.

Runs named below:

- The search: `birsa size sa_cross --bitline-cap 0.3p --precharge 0.5 --yield-sigma 3 --read-current 50u --circuit short_enable --out FILE --chosen FILE` from `design/sa_cross.start.toml` with `design/sa_cross.wiring.toml`, outside CI, on the tree that led to commit bc20b77; its record is `design/sa_cross.search.toml`.
- The design file of the drawn cell: `make` and `make design`, which measure `design/sa_cross.chosen.toml` again, first on the same tree and again at commit e69c4f2, after the offset bench's step went from 10 to 50 ps (sa_cross layout study, Simulation and CI time). `design/sa_cross.toml` as committed at e69c4f2, and unchanged at 69b7071, gives every figure below that names the design file without a commit.
- The energy split of the drawn cell: `birsa energy sa_cross --corner ff_125C_3v63 --tedge 500p [--no-wiring]` on the tree that led to commit bc20b77 (sa_cross layout study, Read energy).
- For the sections from Wiring seen by the sizing to Circuit variants, the design file, the extracted reads, the energy split and the variant study of commit 65476ff, the tree of the previous drawing, with its own wiring file; for the sections from Mismatch fit on that say so, the sizings of commit 6b742c5 and its schematic run.

## Wiring seen by the sizing

This section and the next two give the previous drawing of commit 65476ff, whose wiring file then held its own extraction.


`birsa wiring sa_cross` reads the netlist that `signoff extract` writes for the drawn cell, sums the capacitance between each pair of nets over the pieces of each net (`NET__*`), merges the pieces of the rails, and leaves out the 31.6 fF between VDD and VSS. `design/sa_cross.wiring.toml` holds 112 pairs of nets and 95.0 fF, which with the rails' 31.6 fF is signoff's 126.6 fF. Each net's total, with the rails' share of each net counted on the net:

| Net | Q | QB | SAEB | SAE | SAED | H | X | XB | F | SAEDB | BL | BLB | DOUT | DOUTB | XM | XBM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Wiring (fF) | 23.18 | 23.16 | 17.61 | 15.92 | 12.78 | 7.94 | 7.03 | 7.03 | 6.82 | 6.76 | 5.16 | 5.11 | 5.06 | 3.01 | 0.13 | 0.13 |

One straight wire was extracted and compared with a hand figure, as `test_one_met1_wire_against_the_kit_figures` does on every run: a met1 wire 0.14 µm wide and 20 µm long, drawn alone and extracted by `signoff extract`, has 1.7063 fF to the substrate. Its area times 25.78 aF/µm² plus its perimeter times 40.57 aF/µm, the met1 figures of the technology LEF of the kit's high-density cells (LAYER met1, CAPACITANCE CPERSQDIST and EDGECAPACITANCE), gives 1.7062 fF. Magic's extraction rules hold the same two figures, so the comparison holds our reading of the netlist, its units and the sums, not Magic's calibration.

Every deck of the sizing step adds these capacitors to the schematic of `sa_cross` (`Cwire_A_B A B value`), and refuses a wiring file that names a net the circuit does not hold. The back-annotated schematic against the extracted netlist, nominal, without mismatch:

| Figure | Back-annotated schematic | Extracted netlist | Difference |
|---|---|---|---|
| Read energy at `ff_125C_3v63`, 500 ps edges (pJ) | 2.300 | 2.378 | -3.3 % |
| Delay at `ff_125C_3v63`, 500 ps edges (ns) | 1.568 | 1.664 | -5.8 % |
| Read energy at `ss_125C_2v97`, 100 ps edges (pJ) | 1.279 | 1.326 | -3.5 % |
| Delay at `ss_125C_2v97`, 100 ps edges (ns) | 2.332 | 2.558 | -8.8 % |

Both stay within 10 %. The back-annotated schematic reads low and fast, because its devices carry no drain and source areas, so it has no junction capacitance, and because lumped capacitors leave out the wire resistance into the latch nodes. The schematic alone draws 0.960 pJ at `ff_125C_3v63` with 500 ps edges (`birsa energy ... --no-wiring`).

An estimate file stands in for a circuit that has not been drawn (`birsa wiring sa_cross --estimate --circuit NAME`). It lists every signal net at its wiring budget, all of it to VSS: Q and QB 14 fF with the latch cells, the series nodes of a gate 0.2 fF, every other net 3 fF. It has no coupling between signal nets, so it cannot show the kickback and the offset that an enable net's coupling onto a floating latch node gives. Those wait for the extraction of the drawn variant.

## Where the read energy goes

`birsa energy` gives each group of devices its own supply through a 0 V source, in a copy of the back-annotated schematic, and splits the larger read's energy by group. The read of a one drew more in every case. The groups add up to the bench's `energy_pj` within 0.05 %.

| Supply group | `ff_125C_3v63`, 500 ps, schematic (pJ) | `ff_125C_3v63`, 500 ps, with the wiring (pJ) | `ss_125C_2v97`, 100 ps, schematic (pJ) | `ss_125C_2v97`, 100 ps, with the wiring (pJ) |
|---|---|---|---|---|
| Enable inverters | 0.357 | 0.980 | 0.182 | 0.617 |
| Head and latch | 0.277 | 0.598 | 0.152 | 0.324 |
| Transmission gates | 0.000 | 0.000 | 0.000 | 0.000 |
| Output gates (NAND) | 0.162 | 0.400 | 0.066 | 0.190 |
| Output inverters | 0.164 | 0.324 | 0.100 | 0.158 |
| Wiring to VDD | | -0.002 | | -0.008 |
| Sum | 0.960 | 2.300 | 0.500 | 1.279 |
| SAE driver, not in the sum | 0.130 | 0.392 | 0.084 | 0.253 |

The wiring adds 1.34 pJ at the fast hot corner, and more than half of it (0.62 pJ) is drawn by the enable inverters, which drive SAEB, SAED and SAEDB with 37 fF of wiring between them, each on a slower edge than the schematic's. The head and latch take 0.32 pJ more for the 46 fF on Q and QB, the NAND gates 0.24 pJ more, as they conduct longer while the latch nodes sit near VDD/2, and the output inverters 0.16 pJ more. A capacitor from a net to VDD gives its charge back over the window, so the wiring group reads near zero, and its cost appears in the group that drives the net. The transmission gates hold only their n-well bodies on VDD. The charge drawn from the SAE source is 108 fC (0.392 pJ), so the array's SAE driver pays another 17 % that the locked row does not count.

The nanosecond after SAE falls costs 0.77 pJ in either read at `ff_125C_3v63` with 100 ps edges (`birsa variants design/sa_cross.toml`), a third of the read: the three enable inverters and both output paths switch back, each on its wiring. A circuit with fewer enable stages saves on both edges.

## Sizing every role

The step sizes the roles that the start file lists. Every candidate design is judged by nominal read transients at each corner and SAE edge of the configuration's rows of the read bench, and by operating points at the corners of its idle rows, all on the back-annotated schematic. A candidate meets a row when its worst figure over the row's corners stays 25 % under the bound (1.5 ns for the delay, 15 mV for the kickback, 7.5 % for the glitch, 7.5 nA for the disabled current). Its energy is the larger of the bench's `energy_pj` with 100 and 500 ps edges at `ff_125C_3v63`, plus the charge drawn from the SAE source times VDD.

- The pairs are chosen first, together, from the measured offset sensitivities (Joint pair step, below). An offset condition whose read of a one misses the delay row, or whose offset search finds no decision, is set aside and named, because the latch there resolves a small input only at the end of the window, and no pair size changes that.
- Every other role is then swept alone, one after the other (foot, head, enable inverters, transmission gates, output gates, output inverters), and takes the size of least energy among those that meet every row. Where no size meets every row, the rows that the fewest sizes meet give way one at a time until some size meets the rest, and of a row that gave way only the sizes within 5 % of the best figure are kept, never worse than the present size, so a row that gives way in sweep after sweep does not drift. Energies within 1 % count as equal, and then the smaller device wins. The passes repeat until one changes no size, at most four times.
- The sensitivities are measured again on the new sizes, and the pairs are chosen again where the target no longer holds.

The design file gives the chosen sizes, the worst nominal figure of each row with the wiring, the rows that the design misses (`unmet_rows`) and the aims that it misses (`unmet_aims`). The search's record also holds the sweeps of its last pass.

## Joint pair step

The pairs are picked together. Every input pair and load whose cells fit the 14.0 µm width, and together the height left under the area row, is an option where its mean plus 3 hand sigma stays within the 26.25 mV target. An option whose input pair and load are both at least as wide and as large in gate area as those of another option cannot draw less, so it is dropped. In the search below 17 to 45 options were left in each pass, and with the drawn design's sensitivities 31 are left of 9,888 that fit and hold the target. Each is read nominally at `ff_125C_3v63` with 100 and 500 ps edges, and they are ranked by the larger read energy with the SAE charge. Energies within 1 % count as equal, and then the smaller gate area of both pairs wins. The load may shrink below the start's.

The hand estimate carries the present design's nominal offset and sensitivities over to every option. So the step reads up to twelve options in full, least energy first, skips those whose read of a one misses full rail somewhere, measures up to four of the rest on their own sensitivities, and takes the first that holds the target. Where none does, the best of them is kept and the next pass chooses again on its sensitivities. A start whose pairs hold the target is left only for options of at least 1 % less energy that keep every row that the start meets, at the row's bound, and still hold the target once measured. Where no option holds the target, the 35 mV row is held instead and the target gives way, and where none holds the row, the option of least offset is kept and the verdict fails.

`tests/test_pair_step.py` works the choice by hand on four small candidates with sensitivities of 0.6 and 0.45. Under the target are the small input pair (0.84 µm² a device) with the large load (4.0 µm², 25.51 mV) and the wide input pair (2.0 µm²) with the middle load (1.4 µm², 24.38 mV). With 0.1 pJ/µm² on the input pair and 0.2 on the load, the wide pair draws 0.48 pJ against 0.884 pJ and wins. With 0.5 and 0.05 pJ/µm² it draws 1.07 pJ against 0.62 pJ and loses.

### Verdict

`birsa size` ends with `SIZING PASS`, `SIZING OPEN` or `SIZING FAIL` (README, Sizing). The rows are the configuration's limits at their bound, and the aims the 25 % under them and the 75 % offset target. The first line of the summary names each missed row with its worst nominal figure, its limit, its corner and SAE edge, and how many of its conditions miss.

### Runs of the step

| Run | Command, outside CI | Verdict line | Time |
|---|---|---|---|
| Search | `make search WORKERS=4` | `SIZING OPEN: misses energy, energy_slow_sae, each open in signoff/pending; aims missed: delay, delay_slow_sae, delay_at_crossing, delay_slow_sae_at_crossing` | 1,436 s, 491 designs |
| Start of the drawn design, pairs only | `make pair-starts` (`tests/cases/start_sa_cross_pairs.toml`) | `SIZING OPEN: misses energy, energy_slow_sae, each open in signoff/pending; aims missed: delay, delay_slow_sae` | 210 s for both amplifiers with 2 runs at once, 43 designs for `sa_cross` |
| Precharge 0.55 | `birsa size sa_cross --bitline-cap 0.3p --precharge 0.55 --yield-sigma 3 --read-current 50u --out FILE --workers 4` | `SIZING FAIL: misses delay, glitch, delay_slow_sae, glitch_slow_sae, delay_at_crossing, delay_slow_sae_at_crossing, energy, energy_slow_sae, offset, offset_slow_sae, offset_slow_sae_at_crossing` | 654 s, 232 designs |
| Yield sigma 4.5 | `birsa size sa_cross --bitline-cap 0.3p --precharge 0.5 --yield-sigma 4.5 --read-current 50u --out FILE --workers 2` | `SIZING FAIL: misses energy, energy_slow_sae; aims missed: delay, delay_slow_sae` | 1,330 s, 231 designs |

Each ran on the tree of commit 0f1b6b4 on 8 cores, beside the others. The search from `design/sa_cross.start.toml` on the committed wiring chose these sizes, committed for the next drawing as `design/joint/sa_cross.chosen.toml`, with its record `design/joint/sa_cross.search.toml`:

| Role | Drawn design (µm) | Joint search (µm) |
|---|---|---|
| Input pair | 4 × 0.42 / 0.7 | 8 × 0.7 / 0.7 |
| Load pair | 8 × 1.6 / 0.6 | 4 × 0.8 / 0.8 |
| Transmission gates, nMOS and pMOS | 1.0 / 0.5 and 0.42 / 0.5 | 0.42 / 0.5 and 0.7 / 0.5 |
| Foot | 2 × 0.42 / 0.5 | 2 × 0.42 / 1.0 |
| Head | 2 × 0.42 / 0.5 | 2 × 0.7 / 0.5 |
| SAE inverter, nMOS and pMOS | 1.0 / 0.5 and 1.0 / 0.5 | 1.0 / 0.5 and 0.42 / 0.5 |
| NAND gates, nMOS and pMOS | 1.0 / 0.5 and 0.5 / 0.5 | 0.7 / 0.5 and 0.42 / 0.5 |
| Output inverters, nMOS and pMOS | 0.42 / 0.5 and 2.0 / 0.5 | 0.42 / 0.5 and 2.0 / 0.5 |

Nominal figures with the drawn cell's extracted wiring, from `design/sa_cross.toml` and from the record:

| Figure | Drawn design | Joint search |
|---|---|---|
| Read energy at `ff_125C_3v63`, 100 / 500 ps (pJ) | 1.584 / 1.625 | 1.525 / 1.566 |
| The same with the SAE charge (pJ) | 2.006 / 2.045 | 1.930 / 1.974 |
| Mean + 3 hand sigma, worst condition (mV) | 24.77 | 18.56 |
| Hand sigma, largest (mV) | 8.08 at `ff_n40C_3v63`, 500 ps | 5.57 at `ss_125C_2v97`, 100 ps |
| Delay, worst (ns) | 1.589 at `ss_125C_2v97` | 1.719 at `ss_125C_2v97` |
| Delay at `fs_125C_2v97` (ns) | 1.414 | 1.590 |
| Kickback, worst (mV) | 8.33 | 11.50 |
| Sense-enable delay (ns) | 1.426 at `fs_125C_2v97` | 1.600 at `ss_125C_2v97` |

The search's passes show how far the choice moves with the other roles. Pass 1 took an input pair of 4 × 0.9 / 0.5 µm with a load of 8 × 0.42 / 0.7 µm at 1.761 pJ with the SAE charge, the wider input pair and smaller load that the plan expected. The roles then moved the sensitivities, and the target was missed again (28.45 mV, then 30.36 mV), so the pairs were chosen again twice, and each time the least energy that held the target was higher (1.805 and 2.016 pJ). The last pass ended 7.7 mV under the target, because the step stops once the target holds and does not look for less energy from there. The choice draws 3.5 % less than the drawn design on the same wiring. It reads more slowly (1.719 against 1.589 ns nominal), within the 2 ns row and over the 1.5 ns aim, as the drawn design does. Most of the read energy on this wiring is in the wiring, so the pairs alone move it little. The layout that the next work draws sets the wiring again, and the search must then be run on its extraction.

A 200-sample Monte Carlo of the choice, on the schematic with the drawn cell's wiring at `ss_125C_2v97`, the corner of its largest hand sigma, gave a sigma of 5.83 mV with 100 ps and 5.82 mV with 500 ps edges, against hand sigmas of 5.57 and 5.46 mV, and a mean plus or minus 3 sigma within 18.03 and 19.64 mV of zero, under the 26.25 mV target. The command was `birsa montecarlo sa_cross --corner ss_125C_2v97 --samples 200 --first-seed 9001 --design design/joint/sa_cross.search.toml --wiring design/sa_cross.wiring.toml`, with seeds that signoff's fixed samples do not use, on the tree of commit 0f1b6b4 (run on the record in `build/design/`, which the committed copy equals). It was not run at the other corners, nor on an extracted netlist, which the choice does not have yet.

From the drawn design's own sizes with only the pairs to size, the step keeps the start's pairs (`make pair-starts`). Of the 26 options that draw less than its 2.045 pJ with the SAE charge, the four cheapest were tried. Two miss the delay rows that the start meets (1.813 and 1.819 pJ, both with an input pair of 4 × 0.9 / 0.5 µm and a load of 4 fingers), and two come out at 44.48 and 35.25 mV on their own sensitivities (1.802 and 1.845 pJ). The design that it writes is the start's, with 24.77 mV and 2.045 pJ, and no row lost. Before this change the step left this start for a load of 8 × 2 / 0.7 µm, 1.747 pJ without the SAE charge and 3.45 ns of delay at `fs_125C_2v97`, and exited 0 (design review table, the first use of `birsa size`).

With `--precharge 0.55` the read of a zero fails at both slow corners and at `fs_125C_2v97`. The summary's first line begins `rows missed: delay 3.155 ns at ss_125C_2v97 100 ps (limit 2 ns, 2 of 5 conditions); glitch 100 % at ss_n40C_2v97 100 ps (limit 10 %, 2 of 5 conditions)`, then the same at 500 ps edges (3.195 ns and 102 %), the delay at `fs_125C_2v97` (3.185 and 3.245 ns), the energy, and the offset rows whose conditions are set aside because the read misses the delay row there. The run exits with status 1. No role size reads a zero at a precharge of 55 % of VDD at the slow corners: in every sweep the glitch and delay rows gave way.

With `--yield-sigma 4.5` the step settles where it stopped before with no candidate: an input pair of 4 × 1.6 / 0.8 µm and a load of 4 × 1.8 / 0.7 µm hold 25.06 mV at mean plus 4.5 hand sigma, at 2.078 pJ with the SAE charge. It misses the energy rows, which no pending list was given to hold open, so it fails.

## Circuit variants

Five circuits of the enable and output path were sized in every role by the step, each on an estimate of its own wiring, and compared on the back-annotated schematic. `make variants` writes the estimates, sizes each variant into `design/variants/` and writes the table below with `birsa variants`, which runs each design file's reads again. The circuits are in `birsa/netlist.py` (`VARIANTS`), and every one keeps the latch cells, the ports and DOUT low while SAE is low.

| Variant | What it changes |
|---|---|
| `sa_cross` | Nothing: the drawn circuit, sized again on its budget, so that it is ranked on the same terms |
| `late_enable` | Each output NAND gate takes Q (or QB), SAE and its delayed copy SAED, so it conducts only once the foot is on and turns off with SAE (finding E4) |
| `nor_output` | A NOR gate of QB and SAEB drives DOUT, and its match on Q drives DOUTB, in place of the NAND gates and output inverters |
| `short_enable` | The foot on SAE and the head on SAEB, without the two delay stages SAED and SAEDB |
| `bitline_input` | Another latch: the input pair's gates on the bitlines, no transmission gates, the cross-coupled pairs above the input pair, every inner node reset to VDD while SAE is low, and an inverter from each latch node. Its input and cross-coupled pMOS pairs keep the drawn cell's sizes, and its other roles are sized |

The table was written by `make variants` at commit 65476ff, and is copied here without its rows of file names. Every figure is nominal, without mismatch, with the variant's own estimate of its wiring. The offset is the step's hand figure.

| Figure | sa_cross | late_enable | nor_output | short_enable | bitline_input |
|---|---|---|---|---|---|
| Read energy at ff_125C_3v63, 100 ps edges (pJ, at most 1) | 1.432 (over) | 1.553 (over) | 1.631 (over) | 0.885 | 1.029 (over) |
| Read energy with the SAE charge, 100 ps edges (pJ) | 1.616 | 1.749 | 1.755 | 1.022 | 1.200 |
| Read energy at ff_125C_3v63, 500 ps edges (pJ, at most 1) | 1.524 (over) | 1.607 (over) | 1.690 (over) | 0.918 | 1.044 (over) |
| Read energy with the SAE charge, 500 ps edges (pJ) | 1.706 | 1.792 | 1.814 | 1.054 | 1.213 |
| Read split by supply group, the larger at ff_125C_3v63, 500 ps edges | one | one | one | one | one |
| Supply group enable inverters (pJ) | 0.510 | 0.503 | 0.565 | 0.099 | - |
| Supply group head and latch (pJ) | 0.495 | 0.606 | 0.719 | 0.384 | 0.197 |
| Supply group transmission gates (pJ) | 0.000 | 0.000 | 0.000 | 0.000 | - |
| Supply group output gates (pJ) | 0.267 | 0.217 | 0.406 | 0.218 | - |
| Supply group output inverters (pJ) | 0.252 | 0.281 | - | 0.218 | 0.287 |
| Supply group reset devices (pJ) | - | - | - | - | 0.561 |
| Delay, larger read, at ss_125C_2v97, 100 ps edges (ns, at most 2, aim 1.5) | 1.542 (over the aim) | 1.676 (over the aim) | 2.115 (over) | 1.469 | 1.830 (over the aim) |
| Delay, larger read, at ss_125C_2v97, 500 ps edges (ns, at most 2, aim 1.5) | 1.586 (over the aim) | 1.723 (over the aim) | 2.178 (over) | 1.498 | 1.824 (over the aim) |
| Delay, larger read, at fs_125C_2v97, 100 ps edges (ns, at most 2, aim 1.5) | 1.424 | 1.541 (over the aim) | 1.865 (over the aim) | 1.327 | 1.803 (over the aim) |
| Delay, larger read, at fs_125C_2v97, 500 ps edges (ns, at most 2, aim 1.5) | 1.483 | 1.596 (over the aim) | 1.933 (over the aim) | 1.369 | 1.801 (over the aim) |
| Delay, larger read, at ff_125C_3v63, 100 ps edges (ns, at most 2, aim 1.5) | 1.003 | 1.025 | 1.474 | 0.939 | 1.073 |
| Delay, larger read, at ff_125C_3v63, 500 ps edges (ns, at most 2, aim 1.5) | 1.035 | 1.051 | 1.518 (over the aim) | 0.935 | 1.052 |
| Worst kickback, 500 ps edges (mV, at most 20) | 1.78 at ff_125C_3v63 | 2.17 at ss_125C_2v97 | 1.72 at ss_125C_2v97 | 1.10 at ff_n40C_3v63 | 28.20 at ff_125C_3v63 (over) |
| Worst glitch over the glitch rows (%, at most 10) | 7.47 at sf_125C_3v63, 500 ps | 6.30 at ss_125C_2v97, 500 ps | 7.44 at ff_125C_3v63, 500 ps | 1.58 at sf_125C_3v63, 500 ps | 2.78 at sf_125C_3v63, 100 ps |
| Largest nominal offset, mean (mV) | -1.61 at ss_125C_2v97, offset_slow_sae | -1.81 at ss_125C_2v97, offset | +5.03 at ss_125C_2v97, offset_slow_sae | +0.05 at tt_025C_3v30, offset | +2.39 at ss_125C_2v97, offset_slow_sae |
| Offset, mean + yield sigma x hand sigma (mV, at most 35) | 22.57, 3 sigma | 20.45, 3 sigma | 19.48, 3 sigma | 24.34, 3 sigma | 10.28, 3 sigma |
| Offset conditions set aside | none | none | ss_125C_2v97 100 ps, ss_125C_2v97 500 ps | none | none |
| DOUT peak after SAE falls, read of a zero (ff_125C_3v63, 100 ps edges, % of VDD) | 0.04 | 0.09 | 0.56 | 0.03 | 0.08 |
| DOUT below 10 % after SAE falls, read of a one (ns) | 0.589 | 0.853 | 0.490 | 0.621 | 0.799 |
| VDD energy in the ns after SAE falls, read of a one (pJ) | 0.392 | 0.423 | 0.353 | 0.187 | 0.457 |
| VDD energy in the ns after SAE falls, read of a zero (pJ) | 0.395 | 0.430 | 0.356 | 0.191 | 0.469 |
| Mean VDD current in the ns after SAE falls, read of a one (uA) | 108.1 | 116.5 | 97.2 | 51.6 | 125.9 |
| Mean VDD current in the ns after SAE falls, read of a zero (uA) | 108.7 | 118.5 | 98.0 | 52.5 | 129.3 |

| Role | sa_cross | late_enable | nor_output | short_enable | bitline_input |
|---|---|---|---|---|---|
| pair | 4 x 0.42 / 0.8 | 8 x 0.8 / 0.5 | 4 x 0.5 / 0.7 | 4 x 0.42 / 0.7 | 4 x 0.6 / 0.8 (kept) |
| load | 8 x 0.9 / 0.7 | 8 x 2 / 0.7 | 8 x 2 / 0.6 | 8 x 0.8 / 0.6 | 4 x 0.9 / 0.6 (kept) |
| gate_n | 1 x 0.5 / 0.5 | 1 x 0.42 / 0.5 | 1 x 0.7 / 0.5 | 1 x 0.42 / 0.5 | - |
| gate_p | 1 x 0.7 / 0.5 | 1 x 0.7 / 0.5 | 1 x 0.7 / 0.5 | 1 x 0.42 / 0.5 | - |
| foot | 1 x 0.7 / 0.5 | 1 x 0.42 / 0.5 | 1 x 0.7 / 0.5 | 1 x 0.42 / 0.5 | 1 x 3 / 0.5 |
| head | 1 x 1.4 / 0.5 | 1 x 0.7 / 0.5 | 1 x 2 / 0.5 | 1 x 0.7 / 0.5 | - |
| enable_n | 1 x 1.4 / 0.5 | 1 x 1.4 / 0.5 | 1 x 1.4 / 0.5 | 1 x 1 / 0.5 | - |
| enable_p | 1 x 2 / 0.5 | 1 x 1.4 / 0.5 | 1 x 1.4 / 0.5 | 1 x 0.42 / 0.5 | - |
| nand_n | 1 x 0.5 / 0.5 | 1 x 0.7 / 0.5 | - | 1 x 0.5 / 0.5 | - |
| nand_p | 1 x 0.5 / 0.5 | 1 x 0.42 / 1 | - | 1 x 0.42 / 0.5 | - |
| output_n | 1 x 0.42 / 0.5 | 1 x 0.42 / 0.5 | - | 1 x 0.42 / 0.5 | 1 x 0.5 / 0.5 |
| output_p | 1 x 1 / 0.5 | 1 x 2 / 0.5 | - | 1 x 1 / 0.5 | 1 x 2 / 0.5 |
| nor_n | - | - | 1 x 0.7 / 0.5 | - | - |
| nor_p | - | - | 1 x 1.4 / 0.5 | - | - |
| latch_n | - | - | - | - | 1 x 1 / 0.5 |
| reset_p | - | - | - | - | 1 x 0.7 / 0.5 |

`short_enable` is the only variant under the energy row: 0.918 pJ at `ff_125C_3v63` with 500 ps edges (1.054 pJ with the SAE charge), 2 % over the plan's aim of 0.9 pJ, and it meets every row with 25 % of margin. Its delay at `ss_125C_2v97` with 500 ps edges is 1.498 ns, at the 1.5 ns aim. The two stages it drops cost the drawn circuit most of its energy: on the same budgets the enable inverters draw 0.099 pJ against 0.510 pJ, and the nanosecond after SAE falls 0.19 pJ against 0.39 pJ. With one inverter less to drive, the step shrinks the head to 0.7 µm, the foot to 0.42/0.5 µm and the enable inverter's pMOS to 0.42 µm, while its nMOS, which turns the head on, stays at 1.0 µm. The input pair is 4 × 0.42/0.7 µm, and the hand offset of 24.34 mV is within the 26.25 mV target.

The other variants miss the energy row by 4 to 69 % on their budgets.

- `sa_cross` on its budget draws 1.524 pJ, against 2.300 pJ with its extracted wiring, so a compact floorplan alone would not meet the row. It misses the delay aim by 6 % at `ss_125C_2v97`.
- `late_enable` draws more than the drawn circuit, 1.607 pJ: the three-input NAND gates load SAED, and the enable inverters stay at 1.4 µm to drive it. It misses the delay aim at the slow hot corners (1.723 ns).
- `nor_output` misses the 2 ns delay row itself at `ss_125C_2v97` (2.178 ns with 500 ps edges), and the step sets that corner's offset aside. Its series pMOS must stay weak to hold the glitch (7.44 %), so it drives DOUT slowly.
- `bitline_input` draws 1.044 pJ and kicks a floating bitline by 28.2 mV at `ff_125C_3v63` with 500 ps edges, against the 20 mV row: the input pair's drains fall by the supply while its gates sit on the bitlines. This is the kickback that led the plan to isolate the latch from the bitlines, and no size of the other roles removes it. Its hand offset of 10.28 mV counts the load pair alone, because the step's shift sits on N1 of the pair cell, which this latch does not hold; its input pair's mismatch reaches the input one to one, 8.2 mV of sigma for 4 × 0.6/0.8 µm.

No variant lets DOUT rise after SAE falls (finding E4). In the read of a zero DOUT stays under 0.6 % of VDD in the nanosecond after SAE falls, and in the read of a one it falls below 10 % within 0.49 to 0.85 ns.

The next layout draws `short_enable`. The estimate has no coupling between signal nets, so two of its figures are not yet known. Its kickback with the foot now switching on while the transmission gates switch off: the second review measured 13.6 mV at 500 ps edges on a schematic with the foot on SAE, and the drawn cell's kickback comes from coupling (15 mV extracted against 2.6 mV on its schematic). And its offset from the enable nets' coupling onto Q and QB while they float. Its delay of 1.498 ns has no room left against the aim, and the drawn cell's extraction read 6 to 9 % slower than its back-annotated schematic, so the drawn variant may land near 1.6 ns, under the 2 ns row. The ranking has not been run again on the drawn variant's extraction (sa_cross layout study, Not run).

The foot sweep of `short_enable`, from its design file:

![Delay and read energy of the foot sweep](sa_cross-foot-sweep.png)

The plot is written by `birsa plot-foot --design design/variants/short_enable.toml`. The weaker feet are faster, and 0.42/1.0 µm lets DOUT rise to 12.65 % of VDD in the read of a zero, so it is out. Only the feet of 0.42/0.5, 0.42/0.7 and 0.7/1.0 µm meet the 1.5 ns aim with the glitch within its margin, and 0.42/0.5 µm draws the least of them.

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

The hand offset sigma is the root sum of each pair's Pelgrom sigma times its offset sensitivity. Each sensitivity is measured by a nominal offset search of the offset bench with a 20 mV source in series with the gates of every finger of N1, and then of P1. The shift of the input offset, divided by 20 mV, is the sensitivity. The sizing step measures it at every corner and SAE edge rate of the configuration's offset rows, on the start sizes and again whenever the sizes change. The searches of one corner share one deck. The values of the drawn cell with its extracted wiring, from `design/sa_cross.toml` as committed at e69c4f2, are given beside those of the sizing of commit 6b742c5. That sizing is of the earlier circuit, whose foot and head were driven by SAED and SAEDB, on the schematic without wiring (`design/sa_cross.toml` of commit b55db8f, which added `fs_125C_2v97`).

| Corner | Edges | Input pair, with the wiring | Load pair, with the wiring | Nominal offset, with the wiring (mV) | Input pair, schematic | Load pair, schematic |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 100 ps | 0.596 | 0.444 | -0.83 | 0.620 | 0.439 |
| ss_125C_2v97 | 100 ps | 0.591 | 0.444 | -2.88 | 0.542 | 0.488 |
| ss_n40C_2v97 | 100 ps | 0.596 | 0.420 | -0.73 | 0.591 | 0.435 |
| ff_n40C_3v63 | 100 ps | 0.635 | 0.425 | -0.63 | 0.698 | 0.386 |
| ff_125C_3v63 | 100 ps | 0.596 | 0.459 | -0.83 | 0.649 | 0.420 |
| sf_n40C_3v63 | 100 ps | 0.659 | 0.410 | -0.73 | 0.737 | 0.366 |
| tt_025C_3v30 | 500 ps | 0.654 | 0.430 | -1.03 | 0.674 | 0.464 |
| ss_125C_2v97 | 500 ps | 0.605 | 0.430 | -1.90 | 0.562 | 0.508 |
| ss_n40C_2v97 | 500 ps | 0.615 | 0.410 | -0.73 | 0.620 | 0.459 |
| ff_n40C_3v63 | 500 ps | 0.732 | 0.396 | -0.54 | 0.771 | 0.405 |
| ff_125C_3v63 | 500 ps | 0.674 | 0.439 | -1.22 | 0.703 | 0.430 |
| fs_125C_2v97 | 500 ps | 0.537 | 0.493 | -3.08 | 0.513 | 0.532 |

The design review of the Birsa plan (Review of the sizing plan) found 0.42 to 0.59 for a ratio of transconductances at a DC point, against 0.22 to 0.32 in a 200-sample draw, because the head turns on after the foot, when the input pair has already built most of the split. The load pair's weight depends on how much of the split the input pair has built when the head turns on. With the head of 1.0 µm and the foot of 0.42/0.5 µm of the first sizing it was 0.22 to 0.41, and with the head of 2.0 µm 0.37 to 0.53. In the drawn cell with its extracted wiring the input pair's weight is 0.537 to 0.732 and the load's 0.396 to 0.493. Each is within 0.08 of the earlier circuit's schematic at every condition, with no common direction.

The nominal offset with the wiring stays within 3.1 mV of zero at every condition, the largest -3.08 mV at `fs_125C_2v97` with 500 ps edges. The sizing sets no condition aside (`offset_set_aside` is empty), so the hand figure of 24.77 mV (mean plus 3 hand sigma) is the worst over every condition, at `ff_n40C_3v63` with 500 ps edges. The extracted run's means lie within 2 mV of zero at every corner (sa_cross layout study, Offset). The previous drawing's wiring (design file of commit d4ae3f2) had put the nominal offset at +15.5 and +44.3 mV at `ss_125C_2v97` and +21.0 mV at `fs_125C_2v97`, and the sizing set those three conditions aside.

The hand sigma takes each corner's own fit at `tt_025C_3v30` and the slow corners, and the fit over all three corners at the other corners, where no deck was run.

## Choice

This section and the next give the sizing of commit 6b742c5, made on the schematic before the step saw the wiring, which chose the drawn pairs and foot. The pair step and its candidates are unchanged, but for its constraints: the read energy is now what the step minimises and no bound, and the height left for the pairs is that of the drawn cell's own periphery when the step sizes the drawn cell on its extraction.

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

The figures of this table are those that `make design` wrote at commit 17ccc2f, after the read bench's step went from 5 to 10 ps (sa_cross layout study, Simulation and CI time). With the 5 ps step of commit 6b742c5 they differed by at most 0.12 points of glitch (42.35 against 42.23 % at 0.42/1.0 µm) and 0.001 pJ, the delays were the same to 1 ps, and the step chose the same foot and pairs. The step's present rule, with the wiring, is in Sizing every role above, and the foot sweep of the named variant is plotted in Circuit variants.

## Sense-enable delay

The sense-enable delay is the time from the start of the read current until Q minus QB holds the required swing, through the column device and the transmission gate. The required swing is the mean plus 3 hand sigma (24.77 mV) and at least 100 mV, so 100 mV. The ramp bench runs at every corner of the configuration with 50 µA of read current on 0.3 pF, without mismatch, and the step keeps the largest time. The table gives the drawn cell with its extracted wiring, from `[sense_enable.corners]` of `design/sa_cross.toml` as committed at e69c4f2, beside the sizing of commit 6b742c5 on the schematic of the earlier circuit without wiring (`design/sa_cross.toml` of commit b55db8f).

| Corner | Bitline to 100 mV, with the wiring (ns) | Lag of Q - QB, with the wiring (ns) | Sense-enable delay, with the wiring (ns) | Sense-enable delay, schematic (ns) |
|---|---|---|---|---|
| tt_025C_3v30 | 0.666 | 0.473 | 1.139 | 0.787 |
| ss_125C_2v97 | 0.644 | 0.764 | 1.408 | 0.906 |
| ss_n40C_2v97 | 0.652 | 0.610 | 1.262 | 0.855 |
| ff_n40C_3v63 | 0.689 | 0.293 | 0.982 | 0.730 |
| ff_125C_3v63 | 0.668 | 0.466 | 1.134 | 0.786 |
| sf_n40C_3v63 | 0.688 | 0.295 | 0.983 | 0.731 |
| sf_125C_3v63 | 0.667 | 0.470 | 1.138 | 0.791 |
| fs_125C_3v63 | 0.657 | 0.573 | 1.231 | 0.818 |
| fs_125C_2v97 | 0.643 | 0.782 | 1.426 | 0.908 |

The sense-enable delay of the drawn cell is 1.426 ns, at `fs_125C_2v97`, in `[sense_enable]` of the same file, for the datasheet and the Verilog model. The lag of Q minus QB behind the bitlines is 0.293 to 0.782 ns with the wiring, the largest at `fs_125C_2v97` and `ss_125C_2v97`, against 0.091 to 0.279 ns on the earlier circuit's schematic. Each latch node carries about 24.4 fF of wiring behind its transmission gate (sa_cross layout study, Wiring against the budget). C·ΔV/I gives 0.3 pF × 100 mV / 50 µA = 0.600 ns for the bitline. The bench's 0.643 to 0.689 ns also charges the latch node and device capacitance through the transmission gate. At `fs_125C_2v97` the bitline takes 0.643 ns, 0.043 ns over C·ΔV/I, and the lag 0.782 ns. `test_sense_enable_delay_against_the_hand_figure` compares the bench with C·ΔV/I plus R·C on a stand-in of 20 kΩ into 10 fF (0.800 ns by hand, 0.854 ns on the bench, within the test's 10 %).

The ramp bench's window is now twice C·ΔV/I plus 3 ns, so any bitline load and read current that a user gives is timed. With 0.6 pF and 20 µA, C·ΔV/I is 3 ns, and `birsa size sa_cross --bitline-cap 0.6p --precharge 0.5 --yield-sigma 3 --read-current 20u`, run outside CI on the tree of commit 65476ff with the previous drawing's wiring, gave a sense-enable delay of 4.076 ns at `ss_125C_2v97` (bitline 3.193 ns and a lag of 0.883 ns). The same command at the first ramp bench's fixed 3 ns window stopped with an ngspice error. `test_the_ramp_window_follows_a_larger_load_and_a_weaker_cell` runs those inputs on every CI run.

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

- Offset at `fs_125C_2v97`, -22.65 mV against -21.73 mV at `ss_125C_2v97`. In the first sizing the worst crossing was `sf_n40C_3v63`, which `signoff/sa_cross.toml` keeps with the row `offset_at_crossing` (-20.44 mV in the runs of commit 6b742c5).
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

The hand sigma is 1.01 to 1.12 times signoff's on the schematic. In CI the check reads the extracted netlist's samples. With the sensitivities of the schematic the ratio was 0.79 to 1.10 there, in the extracted run of commit 6b742c5, the first drawn cell. With those measured on the extracted wiring of the previous drawing it was, in the CI run of commit d4ae3f2:

| Corner | Hand, 100 ps (mV) | Extracted, 100 ps (mV) | Ratio | Hand, 500 ps (mV) | Extracted, 500 ps (mV) | Ratio |
|---|---|---|---|---|---|---|
| tt_025C_3v30 | 7.09 | 7.792 | 0.910 | 7.25 | 7.876 | 0.921 |
| ss_125C_2v97 | 7.46 | 6.793 | 1.098 | 6.89 | 9.846 | 0.700 |
| ss_n40C_2v97 | 7.52 | 7.691 | 0.978 | 7.53 | 7.164 | 1.051 |
| ff_n40C_3v63 | 7.48 | 7.800 | 0.959 | 7.78 | 8.276 | 0.940 |
| ff_125C_3v63 | 7.44 | 7.674 | 0.970 | 7.57 | 7.798 | 0.971 |
| sf_n40C_3v63 | 7.52 | 7.914 | 0.950 | | | |
| fs_125C_2v97 | | | | 7.12 | 7.157 | 0.995 |

The ratio was 0.91 to 1.10 wherever the read resolved within the delay row. The outlier, 0.700 at `ss_125C_2v97` with 500 ps edges, was a condition that the sizing then set aside: there the latch resolved a small input only at the end of the window, so the 40 samples' spread was not the pairs' mismatch alone, and the check passed with 5 % of its factor to spare.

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

The stretch row is met, with a sigma of at most 7.4 mV against 10 mV. The hand mean plus 6 sigma, the required bitline swing, was 41.6 to 45.0 mV at 100 ps edges against 60 mV. For the drawn cell with its extracted wiring, `design/sa_cross.toml` as committed at e69c4f2 (`hand_swing_6sigma_mv`) gives 39.6 to 46.5 mV, the largest at `ss_125C_2v97`. The yield study with the mean is open as `birsa:report:yield`.

These are the schematic's figures of the sizing of commit 6b742c5. The drawn `short_enable` cell, in the extracted run on the tree of commit bc20b77 (sa_cross layout study, Rows on the schematic and on the extracted netlist), misses the energy rows at the fast and typical corners and at the crossings kept with them, and the delay rows at the crossing `fs_125C_2v97`. It meets the offset rows. The `offset` row keeps 30.51 % of margin at `ss_125C_2v97` (-24.32 mV) and 29.96 % at its worst corner, `ff_125C_3v63` (-24.51 mV).

## Not run

- The crossings were run at 100 ps SAE edges only.
- Own runs use the nominal resistors and capacitors of each process section. The cells hold no kit resistor or capacitor, so the R and C corners of the locked table do not change them.
- The sections from Choice to Crossings and Rows on the sized schematic are of the sizing of commit 6b742c5, on the schematic without wiring, but for the drawn cell's figures in Sense-enable delay.
- The sense-enable delay is timed with a read current of 50 µA, an input until the bitcell is drawn.
- The variants were sized on estimates of their wiring, with no coupling between signal nets, and without mismatch. None was drawn or run with 40 samples at the sizes of the variant study, and `short_enable` was drawn later at the sizes of the search on its own extraction. No 200-sample Monte Carlo was run on a variant.
- The step sizes the roles one at a time, so a design that needs two roles moved together can be missed; the variants' sizes are the step's choice, not the least energy that the circuit can reach.
- `birsa size sa_cross` with 0.6 pF and 20 µA was run with the default start file, which sizes no role; the sizing of every role was run at 0.3 pF and 50 µA only.
