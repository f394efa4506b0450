# Ageing of the sg13g2_io pads

This note tells a board designer how much slower the six output-enabled pads become under bias stress: all six at the kit's slow corner (1.08 V core, 3.0 V pad supply, 125 C), where ageing costs most, and at typ (1.2 V core, 3.3 V pad supply, 25 C), the two 16 mA pads in more detail at slow, and those two at all six kit corners, where a run that ages one stage of the pad at a time shows which stage sets the slowdown. The stress is stress/example.txt, an example input and not a measured ageing model. Its threshold shift grows with the square root of the stress duty cycle to between 0.03 V (thin-oxide nMOS) and 0.06 V (thick-oxide pMOS) at 100%, with the mobility falling to between 0.98 and 0.955 of fresh. With a measured stress file the method is the same and the numbers are not.

We time with the aged Liberty of each level (build/lib/slow_1p08V_3p0V_125C_sLEVEL/), not with a factor. The derate tables (doc/derate/) show how each table moves over its whole grid.

## How much slower

The figures are aged over fresh, interpolated in our Liberty at two points of the board designer's range: a fast core edge (0.1 ns) into a light board load (1 pF), and a slow core edge (2.5 ns) into a heavy one (10 pF). Z to 1 and Z to 0 are the enable arc's cell_rise and cell_fall, and 0 to Z and 1 to Z the disable arc's.

| arc | edge | TriOut16mA 50% | TriOut16mA 100% | InOut16mA 50% | InOut16mA 100% |
|---|---|---|---|---|---|
| c2p to pad, 0.1 ns, 1 pF | rise | 1.1051 | 1.1615 | 1.1050 | 1.1613 |
| c2p to pad, 0.1 ns, 1 pF | fall | 1.1494 | 1.2277 | 1.1491 | 1.2274 |
| c2p to pad, 2.5 ns, 10 pF | rise | 1.0842 | 1.1272 | 1.0842 | 1.1271 |
| c2p to pad, 2.5 ns, 10 pF | fall | 1.1080 | 1.1628 | 1.1080 | 1.1627 |
| enable, 0.1 ns, 1 pF | Z to 1 | 1.1058 | 1.1624 | 1.1056 | 1.1622 |
| enable, 0.1 ns, 1 pF | Z to 0 | 1.1670 | 1.2544 | 1.1668 | 1.2541 |
| enable, 2.5 ns, 10 pF | Z to 1 | 1.0819 | 1.1238 | 1.0819 | 1.1238 |
| enable, 2.5 ns, 10 pF | Z to 0 | 1.1115 | 1.1685 | 1.1114 | 1.1684 |
| disable, 0.1 ns, 1 pF | 0 to Z | 1.1171 | 1.1822 | 1.1171 | 1.1822 |
| disable, 0.1 ns, 1 pF | 1 to Z | 1.1211 | 1.1857 | 1.1211 | 1.1857 |
| disable, 2.5 ns, 10 pF | 0 to Z | 1.1239 | 1.1902 | 1.1239 | 1.1902 |
| disable, 2.5 ns, 10 pF | 1 to Z | 1.1230 | 1.1869 | 1.1230 | 1.1869 |

At 100% the fresh c2p to pad delays of 2.40 ns (0.1 ns, 1 pF) and 4.24 to 4.28 ns (2.5 ns, 10 pF) grow by 0.39 to 0.55 ns and by 0.54 to 0.70 ns. The enable arc Z to 0 grows most, by 25% at the light load. A bus turnaround that relies on the disable arc gets 18% to 19% later at every slew and load. Our disable delay does not depend on the load (doc/method.md, Disable arcs), so it ages alike at both points.

The pad to p2c arc of InOut16mA is measured on its own grid, up to 3.5 ns of pad slew and 0.24 pF on p2c, so the two board points above lie outside it. At its fastest pad edge (0.12 ns) into 0.24 pF the falling delay grows to 1.148 (50%) and 1.221 (100%) of fresh. Its rising delay changes sign inside the grid, so its table carries a shift: it grows by 34.6 ps (50%) and 50.7 ps (100%) at that point, and by at most 80.1 ps and 115.1 ps anywhere on the grid.

Both pads age alike on their shared arcs, within 0.0003 of each other, since they share the driver and the gate decoder. No arc of either pad is faster than fresh at any grid point of any level.

## All six pads at slow_1p08V_3p0V_125C and typ_1p2V_3p3V_25C

The tables below are copied from the summary of the release run that aged all six pads at both corners over the ten levels of stress/example.txt (doc/release.md at commit d420ae3, section Aged over fresh). Each column gives one pad at 100% against its fresh unit, with the aged unit's run. That run left InOut4mA at typ_1p2V_3p3V_25C, 100%, out, because its disable end points at a 0.02 ns slew moved by 0.3045 ps with the load, over the 0.1 ps of the load premise. Its column comes from the release run of that pad alone in doc/release.md, where the unit ran its disable arc at every load and is in. The pad arcs are read at 0.1 ns, 1 pF and at 2.5 ns, 10 pF, the pad to p2c arc at the first and last point of its own grid. A ratio is aged over fresh; the rising pad to p2c delay crosses zero inside its grid, so it is given as aged less fresh.

