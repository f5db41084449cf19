# Birsa

Birsa sizes, draws and characterises the sense amplifiers of a small 3.3 V register SRAM for an always-on domain, on SKY130 thick-oxide devices (`sky130_fd_pr__nfet_g5v0d10v5`, `sky130_fd_pr__pfet_g5v0d10v5`) at 3.3 V ± 10 % from -40 to 125 °C. The read path is the one of CMOS Design, chapter Memories, A 64 Bit Static RAM (sections Precharge Circuit, Column Selection Circuit and Analog Amplifier): bitlines precharged to VDD/2 with 0.3 pF each, nMOS column pass devices, and a sense amplifier. The central amplifier is `sa_cross`, a latch-type amplifier with cross-coupled positive feedback. The second, `sa_mirror`, is the chapter's current-mirror amplifier, sized to the same table so that the two can be compared. Birsa is a Python package with a command line that writes the SPICE netlists and draws the layouts with gdstk.

So far the thick-oxide device generators, the schematic of the whole amplifier, its sizing and its whole layout are built, and `signoff run` judges every row of `sa_cross` on its netlist extracted with wire resistance. It ends in SIGNOFF OPEN, not a sign-off: the extracted netlist misses the read energy at the fast and typical corners and the delay at the crossing `fs_125C_2v97`, and `signoff/pending` lists each with its figure; the sa_cross layout study gives the figures, the three attempts at the read energy and the reasons. The drawn circuit is the one that the sizing report's variant study chose, in a compact floorplan, sized in every role on the wiring of its own extraction, and `birsa check wiring` holds each fresh extraction to that wiring.

`sa_mirror` has its schematic, its sizing on an estimate of its wiring and its two pair cells, which are clean in DRC and LVS. The whole cell is not drawn yet, so `signoff run signoff/sa_mirror.toml` holds every row on the schematic (the items `ROW/schematic`) and lists every row as open in `signoff/pending`. On the schematic it meets the offset, delay, glitch and disabled-current rows and misses the kickback (63.84 mV at `ff_125C_3v63`) and the read energy (4.087 pJ at `ff_n40C_3v63`), in the CI run of commit 69b7071; the sa_mirror schematic study gives the reasons.

| Cell | Devices | Ports |
|---|---|---|
| `sa_cross` | The input and load pairs as subcircuits, transmission gates from BL to Q and BLB to QB (on while SAE is low), the nMOS foot on SAE and the pMOS head on SAEB, the output of the one SAE inverter (the circuit variant `short_enable` of the sizing report), and matched NAND gates and inverters on Q (to DOUT) and QB. Drawn 14.0 um wide with the logic over the VSS rail, the gates, foot and head above it, the input pair and directly above it the load pair on the VDD rail, and every device of the Q side mirrored on the QB side | `BL BLB SAE DOUT VDD VSS` |
| `sa_cross_pair` | N1 (drain Q, gate QB, source F) and N2 (drain QB, gate Q, source F), common centroid ABBA over BAAB, dummies and a p+ guard ring on VSS | `Q QB F VSS` |
| `sa_cross_load` | P1 (drain Q, gate QB, source H) and P2 (drain QB, gate Q, source H), common centroid, dummies on VDD, one n-well with an n+ ring on VDD | `Q QB H VDD` |
| `sa_mirror` | The input pair and the mirror as subcircuits, the nMOS tail on SAE, a pMOS that holds OUT at VDD while SAE is low, and an inverter from OUT to DOUT. Not drawn yet | `BL BLB SAE DOUT VDD VSS` |
| `sa_mirror_pair` | N1 (drain OUT, gate BL, source T) and N2 (drain M, gate BLB, source T), common centroid ABBA over BAAB, dummies and a p+ guard ring on VSS | `OUT M BL BLB T VSS` |
| `sa_mirror_load` | P1 (drain and gate M, source VDD), the mirror's diode, and P2 (drain OUT, gate M, source VDD), common centroid, dummies on VDD, one n-well with an n+ ring on VDD | `M OUT VDD` |

