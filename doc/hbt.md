# HBT current-mode cells

The kit ships no cell built on its npn13G2 HBT, so we design three small current-mode (CML) cells of our own. All three share one core: an npn13G2 pair at Nx = 1 steers a tail current between two rppd loads tied to vdd, and an lv nMOS tail copies the reference current that flows into ib. The cells run on the core supply vdd alone. Their netlists are cells/hbt/CELL.sp, each with a Verilog view beside it.

| cell | inputs | outputs | circuit |
|---|---|---|---|
| cml_buffer | a, a_n (CML) | z, z_n (CML) | the core |
| cml_to_cmos | a, a_n (CML) | y (CMOS) | the core, an lv nMOS differential stage on resistor loads with its own tail, a second nMOS pair on pMOS diodes whose mirrored currents restore a full swing, and an inverter to y |
| cmos_to_cml | a (CMOS) | z, z_n (CML) | two inverters make a and its complement, which steer the core |

Every cell also has ib (50 uA sunk into the cell from a fixture source), vdd and vss. A CML pin switches with its complement, and z is a & !a_n in each view.

## Sizes

| instance | device | size | reason |
|---|---|---|---|
| xpair_a, xpair_a_n | npn13G2 | Nx = 1 | 300 uA is a tenth of the model's 3 mA limit at Nx = 1 |
| xload_z, xload_z_n (xload_out, xload_out_n in cml_to_cmos) | rppd | w = 1 um, l = 3.6 um | about 995 ohm at res_typ and 25 C, so 300 uA gives the 300 mV design swing at typ_1p2V_3p3V_25C |
| xreference | sg13_lv_nmos | w = 24 um, l = 1 um | the diode of the 50 uA reference |
| xtail | sg13_lv_nmos | w = 24 um, l = 1 um, m = 6 | six copies of the diode for 300 uA, wide enough to keep its Vdsat below 0.2 V at 125 C |
| xreference_degeneration, xtail_degeneration | rppd | w = 1 um, l = 3.6 um, m = 1 and 6 | 51 mV under both sides of the mirror |
| xtail_mos, xtail_mos_degeneration (cml_to_cmos) | sg13_lv_nmos, rppd | as the reference, m = 1 | a 50 uA copy for the MOS stage |
| xinput_out, xinput_out_n (cml_to_cmos) | sg13_lv_nmos | w = 1.25 um, l = 0.13 um | short and narrow, for the most room before the conducting input leaves saturation |
| xload_stage, xload_stage_n (cml_to_cmos) | rhigh | w = 0.5 um, l = 2.8 um | a stage swing of 0.42 to 0.49 V; rhigh moves less over the corners than rppd |
| xtail_second, xtail_second_degeneration (cml_to_cmos) | sg13_lv_nmos, rppd | as the reference, m = 1 | a 50 uA copy for the restoring stage, gated as a tail |
| xsecond_down, xsecond_up (cml_to_cmos) | sg13_lv_nmos | w = 2.5 um, l = 0.13 um | the narrowest pair that keeps xtail_second 50 mV above its Vdsat at slow_1p08V_3p0V_125C (1.5 um left 22 mV) |
| xdiode_down, xdiode_up (cml_to_cmos) | sg13_lv_pmos | w = 2 um, l = 0.13 um | 1.5 um was faster but took the second tail's headroom to 30 mV, 4 um was slower |
| xcopy_up (cml_to_cmos) | sg13_lv_pmos | w = 4 um | 2:1 of its diode, for more pull-up at no static cost, since it carries nothing at rest |
| xcopy_down, xmirror, xpull_down (cml_to_cmos) | lv pMOS, lv nMOS, lv nMOS | 2 um, 0.5 um and 1.5 um | 1:1 into a 1:3 nMOS mirror: a strong pull-down while the branch that flows at rest stays near 50 uA |
| driving inverter (cml_to_cmos) | lv nMOS, lv pMOS | 1.48/0.13 um, 2.24/0.13 um | drives y |
| input inverters (cmos_to_cml) | lv nMOS, lv pMOS | 0.74/0.13 um, 1.12/0.13 um | the size of sg13g2_inv_1; each base draws about 0.4 uA |

A tail whose lv nMOS ran at l = 0.5 um without degeneration moved its current by 15% between the two typical supplies, and the swing at slow_1p35V_3p0V_125C reached +21.8% of the design. l = 1 um with 51 mV of degeneration on both sides of the mirror brings the supply's effect down to 8%. More degeneration would take the tail's headroom at slow_1p08V_3p0V_125C below its 50 mV. The rest of the swing's spread follows the rppd corner, which a fixed reference cannot cancel.

