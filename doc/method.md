# Characterisation method

We characterise each pad from the kit's transistor netlist in ngspice 45, driven through libngspice. A unit is one cell at one corner. The command `ecpadwear run` builds the unit's netlist, runs every grid point, writes the Liberty and then runs our own gates on the same unit, so that no unit's Liberty is written without its checks.

## Netlist

The netlist of a unit is the cell's subcircuit hierarchy from the kit's sg13g2_io.spi, with every dantenna and dpantenna instance replaced by a copy of the kit's diode models without the soft-breakdown coefficient `nbv`. The kit's own diodes stop ngspice 45 with "timestep too small" near zero bias. The copy is generated at run time from the kit's diodes.lib and renamed (dantenna_nonbv, darea_nonbv and so on), because the sign-off loads the kit's dio section into the same deck. Its reverse current and AC capacitance are compared with the kit's at 0.5, 1.65 and 3.3 V reverse bias in tests/diodes.rs, within 1%. The file is written to build/netlists/CORNER/CELL.sp, and the sign-off is handed the same file through its `netlist` key.

## Decks and sessions

Decks are templates in decks/, each with a title line. They load the kit's `mos`, `res` sections of cornerMOSlv.lib, cornerMOShv.lib and cornerRES.lib for the corner (typ: mos_tt, res_typ; slow: mos_ss, res_wcs; fast: mos_ff, res_bcs), which are the sections the sign-off loads. Supplies and temperature come from the kit Liberty header of the corner (voltage_map vdd and iovdd, operating_conditions temperature).

Each worker opens its own copy of libngspice.so under build/run/worker-N, with its own copies of the kit's OSDI modules and its .spiceinit, which is sourced explicitly. A worker loads a deck once and then runs each grid point with `alter` on the input PWL and the load capacitor. ngspice runs with `set num_threads=1`, so each run uses one core. Any ngspice error line, "timestep too small", an aborted analysis or a missing crossing fails the job, and the command exits non-zero naming the deck, which is kept as failed-LABEL.sp in the worker's folder with its commands in a .control block.

Two hazards of the shared library are handled in src/session.rs:

- A library copy is never closed, because its OpenMP threads outlive `dlclose` and crash. A reopened session gets a fresh copy.
- ngspice 45 crashes in `dlsym` when a second library copy loads an OSDI file that another copy has loaded, so each copy gets its own OSDI files.

## Data path

c2p ramps linearly with c2p_en held high and the load capacitor on pad. The ramp spans the full vdd swing in slew/0.8, because index_1 is the 10% to 90% input transition. One transient carries both edges, rising first and falling after a settling window. The window is the ramp plus three times the slowest delay plus transition that the kit's table expects at that point, plus 1 ns. Before each edge the pad must sit within 1% of its rail, so a window that is too short fails the job and never gives a wrong value. The time step is at most 10 ps.

| figure | start | end |
|---|---|---|
| cell_rise, cell_fall | c2p at 50% of vdd | pad at 50% of iovdd, same direction |
| rise_transition, fall_transition | pad at 10% (90%) of iovdd | pad at 90% (10%) of iovdd |

Thresholds and slew derate are read from the kit header. The grid is the kit's own for the arc (seven slews from 0.02 to 2.5 ns by six loads from 1 to 10 pF), so the kit comparison needs no interpolation.

## Core pin capacitance

The capacitance of c2p and c2p_en is the charge drawn from the pin's source over a full-swing ramp of 100 ps, divided by vdd, integrated over a 10 ns window for each edge (rise and fall separately). c2p is measured with c2p_en high and c2p_en with c2p low.

The second method is the small-signal capacitance from an AC analysis at 100 kHz, at DC levels from 0 to vdd in 10 mV steps, integrated over the swing by the trapezoid rule. At that frequency every internal node follows the pin, so the integral is the quasi-static charge over swing. The 10 mV step resolves the narrow high-gain region where the first gate switches.

The bound between the two is 2 fF for the core-input class (c2p, c2p_en). The two methods differ by the charge that is not quasi-static: the first gates switch within the 100 ps ramp rather than at the DC level, and the window includes their gate leakage. In run fd97b9753ee4 these differ by 0.44 fF (c2p) and 0.61 fF (c2p_en). The bound must still catch a measurement on the wrong pin or the wrong edge. c2p and c2p_en differ by about 6 fF, and their rise and fall values by up to 0.9 fF, so 2 fF lies between what the methods disagree by and what a wrong set-up moves.

## Logic and three-state

Four operating points with a 10 kΩ pull on pad check the function and three-state condition that the Liberty states (`function : "c2p"`, `three_state : "c2p_en'"`). With c2p_en high the pad must follow c2p against the pull, within 10% of a rail. With c2p_en low it must follow the pull to each rail. The sign-off's own logic check cannot show this for these pads (see signoff/pending).

## Gates

| gate | bound | source of the bound |
|---|---|---|
| kit median: median of the absolute relative error of our delay and transition entries against the kit's, same indices | 25% | specification, plain netlists |
| unseen points: bilinear interpolation of each table against a direct run at off-grid points (seed 20261219, four points, the last in the last interval of both axes) | 5% or 2 ps, whichever is larger | specification |
| core pin capacitance: charge over swing against the AC integral | 2 fF | above |
| logic: function and three-state condition | within 10% of a rail | sign-off's rule for outputs |

A missed kit median, unseen point or logic check leaves the arc out of the written Liberty, and the command exits with 1.

## Cache

Each job's measured figures are cached under build/cache. The key is the SHA-256 of the deck with every generated include put in place (the netlist with its diode copy), the alters and analysis lines, the measurement's definition (kind, edge times, thresholds, vectors), a digest of the libngspice binary, a digest of every file of the kit's ngspice models folder and .spiceinit, and a digest of the measurement source code. A changed netlist, threshold or measurement routine therefore misses the cache.

## Results of run fd97b9753ee4

sg13g2_IOPadTriOut16mA at typ_1p2V_3p3V_25C, 51 jobs and 294 analyses, 110.8 s of ngspice time in 55.8 s wall on two workers.

| figure | value |
|---|---|
| kit median, delays and transitions | 7.6% |
| cell_rise, cell_fall median against the kit | 9.2%, 10.7% (ours faster at every point) |
| rise_transition, fall_transition median against the kit | 5.5%, 5.0% |
| worst unseen point per table | cell_rise -0.27%, rise_transition +0.16%, cell_fall -0.16%, fall_transition +0.29% |
| c2p capacitance, rise/fall/AC | 33.39/33.14/33.57 fF (the kit gives 27.51/27.36 fF) |
| c2p_en capacitance, rise/fall/AC | 26.61/27.52/27.21 fF |
