# sa_mirror schematic study

`sa_mirror` is the current-mirror amplifier of the reference chapter, sized to the table of `sa_cross` (sa_mirror sizing report). Its input pair has its gates on the bitlines, the tail conducts for as long as SAE is high, and a single inverter turns the mirror's output OUT into DOUT. We studied the sized schematic against every row of `signoff/sa_mirror.toml` at the five locked corners with 40 mismatch samples each, and once at the ten crossings of the specification's ranges that the locked corners leave out. The cell is not drawn yet, so every figure here is of the schematic without wiring, and signoff holds each row as the item `ROW/schematic`.

The runs are `signoff run signoff/sa_mirror.toml` and `signoff sim signoff/sa_mirror_crossings.toml BENCH --schematic --samples 40` for the read, idle and offset benches, on the tree of this study. Both are deterministic, with the kit's fixed seeds.

## Results

The table of every row at every corner is in the sa_mirror sizing report (Rows at every corner). In short:

| Row | Worst on the schematic | Corner | Limit | Margin |
|---|---|---|---|---|
| Offset, 3 sigma | 23.57 mV | `ff_125C_3v63` | 35 mV | 32.7 % |
| Delay | 0.765 ns | `ss_125C_2v97` | 2 ns | 61.8 % |
| Kickback | 63.84 mV | `ff_125C_3v63` | 20 mV | missed, 3.2 times the row |
| Disabled current | 0.906 nA | `ff_125C_3v63` | 10 nA | 90.9 % |
| Read energy | 4.087 pJ | `ff_n40C_3v63` | 1 pJ | missed, 4.1 times the row |
| Glitch | 3.13 % | `ff_125C_3v63` | 10 % | 68.7 % |
| Swing at 6 sigma (stretch, sigma) | 4.63 mV | `ff_125C_3v63` | 10 mV | 53.7 % |

The rows with 500 ps SAE edges give the same picture, within 0.4 mV, 0.04 ns, 0.1 pJ and 0.8 points of glitch. Two rows bind, and by far: the kickback misses in every one of the 200 samples at every corner (53.3 mV at least) and the read energy in every one as well (1.077 pJ at least, at `ss_125C_2v97`). These are the rows that the plan expected to bind for this circuit, because its tail conducts for the whole enable pulse. Every other row keeps more than 30 % of margin.

## Kickback

In the read of a one, BL's 0.3 pF capacitor is pulled down by 55 to 62 mV and BLB's by 38 to 46 mV, in nominal probes at the five corners. Two charges reach the bitlines through the input pair's gates.

- The tail node T rests at 1.31 to 1.63 V while SAE is low, where the pair's subthreshold current from OUT and M has lifted it, and falls to 0.37 to 0.66 V when the tail turns on. Each device of the pair has 8 × 1.6 × 0.5 = 6.4 µm² of gate, and with the model's oxide of 11.6 nm (3.0 fF/µm²) about 12.7 fF of gate-source capacitance in saturation. A step of 0.95 V moves 12 fC, 40 mV on 0.3 pF, which both bitlines see.
- OUT falls by 2.4 to 2.8 V in the read of a one, and N1 leaves saturation, so its channel and overlap couple OUT's fall onto BL as well. That is the 15 to 22 mV by which BL's kick exceeds BLB's.

Both charges scale with the pair's gate area. If the kickback scales with it, the row needs about a third of it, 2 µm² a device. The input pair alone would then give 11.4 / √2 = 8.0 mV of sigma with the fitted coefficient of 11.4 mV·µm, and with the mirror's 1.8 mV and a nominal offset of up to 9.7 mV the offset would come to about 34 mV at 3 sigma. Both rows would stand at their limits with no margin, far from the sizing's aims, so the chapter's circuit can at best trade one row against the other. We did not size or run that point. Holding T low while SAE is low does not help either: with T at VSS the pair conducts from OUT, which the pMOS holds at VDD, and in a probe of an earlier sizing an nMOS from T to VSS on the inverse of SAE drew 157 to 198 µA with SAE low.

## Energy

The tail's gate is SAE, at VDD, so the tail's current follows the supply and the corner: 128 µA at `ss_125C_2v97` and 411 µA at `ff_n40C_3v63` on average over the enable pulse in nominal probes. The sizing chose the weakest tail that reads within 1.5 ns at the slow corners and holds the offset target with the estimate of the wiring, 1.5 / 0.5 µm, and that tail draws 4.1 pJ at the fast cold corner. The least energy of any tail that reads a one at every condition is 1.265 pJ nominal at `ff_125C_3v63` (2.0 / 3.0 µm), which reads in 2.78 ns and leaves 118 mV of offset (search record, sa_mirror sizing report, How the step sizes the mirror). Even at the slow hot corner the chosen design draws 1.08 to 1.10 pJ. A tail fed from a reference current would hold the current at the slow corners' value, but the reference would draw its own current for the whole pulse too, and the slow corners alone already miss the row.

