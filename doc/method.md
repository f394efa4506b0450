# Characterisation method

We characterise each pad from the kit's transistor netlist in ngspice 45, driven through libngspice. A unit is one cell at one corner. The command `ecpadwear run` builds the unit's netlist, runs every grid point, writes the Liberty and then runs our own gates on the same unit, so that no unit's Liberty is written without its checks.

A unit is a sequence of steps, one per arc class and one for the pin capacitances, each in its own module under src/arcs/. A step plans its jobs, builds its tables from their figures and runs its own gates. The logic run goes first, because the pad to p2c arc takes its sense from it. The jobs of all other steps then share the workers in one pool, and a step may run a few jobs of its own afterwards (the disable cross-check). The run id is the digest of every job's cache key in the order run.

## Netlist

The netlist of a unit is the cell's subcircuit hierarchy from the kit's sg13g2_io.spi, with every dantenna and dpantenna instance replaced by our substitute (dantenna_smooth, dpantenna_smooth). The substitute is generated at run time from the kit's diodes.lib by src/diodes.rs and renamed, because the sign-off loads the kit's dio section into the same deck. The file is written to build/netlists/CORNER/CELL.sp, and the sign-off is handed the same file through its `netlist` key.

The kit names the substrate terminal of its rppd resistors as the global node `sub!` and never ties it. In the bidirectional pads the secondary protection's resistor carries it, and ngspice stops on a singular matrix at that node. The rewrite connects `sub!` to the iovss port of the subcircuit that uses it, because the substrate there is held by the iovss guard ring. A subcircuit that uses `sub!` without an iovss port is an error.

### Antenna diodes

The kit's dantenna stalls ngspice 45 in a transient, and in the pad netlist the run stops with "timestep too small". For darea, and for dperim at 25 C, ngspice solves the breakdown voltage from bv, ibv and nbv to a negative value, so it applies the soft-breakdown current from 3·n·Vt of reverse bias on and the reverse current steps there. In a DC sweep of the smallest dantenna (0.64 x 0.48 um) at 25 C, the darea junction current steps from 2.05e-19 A at 77.7 mV to 3.48e-11 A at 77.8 mV, and with tt = 700 ns its diffusion charge steps by 2.4e-17 C. With ibv not scaled by area (level 1), the branch is the same at every size and dominates the dantenna reverse current from 0.5 to 3.3 V. A lone darea instance of that size runs the first 0.2 ns of a 3.3 V/ns ramp in 543,797 time points, and in 59 with either tt = 0 or rs = 0.

For every kit model on which ngspice applies the soft breakdown from 3·n·Vt on, the substitute holds three parts instead of one junction. src/diodes.rs decides this from the model's own is, n, bv, ibv and nbv at tnom, and it selects darea and dperim. The other four models are copied unchanged, because their breakdown (if any) starts volts away from zero bias, where ngspice joins it continuously to the reverse current. dpantenna_smooth is therefore the kit's dpantenna under another name.

| part | connection | model |
|---|---|---|
| main junction | as in the kit, with area | the kit's model without bv, ibv, nbv and tcv |
| `_breakdown` | reversed, no area | is = A, n = nbv, eg = bv + tcv·Tnom, xti = 0, the kit's tt |
| `_offset` | two junctions in anti-series, no area | is = A, n = 1, eg = (bv + tcv·Tnom)/nbv, xti = 0 |

Here A = ibv·exp(-bv/(nbv·Vt(Tnom))), and Tnom is the kit's tnom in kelvin. The `_breakdown` junction carries A·(exp(V/(nbv·Vt)) - 1) at reverse bias V, and the `_offset` pair carries A·tanh(V/(2·Vt)), which reaches A within a few Vt and never exceeds A in either direction. Once V exceeds a few Vt, their sum is the kit's branch ibv·exp(-(bv - tcv·(T - tnom) - V)/(nbv·Vt)). The capacitance tt·dI/dV of the `_breakdown` junction is the branch's own, since the constant term has no slope, and the `_offset` pair holds no charge. A plain junction's is follows exp(eg/(n·k)·(1/Tnom - 1/T)) at xti = 0, which is exactly how the branch moves with temperature, so the same parameters hold at every corner and no value is computed per corner. Every part is continuous in current and charge, and the substitute carries no current at zero bias. In forward bias it conducts up to 2·A more than the kit (6.5e-11 A at 25 C, 7.1e-10 A at 125 C), which we did not qualify.

We compare the substitute with the kit's diodes at every antenna size the pads call (three of each kind), at 0.5, 1.65 and 3.3 V reverse bias, at 25 C and 125 C, in tests/diodes.rs. The reverse current is summed over the junctions from an operating point with gmin at 1e-24, and the capacitance comes from an AC analysis at 1 MHz. Each must agree within 1%, and all 72 figures do. The worst errors below are from `cargo test --release --test diodes` (table in build/run/test-diodes/report.txt).

| | 25 C | 125 C |
|---|---|---|
| kit dantenna reverse current, 0.5 to 3.3 V | 4.87e-11 to 4.52e-10 A | 4.79e-10 to 2.55e-9 A |
| worst current error | 2.6e-4 (0.64 x 0.48 um, 3.3 V) | 1.1e-3 (1.26 x 27.78 um, 0.5 V) |
| worst capacitance error | 6.1e-4 (0.64 x 0.48 um, 3.3 V) | 3.0e-3 (0.64 x 0.48 um, 3.3 V) |
| dpantenna current and capacitance error | 0 | 0 |

The remaining errors are of the order of the main junction's saturation current, which reaches 1.2e-12 A for the largest darea at 125 C, and of the kit's series resistance, which drops 1.8 mV under the branch current of the smallest darea at 125 C and 3.3 V, while our `_breakdown` junction has none. At 125 C the kit's dperim has no branch, because its saturation current has grown past ibv·Vt/bv and ngspice places its breakdown at bv. Our dperim branch (at most 3.6e-17 A) is then extra, which the dantenna total does not show. A copy with the is of both darea branch models raised by 1.2% misses the bound at all three biases of the smallest dantenna at 25 C (1.19% to 1.23%), and one raised by 0.8% meets it (0.79% to 0.83%).

The same test file ramps each diode from 0 to 3.3 V reverse in 1 ns, holds it for 10 ns and ramps it back in 1 ns (decks/diode_transient.sp, reltol = 1e-4 as in the pad decks, 10 ps steps over 20 ns). ngspice pauses every run after 5000 accepted time points. The substitute completes every run in 2017 points with no step below 0.1 ps. The kit's dantenna stalls in five of the six runs: its step falls to between 4e-20 and 2.4e-15 s at 0.35 to 0.53 V, and 5000 points take it to 0.11 to 0.16 ns. Only the 1.26 x 27.78 um dantenna at 25 C completes. The kit's dpantenna completes at every size and temperature. The three diode tests take 3.1 to 3.5 s on two test threads.

Run 4a181a8e7155 repeated the unit of run 9e1a524fcc34 (made with an earlier copy that only dropped nbv) with the substitute. Every gate passes, the pad capacitance with the driver off rises by 0.19 fF to 159.97/159.95/159.96 fF, the 0 to Z delay at 2.5 ns and 1 pF moves from 1306.3 to 1306.5 ps, and the medians of the kit comparison move by at most 0.1 percentage points.

## Decks and sessions

Decks are templates in decks/, each with a title line. They load the kit's `mos`, `res` sections of cornerMOSlv.lib, cornerMOShv.lib and cornerRES.lib for the corner (typ: mos_tt, res_typ; slow: mos_ss, res_wcs; fast: mos_ff, res_bcs), which are the sections the sign-off loads. Supplies and temperature come from the kit Liberty header of the corner (voltage_map vdd and iovdd, operating_conditions temperature).

Each worker opens its own copy of libngspice.so under build/run/worker-N, with its own copies of the kit's OSDI modules and its .spiceinit, which is sourced explicitly. A worker loads a deck once and then runs each grid point with `alter` on the input PWL and the load capacitor. ngspice runs with `set num_threads=1`, so each run uses one core. Any ngspice error line, "timestep too small", an aborted analysis or a missing crossing fails the job, and the command exits non-zero naming the deck, which is kept as failed-LABEL.sp in the worker's folder with its commands in a .control block.

Two hazards of the shared library are handled in src/session.rs:

- A library copy is never closed, because its OpenMP threads outlive `dlclose` and crash. A reopened session gets a fresh copy.
- ngspice 45 crashes in `dlsym` when a second library copy loads an OSDI file that another copy has loaded, so each copy gets its own OSDI files.
- ngspice keeps every circuit that a session has loaded. A worker loads a deck whenever its next job comes from another arc or unit, which in a release that ages eight pads at once is nearly every job, and such a release grew to 21.6 GB within 110 minutes. A session therefore removes its current circuit (`remcirc`) before it loads the next (tests/session.rs, `a_session_holds_one_circuit_however_many_it_loads`). The tables of a fresh TriOut16mA unit at typ_1p2V_3p3V_25C, run with the change and no cache, equal those of lib/ to the last digit written.

## Data path

c2p ramps linearly with c2p_en held high and the load capacitor on pad. The ramp spans the full vdd swing in slew/0.8, because index_1 is the 10% to 90% input transition. One transient carries both edges, rising first and falling after a settling window. The window is the ramp plus three times the slowest delay plus transition that the kit's table expects at that point, plus 1 ns. Before each edge the pad must sit within 1% of its rail, so a window that is too short fails the job and never gives a wrong value. The time step is at most 20 ps (see Time step).

| figure | start | end |
|---|---|---|
| cell_rise, cell_fall | c2p at 50% of vdd | pad at 50% of iovdd, same direction |
| rise_transition, fall_transition | pad at 10% (90%) of iovdd | pad at 90% (10%) of iovdd |

Thresholds and slew derate are read from the kit header. The grid is the kit's own for the arc (seven slews from 0.02 to 2.5 ns by six loads from 1 to 10 pF), so the kit comparison needs no interpolation.

## Enable arcs

Each enable edge is one transient. c2p_en ramps up with c2p at the level the pad goes to, and the floating pad starts at the other rail through `.ic`. A single transient carrying both edges is not used, because after the driver turns off the floating pad sits 84 mV above iovdd (charge from the output gates as they switch off), which fails our own check that each edge starts within 1% of the other rail (3.384 V in the first attempt, at 0.02 ns and 1 pF, whose job failed and wrote no table).

| figure | edge | start | end |
|---|---|---|---|
| cell_rise, rise_transition | Z to 1 (c2p high) | c2p_en at 50% of vdd | pad at 50% of iovdd, and 10% to 90% |
| cell_fall, fall_transition | Z to 0 (c2p low) | c2p_en at 50% of vdd | pad at 50% of iovdd, and 90% to 10% |

With `three_state : "c2p_en'"` the enable arc is positive_unate, so cell_rise is Z to 1.

## Disable arcs

The end point of a disable edge is the driver's current, not the pad voltage. Before the edge the driver carries a fixed pull current, 25% of the pad's rated drive (`drive_current` of the kit Liberty, 4 mA for the 16 mA pad). A current source on the pad sinks it for 1 to Z and sources it for 0 to Z. A 1 uF capacitor holds the pad voltage still during the edge, so the current through the 0 V source in series with the pad pin is the driver's current and not the pad's own charge. Without the hold, the pin current after turn-off would settle at C_pad/(C_pad + C_load) of the pull (17% at 1 pF), and a 10% end point would never be reached at light loads.

| figure | edge | start | end |
|---|---|---|---|
| cell_fall | 1 to Z | c2p_en at 50% of vdd, falling | driver current at 10% of its held value |
| cell_rise | 0 to Z | c2p_en at 50% of vdd, falling | driver current at 10% of its held value |
| fall_transition, rise_transition | same edges | driver current at 90% of its held value | driver current at 10% of it |

The disable arc is negative_unate, so cell_rise is 0 to Z. The transition tables hold the fall time of the driver's current, and OpenSTA also carries them onto the pad net as its slew wherever they are the largest (max) or smallest (min) transition of the pad's arcs, so a receiver on that net is timed with them. They are never a copy of the delay. Each edge is its own transient, because each needs its own DC state. A job fails if the driver still carries more than 10% of its held current at the end of the window.

