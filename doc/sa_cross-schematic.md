# sa_cross schematic study

`sa_cross` is the central amplifier of Birsa, a latch with cross-coupled positive feedback. The input pair (`sa_cross_pair`) and the load pair (`sa_cross_load`) form the latch between the nodes Q and QB. While SAE is low, a transmission gate connects BL to Q and another connects BLB to QB, so the latch nodes follow the bitlines and the latch draws no current. The drawn circuit is the variant `short_enable` of the sa_cross sizing report (Circuit variants). When SAE rises, it turns the foot on and the gates' pMOS off at once. SAEB, the output of the one SAE inverter, then turns the gates' nMOS off and the head on, and the latch resolves the split that it holds. DOUT comes from a NAND gate of Q and SAE followed by an inverter, so it is low while SAE is low; it does not fall with SAE, but after a read of a one returns low only once the NAND gate's pMOS on SAE has raised its output and the inverter has discharged DOUT. QB drives an identical NAND gate and inverter, which keeps the load and the coupling of both latch nodes equal.

This study is of an earlier circuit, with the hand sizes below, as committed at 56e0469 and studied at commit 3f9a151. Its enable path was a chain of three inverters (SAEB, SAED and SAEDB), and its foot and head turned on after two and three inverter delays, on SAED and SAEDB, once both transmission gates were off. We studied its schematic against every binding row and the project's rows at the five locked corners, with 40 mismatch samples each. Every figure here is of that circuit's schematic without wiring. The sizing step has since sized every role of the drawn variant, and the cell is drawn in a compact floorplan and extracted with wire resistance. The sa_cross sizing report and the sa_cross layout study give the drawn cell's figures.

## Ports

| Port | Direction | Description |
|---|---|---|
| `BL` | input | Bitline from the column mux. DOUT is 1 when BL is above BLB |
| `BLB` | input | Complement bitline |
| `SAE` | input | Sense enable, active high. Edges must be 500 ps or faster, rail to rail. Between reads it must stay low for at least 7.5 ns from the start of its fall to the start of its next rise, with the bitlines held at the next read's levels (VDD/2 ± 50 mV) from 1 ns after its fall until 0.1 ns before its rise: the read bench's cycle, in which its rows are run and hold for their 100 mV split; no shorter one is run. A shorter time reads the datum opposite to the previous read wrongly at the slow corners. The offset rows and the 6-sigma swing are of a read from rest: in this cycle a read that follows the opposite datum fails at the slow corners with the offset rows' split, and needs a larger one, and at `fs_125C_2v97` the read of a zero after a one fails even with the read bench's 100 mV (`sa_cross:spec:delay_at_crossing` in `signoff/pending`) |
| `DOUT` | output | Full-rail data bit, valid from the sense delay after SAE rises until SAE falls. The delay rows hold for 10 fF on DOUT, the load of the read and offset benches; more load adds delay. After SAE falls it returns low through the NAND gate and the inverter, not at once, and it is low while SAE is low |
| `VDD` | supply | 3.3 V always-on supply |
| `VSS` | ground | Ground and substrate tie |

The SAE edge limit comes from the second case below. Every row of the read and offset benches is held at 100 ps and at 500 ps edges.

## Devices

Every device is a thick-oxide device of the kit. The sizes are the hand sizes of the design file of commit 56e0469, whose comments give the hand calculation.

| Role | Device | Gate | W per finger (µm) | L (µm) | Fingers |
|---|---|---|---|---|---|
| Input pair, N1 and N2 | nfet_g5v0d10v5 | QB, Q | 1.0 | 0.5 | 4 each |
| Load pair, P1 and P2 | pfet_g5v0d10v5 | QB, Q | 0.7 | 0.5 | 4 each |
| Transmission gates, nMOS | nfet_g5v0d10v5 | SAEB | 0.7 | 0.5 | 1 |
| Transmission gates, pMOS | pfet_g5v0d10v5 | SAE | 0.7 | 0.5 | 1 |
| Foot | nfet_g5v0d10v5 | SAED | 2.0 | 0.5 | 1 |
| Head | pfet_g5v0d10v5 | SAEDB | 1.0 | 0.5 | 1 |
| Enable inverters SAEB, SAED, SAEDB | both | | 0.7 | 0.5 | 1 |
| NAND gates on Q and QB | both | | 0.5 | 0.5 | 1 |
| Output inverters | nMOS, pMOS | | 0.5, 1.0 | 0.5 | 1 |

