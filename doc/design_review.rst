Design review table
===================

Each failing case found in a review of the Birsa plan is listed here with its severity, its fix or the reason for none, and the test or run that covers it. Where the part that covers a case is not built yet, the row of ``signoff/pending`` that keeps it open is named instead. The cases come from the design review of the Birsa plan (its findings, the finding found while checking the fixes, and the review of the sizing plan), from the second review of the plan, from a probe of the read bench's delay, from the review of the drawn ``sa_cross`` on its extracted netlist (the sa_cross layout study), from the review of the energy and wiring plan (findings E1 to E5), from the sizing that sees the wiring (the sa_cross sizing report), from the sizing and schematic study of ``sa_mirror`` (the sa_mirror sizing report and schematic study), from the review of the turn on energy, right reads and the mirror (findings T1 to T5), from a first use of ``birsa size`` with the inputs that a designer types, on a fresh clone with an empty HOME, from a review of the drawn ``sa_cross`` in an array designer's cycle and its sequel on the split that a read needs in that cycle, and from a KLayout check of the drawn ``sa_cross`` against the kit's rules that signoff's DRC does not run.

Severity is *high* where a binding row is missed or a check would pass a broken design or fail a good one, *medium* where a measurement or a check is weaker than it should be, and *low* where only the order of work or the budget is affected. "The CI run" is ``make test`` in ``.ci/run``, which runs the unit and bench tests, ``signoff run signoff/sa_cross.toml`` with 40 samples at the five locked corners on the netlist of ``sa_cross`` extracted with wire resistance, and ``signoff run signoff/sa_mirror.toml`` with 40 samples at the same corners on the schematic of ``sa_mirror``, which is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 26 8 33 33

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - Read energy over the limit at the fast corners: the gate-input pair conducts its tail current for the whole enable pulse (about 2 pJ at ``ff_125C_3v63``)
     - high
     - ``sa_cross`` is a latch with isolating transmission gates, which draws no current once resolved
     - ``energy`` and ``energy_slow_sae`` rows in the CI run; ``test_energy_of_a_switched_resistor``. The extracted netlist misses the row for another reason, the size of the latch and its wiring (see the layout review below), and it is open as ``sa_cross:spec:energy``
   * - Kickback over the limit: the drains and tail couple onto floating bitlines through the pair's gates (43 mV at ``ff_n40C_3v63``)
     - high
     - Transmission gates cut the latch from the bitlines from SAE rise on
     - ``kickback`` and ``kickback_slow_sae`` rows in the CI run; ``test_kickback_through_a_known_capacitor``, ``test_reset_is_charge_sharing_with_the_bitline``. Met on the extracted netlist in the CI run (least margin 54 %, 9.15 mV at ``ff_n40C_3v63`` with 500 ps edges)
   * - No output edge in the read of a zero, so a delay there times nothing
     - medium
     - The project's ``glitch`` row holds DOUT under 10 % of VDD in the read of a zero. The delay case below replaces the first fix, a delay timed in the read of a one alone
     - ``glitch`` and ``glitch_slow_sae`` rows in the CI run; ``test_delay_through_a_known_rc`` (glitch of an RC stand-in), ``test_read_with_no_output_edge_fails``
   * - Offset search clips at its range, so a halved input device gives equal samples and no catch
     - high
     - The search doubles its range from ±50 mV up to ±VDD/2 and prints nothing when it can't bracket
     - ``test_offset_with_150_mv_in_series_with_bl``, ``test_offset_with_150_mv_in_series_with_blb``, ``test_offset_search_that_never_flips_gives_no_figure``; the ``input_width_halved`` fault in the CI run, which signoff's faults check counts as caught by ``offset_at_crossing`` (sa_cross layout study, Planted faults). The ``offset`` row that the plan names is met on the extracted netlist, with 30.51 % of margin at ``ss_125C_2v97`` (-24.32 mV) and 29.96 % at its worst corner ``ff_125C_3v63`` (-24.51 mV) in the extracted run on the tree of commit bc20b77 (sa_cross layout study, Rows on the schematic and on the extracted netlist). The fault is aimed at ``offset_at_crossing`` because signoff simulates the whole row that a fault names, and under the fault the ``offset`` row's 200 offset searches on the extracted netlist kept a CI run on 2 cores in its faults check past 56 minutes
   * - CI ran sign-off twice, and own checks before their input existed
     - low
     - ``make test`` runs the tests, ``signoff run`` and the checks that read its report once each and in that order, and ``.ci/run`` calls ``make`` and ``make test`` once
     - The Makefile's ``test`` target in the CI run. The checks that read the report are open as ``birsa:check:offset``
   * - Icarus Verilog ignores specify timing checks, so the model's timing check would never fire
     - medium
     - A behavioural check of ``$realtime`` against SAE rise, with one test just inside and one just outside the sense-enable delay
     - Open as ``birsa:view:verilog``
   * - Pending list could hide a row once met, under the lock's broad rows
     - medium
     - The lock's broad rows are narrowed at each review, and the project's list names each open item
     - The lock check of ``signoff run`` in the CI run, against ``signoff/pending``, whose ``sa_cross`` rows name single spec items
   * - Read bench without the column pass device, which is weakest at ``ss_n40C_2v97``
     - medium
     - One nMOS column-select device (W = 2 µm, L = 0.5 µm, gate at VDD) on each bitline of the read and ramp benches
     - Every read row in the CI run; ``test_ramp_of_a_known_latch_rc``. The slice at ``ss_n40C_2v97`` is open as ``birsa:slice:read_16x4``
   * - First issue too large for one session with its flow runs
     - low
     - None needed in the design. The work was split along the order of work in the plan
     - None, as it concerns planning only
   * - Output NAND gate on Q alone couples SAE into Q (a systematic offset of about 65 mV)
     - high
     - A matched NAND gate and inverter on QB
     - ``test_output_gates_are_matched_on_both_latch_nodes``; the ``offset`` row, whose mean stays within 0.6 mV of zero on the schematic (sa_cross sizing report) and within 2.0 mV on the extracted netlist at every corner and edge rate (sa_cross layout study, Offset)
   * - Load weight from a DC point sizes the input pair past the energy row, and makes the hand sigma 1.5 times the Monte Carlo one
     - high
     - Each pair's offset sensitivity is measured by an offset search with a known shift in series with one device, and the pair step holds energy at ``ff_125C_3v63`` with 500 ps edges as a constraint. The step now minimises that energy instead of bounding it (sa_cross sizing report, Choice)
     - ``birsa size sa_cross`` in ``make`` measures both sensitivities at every corner and edge rate of the offset rows, again on the chosen sizes (input pair 0.537 to 0.732, load pair 0.396 to 0.493 in ``design/sa_cross.toml`` as committed at e69c4f2), and ``birsa check offset sa_cross`` in the CI run holds the hand sigma within 1.5 of signoff's (1.01 to 1.12 on the schematic of the sizing of commit 6b742c5, in the sa_cross sizing report, and 0.70 to 1.10 on the extracted netlist of the previous drawing with the sensitivities measured on its extracted wiring, in the CI run of commit d4ae3f2), ``test_hand_sigma_is_the_root_sum_of_both_pairs``, ``test_the_smallest_pair_that_meets_the_target_is_chosen``. The read energy at ``ff_125C_3v63`` with 500 ps edges kept 3 % of margin on the schematic of the sizing of commit 6b742c5. The drawn design misses its row there on its schematic (1.024 pJ) and on its extracted netlist (1.719 pJ), in the schematic run and the extracted run on the tree of commit bc20b77 (see the layout review below)
   * - Offset margin rests on one 40-sample draw, which a fresh draw misses in about 5 % of cases
     - medium
     - The 75 % target is held by the hand sigma, and a 200-sample Monte Carlo at the worst corner and both edge rates confirms it outside CI
     - The 200-sample Monte Carlo of the sa_cross sizing report, ``birsa montecarlo sa_cross --corner ff_n40C_3v63 --samples 200 --first-seed 1001``, outside CI: mean + 3 sigma 22.70 mV at 100 ps and 25.46 mV at 500 ps edges against the 26.25 mV target, for the second sizing
   * - Nothing after sizing catches a wrong sense-enable delay, since the slice reads correctly with it halved
     - high
     - The slice prints Q minus QB at the 50 % point of SAE at both slow corners, with a case at half the delay
     - Open as ``birsa:slice:read_16x4``, whose reason names that check
   * - The two-read delay gives no figure for a good read of a zero, which voids the run
     - high
     - The read of a zero gives zero while DOUT stays below 10 % of VDD, and a read of a one that never reaches 90 % is the only case with no figure
     - ``test_delay_of_a_good_read_of_a_zero_is_zero``, ``test_read_of_a_zero_just_either_side_of_10_percent``, ``test_read_of_a_one_just_short_of_90_percent_gives_no_delay``, ``test_read_of_a_one_just_past_90_percent_gives_its_delay``, ``test_read_with_no_output_edge_fails``; the ``delay`` rows in the CI run
   * - Both spec faults break when the sizer changes its output, and a halved finger can fall below the kit's minimum width
     - medium
     - The patches are written against the code that reads the design file, with dummies for half the input fingers and the foot at the kit's minimum W
     - ``input_width_halved`` and ``tail_shrunk`` are ``[[fault]]`` entries built with ``make views``, whose patches change the netlist writer, the layout generator and the design file's reader; signoff's faults check catches ``tail_shrunk`` by the ``delay`` row that the plan names and ``input_width_halved`` by ``offset_at_crossing``, in the CI run (sa_cross layout study, Planted faults); before the drawn cell met the plan's rows, by ``offset_at_crossing`` and ``glitch_slow_sae_at_crossing``, since the ``offset`` and ``delay`` rows that the plan names then missed on the extracted netlist. An earlier ``tail_shrunk``, a foot of 0.42 / 0.5 µm, survived every delay row (see the planted-fault case below and E1). The four faults of the layout (``output_bitline_short``, ``poly_spacing_cut``, ``guard_ring_missing``, ``dummies_missing``) are ``[[fault]]`` entries whose patches change the generators, not the sized file, and signoff's faults check catches each in the CI run
   * - Second review: the sense-enable delay is timed to the bitline swing, but the latch nodes lag behind it (56 mV of latch split at a 100 mV bitline split, 0.29 ns behind, at ``ss_125C_2v97``)
     - high
     - The sense-enable delay is the time until Q minus QB reaches the required swing, from the ramp bench at the slowest corner
     - ``birsa size sa_cross`` in ``make`` times the sense-enable delay on the ramp bench until Q minus QB holds the required swing (100 mV), at every corner of the configuration, and keeps the largest (1.426 ns at ``fs_125C_2v97`` with the extracted wiring, in ``design/sa_cross.toml`` as committed at e69c4f2; 0.908 ns on the schematic of the sizing of commit 6b742c5); ``test_sense_enable_delay_against_the_hand_figure``, ``test_ramp_of_a_known_latch_rc``, ``test_a_swing_that_is_never_reached_gives_no_delay``. The slice's check is open as ``birsa:slice:read_16x4``
   * - Second review: kickback is signed off only with ideal 100 ps SAE edges, and the foot on SAE pulls on the bitlines while the transmission gates are still on (13.6 mV at 500 ps edges)
     - medium
     - Every row of the read and offset benches is held at 500 ps edges too, and the port table limits SAE edges to 500 ps. The first fix put the foot and the head two and three inverter delays after SAE. The drawn circuit, ``short_enable``, has the foot on SAE and the head on SAEB again, because the variant study chose it for its read energy (sa_cross sizing report, Circuit variants)
     - The ``_slow_sae`` rows in the CI run. ``kickback_slow_sae`` is met with the drawn circuit, worst 7.989 mV on its schematic and 9.153 mV on its extracted netlist at ``ff_n40C_3v63``, in the schematic run and the extracted run on the tree of commit bc20b77 (sa_cross layout study, Rows on the schematic and on the extracted netlist); ``test_amplifier_ports_subcells_and_devices`` checks the foot on SAE, the head on SAEB and no SAED net
   * - Delay timed on the read of a one alone gets shorter as the latch gets worse: with the foot at 0.42 / 2 µm the read of a one was faster than with the design's foot, while the read of a zero put DOUT at 16 to 81 % of VDD
     - high
     - ``delay_ns`` is the larger of the read of a one (DOUT at 90 % of VDD) and the read of a zero (zero, or the last fall of DOUT through 10 % until 1 ns after SAE falls)
     - ``test_delay_through_a_known_rc``, ``test_delay_of_a_good_read_of_a_zero_is_zero``, ``test_delay_of_a_zero_held_at_half_supply_until_sae_falls``, ``test_real_cell_with_a_weak_foot_is_slow_at_the_slow_hot_corner``; the ``delay`` rows in the CI run. The real cell with its foot at 0.42 / 4 µm gives 1.73 ns at ``tt_025C_3v30``, under the 2 ns that its test expects, listed as ``birsa:miss:read_weak_foot_tt``. An earlier ``tail_shrunk`` fault, a foot of 0.42 / 0.5 µm, read faster than the sized foot and was caught by the glitch row at ``sf_125C_3v63`` instead (see the planted-fault case below). The fault now puts the foot at four times the design's L and is caught by the ``delay`` row (E1)
   * - Layout review: in the first drawn cell the enable nets ran beside the Q lane and not beside the QB lane, and they switch while Q and QB float, so the extracted netlist gave a systematic offset of 44.6 mV at ``tt_025C_3v30`` (1.0 mV with the coupling capacitors taken out)
     - high
     - Q and QB run on mirrored lanes whose neighbours are mirror images along their whole length; each enable net runs on the centre line or on a lane and its mirror image, with tracks that reach both; each group of enable devices ends in a supply region on both sides
     - ``test_latch_nodes_and_bitlines_run_on_mirror_images``, ``test_latch_lanes_have_mirrored_neighbours``, ``test_no_enable_lane_runs_beside_a_latch_lane``; the ``offset`` rows in the CI run, whose extracted mean the sa_cross layout study gives at every corner
   * - Layout review: DOUT's lane beside the bitline's coupled the output swing onto the floating bitline, 22 to 23 mV of kickback at the fast corners against the 20 mV row
     - high
     - DOUT's lane runs at the cell's side, far from the bitline's
     - The ``kickback`` rows in the CI run
   * - Layout review: with the first sizing, the wiring of the drawn cell slowed the enable inverters and the output stage so far that the read of a one at ``ss_125C_2v97`` did not reach 90 % of VDD within the read window (38 of 40 runs in a signoff run of an earlier drawn cell, not committed; no delay in the nominal run of attempt 1 of the sa_cross layout study), and the offset there went far over its row (131.7 mV at 3 sigma in that run, 172.5 mV nominal in attempt 1)
     - high
     - The head and the three enable inverters are twice the hand sizes, and the pairs and the foot are sized again with them. The NAND gates and output inverters keep their sizes, because doubling them as well put the schematic's read energy over its row. The delay at ``ss_125C_2v97`` stayed over its row until the compact floorplan and the sizing on its own extraction
     - The ``delay`` rows in the CI run, met on the extracted netlist (1.792 and 1.853 ns at ``ss_125C_2v97``); the crossing ``fs_125C_2v97`` is open as ``sa_cross:spec:delay_at_crossing``
   * - Layout review: the wiring of the drawn cell adds about a picojoule to the read energy (the extracted netlist draws 1.7 to 2.3 pJ at the typical and fast corners against the 1 pJ row), while the schematic keeps 4 % of margin
     - high
     - A compact floorplan (1.677 pJ against 2.36 pJ extracted) and a sizing that counts the extracted wiring. Three attempts, each sized, drawn and extracted, still miss the row: the schematic alone of the design draws 0.998 pJ at ``ff_125C_3v63`` with 500 ps edges, and the wiring adds 0.63 pJ (sa_cross layout study, Read energy)
     - The ``energy`` rows in the CI run; open as ``sa_cross:spec:energy`` and ``sa_cross:spec:energy_slow_sae`` with the extracted figure and the three attempts
   * - Layout review: extraction with wire resistance made each offset search about 20 times slower than on the schematic (2,361 resistors, most of them in the supply meshes of tap strips and densely contacted rings), too slow for CI
     - low
     - No tap strips under the rails, where the latch cells' rings tie the well and the substrate, and ring contacts at three times the minimum pitch
     - The CI time, given in the sa_cross layout study
   * - Planted-fault review: the rows that the plan names for ``input_width_halved`` (``offset``) and ``tail_shrunk`` (``delay``) missed at ``ss_125C_2v97`` on the extracted netlist of the earlier drawings, and signoff counts a fault only where it turns a passing item into a failing one, so no catch could be counted on them
     - medium
     - Each fault was aimed at a row of the same bench that passed, at a crossing kept in the configuration, until ``sa_cross:spec:offset`` and ``sa_cross:spec:delay`` were met on the compact floorplan. ``tail_shrunk`` is now aimed at ``delay``; ``input_width_halved`` stays at ``offset_at_crossing``, because signoff simulates the whole row under a fault and the plan's ``offset`` row kept a CI run on 2 cores in its faults check past 56 minutes
     - signoff's faults check in the CI run (sa_cross layout study, Planted faults)
   * - Planted-fault review: the foot of ``tail_shrunk`` (0.42 / 0.5 µm, the kit's minimum W with the sized L, since the sized foot of 0.7 / 0.5 µm is not at minimum W) reads faster than the sized foot on the extracted netlist (2.39 to 2.45 ns against 2.58 ns at ``ss_125C_2v97``), so no delay row can catch it, while DOUT rises to 13.4 % of VDD in the read of a zero at ``sf_125C_3v63`` with 500 ps edges
     - medium
     - Superseded by finding E1: the fault now puts the foot at the kit's minimum W and four times the design's L
     - signoff's faults check in the CI run, by the ``delay`` row
   * - Planted-fault review: at ``ss_125C_2v97`` the halved N1 pulls against the drawn cell's own systematic offset (mean +26.9 mV), and four samples gave -1.4 to 14.3 mV there with 100 ps edges, inside the offset row, while ``sf_n40C_3v63`` gave -70 to -94 mV and ``tt_025C_3v30`` -46 to -69 mV
     - medium
     - None: the other corners of the offset rows catch it. The slow hot corner's offset is now met, with a mean of -1.6 mV (sa_cross layout study, Offset)
     - ``signoff sim`` of the offset bench with the fault, four samples a corner (sa_cross layout study, Planted faults); ``offset_at_crossing`` in the faults check of the CI run
   * - Planted-fault review: with the two spec faults, a CI run on 2 cores was estimated over the plan's 45 minutes, most of it in read transients and offset searches on the extracted netlist
     - low
     - The read bench steps at 10 ps, not 5 ps: on the extracted netlist every figure moved by less than 0.05 % and a run took 59 % of the time. signoff runs ngspice with its KLU solver, which gave every offset unchanged and every other value within 0.016 % in about 55 % of the time. A 20 ps step of the offset bench changed the schematic's offsets enough that ``make design`` chose another pair, load and foot, so that bench kept its 10 ps step then. It steps at 50 ps at most now (see the CI time case of ``sa_mirror`` below)
     - The CI time and the comparison of both steps in the sa_cross layout study (Simulation and CI time); signoff's ``rebuilt`` check holds the design file that ``make design`` writes with the 10 ps step to the committed one
   * - E1: ``tail_shrunk`` can't fail the delay row, because its foot of 0.42 / 0.5 µm reads faster than the sized foot of 0.7 / 0.5 µm (1.036 against 1.066 ns in the foot sweep of the schematic)
     - medium
     - The patch puts every finger of the foot at the kit's minimum W and four times the design's L (2 × 0.42 / 2.0 µm for the foot of 2 × 0.42 / 0.5 µm), and the layout generator moves the transmission gates outward so that the longer foot can be drawn. A probe of four samples at three corners on the extracted netlist gave delays up to 3.255 ns at ``ss_125C_2v97``, 8 of 12 over the 2 ns row
     - signoff's faults check in the CI run, with the entry aimed at ``delay`` (sa_cross layout study, Planted faults)
   * - E2: a check of net totals misses a lopsided latch; 0.1 fF more from an enable net on one latch node moves it by about 12 mV while it floats
     - high
     - ``birsa check wiring`` compares every pair of nets of a fresh extraction with ``design/sa_cross.wiring.toml``, which ``birsa wiring`` writes with one entry for each pair of nets, and holds each net's coupling to Q against its mirror image's to QB within 0.05 fF and the two totals within 0.1 fF
     - ``tests/test_check_wiring.py`` (an entry just inside and just past each limit, the lopsided case with Q and with QB larger, a net in only one file, a missing and a garbled netlist); ``birsa check wiring sa_cross`` in the CI run, which passes on the drawn cell (VDD 0.030 fF apart, the totals 0.014 fF apart)
   * - E3: the circuit variants would be ranked on the extracted wiring of the drawn circuit, which credits a variant with fewer enable stages about 0.49 pJ and counts a new net as free
     - high
     - Each variant is sized and ranked on its own estimate file (``birsa wiring sa_cross --estimate --circuit NAME``), which lists every net of that variant at its wiring budget. The back-annotation refuses a wiring file that names a net the circuit does not hold
     - ``test_a_variant_takes_its_own_wiring_and_refuses_another``, ``test_annotation_refuses_a_net_that_the_subcircuit_lacks``; the variant study of the sa_cross sizing report (``make variants``, outside CI). The ranking after the first extraction of the chosen variant was not run again and is open as ``birsa:sizing:wiring``
   * - E4: a late output enable made by delaying SAE turns off late, so DOUT can rise after SAE falls when the transmission gates reconnect the latch
     - high
     - The late enable of the ``late_enable`` variant is SAE AND its delayed copy SAED, in a three-input NAND gate, so it turns off with SAE. ``birsa variants`` reports DOUT and the supply current in the nanosecond after SAE falls for every variant
     - ``tests/test_variants.py``; the variant study of the sa_cross sizing report
   * - E5: the read energy leaves out the charge of SAE's gates, so a variant that moves a gate onto SAE looks cheaper than it is
     - medium
     - The sizing minimises the bench's energy plus the charge drawn from the SAE source times VDD, and ``birsa energy`` prints that charge on a line of its own. The locked row keeps the bench's figure
     - ``test_the_energy_counts_the_sae_charge_at_the_larger_edge``, ``test_the_read_deck_takes_the_bitline_capacitance_and_the_sae_charge``, the energy tests of ``tests/test_energy.py``; ``birsa energy sa_cross --corner ff_125C_3v63 --tedge 500p`` in the CI run. On the tree of commit bc20b77 it gave 0.420 pJ of SAE charge against 1.626 pJ of read energy for the drawn design (sa_cross layout study, Read energy), and at commit 65476ff 0.392 against 2.300 pJ for the previous drawing. The datasheet's SAE input capacitance is open as ``birsa:view:datasheet``
   * - Wiring sizing: with the wiring of the previous drawing (design file of commit d4ae3f2), the nominal offset at ``ss_125C_2v97`` was +15.5 mV with 100 ps edges and +44.3 mV with 500 ps edges on the back-annotated schematic, because the latch there resolved a small input only at the end of the read window. No pair can hold the offset row there, and a pair step that tried would grow the pairs past the area row
     - high
     - The pair step sets aside every offset condition whose read of a one misses the delay row, and names it in the design file (``offset_set_aside``); the delay row is the one that must be met there
     - ``test_offset_conditions_whose_read_is_late_are_set_aside``, ``test_a_condition_set_aside_does_not_size_the_pairs``; ``make`` writes the conditions set aside into ``design/sa_cross.toml``. The drawn cell's design file sets none aside, and both rows are met on the extracted netlist
   * - Wiring sizing: in a first sizing of the ``nor_output`` variant, one output size met the delay row at one crossing only by missing the glitch rows, so no candidate met every row that some candidate met, and the step took the nearest candidate and let the glitch rows slip
     - medium
     - Where no candidate meets every row, the rows that the fewest candidates meet give way one at a time, until some candidate meets the rest
     - ``test_a_row_that_one_candidate_meets_at_the_cost_of_another_gives_way``, ``test_rows_that_no_candidate_meets_together_give_way_in_the_configurations_order``
   * - Wiring sizing: two sizings started together wrote their ngspice runs into the same folders, so each could read the other's figures
     - medium
     - Each output file of ``birsa size`` has its own folder of runs under ``build/birsa/size/``
     - The variant study, whose five sizings and ``make design`` ran at the same time in separate folders
   * - Any load a user may give: ``birsa size`` with 0.6 pF and 20 µA stopped with an ngspice error, because the ramp bench's window was fixed at 3 ns while C·ΔV/I was 3 ns
     - medium
     - The ramp bench's window is the start time plus twice C·ΔV/I plus 2 ns, and the bitline capacitance is a parameter of the bench
     - ``test_the_ramp_window_follows_a_larger_load_and_a_weaker_cell``, ``test_the_ramp_deck_takes_the_bitline_capacitance``; ``birsa size sa_cross --bitline-cap 0.6p --precharge 0.5 --yield-sigma 3 --read-current 20u`` outside CI (sa_cross sizing report)
   * - The symmetry rule of finding E2, applied to the wiring file of the previous drawing (commit 65476ff): the rails couple to Q and QB 0.07 fF (VDD) and 0.12 fF (VSS) apart, DOUT couples 0.18 fF to Q against 0.01 fF from DOUTB to QB, and every net with a mirror image (BL, X, XM, DOUT) couples to one latch node by design
     - medium
     - The check compares a net's coupling to Q with its mirror image's coupling to QB, and counts the rails. The compact floorplan mirrors every device and lane of the Q side on the QB side and draws the foot and head in two fingers about the centre line
     - ``birsa check wiring sa_cross`` in the CI run (worst lopsided net VDD, 0.030 fF apart; sa_cross layout study, Wiring against the budget)
   * - The back-annotated schematic carries no junction areas (the sizing's device lines give W and L only), so it reads fast and low against the extracted netlist
     - low
     - None needed while the difference stays within 10 %: at ``ff_125C_3v63`` with 500 ps edges it reads the energy 3.3 % low and the delay 5.8 % short, at ``ss_125C_2v97`` 3.5 % and 8.8 %
     - The comparison of the sa_cross sizing report (Wiring seen by the sizing)
   * - Closing the loop: the previous design file's sizes, chosen on the wiring of an earlier drawing (71.4 fF) and drawn in the compact floorplan, read the zero that follows a one wrongly on its own extraction, in all 40 samples at ``ss_125C_2v97`` and 8 of 40 at ``ss_n40C_2v97`` (DOUT to 99.8 % of VDD, a delay of 3.55 ns). 0.1 ns before the second read, Q and QB still stood at 1.527 and 1.457 V against bitlines of 1.436 and 1.534 V: after SAE fell, SAEB rose so slowly (0.83 V 0.4 ns after SAE's fall) that the head stayed on while the transmission gates joined the latch nodes to the bitlines again, and the latch nodes, the load pair and H had not given their charge back through the gates when SAE rose again
     - high
     - The sizing searches every role again on the extraction of the cell's own drawing, and the back-annotated schematic of the earlier sizes shows the same wrong read (glitch 99.8 % at ``ss_125C_2v97``), so the search sees it
     - The ``glitch`` and ``delay`` rows in the CI run; ``birsa check wiring sa_cross`` in the CI run holds the fresh extraction to the wiring that the sizing saw (sa_cross layout study, Closing the loop)
   * - Closing the loop: the search judges nominal runs, and chose an SAE inverter pMOS of 0.42 µm, with which one sample of 40 at ``ss_125C_2v97`` read the zero after a one wrongly on the extracted netlist (glitch 14.2 %) and two more came within 1.5 points of the row, for the reason of the case above
     - high
     - ``enable_p`` is not sized and stands at 1.0 µm in the start file; the same three samples gave 2.7 to 2.9 % with it on a copy of the extracted netlist. The search does not hold rows over mismatch samples; a sizing over samples would cost some 40 times the runs
     - The ``glitch`` rows in the CI run, 40 samples a corner
   * - Closing the loop: when the delay's 25 % margin can't be met, the rows that give way keep only the sizes within 5 % of the best delay, so a search that starts from its own choice can move on to larger devices and more energy; from the design's sizes with ``enable_p`` at 1.0 µm it went to pairs of 4 × 0.7/0.8 and 8 × 2.0/0.7 µm and 1.73 pJ, whose drawing missed the wiring file by 1.15 fF between H and Q, and a search on the extraction of another such drawing went to an input pair of 8 × 0.8/0.6 µm
     - medium
     - None in this issue. The design is the choice of the search from the previous design's sizes, with ``enable_p`` held; the loop is closed in that the design's extraction agrees with the wiring that sized it, not at a fixed point of the search (sa_cross layout study, Closing the loop)
     - ``birsa check wiring sa_cross`` in the CI run; the search record ``design/sa_cross.search.toml``; open as ``birsa:sizing:wiring``
   * - The search of every role evaluates some 350 designs of 21 runs each, 22 minutes on 8 cores, too long for CI on 2
     - low
     - ``make search`` runs it outside CI and writes its choice to ``design/sa_cross.chosen.toml``, a start file that sizes no role; ``make`` measures those sizes again in about a minute, and signoff's ``rebuilt`` check holds the result to ``design/sa_cross.toml``
     - signoff's ``rebuilt`` check in the CI run. CI does not run the search again
   * - Wiring budget: the drawn cell keeps Q and QB at about 25 fF against the plan's 14 fF with the latch cells, SAE at 17.6 fF, SAEB at 11.7 fF, H at 12.3 fF, F at 7.0 fF, X and XB at 5.0 fF and DOUT at 4.4 fF against 3 fF each
     - medium
     - None in this issue. The latch cells alone hold most of Q's wiring (the load pair's eight fingers), and SAE reaches the foot, the transmission gates' pMOS, both NAND gates and the SAE inverter on lanes at both sides
     - Open in ``birsa:sizing:wiring`` with the figures of ``birsa wiring``
   * - Passives against transistors: with a line of the kit's Magic tech file changed by 2 % or by 0.5 %, Magic merges the nodes of the VSS mesh otherwise, so a resistor can't be found again by its place in the list, and the probe stopped
     - medium
     - Each resistor is found again by its two nodes; one that some run lacks, or that joins the same two nodes as another, takes the bound whole
     - ``test_a_resistor_is_found_by_its_nodes_in_either_order_and_a_doubled_pair_is_dropped``; the probe of the sa_cross layout study (Passives against transistors), outside CI
   * - Crossing ``fs_125C_2v97`` (fast nMOS, slow pMOS, hot, low supply): on the extracted netlist 5 of 40 samples let DOUT rise to 16 to 41 % of VDD in the read of the zero that follows a one, 4 of them past 2 ns, for the reason of the slow SAEB above; no glitch row is run at that crossing, and the delay row there catches it
     - high
     - None in this issue. A wider SAE inverter pMOS or an equalizing device between Q and QB while SAE is low would shorten the reset; neither was sized or drawn here
     - Open as ``sa_cross:spec:delay_at_crossing`` and ``sa_cross:spec:delay_slow_sae_at_crossing``, whose reasons name the wrong reads
   * - ``sa_mirror`` sizing: with the smallest input pair taken first, as for ``sa_cross``, the pair step gave the mirror a load of 8 × 2.0 / 0.5 µm beside an input pair of 8 × 0.9 / 0.5 µm, and the gates of that load on M left no tail of the candidates that read a one to full rail at every condition, so the search stopped
     - medium
     - The mirror's input pair and load are chosen by their gate area together, least first, because both hang on nodes that the tail must pull down within the delay row. Where no pair and load hold the offset row, the pair and load of least offset that fit are kept and the row gives way, and the pairs are chosen again after the other roles
     - ``test_the_mirror_keeps_the_least_area_of_both_pairs_that_meets_the_target``, ``test_the_mirror_choice_does_not_depend_on_the_candidates_order``, ``test_a_mirror_that_no_pair_can_hold_to_the_row_keeps_the_least_offset``; the search recorded in ``design/sa_mirror.search.toml`` (sa_mirror sizing report, Searches)
   * - ``sa_mirror`` sizing: the single output inverter switches at a level of its own while OUT balances at the mirror's diode level, so the tail and the output devices move the nominal offset by tens of millivolts (-25.5 mV at ``ss_125C_2v97`` to +9.7 mV at ``ff_125C_3v63`` in a search that sized them on the read and idle rows alone), and no pair could then hold the offset row
     - high
     - The mirror's role sweeps hold the offset target too, as each candidate's nominal offset search plus 3 hand sigma on the sensitivities last measured. ``sa_cross`` keeps matched output gates on both latch nodes and its own sweeps
     - ``test_the_offset_target_adds_the_hand_sigma_to_the_nominal_offset``, ``test_a_role_that_centres_the_offset_wins_over_less_energy``, ``test_the_mirror_sweeps_hold_the_offset_target_and_the_latch_sweeps_do_not``; the ``offset`` and ``offset_slow_sae`` rows of ``sa_mirror`` on the schematic in the CI run (23.57 mV at ``ff_125C_3v63``, 32.7 % of margin), and ``birsa check offset sa_mirror`` (hand sigma 1.04 to 1.16 times signoff's)
   * - ``sa_mirror`` schematic: with M held at VDD while SAE is low, as OUT is, OUT fell to 1.39 to 1.76 V in the read of a zero before M came down far enough to turn P2 on, and DOUT rose to 12 to 14 % of VDD at every corner (glitch row missed in 129 of 200 samples)
     - high
     - M is not held: between reads it stays near the diode's level (2.28 to 3.43 V when idle), so P2 holds OUT up from the start of a read. OUT keeps its pMOS to VDD, so DOUT still rests low and no device conducts while SAE is low
     - ``test_dout_is_the_inverse_of_out_and_out_rests_at_vdd``; the ``glitch`` rows of ``sa_mirror`` on the schematic in the CI run (3.13 % at ``ff_125C_3v63``). A read of a zero as the first read after the idle operating point, which the read bench does not run, peaked at 5.8 % of VDD at ``ff_125C_3v63`` in a nominal probe (sa_mirror schematic study, Glitch)
   * - ``sa_mirror`` schematic: kickback of 53 to 64 mV onto the floating bitlines, in every sample at every corner. The pair's gates sit on the bitlines, the tail node falls by about 1 V from where it rests while SAE is low, and OUT falls by 2.4 to 2.8 V in the read of a one
     - high
     - None within the chapter's circuit. The kickback scales with the gate area of the input pair, and a pair small enough for 20 mV would leave the offset at its row with no margin (sa_mirror schematic study, Kickback)
     - Open as ``sa_mirror:spec:kickback/schematic`` and ``sa_mirror:spec:kickback_slow_sae/schematic``
   * - ``sa_mirror`` schematic: read energy of 1.08 to 4.09 pJ, in every sample at every corner. The tail conducts for the whole 2.5 ns window with its gate at VDD, 0.1 mA at ``ss_125C_2v97`` and 0.4 mA at ``ff_n40C_3v63``
     - high
     - None within the chapter's circuit. The weakest tail that reads within 1.5 ns at the slow corners on the estimate of the wiring is 1.5 / 0.5 µm, and a tail of 0.42 / 0.5 µm draws 1.49 pJ at ``ff_125C_3v63`` and reads in 2.29 ns (sa_mirror schematic study, Energy)
     - Open as ``sa_mirror:spec:energy/schematic`` and ``sa_mirror:spec:energy_slow_sae/schematic``
   * - ``sa_mirror`` cells: the first start sizes of both pairs, 8 × 0.8 / 0.8 µm, draw 14.09 µm (pair) and 14.39 µm (load) wide, over the 14.0 µm of two columns
     - low
     - The start file begins at 8 × 0.8 / 0.7 µm; the pair step keeps only candidates whose drawn cells fit, and drew all 108 that fit clean in drc and lvs
     - ``pair_width`` and ``load_width`` rows of ``sa_mirror`` in the CI run (12.78 and 13.39 µm); the drc and lvs checks of ``sa_mirror_pair`` and ``sa_mirror_load`` in the CI run
   * - CI time: ``sa_mirror``'s run adds about 18 minutes of one core (143 s on 8 cores), most of it in 440 offset searches, to a CI run that took 49 minutes on 2 cores
     - low
     - The offset bench steps at 50 ps at most within a trial instead of 10 ps, which on the extracted ``sa_cross`` moved every 3-sigma bound by 0.1 mV or less in 56 % of the time (sa_cross layout study, Simulation and CI time)
     - A CI run on 2 cores: 2,822 s in all, 538 s of it for ``sa_mirror`` (sa_mirror schematic study, Simulation and CI time)
   * - Planted faults: the ``poly_spacing_cut`` patch chose the input pair by the latch cells' own table, and once the pair generator also drew ``sa_mirror``'s cells, ``make layout`` stopped on them in the planted copy, so signoff counted the fault as no catch (a CI run of the first ``sa_mirror`` commit)
     - medium
     - The patch moves the dummy of ``sa_cross_pair`` by the cell's name, as its first lines describe
     - The ``poly_spacing_cut`` fault in the CI run, caught by ``drc:sa_cross_pair``; the patch planted in a scratch copy, rebuilt with ``make layout`` and checked with ``signoff run signoff/sa_cross.toml --only drc`` (poly.2 at 0.1 µm in ``sa_cross_pair``)
   * - T1: two rules for the pair step. One kept a start that meets the offset target unless a smaller pair also meets it, the other took the pair of least energy among all that meet it, so a test of the first would pin the start that the second must leave
     - high
     - One rule. The pairs are picked together, by least energy among those that meet the offset target and fit, and the load may shrink. A start that meets the target is left only for pairs that draw less energy and keep every row that the start met
     - ``test_a_wider_input_pair_with_a_smaller_load_wins_on_energy``, ``test_a_wider_input_pair_with_a_smaller_load_loses_on_energy``, ``test_a_start_that_holds_the_target_is_left_for_less_energy``, ``test_a_start_that_holds_the_target_is_kept_where_no_option_draws_less``, ``test_a_cheaper_option_that_loses_a_row_of_the_start_is_refused`` and ``test_a_cheaper_option_over_the_target_once_measured_is_refused`` in ``tests/test_pair_step.py``; ``make pair-starts`` and ``make search``, outside CI (sa_cross sizing report, Joint pair step)
   * - T2: the lopsided-latch rule, read literally, fails a mirrored cell. X couples to Q inside Q's own NAND gate and BL meets Q at its own gate, so a correct layout fails a rule that holds every net's coupling to Q and to QB within 0.05 fF, while exempting those nets would hide X against XB
     - medium
     - The plan names the mirror pairs (BL and BLB, X and XB, XM and XBM, DOUT and DOUTB), as the check does, and holds a net's coupling to Q against its mirror's coupling to QB. Every other net, the rails among them, is its own mirror
     - ``test_a_net_0_04_fF_lopsided_passes``, ``test_a_net_0_06_fF_lopsided_fails``, ``test_the_report_names_the_worst_lopsided_net`` and ``test_a_net_whose_mirror_the_extraction_lacks_counts_zero`` in ``tests/test_check_wiring.py``; ``birsa check wiring sa_cross`` in the CI run
   * - T3: an equaliser on Q and QB while SAE is low also ties BL to BLB through the transmission gates, and leaves the latch about a third of the bitline split with an equaliser as strong as one gate. The wrong reads at ``fs_125C_2v97`` come from a slow recovery of the latch nodes and pins through the weak gates and column device, not from the order of SAE's falling edge
     - high
     - Each read starts clean. An equaliser may conduct only in a short window after SAE falls, never while the split develops, and a ``recovery`` row holds BL - BLB at the pins before SAE rises at no less than 80 % of the preset split
     - Not built yet, and no row of ``signoff/sa_cross.toml`` yet. The locked list of open items holds ``sa_cross:spec:recovery*`` and ``sa_cross:spec:glitch_at_crossing`` for it, and ``signoff/pending`` holds ``sa_cross:spec:delay_at_crossing``, the row that the wrong reads miss today
   * - T4: the read bench reads a one from the operating point and then a zero, so a wrong read that follows from the last read is tested in one order only. A sample that holds a zero would miss the read of a one, print no delay and void its run unseen
     - high
     - The bench starts with SAE high and the latch holding a zero, so SAE falls once before the read of a one, and wrong reads are counted in both orders
     - Not built yet. ``signoff/pending`` holds ``sa_cross:spec:delay_at_crossing``, which the wrong reads of a zero after a one miss today
   * - T5: the energy item was three sessions of work (a new pair step, a circuit change with new crossing rows, a redraw within the wiring budget and the loop of searches, draws and extractions), and a session cut short inside the loop leaves sizes that do not fit their wiring
     - low
     - The work is split into items, in order: for ``sa_cross`` the pair step within the sizing item (T1), right reads, and the floorplan within the wiring budget; for ``sa_mirror`` its layout, and then the comparison report
     - None, as it concerns planning only
   * - A first try of ``birsa size`` with a designer's inputs: with ``--precharge 0.55`` it wrote a ``sa_cross`` design whose read of a zero fails at every 2.97 V corner (glitch 100 to 101.5 %, delay 3.46 to 3.75 ns), exited 0 and named the miss only as "glitch with 25 % of margin"
     - high
     - ``birsa size`` ends with a verdict line, ``SIZING PASS``, ``SIZING OPEN`` (every missed row open in the ``--pending`` list) or ``SIZING FAIL`` with exit status 1. The summary's first line names each missed row with its worst figure, its limit, its corner and SAE edge, and the design file lists the rows (``unmet_rows``) and the 25 % aims (``unmet_aims``) apart
     - ``test_a_row_just_inside_passes_and_just_past_fails``, ``test_an_aim_just_inside_and_just_past_is_listed_apart``, ``test_a_read_of_a_zero_that_fails_names_the_glitch_and_the_delay_with_their_corner``, ``test_the_command_exits_by_its_verdict`` in ``tests/test_verdict.py``; the ``--precharge 0.55`` run, outside CI (sa_cross sizing report, Joint pair step)
   * - The same try: from ``design/sa_mirror.chosen.toml`` with only the pairs sized, it returned an input pair of 40.21 mV against the 35 mV row and exited 0. From ``design/sa_cross.chosen.toml`` with only the pairs sized, it left a start that met the target for a larger load, which raised the read energy from 1.625 to 1.747 pJ and the delay at ``fs_125C_2v97`` from 1.41 to 3.45 ns
     - high
     - A start whose pairs hold the target is left only for pairs of less energy that keep every row that the start meets and still hold the target with their own measured sensitivities; an offset over the row fails the verdict, whatever step gave way
     - ``test_a_cheaper_option_that_loses_a_row_of_the_start_is_refused``, ``test_a_cheaper_option_over_the_target_once_measured_is_refused``, ``test_the_offset_just_inside_and_just_past_the_row``; ``make pair-starts``, outside CI, where both starts kept their pairs and their energy (sa_cross sizing report, Joint pair step)
   * - The same try: the pair step kept the smallest input pair and only grew the load, so it could not trade a wider input pair for a smaller load, which a schematic probe at the plan's wiring budget found worth most of the energy row
     - high
     - The pairs are picked together by least read energy at ``ff_125C_3v63`` with both SAE edges and the SAE charge, among those that hold the target and fit, less those larger in W and gate area than another; the load may shrink
     - ``test_the_options_hold_the_target_and_none_is_larger_than_another`` and the win and lose cases of finding T1; ``make search``, outside CI, whose choice is in the sa_cross sizing report (Joint pair step) for the next drawing
   * - The same try: every miss was written as "ROW with 25 % of margin", even a glitch of 100 % against the 10 % row, and the offset was left out unless the pair step gave way (at ``--yield-sigma 4.5`` the file said 36.89 mV against the 26.25 mV target and named only energy and delay)
     - medium
     - Rows and aims are listed apart, each with its figure, limit and corner, and each offset row is judged against the row and the target at every condition that it keeps
     - ``test_the_offset_just_inside_and_just_past_the_target``, ``test_an_offset_condition_set_aside_is_a_missed_row``, ``test_the_design_file_loads_and_holds_its_tables``
   * - The same try: ``--bitline-cap 0.3`` was read as 0.3 F and ran a 1,200 s transient, ``--tedge 5`` on ``birsa energy`` ran until stopped, ``--yield-sigma 3u`` was accepted, ``0.3pF`` and ``50uA`` were refused, and ``--bitline-cap -0.3p`` gave argparse's "expected one argument"
     - medium
     - The options are read as SPICE numbers with or without ngspice's unit letters, a bare number is refused where a scale is needed, and each option has a range that the README gives; a value outside it is refused before any run with the accepted forms
     - ``tests/test_units.py``, ``test_values_that_can_not_be_read_are_refused_with_the_accepted_forms`` in ``tests/test_sizing.py``, ``test_a_value_that_can_not_be_read_is_refused_before_any_run`` in ``tests/test_energy.py``
   * - The same try: at ``--yield-sigma 4.5`` the ``sa_cross`` run stopped after 100 s with "the choice did not settle in 3 passes of the sensitivity measurement" and no candidate, figure or next step
     - medium
     - A pair step that does not settle names its best pair and load, their offset, the target and the folder of its runs; one that settles with the offset over the row writes the design and fails the verdict
     - ``test_a_choice_that_never_settles_names_the_best_and_the_runs``; the ``--yield-sigma 4.5`` run, outside CI (sa_cross sizing report, Joint pair step)
   * - The same try: the README's ``birsa size sa_cross`` line sized the undrawn circuit on the drawn circuit's wiring with no warning, and ``birsa netlist sa_cross --design design/variants/late_enable.toml`` wrote the ``late_enable`` circuit under the name of the drawn cell's netlist
     - high
     - The circuit comes from the start or design file, else the drawn one, and a circuit other than the drawn one, or a ``--circuit`` that differs from the start file's, is refused unless the output is another file than the cell's own
     - ``test_a_variant_is_refused_for_the_drawn_cell_own_file``, ``test_a_variant_netlist_goes_to_another_file``, ``test_a_design_file_that_names_no_circuit_gives_the_drawn_one`` in ``tests/test_cli.py``; ``test_bad_settings_fail_cleanly``, ``test_a_start_file_and_a_circuit_that_differ_are_refused`` in ``tests/test_sizing.py``
   * - The same try: a search printed nothing for 12 to 20 minutes, and ``birsa size`` had no ``--workers``; ``birsa plot-foot`` as the README gave it stopped on a design file without a foot sweep
     - low
     - ``birsa size`` prints one line a pass and one a role on standard error, with the time, the designs so far, the candidates and the best figure, and takes ``--workers``; ``birsa plot-foot`` reads the variant study's design of the drawn circuit by default, which gives the committed plot
     - ``test_each_role_takes_the_least_energy_that_meets_the_rows`` and ``test_a_start_that_holds_the_target_is_left_for_less_energy`` (the progress lines), ``test_the_foot_plot_works_with_its_defaults``
   * - The same try: documents that disagreed with the files that they cite (the sizing report's offset and sense-enable delay against ``design/sa_cross.toml``, this table's claim that the ``offset`` row misses at ``ss_125C_2v97`` after extraction, three ranges of the search's size and time, the README's 4.2 pJ for the mirror, and the schematic study's enable path)
     - low
     - Each was mended, and each figure touched names the run or the file that made it
     - None, as it concerns the documents only
   * - Undocumented: SAE-low time (shorter misreads; in it, the offset rows' split misreads after the opposite datum), DOUT's load, late return low
     - medium
     - README, port table: cycle, failures, offset rows from rest, 10 fF, return
     - CI run, bench's cycle only
   * - KLayout, outside signoff: the p+ substrate tap under the VSS rail of ``sa_cross`` ended 0.125 um inside the cell's sides, where its hvi ends, against the kit's 0.18 um enclosure of diffusion or tap by hvi (two markers, at both sides)
     - high
     - The tap strip ends 0.18 um inside the cell's sides. The cell's width and area are unchanged
     - ``test_hvi_encloses_every_diffusion_and_tap_to_the_cell_edges``, the same test of each latch cell, mirror cell and single device, and ``test_a_shape_short_of_the_hvi_enclosure_is_found``; the ``drc``, ``lvs`` and ``pex`` checks and every row in the CI run