The disable delay does not move with load, because the pad voltage is held and the end point is the driver's own current. In run 1806da74b613, which simulated every grid point, the 1 to Z delay was the same to within 1 fs at every load from 1 to 10 pF and rose with input slew from 1.557 ns (0.02 ns) to 1.895 ns (2.5 ns). The 0 to Z delay rose from 1.057 ns to 1.307 ns, and the current fall times were 0.732 ns (1 to Z) and 0.294 ns (0 to Z) at every point. Each slew is therefore simulated at the lightest load only, and every load of the table takes its figures. This is a shortcut, and each unit checks its premise at the heaviest load for the fastest and the slowest slew, where every figure must lie within 0.1 ps of the lightest load's. In runs dc8b72a297f2 and 43211d80a563 they differ by at most 0.0017 ps. Where the premise misses, the unit runs the disable arc at every load of its grid once, from the cache where a point has run, and writes what it measured there. The report and the Liberty comment then name the arc, the figure that missed and the cost of the extra runs, and the release summary lists the unit under "Arcs run outside the plan". The unseen points, at loads of their own, are simulated as before, and the unseen-point gate and the cross-check below hold a table run at every load as any other.

The premise missed once so far, on InOut4mA at typ_1p2V_3p3V_25C, 100%, which therefore ran at every load (run 8daf43f5a088, 33 more jobs and 77 s of ngspice). At a 0.02 ns slew its 1 to Z end point came out at 992.676, 992.575, 992.676, 992.575, 992.676 and 992.656 ps at 1, 2, 3, 4, 7 and 10 pF, and the current's fall time at 184.786, 184.674, 184.785, 184.675, 184.784 and 185.090 ps, while the 0 to Z end point stayed at 879.779 ps at every load to 1 fs. The load moves the end point in no direction. The figures alternate by 0.1 ps between neighbouring loads, and the fall time at 10 pF lies 0.30 ps above the rest, which is the figure that missed the 0.1 ps bound. At 2.5 ns the point at 2 pF lies 0.9 ps below the others in the 1 to Z delay and its fall time, where the premise's own check at 10 pF differs by 0.0004 ps. Steps of this size look like ngspice's choice of time points under the 20 ps largest step rather than an effect of the load, which the held pad keeps off the driver, but no run at a smaller step has shown that.

The sign-off does not re-simulate disable arcs, so a second simulation checks them at one point per edge, the grid point where the two edges differ most. It reaches the same end point through another quantity, the gate voltage of the output devices (pgate of the pull-up clamp for 1 to Z, ngate of the pull-down clamp for 0 to Z, each shared by every finger of its clamp):

1. An operating point of the disable deck before the edge gives the pad voltage and the driver's current under the pull.
2. decks/disable_sweep.sp holds the pad at that voltage with a source and forces both output gates from outside. A DC sweep of the releasing gate from on to off in 5 mV steps, the other gate held off, gives the static gate level at which the driver carries 10% of its held current, and the current with the gate fully on, which must lie within 1% of the held current, so that the bench is the held state.
3. The transient of the table's point, with both gates saved, gives the gate's slope at that level, from the times at which it crosses 50 mV either side of it.
4. The same forced bench ramps the releasing gate from on to off at that slope. The pin then carries the device's own current and the current that the gate's edge couples into the pad through the devices' gate-drain capacitance, as it does in the table's transient, and `meas` gives the gate level at which the pin current has fallen to 10%.
5. The table's transient gives the time from c2p_en at its input threshold to the gate crossing that level.

Every figure comes from ngspice's own `meas`, not from our crossing code. Without step 4 the route came out early by the coupled current: on TriOut16mA by 53 to 60 ps for 1 to Z and 24 to 27 ps for 0 to Z at every corner, and on TriOut4mA at fast_1p65V_3p6V_m40C, where the gate rises at 11 V/ns, by 39.4 ps, 10% of its 391.0 ps and 0.60 of the bound (run dca0b4da74e8), because the static level there (2.61 V) is crossed while the pin still carries 0.42 mA against the 0.1 mA end point. With the ramp that unit's route lies 4.2 ps and 4.5 ps from the table (run c107b6ba5ec4). Each edge must agree within the smaller of 25% of its own delay and half the gap between the two edges, so that a table off by a factor of 2 or an exchanged edge fails (`arcs::disable::tests::a_table_off_by_a_factor_of_two_or_with_its_edges_swapped_fails`, and the bound just inside and past in either order of the edges).

The first route halved the pull current. It did not reach the same end point: its 1 to Z delay came out late by a nearly fixed 109 ps at typ and 190 to 200 ps at 125 C, while the bound follows the gap between the edges, which shrinks as vdd rises, so it used 0.91 of the bound on TriOut16mA at slow_1p35V_3p0V_125C (run 8cab14300886) and 0.94 at 100% (run 2e9a83e3fb2c), where a correct table could miss it. The gate route replaced it, and its difference from the table is given below.

The gate route against the table at the widest-gap point of each unit, 1 to Z and then 0 to Z, as the table's figure, the route's, their difference and its share of the bound. The CI sample (both 16 mA pads at slow_1p08V_3p0V_125C, fresh, 50% and 100%) and TriOut16mA at the other corners, fresh and at 100%, ran with the ramp. InOut16mA gives the same figures to 0.1 ps at every corner, as its output stage and predriver are TriOut16mA's, and its own runs are named beside.

| unit | run | 1 to Z (ps) | 0 to Z (ps) |
|---|---|---|---|
| TriOut16mA, slow_1p08V_3p0V_125C | ef94cb9e033b | 3139.6 and 3140.6, +1.0 (0.00) | 2159.7 and 2158.7, -1.0 (0.00) |
| TriOut16mA, slow_1p08V_3p0V_125C, 50% | 54eeaedfe2ea | 3525.6 and 3526.5, +0.9 (0.00) | 2427.3 and 2426.3, -0.9 (0.00) |
| TriOut16mA, slow_1p08V_3p0V_125C, 100% | 374d2f508d98 | 3726.4 and 3727.2, +0.8 (0.00) | 2570.4 and 2569.7, -0.7 (0.00) |
| InOut16mA, slow_1p08V_3p0V_125C, fresh, 50%, 100% | 397abfcea52a, 439791e117ed, a15f2f553b21 | as TriOut16mA | as TriOut16mA |
| TriOut16mA, typ_1p2V_3p3V_25C | 631bb7377583 | 1894.9 and 1895.5, +0.6 (0.00) | 1306.5 and 1305.2, -1.3 (0.00) |
| TriOut16mA, typ_1p2V_3p3V_25C, 100% | 5818b0243e45 | 2086.1 and 2086.2, +0.1 (0.00) | 1434.4 and 1433.0, -1.4 (0.00) |
| TriOut16mA, typ_1p5V_3p3V_25C | ac88cdb009a8 | 1530.9 and 1531.3, +0.5 (0.00) | 1178.6 and 1176.5, -2.1 (0.01) |
| TriOut16mA, typ_1p5V_3p3V_25C, 100% | 0da3826fcd89 | 1602.2 and 1602.3, +0.1 (0.00) | 1245.3 and 1243.4, -1.9 (0.01) |
| TriOut16mA, slow_1p35V_3p0V_125C | fe2644893e8f | 2141.7 and 2142.7, +1.0 (0.00) | 1716.9 and 1716.0, -0.9 (0.00) |
| TriOut16mA, slow_1p35V_3p0V_125C, 100% | 818e4440234e | 2260.8 and 2261.6, +0.8 (0.00) | 1832.2 and 1831.2, -1.0 (0.00) |
| TriOut16mA, fast_1p32V_3p6V_m40C | ede6506c961b | 1332.4 and 1332.3, -0.1 (0.00) | 948.7 and 944.7, -4.0 (0.02) |
| TriOut16mA, fast_1p32V_3p6V_m40C, 100% | 5b2eb77bdc43 | 1424.3 and 1423.6, -0.7 (0.00) | 1018.5 and 1014.4, -4.2 (0.02) |
| TriOut16mA, fast_1p65V_3p6V_m40C | d94f318945f2 | 1164.8 and 1164.6, -0.2 (0.00) | 904.2 and 900.3, -4.0 (0.03) |
| TriOut16mA, fast_1p65V_3p6V_m40C, 100% | 67d00c1b5f1b | 1218.5 and 1217.7, -0.8 (0.01) | 948.8 and 945.0, -3.8 (0.03) |
| TriOut4mA, fast_1p32V_3p6V_m40C | d9d6eaee3412 | 521.3 and 516.4, -5.0 (0.28) | 556.6 and 551.0, -5.6 (0.32) |
| TriOut4mA, fast_1p65V_3p6V_m40C | c107b6ba5ec4 | 391.0 and 386.8, -4.2 (0.06) | 522.6 and 518.1, -4.5 (0.07) |

The 16 mA pads' point is 2.5 ns and 1 pF at every corner. The 4 mA pad's is 0.02 ns and 1 pF, where its two edges lie only 35.2 ps apart at fast_1p32V_3p6V_m40C, so its bound is 17.6 ps. There the static level alone missed by 40.9 ps and left the disable arc out (run f37471de6e43). The half-pull route was not run on the 4 mA pad. Runs d72d24ec17bf, d3f57bef9c0a, 8cab14300886 and 2e9a83e3fb2c, which gave the half-pull figures above, hold the same 1 to Z entries at this point as the runs of the table at their corners; the run ids changed with the cross-check's jobs. The aged units of the other four pads at the four corners not yet released have not run this route, because they have not run at all.

## Pad to core

The bidirectional pads (InOut) add the arc from pad to p2c. The driver is off (c2p_en and c2p low), an ideal source ramps the pad between the iovss and iovdd rails, and the load capacitor sits on p2c. The ramp spans the iovdd swing in slew/0.8. One transient carries both edges, as for the data path, with the same window rule and the same check that p2c sits within 1% of its rail before and after each edge. The largest time step is 5 ps, for the short p2c edges (see Time step).

| figure | start | end |
|---|---|---|
| cell_rise, cell_fall | pad at 50% of iovdd | p2c at 50% of vdd |
| rise_transition, fall_transition | p2c at 10% (90%) of vdd | p2c at 90% (10%) of vdd |

The sense comes from the logic run: p2c follows the pad, so the arc is positive_unate. The input buffer runs from vdd and switches well below half of iovdd on a rising pad, so the rising delay falls with the pad's slew and turns negative at slow slews (from 0.6 ns at the lightest load and from 1.8 ns at the heaviest, run 43211d80a563). Both crossings are taken as the first after the edge starts, so the delay keeps its sign.

The sign-off cannot drive the pad, so it does not re-simulate this arc. A second simulation therefore checks each unit's tables at the grid point where the rising and falling delays differ most. It runs each pad edge in its own transient from a DC start and measures it with ngspice's `meas` command instead of our crossing code. Each delay must agree within the smaller of 25% and half the gap between the two delays, as for the disable arc, and each transition within 5% or 2 ps.

With c2p_en high, p2c follows c2p through the pad. We write no direct c2p to p2c arc, as the kit writes none, and the sign-off's liberty check notes its absence. Whether a timing tool joins the c2p to pad and pad to p2c arcs through the inout pin has not been tried yet.

The kit's grid for this arc (seven pad slews from 0.12 to 3.5 ns by six p2c loads from 0.024 to 0.24 pF) is too coarse in slew for the rising delay. On the kit's grid alone the unseen point at 0.806 ns and 0.116 pF missed by 2.97 ps (run 37a9225e7d62, the bound being 2 ps). We therefore add the midpoint of every slew interval. The grid also gains loads of 2 and 8 fF below the kit's smallest (24 fF), so that a single gate input on p2c, 2 to 4 fF in the kit's standard-cell Liberty, lies inside it, as in the pad ring. The grid is 13 slews by 8 loads, and the added loads get an unseen point of their own in the interval from 2 to 8 fF: in InOut16mA at slow_1p08V_3p0V_125C (run 4a2f8a3405ec) it lies at 2.7595 ns and 4.9 fF and meets its direct run within 1.3 ps on every table. The kit comparison uses only the kit's own points of that grid, and a window for a load below the kit's takes the kit's lightest load.

## Time step

The charge runs of the pin capacitance take a largest step of 10 ps, because their 100 ps ramps need ten steps each. Each arc class has its own largest step, chosen by `ecpadwear step-study`. The study runs the two corner points of each arc class (fastest slew with the lightest load, slowest slew with the heaviest) at 5, 10, 20, 50 and 100 ps and at ngspice's own step (a fiftieth of the run), and compares every delay and transition with a 2.5 ps reference. A step is fit for a class when no figure moves by more than a tenth of the unseen-point budget (5% or 2 ps, whichever is larger). A reference of 2 ps is not usable: ngspice stops with "timestep too small" at 23.98 ns, in the falling edge of the TriOut16mA data point at 2.5 ns and 10 pF.

The table gives the largest share of the budget that each step uses, from runs 74277a1523b1 (TriOut16mA) and 4da8d0c231d9 (InOut16mA) of the study. Where the pads differ, the larger share is given.

