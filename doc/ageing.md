# Ageing of the 16 mA pads at slow_1p08V_3p0V_125C

This note tells a board designer how much slower sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut16mA become under bias stress at the kit's slow corner (1.08 V core, 3.0 V pad supply, 125 C), where ageing costs most. The stress is stress/example.txt, an example input and not a measured ageing model. Its threshold shift grows with the square root of the stress duty cycle to between 0.03 V (thin-oxide nMOS) and 0.06 V (thick-oxide pMOS) at 100%, with the mobility falling to between 0.98 and 0.955 of fresh. With a measured stress file the method is the same and the numbers are not.

We time with the aged Liberty of each level (build/lib/slow_1p08V_3p0V_125C_sLEVEL/), not with a factor. The derate tables (doc/derate/) show how each table moves over its whole grid.

## How much slower

The figures are aged over fresh, interpolated in our Liberty at two points of the board designer's range: a fast core edge (0.1 ns) into a light board load (1 pF), and a slow core edge (2.5 ns) into a heavy one (10 pF). Z to 1 and Z to 0 are the enable arc's cell_rise and cell_fall, and 0 to Z and 1 to Z the disable arc's.

| arc | edge | TriOut16mA 50% | TriOut16mA 100% | InOut16mA 50% | InOut16mA 100% |
|---|---|---|---|---|---|
| c2p to pad, 0.1 ns, 1 pF | rise | 1.105 | 1.161 | 1.105 | 1.161 |
| c2p to pad, 0.1 ns, 1 pF | fall | 1.149 | 1.227 | 1.149 | 1.227 |
| c2p to pad, 2.5 ns, 10 pF | rise | 1.084 | 1.127 | 1.084 | 1.127 |
| c2p to pad, 2.5 ns, 10 pF | fall | 1.108 | 1.163 | 1.108 | 1.163 |
| enable, 0.1 ns, 1 pF | Z to 1 | 1.106 | 1.162 | 1.105 | 1.162 |
| enable, 0.1 ns, 1 pF | Z to 0 | 1.166 | 1.253 | 1.166 | 1.253 |
| enable, 2.5 ns, 10 pF | Z to 1 | 1.082 | 1.124 | 1.082 | 1.124 |
| enable, 2.5 ns, 10 pF | Z to 0 | 1.112 | 1.169 | 1.111 | 1.168 |
| disable, 0.1 ns, 1 pF | 0 to Z | 1.117 | 1.182 | 1.117 | 1.182 |
| disable, 0.1 ns, 1 pF | 1 to Z | 1.121 | 1.186 | 1.121 | 1.186 |
| disable, 2.5 ns, 10 pF | 0 to Z | 1.124 | 1.190 | 1.124 | 1.190 |
| disable, 2.5 ns, 10 pF | 1 to Z | 1.123 | 1.187 | 1.123 | 1.187 |

At 100% the fresh c2p to pad delays of 2.40 ns (0.1 ns, 1 pF) and 4.24 to 4.28 ns (2.5 ns, 10 pF) grow by 0.39 to 0.55 ns and by 0.54 to 0.70 ns. The enable arc Z to 0 grows most, by 25% at the light load. A bus turnaround that relies on the disable arc gets 18% to 19% later at every slew and load. Our disable delay does not depend on the load (doc/method.md, Disable arcs), so it ages alike at both points.

The pad to p2c arc of InOut16mA is measured on its own grid, up to 3.5 ns of pad slew and 0.24 pF on p2c, so the two board points above lie outside it. At its fastest pad edge (0.12 ns) into 0.24 pF the falling delay grows to 1.148 (50%) and 1.221 (100%) of fresh. Its rising delay changes sign inside the grid, so its table carries a shift: it grows by 34.6 ps (50%) and 50.7 ps (100%) at that point, and by at most 80.1 ps and 115.1 ps anywhere on the grid.

Both pads age alike on their shared arcs, within 0.001 of each other, since they share the driver and the gate decoder. No arc of either pad is faster than fresh at any grid point of any level.

## What it means for a board

- **Output timing budget:** at 100% stress the pad adds up to a quarter to its fresh delay at light loads and about a sixth at heavy ones. The square law gives 1.23 for the level shifters' hv_nmos input pair at 1.08 V against 1.06 and 1.10 for the output clamps at 3.0 V (doc/derate/). That fits the light-load corner, where the core and level-shifter path weighs most in the delay, ageing most.
- **Bus turnaround:** at 100% the enable arcs age by 12% to 25% and the disable arcs by 18% to 19%. A shared bus whose dead time is sized from fresh tables needs that margin, or it sees two drivers at once late in life.
- **Input path:** the pad to p2c falling delay ages like the output path, and the rising one moves later by up to about 0.1 ns.

## Runs

| unit | run |
|---|---|
| TriOut16mA fresh | d3f57bef9c0a |
| TriOut16mA at 50% and 100% | ef0c4386d3f7, fd3e3fe964e3 (`--level 50,100`, as in CI) |
| InOut16mA fresh | 871b9269a110 |
| InOut16mA at 50% | 909779f1feef (`--level all`) |
| InOut16mA at 100% | 0c27c6bb72d5 (`--level 100`, as in CI) |
| pad to p2c figures, InOut16mA at 50% and 100% | 909779f1feef and f6c3a513837c (`--level all`, doc/derate/) |

The figures in the tables were read from each unit's report (build/reports/slow_1p08V_3p0V_125C_sLEVEL/CELL.txt, section "Fresh and aged"). Every gate of ours passed on every unit, and the derate table of every level met its playback at the unseen points.
