# Review table

Each finding of the design review of the Birsa plan is listed with the test or run that now covers it. Where its part is not built yet, the row of `signoff/pending` that keeps it open is named instead. The runs named here are `make test` in `.ci/run`.

| Finding | Covered by | State |
|---|---|---|
| 1. Read energy over the limit at the fast corners | `sa_cross:spec:energy` in `signoff/pending` | Not built yet. The read bench and the `sa_cross` schematic come with the schematic study |
| 2. Kickback over the limit | `sa_cross:spec:kickback` in `signoff/pending` | Not built yet, as above |
| 3. No output edge in the read of a zero | `sa_cross:spec:delay` in `signoff/pending` | Not built yet. The delay row and the project's `glitch` row are written with the read bench |
| 4. Offset search clips at its range | `sa_cross:spec:offset` and `birsa:fault:input_width_halved` in `signoff/pending` | Not built yet. The offset bench and its tests come with the schematic study |
| 5. CI ran sign-off twice, and own checks before their input existed | `make test` runs pytest, `signoff run signoff/sa_cross.toml` and `signoff extract` once each and in that order, and `.ci/run` calls `make` and `make test` once | Covered. The checks that read signoff's report (`birsa:check:offset`) are not built yet |
| 6. Icarus Verilog ignores specify timing checks | `birsa:view:verilog` in `signoff/pending` | Not built yet |
| 7. Pending list could hide a row once met | The lock check of `signoff run`, and `signoff/pending`, where the lock's `sa_cross:*` row is narrowed to the six `sa_cross:spec` rows that fail now | Covered. The `drc`, `lvs` and `pex` items of `sa_cross_pair` and `sa_cross_load` pass and have no row |
| 8. Read bench without the column pass device | `sa_cross:spec:delay` and `birsa:slice:read_16x4` in `signoff/pending` | Not built yet |
| 9. First issue too large | The first issue took the device generators, `sa_cross_pair`, `sa_cross_load` and `signoff run` in CI, and nothing else | Covered |
| Matched NAND gates on both latch nodes | `sa_cross:spec:offset` in `signoff/pending` | Not built yet. The output gates are part of the `sa_cross` schematic |