| arc class | 5 ps | 10 ps | 20 ps | 50 ps | 100 ps | ngspice's own | chosen |
|---|---|---|---|---|---|---|---|
| data | 0.003 | 0.009 | 0.027 | 0.180 | 0.173 | 0.322 | 20 ps |
| enable | 0.003 | 0.017 | 0.073 | 0.327 | 0.370 | 0.381 | 20 ps |
| disable | 0.005 | 0.027 | 0.085 | 0.776 | 0.883 | 0.724 | 20 ps |
| pad to p2c (InOut16mA) | 0.084 | 0.152 | 0.347 | 0.933 | 0.691 | 0.990 | 5 ps |

At the other corners a few transients stop with "timestep too small" at a corner of the pad's ramp, such as the pad to p2c point at 2.95 ns and 0.24 pF of InOut4mA at slow_1p08V_3p0V_125C, which stops at the end of its falling ramp at 5 ps and completes at 4, 3 and 2 ps. Such a transient runs once more at half the class's step, which the study shows to be no further from the reference, and the unit report names it. A second stop fails the unit.

The worst case of the pad arcs is the disable arc's 0 to Z current fall time (293 ps), which moves by 1.25 ps at 20 ps and by 11.4 ps at 50 ps. The pad to p2c arc needs 5 ps because its fastest p2c edges are short (57 ps rising and 123 ps falling at 0.12 ns and 0.024 pF). At 10 ps the rising one moves by 0.43 ps, 0.15 of the 2 ps budget.

## Pin capacitance

The capacitance of c2p, c2p_en and pad is the charge drawn from the pin's source over a full-swing ramp of 100 ps, divided by the swing, integrated over a 10 ns window for each edge (rise and fall separately). c2p is measured with c2p_en high, c2p_en with c2p low, and pad with the driver off (c2p_en and c2p low) over the iovdd swing.

The second method is the small-signal capacitance from an AC analysis at 100 kHz, at DC levels across the swing in 10 mV steps, integrated by the trapezoid rule. At that frequency every internal node follows the pin, so the integral is the quasi-static charge over swing. The 10 mV step resolves the narrow high-gain region where the first gate switches.

| class | pins | bound | reason |
|---|---|---|---|
| core input | c2p, c2p_en | 2 fF | below |
| three-state pad, driver off | pad | 10 fF | below |
| bidirectional pad, driver off | pad | 10 fF | below |

For the core inputs the two methods differ by the charge that is not quasi-static: the first gates switch within the 100 ps ramp rather than at the DC level, and the window includes their gate leakage. In run dc8b72a297f2 they differ by 0.44 fF (c2p) and 0.61 fF (c2p_en). The bound must still catch a measurement on the wrong pin or edge. c2p and c2p_en differ by about 6 fF, and their rise and fall values by up to 0.9 fF, so 2 fF lies between what the methods disagree by and what a wrong set-up moves.

The pad's capacitance with the driver off is junction and overlap capacitance of the clamps and protection diodes, which both methods see alike. In run dc8b72a297f2 they differ by 0.01 fF on 160.0 fF. The charge method also integrates the pad's leakage over its 10 ns window, and that leakage rises steeply with temperature, which we have not yet measured at the slow corner's 125 C. 10 fF (6% of the pad's capacitance) leaves room for it, while a measurement with the driver enabled, where the driver carries milliamps into the pad source, moves the charge by far more.

The bidirectional pad's capacitance is taken the same way, with the driver off and p2c unloaded. Besides the clamps and ESD diodes of the three-state pad, the pad now sees the p2c input path: the secondary protection's 2 um rppd resistor with its substrate capacitance, the antenna diodes behind it, and the gate of the high-voltage input inverter. Both methods see all of these alike, the resistor too, because the charge is integrated over 10 ns and the AC point is at 100 kHz, both long against the resistor's time constant. Where they differ is the input inverter: the charge method takes its Miller charge as the inverter actually switches during the 100 ps ramp, and the AC method takes it at each DC level. In run 43211d80a563 the two differ by 0.07 fF on 178.1 fF. The input path adds 18.2 fF against the three-state pad with the same driver (run dc8b72a297f2). We keep 10 fF for this class too. It leaves room for the leakage of the clamps and the input path at 125 C, which is not yet measured, while a driver enabled during the charge run moved the three-state pad's value by 46071 fF in the capacitance_driver_enabled fault of the sign-off on commit 0056fdb.

Each AC point starts its operating point from the solution of the point before it. On the aged InOut4mA and InOut30mA at typ_1p2V_3p3V_25C, level 60% of stress/example.txt, the c2p sweep found no operating point at 0.53 V, near the input's switching point: dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the command stopped. The same deck run alone in ngspice 45 converged at 0.53 V from a fresh load but not at 0.56 V, and at 0.56 V it converged from a fresh load with source stepping in 100 steps, with a 1e15 ohm shunt on every node, and with a 10 uV voltage tolerance, all three giving an imaginary pin current of -9.4114e-8 A to five digits, between its neighbours at 0.55 and 0.57 V. With `option srcsteps=100` the whole sweep of 121 points converged, and its first 53 points, which converged without the option, were the same to the six digits that ngspice printed. A job without a transient whose operating point is not found therefore runs once more from a fresh load of its deck with source stepping in 100 steps; the unit report names it, and the cache keeps the mark. On the aged InOut16mA at fast_1p32V_3p6V_m40C, level 10%, and at fast_1p65V_3p6V_m40C, level 20%, that rerun failed as well, at 0.61 V of the 0 to 1.32 V or 1.65 V sweep. Run alone, the fast_1p32V_3p6V_m40C deck converged at 0.61 V from a fresh load but not at 0.62 V, even with 1000 source steps or 1000 gmin steps; at 0.62 V a 1e15 ohm shunt or a DC iteration limit (itl1) of 2000 in place of ngspice's 100 converged, with the same imaginary pin current, -9.62667e-8 A, to the six digits printed. With `option srcsteps=100 itl1=2000` the whole sweep of 133 points converged in 11 s, and its first 61 points, which converged with neither option, were the same to those six digits. The rerun therefore also raises the iteration limit to 2000 (`pool::DC_ITERATIONS`), which changes no element of the circuit, where the shunt would. Reloading the deck before each point instead, with every alter up to it, was tried in the product first: it failed at 0.62 V in the same way. These standalone decks are not kept in the repository.

## Logic and three-state

Eight operating points with a 10 kΩ pull on pad check the function and three-state condition that the Liberty states (`function : "c2p"`, `three_state : "c2p_en'"`). Each combination of c2p, c2p_en and pull rail is one point. With c2p_en high the pad must follow c2p against either pull, within 10% of a rail. With c2p_en low it must follow the pull to each rail. The pull stands for a driver outside the chip. Trying both pulls at every input tells a driven pad from a floating one at each enable level, so the run also gives the three_state and function that it shows (`c2p_en'` or `c2p_en`, `c2p` or `c2p'`), which the audit compares with the kit's. On a bidirectional pad the same points read p2c on the vdd rail. It must follow the pad at every point (positive_unate, `function : "pad"`) or invert it at every point (negative_unate), and the kit's function of p2c must say the same. The sign-off's own logic check cannot show this for these pads (see signoff/pending).

## Limits

Each limit is the end of the grid that we characterised, so that no table is read beyond its last point. The report prints each beside the kit's value, and a kit limit beyond the kit's own grid is a finding.

| attribute | pin | criterion |
|---|---|---|
| max_capacitance | pad | largest load of the data grid |
| max_transition | c2p, c2p_en | slowest slew of the data grid |
| max_transition | pad of a bidirectional pad | slowest pad slew of the pad to p2c grid |
| max_capacitance | p2c | largest load of the pad to p2c grid |

## Gates