#### slow_1p08V_3p0V_125C

| arc | table | slew, load | sg13g2_IOPadInOut16mA 100% (91a78ff9d478) | sg13g2_IOPadInOut30mA 100% (cace1911c30a) | sg13g2_IOPadInOut4mA 100% (c5b014ae6ff5) | sg13g2_IOPadTriOut16mA 100% (96ba05b9bb95) | sg13g2_IOPadTriOut30mA 100% (74b08ab64f6f) | sg13g2_IOPadTriOut4mA 100% (60804ab496d0) |
|---|---|---|---|---|---|---|---|---|
| c2p to pad combinational | cell_rise | 0.1 ns, 1 pF | 1.161 | 1.152 | 1.162 | 1.161 | 1.152 | 1.163 |
| c2p to pad combinational | cell_rise | 2.5 ns, 10 pF | 1.127 | 1.127 | 1.102 | 1.127 | 1.127 | 1.102 |
| c2p to pad combinational | cell_fall | 0.1 ns, 1 pF | 1.227 | 1.200 | 1.222 | 1.228 | 1.200 | 1.223 |
| c2p to pad combinational | cell_fall | 2.5 ns, 10 pF | 1.163 | 1.165 | 1.101 | 1.163 | 1.165 | 1.102 |
| c2p_en to pad three_state_enable | cell_rise | 0.1 ns, 1 pF | 1.162 | 1.156 | 1.163 | 1.162 | 1.156 | 1.163 |
| c2p_en to pad three_state_enable | cell_rise | 2.5 ns, 10 pF | 1.124 | 1.124 | 1.100 | 1.124 | 1.124 | 1.100 |
| c2p_en to pad three_state_enable | cell_fall | 0.1 ns, 1 pF | 1.254 | 1.248 | 1.226 | 1.254 | 1.248 | 1.227 |
| c2p_en to pad three_state_enable | cell_fall | 2.5 ns, 10 pF | 1.168 | 1.186 | 1.099 | 1.169 | 1.186 | 1.099 |
| c2p_en to pad three_state_disable | cell_rise | 0.1 ns, 1 pF | 1.182 | 1.159 | 1.214 | 1.182 | 1.159 | 1.214 |
| c2p_en to pad three_state_disable | cell_rise | 2.5 ns, 10 pF | 1.190 | 1.169 | 1.219 | 1.190 | 1.169 | 1.219 |
| c2p_en to pad three_state_disable | cell_fall | 0.1 ns, 1 pF | 1.186 | 1.135 | 1.274 | 1.186 | 1.135 | 1.274 |
| c2p_en to pad three_state_disable | cell_fall | 2.5 ns, 10 pF | 1.187 | 1.141 | 1.260 | 1.187 | 1.141 | 1.260 |
| pad to p2c combinational | cell_rise | 0.12 ns, 0.002 pF | +8.05 ps | +8.05 ps | +8.05 ps | no arc | no arc | no arc |
| pad to p2c combinational | cell_rise | 3.5 ns, 0.24 pF | +115.08 ps | +115.08 ps | +115.08 ps | no arc | no arc | no arc |
| pad to p2c combinational | cell_fall | 0.12 ns, 0.002 pF | 1.253 | 1.253 | 1.253 | no arc | no arc | no arc |
| pad to p2c combinational | cell_fall | 3.5 ns, 0.24 pF | 1.075 | 1.075 | 1.075 | no arc | no arc | no arc |

#### typ_1p2V_3p3V_25C