The first cml_to_cmos put its MOS stage on a pMOS mirror. Its output-side input falls into triode whenever it pulls the stage low (Vds 0.042 V against a Vdsat of 0.246 V at typ_1p2V_3p3V_25C, and the same at every corner), as any mirror-loaded stage that swings to a rail does, so it missed the gate below. The stage therefore sits on resistor loads and swings only about half a volt below vdd.

A skewed inverter (nMOS 0.15/5 um, pMOS 16/0.13 um) first restored that swing. It switched only 71 mV above the stage's low level at fast_1p32V_3p6V_m40C, and its weak nMOS made y rise in 3.7 ns at typ_1p2V_3p3V_25C and 6.7 ns at slow_1p08V_3p0V_125C with 20 fF on y. A second nMOS pair on pMOS diodes replaced it. Each diode's current is copied onto the restored node, one side pulling it up directly and the other through an nMOS mirror pulling it down, so it switches where the two copies balance, near the middle of the stage's swing. With 0.1 ns input edges and 20 fF on y it rises in 302 ps and falls in 329 ps at typ_1p2V_3p3V_25C (338 and 374 ps at slow_1p08V_3p0V_125C), and its switching point lies 185 to 275 mV from either level of the stage at every corner, from standalone decks that are not kept. It costs up to 96 uA more at typ. The conducting device of the second pair works in triode on its diode, like a switch, and the gate does not read it. Its tail stays in saturation and is gated.

## Operating point

`ecpadwear hbt` runs each cell's DC operating point at both input states at the kit's six corners, with cornerHBT.lib at hbt_typ, hbt_wcs or hbt_bcs beside the MOS and resistor sections of the corner. A CML input is driven by two cml_buffer stages, so it sits at a buffer's own levels, and the CMOS input of cmos_to_cml by a source at either rail. The gate reads the devices by their instance names (xpair, xtail, xinput) and fails a cell whose netlist lacks them.

| gate | bound |
|---|---|
| the conducting HBT's Vce | at least 0.3 V |
| the conducting HBT's Ic | within the model's stated range, 3 mA per unit of Nx, read from the header of sg13g2_hbt_mod.lib |
| every tail's Vds | at least 50 mV above its Vdsat (the PSP instance's vdss) |
| the conducting input of cml_to_cmos's MOS stage | Vds at least its Vdsat |
| a CML output's swing | within 20% of the 300 mV design, with the sense of the state |
| y | within 10% of vdd of the rail the state sets |
| the pair's swing by hand | within 2% of the conducting HBT's collector current times its load, run alone at that current at the corner |

Every cell passes every gate at all six corners, in runs cd7577045369 (typ_1p2V_3p3V_25C), dea560daf1aa (typ_1p5V_3p3V_25C), 2f6f45283023 (slow_1p08V_3p0V_125C), c5935b4f5853 (slow_1p35V_3p0V_125C), aa5906614469 (fast_1p32V_3p6V_m40C) and e9229c8f81d9 (fast_1p65V_3p6V_m40C). The worst figure of each gate:

| gate | worst figure | corner |
|---|---|---|
| HBT Vce | 0.403 V (cml_buffer, cml_to_cmos) | slow_1p35V_3p0V_125C |
| HBT Ic | 336.4 uA against 3 mA | fast_1p65V_3p6V_m40C |
| HBT tail headroom | 80 mV (cmos_to_cml) | slow_1p08V_3p0V_125C |
| MOS tail headroom | 61 mV (xtail_second of cml_to_cmos) | slow_1p08V_3p0V_125C |
| MOS input in saturation | Vds 0.288 V against Vdsat 0.243 V | typ_1p2V_3p3V_25C |
| CML swing | 279.1 mV (-7.0%) and 350.0 mV (+16.7%) | fast_1p32V_3p6V_m40C, slow_1p35V_3p0V_125C |
| y | at 0.000 V and at vdd | every corner |
| swing by hand | within 0.1 mV of the collector current through the load alone | every corner |

The lowest Vce, 0.403 V at slow_1p35V_3p0V_125C where the swing is largest, sits at the lower edge of the range over which the model was measured (0.4 to 2 V in its header), although well above the 0.3 V gate. The restoring stage's margin is not gated.

## Characterisation

`ecpadwear hbt --characterise` characterises every cell that passed its operating point at each corner given, and writes build/lib/CORNER/ecpadwear_hbt.lib with the three cells and build/reports/hbt/CORNER.md. CI runs it at typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C. lib/typ_1p2V_3p3V_25C/ecpadwear_hbt.lib is the typical library of run c0948551c351.