| gate | bound | source of the bound |
|---|---|---|
| kit median: median of the absolute relative error of our delay and transition entries against the kit's, same indices, all arcs of the unit | 25% | specification, plain netlists |
| unseen points: bilinear interpolation of every table against a direct run at off-grid points (seed 20261219, four points per arc, the last in the last interval of both axes) | 5% or 2 ps, whichever is larger | specification |
| disable cross-check: the table against the output devices' gate crossing the level at which a forced ramp of its own slope leaves 10% of the held current, one point per edge | the smaller of 25% of the delay and half the gap between the edges; the forced gate within 1% of the held current | above |
| pad to p2c cross-check: the table against single-edge runs measured by ngspice `meas`, one point per edge | delays as the disable cross-check, transitions 5% or 2 ps | above |
| disable load premise: the heaviest load against the lightest at the fastest and slowest slews, every figure; a miss runs the arc at every load and gates nothing | 0.1 ps | above |
| pin capacitance: charge over swing against the AC integral | 2 fF (core inputs), 10 fF (three-state and bidirectional pad, driver off) | above |
| logic: function and three-state condition, and p2c against the pad | within 10% of a rail | sign-off's rule for outputs |
| audit, driver states: pad conductance of each driver state | above 1 mS with the driver on, below 1 uS with it off | below |
| audit, second method: lock-in against AC at 1 GHz, driver on, output high | 10 fF (the pad class's bound) | below |

The kit's disable transition tables repeat its delay tables entry for entry, so they are reported as a finding and left out of the kit median. Every other table of ours enters it. A missed kit median or logic check leaves every arc out of the written Liberty, a missed unseen point or cross-check leaves its arc out, and the command exits with 1 on any miss.

## Cache

Each job's measured figures are cached under build/cache. The key is the SHA-256 of the deck with every generated include put in place (the netlist with its diode copy), the alters and analysis lines, the measurement's definition (kind, edge times, thresholds, vectors), a digest of the libngspice binary, a digest of every file of the kit's ngspice models folder and .spiceinit, and a digest of the measurement source code. A changed netlist, threshold or measurement routine therefore misses the cache.

## Results at typ_1p2V_3p3V_25C

The figures below come from run dc8b72a297f2 (sg13g2_IOPadTriOut16mA) and run 43211d80a563 (sg13g2_IOPadInOut16mA), both with the antenna-diode substitute and the time steps of the study.

| figure | TriOut16mA | InOut16mA |
|---|---|---|
| jobs, analyses | 159, 746 | 243, 830 |
| kit median over all delay and transition entries | 8.0% of 420 | 6.5% of 588 |
| data cell_rise, cell_fall median against the kit | 9.2%, 10.7% (ours faster at every point) | 8.2%, 9.6% |
| data rise_transition, fall_transition median | 5.5%, 4.9% | 5.4%, 5.3% |
| enable cell_rise (Z to 1), cell_fall (Z to 0) median | 10.3%, 13.9% | 9.3%, 12.8% |
| enable rise_transition, fall_transition median | 3.4%, 5.2% | 3.4%, 5.7% |
| disable cell_rise (0 to Z), cell_fall (1 to Z) median | 7.1% (ours faster), 13.9% (ours slower, worst +14.5%) | 5.6%, 15.0% (worst +16.2%) |
| pad to p2c cell_rise, cell_fall median | | 67.7% (finding below), 1.5% |
| pad to p2c rise_transition, fall_transition median | | 4.5%, 6.2% |
| worst unseen point of any table | 0.28% (enable cell_rise) | 0.28% (enable cell_rise); pad to p2c cell_rise -0.65 ps |
| disable cross-check at 2.5 ns, 1 pF | 1 to Z 1894.9 ps and 2003.6 ps at half the pull, 0 to Z 1306.5 ps and 1339.8 ps, bound 294.2 ps | the same figures |
| pad to p2c cross-check at 3.5 ns, 0.096 pF | | cell_rise -722.3 ps, cell_fall 2295.2 ps, by the table and by ngspice meas alike to 0.1 ps |
| c2p capacitance, rise/fall/AC | 33.39/33.14/33.57 fF (kit 27.51/27.36 fF) | the same (kit 27.68/27.48 fF) |
| c2p_en capacitance, rise/fall/AC | 26.61/27.52/27.21 fF | the same |
| pad capacitance with the driver off, rise/fall/AC | 159.97/159.95/159.96 fF (kit 242.99/239.13 fF, +50.7%) | 178.19/178.11/178.12 fF (kit 264.23/266.01 fF, +48.8%) |

The pad to p2c rising delay runs from +74 ps (0.12 ns, 0.024 pF) to -789 ps (3.5 ns, 0.024 pF). The falling delay grows with slew from 0.43 ns to 2.39 ns, as the kit's does.

Against the tables of runs 1806da74b613 and 58b0abd73947, made with every arc at 10 ps and every disable load simulated, `ecpadwear compare` finds the data, enable and disable tables of both pads within a tenth of the unseen-point budget (largest 0.098, the disable 0 to Z current fall time). The pad to p2c rise_transition differs by 0.361 of the budget. That table moved because the earlier run took 10 ps, which the study shows to be outside the bound for this arc.

## All six pads at typ_1p2V_3p3V_25C

Every output-enabled and bidirectional pad of the kit was run as a unit at typ_1p2V_3p3V_25C with the same method and gates, and every gate of ours passed. The sign-off runs on the CI sample (TriOut16mA and InOut16mA) only. lib/ holds the Liberty of each unit below.

| cell | run | disable pull | kit median | worst unseen point | pad capacitance, driver off (AC) | kit pad capacitance |
|---|---|---|---|---|---|---|
| sg13g2_IOPadTriOut4mA | d6d43ed0bd89 | 1.00 mA | 5.7% | 0.43% (disable rise_transition) | 110.13 fF | 167.32/159.10 fF, +48.2% |
| sg13g2_IOPadTriOut16mA | 6afdeee8ad9c | 4.00 mA | 8.0% | 0.28% (enable cell_rise) | 159.96 fF | 242.99/239.13 fF, +50.7% |
| sg13g2_IOPadTriOut30mA | 0c51addfb06b | 7.50 mA | 7.9% | 0.47% (enable cell_rise) | 218.09 fF | 330.92/332.42 fF, +52.1% |
| sg13g2_IOPadInOut4mA | ac5867761af2 | 1.00 mA | 5.8% | 0.43% (disable rise_transition) | 128.29 fF | 189.90/187.26 fF, +46.9% |
| sg13g2_IOPadInOut16mA | 2a7ebef64569 | 4.00 mA | 6.5% | 0.28% (enable cell_rise) | 178.12 fF | 264.23/266.01 fF, +48.8% |
| sg13g2_IOPadInOut30mA | 7ed3422f677f | 7.50 mA | 6.7% | 0.47% (enable cell_rise) | 236.25 fF | 350.65/357.82 fF, +49.9% |

These runs have the eight-point logic run and the measurement code of the audit, so their ids differ from the earlier runs 252888e5ec5e, dc8b72a297f2, 0fa27c5636a8, 92c16c42cf78, 43211d80a563 and 22fb4ccce15d. Each writes a Liberty equal to its earlier run's in every line but the run id, by a diff of the two files.

The kit's pad capacitance lies 47% to 52% above ours on every pad. The pad to p2c findings of InOut16mA hold for InOut4mA and InOut30mA too: a cell_rise median error of 67.7% and a p2c max_capacitance beyond the grid (0.812 and 0.810 pF).

## Unit cost

The unit of TriOut16mA was run from an empty cache on two pinned cores, by the code before the time steps of the study and the one-load disable plan, and by the code after them, one after the other in one timing run. Each ran in a build folder of its own, so its run ids (e288527c42c7 and 42fff202376d) differ from those of the project's build folder (1806da74b613 and dc8b72a297f2).

| figure | before | after |
|---|---|---|
| jobs | 192 | 159 |
| analyses | 812 | 746 |
| ngspice seconds | 693.3 | 422.2 |
| wall seconds, two workers | 369.3 | 232.0 |
| whole-process CPU seconds | 692.4 | 412.2 |

The unit is 1.64 times cheaper in ngspice seconds. A full release on two cores within 12 hours needs close to three times, so this is not enough yet. Most analyses are the 573 AC points of the capacitance check, which cost little. The disable arc now takes 13 jobs instead of 46. InOut16mA gains less, because its pad to p2c arc needs 5 ps instead of 10 ps.

## Findings on the kit Liberty

These come from runs dc8b72a297f2 and 43211d80a563, against the kit's sg13g2_io_typ_1p2V_3p3V_25C Liberty.

- The pad capacitance is 50.7% above ours on sg13g2_IOPadTriOut16mA and 48.8% above ours on sg13g2_IOPadInOut16mA, both with the driver off and beyond what the 25% gate would allow. No driver state explains it on either pad (see the audit below).
- The kit's three_state_disable rise_transition and fall_transition tables repeat its cell_rise and cell_fall tables entry for entry, on both pads.
- The kit's pad to p2c cell_rise of sg13g2_IOPadInOut16mA does not move with the pad's slew (0.0832 ns at every slew for the lightest load), while ours falls from +74 ps to -789 ps over the grid. Its median error is 67.7% and its cell_fall agrees within 1.5%. A timing run with the kit's table overstates the pad to p2c delay of a slow pad edge by up to 0.87 ns.
- The kit's p2c max_capacitance, 0.815 pF, lies beyond its own grid, whose largest load is 0.24 pF. We write 0.24 pF.
- The kit gives the inout pad no max_transition. We write 3.5 ns, the slowest pad slew of its pad to p2c grid.
- The kit's enable and disable delays lie within the gate on both pads.

## Corners

Each kit corner takes its supplies and temperature from its own kit Liberty header (voltage_map, operating_conditions), with the thresholds, slew derate and units, and its model sections from the process word of its name (mos_tt, mos_ss or mos_ff for both device families, res_typ, res_wcs or res_bcs). The header must state the values of the corner's name: vdd and iovdd in its voltage_map, vdd as nom_voltage and in operating_conditions, and the temperature as nom_temperature and in operating_conditions. A header that disagrees is an error naming its file and line (``kit::tests::header_against_the_corner_name_names_file_and_line``). The sign-off's corners in signoff/pads.toml and signoff/corners/ give it the same process, resistor section, vdd, iovdd (vddio) and temperature. Because the slow and fast corners differ in supply per rail, a test reads every committed Liberty in lib/ and compares its voltage_map, operating_conditions and nominal values with the kit header of its corner (tests/corners.rs).

`--temperature T` characterises a kit corner at another temperature. The unit takes the corner's name with that temperature (`typ_1p2V_3p3V_150C`), and its Liberty states it in nom_temperature and operating_conditions. The kit gives its corners from -40 to 125 C, so outside that range the Liberty comment and the unit report carry an EXTRAPOLATED line. The kit comparison and its gate stay those of the named kit corner.

### Pad leakage at 125 C

The pad's capacitance bound of 10 fF left room for leakage at 125 C that had not been measured. At slow_1p08V_3p0V_125C the charge and AC methods differ by at most 0.27 fF on any pad (TriOut30mA, 231.00/231.21 fF against 230.94 fF, run 8f8813d17443), against 0.07 fF at typ_1p2V_3p3V_25C (the bidirectional pads, runs ac5867761af2, 2a7ebef64569 and 7ed3422f677f). The audit measures the pad's DC leakage with the driver off at each rail. At slow_1p08V_3p0V_125C it is at most 6.64 nA at iovdd and 2.78 nA at 0 V, both on InOut30mA (driver-state run 8313f8416695), against 1.4 nA at typ_1p2V_3p3V_25C (run b84861350cdc). Over the 10 ns window of the charge method that is 0.022 fF, so the leakage is not what separates the methods. The bound therefore still lies far above what the methods disagree by at 125 C and far below the 46071 fF by which a charge run with the driver enabled moves the value, so it stands as it was set.

## Threshold voltage

The ageing guard and the square-law comparison need the threshold voltage of each MOS type of the pads at each corner. We measure it on the kit's own wrappers (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos), one device per deck (decks/vth.sp, src/vth.rs). An aged unit measures each type at the width and length of its widest instance in the cell (for TriOut16mA: lv_nmos 3.93/0.13 um, lv_pmos 4.75/0.13 um, hv_nmos 4.4/0.6 um, hv_pmos 6.66/0.6 um). The survey below took every device 10 um wide and as long as its type's instances in the output and bidirectional pads: 0.13 um for lv, and for hv both 0.6 um (output clamps) and 0.45 um (level shifters).

Source and bulk sit at 0 V for an nMOS and at the supply for a pMOS, and the drain sits 50 mV from the source towards the other rail. The gate is swept in 5 mV steps over the full swing of the device's domain, vdd for lv and iovdd for hv, at the corner's temperature and mos section. All figures are magnitudes.

| method | source of Id and gm | threshold |
|---|---|---|
| primary | drain source current, gm by central differences | tangent at the largest gm, where it meets zero current, less \|Vds\|/2 |
| second | the PSP instance's own ids and gm, saved at every sweep point through OSDI | the same construction |

The primary is the threshold of the linear-region square law Id = β·((Vgs − Vth)·Vds − Vds²/2), which the overdrive guard and the square-law comparison assume. A largest gm at either end of the sweep, a sweep with no positive gm, or a tangent that meets zero current outside the sweep fails the job. The extraction is tested on synthetic curves in `measure::threshold_tests`, among them a linear-region square law whose tangent gives Vth exactly.

We tried two other second methods, and both measure another quantity. The model's own `vth` output (PSP's threshold with back-bias and drain-bias effects, at the point of the largest gm) lies 97 mV below to 31 mV above the primary. A constant-current threshold, in sweeps at typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and fast_1p32V_3p6V_m40C with one current per polarity chosen for the best fit (0.32 uA·W/L for nMOS, 0.089 uA·W/L for pMOS), still differed from the primary by up to 33 mV (nMOS) and 37 mV (pMOS). Either would need a bound wider than the gaps between types.

The second method therefore checks the numerical transconductance, the peak pick and the pMOS signs against the model's analytic gm, and it reads the instance by the wrapper's name. It does not check the extrapolation itself, which both methods share.

The two methods must agree within 3 mV on every device. They differ by at most 0.022 mV (lv_nmos at the fast corners). The smallest gap between the primary Vth of two types at one corner is 7.04 mV, between hv_nmos at 0.45 um (0.6680 V) and hv_pmos at 0.6 um (0.6609 V) at both fast corners. Between types of the same length it is 21.3 mV (hv at 0.45 um, fast), and between the lv types 30.3 mV (fast). The bound lies below half the smallest gap, so a pair whose second method comes from another type misses it, as `vth::tests::swapped_pair_fails` shows, and `vth::tests::every_type_at_every_corner` fails if a gap ever falls to twice the bound.

Corners that differ only in vdd give the same thresholds, because the bias is taken from the source and only the sweep's end moves. The table gives the primary and second Vth in V and the model's `vth` beside them. It was printed by `cargo test --release --locked --lib vth::tests::every_type_at_every_corner -- --nocapture` on 2026-12-20.

| device | l (um) | typ primary | typ second | slow primary | slow second | fast primary | fast second | model vth, slow |
|---|---|---|---|---|---|---|---|---|
| lv_nmos | 0.13 | 0.5011 | 0.5010 | 0.4857 | 0.4857 | 0.4834 | 0.4834 | 0.4229 |
| lv_pmos | 0.13 | 0.4620 | 0.4620 | 0.4529 | 0.4529 | 0.4531 | 0.4531 | 0.4320 |
| hv_nmos | 0.6 | 0.7160 | 0.7160 | 0.6755 | 0.6755 | 0.7180 | 0.7180 | 0.6374 |
| hv_nmos | 0.45 | 0.6917 | 0.6917 | 0.6819 | 0.6818 | 0.6680 | 0.6679 | 0.6515 |
| hv_pmos | 0.6 | 0.6509 | 0.6509 | 0.5796 | 0.5795 | 0.6609 | 0.6609 | 0.6109 |
| hv_pmos | 0.45 | 0.6430 | 0.6430 | 0.5815 | 0.5815 | 0.6467 | 0.6467 | 0.6009 |

typ is typ_1p2V_3p3V_25C and typ_1p5V_3p3V_25C, slow is slow_1p08V_3p0V_125C and slow_1p35V_3p0V_125C, and fast is fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C. The 36 sweeps take about 6 s on four workers.

## Ageing

An aged unit is the fresh unit's cell at one level of a BTI stress file. The stress axis is the duty cycle from 0% to 100% in steps of 10%, as in Hardware Trojan Detection Using Controlled Circuit Aging, section Aging-Aware Cell Libraries. Level 0 is the fresh unit, and `ecpadwear run --stress FILE --level LEVELS` always runs it first.

### Stress file

The file holds one row per level and device type: level, type (lv_nmos, lv_pmos, hv_nmos, hv_pmos), ΔVth in V and the mobility ratio aged over fresh, with `#` comments (src/stress.rs). Every level and type must be present once. A garbled number, a ΔVth below 0 or above 0.3 V, a ratio outside [0.5, 1], a level 0 that is not fresh, or a ΔVth that falls or a ratio that rises from one level to the next is an error naming the file and line. stress/example.txt is an example input, not a measured ageing model. Its ΔVth rises to between 0.03 V (lv_nmos) and 0.06 V (hv_pmos) at 100%.

### Aged netlist

The aged netlist is the fresh rewrite, antenna-diode substitute included, in which every MOS instance calls the aged wrapper of its type with the level's shift as two instance parameters (`dvth`, `mobility`). The wrappers are generated at run time from the kit's sg13g2_moslv_mod.lib and sg13g2_moshv_mod.lib (src/wrapper.rs) under new names (sg13_lv_nmos_aged and so on), because the sign-off loads the kit's wrappers into the same deck. Each is the kit's wrapper with three changes:

