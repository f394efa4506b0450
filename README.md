# ecpadwear

ecpadwear characterises the output-enabled pads of the IHP SG13G2 IO library (sg13g2_io) in ngspice and writes Liberty for them: the c2p to pad arc, the c2p_en enable and disable arcs, the pad to p2c arc of the bidirectional pads, and the capacitance of c2p, c2p_en and pad (driver off). Every table it writes comes from its own ngspice runs on the kit's transistor netlists, and each unit is compared with the kit's own tables, with direct runs between grid points and with a second simulation or measurement method. Where the kit disagrees, the unit report lists it as a finding. For ageing, it writes aged Liberty of the same pads at the levels of a BTI stress file, from netlists in which every transistor carries its type's threshold shift and mobility loss. It also writes a derate table per cell and corner, the change of every table from fresh at each grid point, played back in ngspice, and times a small pad ring in OpenSTA from the fresh and aged Liberty and from SDF, against the same ring in ngspice.

## Set-up and use

On a machine of the project's kind (ngspice 45 with libngspice, OpenSTA, Yosys, the IHP kit under `$PDK_ROOT`, Rust), two commands do everything:

```
cargo run --release --locked          # characterise the embedded default: sg13g2_IOPadTriOut16mA at typ_1p2V_3p3V_25C
cargo test --release --locked         # the tests
```

The first command writes, below `build/`:

| path | contents |
|---|---|
| build/netlists/CORNER/CELL.sp | the cell's netlist with the antenna diodes substituted, as simulated and as handed to the sign-off |
| build/lib/CORNER/CELL.lib | our Liberty |
| build/reports/CORNER/CELL.txt | per arc class: kit comparison with histograms and unseen points; the disable cross-check, capacitance, logic and limits; findings on the kit; every gate |
| build/cache/ | measured figures of finished runs, keyed by the SHA-256 of what ngspice received |
| build/run/worker-N/ | each worker's library copy, its log and the deck of a failed run |

`ecpadwear run --cell NAME --corner NAME --stress FILE --level LEVELS` characterises a pad after bias stress. The stress file is a plain table, one row per level (the duty cycle, 0 to 100% in steps of 10) and device type (lv_nmos, lv_pmos, hv_nmos, hv_pmos), with the threshold shift in V and the mobility ratio aged over fresh; stress/example.txt is an example input, not a measured ageing model. LEVELS is a list such as 50,100 or `all`. The command first runs the fresh unit (from the cache where it has run), measures each type's threshold and lowest gate drive in the cell, and refuses a shift that leaves less than 0.1 V of overdrive, naming the file and line. It then checks that the aged wrappers at level 0 reproduce the fresh unit. For each level it writes build/netlists/CORNER_sLEVEL/CELL.sp, reads each type's shift back from it, compares each type's current with the kit's device aged through delvto, and runs the cell's level shifters alone. A level whose shifter does not switch within 10 times its fresh delay is a finding about the pad and is not characterised. Otherwise it runs the aged unit on the aged grid: the data and enable arcs at the first, middle and last slew and load, with every other entry filled from the fresh unit and the change measured there, and the disable and pad to p2c arcs at every slew and point as in a fresh unit. One filled point per cell of the subset is run directly and must lie within 5% or 2 ps (the fill gate), and an arc that misses it, or whose unseen points use more than half of their bound, runs again on the full grid once. `--aged-grid full` runs every grid point. It writes build/lib/CORNER_sLEVEL/CELL.lib, whose name, operating conditions and comment state the supplies, the stress file's digest, the level and the indices run, and a report with aged over fresh at the corners of every table and the arcs that aged faster than fresh. Each level's windows are sized from the tables of the level run before it.

After the levels, the command writes build/reports/derate/CORNER/CELL.csv, the change of every Liberty table from fresh at each grid point (a ratio aged over fresh where every fresh entry exceeds 20 ps, else a shift in ns), and a summary CELL.md beside it with each table's spread, the square-law prediction beside the simulated slowdown, and the findings per level. Each level's table is applied to the fresh tables at the aged unit's unseen points and must meet its direct runs within 5% or 2 ps, or it is left out. The command exits with 1 when a gate is missed or a level is not characterised. doc/derate/ holds the summaries of both 16 mA pads at slow_1p08V_3p0V_125C over all ten levels, and doc/ageing.md what they mean for a board.