- **Inputs.** A CML input is driven by two complementary straight ramps between cml_buffer's own output levels at the corner (0.9002 to 1.2000 V at typ, 0.7533 to 1.0799 V at slow), a CMOS input by one ramp between the rails. A slew of the table is the ramp's time from 20% to 80%.
- **Edges.** Each grid point runs two transients, the input rising and then falling, each from the operating point of the state it leaves. All loads of one slew run from one deck, and every output carries the load.
- **Figures.** A delay runs from the crossing of a and a_n (or 50% of vdd at a CMOS input) to each output pin's own 50% level, and a transition is 20% to 80% of the pin's own swing, as in the kit's standard cells. Both levels of a pin are its operating points in the two states. The output must start within 1% of its swing of the old level and end within 3% of the new one.
- **Liberty.** Both legs of a pair are pins with their own arcs and senses (a to z positive_unate, a_n to z negative_unate, and so on), and the functions name both pins of the pair (z = "a & !a_n"). The comment gives each CML pin's levels, the 50 uA into ib and that the HBTs are neither aged nor dosed. ib is an input with its direction alone. The area is 0 because no layout is drawn.

The crossing of z and z_n is not a Liberty threshold. The sign-off, like any timer, measures each pin at its own 50% level, and the two legs of a pair cross theirs apart. In cml_buffer at typ with 20 fF on each leg and a 20 ps slew, z rises through its middle 9.6 ps after the input's crossing and z_n falls through it 16.8 ps after (a standalone deck, not kept, which the sign-off's own run matched within 0.3 ps). No single time meets both legs within the sign-off's 2 ps, so the tables hold each leg's own figure, and the report gives the pair's crossing at one point beside them.

### Grids

Each cell has a grid of its own at each corner, in cells/hbt/grids.toml. The slews span the edges that the cells themselves produce into their loads, up to 0.32 ns on a CML input and 0.64 ns on a CMOS input. The loads run from 5 fF, below one CML input (about 7 fF), to 100 fF of wire, and from a standard cell's input (2 fF) on y. Every grid starts from 13 slews by 9 loads.

A CML output's transition is far from linear in either axis. At the crossing both bases sit half a swing below the high level, so the common emitter drops by about 100 mV and recovers after it. The recovery charges the tail's 144 um mirror device through the conducting HBT, which drives the falling leg with more than the tail current. cmos_to_cml's bases swing between the rails, so its common emitter drops further, from 0.371 to 0.144 V at typ_1p2V_3p3V_25C with an input ramp of 0.18 ns from 10% to 90% and 6.25 fF, and its rising leg pauses while the emitter recovers. At light loads the pause lies between 74% and 95% of the swing, lower at the fast corners and for fast inputs. Where it lies at a threshold, the transition steps between two values. At the same corner and ramp, z's 10% to 90% transition is 55.5 ps at 6.25 fF and 88.8 ps at 8.1 fF, while its 20% to 80% one moves from 30.8 to 32.3 ps. These figures come from standalone decks at 5 to 9 fF and 0.05 to 0.35 ns, which are not kept.

`ecpadwear hbt --characterise --midpoints --refine 5 --write-grids cells/hbt/grids.toml` made the grids. It runs every midpoint of the grid: the centre of each cell and the middle of each edge in both axes. A midpoint past the 5% or 2 ps bound fails the cell, as an unseen point does. The grid's own runs take a largest step of 5 ps, and every direct run that judges a table (midpoint, unseen or gated point) takes 0.5 ps. At 5 ps a direct figure can lie up to a ninth of the bound from its converged value, which would let a table pass that misses by less. Against runs at 0.25 ps, 0.5 ps moved every midpoint figure of the three cells by at most 0.046 ps at typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C, 0.015 of the bound (runs 7d9caca9b63a and 77b20d544741 against runs 405102799fdb and a52a7ca5113a of a copy built at 0.25 ps, not kept), and cml_buffer's worst midpoint at fast_1p65V_3p6V_m40C reads 0.97 of the bound at both steps (run 937df4589eaa, and run 1fa906d95e4f of the copy with that point gated). Each round cuts the intervals whose midpoints miss into thirds, so a centre that missed stays the centre of a cell of the finer grid. A missed centre cuts each axis whose share of its error, taken from the edges' midpoints around it, exceeds a third of the bound. A round that leaves as many midpoint entries past the bound as the grid before it, or more, cuts across a step, so the grid before it is kept.