| change | nMOS | pMOS |
|---|---|---|
| source in series with the gate | `vdvth g gr dc {dvth}` and `rdvth gr gi 0.3`, the inner gate dvth below the outer one | `vdvth gr g dc {dvth}` and `rdvth gr gi 0.3`, the inner gate dvth above the outer one |
| every PSP instance | gate on `gi`, `factuo={mobility}` in place of the kit's `factuo=1` | the same |
| parameter include | made absolute, so that the wrapper reads the kit's parameters wherever the netlist lies | the same |

Both types lose overdrive. The 0.3 ohm resistor keeps the PSP gate off the source's branch. Without it, the disable point at 0.64 ns and 1 pF of TriOut4mA at slow_1p08V_3p0V_125C, 100%, stopped on "timestep too small" at the branch of a LevelUp's gate source, at the unit's step and at half of it (`ageing::tests::the_aged_disable_point_that_stopped_on_the_gate_source_runs` runs that point). The value was chosen from decks run alone in ngspice 45:

| resistor | the stopped disable deck, 7 largest steps from 5 to 20 ps | one pad to p2c edge pair, InOut30mA at fast_1p65V_3p6V_m40C, 100% | InOut16mA at slow, 40%, disable at 0.02 ns: 10 pF against 1 pF |
|---|---|---|---|
| none | stops at 5, 10, 12, 16 and 20 ps | 7052 Newton iterations | not run |
| 1 mohm | runs at every step | 81903 iterations | 0.002 ps |
| 0.1 ohm | runs at every step | 45096 iterations | 0.0005 ps |
| 0.3 ohm | runs at every step | 7052 iterations | 0.0013 ps |
| 1 ohm | runs at every step | 7052 iterations | 0.41 ps, past the 0.1 ps bound of the disable-against-load gate |

Below about 0.3 ohm the series pole of the resistor and a gate makes the transients stiff, and at 1 ohm a disable end point moved with a load that it does not see. The pad to p2c delays of that edge pair moved by 0.004 ps with 0.3 ohm against no resistor, and the level-0 gate holds every arc class through the wrappers to 0.1% of the fresh unit. The netlist goes to build/netlists/CORNER_sLEVEL/CELL.sp, and its header names the stress file, its SHA-256 and each type's shift. The sign-off is handed the same file. Because the netlist is expanded into every cache key, a changed ΔVth or ratio misses the cache (`ageing::tests::a_changed_shift_misses_the_cache`).

### Gates before the arcs

Before any arc of an aged unit, the following run on the unit's cell and corner. A miss of a device gate leaves the level uncharacterised, and the command exits with 1.

| gate | what | bound |
|---|---|---|
| threshold methods | Vth of each type at its widest instance, by both methods of Threshold voltage | 3 mV |
| overdrive guard | lowest gate drive of each type less (Vth + ΔVth), every requested point; and Vth + ΔVth where ΔVth is below zero | at least 0.1 V each, an error naming the file and line (both files at a combined point) |
| level 0 | every edge of one grid point of each arc class, through the aged wrappers at ΔVth 0 and ratio 1 (build/netlists/CORNER_s0), against the fresh unit; the point is the one nearest the middle of the class's plan whose delays all exceed 20 ps in size, because a relative difference of a delay near zero means nothing | 0.1% |
| read-back | the widest instance of each type in the written aged netlist: its dvth and mobility parameters, a wrapper that carries them (the source with the right orientation, factuo on every PSP instance), and the values ngspice elaborates (`@v.xaged.vdvth[dc]`, the inner instance's factuo) | equal to the stress file's, to 1e-12 |
| device current | the same instance at full gate drive (vdd for lv, iovdd for hv) and 50 mV drain bias, in two parts: with its ΔVth alone (mobility 1) and with its ratio alone (ΔVth 0), each against the kit's device and against the kit's device with `delvto` and `factuo` of that part set by alter on its inner PSP instance | the ΔVth part below fresh for a positive ΔVth and above it for a negative one, the ratio part below fresh for a ratio below 1, each change within a tenth of its route's change, and a part without a shift within 0.1% of fresh |

The lowest gate drive of a type is measured, not assumed. The logic run's eight operating points are repeated with every MOS drain, gate and source node of the flattened cell saved. An instance's drive is the largest gate-source voltage it sees at any point, its source being the lower of its two channel nodes for an nMOS and the higher for a pMOS. So the hv pMOS of the LevelDown, whose gate swings to iovdd but whose source sits on vdd, counts with vdd. An instance whose drive stays below a tenth of vdd never switches (a tied gate) and does not count. In the ageing set-up report (build/reports/CORNER/CELL_ageing.txt) of the commands that made runs fd3e3fe964e3 and 0c27c6bb72d5, TriOut16mA at slow_1p08V_3p0V_125C gives 1.08 V for lv_nmos, lv_pmos and hv_nmos (the hv_nmos input pair of the LevelUp) and 3.0 V for hv_pmos, and in InOut16mA 1.08 V for all four types.

A positive `delvto` weakens both types in the compiled PSP model, so the second route sets +ΔVth for every type. The gate runs the parts apart because a shift and a mobility loss can cancel. The hv nMOS of 10/0.45 um at slow_1p08V_3p0V_125C at -0.0155 V and 0.995 loses 0.006% of its current as a whole, less than the two routes differ, while its ΔVth part gains 0.3729% against the route's 0.3759% and its ratio part loses 0.3773% on both routes (``ageing::tests::an_hv_nmos_near_cancellation_passes_by_its_parts``). `ageing::tests::one_pmos_by_both_routes` runs an lv pMOS of 2/0.13 um at typ conditions with 50 mV through both routes and shows that the flipped source fails the gate on its current.

### Level shifters

A stress file that passes the overdrive guard can still stop the pad. Each aged level therefore first runs the cell's level shifters (LevelUp and LevelDown, found in the flattened hierarchy) alone, fresh and at the level's shifts (decks/level_shifter.sp). The input ramps over 0.1 ns, and the output drives the MOS gates that it drives in the pad, each with drain and source on its bulk, or the smallest load of the pad to p2c grid where it leaves the cell. A fresh shifter has 40 ns per edge. An aged one must cross 50% of its output rail within 10 times its slower fresh delay on both edges. A level at which a shifter does not is not characterised. The report and the command's output state it as a finding about the pad, with the level, corner and shifted types, and the command exits with 1. In TriOut16mA at slow_1p08V_3p0V_125C the fresh LevelUps take 1.64 and 2.30 ns (the ageing set-up report of the command that made run fd3e3fe964e3). tests/cases/stress/levelup_stop.txt (0.2 V on hv_nmos at 100%, 0.27 V of overdrive left) stops the LevelUp, while stress/example.txt at 100% slows it to at most 1.30 times fresh (`ageing::tests::a_stress_that_stops_the_level_up_is_a_finding_and_the_example_is_not`).

### Windows and tables

An aged unit uses the unseen points and every gate of a fresh unit except the kit median, because the kit ships no aged tables, on the aged grid below. Its windows are sized from the measured tables of the level run before it in the same command, the fresh unit for the first, and the settle check of every edge still fails a window that is too short. The report names the Liberty whose tables sized the windows. The Liberty goes to build/lib/CORNER_sLEVEL/CELL.lib. Its library and operating-conditions names carry the corner and level (ecpadwear_sg13g2_io_slow_1p08V_3p0V_125C_s50), and its voltage_map and nom_voltage give both supplies, because the same ΔVth costs more at a lower vdd. Its comment names the stress file, its SHA-256 and the level.

The windows depend on which level ran before, so one level may come out slightly differently from two commands. At 50% and 100%, the units of `--level all` (runs cb40968cddce and 96ba05b9bb95) and of `--level 50,100` (runs 89e3565b9e6a and e2985d126476) differ by at most 0.002 and 0.007 of the 5% or 2 ps budget (`ecpadwear compare`).

The unit report gives aged over fresh at the four corners of every table, and fresh and aged at 0.1 ns and 1 pF interpolated bilinearly as a timing tool does. An arc that ages faster than fresh at any grid point is a finding. It stays in the Liberty, and the report names the point where it gains most. No arc of TriOut16mA at slow_1p08V_3p0V_125C aged faster than fresh at any level of stress/example.txt.

### Aged grid

Ageing moves a table far less across its grid than the table itself moves, so an aged unit runs part of each grid and fills the rest from the fresh unit (src/fill.rs).

| arc | run directly | filled |
|---|---|---|
| data, enable | slews 0.02, 0.33 and 2.5 ns by loads 1, 4 and 10 pF (first, middle and last index, 3 by 3 of 7 by 6) | the other 33 points |
| pad to p2c | every point of its 13 by 8, as in a fresh unit | none |
| disable | every slew, at the lightest load, as in a fresh unit | none |

The plan filled the pad to p2c arc too, from slews 0, n/3, 2n/3 and n-1 by three loads. On InOut30mA at fast_1p65V_3p6V_m40C, 100% (runs cf4fddb640c3 on that subset and bfc2d074801d on the full grid, made while the gate resistor below was 1 ohm), that fill missed the full-grid fall_transition by 0.80 of the 5% or 2 ps bound at 0.9 ns and 2 fF. At the lightest loads the p2c transition stays near 42 ps, the output stage's own speed, up to 0.6 ns of pad slew and follows the pad beyond it, and the two regimes age apart: aged over fresh is 1.075 at 0.6 ns and 0.979 at 0.9 ns. With src/fill.rs applied to the tables of the same two units for other subsets, none that leaves slews out held half the bound (the kit's seven slews by three loads 0.92, four slews by four loads 0.80), and one of all 13 slews needs a fill-gate point in each of its 36 cells, as many runs as it saves. The pad to p2c arc therefore runs at every point.

A filled entry is the fresh unit's entry times the ratio aged over fresh, interpolated bilinearly from the points run, or plus the shift aged less fresh where the fresh table does not exceed 20 ps everywhere, the rule of the derate table. The change comes from the aged runs and the fresh Liberty, not from the derate table, and a missing or failed run at the subset fails the unit rather than leave a point unfilled.

Two gates hold the fill. The fill gate runs each filled arc directly at one filled grid point in every cell of its subset, the point nearest the cell's centre in slew and load (0.17 and 1.26 ns by 2 and 7 pF, four points), and every table must lie there within 5% or 2 ps. It is an accuracy gate. The unseen points run as in a fresh unit. An arc that misses the fill gate, or any of whose unseen points uses more than half of its bound, runs again on the full grid once, from the cache where the subset already ran, and the report names it with the cause; an arc that still misses is left out. The derate table is always the written aged table over the fresh one, so it follows a rerun. Each aged Liberty names the indices run and the fresh run in its comment, and `--aged-grid full` runs every point.

### Derate table

After each aged unit, the change of every table of every arc from the fresh unit is taken at each grid point, on the Liberty's own indices (src/derate.rs). A table whose fresh entries all exceed 20 ps carries the ratio aged over fresh. Any other carries the shift aged less fresh in ns, because a ratio of delays near zero means nothing: the rising pad to p2c delay of the bidirectional pads changes sign inside its grid. We write no single derate factor per cell, since a late factor above 1 on a negative delay makes it earlier. Users time with the aged Liberty, and the table shows how each arc moves.

The playback gate applies each level's table to the fresh tables, each interpolated bilinearly in both indices and then multiplied or added, at the aged unit's four unseen points per arc, and compares the result with the direct aged runs there. The bound is 5% or 2 ps, whichever is larger, as for every unseen point. It is an accuracy gate, so it never stands on signoff/pending. A level that misses it has its table left out of the written file, and the summary and the command's output give its worst point. Since the change is exact at every grid point, the playback adds only the error of interpolating the fresh and aged tables.

The command writes build/reports/derate/CORNER/CELL.csv, one row per grid point (cell, pin, related_pin, timing_type, table, level, index_1, index_2, fresh, aged, kind, value), and a short CELL.md beside it. The summary gives the minimum, median and maximum of every table's change per level, its value at the grid point nearest 0.1 ns and 1 pF, the playback of every level, and per level the delay that grew most and every table that aged faster than fresh anywhere. None of those figures gates anything. The fresh unit must be the level-0 unit of the same cell and corner, and every level must come from one stress file, or the command stops with an error. doc/derate/ holds the summaries of TriOut16mA and InOut16mA at slow_1p08V_3p0V_125C.