`ecpadwear run --cell NAME --corner NAME --dose FILE` characterises a pad after a total ionising dose. The dose file has the stress file's form, one row per dose in krad(SiO2) and device type, with a signed threshold shift: a positive one weakens the device as in the stress file, and a negative one, from holes trapped in the oxide, strengthens it. Dose 0 must be fresh, the doses must rise down the file, |dvth| may reach 0.3 V and the ratio lies in [0.5, 1]; stress/example_dose.txt is an example input, not a measured radiation model. `--dose-at 300` (or a list, or `all`, the default) narrows the doses, and `--combined 100:1000` with both files runs a combined point, where each type takes the sum of the two shifts and the product of the two ratios. BTI and dose interact in silicon, so that sum is an assumption, which the Liberty header and the report state with both files' SHA-256. The HBTs are not shifted by a dose. A dose or combined unit is named CORNER_dDOSE or CORNER_sLEVEL_dDOSE and runs as an aged unit does, its arcs that come out faster than fresh listed as findings. The overdrive guard also refuses a negative summed shift that leaves a device less than 0.1 V of |Vth|, naming both files and lines. The device-current gate of every unit, BTI levels included, runs each type's dvth alone and its ratio alone against the delvto route, because the two can cancel: the dvth part must fall for a positive dvth and rise for a negative one, the ratio part must fall for a ratio below 1, each within a tenth of the route's change. Each dose and combined unit also measures the disabled pad's current with c2p_en low and the pad held at iovdd and at 0 V against fresh, and holds the iovdd figure against a second route, the drop across a series resistor in a transient that must settle, within a tenth. `--gates-only` writes each point's netlist and runs its read-back and device-current gates alone. The derate tables of the doses and of the combined points are written beside the levels' as CELL_dose.csv and CELL_combined.csv. `ecpadwear dose-note --dose FILE` writes build/reports/dose_CORNER.md from build/lib, every arc against dose at 0.1 ns, 1 pF and at 2.5 ns, 10 pF, the arcs that get faster, the leakage, and with `--stress FILE --combined 100:1000` the combined point against BTI alone; doc/dose.md is that note for both 16 mA pads at slow_1p08V_3p0V_125C.

`ecpadwear ring --corner NAME --stress FILE --level LEVELS` times the pad ring of sta/pad_ring.v, one TriOut16mA and one InOut16mA on a shared board net with kit standard cells, at each level (0 is fresh). OpenSTA (sta/sdf.tcl) reads the kit's standard-cell Liberty of the corner and our pad Liberty of the level from build/lib, reports four loop paths from a launching flop's clock pin through the TriOut pad, the board net and the InOut pad to the capturing flop's D pin (c2p rising and falling, c2p_en enabling to 1 and to 0), writes SDF, reads it back and reports them again. The same ring runs in ngspice at transistor level, from the kit's standard-cell netlist and our pad netlists of the level. Each path from the SDF must equal the one from the Liberty within 1 ps with no warning from OpenSTA, each OpenSTA path must lie within 10% of ngspice, and each arc of every path is recomputed by our own interpolation of its Liberty table within 1 ps. The command writes build/reports/ring/CORNER.md with each path's delays, the standard cells' share, the slack at the clock period of sta/pad_ring.sdc at every level and the first level at which a path fails, keeps the SDF and OpenSTA's log in build/ring/CORNER_sLEVEL/, and exits with 1 when a gate is missed. `--time-step S` runs the ngspice ring at a largest step of S seconds in place of its own 5 ps, for a step study, and writes build/reports/ring/CORNER_stepXps.md.

`ecpadwear audit --corner NAME` audits the kit's output-enabled pads at one corner: it selects them from the kit netlist and Liberty, checks the kit's tri-state arcs against Liberty's rules and our logic run, runs the unit of each selected pad (from the cache where it has run), compares the kit's values with ours per arc class, and tests the kit's pad capacitance against the driver's states. It writes build/reports/CORNER/audit.md, a short copy audit_short.md and a PNG histogram per arc class beside them, and exits with 1 when a gate of ours is missed. `--cell NAME` (repeatable) limits the characterisation to the named pads, as CI does with its sample. doc/audit/typ_1p2V_3p3V_25C/ holds the short copy at typ with its images.