SAE must have rail-to-rail edges of 500 ps or faster. The rows of the read and offset benches are run at 100 ps and at 500 ps edges. Between reads, SAE must stay low for at least 7.5 ns from the start of its fall to the start of its next rise, with the bitlines held at the next read's levels (VDD/2 ± 50 mV) from 1 ns after SAE has fallen until 0.1 ns before it rises: that is the read bench's cycle, the rows of the read bench hold in it for their 100 mV split, and no shorter one is run. When SAE falls, the latch nodes of `sa_cross`, at the rails, return to the bitline levels only through the transmission gates and the column devices, so a shorter SAE-low time reads the datum opposite to the previous read wrongly at the slow corners (design review table, the case of the SAE-low time; sa_cross layout study, Closing the loop, for an earlier design in the bench's cycle). The offset rows and the 6-sigma swing are of a read from rest, since the offset bench never follows one read with another, and in the 7.5 ns cycle a read that follows the opposite datum fails at the slow corners with the split that the offset rows give and needs a larger one (the same case of the design review table). At the crossing `fs_125C_2v97` the read of a zero that follows a one fails even in the bench's cycle, as `signoff/pending` lists (`sa_cross:spec:delay_at_crossing`). DOUT is low while SAE is low, but it does not fall with SAE: after a read of a one it returns low only once the NAND gate has raised its output and the output inverter has discharged DOUT, a time that no bench measures.

The device sizes are in `design/sa_cross.toml` and `design/sa_mirror.toml`, which `birsa size` writes with the hand estimates beside them. Every design rule that the generators use is in `birsa/kit.py`, with the rule's name from the kit's KLayout deck or Magic's tech file.

## Set-up

Birsa needs the `chip` machine's tools on PATH (`signoff`, Magic, Netgen, KLayout and ngspice), the sky130A kit under `$PDK_ROOT`, Python 3.11 with its `venv` module, and GNU make. `signoff` is the machine's sign-off command, which runs the kit's DRC in KLayout and Magic, LVS with Magic and Netgen, extraction, and the benches in ngspice. The project needs it, and only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which is the list of what is not met or not built yet.

With those in place, two commands build and test everything:

```
make        # creates .venv when needed, measures the chosen sizes into build/design/, builds every netlist and layout
make test   # tests, birsa check mismatch, the layout check, the energy split, signoff run of sa_cross and of sa_mirror, birsa check offset of both, then the extracted netlists and birsa check wiring
```

`make` creates `.venv` and installs the package into it with pip when the environment is missing or older than `pyproject.toml`. pip fetches gdstk, matplotlib, NumPy and pytest from PyPI, and setuptools as the build backend. `make test` fails when a test or an own check fails, or when signoff ends in SIGNOFF FAIL. The single commands are `birsa netlist CELL` (writes `cells/CELL.spice`) and `birsa layout CELL` (writes `build/gds/CELL.gds`, for `sa_cross` with both latch cells in it), run as `.venv/bin/birsa`. `.ci/run` installs its apt packages, removes `.venv`, runs `make` and `make test`, and prints the pending list.

## Sizing

Birsa runs its own ngspice decks for the sizing, with the sections of the kit's combined model library that signoff's decks hold, one thread a run and one folder a run under `build/birsa/`.

The sizing is in two steps, because a search of every role evaluates some 490 designs of 21 runs each, 20 to 24 minutes on 8 cores with four or five runs at once (sa_cross sizing report, Joint pair step), too long for CI on 2 cores. `make search`, outside CI, sizes every role that `design/sa_cross.start.toml` lists in `sized`, on the committed wiring file, and writes its record, with the sweeps of its last pass, and its choice, a start file that sizes no role, into `build/design/`. The committed `design/sa_cross.search.toml` is such a record, and `design/sa_cross.chosen.toml` the choice that the design takes, whose header names any size that differs from the search's. `make` then runs `birsa mismatch` and `birsa size` from `design/sa_cross.chosen.toml` into `build/design/`: that measures the chosen sizes again (the offset sensitivities, the rows and the sense-enable delay, with the wiring) in about a minute, and signoff's `rebuilt` check compares those files with the committed ones in `design/`. CI therefore shows that the committed design file follows from the committed sizes and wiring; it does not run the search again. `make design` copies the build's measurement into `design/` for a commit. `make search WORKERS=N` runs N ngspice runs at once.

The committed record and choice are those of an earlier pair step, which kept the smallest input pair and only grew the load. The present step (below) chose another design from the same start, committed for the next layout to draw as `design/joint/sa_cross.chosen.toml` with its record `design/joint/sa_cross.search.toml` (sa_cross sizing report, Joint pair step). `make search` therefore returns that choice and no longer `design/sa_cross.chosen.toml`, which `make` still measures, so the drawn cell is unchanged.

`birsa size` ends with a verdict line, after the design file and its summary:

| Verdict | Exit status | Meaning |
|---|---|---|
| `SIZING PASS` | 0 | Every row of the specification that the sizing judges is met. Aims that are missed are named on the same line |
| `SIZING OPEN` | 0 | Rows are missed, and `--pending FILE` lists each as open: `CELL:spec:ROW/schematic`, or `CELL:spec:ROW` for a cell that its configuration judges on a layout, with `*` allowed |
| `SIZING FAIL` | 1 | A row is missed that no pending list holds open |

The rows are the limits of the cell's signoff configuration, locked and the project's own, at their bound: every row of the read and idle benches at its corners and SAE edge, the read energy at `ff_125C_3v63` (the only corner where the sizing reads it), and each offset row as the mean plus the yield sigma times the hand sigma, whatever step gave way. An offset condition that the sizing sets aside, because the read misses the delay row there or the search finds no decision, counts as a missed offset row. The aims are 25 % under each row of the read and idle benches and the 75 % offset target. The summary's first line names each missed row with its worst figure, its limit, its corner and SAE edge and how many conditions miss, and the design file holds the same list (`unmet_rows`) and the aims apart (`unmet_aims`). A run that writes `design/CELL.toml` (`make`, `make search`) passes `--pending signoff/pending`. While it runs, `birsa size` prints one line a pass and one a role on standard error, with the time, the designs evaluated so far, the candidates tried and the best figure.

The values that a designer types are read as SPICE numbers, with or without the unit letter that ngspice reads, and are refused outside these ranges with a message that shows the accepted forms:

| Option | Range | Forms |
|---|---|---|
| `--bitline-cap` | 10 fF to 10 pF | `0.3p`, `0.3pF`, `300f`, `3e-13`; a bare `0.3` is refused |
| `--read-current` | 1 µA to 1 mA | `50u`, `50uA`, `0.05m` |
| `--tedge` (`birsa energy`) | 10 ps to 2 ns | `100p`, `100ps`, `0.5n` |
| `--precharge` | 0.3 to 0.7 of VDD | a plain number such as `0.5` |
| `--yield-sigma` | 1 to 7 | a plain number such as `3` |

Note that ngspice reads the letter F as femto, so `0.3F` is 0.3 fF and is refused for its range.

| Command | Writes | What it does |
|---|---|---|
| `birsa mismatch` | `design/mismatch.toml` | 100 diode-connected pairs a deck, 8 geometries of each device type at `tt_025C_3v30` and both slow corners, each deck with its own seed, and the Pelgrom coefficient of the pair fitted through the origin |
| `birsa size sa_cross --bitline-cap 0.3p --precharge 0.5 --yield-sigma 3 --read-current 50u --out FILE` | `FILE` (by default `design/sa_cross.toml`) | Sizes the roles that the start file lists in `sized` (`--start`, by default `design/sa_cross.start.toml`), with the capacitors of the wiring file (`--wiring`, by default `design/sa_cross.wiring.toml`) in every deck. The pairs: it measures the offset sensitivity of each pair with a 20 mV source on one device's gates, and picks the input and load pairs together. Of the pairs whose mean plus the yield sigma times the hand sigma stays within 75 % of the offset row and whose cells fit the width and the height left under the area row, less those larger in W and in gate area than another such pair, it ranks the rest by read energy at `ff_125C_3v63` (both SAE edges, with the SAE charge) and takes the first, least energy first, that reads a one to full rail and holds the target on its own measured sensitivities (up to twelve read in full and four measured a pass), so the load may shrink below the start's. A start whose pairs already hold the target is left only for pairs of less energy (by more than 1 %) that keep every row that the start meets and still hold the target with their own sensitivities. Where no pair holds the target, the row is held instead, and where none holds the row, the pair of least offset is kept and the verdict fails; a choice that does not settle in three passes stops with its best pair, its offset, the target and the run folder. An offset condition whose read misses the delay row is set aside and named. Every other role: one role at a time, it keeps the size of least read energy at `ff_125C_3v63` (the larger of 100 and 500 ps SAE edges, with the charge drawn from the SAE source) among the sizes whose nominal reads and operating points meet every row of the read and idle benches with 25 % of margin, until a pass changes no size. It times the sense enable on the ramp bench until Q minus QB holds the required swing, and writes the rows' nominal figures beside the sizes. The circuit is the one that the start file names, else the drawn one (`short_enable` for `sa_cross`); `--circuit` sizes a variant of the enable and output path, and a circuit other than the drawn one is refused unless `--out` names another file than `design/CELL.toml`. `--chosen FILE` also writes a start file with the chosen sizes that sizes no role, `--pending FILE` lets the rows that it holds open stand, and `--workers N` runs N ngspice runs at once |
| `birsa plot-foot` | `doc/sa_cross-foot-sweep.png` | The foot sweep of a design file or search record that holds one (`--design`, by default `design/variants/short_enable.toml`, the drawn variant as the variant study sized it) as a plot. A design file that `make` writes sizes no role and holds no sweep |
| `make pair-starts` | `build/design/sa_cross.pairs.toml`, `build/design/sa_mirror.pairs.toml` | Outside CI: the pair step from each amplifier's chosen sizes with only the pairs to size (`tests/cases/start_sa_cross_pairs.toml`, `tests/cases/start_sa_mirror_pairs.toml`), which must end with no more energy and no row lost that the start meets |
| `birsa check mismatch` | | Fails when a fitted coefficient is more than 15 % from sqrt(2) times the kit's card value |
| `birsa check offset sa_cross` | | Fails when the hand sigma and signoff's Monte Carlo sigma differ by more than a factor of 1.5 at any corner. It runs after `signoff run` in `make test` |
| `birsa check layout sa_cross` | | Reads the GDS that `make layout` wrote and fails when the input pair's p+ guard ring is missing or not closed around its gates, when a row of either latch cell does not end in a dummy (a gate on the ring's net) at each end, or when the input pair's gates are not ABBA over BAAB by net. `make check-layout` runs it, and `make test` before `signoff run` |
| `birsa montecarlo sa_cross --corner C --samples N --first-seed S` | | The offset bench with mismatch at one corner, outside CI, one seed a sample, with a wiring file's capacitors when `--wiring` is given, or on an extracted netlist in place of the schematic when `--netlist` is given |
| `birsa check wiring sa_cross` | | Compares the netlist that `signoff extract` wrote (`build/extracted/sa_cross.spice`) with `design/sa_cross.wiring.toml`, the wiring that the sizing saw, and fails when an entry is off by more than 20 % or 1 fF, whichever is larger, when a net is in only one of the two, when a net's coupling to Q and to QB differs by more than 0.05 fF, or when Q's and QB's totals differ by more than 0.1 fF. `make test` runs it after `make extract` |
| `birsa passives sa_cross --netlist N --out-dir D` | | Outside CI: two copies of an extracted netlist with each layer's wiring at the kit's minimum and at its maximum figures (the sheet and cut resistances of the minimum and maximum technology LEF, the capacitances of the minimum and maximum extraction rules), found by extracting the cell again with Magic with a changed copy of the kit's tech file, and a signoff configuration for each, for the slow corners with low R and C and the fast corners with high R and C |
| `birsa wiring sa_cross` | `design/sa_cross.wiring.toml` | The capacitance between each pair of nets of the netlist that `signoff extract` wrote, with the pieces of a net summed, the rails' pieces merged and the capacitance between the rails left out. `make wiring` extracts and writes it, outside CI, after a change of the layout |
| `birsa wiring sa_cross --estimate --circuit NAME --out FILE` | `design/variants/NAME.wiring.toml` | An estimate for a circuit with no extraction: every signal net at its wiring budget (Q and QB 14 fF, the series nodes of a gate 0.2 fF, every other net 3 fF), all of it to VSS |
| `birsa energy sa_cross --corner C [--tedge T]` | | The read energy of the larger read split by supply group (enable inverters, head and latch, transmission gates, output gates, output inverters, wiring to VDD) through a 0 V source in each group's supply, in a copy of the schematic with the wiring file's capacitors, and the charge drawn from the SAE source times VDD. It fails when the groups do not add up to the bench's `energy_pj` within 1 %. `make test` runs it at `ff_125C_3v63` with 500 ps edges |
| `birsa variants DESIGN... --out FILE` | `build/study/sa_cross-variants.md` | The variant table of the sizing report from the variants' design files, each on its own wiring file. `make variants` sizes each variant in `design/variants/` and writes it, outside CI |

