# ecpadwear

ecpadwear characterises the output-enabled pads of the IHP SG13G2 IO library (sg13g2_io) in ngspice and writes Liberty for them: the c2p to pad arc, the c2p_en enable and disable arcs, the pad to p2c arc of the bidirectional pads, and the capacitance of c2p, c2p_en and pad (driver off). Every table it writes comes from its own ngspice runs on the kit's transistor netlists, and each unit is compared with the kit's own tables, with direct runs between grid points and with a second simulation or measurement method. Where the kit disagrees, the unit report lists it as a finding. The ageing part (BTI stress levels, aged Liberty, derate tables) follows in a later release.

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

`ecpadwear audit --corner NAME` audits the kit's output-enabled pads at one corner: it selects them from the kit netlist and Liberty, checks the kit's tri-state arcs against Liberty's rules and our logic run, runs the unit of each selected pad (from the cache where it has run), compares the kit's values with ours per arc class, and tests the kit's pad capacitance against the driver's states. It writes build/reports/CORNER/audit.md, a short copy audit_short.md and a PNG histogram per arc class beside them, and exits with 1 when a gate of ours is missed. `--cell NAME` (repeatable) limits the characterisation to the named pads, as CI does with its sample. doc/audit/typ_1p2V_3p3V_25C/ holds the short copy at typ with its images.

`ecpadwear release` runs the audit at each of the kit's six corners, which characterises and gates every selected pad there, then runs the sign-off of each unit through signoff/release.toml (`signoff run signoff/release.toml -D cell=CELL -D corner=CORNER`). A unit without its own results, with a gate of ours missed or with a sign-off verdict other than PASS or OPEN is left out and named. The command writes build/release/summary.md (doc/release.md is that of the last run) and copies the Liberty of each unit that stays in to build/release/lib/CORNER/. It calls its output a release, and exits with 0, only when signoff/pending holds no row and every unit is in; otherwise it names the rows and units that stop it and exits with 1. A killed release resumes from the cache.

Other cells and corners are chosen with `ecpadwear run --cell NAME --corner NAME --jobs N` (the CI sample runs both 16 mA pads at typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and fast_1p65V_3p6V_m40C), and `ecpadwear pads` lists the pads found in the kit netlist. `--temperature T` characterises a kit corner at another temperature, under the corner's name with that temperature (`typ_1p2V_3p3V_150C`); outside -40 to 125 C, the range of the kit's corners, the Liberty comment and the report flag every table as extrapolated. `ecpadwear step-study` compares the corner points of every arc at several time steps with a 2.5 ps reference, and `ecpadwear compare FIRST SECOND` gives the largest difference between the tables of one cell in two Liberty files, as a share of the 5% or 2 ps budget. A run shows its progress per job, and a finished run is never simulated again while its deck, netlist, kit files and measurement code are unchanged. The command exits with 1 when one of our gates is missed and with 2 on an error, which names the file and line, or the deck of the failed run.

## Tools the project needs

| tool | used for |
|---|---|
| ngspice 45 and libngspice.so | every simulation, through the shared API (`NGSPICE_LIBRARY` can name another copy) |
| the ihp-sg13g2 kit in `$PDK_ROOT` | netlists, device models, Liberty headers and grids, LEF areas |
| OpenSTA (`sta`) | reads every Liberty we write in the tests |
| Yosys | `synth/run.sh` maps a small design with the pad and the kit's standard cells |
| `signoff` | the project's sign-off, run by CI as `signoff run signoff/pads.toml` and by the release once per unit through signoff/release.toml |
| DejaVu Sans (Debian's fonts-dejavu-core) | the text of the audit's PNG histograms, read from /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf; `.ci/run` installs it |

The sign-off drives only c2p and c2p_en, so it does not re-simulate the pad to p2c arc, nor the enable arcs of the bidirectional pad. That gap stands on signoff/pending as a `tool:` row, and our own unseen-point gate re-simulates every table at four points. The sign-off also simulates no three_state_disable entry on any pad, which stands there as a `tool:` row of its own.

Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that every failure stands on `signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## Liberty reading

The kit's Liberty files are read with our own small group and attribute reader in `src/liberty/read.rs`, with the liberty-db crate supplying the timing tables. liberty-db 0.17.5 parses every kit file, but it fills missing attributes with defaults, drops values it cannot read without an error, reorders groups and rewrites `three_state` expressions. A header without `slew_derate_from_library` or a garbled direction must be an error naming the file and line, so those attributes are not taken from it.

## Layout

| path | contents |
|---|---|
| src/ | kit reading, netlist rewrite, sessions, worker pool and cache, measurement, Liberty reading and writing |
| src/arcs/ | one step per arc class (data, enable, disable, pad to core), the pin capacitances and the logic run; each plans its jobs, builds its tables and runs its gates |
| decks/ | SPICE deck templates, rendered per cell, corner and point |
| synth/ | the Yosys script and its small design with one pad of each kind |
| signoff/ | sign-off configuration, the locked limits files and the pending list |
| tests/ | tests; own inputs in tests/cases/, fault patches for the sign-off in tests/faults/ |
| doc/ | method notes, the design review table, the short audit at typ with its histograms, and the summary of the last release run (release.md) |
| lib/ | the Liberty of each pad at typ_1p2V_3p3V_25C, slow_1p08V_3p0V_125C and fast_1p65V_3p6V_m40C, each naming its generator and run; the sign-off compares the CI sample (the two 16 mA pads at those corners) with a fresh build |