The netlist writes one instance for each finger of the input and load pairs. The kit's models draw one mismatch sample for an instance, whatever its multiplier, so a pair written with `m=4` behaves as one small device. In a scratch copy of the netlists with `m=4` instances, `signoff sim signoff/sa_cross.toml offset --schematic --corner tt_025C_3v30` gave an offset sigma of 19.0 mV, against 7.1 mV with one instance per finger in the run below.

## Results

The table was written by `make study` (`birsa study`) from the values of `signoff run signoff/sa_cross.toml` at commit 56e0469. Each entry is the worst of 40 samples at that corner, or mean ± 3 sigma for the offset rows and sigma for the stretch row, and the margin is that of the worst corner against the limit. The rows named `_slow_sae` repeat the rows of the read and offset benches with 500 ps SAE edges. The delay figures are for 10 fF on DOUT.

| Row | Limit | Unit | tt_025C_3v30 | ss_125C_2v97 | ss_n40C_2v97 | ff_n40C_3v63 | ff_125C_3v63 | Least margin |
|---|---|---|---|---|---|---|---|---|
| offset | at least -35, at most 35 | mV | -22.06 | -21.61 | -21.31 | -23.24 | -23.21 | 33.60 % |
| delay | at most 2 | ns | 0.8627 | 1.29 | 0.955 | 0.6176 | 0.8563 | 35.52 % |
| kickback | at most 20 | mV | 2.225 | 1.917 | 1.585 | 2.628 | 2.821 | 85.90 % |
| disabled_current | at most 10 | nA | 0.07029 | 0.4924 | 0.04921 | 0.06309 | 3.641 | 63.59 % |
| energy | at most 1 | pJ | 0.5327 | 0.4217 | 0.3897 | 0.6704 | 0.7144 | 28.56 % |
| swing_6sigma (stretch) | at most 10 | mV | 7.11 | 6.963 | 6.848 | 7.511 | 7.486 | 24.89 % |
| glitch | at most 10 | % | 0.449 | 0.4345 | 0.318 | 0.4602 | 0.6048 | 93.95 % |
| offset_slow_sae | at least -35, at most 35 | mV | -23.81 | -22.36 | -22.1 | -25.42 | -24.71 | 27.36 % |
| delay_slow_sae | at most 2 | ns | 0.8917 | 1.341 | 1 | 0.6323 | 0.8784 | 32.96 % |
| kickback_slow_sae | at most 20 | mV | 2.282 | 1.976 | 1.654 | 2.681 | 2.691 | 86.54 % |
| energy_slow_sae | at most 1 | pJ | 0.5564 | 0.4294 | 0.3939 | 0.7308 | 0.7744 | 22.56 % |
| glitch_slow_sae | at most 10 | % | 0.2432 | 0.2681 | 0.2076 | 0.3433 | 0.3816 | 96.18 % |

Every binding row, the `glitch` row and the rows at 500 ps edges are met at every corner. The area and width rows needed the layout, and the drawn cell meets both (sa_cross layout study, The cell).

The read bench now takes the delay as the larger of both reads, where the study's run timed the read of a one alone (see the delay section below). For this design the read of a zero gives zero, so the delay figures above stand. `signoff sim signoff/sa_cross.toml read --schematic --samples 40 --at tedge=100p,500p` gave the same 3,200 values with the bench of commit 0163f51 and with the bench of commit f8a51cb, and `delay_zero_ns` was zero in all 400 runs of the latter.

## Tight rows

