# sa_mirror sizing report

`sa_mirror` is the current-mirror amplifier of CMOS Design, chapter Memories, A 64 Bit Static RAM (section Analog Amplifier), sized to the table of `sa_cross` so that the two can be compared. The input pair N1 and N2 has its gates on BL and BLB and its sources on the tail node T. The tail NT turns on with SAE. P1 is the mirror's diode on M, the drain of N2, and P2 copies N2's current into OUT, the drain of N1. When BL is above BLB, N1 pulls OUT down against that copy, and an inverter turns OUT into DOUT. While SAE is low, the tail is off and a pMOS holds OUT at VDD, so DOUT rests low and no device conducts. M is not held, and stays near the diode's level between reads (sa_mirror schematic study, Glitch).

| Port | Direction | Description |
|---|---|---|
| `BL` | input | Bitline, on the gates of N1. DOUT is 1 when BL is above BLB |
| `BLB` | input | Complement bitline, on the gates of N2 |
| `SAE` | input | Sense enable, active high. The tail conducts while it is high |
| `DOUT` | output | Full-rail data bit, low while SAE is low |
| `VDD` | supply | 3.3 V always-on supply |
| `VSS` | ground | Ground and substrate tie |

## Chosen sizes

The sizes are those of `design/sa_mirror.toml`, which the build measures again from `design/sa_mirror.chosen.toml`, the choice of the search recorded in `design/sa_mirror.search.toml`. Every device is a thick-oxide device of the kit, one instance a finger.

| Role | Devices | W per finger (µm) | L (µm) | Fingers | Chosen by |
|---|---|---|---|---|---|
| Input pair | N1, N2 (`sa_mirror_pair`) | 1.6 | 0.5 | 8 each | pair step |
| Mirror | P1, P2 (`sa_mirror_load`) | 0.8 | 0.7 | 8 each | pair step, kept at the start file's size |
| Tail | NT | 1.5 | 0.5 | 1 | role sweep |
| OUT to VDD while SAE is low | PR | 0.42 | 0.5 | 1 | role sweep |
| Output inverter | NO, PO | 1.0, 2.0 | 0.5 | 1 | role sweep |

The two pair cells are 12.78 and 13.39 µm wide and take 120.1 and 83.8 µm², drawn clean in DRC and LVS by the CI run.

## How the step sizes the mirror

The step is that of `sa_cross` (sa_cross sizing report, Sizing every role), with the wiring of `design/sa_mirror.wiring.toml` in every deck. The cell is not drawn, so that file is an estimate at the floorplan's budgets: OUT and M 14 fF each with the pair cells, as Q and QB of `sa_cross`, and T, BL, BLB, SAE and DOUT 3 fF each, 43 fF in all, to VSS. Two rules differ for the mirror, each from a search that failed without it.

- The input pair and the mirror are chosen by their gate area together, least first. Taken smallest input pair first, as for `sa_cross`, the pair step paired an input pair of 8 × 0.9 / 0.5 µm with a mirror of 8 × 2.0 / 0.5 µm, and with those gates on M no tail of the candidates read a one to full rail at every condition.
- The sweeps of the tail, the pMOS on OUT and the output inverter hold the offset target as well as the read and idle rows: each candidate's nominal offset search at every offset condition, plus 3 hand sigma on the sensitivities last measured, must stay within 26.25 mV. The output inverter switches at a level of its own while OUT balances at the diode's level, VDD less P1's gate voltage, so these roles move the nominal offset by tens of millivolts. A search that sized them on the read and idle rows alone left the nominal offset between -25.5 mV at `ss_125C_2v97` and +9.7 mV at `ff_125C_3v63`, and no pair could then hold the row.

The tail sweep shows the trade that sets the design. Each line is the worst nominal figure with the estimate of the wiring, and the energy at `ff_125C_3v63` (search record, last pass).