The summary also sets the I_ON square law of Hardware Trojan Detection Using Controlled Circuit Aging, section Transistor Aging, (μ/μ_aged)·((V − Vth)/(V − Vth − ΔVth))², beside the simulated slowdown, which is the median of each delay table's ratio. It is evaluated for the output stage's hv types at iovdd, the level shifters' hv_nmos input pair at vdd, and the core's lv types at vdd, with Vth as we measure it (Threshold voltage). It is printed only and gates nothing. `derate::tests::the_square_law_by_hand` holds the arithmetic to a hand calculation at two points, tightly enough that a swapped supply or type fails.

### Supply study

`ecpadwear supply --stress FILE` (src/supply.rs) asks which part of the pad sets its slowdown, and how that moves with the supplies. At each kit corner and level it reads the fresh and aged Liberty of TriOut16mA and InOut16mA (both by default) at 0.1 ns and 1 pF, a grid point of every table, and takes aged over fresh of the data, enable and disable delays (cell_rise and cell_fall). It never interpolates: a point off the grid is an error. Beside them it sets the square law of the Derate table section for each stage's device types at the corner's supplies, with Vth measured at that corner, printed only.

The split by stage comes from runs. The pad's MOS devices sit in three groups of kit subckts: the core gates before the level shifters (sg13g2_io_inv, _nand2 and _nor2, lv devices on vdd), the level shifters (sg13g2_LevelUp, and sg13g2_LevelDown on the bidirectional pads, lv devices and an hv input pair on vdd and hv devices on iovdd), and the output clamps (sg13g2_Clamp_*, hv devices on iovdd). For each level the command writes four netlists below build/netlists/stages/CORNER_sLEVEL/: every device aged, and each stage aged alone with every other device the kit's (the aged netlist's rewrite takes the subckts to age; `netlist::tests::a_stage_is_aged_alone` shows on the kit's TriOut16mA that naming the n clamp ages its eight hv_nmos and nothing else). A subckt that holds aged devices and belongs to no stage stops the command, naming the file and line. Each netlist runs the data, enable and disable jobs of the study's point, with windows from the aged Liberty; the disable arc runs at the first load of its grid, which must be 1 pF. A stage's added delay is its run less the fresh Liberty's entry, and the stage that sets the slowdown is the one that adds the most over the six delays. The report also gives the three stages' added delays summed over the run with every device aged, which is 1 where the stages add up.

The run with every device aged is a second simulation of the aged entry, which on the aged grid is filled from the fresh unit for the data and enable arcs (0.1 ns is not a slew of the subset), and it must lie within the 5% or 2 ps of the unseen-point gate; a miss makes the command exit with 1. The check caught a fault of the first version, which joined the figures of the three arc classes under their shared names cell_rise and cell_fall and so read the data arc's delays for the enable and disable arcs: the enable and disable direct runs were off by 150 to 600 ps. The command writes build/reports/supply.md; doc/ageing.md (How the supply sets the ageing) holds the run at all six corners.

### Cost

The subset was chosen, and its cost measured, on two units outside the CI sample, TriOut4mA at slow_1p08V_3p0V_125C and InOut30mA at fast_1p65V_3p6V_m40C at 100% of stress/example.txt, each run on the aged grid and on the full grid (`--aged-grid full`) from the same cached fresh unit. `ecpadwear compare --bound 0.5` of the two Liberty files gives the largest difference of each table as a share of the 5% or 2 ps bound. Every difference lies at a filled point, and none reaches half the bound. The disable and pad to p2c tables, run at every point on both grids, do not differ.

| unit | aged grid, full grid | data cell_rise | rise_transition | cell_fall | fall_transition | enable cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|---|---|---|---|
| TriOut4mA, slow_1p08V_3p0V_125C | 889f381657da, fd7fee649ca6 | 0.110 | 0.016 | 0.195 | 0.004 | 0.114 | 0.018 | 0.214 | 0.004 |
| InOut30mA, fast_1p65V_3p6V_m40C | 05b9a185c0d0, 77f8897d99bf | 0.016 | 0.046 | 0.010 | 0.028 | 0.013 | 0.043 | 0.023 | 0.110 |

Each pair of units below ran side by side, two workers each, from the same cached fresh unit, with other work on the machine, so the figures compare within a row better than between rows. The aged grid runs 45% of the jobs of a TriOut unit and 68% of an InOut unit, whose pad to p2c arc runs in full and takes most of its time.

| unit at 100% | grid | run | jobs | analyses | ngspice seconds | wall seconds |
|---|---|---|---|---|---|---|
| TriOut4mA, slow | aged | 889f381657da | 72 | 609 | 137.0 | 70.3 |
| TriOut4mA, slow | full | fd7fee649ca6 | 159 | 696 | 296.9 | 150.1 |
| TriOut16mA, slow | aged | e2985d126476 | 72 | 609 | 169.1 | 91.3 |
| TriOut16mA, slow | full | 5c3485fd484e | 159 | 696 | 395.5 | 205.2 |
| InOut30mA, fast | aged | 05b9a185c0d0 | 183 | 894 | 509.8 | 262.8 |
| InOut30mA, fast | full | 77f8897d99bf | 270 | 981 | 678.3 | 349.7 |
| InOut16mA, slow | aged | 7059918f9cf2 | 183 | 720 | 517.7 | 266.6 |
| InOut16mA, slow | full | 836f6002a2c7 | 270 | 807 | 705.2 | 360.1 |

TriOut16mA ran with `--level 50,100`, as in CI; its 50% units took 182.1 s (89e3565b9e6a) and 315.8 s (5fe449076f64) of ngspice. The capacitance jobs (six per unit, on either grid) take 20 to 60 s of it.

From these units an aged TriOut unit takes about 163 s of ngspice on the aged grid and 336 s on the full grid, and an aged InOut unit 514 s and 692 s. The 360 aged units of the release (180 of each kind) then need about 34 core-hours on the aged grid against 51 on the full grid, 17 hours against 26 on two cores, or 4.2 hours against 6.4 on eight. These units come from two of the six corners only.

A clean clone of commit 872fd3a ran .ci/run on two pinned cores with nothing else running, in 2377 s: install 4 s, build 219 s, tests 110 s, characterisation of the CI sample 1454 s, audit 17 s, Yosys 2 s, the pad ring at 0%, 50% and 100% 144 s, and the three sign-off runs 427 s, of which the faults took 230 s (signoff/pads.toml) and 158 s (signoff/ageing.toml). Its aged units took 152.3 s (50%, run 89e3565b9e6a) and 176.9 s (100%, e2985d126476) of ngspice for TriOut16mA, and 660.4 s (50%, bae588ed897a) and 741.7 s (100%, a015d6ce525a) for InOut16mA, more than the same InOut unit took beside other work in the table above. Each fault's copy keeps the cache, so it rebuilds the crate and simulates only what its patch changes. A clean clone of commit ff36e3e, which added the disable cross-check's ramp (about 20 s of ngspice per unit) and the HBT cells' operating point (4 s), ran .ci/run in 3548 s on two pinned cores while other runs used the machine's other cores (characterisation 2251 s, sign-off 511 s), past the 50-minute target. The sample therefore shrank as planned: InOut16mA at 50% left it, so its 100% unit takes its windows from the fresh unit, signoff/ageing.toml's inout variant judges 100% alone, and the ring runs fresh and at 100%. TriOut16mA keeps its 50% level, which the derate fault needs.

### Results at slow_1p08V_3p0V_125C

`ecpadwear run --cell sg13g2_IOPadTriOut16mA --corner slow_1p08V_3p0V_125C --stress stress/example.txt --level all` characterised all ten levels on the aged grid, and every gate passed at every level. The same command for sg13g2_IOPadInOut16mA did too (runs 1b167c4966a7 at 50% and 91a78ff9d478 at 100%, doc/derate/). The table gives TriOut16mA at 100% against fresh at 0.1 ns and 1 pF, from runs d3f57bef9c0a (fresh) and e2985d126476 (100%, windows from the 50% unit of run 89e3565b9e6a, as in CI and lib/).

| arc | table | fresh (ns) | 100% (ns) | aged over fresh |
|---|---|---|---|---|
| c2p to pad | cell_rise | 2.3998 | 2.7873 | 1.161 |
| c2p to pad | cell_fall | 2.3999 | 2.9462 | 1.228 |
| c2p to pad | rise_transition | 0.7091 | 0.7421 | 1.047 |
| c2p to pad | fall_transition | 0.8250 | 0.8362 | 1.014 |
| c2p_en to pad, enable | cell_rise (Z to 1) | 2.3794 | 2.7657 | 1.162 |
| c2p_en to pad, enable | cell_fall (Z to 0) | 2.1730 | 2.7258 | 1.254 |
| c2p_en to pad, enable | rise_transition | 0.7261 | 0.7579 | 1.044 |
| c2p_en to pad, enable | fall_transition | 0.5770 | 0.6048 | 1.048 |
| c2p_en to pad, disable | cell_rise (0 to Z) | 1.8572 | 2.1955 | 1.182 |
| c2p_en to pad, disable | cell_fall (1 to Z) | 2.7325 | 3.2399 | 1.186 |

The delays grow by 16% to 25% and the transitions, which the output stage sets, by 1% to 5%. Falling pad edges lose more than rising ones in the data and enable arcs. At 0.1 ns and 1 pF the c2p to pad cell_fall grows with the level as 1.061, 1.089, 1.111, 1.131, 1.149, 1.166, 1.182, 1.198, 1.213 and 1.228 of fresh from 10% to 100% (runs 63da27d83d0c, 8c9367726a1a, 58d44a54ffff, 529cc15018c4, cb40968cddce, 06188c9dcb0e, 2402de761ba1, d9ae63bce29a, 60c0efdb3b69 and 96ba05b9bb95). 0.1 ns is a filled slew of the aged grid there.

### Dose

A dose file gives each device type a signed ΔVth and a mobility ratio at each total ionising dose, and a unit is named by its stress point: CORNER_sLEVEL, CORNER_dDOSE, or CORNER_sLEVEL_dDOSE for a combined point, where each type takes the sum of the two ΔVth and the product of the two ratios. The dose unit reuses the aged wrapper of every MOS instance, every gate above and the aged grid, and its windows come from the dose below it (the level alone for a combined point). The npn13G2 devices of the HBT cells are not shifted by dose, because an HBT's dose damage raises its base current and is not a Vth shift.

A disabled pad's leakage is what a dose changes most on a shared bus. Each dose and combined unit holds the pad by a source at iovdd and at 0 V with c2p_en and c2p low, in two operating points of the fresh and the dosed netlist (decks/leakage.sp). The iovdd figure is held at one point by a second route (decks/leakage_route.sp): the pad is tied to iovdd through a resistor chosen to drop 1 mV at the DC current, charged from 0 V for 20 time constants of that resistor with 2 pF (eight times the pad's own), and the drop over the resistor is read by ngspice `meas` at 0.9 and 1.0 of the run. The drop must have moved less than 0.1% of itself between the two, and the route's current must lie within a tenth of the DC figure. A 10 mV drop read 4.8% low on the fresh TriOut16mA at slow_1p08V_3p0V_125C (a standalone run while the route was designed, not kept), because 10 mV below iovdd the pad's diode and off pMOS already feed current back into the pad (1 − exp(−drop/(kT/q)) of theirs, about a quarter at 125 C), so a strengthened pMOS could fail a correct unit. Below 100 pA the route would need more than 10 Mohm, and it refuses. The fresh TriOut16mA there carries +4.402 nA at iovdd and −1.486 nA at 0 V, and the route gives 4.377 nA through 227 kohm, in the set-up of the dose runs whose units doc/dose.md names (fresh unit run 140ca48d0adb, report build/reports/slow_1p08V_3p0V_125C/sg13g2_IOPadTriOut16mA.txt); ``tests/leakage.rs`` checks the same pad's figures by both routes. doc/dose.md gives the figures of each dose.

## Pad ring

The pad ring (sta/pad_ring.v) is the smallest board loop a designer times through both pads. A flop drives c2p of sg13g2_IOPadTriOut16mA through an sg13g2_buf_4, and another drives its c2p_en through a second one. The TriOut pad and sg13g2_IOPadInOut16mA share one board net, whose own load sta/pad_ring.sdc sets to 1.5 pF. The InOut pad's c2p and c2p_en are tied low by an sg13g2_tielo and held by case analysis, so its driver is off. Its p2c drives an sg13g2_buf_1 (2.4 fF of input in the kit's Liberty), which drives the capturing flop's D pin. All flops are sg13g2_dfrbp_1 on one clock of 5 ns with a 0.1 ns transition.

| path | launched by | pad arc | board edge |
|---|---|---|---|
| data_rise | launch_data, c2p rising | c2p to pad | rise |
| data_fall | launch_data, c2p falling | c2p to pad | fall |
| enable_rise | launch_enable, c2p_en rising with c2p high | three_state_enable, Z to 1 | rise |
| enable_fall | launch_enable, c2p_en rising with c2p low | three_state_enable, Z to 0 | fall |