The bare-pair decks of `birsa mismatch` are written by Birsa, so the plan's `pair` bench is not a file in `benches/`. The plot uses matplotlib, which `make` installs with the other packages.

The variants of the enable and output path are in `birsa/netlist.py` (`VARIANTS`), each with a start file, an estimate of its wiring and its sized design file in `design/variants/`. They are not drawn. `birsa netlist` and `birsa layout` write the circuit that the design file names, else the drawn one, and refuse a variant unless `--out` names another file than the cell's own (`cells/CELL.spice`, `build/gds/CELL.gds`).

`signoff/sa_cross_crossings.toml` adds the crossings of the specification's ranges that the locked corners leave out (sf and fs at both temperatures and supplies, `ff_125C_2v97` and `ss_n40C_3v63`) with the binding rows at each. It is run outside CI by `signoff sim signoff/sa_cross_crossings.toml BENCH --schematic --samples 40`. The crossings that set a row's worst value are kept in `signoff/sa_cross.toml` with that row.

### sa_mirror

`sa_mirror` is sized by the same step in the same two parts. `make search-mirror`, outside CI, sizes the roles of `design/sa_mirror.start.toml` (the input pair, the mirror, the tail, the pMOS on OUT and the output inverter) on `design/sa_mirror.wiring.toml`, an estimate that `birsa wiring sa_mirror --estimate --out design/sa_mirror.wiring.toml` writes (OUT and M 14 fF with the pair cells, every other signal net 3 fF), in 19 minutes with two runs at once on 8 cores shared with other runs (sa_mirror sizing report, Searches), and with the joint pair step its verdict now fails on the offset rows. Its record and choice are committed as `design/sa_mirror.search.toml` and `design/sa_mirror.chosen.toml`, and `make` measures the choice again into `build/design/sa_mirror.toml`, which signoff's `rebuilt` check compares with `design/sa_mirror.toml`. The pairs are chosen by the same joint step as those of `sa_cross`. The committed record and choice are those of an earlier pair step, which took the input pair and the mirror of least gate area together (sa_mirror sizing report, Searches). The step differs from that of `sa_cross` in one place, for the mirror alone: the sweeps of the other roles also hold the offset target (each candidate's nominal offset search plus 3 hand sigma), because the output inverter and the tail move the mirror's nominal offset by tens of millivolts. `birsa check offset sa_mirror` and `birsa montecarlo sa_mirror` work as for `sa_cross`.