## Offset

The nominal offset lies between -6.3 mV and +9.7 mV over the corners (mean of 40 samples), and the sigma between 4.36 and 4.63 mV. The mean does not vanish because the output inverter switches at a level set by its own devices, while OUT balances at the level of the mirror's diode. The sizing holds the tail and the inverter to the offset target for that reason, and a tail of 1.0 / 0.5 µm in place of 1.5 / 0.5 µm would raise the worst mean plus 3 hand sigma from 24.3 to 36.5 mV. At the crossing `sf_n40C_2v97` (slow nMOS, fast pMOS, cold, low supply) the offset reaches -24.18 mV, the largest of any corner, and the row is run there (below).

## Glitch

The pMOS on OUT holds it at VDD while SAE is low, and the diode's node M is left to itself. M sits at 2.28 to 3.43 V when the amplifier has been idle, and near the diode's level just after a read, so P2 conducts from the first picosecond of a read and holds OUT up in the read of a zero. In an earlier circuit M was held at VDD as well: OUT then fell to 1.39 to 1.76 V in the read of a zero before M came down far enough to turn P2 on, and the glitch row missed in 129 of 200 samples (14.15 % at `ff_125C_3v63`). With M free, DOUT stays under 3.4 % of VDD at every corner and crossing. The read bench reads a zero only after a one; a nominal probe of a zero read first from the idle operating point peaked at 5.8 % of VDD at `ff_125C_3v63`.

## Crossings

The worst figure of each row at the crossings, 40 samples each, with 100 ps SAE edges.

| Row | sf_n40C_2v97 | sf_n40C_3v63 | sf_125C_2v97 | sf_125C_3v63 | fs_n40C_2v97 | fs_n40C_3v63 | fs_125C_2v97 | fs_125C_3v63 | ff_125C_2v97 | ss_n40C_3v63 |
|---|---|---|---|---|---|---|---|---|---|---|
| Offset, 3 sigma (mV) | -24.18 | -19.61 | -18.16 | 17.01 | -14.61 | 14.65 | 15.69 | 22.12 | 16.29 | -16.79 |
| Delay (ns) | 0.500 | 0.389 | 0.668 | 0.594 | 0.673 | 0.435 | 0.765 | 0.598 | 0.627 | 0.438 |
| Kickback (mV) | 56.82 | 63.12 | 56.65 | 63.33 | 55.55 | 61.35 | 56.76 | 62.58 | 57.65 | 60.73 |
| Disabled current (nA) | 0.064 | 0.080 | 1.536 | 1.761 | 0.062 | 0.078 | 0.213 | 0.292 | 0.780 | 0.078 |
| Read energy (pJ) | 2.083 | 4.180 | 1.547 | 3.137 | 1.290 | 3.106 | 1.042 | 2.292 | 1.484 | 3.229 |
| Glitch (%) | 0.78 | 0.96 | 1.05 | 3.39 | 0.48 | 0.72 | 0.74 | 2.57 | 1.19 | 0.78 |

Four crossings set the worst value of five rows beyond the locked corners, and `signoff/sa_mirror.toml` runs those rows there: the offset at `sf_n40C_2v97`, the delay at `fs_125C_2v97` (0.7649 against 0.7645 ns at `ss_125C_2v97`), the read energy at `sf_n40C_3v63` (4.180 pJ, missed), and the glitch and the disabled current at `sf_125C_3v63` (3.39 % and 1.76 nA, against 3.13 % and 0.91 nA at the locked corners). The kickback's worst stays at `ff_125C_3v63`. `signoff/sa_mirror_crossings.toml` keeps the other six crossings.

## Simulation and CI time

`signoff run signoff/sa_mirror.toml` took 143 s on 8 cores with its 440 offset searches, 520 read transients and 240 operating points, about 18 minutes of one core. In a CI run of commit e6ecd0b on 2 cores of this machine, while another CI run used the other 6, `sa_mirror`'s spec check took 538 s, its 440 offset searches 1.26 s each on average, its read transients 0.78 s and its operating points 0.29 s. The whole CI run took 2,822 s, 47 minutes, of which 1,541 s went to the spec check of `sa_cross` and 568 s to its faults. That is under the hour, and over the plan's 45 minutes, because the extracted `sa_cross` alone takes 35 minutes; `sa_mirror` keeps within its 10.

## Not run

- No row was run on an extracted netlist, because the cell is not drawn.
- The crossings were run with 100 ps SAE edges only.
- The read of a zero as the first read after idle is not a bench of signoff's; it was probed once, nominal.