| Tail W / L (µm) | Delay (ns) | Offset, mean + 3 hand sigma (mV) | Kickback (mV) | Energy (pJ) | With the SAE charge (pJ) |
|---|---|---|---|---|---|
| 0.42 / 0.5 | 2.285 | 55.15 | 57.04 | 1.485 | 1.542 |
| 0.7 / 0.5 | 1.722 | 44.50 | 58.51 | 1.917 | 1.980 |
| 1.0 / 0.5 | 1.437 | 36.50 | 59.95 | 2.388 | 2.458 |
| 1.5 / 0.5 (chosen) | 1.194 | 24.29 | 62.07 | 3.109 | 3.190 |
| 2.0 / 0.5 | 1.062 | 33.81 | 64.58 | 3.764 | 3.857 |
| 3.0 / 1.0 | 1.235 | 28.15 | 63.61 | 3.125 | 3.297 |
| 0.42 / 4.0 | no read of a one | no decision | 37.97 | 0.121 | 0.223 |

A weaker tail reads late and leaves a large positive offset, because OUT has not settled when DOUT is decided at the end of the window. A stronger one pulls the diode's level below the inverter's switching point and the offset turns negative. The tail of 1.0 / 0.5 µm reads within 1.5 ns at 2.39 pJ, but misses the offset target. No tail meets the kickback row with its 25 % of margin, so it gives way as the step allows, and the chosen tail is the one of least energy among those within 5 % of the best kickback that meet every other row and the offset target.

## Searches

The step was run six times from start files that differed in the circuit and the start sizes, before the two rules above were in place and after. Each took 1 to 6 minutes on 8 cores.

| Search | Circuit and start | Result |
|---|---|---|
| 1 | M held at VDD, smallest input pair first, output roles on the read rows | Pair 8 × 0.9 / 0.5, mirror 8 × 1.8 / 0.7, tail 1.5 / 1.0. Hand offset 47.9 mV, nominal mean -25.5 to +9.7 mV |
| 2 | As 1, from its tail and output sizes | Stopped: no pair held the offset row |
| 3 | As 1, output inverter held at 0.42 / 1.0 µm | Stopped: with a mirror of 8 × 2.0 / 0.5 µm no tail read a one at every condition |
| 4 | As 3 with the pairs chosen by their area together, output roles sized | Pair 8 × 1.0 / 0.5, mirror 8 × 1.0 / 0.6, tail 1.5 / 0.5. Hand offset 45.9 mV. On the schematic: offset 47.0 mV, glitch 14.2 %, kickback 45.0 mV, energy 3.88 pJ |
| 5 | M not held, offset target in the role sweeps, tail 0.7 / 0.5 µm at the start. A first run stopped as search 2 did, and the pair step now keeps the pair and mirror of least offset where none holds the row | Pair 8 × 1.8 / 0.6, mirror 4 × 1.6 / 0.8, output nMOS 1.0 µm. Hand offset 24.9 mV, kickback 77.1 mV, 2.80 pJ nominal |
| 6 | As 5, from the tail and output sizes that search 5 chose (the committed start file) | The design above. Hand offset 24.3 mV, kickback 62.0 mV, 3.11 pJ nominal |

Search 6 is what `make search-mirror` gave from the committed start file at commit 69b7071, and it settled in one pass: the pairs chosen on their first sensitivities met the target once measured again, and no role moved. Search 5 found 0.3 pJ less energy with a larger input pair and 15 mV more kickback. We took search 6, because it follows from the committed start and the pairs that it keeps are smaller, and both miss the energy and kickback rows by a factor of 3 or more.