| corner | run | cml_buffer | cml_to_cmos | cmos_to_cml | worst midpoint of the cells kept (share of bound) |
|---|---|---|---|---|---|
| typ_1p2V_3p3V_25C | 7d9caca9b63a | 27 by 17 | 13 by 9 | 21 by 13 | 0.85, cmos_to_cml z rise_transition at 0.07 ns and 12.5 fF |
| typ_1p5V_3p3V_25C | fbb97f44654c | 27 by 17 | 13 by 9 | 27 by 17, left out | 0.91, cml_buffer z fall_transition at 0.0175 ns and 25 fF |
| slow_1p08V_3p0V_125C | 77b20d544741 | 25 by 15 | 13 by 9 | 13 by 9 | 0.90, cml_buffer z_n fall_transition at 0.035 ns and 50 fF |
| slow_1p35V_3p0V_125C | 49f3cb098b15 | 27 by 15 | 13 by 9 | 19 by 13 | 0.87, cmos_to_cml z rise_transition at 0.07 ns and 7.5 fF |
| fast_1p32V_3p6V_m40C | c451edb42ed0 | 27 by 19 | 13 by 9 | 27 by 17, left out | 0.91, cml_buffer z_n fall_transition at 0.05 ns and 70 fF |
| fast_1p65V_3p6V_m40C | 937df4589eaa | 27 by 21 | 13 by 9 | 13 by 9, left out | 0.97, cml_buffer z_n fall_transition at 0.05 ns and 70 fF |

cmos_to_cml is left out at three corners, where its rising legs step at the 80% level at loads below about 9 fF:

| corner | midpoint entries past the bound | worst |
|---|---|---|
| typ_1p5V_3p3V_25C | 28 of 10320 | z rise_transition at 0.0567 ns and 5 fF, 32.13 ps by the table against 41.67 ps, 4.58 of the bound |
| fast_1p32V_3p6V_m40C | 27 of 10320 | z_n rise_transition at 0.2133 ns and 5.4 fF, 29.36 ps against 37.72 ps, 4.18 of the bound |
| fast_1p65V_3p6V_m40C | 50 of 2464 | z_n rise_transition at 0.4 ns and 5 fF, 32.75 ps against 19.10 ps, 6.82 of the bound |

At fast_1p65V_3p6V_m40C its falling legs miss as well, between 45 and 100 fF (up to 4.92 of the bound, z_n fall_transition at 0.1 ns and 87.5 fF). There the first round left more entries past the bound than the first grid (59 against 50), most of them on the rising legs' step, so the first grid was kept, and whether further rounds would hold the falling legs was not run. A base drive of limited swing might keep the dip as small as cml_buffer's, and is not tried yet.

CI runs the grids without their midpoints. Besides the four unseen points of each cell, drawn off the grid in both axes with the last in the last interval, it runs the points of cells/hbt/gated_points.txt, where an earlier grid missed the bound. Each must lie off the grid, and a cell that misses one is left out. At typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C every gated point lies within 0.33 of the bound, and the worst unseen point is cmos_to_cml's z fall_transition at slow_1p08V_3p0V_125C, 0.40 of it (runs c0948551c351 and 5a7c1524fadd).

### Capacitance and static power

- **Capacitance.** Each input's rise and fall capacitance is the charge that its source delivers over its edge, less its static base current, divided by the swing, in the transient at the grid's middle slew and lightest load. The second method integrates one AC point per DC level over the swing in 10 mV steps, with a CML pair's complement moving the other way in DC and in AC.
- **The AC frequency.** Below about 30 MHz a CML input carries the pair's thermal response. In cml_buffer at slow_1p08V_3p0V_125C at mid-swing the capacitance is 17.6 fF at 1 MHz and 14.3 fF from 100 MHz to 1 GHz (a standalone AC sweep, not kept), and no edge of the tables sees the slow part. The CML class is therefore taken at 300 MHz. A CMOS input's charge includes its inverter's Miller charge, which needs the quasi-static point, so that class is taken at 1 MHz. At 300 MHz the CMOS input of cmos_to_cml read 3.37 fF against 3.75 fF by charge (a trial run of the command at that frequency, not kept).
- **Bounds.** The CML class is held to 1 fF and the CMOS class to 0.5 fF. The methods differ by 0.22 to 0.42 fF on the CML inputs and by 0.02 to 0.04 fF on the CMOS input (table below). A CML input carries about 7 to 8 fF and a CMOS input about 3.6 fF, so either bound catches a factor of 2 or a measurement on the other class's pin.
- **Static power.** leakage_power per input state is what vdd, which also feeds the 50 uA reference into ib, and the input sources deliver, from DC operating points with the inputs at their levels. A CML cell draws it in every state. The sign-off compares it within its factor of 1.35.