Each path runs from the launching flop's clock pin to the capturing flop's D pin, through the InOut pad's pad to p2c arc, so no path ends on the rising pad to p2c delay, which changes sign inside its grid. The disable arcs carry no data onto the board and are not timed.

### OpenSTA and SDF

`ecpadwear ring` runs sta/sdf.tcl once per stress level. It reads the kit's sg13g2_stdcell Liberty of the corner and our two pad Liberty files of the level, links the ring, reports the four paths, writes SDF with six digits, reads it back onto the same netlist and reports the paths again. Each path from the SDF must equal the one from the Liberty within 1 ps, and OpenSTA must print no warning. Our Liberty files carry the cell in their library name (ecpadwear_sg13g2_io_slow_1p08V_3p0V_125C_sg13g2_IOPadTriOut16mA), because OpenSTA warns when two files of one corner share a name. OpenSTA writes the c2p_en to pad IOPATH with the enable arc's two delays only, so the SDF holds no 0Z or 1Z delay for a simulator.

The second method for the path figure is a hand sum. For every arc of every path the command looks up the arc's Liberty table itself, cell_rise or cell_fall by the output's edge, the kit's standard-cell tables by our Liberty reader, interpolates it at OpenSTA's input slew and load, and holds each arc and the sum to OpenSTA's within 1 ps. OpenSTA converts the standard cells' 20% to 80% slews to the pads' 10% to 90% at the pad pins, and the hand sum takes the slew it reports there. At typ_1p5V_3p3V_25C and both fast corners the flop's output edge (14 to 18 ps) is faster than the first slew index of sg13g2_buf_4 (18.6 ps), and OpenSTA continues the kit's table linearly beyond it. The hand sum then does the same for that standard cell, names the arc as read beyond the kit's table, and still holds it to 1 ps (`ring::tests::a_standard_cell_read_below_its_table_is_continued_and_named`). A pad table is never read beyond its grid, and such a point is an error. `ring::tests::the_hand_sum_meets_a_hand_calculation_and_catches_a_swapped_edge` holds the sum to a hand calculation and shows that reading one pad arc from the other edge's table fails it.

### ngspice

The same ring runs at transistor level. Its SPICE instances are made from sta/pad_ring.v and the port order of each subckt, the kit's sg13g2_stdcell.spice for the standard cells and our pad netlist of the level (both pads in one netlist, from the same rewrite as their units', build/netlists/CORNER_sLEVEL/pad_ring.sp), so OpenSTA and ngspice time one netlist. The flops start reset. A first clock edge sets their outputs, and the second, one window later, launches the path. The board net starts at the rail the path leaves (low, or high for enable_fall), where the enable paths find the pad high-impedance. The clock ramps over 0.1 ns between the standard cells' 20% and 80%. Each path is measured from the clock's second 50% crossing to the first 50% crossing of D after it, with the entry pin, the board net and p2c on the way, by ngspice's own `meas` commands, at the 5 ps largest step of the pad to p2c arc. The window is twice the slowest OpenSTA path of the level plus 2 ns. Each OpenSTA path must lie within 10% of ngspice. This gate, like the kit median and the unseen points, never stands on signoff/pending.

### Results at slow_1p08V_3p0V_125C

`ecpadwear ring --corner slow_1p08V_3p0V_125C --stress stress/example.txt --level all` ran the ring on the fresh Liberty of both 16 mA pads and on each of their ten aged levels (the units of doc/ageing.md). Every gate passed at every level: no warning from OpenSTA, every SDF path within 0.001 ps of its Liberty path, every arc of the hand sum within 0.002 ps of OpenSTA, and every OpenSTA path between 0.12% and 1.97% above ngspice. The paths lie between 3.16 and 4.89 ns, and the standard cells take 12% to 19% of them in OpenSTA and 11% to 18% in ngspice, so the pads set most of each loop.

| path | fresh, OpenSTA (ns) | fresh, ngspice (ns) | 100%, OpenSTA (ns) | 100%, ngspice (ns) |
|---|---|---|---|---|
| data_rise | 3.1879 | 3.1428 | 3.6117 | 3.5560 |
| data_fall | 4.1633 | 4.1495 | 4.8869 | 4.8810 |
| enable_rise | 3.1572 | 3.1237 | 3.5799 | 3.5359 |
| enable_fall | 3.9986 | 3.9214 | 4.7318 | 4.6652 |

The ngspice runs of the fresh ring and of the 100% ring are 6853a84d0d4f and 680d6435378f. The slack at the 5 ns clock of every level, and the level at which the falling data path fails (90%), are in doc/ageing.md.

### Results at the other five corners

`ecpadwear ring --corner CORNER --stress stress/example.txt --level 0,100` ran at each of the other five corners on the Liberty of both 16 mA pads, fresh and at 100% (`ecpadwear run --level 100`, whose windows come from the fresh unit, and whose gates all passed). At every corner OpenSTA printed no warning, every SDF path met its Liberty path within 0.002 ps and every arc of the hand sum met OpenSTA within 0.002 ps. OpenSTA against ngspice:

| corner | path | 0%, OpenSTA and ngspice (ns) | 0%, against ngspice | 100%, OpenSTA and ngspice (ns) | 100%, against ngspice |
|---|---|---|---|---|---|
| typ_1p2V_3p3V_25C | data_rise | 1.8838, 1.8617 | +1.19% | 2.0052, 1.9799 | +1.28% |
| | data_fall | 2.3884, 2.3545 | +1.44% | 2.6369, 2.6098 | +1.04% |
| | enable_rise | 1.8647, 1.8501 | +0.79% | 1.9860, 1.9684 | +0.89% |
| | enable_fall | 2.2692, 2.1811 | +4.04% | 2.5232, 2.4433 | +3.27% |
| typ_1p5V_3p3V_25C | data_rise | 1.6693, 1.6550 | +0.86% | 1.7594, 1.7428 | +0.96% |
| | data_fall | 1.7697, 1.7084 | +3.59% | 1.8697, 1.8147 | +3.03% |
| | enable_rise | 1.6542, 1.6447 | +0.58% | 1.7446, 1.7326 | +0.69% |
| | enable_fall | 1.6224, 1.5057 | +7.75% | 1.7244, 1.6136 | +6.87% |
| slow_1p35V_3p0V_125C | data_rise | 2.6126, 2.5822 | +1.17% | 2.7752, 2.7394 | +1.31% |
| | data_fall | 2.7621, 2.6998 | +2.31% | 2.9503, 2.9037 | +1.61% |
| | enable_rise | 2.5896, 2.5662 | +0.91% | 2.7522, 2.7234 | +1.05% |
| | enable_fall | 2.5526, 2.4200 | +5.48% | 2.7459, 2.6297 | +4.42% |
| fast_1p32V_3p6V_m40C | data_rise | 1.2916, 1.2795 | +0.94% | 1.3571, 1.3438 | +0.99% |
| | data_fall | 1.5469, 1.5134 | +2.22% | 1.6577, 1.6282 | +1.81% |
| | enable_rise | 1.2781, 1.2703 | +0.61% | 1.3438, 1.3349 | +0.67% |
| | enable_fall | 1.4420, 1.3605 | +5.99% | 1.5550, 1.4774 | +5.25% |
| fast_1p65V_3p6V_m40C | data_rise | 1.1833, 1.1755 | +0.67% | 1.2402, 1.2313 | +0.72% |
| | data_fall | 1.2376, 1.1810 | +4.79% | 1.2963, 1.2419 | +4.38% |
| | enable_rise | 1.1723, 1.1668 | +0.47% | 1.2297, 1.2231 | +0.54% |
| | enable_fall | 1.1172, 1.0151 | **+10.06%, missed** | 1.1766, 1.0757 | +9.38% |

The ngspice runs are 8ea5d208f21a and ddc53f687d18 (typ_1p2V_3p3V_25C, fresh and 100%), eaf68e0c7171 and dff503c02feb (typ_1p5V_3p3V_25C), 4ae3508508a8 and e9df50f17405 (slow_1p35V_3p0V_125C), 8506eb245992 and f530973bccec (fast_1p32V_3p6V_m40C), and c6e7508894ac and a7b30d9dea30 (fast_1p65V_3p6V_m40C). The paths are shorter than at slow_1p08V_3p0V_125C, 1.0 to 3.0 ns, and the standard cells take 13% to 21% of them.

The fresh ring at fast_1p65V_3p6V_m40C misses the 10% bound on enable_fall by 0.06%, and stands on signoff/pending with that figure. The falling paths are the ones that OpenSTA overestimates, and the enable_fall path most, the faster the corner. Taken stage by stage from the ngspice run's own crossings, that path's pad to p2c stage takes 304.9 ps in ngspice against 380.4 ps in OpenSTA, while the clock to c2p_en stage takes 152.7 against 161.9 ps and the c2p_en to board stage 527.3 against 542.5 ps. OpenSTA reads the p2c table, which was made with a linear ramp on the pad, at the enable arc's own fall_transition, 0.536 ns from 10% to 90%. How the enable edge on the board differs from that ramp has not been run, so the edge's shape is a likely cause and not a shown one. The bound is not eased.

The window rule and the 5 ps step were checked once at fast_1p65V_3p6V_m40C, the corner with the fastest edges, with `--time-step 2.5e-12` (runs a54749b3731d fresh and 6d126c305898 at 100%): every ngspice path moved by 0.5 to 0.8 ps, at most 0.07%, and the enable_fall miss stayed (+10.12%). The windows were not lengthened.

## Audit

`ecpadwear audit --corner NAME` reads every cell of the kit's Liberty and netlist for the corner, runs the unit of each selected pad (from the cache where it has run), and writes build/reports/CORNER/audit.md with a PNG histogram per arc class beside it. A short copy, audit_short.md, groups the entries beyond the bound by table. doc/audit/typ_1p2V_3p3V_25C/ holds that short copy for typ with its histograms.

### Selection

A pad is selected when its netlist subcircuit has an enable port (c2p_en) or its Liberty cell has a pin with a three_state attribute or an inout direction. Cells are matched between the two sources without regard to case, as ngspice does. A pad that one source calls output-enabled and the other does not is a finding that names the file and line in each. Only a selected pad whose netlist has c2p, c2p_en and pad can be characterised. The Liberty outline is read without the full cell reader, because the kit's sg13g2_IOPadAnalog has a timing group without a timing_sense that the full reader refuses.

### Tri-state arc rules

Each selected pad whose netlist names its enable is checked on the kit Liberty. Each of the following is a finding:

