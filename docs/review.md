# Review table

Each finding of the design review of the Birsa plan is listed with the test or run that now covers it. Where its part is not built yet, the row of `signoff/pending` that keeps it open is named instead. "The CI run" is `make test` in `.ci/run`, which runs the unit and bench tests and `signoff run signoff/sa_cross.toml`.

| Finding | Covered by | State |
|---|---|---|
| 1. Read energy over the limit at the fast corners | The `energy` row of the read bench, judged on the schematic at all five corners with 40 samples in the CI run. The bench test `test_energy_of_a_switched_resistor` checks the measurement against V²·t/R | Met on the schematic. The row stays on `signoff/pending` as `sa_cross:spec:energy` until the layout exists |
| 2. Kickback over the limit | The `kickback` row in the CI run, on the 0.3 pF node behind the column-select device, from SAE rise until SAE falls. `test_kickback_through_a_known_capacitor` checks C·V/(C + 0.3 pF), the bitline and the sign, with the larger coupling on each bitline in turn. `test_reset_is_charge_sharing_with_the_bitline` checks `reset_mv` against charge sharing | Met on the schematic, `sa_cross:spec:kickback` until the layout exists |
| 3. No output edge in the read of a zero | The delay is measured in the read of a one, and the project's `glitch` row holds DOUT under 10 % of VDD in the read of a zero, in the CI run. `test_delay_through_a_known_rc` checks the delay against an RC hand value, and `test_read_with_no_output_edge_fails` shows that a cell with no output edge fails the run | Met on the schematic, `sa_cross:spec:delay` and `sa_cross:spec:glitch` until the layout exists |
| 4. Offset search clips at its range | The offset bench widens from ±50 mV up to ±VDD/2 before it bisects. `test_offset_with_150_mv_in_series_with_bl` and `..._blb` expect -150 mV and +150 mV, and `test_offset_search_that_never_flips_gives_no_figure` expects no figure and a failed run | Covered. The `input_width_halved` fault is not planted yet (`birsa:fault:input_width_halved`) |
| 5. CI ran sign-off twice, and own checks before their input existed | `make test` runs pytest, `signoff run signoff/sa_cross.toml` and `signoff extract` once each and in that order, and `.ci/run` calls `make` and `make test` once | Covered. The checks that read signoff's report (`birsa:check:offset`) are not built yet |
| 6. Icarus Verilog ignores specify timing checks | `birsa:view:verilog` in `signoff/pending` | Not built yet |
| 7. Pending list could hide a row once met | The lock check of `signoff run`, and `signoff/pending`, where the lock's `sa_cross:*` row is narrowed to the `sa_cross:spec` rows that fail now, each met on the schematic except `area` and `width` | Covered. The `drc`, `lvs` and `pex` items of `sa_cross_pair` and `sa_cross_load` pass and have no row |
| 8. Read bench without the column pass device | The read bench holds one nMOS column-select device (W = 2 µm, L = 0.5 µm, gate at VDD) per bitline, in the CI run. The ramp bench, with the same devices, gives the bitline time C·ΔV/I, checked in `test_ramp_of_a_known_latch_rc` | Covered on the schematic. The slice at `ss_n40C_2v97` is not built yet (`birsa:slice:read_16x4`) |
| 9. First issue too large | The first issue took the device generators, `sa_cross_pair`, `sa_cross_load` and `signoff run` in CI, and nothing else | Covered |
| Matched NAND gates on both latch nodes | `test_output_gates_are_matched_on_both_latch_nodes`, and the `offset` row in the CI run, whose mean stays within 1 mV of zero on the schematic | Covered on the schematic |

## Second review of the plan

These cases were found by reading the plan. Each was run on the schematic in the shortest simulation that shows it, at commit 56e0469, and the sa_cross schematic study gives the commands.

| Case | What was run | State |
|---|---|---|
| 1. The sense-enable delay is timed to the bitline swing, but the latch nodes lag behind it | The ramp bench, at every corner without mismatch: 50 µA of read current on 0.3 pF behind the column device and transmission gate. The latch split lags the bitline split by up to 0.29 ns, and holds 56 to 85 mV when the bitlines reach 100 mV | Not built yet. The sizing step, which chooses the sense-enable delay, and the slice, which checks it, carry the rule in their rows `birsa:sizing:sa_cross` and `birsa:slice:read_16x4` |
| 2. Kickback is signed off only with ideal 100 ps SAE edges | The read bench at ff_n40C_3v63 without mismatch, at 100 ps and 500 ps SAE edges. With the foot on SAE and the head on SAEB, in a scratch copy of the netlist, the kickback rose from 3.9 mV to 13.6 mV, because the nMOS half of each transmission gate stays on until the SAE inverter switches. The committed netlist gives 2.5 mV and 2.6 mV | Fixed. The foot and then the head are now switched through two more inverters after the transmission gates are off. The project rows `offset_slow_sae`, `delay_slow_sae`, `kickback_slow_sae`, `energy_slow_sae` and `glitch_slow_sae` hold every row of the read and offset benches at 500 ps edges |