The pair step now picks both pairs together by least read energy, as for `sa_cross` (sa_cross sizing report, Joint pair step), and the mirror's own rule of least gate area is gone. From the same start file, `make search-mirror WORKERS=2` on the tree of commit 0f1b6b4 (1,140 s on 8 cores shared with two other runs, 186 designs) ends in `SIZING FAIL`. Its pairs (input pair 4 × 1.2 / 1.2 µm, mirror 4 × 1.4 / 1.0 µm, tail 2.0 / 0.5 µm) draw 2.12 pJ at `ff_125C_3v63` with 500 ps edges, against 3.07 pJ for the committed design, but hold only 58.9 mV of mean plus 3 hand sigma at `ss_125C_2v97`, over the 35 mV row. The hand estimate carries the present design's nominal offset over to every option, and the mirror's nominal offset moves by tens of millivolts with the pair sizes. In this search options predicted at 34.7 to 34.9 mV measured 38.5 to 84.0 mV on themselves, and no option that the step measured held the target in any of its passes. The committed design is the choice of search 6 and stays so, and `make` measures it again as before. `make search-mirror` no longer reproduces it. The three recorded attempts at the mirror's energy and kickback (`birsa:attempts:sa_mirror`) will size the mirror again, and its pair step then needs a nominal offset measured on each option, not carried over.

From the committed choice with only the pairs to size (`make pair-starts`, outside CI), the step keeps the start's pairs: the four options of less energy that it measured (1.65 to 1.87 pJ against 3.19 pJ with the SAE charge) either missed `glitch_at_crossing`, which the start meets, or came out at 40.0 to 73.7 mV on their own sensitivities.

## Hand figures beside signoff's

signoff's figures come from `signoff run signoff/sa_mirror.toml` on the schematic, without wiring, because the cell is not drawn. The sizing's nominal figures are with the estimate of the wiring. The hand sigma is the root sum of each pair's Pelgrom sigma times its measured sensitivity (input pair 1.01 to 1.02, mirror 0.22 to 0.24).

| Corner | Hand sigma (mV) | Monte Carlo sigma, 40 samples (mV) | Ratio | Nominal offset, sizing (mV) | Mean of 40 samples, signoff (mV) |
|---|---|---|---|---|---|
| `tt_025C_3v30` | 4.67 | 4.46 | 1.05 | -1.03 | -2.05 |
| `ss_125C_2v97` | 5.29 | 4.56 | 1.16 | -3.76 | -3.67 |
| `ss_n40C_2v97` | 4.85 | 4.36 | 1.11 | -3.56 | -6.27 |
| `ff_n40C_3v63` | 4.93 | 4.43 | 1.11 | 1.22 | 0.20 |
| `ff_125C_3v63` | 4.95 | 4.63 | 1.07 | 9.42 | 9.69 |

`birsa check offset sa_mirror` holds these ratios within 1.5 in the CI run, at 100 ps and 500 ps edges (1.04 to 1.16). A 200-sample Monte Carlo with new seeds (3001 to 3200) on the schematic with the estimate of the wiring, outside CI, confirms the choice at the worst condition of the sizing and at the slow hot corner:

| Corner | SAE edges | Mean (mV) | Sigma (mV) | Mean + 3 sigma (mV) | Against the 26.25 mV target |
|---|---|---|---|---|---|
| `ff_125C_3v63` | 100 ps | 9.58 | 4.93 | 24.37 | met |
| `ff_125C_3v63` | 500 ps | 9.03 | 4.91 | 23.76 | met |
| `ss_125C_2v97` | 100 ps | -3.60 | 4.76 | 17.87 | met |
| `ss_125C_2v97` | 500 ps | -4.19 | 4.72 | 18.35 | met |

The sense-enable delay is the bitline's time, because the input pair's gates sit on the bitlines behind the column devices. C·ΔV/I gives 0.300 pF × 100 mV / 50 µA = 0.600 ns. The ramp bench gives 0.636 to 0.640 ns on the bitline capacitors and 0.667 to 0.733 ns at the gates of the pair, the largest at `fs_125C_2v97`, where the column device's resistance adds the most lag (0.098 ns).

The read energy is the tail's current over the window. In a nominal probe of the read bench on the schematic, the VDD current averages 411 µA over the 2.5 ns enable pulse at `ff_n40C_3v63`, and 411 µA × 3.63 V × 2.5 ns gives 3.73 pJ against 4.06 pJ from the bench, which also counts the recharge of OUT after SAE falls. At `ss_125C_2v97`, 128 µA gives 0.95 pJ against 1.09 pJ.