| arc | table | slew, load | sg13g2_IOPadInOut16mA 100% (5ca8f994591d) | sg13g2_IOPadInOut30mA 100% (01ed3640ff09) | sg13g2_IOPadInOut4mA 100% (8daf43f5a088) | sg13g2_IOPadTriOut16mA 100% (509e956429c0) | sg13g2_IOPadTriOut30mA 100% (433ecf8bba05) | sg13g2_IOPadTriOut4mA 100% (571cd217da18) |
|---|---|---|---|---|---|---|---|---|
| c2p to pad combinational | cell_rise | 0.1 ns, 1 pF | 1.075 | 1.073 | 1.079 | 1.075 | 1.073 | 1.079 |
| c2p to pad combinational | cell_rise | 2.5 ns, 10 pF | 1.078 | 1.075 | 1.076 | 1.078 | 1.075 | 1.076 |
| c2p to pad combinational | cell_fall | 0.1 ns, 1 pF | 1.122 | 1.105 | 1.121 | 1.122 | 1.106 | 1.122 |
| c2p to pad combinational | cell_fall | 2.5 ns, 10 pF | 1.098 | 1.098 | 1.066 | 1.098 | 1.098 | 1.066 |
| c2p_en to pad three_state_enable | cell_rise | 0.1 ns, 1 pF | 1.076 | 1.076 | 1.078 | 1.076 | 1.076 | 1.078 |
| c2p_en to pad three_state_enable | cell_rise | 2.5 ns, 10 pF | 1.073 | 1.071 | 1.074 | 1.073 | 1.071 | 1.074 |
| c2p_en to pad three_state_enable | cell_fall | 0.1 ns, 1 pF | 1.144 | 1.141 | 1.124 | 1.144 | 1.141 | 1.125 |
| c2p_en to pad three_state_enable | cell_fall | 2.5 ns, 10 pF | 1.097 | 1.108 | 1.062 | 1.097 | 1.108 | 1.062 |
| c2p_en to pad three_state_disable | cell_rise | 0.1 ns, 1 pF | 1.069 | 1.060 | 1.082 | 1.069 | 1.060 | 1.082 |
| c2p_en to pad three_state_disable | cell_rise | 2.5 ns, 10 pF | 1.098 | 1.086 | 1.114 | 1.098 | 1.086 | 1.114 |
| c2p_en to pad three_state_disable | cell_fall | 0.1 ns, 1 pF | 1.085 | 1.062 | 1.140 | 1.085 | 1.062 | 1.140 |
| c2p_en to pad three_state_disable | cell_fall | 2.5 ns, 10 pF | 1.101 | 1.076 | 1.150 | 1.101 | 1.076 | 1.150 |
| pad to p2c combinational | cell_rise | 0.12 ns, 0.002 pF | +5.40 ps | +5.40 ps | +5.40 ps | no arc | no arc | no arc |
| pad to p2c combinational | cell_rise | 3.5 ns, 0.24 pF | +82.95 ps | +82.95 ps | +82.95 ps | no arc | no arc | no arc |
| pad to p2c combinational | cell_fall | 0.12 ns, 0.002 pF | 1.211 | 1.211 | 1.211 | no arc | no arc | no arc |
| pad to p2c combinational | cell_fall | 3.5 ns, 0.24 pF | 1.053 | 1.053 | 1.053 | no arc | no arc | no arc |

What the tables show, from these runs:

- **Drive strength, light load:** at 0.1 ns and 1 pF the three drive strengths age nearly alike, because the core gates and the level shifters set most of the delay there. At slow the c2p to pad fall grows to 1.222 (4 mA), 1.228 (16 mA) and 1.200 (30 mA) of fresh, and the enable Z to 0 to 1.226, 1.254 and 1.248.
- **Drive strength, heavy load:** at 2.5 ns and 10 pF the 4 mA pads age least, 1.10 on every data and enable edge at slow against 1.12 to 1.19 for 16 and 30 mA. Into 10 pF the weak output stage slews for most of the delay, and its thick-oxide devices keep more of their overdrive on the 3.0 V pad supply than the core and level-shifter devices on 1.08 V (the square law of doc/derate/ gives 1.06 and 1.10 for the output clamps against 1.23 for the level shifters' input pair at slow). No stage was aged alone at 10 pF, so this reading is the square law's and not a measurement; at 0.1 ns and 1 pF the runs below split the delay by stage.
- **Disable:** the 4 mA pads' disable arcs age most, 1.21 to 1.27 at slow, and the 30 mA pads' least, 1.135 to 1.169. The sign-off does not re-simulate disable arcs; our own gates hold them.
- **Pad to p2c:** the three InOut pads share the input path, and their p2c arcs age alike: the falling delay to 1.253 of fresh at the fastest pad edge into 2 fF at slow and 1.211 at typ, and the rising delay later by 8.05 ps there and by 115.08 ps at 3.5 ns into 0.24 pF at slow (5.40 and 82.95 ps at typ).
- **TriOut and InOut** of one drive strength age alike on the arcs they share, within 0.001 of each other at slow.
- **Supply:** at typ every arc ages about half as much as at slow: the 16 mA c2p to pad fall at 0.1 ns and 1 pF grows by 12.2% against 22.8%, and its enable Z to 0 by 14.4% against 25.4%. The core supply is 1.2 V against 1.08 V, but the process (typical against slow), the temperature (25 against 125 C) and the pad supply (3.3 against 3.0 V) differ as well, so these two corners do not separate the supply's share; the next section compares the corners that differ in the core supply alone. The same ΔVth costs more overdrive at the lower supply, which is why each aged Liberty states its supplies.

### Arcs that age faster than fresh

These stay in the Liberty as findings; the summary of that release (doc/release.md at commit d420ae3, section Findings) lists every level.

- The c2p to pad fall_transition of TriOut30mA and InOut30mA at slow, at every level from 10% to 100%, at 7 or 8 of the 42 grid points, most at 0.33 ns and 1 pF: 1.2989 ns against 1.3058 ns fresh for TriOut30mA at 100% (0.5% faster), 1.2997 against 1.3065 ns for InOut30mA.
- The same table of both 30 mA pads at typ, at every level, at 1 to 5 of the 42 points, by at most 1.2 ps (0.8920 against 0.8932 ns, TriOut30mA at 70%).
- The pad to p2c rise_transition of the three InOut pads at typ, at levels 10% to 40%, at 1 to 3 of the 104 grid points, by at most 0.1 ps.

No delay table of any pad is faster than fresh at any grid point of either corner.

## How the supply sets the ageing

The same shift of Vth costs more at a lower supply, because it takes a larger share of the overdrive. Hardware Trojan Detection Using Controlled Circuit Aging, section Transistor Aging, puts it through the I_ON square law and notes that the same ΔVth degrades a transistor much more once its supply is scaled down. stress/example.txt gives every corner the same shifts, so what follows is what one shift costs at each of the kit's six corners; the paper also notes that the shift itself grows with the supply, which a measured stress file would carry per corner.

`ecpadwear supply --stress stress/example.txt` (doc/method.md, Supply study) reads TriOut16mA and InOut16mA at 50% and 100% from the Liberty of every corner at 0.1 ns and 1 pF, sets the square law of each stage's device types at the corner's supplies beside it, and runs each pad at that point with every device aged and with one stage aged alone. doc/supply.md is its whole report, with the fresh and aged run of every row; the tables below are copied from it. The Liberty it read at slow_1p08V_3p0V_125C and typ_1p2V_3p3V_25C is that of doc/release.md. At the other four corners it comes from two runs of `ecpadwear release --stress stress/example.txt --cell sg13g2_IOPadTriOut16mA --cell sg13g2_IOPadInOut16mA`, one over typ_1p5V_3p3V_25C and slow_1p35V_3p0V_125C and one over the two fast corners: 88 units, each with every gate of ours passed and its sign-off OPEN only on the `tool:` row release-*:logic:*/liberty/pad. The aged units at the fast corners were first simulated by `ecpadwear run --stress stress/example.txt --level all`, and the release read them from the cache.

#### sg13g2_IOPadTriOut16mA, level 100%

Aged over fresh from the Liberty at 0.1 ns and 1 pF, and the square law of each stage's device type at its supply (printed only):

| corner | vdd (V) | iovdd (V) | T (C) | data cell_rise | data cell_fall | enable cell_rise | enable cell_fall | disable cell_rise | disable cell_fall | law: output stage hv_nmos on iovdd | law: output stage hv_pmos on iovdd | law: level shifter hv_nmos on vdd | law: core lv_nmos on vdd | law: core lv_pmos on vdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_1p08V_3p0V_125C | 1.08 | 3 | 125 | 1.1615 | 1.2277 | 1.1624 | 1.2544 | 1.1822 | 1.1857 | 1.0580 | 1.1010 | 1.2290 | 1.1367 | 1.2237 |
| typ_1p2V_3p3V_25C | 1.2 | 3.3 | 25 | 1.0751 | 1.1219 | 1.0756 | 1.1439 | 1.0690 | 1.0848 | 1.0546 | 1.0962 | 1.1903 | 1.1172 | 1.1925 |
| fast_1p32V_3p6V_m40C | 1.32 | 3.6 | -40 | 1.0581 | 1.0769 | 1.0586 | 1.0945 | 1.0502 | 1.0495 | 1.0515 | 1.0912 | 1.1546 | 1.0998 | 1.1671 |
| slow_1p35V_3p0V_125C | 1.35 | 3 | 125 | 1.0669 | 1.0784 | 1.0673 | 1.0979 | 1.0553 | 1.0463 | 1.0580 | 1.1010 | 1.1423 | 1.0973 | 1.1623 |
| typ_1p5V_3p3V_25C | 1.5 | 3.3 | 25 | 1.0587 | 1.0606 | 1.0592 | 1.0770 | 1.0473 | 1.0357 | 1.0546 | 1.0962 | 1.1243 | 1.0861 | 1.1439 |
| fast_1p65V_3p6V_m40C | 1.65 | 3.6 | -40 | 1.0528 | 1.0494 | 1.0534 | 1.0641 | 1.0396 | 1.0312 | 1.0515 | 1.0912 | 1.1075 | 1.0760 | 1.1286 |

The six delays summed: what ageing every device adds in the direct runs, and each stage's share of it when aged alone:

| corner | vdd (V) | iovdd (V) | T (C) | added, all aged (ps) | core gates | level shifters | output stage | sets it |
|---|---|---|---|---|---|---|---|---|
| slow_1p08V_3p0V_125C | 1.08 | 3 | 125 | 2714.0 | 0.036 | 0.962 | 0.003 | level shifters |
| typ_1p2V_3p3V_25C | 1.2 | 3.3 | 25 | 717.7 | 0.082 | 0.915 | 0.004 | level shifters |
| fast_1p32V_3p6V_m40C | 1.32 | 3.6 | -40 | 324.0 | 0.117 | 0.883 | 0.003 | level shifters |
| slow_1p35V_3p0V_125C | 1.35 | 3 | 125 | 666.6 | 0.074 | 0.921 | 0.010 | level shifters |
| typ_1p5V_3p3V_25C | 1.5 | 3.3 | 25 | 354.9 | 0.089 | 0.907 | 0.007 | level shifters |
| fast_1p65V_3p6V_m40C | 1.65 | 3.6 | -40 | 221.5 | 0.095 | 0.912 | 0.000 | level shifters |

#### sg13g2_IOPadInOut16mA, level 100%

Aged over fresh from the Liberty at 0.1 ns and 1 pF, and the square law of each stage's device type at its supply (printed only):

| corner | vdd (V) | iovdd (V) | T (C) | data cell_rise | data cell_fall | enable cell_rise | enable cell_fall | disable cell_rise | disable cell_fall | law: output stage hv_nmos on iovdd | law: output stage hv_pmos on iovdd | law: level shifter hv_nmos on vdd | law: core lv_nmos on vdd | law: core lv_pmos on vdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_1p08V_3p0V_125C | 1.08 | 3 | 125 | 1.1613 | 1.2274 | 1.1622 | 1.2541 | 1.1822 | 1.1857 | 1.0580 | 1.1010 | 1.2290 | 1.1367 | 1.2237 |
| typ_1p2V_3p3V_25C | 1.2 | 3.3 | 25 | 1.0751 | 1.1218 | 1.0755 | 1.1437 | 1.0690 | 1.0848 | 1.0546 | 1.0962 | 1.1903 | 1.1172 | 1.1925 |
| fast_1p32V_3p6V_m40C | 1.32 | 3.6 | -40 | 1.0581 | 1.0770 | 1.0585 | 1.0944 | 1.0502 | 1.0495 | 1.0515 | 1.0912 | 1.1546 | 1.0998 | 1.1671 |
| slow_1p35V_3p0V_125C | 1.35 | 3 | 125 | 1.0668 | 1.0783 | 1.0673 | 1.0978 | 1.0553 | 1.0463 | 1.0580 | 1.1010 | 1.1423 | 1.0973 | 1.1623 |
| typ_1p5V_3p3V_25C | 1.5 | 3.3 | 25 | 1.0587 | 1.0606 | 1.0591 | 1.0769 | 1.0473 | 1.0357 | 1.0546 | 1.0962 | 1.1243 | 1.0861 | 1.1439 |
| fast_1p65V_3p6V_m40C | 1.65 | 3.6 | -40 | 1.0528 | 1.0494 | 1.0534 | 1.0640 | 1.0396 | 1.0312 | 1.0515 | 1.0912 | 1.1075 | 1.0760 | 1.1286 |

The six delays summed: what ageing every device adds in the direct runs, and each stage's share of it when aged alone:

| corner | vdd (V) | iovdd (V) | T (C) | added, all aged (ps) | core gates | level shifters | output stage | sets it |
|---|---|---|---|---|---|---|---|---|
| slow_1p08V_3p0V_125C | 1.08 | 3 | 125 | 2714.3 | 0.036 | 0.962 | 0.003 | level shifters |
| typ_1p2V_3p3V_25C | 1.2 | 3.3 | 25 | 718.3 | 0.082 | 0.915 | 0.004 | level shifters |
| fast_1p32V_3p6V_m40C | 1.32 | 3.6 | -40 | 324.2 | 0.117 | 0.882 | 0.003 | level shifters |
| slow_1p35V_3p0V_125C | 1.35 | 3 | 125 | 667.2 | 0.074 | 0.921 | 0.010 | level shifters |
| typ_1p5V_3p3V_25C | 1.5 | 3.3 | 25 | 355.3 | 0.089 | 0.906 | 0.008 | level shifters |
| fast_1p65V_3p6V_m40C | 1.65 | 3.6 | -40 | 221.7 | 0.095 | 0.912 | 0.001 | level shifters |

#### sg13g2_IOPadTriOut16mA, level 50%

Aged over fresh from the Liberty at 0.1 ns and 1 pF, and the square law of each stage's device type at its supply (printed only):

| corner | vdd (V) | iovdd (V) | T (C) | data cell_rise | data cell_fall | enable cell_rise | enable cell_fall | disable cell_rise | disable cell_fall | law: output stage hv_nmos on iovdd | law: output stage hv_pmos on iovdd | law: level shifter hv_nmos on vdd | law: core lv_nmos on vdd | law: core lv_pmos on vdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_1p08V_3p0V_125C | 1.08 | 3 | 125 | 1.1051 | 1.1494 | 1.1058 | 1.1670 | 1.1171 | 1.1211 | 1.0406 | 1.0700 | 1.1552 | 1.0940 | 1.1518 |
| typ_1p2V_3p3V_25C | 1.2 | 3.3 | 25 | 1.0517 | 1.0828 | 1.0521 | 1.0975 | 1.0478 | 1.0574 | 1.0383 | 1.0667 | 1.1299 | 1.0809 | 1.1313 |
| fast_1p32V_3p6V_m40C | 1.32 | 3.6 | -40 | 1.0405 | 1.0532 | 1.0407 | 1.0652 | 1.0344 | 1.0341 | 1.0361 | 1.0633 | 1.1063 | 1.0691 | 1.1146 |
| slow_1p35V_3p0V_125C | 1.35 | 3 | 125 | 1.0465 | 1.0541 | 1.0468 | 1.0675 | 1.0385 | 1.0318 | 1.0406 | 1.0700 | 1.0981 | 1.0674 | 1.1113 |
| typ_1p5V_3p3V_25C | 1.5 | 3.3 | 25 | 1.0409 | 1.0420 | 1.0412 | 1.0534 | 1.0324 | 1.0247 | 1.0383 | 1.0667 | 1.0860 | 1.0598 | 1.0990 |
| fast_1p65V_3p6V_m40C | 1.65 | 3.6 | -40 | 1.0368 | 1.0345 | 1.0373 | 1.0446 | 1.0275 | 1.0208 | 1.0361 | 1.0633 | 1.0746 | 1.0529 | 1.0888 |

The six delays summed: what ageing every device adds in the direct runs, and each stage's share of it when aged alone:

| corner | vdd (V) | iovdd (V) | T (C) | added, all aged (ps) | core gates | level shifters | output stage | sets it |
|---|---|---|---|---|---|---|---|---|
| slow_1p08V_3p0V_125C | 1.08 | 3 | 125 | 1769.8 | 0.038 | 0.960 | 0.003 | level shifters |
| typ_1p2V_3p3V_25C | 1.2 | 3.3 | 25 | 490.1 | 0.082 | 0.915 | 0.004 | level shifters |
| fast_1p32V_3p6V_m40C | 1.32 | 3.6 | -40 | 224.2 | 0.119 | 0.884 | 0.000 | level shifters |
| slow_1p35V_3p0V_125C | 1.35 | 3 | 125 | 461.4 | 0.074 | 0.922 | 0.009 | level shifters |
| typ_1p5V_3p3V_25C | 1.5 | 3.3 | 25 | 246.3 | 0.091 | 0.911 | 0.004 | level shifters |
| fast_1p65V_3p6V_m40C | 1.65 | 3.6 | -40 | 153.2 | 0.088 | 0.915 | 0.000 | level shifters |

#### sg13g2_IOPadInOut16mA, level 50%

Aged over fresh from the Liberty at 0.1 ns and 1 pF, and the square law of each stage's device type at its supply (printed only):

| corner | vdd (V) | iovdd (V) | T (C) | data cell_rise | data cell_fall | enable cell_rise | enable cell_fall | disable cell_rise | disable cell_fall | law: output stage hv_nmos on iovdd | law: output stage hv_pmos on iovdd | law: level shifter hv_nmos on vdd | law: core lv_nmos on vdd | law: core lv_pmos on vdd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_1p08V_3p0V_125C | 1.08 | 3 | 125 | 1.1050 | 1.1491 | 1.1056 | 1.1668 | 1.1171 | 1.1211 | 1.0406 | 1.0700 | 1.1552 | 1.0940 | 1.1518 |
| typ_1p2V_3p3V_25C | 1.2 | 3.3 | 25 | 1.0517 | 1.0828 | 1.0520 | 1.0974 | 1.0478 | 1.0574 | 1.0383 | 1.0667 | 1.1299 | 1.0809 | 1.1313 |
| fast_1p32V_3p6V_m40C | 1.32 | 3.6 | -40 | 1.0404 | 1.0531 | 1.0407 | 1.0651 | 1.0344 | 1.0341 | 1.0361 | 1.0633 | 1.1063 | 1.0691 | 1.1146 |
| slow_1p35V_3p0V_125C | 1.35 | 3 | 125 | 1.0464 | 1.0540 | 1.0467 | 1.0674 | 1.0385 | 1.0318 | 1.0406 | 1.0700 | 1.0981 | 1.0674 | 1.1113 |
| typ_1p5V_3p3V_25C | 1.5 | 3.3 | 25 | 1.0409 | 1.0421 | 1.0412 | 1.0533 | 1.0324 | 1.0247 | 1.0383 | 1.0667 | 1.0860 | 1.0598 | 1.0990 |
| fast_1p65V_3p6V_m40C | 1.65 | 3.6 | -40 | 1.0368 | 1.0344 | 1.0372 | 1.0446 | 1.0275 | 1.0208 | 1.0361 | 1.0633 | 1.0746 | 1.0529 | 1.0888 |

The six delays summed: what ageing every device adds in the direct runs, and each stage's share of it when aged alone:

| corner | vdd (V) | iovdd (V) | T (C) | added, all aged (ps) | core gates | level shifters | output stage | sets it |
|---|---|---|---|---|---|---|---|---|
| slow_1p08V_3p0V_125C | 1.08 | 3 | 125 | 1770.2 | 0.038 | 0.960 | 0.003 | level shifters |
| typ_1p2V_3p3V_25C | 1.2 | 3.3 | 25 | 490.5 | 0.082 | 0.915 | 0.005 | level shifters |
| fast_1p32V_3p6V_m40C | 1.32 | 3.6 | -40 | 224.3 | 0.118 | 0.884 | 0.000 | level shifters |
| slow_1p35V_3p0V_125C | 1.35 | 3 | 125 | 462.0 | 0.074 | 0.921 | 0.009 | level shifters |
| typ_1p5V_3p3V_25C | 1.5 | 3.3 | 25 | 246.6 | 0.090 | 0.909 | 0.005 | level shifters |
| fast_1p65V_3p6V_m40C | 1.65 | 3.6 | -40 | 153.4 | 0.089 | 0.915 | 0.001 | level shifters |

What the runs show:

- **The level shifters set the slowdown at every corner.** Aged alone, they add 88% to 96% of the delay that ageing every device adds over the six delays, the core gates 4% to 12%, and the output clamps at most 1%. The three stages aged alone add up to the whole within 1% on every data and enable delay and within 6% on the disable delays (doc/supply.md, the column "stages summed over all"), so the split holds at this point.
- **Only the core supply moves within a process corner.** The kit's corners come in three pairs that differ in vdd alone, with the same process, temperature and pad supply: slow at 1.08 and 1.35 V, typ at 1.2 and 1.5 V, and fast at 1.32 and 1.65 V. In each pair the higher vdd ages less, and the drop is largest at slow, where the square law gives the level shifters' thick-oxide input pair on vdd the least overdrive: over the six delays of TriOut16mA at 100%, ageing adds 2714 ps at 1.08 V against 667 ps at 1.35 V, 718 against 355 ps at typ, and 324 against 222 ps at fast.
- **The runs fall faster with vdd than the square law.** From 1.08 to 1.35 V at slow, the data fall of TriOut16mA at 100% goes from 1.228 to 1.078 of fresh, while the square law of the level shifters' hv_nmos on vdd goes only from 1.229 to 1.142. The LevelUp switches when its input pair on vdd overcomes the cross-coupled pMOS on iovdd, so its delay follows the difference of two currents, which a loss of input current shrinks by more than its own share. This reading comes from the circuit, not from a run that separates the two devices.
- **The pad supply does not show.** iovdd changes with the process corner (3.0 V slow, 3.3 V typ, 3.6 V fast), so the corners cannot separate it from the process and the temperature. At this point it hardly matters: the output clamps on iovdd add at most 1% of the aged delay at every corner, and at 100% their square law (1.05 to 1.10) sits below that of the level shifters' input pair on vdd (1.11 to 1.23).
- **The output stage alone makes the disable arcs earlier.** Aged alone, the clamps make both disable edges of both pads earlier at every corner and level, 1 to Z by 18 to 62 ps and 0 to Z by 3 to 11 ps. We read this as a clamp with a higher threshold ceasing to conduct sooner as its gate is pulled off; no run separates that. The level shifters' added delay outweighs it, and every disable delay ages later.
- **TriOut16mA and InOut16mA** age alike on every delay here, within 0.0003 of each other at every corner and level.
- **For a board:** the slow corner at the lowest core supply is the one to time aged paths at. A design that can raise its core supply within the kit's corners (1.08 to 1.35 V at slow) takes about a quarter of the ageing there, since most of the ageing sits in the core-side level shifter and not in the pad-side driver.

What was not run: the study reads one point, 0.1 ns and 1 pF, where the core path weighs most. At 10 pF the output stage slews for most of the delay, and no stage was aged alone there, so the heavy-load reading under "All six pads" above still rests on the square law. The shares are of the delay added, not of the fresh delay, and no stage was run at a supply between the kit's corners.

## A board loop

The pad ring of doc/method.md (Pad ring) closes both pads into a loop: a flop launches c2p or c2p_en through an sg13g2_buf_4, the TriOut pad drives a board net of 1.5 pF beside both pad pins, and the InOut pad's p2c reaches the capturing flop's D pin through an sg13g2_buf_1. OpenSTA times it from the kit's standard-cell Liberty and our pad Liberty of each level, and at every level each path lies within 2% of the same ring in ngspice at transistor level.

| path | fresh (ns) | 100% (ns) | OpenSTA against ngspice, fresh and 100% | standard cells' share, fresh |
|---|---|---|---|---|
| data_rise (c2p rising) | 3.188 | 3.612 | +1.44%, +1.57% | 19.0% |
| data_fall (c2p falling) | 4.163 | 4.887 | +0.33%, +0.12% | 14.2% |
| enable_rise (c2p_en rising, Z to 1) | 3.157 | 3.580 | +1.07%, +1.24% | 18.9% |
| enable_fall (c2p_en rising, Z to 0) | 3.999 | 4.732 | +1.97%, +1.43% | 15.9% |

With a 5 ns clock (200 MHz) and the capturing flop's setup time, the slack falls with the stress level as follows (ns):

| path | 0% | 10% | 20% | 30% | 40% | 50% | 60% | 70% | 80% | 90% | 100% | first failing level |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| data_rise | 1.636 | 1.523 | 1.472 | 1.430 | 1.393 | 1.359 | 1.327 | 1.297 | 1.268 | 1.239 | 1.212 | none up to 100% |
| data_fall | 0.675 | 0.480 | 0.391 | 0.319 | 0.256 | 0.198 | 0.144 | 0.094 | 0.044 | -0.004 | -0.049 | 90% |
| enable_rise | 1.667 | 1.554 | 1.503 | 1.461 | 1.424 | 1.390 | 1.359 | 1.329 | 1.300 | 1.271 | 1.244 | none up to 100% |
| enable_fall | 0.840 | 0.641 | 0.552 | 0.479 | 0.415 | 0.356 | 0.302 | 0.251 | 0.200 | 0.152 | 0.106 | none up to 100% |

A loop timed with fresh tables meets 200 MHz with 0.68 ns to spare on its slowest path, the falling data path, and loses it at 90% of stress. The path fails, as Hardware Trojan Detection Using Controlled Circuit Aging, section Transistor Aging, puts it, once its summed aged delay exceeds the clock period, and the falling path gives up 0.72 ns of slack between 0% and 100%, 0.2 ns of it in the first 10%.

### The loop at the other corners

The same ring ran fresh and at 100% at the kit's other five corners (doc/method.md, Pad ring, gives the paths and runs). At the 5 ns clock no path fails at either level at any of them. The slack in ns, fresh and at 100%:

| corner | data_rise | data_fall | enable_rise | enable_fall | first failing level |
|---|---|---|---|---|---|
| typ_1p2V_3p3V_25C | 3.016, 2.894 | 2.517, 2.268 | 3.035, 2.914 | 2.636, 2.382 | none up to 100% |
| typ_1p5V_3p3V_25C | 3.269, 3.179 | 3.172, 3.072 | 3.284, 3.194 | 3.319, 3.217 | none up to 100% |
| slow_1p35V_3p0V_125C | 2.289, 2.126 | 2.148, 1.960 | 2.312, 2.149 | 2.358, 2.164 | none up to 100% |
| fast_1p32V_3p6V_m40C | 3.645, 3.580 | 3.401, 3.290 | 3.659, 3.593 | 3.506, 3.393 | none up to 100% |
| fast_1p65V_3p6V_m40C | 3.773, 3.716 | 3.726, 3.667 | 3.784, 3.727 | left out, 3.787 | none up to 100% |

Only slow_1p08V_3p0V_125C, the lowest core supply at the hottest corner, comes near the clock: its falling data path loses 0.72 ns of slack to 100% of stress and fails at 90%. Raising vdd at the same process and temperature (slow_1p35V_3p0V_125C) keeps 1.96 ns at 100%, and the loop there loses 0.19 ns to ageing against 0.72 ns. The fresh enable_fall path at fast_1p65V_3p6V_m40C is left out: OpenSTA times it 10.06% slower than ngspice, past our 10% bound, so its slack is not one of our figures until that miss is resolved.

## What it means for a board

- **Output timing budget:** at 100% stress the pad adds up to a quarter to its fresh delay at light loads and about a sixth at heavy ones. The square law gives 1.23 for the level shifters' hv_nmos input pair at 1.08 V against 1.06 and 1.10 for the output clamps at 3.0 V (doc/derate/). That fits the light-load corner, where the core and level-shifter path weighs most in the delay, ageing most.
- **Bus turnaround:** at 100% the enable arcs age by 12% to 25% and the disable arcs by 18% to 19%. A shared bus whose dead time is sized from fresh tables needs that margin, or it sees two drivers at once late in life.
- **Input path:** the pad to p2c falling delay ages like the output path, and the rising one moves later by up to about 0.1 ns.
- **A whole loop:** with the falling data path of the ring at 200 MHz, fresh tables leave 0.68 ns of slack, and the aged tables show that it is gone at 90% of stress. Time the loop with the Liberty of the level the product must survive.

## Runs

| unit | run |
|---|---|
| TriOut16mA fresh | d3f57bef9c0a |
| InOut16mA fresh | 4a2f8a3405ec |
| TriOut16mA, 10% to 100% (`--level all`) | 63da27d83d0c, 8c9367726a1a, 58d44a54ffff, 529cc15018c4, cb40968cddce, 06188c9dcb0e, 2402de761ba1, d9ae63bce29a, 60c0efdb3b69, 96ba05b9bb95 |
| InOut16mA, 50% and 100% (`--level all`) | 1b167c4966a7, 91a78ff9d478 |
| pad ring, ngspice at 0% to 100% (`ecpadwear ring --level all`) | 6853a84d0d4f, 6d0ed66df711, 97d20032dc88, a728bf6886c2, 3ef59d690716, 634355f7f3d0, 2528510b3131, f598d3a3ecda, 62602ba8ca9e, 569eeb8695f1, 680d6435378f |
| all six pads at slow_1p08V_3p0V_125C and typ_1p2V_3p3V_25C, fresh and 10% to 100% | the release run of doc/release.md at commit d420ae3, which names every unit's run, and for InOut4mA at typ_1p2V_3p3V_25C the release run of doc/release.md |
| TriOut16mA and InOut16mA at all six corners, 50% and 100%, the supply study | doc/supply.md names the fresh and aged run of every row |

The aged figures were read from each unit's report (build/reports/slow_1p08V_3p0V_125C_sLEVEL/CELL.txt, section "Fresh and aged"), the pad to p2c figures from the derate table of the InOut16mA command (doc/derate/), and the loop from build/reports/ring/slow_1p08V_3p0V_125C.md of `ecpadwear ring --stress stress/example.txt --level all` on the Liberty of those two commands. Every gate of ours passed on every unit and every level of the ring, and the derate table of every level met its playback at the unseen points. The aged units ran on the aged grid of doc/method.md.