- **Energy.** The worst case is ff_125C_3v63 with 0.714 pJ, a margin of 29 %. The charge goes into the latch nodes, which carry the gate capacitance of both pairs, into the enable inverters and NAND gates, and into the 10 fF on DOUT, which alone takes C·V² = 0.13 pJ at 3.63 V. A larger input pair lowers the offset but raises this figure. In an earlier run of the study, of a tree that was not committed, the first hand size of 5.6 µm² a device gave 1.45 pJ at ff_125C_3v63, so the pair was cut to 2.0 µm² a device.
- **Energy at 500 ps edges.** 0.774 pJ at ff_125C_3v63 leaves 23 %, short of the 25 % that we aimed at for extraction. The extra 0.06 pJ over the 100 ps figure is drawn while SAE passes slowly through the switching range of the SAE inverter and both NAND gates, whose nMOS and pMOS devices conduct together in that time. We have not separated it by device. The row is met on this schematic. The drawn cell misses it on its extracted netlist (sa_cross layout study, Read energy).
- **Offset.** Mean - 3 sigma reaches -23.2 mV at ff_n40C_3v63 (34 %) and -25.4 mV at 500 ps edges (27 %). The input pair of 2.0 µm² a device gives 8.2 mV of pair sigma by Pelgrom's law with 8.2 mV·µm. The amplifier's sigma is at most 7.5 mV, a little under that estimate, so the load pair adds little. Its head turns on after the foot, when the input pair has already built most of the split. With the matched NAND gates the mean of the 40 samples lies between -0.5 and -0.8 mV at every corner.
- **Delay.** 1.29 ns at ss_125C_2v97 (36 %), and 1.34 ns at 500 ps edges. Two inverter delays between SAE and the foot add about 0.1 ns against a foot driven by SAE itself (0.61 ns against 0.49 ns at ff_n40C_3v63 without mismatch, in the runs of the second case below).

The stretch row `swing_6sigma` is met, with a sigma of 7.5 mV against 10 mV.

## Delay in both reads

The head pulls both latch nodes up before a weak foot has resolved them, so DOUT rises early whatever the data. A delay timed on the read of a one alone then gets shorter as the latch gets worse. The read bench therefore times both reads from SAE at 50 %. The read of a one ends at DOUT at 90 % of VDD. The read of a zero gives zero while DOUT stays below 10 % of VDD until 1 ns after SAE falls, and otherwise the last fall of DOUT through 10 % in that window.

We ran the cell with its foot at W = 0.42 µm and L = 4 µm, without mismatch, by `signoff sim tests/cases/bench_foot_weak.toml read --schematic --samples 0` for tt_025C_3v30, ss_125C_2v97 and ff_n40C_3v63, and by a scratch copy of that configuration that includes the locked limits for the other two corners. The netlist is the one that the bench tests write into `build/cases/`. These runs are of the earlier circuit and were added to this study at commit 72b02d2.

| Corner | Read of a one (ns) | Read of a zero (ns) | `delay_ns` | `glitch_pct` |
|---|---|---|---|---|
| tt_025C_3v30 | 0.663 | 1.703 | 1.703 | 100.5 |
| ss_125C_2v97 | 0.984 | 2.793 | 2.793 | 100.5 |
| ss_n40C_2v97 | 0.750 | 1.613 | 1.613 | 99.3 |
| ff_n40C_3v63 | 0.481 | 1.123 | 1.123 | 100.3 |
| ff_125C_3v63 | 0.637 | 1.938 | 1.938 | 100.2 |

DOUT rises to the rail in the read of a zero at every corner, so the `glitch` row fails everywhere. Only at ss_125C_2v97 does DOUT stay up until SAE falls, which gives the figure near 2.6 ns that the plan expects. At the other corners the latch reaches the right decision before SAE falls, and DOUT falls back 1.1 to 1.9 ns after SAE. The delay row alone therefore fails this foot at ss_125C_2v97 and nowhere else. The bench test that expects more than 2 ns at tt_025C_3v30 fails and is listed as `birsa:miss:read_weak_foot_tt`, whose reason gives the test's present figures.

## Latch nodes against the bitline ramp