## Rows at every corner

The worst figure of each row at each corner on the schematic, 40 samples, written by `make mirror-study` from the values of `signoff run signoff/sa_mirror.toml` on the tree of this report.

| Row | Limit | Unit | tt_025C_3v30 | ss_125C_2v97 | ss_n40C_2v97 | ff_n40C_3v63 | ff_125C_3v63 | sf_n40C_2v97 | sf_n40C_3v63 | sf_125C_3v63 | fs_125C_2v97 | Least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset | at least -35, at most 35 | mV | -15.43 | -17.33 | -19.35 | 13.49 | 23.57 |  |  |  |  | 32.65 % |
| delay | at most 2 | ns | 0.5155 | 0.7645 | 0.6465 | 0.3761 | 0.5513 |  |  |  |  | 61.77 % |
| kickback | at most 20 | mV | 60.36 | 55.92 | 54.72 | 63.69 | 63.84 |  |  |  |  | -219.21 % (missed) |
| disabled_current | at most 10 | nA | 0.0779 | 0.2015 | 0.06178 | 0.08037 | 0.9056 |  |  |  |  | 90.94 % |
| energy | at most 1 | pJ | 2.241 | 1.097 | 1.42 | 4.087 | 3.093 |  |  |  |  | -308.75 % (missed) |
| swing_6sigma (stretch) | at most 10 | mV | 4.458 | 4.556 | 4.362 | 4.43 | 4.628 |  |  |  |  | 53.72 % |
| glitch | at most 10 | % | 0.8397 | 0.8181 | 0.553 | 0.8985 | 3.134 |  |  |  |  | 68.66 % |
| offset_slow_sae | at least -35, at most 35 | mV | -15.75 | -18.38 | -19.48 | 13.38 | 23.24 |  |  |  |  | 33.59 % |
| delay_slow_sae | at most 2 | ns | 0.5317 | 0.8002 | 0.6772 | 0.3763 | 0.551 |  |  |  |  | 59.99 % |
| kickback_slow_sae | at most 20 | mV | 60.37 | 55.92 | 54.73 | 63.77 | 64.14 |  |  |  |  | -220.72 % (missed) |
| energy_slow_sae | at most 1 | pJ | 2.181 | 1.067 | 1.372 | 3.988 | 3.063 |  |  |  |  | -298.83 % (missed) |
| glitch_slow_sae | at most 10 | % | 0.5485 | 0.7093 | 0.4142 | 0.4074 | 2.41 |  |  |  |  | 75.90 % |
| offset_at_crossing | at least -35, at most 35 | mV |  |  |  |  |  | -24.18 |  |  |  | 30.92 % |
| delay_at_crossing | at most 2 | ns |  |  |  |  |  |  |  |  | 0.7649 | 61.75 % |
| energy_at_crossing | at most 1 | pJ |  |  |  |  |  |  | 4.18 |  |  | -318.05 % (missed) |
| glitch_at_crossing | at most 10 | % |  |  |  |  |  |  |  | 3.391 |  | 66.09 % |
| disabled_current_at_crossing | at most 10 | nA |  |  |  |  |  |  |  | 1.761 |  | 82.39 % |

The last five rows are held at the crossings that set a worst value (sa_mirror schematic study, Crossings). The 25 % aim of the sizing holds on the schematic for every row but kickback and energy. The offset keeps 32.7 % of margin there, while the sizing, with the estimate of the wiring, put mean plus 3 hand sigma at 24.29 mV, 7.5 % under its target.

## Not run

- No search was run on an extraction, because the cell is not drawn. The estimate puts 14 fF on OUT and on M, and the extracted latch nodes of `sa_cross` came out at 25 fF against the same budget.
- The variants of the output stage that could remove the systematic offset (a second stage that compares OUT with M) were not sized; they add a second static current to a row that already misses by a factor of 4.
- The energy split by device group (`birsa energy`) has no groups for `sa_mirror`.