| corner, run | cell | pin | charge, rise and fall (fF) | AC (fF) |
|---|---|---|---|---|
| typ_1p2V_3p3V_25C, c0948551c351 | cml_buffer | a, a_n | 6.828, 6.785 | 7.052 |
| | cml_to_cmos | a, a_n | 6.764, 6.731 | 7.000 |
| | cmos_to_cml | a | 3.777, 3.774 | 3.750 |
| slow_1p08V_3p0V_125C, 5a7c1524fadd | cml_buffer | a, a_n | 7.990, 7.954 | 8.361 |
| | cml_to_cmos | a | 7.909, 7.881 | 8.296 |
| | cml_to_cmos | a_n | 7.911, 7.881 | 8.297 |
| | cmos_to_cml | a | 3.592, 3.588 | 3.556 |

| corner | cml_buffer | cml_to_cmos, y high and low | cmos_to_cml |
|---|---|---|---|
| typ_1p2V_3p3V_25C | 422.1 uW | 598.6 and 546.1 uW | 422.1 uW |
| slow_1p08V_3p0V_125C | 375.6 uW | 523.7 and 486.1 uW | 375.4 uW |

### Checks by hand

The swing is held by hand at every corner (the operating point above). A delay or transition is held against synthetic legs of known shape in `measure::switching_tests::own_edge_gives_the_delay_and_transition_of_a_known_leg`, which catches a factor of 2 and an exchanged leg, and the charge against a known pulse in `edge_charge_leaves_the_static_current_out`. The Verilog views give each arc's delay as the typical table's entry at a point that their comment names, checked by `tests/hbt.rs`. cmos_to_cml's point, 0.24 ns and 20 fF, also lies inside the slow tables' range, which the sign-off requires of every Verilog delay.

### Sign-off

signoff/hbt.toml runs once per corner (`-D corner=NAME`). Each run includes signoff/hbt/CORNER.toml (the corner with its `hbt` key, and the CML-swap fault at slow) and signoff/hbt/CORNER.levels.toml, which `ecpadwear hbt --write-levels signoff/hbt` writes from the operating point: each CML input's drive levels and `legal = "(a ^ a_n)"`, and each CML output's highest 0 and lowest 1, a tenth of its swing inside its own levels. `tests/hbt.rs` runs the operating point at all six corners and checks every levels file against it. The ib fixture is a 50 uA source from vdd. signoff/hbt.limits.toml holds the kind and kit as signoff/pads.limits.toml does. The shared lock holds no copy of it yet, and the sign-off notes that its limits are its own.

The fault tests/faults/cml_pair_swapped.patch exchanges the collectors of cml_buffer's pair on a copy. The sign-off's logic check fails it on z's value against the function, and the fault passes. Both corners end SIGNOFF PASS.

### The other four corners

The refining runs of the table under Grids characterised the cells at the other four corners, and `signoff run signoff/hbt.toml -D corner=NAME` signed off each corner's library from them outside CI. Their libraries are not committed.

| corner | cells in the library | sign-off |
|---|---|---|
| typ_1p5V_3p3V_25C | cml_buffer, cml_to_cmos | SIGNOFF FAIL on the liberty check alone, which finds no cmos_to_cml; 80 arcs items pass |
| slow_1p35V_3p0V_125C | all three | SIGNOFF PASS, 75 arcs items |
| fast_1p32V_3p6V_m40C | cml_buffer, cml_to_cmos | SIGNOFF FAIL on the liberty check alone; 56 arcs items pass |
| fast_1p65V_3p6V_m40C | cml_buffer, cml_to_cmos | SIGNOFF FAIL on the liberty check alone; 56 arcs items pass |

### Cost

CI's command, `ecpadwear hbt --corner typ_1p2V_3p3V_25C --corner slow_1p08V_3p0V_125C --characterise --jobs 2`, took 121 s from an empty build folder on two cores (taskset), with its operating points and with the direct runs at 0.5 ps. In a clean clone of commit 0bbf3cf run by `.ci/run`, with every run at 5 ps and two gated points fewer, that step took 163 s, and the operating point at all six corners 7 s.

## Not built yet

cmos_to_cml at typ_1p5V_3p3V_25C, fast_1p32V_3p6V_m40C and fast_1p65V_3p6V_m40C, the aged and dosed cells and the CML path. signoff/pending lists them.