| rule | finding |
|---|---|
| three-state arcs | the pin with the three_state attribute lacks a three_state_enable or a three_state_disable arc, or a three-state arc stands on a pin without that attribute |
| related pin | a three-state arc's related_pin is not the enable |
| timing sense | the arc's sense does not fit the three_state polarity: for `EN'` (high-impedance while EN is low) the enable arc is positive_unate and the disable arc negative_unate, for `EN` the other way round |
| logic run | the three_state string or the pad's function differs from what our logic run shows |

A three_state expression other than one pin, plain or inverted (`EN'`, `!EN`, `(EN)'`), is reported as not checked rather than passed, and so is a logic run that decides neither polarity. Each rule is tested on small Liberty cases of our own in tests/cases/liberty/tristate/: a correct pad, a mis-sensed arc, a missing enable arc and a missing disable arc, a wrong related_pin, and the opposite enable polarity twice, once with the kit's senses (found by the sense rule) and once with senses that fit it (found by the logic run).

### Values

For each arc class (data, enable, disable, pad to core) the kit's entries are set against ours at the kit's own indices, as (ours - kit) / kit, the same errors as the kit median of each unit. The report gives the median and worst per pad and class, a histogram per class over every pad (5% bins from -50% to 50%, with an underflow and an overflow bin), and names every entry beyond the 25% bound of the specification for plain netlists. The kit's disable transition tables, which repeat its delay tables, stay a finding and out of the comparison.

### Pad capacitance and the driver's state

The kit's pad capacitance lies about 1.5 times above ours with the driver off. To test whether the kit took it with the driver on, the audit measures the pad's small-signal capacitance from an AC point at 100 kHz in four states: driver off with the pad at 0 V and at iovdd, and driver on with c2p low (pad at 0 V) and with c2p high (pad at iovdd). The imaginary part of the pad source's current gives the capacitance, so the driver's conductance is not counted as charge. Each kit value (rise and fall) is matched against these states and against our Liberty's value within the pad class's 10 fF bound. A value within the bound of no state is reported as unexplained, with the nearest state and its difference.

A gate of each pad checks that every driver-on state shows the driver (pad conductance above 1 mS, the weakest seen being 3.8 mS on a 4 mA pad) and every driver-off state does not (below 1 uS, about 1 nS seen). The second method is a transient lock-in: a 10 mV sine at 1 GHz on the pad's DC level, with the driver on and c2p high, a 1 ps step, and the current's quadrature and in-phase parts over four whole periods after three periods of settling. It is compared with an AC point at the same frequency within the 10 fF bound. The comparison must be made at one frequency, because with the driver on the pad's capacitance falls above about 100 MHz: on TriOut16mA at typ_1p2V_3p3V_25C it is 305.97 fF at 100 kHz and 215.19 fF at 1 GHz (run 3a00be18a5b0), while the conductance moves by only 3%. The part of the pad's capacitance that sits behind the output transistors' channel is cut off by their resistance. The quasi-static value at 100 kHz is the one matched with the kit's. The lock-in itself is checked against a waveform of known conductance and capacitance in `measure::tests::lock_in_splits_conductance_from_capacitance`.

### Results at typ_1p2V_3p3V_25C

The audit of the six pads ran on this machine with six workers, from the unit runs in the table of the six pads above and the driver-state runs 81226b1740fd (TriOut4mA), 3a00be18a5b0 (TriOut16mA), 8a2f11fb32cc (TriOut30mA), a19cec518615 (InOut4mA), 3cf4db2a9690 (InOut16mA) and b84861350cdc (InOut30mA), which the short copy in doc/ names. Every gate passed. The first driver-state runs, 43d9448cc7ad, 46fa5cf97722, 6d9256c43690, 544d3558dc1b, 968dd0f0bad1 and f7d84f087e58, lacked the leakage job and gave the same capacitances.

| cell | driver off (our Liberty) | off, 0 V | off, iovdd | on, output low | on, output high | kit rise/fall | kit explained by |
|---|---|---|---|---|---|---|---|
| TriOut4mA | 110.15 | 119.91 | 121.77 | 128.72 | 153.75 | 167.32/159.10 | fall only: on, output high (+5.35 fF) |
| TriOut16mA | 159.96 | 169.07 | 178.06 | 204.29 | 305.97 | 242.99/239.13 | none |
| TriOut30mA | 218.12 | 226.42 | 243.73 | 292.46 | 483.57 | 330.92/332.42 | none |
| InOut4mA | 128.35 | 137.48 | 143.78 | 146.28 | 175.76 | 189.90/187.26 | none |
| InOut16mA | 178.15 | 186.63 | 200.07 | 221.86 | 327.98 | 264.23/266.01 | none |
| InOut30mA | 236.25 | 243.99 | 265.74 | 310.03 | 505.58 | 350.65/357.82 | none |

All values are in fF. The kit's values lie between our driver-on states on every pad, 35 to 48 fF above the output-low state on the 16 mA and 30 mA pads, so no single driver state explains them, and only the fall value of TriOut4mA falls within the bound of one. The kit's pad capacitance is therefore reported as unexplained. The lock-in and the AC point at 1 GHz agree within 0.01 fF on every pad. The audits of the other five corners in the release run of doc/release.md give the same picture: only 4 mA values ever match a state, always driver on with the output high (both values of both 4 mA pads at the two slow corners, the TriOut4mA fall value at the others), and no value of a 16 mA or 30 mA pad matches any state.

The 3,024 kit entries compared over the six pads give these medians against ours: data 6.4%, enable 8.1%, disable 9.1% and pad to core 5.8%. Only the pad to p2c cell_rise of the three bidirectional pads has entries beyond 25% (30 of 42 on each), the finding above. The tri-state arc rules hold on every pad, and sg13g2_IOPadAnalog is selected by its Liberty alone (inout pins, no enable in the netlist), which is a finding.

## Release

`ecpadwear release` runs the audit at each of the kit's six corners, so every selected pad is characterised and passes through every gate of ours there, and then the sign-off of each unit, `signoff run signoff/release.toml -D cell=CELL -D corner=CORNER`. The sign-off's [vars] reach only paths, so signoff/release.toml includes signoff/corners/CORNER.toml, which holds that corner's process, resistor section, supplies and temperature. With `--stress FILE` the release then ages every pad at every corner over the levels of `--level` (10 to 100 by default) through the same run as `ecpadwear run --stress`, with its device gates, level-shifter pre-run, fill, unseen-point and playback gates and derate table, and signs off each aged unit as CORNER_sLEVEL. signoff/corners/aged.sh writes the 60 aged corner files from the six fresh ones (the same process, supplies, temperature and resistor section, the aged Liberty, and an `unlike_kit` reason), a test holds the committed files to its output, and the release refuses to start while a corner file that it needs is missing. A unit is left out and named when it has no results (a level whose level shifter stops, or a pad whose run stopped), when a gate of ours missed, with the line of each missed gate, or when its sign-off's verdict is neither PASS nor OPEN. The output goes below build/release/ (summary.md, and the Liberty of each unit that stays in), and it is a release only when no unit is left out and signoff/pending holds no row.

One pool of `--jobs` workers serves every unit. The fresh units of a corner run one after another, each on every worker. The aged units of one pad at one corner run level by level, because each level's windows come from the level below, and as many pads are aged at once as the pool has workers, so that the serial steps of one pad (device gates, level shifters, small gate batches) leave no worker idle. A line as each unit ends gives the units done and still to run, beside each batch's progress in jobs.

The units run from the cache, so a stopped release goes on where it stopped. Each cache entry also records the ngspice seconds of the run that made it, so that a resumed release still states what its units cost. tests/release_resume.sh, which CI runs after the sign-off, starts a release of TriOut16mA at slow_1p08V_3p0V_125C at 100% of tests/cases/stress/levelup_stop.txt, stops it with SIGKILL once that level's four device currents are done, and runs it again: the second run must simulate exactly as many jobs as it adds cache entries, read at least the entries that the stopped run added, list the stopped LevelUp as a finding about the pad at that level, leave the unit out, remove the Liberty of that level that CI had written from stress/example.txt, and exit with 1. In the CI run of commit 402abfe (3563 s, on two cores shared with up to two other runs), the stopped run added 8 entries and the second run simulated 2 jobs, added 2 entries and read 332 from the cache.

### Release of the aged units at slow_1p08V_3p0V_125C and typ_1p2V_3p3V_25C

The summary of `ecpadwear release --stress stress/example.txt --corner slow_1p08V_3p0V_125C --corner typ_1p2V_3p3V_25C --jobs 8 --signoff-jobs 4` is doc/release.md at commit d420ae3: 132 units, the 12 fresh units and 120 aged ones. 131 units are in: every gate of ours passed on each, and each sign-off ended OPEN, failing only its logic check on the `tool:` row release-*:logic:*/liberty/pad. One was left out: InOut4mA at typ_1p2V_3p3V_25C, level 100%, whose disable end points at a 0.02 ns c2p_en slew differ by 0.3045 ps between 1 and 10 pF of load, over the 0.1 ps of the load premise, which then gated the arc. The run is no release, because signoff/pending still holds rows, among them release2:liberty:aged for the four corners not yet aged.

Since the premise chooses the run instead (Disable arcs, above), `ecpadwear release --stress stress/example.txt --cell sg13g2_IOPadInOut4mA --corner typ_1p2V_3p3V_25C --jobs 3` ran that pad again at that corner over all ten levels, so that its 100% level takes its windows from 90% as before. doc/release.md is its summary: all 11 units are in, and the unit at 100% (run 8daf43f5a088) names the 0.3045 ps that triggered its run at every load, 33 more jobs and 77 s of ngspice, beside 1178 s for the whole unit. Its first pass through the release simulated 2267 jobs from no cache on three workers in 4159 s of wall time, beside other runs on the machine's eight cores. It ran with the static gate level of the cross-check, and the second pass, whose summary is committed, simulated the 88 cross-check jobs that the ramp added and read the rest from the cache.

The aged units were first simulated by `ecpadwear run --stress stress/example.txt --level all`, one pad at one corner after another, in six clones of the repository with one worker each on six pinned cores. Two of them stopped at level 60% on the capacitance sweep that found no operating point (Pin capacitance, above) and, with the source-stepping rerun, ran again from their cache in two more clones, with TriOut30mA at typ in a third; from then until the end the machine ran up to nine simulations and a CI run on its eight cores. The release then read every job from the merged caches; it simulated only the 84 driver-state jobs of the audits, which `ecpadwear run` does not run.

| figure | value |
|---|---|
| units | 132: 6 pads by 2 corners, fresh and at ten levels |
| first runs, wall | 2 hours 40 minutes, from the start of the first clone to the end of the last |
| first runs, ngspice | 63870 s in all, as the cache entries recorded them: 6174 s for the 12 fresh units, 52014 s for the 120 aged units, 5682 s for the 12 ageing set-ups (thresholds, gate drives, level 0 and the fresh level shifters) |
| aged unit, ngspice | 427 s on average at slow_1p08V_3p0V_125C and 440 s at typ_1p2V_3p3V_25C; per unit in doc/release.md at commit d420ae3 |
| aged unit, wall on one worker | TriOut pads 134 to 492 s a level, InOut pads 329 to 783 s a level, from the times of the level reports; the six pinned cores were shared with a seventh run from 04:47 on, and InOut4mA and InOut30mA at typ_1p2V_3p3V_25C, which stopped and ran again, are not counted |
| release run from the cache, wall | 254 s on eight workers, most of it the 132 sign-off runs, four at a time |

At the mean of the two corners, a corner costs about 32000 s of ngspice: 26000 s for its 60 aged units, 2800 s for its six set-ups and 3100 s for its six fresh units, which a new build runs again. The four corners not yet aged (typ_1p5V_3p3V_25C, slow_1p35V_3p0V_125C, fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C) would then take about 128000 s, 35.5 core-hours: 17.7 hours on two cores and 4.4 hours on this machine's eight, plus the sign-off runs. That projection assumes that the other corners cost what these two cost; the fast corners' shorter edges may well make them cheaper, and no unit at them has been timed on the aged grid apart from InOut30mA at fast_1p65V_3p6V_m40C, 100% (Aged grid, above).

### The other four corners, in progress

Ageing typ_1p5V_3p3V_25C, slow_1p35V_3p0V_125C, fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C began with `ecpadwear release --stress stress/example.txt` over the four corners on eight workers. It ran the 24 fresh units and 26 aged ones in its first 110 minutes, while its process grew to 21.6 GB and the machine stalled in page reclaim: ngspice kept every circuit that a worker had loaded (Decks and sessions, above). It was stopped and run again from the cache after that was mended. The aged InOut16mA at both fast corners then stopped on the c2p capacitance sweep, which the source-stepping rerun did not save (Pin capacitance, above) until it also raised the DC iteration limit.

To give the supply study (doc/ageing.md) its corners first, the two 16 mA pads ran ahead: `ecpadwear release --stress stress/example.txt --cell sg13g2_IOPadTriOut16mA --cell sg13g2_IOPadInOut16mA` over typ_1p5V_3p3V_25C and slow_1p35V_3p0V_125C (4 workers, 4012 s wall with up to seven other simulations on the machine), and over the fast corners from the cache of `ecpadwear run --stress stress/example.txt --level all` in clones of one to four workers each. All 88 units are in, each with every gate of ours passed and its sign-off OPEN only on the `tool:` row release-*:logic:*/liberty/pad. Their cost, from the cache entries as the two release summaries state it:

| corner | fresh units, ngspice s | 20 aged units, ngspice s | ageing set-up, ngspice s | aged unit, mean |
|---|---|---|---|---|
| slow_1p35V_3p0V_125C | 1693 | 11381 | 1636 | 569 s |
| typ_1p5V_3p3V_25C | 734 | 9931 | 752 | 497 s |
| fast_1p32V_3p6V_m40C | 1155 | 12621 | 1068 | 631 s |
| fast_1p65V_3p6V_m40C | 1209 | 12381 | 1094 | 619 s |

The fast corners are not the cheaper ones: an aged 16 mA unit took 631 and 619 s of ngspice there against 569 s at slow_1p35V_3p0V_125C. lib/fast_1p65V_3p6V_m40C_s100/ holds the aged InOut30mA at 100% (run e4e06bc7febd), from `ecpadwear run --stress stress/example.txt --level all` in a clone with every gate of ours passed; no release has read it yet, and its fresh unit there is the committed lib/fast_1p65V_3p6V_m40C/ file to the byte. The other four pads at these corners (160 aged units, among them that one) were running in further clones, one pad at a corner after another, when this was written; their units and the release over all 396 are not done, and neither the whole release's cost nor its time on two cores is stated yet.

The release of release 1 (36 fresh units at six corners, all in) is the summary committed with doc/release.md at commit 1489ff3.