signoff runs the benches of `benches/` on `sa_mirror` from copies that `make` writes into `build/benches/sa_mirror/`, with the cell's name in the title and instance lines. `signoff/sa_mirror_crossings.toml` holds the crossings that `signoff/sa_mirror.toml` leaves out, run outside CI as for `sa_cross`.

## Layout

`birsa layout sa_cross` draws the whole amplifier with Birsa's own generators, in the floorplan of `birsa/layout/amplifier.py`. From the bottom: the VSS rail; an nMOS row with the output inverters, the NAND gates and the SAE inverter, and a pMOS row with the same in pMOS, whose two channels meet between them; a tap strip for the pMOS rows' well; a pMOS row with the transmission gates' TP1 and TP2 and the head in two fingers about the centre line; an nMOS row with TN1 and TN2 and the foot in two fingers; the input pair, `sa_cross_pair`, and directly above it the load pair, `sa_cross_load`, on the VDD rail, so that Q and QB are short straps between the two. Every device of the Q side has its mirror image on the QB side about the vertical centre line. Each row feeds a channel of horizontal met2 tracks beside it; vertical met3 lanes join the channels and land on the latch cells' tracks, and only BL, Q, F, H and VDD and their images pass a latch cell. BL and BLB are met3 pins on the top edge, 7.0 um apart at the centres of the two bitcell columns, DOUT a met3 pin on the bottom edge, SAE a met2 pin on the left side, and VDD and VSS met1 rails along the top and bottom edges. signoff extracts it with `parasitics = "rc"`.