`ecpadwear release` runs the audit at each of the kit's six corners, which characterises and gates every selected pad there, then runs the sign-off of each unit through signoff/release.toml (`signoff run signoff/release.toml -D cell=CELL -D corner=CORNER`). With `--stress FILE` it then ages every pad at every corner to the levels of `--level` (all, 10 to 100, by default), as `ecpadwear run --stress` does, each level with its device gates, level-shifter pre-run, unseen-point, fill and playback gates and its derate table, and signs off each aged unit with `-D corner=CORNER_sLEVEL` (signoff/corners/aged.sh writes those corner files from the fresh ones). `--cell` and `--corner` (both repeatable) and `--level` narrow it, so a release can run a part at a time. `--jobs N` (default 2) sets the ngspice workers, which every unit shares, and as many pads are aged at once; `--signoff-jobs` sets the sign-off runs at once. It prints a line as each unit ends, with the units still to run, beside each batch's progress in jobs. A unit without its own results (a level whose level shifter stops is one, and its finding is listed), with a gate of ours missed or with a sign-off verdict other than PASS or OPEN is left out and named. The command writes build/release/summary.md (doc/release.md is that of the last release run): a row per unit with its run, our gates, the worst unseen and fill points as shares of their bound, ngspice seconds and sign-off verdict, the findings, each pad's aged over fresh at its highest level, the cost per corner and the rows that stop the release. It copies the Liberty of each unit that stays in to build/release/lib/CORNER/ or CORNER_sLEVEL/. It calls its output a release, and exits with 0, only when signoff/pending holds no row and every unit is in; otherwise it names the rows and units that stop it and exits with 1. A stopped release run again simulates nothing that finished: each cache entry also records the ngspice seconds of its run, so a resumed release still states what its units cost (tests/release_resume.sh, run by CI, stops one during an aged level and counts the cache entries).

`ecpadwear supply --stress FILE` reads the fresh and aged Liberty of build/lib at every kit corner (`--corner` narrows it) for TriOut16mA and InOut16mA (`--cell` sets others) at `--level` (50,100 by default), and gives aged over fresh of the data, enable and disable delays at 0.1 ns and 1 pF against both supplies, with each stage's square law beside it. It then runs the pad at that point with every device aged and with one stage aged alone (core gates, level shifters, output stage), and names the stage that adds the most delay. The run with every device aged must meet the aged Liberty within 5% or 2 ps, or the command exits with 1. It writes build/reports/supply.md; doc/supply.md is that report at all six corners, and doc/ageing.md reads it for a board.