The read and offset benches preset a static split, so they cannot show how far the latch nodes lag the bitlines during a real read. Our own `ramp` bench does. It discharges BLB with 50 µA of read current behind the column-select device and the transmission gate, and measures the time for the bitlines to reach a 100 mV split, the latch split at that moment, and the lag of the latch split behind the bitline split. No row uses it, so signoff does not run it. The figures below are from `signoff sim signoff/sa_cross.toml ramp --schematic --samples 0` at commit 56e0469.

| Corner | Bitline time to 100 mV (ns) | Latch split then (mV) | Lag of the latch (ns) |
|---|---|---|---|
| tt_025C_3v30 | 0.635 | 74.5 | 0.161 |
| ss_125C_2v97 | 0.629 | 56.0 | 0.292 |
| ss_n40C_2v97 | 0.631 | 63.0 | 0.232 |
| ff_n40C_3v63 | 0.640 | 85.1 | 0.095 |
| ff_125C_3v63 | 0.637 | 75.4 | 0.157 |

C·ΔV/I gives 0.60 ns for 100 mV on 0.3 pF. The simulated 0.63 to 0.64 ns also charges about 15 to 20 fF of latch node and device capacitance. At ss_125C_2v97 the latch holds only 56 mV when the bitlines hold 100 mV, so a sense enable timed to the bitline split alone leaves less than the offset row allows. The sizing step therefore times SAE to the latch split (sa_cross sizing report, Sense-enable delay).

## Bitline disturbance at reset

The read bench prints `reset_mv`, the largest bitline excursion when SAE falls and the latch nodes, then at the rails, meet the bitlines again. It is no row, and the datasheet will state it. Without mismatch (`signoff sim signoff/sa_cross.toml read --schematic --samples 0` at commit 56e0469) it is 142.5 mV at tt_025C_3v30, 99.6 mV at ss_125C_2v97, 98.3 mV at ss_n40C_2v97, 171.3 mV at ff_n40C_3v63 and 170.8 mV at ff_125C_3v63.

## Cases from the second review of the plan

1. **The latch nodes lag the bitline swing.** The ramp bench above shows the case. The lag is 0.29 ns at ss_125C_2v97, and the latch split is 56 mV at a bitline split of 100 mV. The sizing step now takes the sense-enable delay as the time until Q minus QB reaches the required swing, through the column device and the transmission gate, and keeps the largest over the corners (sa_cross sizing report, Sense-enable delay). The slice is not built yet, and its pending row `birsa:slice:read_16x4` carries the check that compares that figure.
2. **Kickback at slow SAE edges.** With the foot on SAE and the head on SAEB, as first drawn, the foot turned on while the nMOS half of each transmission gate was still on, and the latch pulled on the bitlines. In a scratch copy of the netlist of this study with those two gates, `signoff sim signoff/sa_cross.toml read --schematic --samples 0 --corner ff_n40C_3v63 --at tedge=100p,500p` gave a kickback of 3.9 mV at 100 ps and 13.6 mV at 500 ps edges. The circuit of this study therefore put the foot on SAED and the head on SAEDB, two and three inverter delays after SAE, so that both transmission gates were off first, and the same command on its netlist of commit 56e0469 gave 2.5 mV at 100 ps and 2.6 mV at 500 ps. The drawn circuit, `short_enable`, has the foot on SAE and the head on SAEB again, because the variant study chose it for its read energy (sa_cross sizing report, Circuit variants). Its worst kickback with 500 ps edges is 7.989 mV on its schematic and 9.153 mV on its extracted netlist, both at ff_n40C_3v63 against the 20 mV row, in the schematic run and the extracted run on the tree of commit bc20b77 (sa_cross layout study, Rows on the schematic and on the extracted netlist). The project's `_slow_sae` rows hold every row of the read and offset benches at 500 ps edges, and the port table states the limit.

## Not run

- No figure here includes wiring. The layout and its extraction came later, for the drawn circuit (sa_cross layout study).
- The slice, the sizing step and the hand-versus-Monte-Carlo check of the offset were not built at the time of this study. The sizing step and the check are built now (sa_cross sizing report), and the slice stays open as `birsa:slice:read_16x4`.
- No SAE edge slower than 500 ps was run.