| Command | Writes | What it does |
|---|---|---|
| `birsa plot-layout CELL` | `doc/sa_cross-layout.png` | A small picture of a cell's GDS, its subcells flattened |
| `birsa study --compare` | `build/study/sa_cross-layout-table.md` | Each row at each corner on the schematic beside the extracted netlist, from the `spec/values.csv` of two signoff runs, and from the run logs of the extracted run where signoff wrote no value for a row |

`make layout-study SCHEMATIC=... EXTRACTED=... SCHEMATIC_RUN=... EXTRACTED_RUN=...` writes both, from the `spec/` folders of a schematic run and an extracted run and the names of those runs; the sa_cross layout study holds the picture and the table and names its runs.

## Planted faults

`signoff/sa_cross.toml` lists six `[[fault]]` entries, each a patch in `tests/faults/` whose first lines say that it is a deliberate test bug, which signoff's faults check plants in a copy of the project and rebuilds. Four change the layout generators and are rebuilt with `make layout`: `output_bitline_short` (a met3 piece from DOUT's lane to BL's, which LVS must catch), `poly_spacing_cut` (a dummy gate 0.1 um from the input pair's first gate, which DRC must catch), and `guard_ring_missing` and `dummies_missing`, which `make check-layout` must catch. Two are rebuilt with `make views`, and their patches change the code that reads the design file or draws from it, not `design/sa_cross.toml`, so that they still apply after `birsa size` writes new sizes: `input_width_halved` (the two fingers of input device N1 in the pair's top row get their gate on the common source, in the netlist and the layout, so N1 keeps half its W), aimed at the offset row at the crossing `sf_n40C_3v63` (`offset_at_crossing`), and `tail_shrunk` (every finger of the foot at the kit's minimum W and four times the design's L), aimed at the `delay` row as the plan names it. signoff simulates the whole row that a fault is aimed at, and the plan's `offset` row under `input_width_halved` kept a CI run on 2 cores in its faults check past 56 minutes (sa_cross layout study, Planted faults).

## Benches

The ngspice decks in `benches/` are run by signoff at the corners, samples and conditions of each row of `signoff/sa_cross.toml`, with ngspice's KLU solver (`[spice]` there), which gives the figures of the default solver in about 55 % of the time on the extracted netlist (sa_cross layout study, Simulation and CI time). Birsa's own runs keep the default solver.

| Bench | Prints | Run by signoff |
|---|---|---|
| `read.sp` | `delay_ns` (the larger of `delay_one_ns` and `delay_zero_ns`), `kickback_mv`, `energy_pj`, `glitch_pct`, `reset_mv` | yes |
| `offset.sp` | `offset_mv`, or no figure when the search can't bracket | yes |
| `idle.sp` | `current_na` | yes |
| `ramp.sp` | `bitline_ns`, `lag_ns`, `latch_ns`, `latch_split_mv`: the times for the bitlines and for Q minus QB to reach the `swing` parameter (100 mV) under the read current `iread`, with a window of twice C·ΔV/I plus 3 ns for any bitline capacitance `cbl` | no, Birsa's own; the sizing step takes the sense-enable delay from it |

The read bench times the delay to the correct output in both reads, from SAE at 50 %. In the read of a one it is DOUT at 90 % of VDD, and a read that never gets there prints no delay. In the read of a zero it is zero while DOUT stays below 10 % of VDD from SAE rise until 1 ns after SAE falls, and otherwise the last fall of DOUT through 10 % in that window. A latch that lets DOUT rise in the read of a zero therefore gives a long delay and not a short one. The read and offset benches load DOUT with 10 fF, and every delay figure of Birsa's documents holds for that load; more load adds delay, through the output inverter (pMOS 2.0 / 0.5 um in `sa_cross`), and no row is run with more.

Each measurement is tested against a hand value through `signoff sim --schematic` with stand-in cells in `tests/cases/`. One bench is run alone by `signoff sim signoff/sa_cross.toml BENCH --schematic`. After `make test`, `make study` writes the schematic study table, the worst value of each row at each corner, to `build/study/` from the values of that run.

## Documents

The documents are in `doc/`. `doc/design_review.rst` is the design review's table: each failing case with its severity, its fix or the reason for none, and the test or run that covers it, or the pending row that keeps it open. `doc/sa_cross-schematic.md` is the schematic study of `sa_cross`, `doc/sa_cross-sizing.md` its sizing report, with the wiring that the sizing sees, the energy split and the study of circuit variants, and `doc/sa_cross-layout.md` its layout study, with the floorplan, the wiring of each net against its budget, the closing of the loop between sizing and extraction, the rows on the extracted netlist and the planted faults. `doc/sa_mirror-sizing.md` is the sizing report of `sa_mirror`, with its hand figures beside signoff's and its rows at every corner, and `doc/sa_mirror-schematic.md` its schematic study, with the rows that bind and why.

The committed netlists in `cells/` are generated by `birsa netlist` and must not be edited. GDS, extraction output and logs are never committed.