`ecpadwear hbt` runs the DC operating point of our three CML cells of cells/hbt (cml_buffer, cml_to_cmos and cmos_to_cml, built from the kit's npn13G2 and lv devices, doc/hbt.md) at both input states at every kit corner (`--corner` narrows it), and gates each conducting HBT's Vce and collector current, every tail's headroom, the MOS stage's inputs, and each output's swing or rail. It writes build/reports/hbt/operating_point.md. With `--characterise` it then characterises each cell that passed at each corner given: delay and transition tables of both legs of every CML pair, pin capacitance by two methods and leakage_power per input state, held at four unseen points per cell and at the points of cells/hbt/gated_points.txt, on each cell's grid of cells/hbt/grids.toml. It writes build/lib/CORNER/ecpadwear_hbt.lib and build/reports/hbt/CORNER.md, and leaves out, with its figure, a cell that misses. `--write-levels signoff/hbt` writes the sign-off's levels of each corner from the operating point, and `--midpoints` also runs the centre of every grid cell and the middle of every edge, which gate as unseen points do; with `--refine N --write-grids cells/hbt/grids.toml` it refines the grids (doc/hbt.md, Grids). The command exits with 1 when a gate is missed.

Other cells and corners are chosen with `ecpadwear run --cell NAME --corner NAME --jobs N` (the CI sample runs both 16 mA pads fresh, TriOut16mA at 50% and 100% and InOut16mA at 100% of stress/example.txt and TriOut16mA at 300 krad of stress/example_dose.txt at slow_1p08V_3p0V_125C, the device gates of TriOut16mA at 100% with 1000 krad, and the pad ring fresh and at 100%), and `ecpadwear pads` lists the pads found in the kit netlist. `--temperature T` characterises a kit corner at another temperature, under the corner's name with that temperature (`typ_1p2V_3p3V_150C`); outside -40 to 125 C, the range of the kit's corners, the Liberty comment and the report flag every table as extrapolated. `ecpadwear step-study` compares the corner points of every arc at several time steps with a 2.5 ps reference, and `ecpadwear compare FIRST SECOND` gives the largest difference in each table of one cell between two Liberty files, as a share of the 5% or 2 ps budget (`--bound` sets the share that passes). A run shows its progress per job, and a finished run is never simulated again while its deck, netlist, kit files and measurement code are unchanged. The command exits with 1 when one of our gates is missed and with 2 on an error, which names the file and line, or the deck of the failed run.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 and libngspice.so | every simulation, through the shared API (`NGSPICE_LIBRARY` can name another copy) |
| the ihp-sg13g2 kit in `$PDK_ROOT` | netlists, device models, Liberty headers and grids, LEF areas |
| OpenSTA (`sta`) | reads every Liberty we write in the tests, and times the pad ring from our Liberty and its SDF (sta/sdf.tcl) |
| Yosys | `synth/run.sh` maps a small design with the pads, and the pad ring, with the kit's standard cells; `synth/read_hbt.sh` reads each HBT Liberty with no warning |
| `signoff` | the project's sign-off, run by CI as `signoff run signoff/pads.toml` (fresh units), `signoff run signoff/ageing.toml` once per variant (the aged TriOut16mA, `-D variant=inout` the aged InOut16mA and `-D variant=dose` TriOut16mA at 300 krad with the fault of a dose written without its sign) and `signoff run signoff/hbt.toml` once per corner (`-D corner=typ_1p2V_3p3V_25C` and `-D corner=slow_1p08V_3p0V_125C`, the HBT cells), and by the release once per unit through signoff/release.toml |
| DejaVu Sans (Debian's fonts-dejavu-core) | the text of the audit's PNG histograms, read from /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf; `.ci/run` installs it |

No documented key lets the sign-off drive the pad, so it does not re-simulate the pad to p2c arc. Nor does it re-simulate the enable arcs of the bidirectional pad, because under its step-scaled pull the floating pad never comes within 10% of a rail. That gap stands on signoff/pending as a `tool:` row, and our own unseen-point gate re-simulates every table at four points. The sign-off also simulates no three_state_disable entry on any pad, which stands there as a `tool:` row of its own. Our own second route checks each disable table at one point per edge through the output devices' gate: on the held bench with the gates forced, a ramp of the releasing gate at its own slope gives the gate level at which the pin current falls to 10% of its held value, and the table's transient gives the time at which the gate crosses it (doc/method.md, Disable arcs).

Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, which CI prints, and no release is cut while that list holds a row. The first word of a row's key says what it holds:

| key | rows |
|---|---|
| pads: | items of the fresh CI sample, each with its measured error or reason |
| ageing: | items of the ageing CI sample, each with its measured error or reason |
| release-CELL-CORNER: | items of a release unit, each with its measured error or reason |
| hbt: | items of the HBT cells' CI runs, each with its measured error or reason |
| release1:, release2:, release3: | parts of the fresh audit, the ageing release and release 3 (the HBT cells and the dose source) that are not built yet |

`signoff/check_pending.sh` fails on a row that names one of our accuracy gates (kit median, unseen points, timed paths, playback, fill), because such a miss leaves the part out of the Liberty instead.

## Liberty reading

The kit's Liberty files are read with our own small group and attribute reader in `src/liberty/read.rs`, with the liberty-db crate supplying the timing tables. liberty-db 0.17.5 parses every kit file, but it fills missing attributes with defaults, drops values it cannot read without an error, reorders groups and rewrites `three_state` expressions. A header without `slew_derate_from_library` or a garbled direction must be an error naming the file and line, so those attributes are not taken from it.

## Layout

| path | contents |
|---|---|
| src/ | kit reading, netlist rewrite and the aged wrappers, sessions, worker pool and cache, measurement, Liberty reading and writing, the aged grid's fill (fill.rs), the pad ring (ring.rs) |
| src/ageing/ | aged netlists, the flattened cell, the device gates, the level-shifter pre-run and the run over stress points |
| src/point.rs, src/dose.rs, src/leakage.rs | the stress point (a level, a dose or both) with its shifts and the overdrive guard, the dose file, and the disabled pad's leakage |
| stress/ | the example stress file and the example dose file |
| src/arcs/ | one step per arc class (data, enable, disable, pad to core), the pin capacitances and the logic run; each plans its jobs, builds its tables and runs its gates |
| decks/ | SPICE deck templates, rendered per cell, corner and point |
| cells/hbt/ | our CML cells: a SPICE subcircuit and a Verilog view each |
| sta/ | the pad ring's Verilog and SDC and the OpenSTA script that times it and writes and reads its SDF |
| synth/ | the Yosys script and its small design with one pad of each kind |
| signoff/ | sign-off configuration, the locked limits files, the pending list, and the corner of each release unit (signoff/corners/, the aged ones written by aged.sh) |
| tests/ | tests; own inputs in tests/cases/, OpenSTA's output on the ring in tests/fixtures/, fault patches for the sign-off in tests/faults/ |
| doc/ | method notes, the design review table, the short audit at typ with its histograms, the summary of the last release run (release.md), the ageing note for board designers (ageing.md), the dose note for mission designers (dose.md), the derate summaries (derate/) and the design of the HBT cells (hbt.md) |
| lib/ | the Liberty of each pad at typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and fast_1p65V_3p6V_m40C, of both 16 mA pads at 50% and 100% of stress/example.txt at slow_1p08V_3p0V_125C, of TriOut16mA at 300 krad of stress/example_dose.txt and at 100% with 1000 krad there, and of TriOut4mA at 100% there from the release run of doc/release.md, each naming its generator and run; the sign-off compares the CI sample (the two 16 mA pads fresh and at 100%, TriOut16mA at 50% and at 300 krad) with a fresh build |
