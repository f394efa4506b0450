Design review
=============

The plan was read against the requirements for ordinary operation, for limits, errors and mode changes, and for budgets. Each finding below has the case that fails, its severity, the fix and the test or run that shows it. Findings whose part is not built yet are marked open with the part that will carry them.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The ΔVth-sign fault changes only the netlist, every point hits the clean cache entry, and the fault is missed.
     - high
     - The key covers the deck with the generated netlist put in place, the alters and analysis, the libngspice binary, the kit's model files and the measurement code.
     - ``cache::tests::one_byte_changed_in_an_included_netlist_misses``, ``same_text_hits_and_changed_text_misses`` and ``ageing::tests::a_changed_shift_misses_the_cache`` (a changed ΔVth or mobility ratio in the aged netlist misses). The dvth_sign_flipped fault of signoff/ageing.toml runs on its copy's warm cache and is caught by the device-current gate.
   * - 2
     - Every stress level of one cell and corner writes the same netlist path, so the sign-off judges each level against the last one written.
     - high
     - build/netlists/NAME/CELL.sp with NAME the corner when fresh and CORNER_sLEVEL when aged. The sign-off corner names the same folder.
     - ``netlist::tests`` (two levels write two files). signoff/pads.toml names the corner slow_1p08V_3p0V_125C, the netlist folder of the fresh unit, and signoff/ageing.toml names slow_1p08V_3p0V_125C_s50 and _s100, the folders of the aged units.
   * - 3
     - The CI sample held TriOut16mA at slow only at 100%, so the ageing checks had no fresh table.
     - high
     - signoff/ageing.toml with 0%, 50% and 100% at slow_1p08V_3p0V_125C.
     - The fresh units at slow_1p08V_3p0V_125C stand in signoff/pads.toml, and TriOut16mA at 50% and 100% in signoff/ageing.toml, both run by .ci/run. The device gates run before each aged unit and the dvth_sign_flipped fault is caught in CI. The derate fault comes with the derate table.
   * - 4
     - Six edges per grid point were counted as fewer, so a unit costs 252 transients (TriOut) and 336 (InOut), not 150.
     - high
     - One transient carries both edges of a data point. Whole units are timed and their transients and ngspice seconds reported.
     - The unit report gives jobs, analyses and ngspice seconds. Run 9e1a524fcc34 of TriOut16mA at typ: one transient carries both data edges of a grid point, each enable edge and each disable edge has its own; 192 jobs and 812 analyses in all, 529.6 s of ngspice in 270.8 s wall on two workers. With the antenna-diode substitute, a clean clone on two cores gave TriOut16mA (run 1806da74b613) 681.7 s of ngspice in 357.7 s wall, and InOut16mA (run 58b0abd73947), which adds the pad to p2c arc, 276 jobs, 896 analyses and 951.5 s of ngspice in 481.4 s wall. With the time steps of the study and one disable load per slew, TriOut16mA takes 159 jobs and 422.2 s of ngspice in 232.0 s wall on two cores (run 42fff202376d), against 693.3 s and 369.3 s for the earlier code in the same timing run.
   * - 5
     - One session per unit leaves a core idle, so five units and the sign-off exceed 60 minutes.
     - high
     - The grid points of one unit are shared by both workers. CI prints the time of every step and their sum.
     - .ci/run prints each step's seconds and the total. The CI log of each landing holds them.
   * - 6
     - One release configuration over every unit rebuilds all of them for each fault.
     - high
     - signoff/release.toml per unit through [vars], faults in the CI configurations only.
     - open, first release
   * - 7
     - The disable arc has no fixed end point, and a pull resistor adds R·C to every heavy-load entry.
     - high
     - The end point is the driver's current falling to 10% of its held value under a fixed pull current, with a second simulation per edge.
     - ``measure::disable_tests::disable_end_point_by_hand`` and the tests beside it. The unit's ``disable_cross_check`` gate reruns one grid point per edge at half the pull current, with each edge bounded by the smaller of 25% of its delay and half the gap between the edges. The method is in doc/method.md.
   * - 8
     - The unmodified kit netlist stops at 2.886 ns on an antenna diode, so it cannot be the reference.
     - medium
     - The reference is the kit netlist with only the diode substitution. The substituted models are qualified on their own.
     - ``tests/diodes.rs`` compares reverse current and AC capacitance of both diodes at every size the pads use, at 25 C and 125 C, within 1%, and shows in a 1 ns ramp to 3.3 V that the substitute completes where the kit's dantenna stalls. The substitute is described in doc/method.md.
   * - 9
     - Enable arcs had no measured transition.
     - medium
     - The enable arc measures the pad's 10% to 90% transition.
     - ``job::tests::enable_edge_must_start_at_the_other_rail``. The enable tables are re-simulated by the sign-off's arcs check, and each unit's unseen-point gate covers them.
   * - 10
     - A ΔVth in millivolts passes the parser, every run finds no crossing, and CI ends green.
     - high
     - ΔVth 0 to 0.3 V, ratio 0.5 to 1, an overdrive guard, and a failed run exits non-zero.
     - A failed run exits non-zero (``tests/session.rs``: ``a_missing_crossing_fails_the_job``, ``a_deck_error_fails_the_run``). ``stress::tests`` read every bound just past its limit (``bounds_just_past_are_errors``, ``values_exactly_at_the_bounds_are_accepted``) and the guard just past 0.1 V of overdrive in both orders (``guard_passes_just_above_the_least_overdrive``, ``guard_fails_just_below_the_least_overdrive_in_either_order``).
   * - 11
     - One derate figure per arc cannot hold 5% across the grid.
     - medium
     - Derate tables on the Liberty grid.
     - The derate table holds a ratio or shift at every grid point, and the playback gate applies it to the fresh tables at each aged unit's unseen points within 5% or 2 ps (``derate::tests``). The one_level_derate fault of signoff/ageing.toml scales the 50% level's table by 1.055 and is caught there while the 100% level passes.
   * - 12
     - The unit cost was taken from the fastest case.
     - medium
     - Budgets from whole units of TriOut16mA and TriOut4mA at slow_1p08V_3p0V_125C, 100%.
     - TriOut16mA at slow_1p08V_3p0V_125C, fresh and at 50% and 100%, is timed on two cores in the CI log and in doc/method.md (Ageing, Cost). TriOut4mA is not aged yet, so its aged cost is open with release2:liberty:aged.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 16 50

   * - #
     - case
     - state
     - what stands
   * - 1
     - An aged netlist can lose its ΔVth or mobility (for example ``factuo`` not passed to the hv wrapper) and every check still passes, because they compare aged runs with aged runs.
     - fixed
     - Before any arc of an aged unit, the widest instance of each type is read back from the written netlist (its ΔVth and ratio, and a wrapper that passes both on), and simulated alone against the kit's device and against the kit's device with delvto and factuo set by alter. ``ageing::devices::tests::read_back_takes_each_type_from_the_netlist`` fails a swap between types, a halved ΔVth and a wrapper that drops factuo.
   * - 2
     - "Aged delay not below fresh" rejects correct results, for example an aged lv pMOS that moves the first gate's switching point so the arc gets faster.
     - fixed
     - The sign gate is at device level: at full gate drive and 50 mV drain bias, no shifted transistor may carry as much current as the fresh one, and the dvth_sign_flipped fault is caught there. Faster arcs are findings and stay in the Liberty (``ageing::tests::ratios_at_the_four_corners_and_faster_arcs``).
   * - 3
     - The cache keeps crossings measured by older measurement code.
     - fixed
     - The key holds a digest of the measurement source and each job's definition (kind, edge times, thresholds, vectors). ``cache::tests::same_text_hits_and_changed_text_misses`` shows a changed definition missing.
   * - 4
     - Our own checks run only on the CI sample, not on released units.
     - fixed
     - ``ecpadwear run`` runs every gate of ours on its unit before its Liberty is accepted and exits with 1 on a miss. ``ecpadwear release`` leaves out and names every unit without its own results, with a gate of ours missed or without a sign-off verdict of PASS or OPEN, and calls its output a release only when no unit is left out and signoff/pending is empty (``release::tests``).
   * - 5
     - A bound below the gap between the 1 to Z and 0 to Z delays can pass a table off by a factor of 2, or reject a sound one when the edges are close.
     - fixed
     - Each edge is bounded by the smaller of 25% of its own delay and half the gap, at the grid point where the two edges differ most (``disable_cross_check`` in src/arcs/disable.rs).

Plan changes from the bidirectional pad and the time-step study
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - change
     - shown by
   * - 1
     - The kit's rppd resistor in the secondary protection has its substrate on the global node ``sub!``, which nothing ties, so the first InOut16mA logic run stopped on a singular matrix.
     - The netlist rewrite ties ``sub!`` to the iovss port of the subcircuit that uses it, and refuses a subcircuit without one.
     - ``netlist::tests::substrate_is_tied_to_iovss`` and ``substrate_without_iovss_is_an_error``.
   * - 2
     - The pad to p2c rising delay is negative at slow pad slews, because the input buffer switches below half of iovdd. A delay taken from the output's first crossing after the input's failed with "no rise crossing".
     - Both crossings are the first after the edge starts, so a delay can be negative.
     - ``measure::tests::output_ahead_of_the_input_gives_a_negative_delay`` and ``job::tests::pad_to_core_by_hand_in_both_senses``.
   * - 3
     - On the kit's pad to p2c grid the unseen point at 0.806 ns, 0.116 pF missed the 2 ps bound by 0.97 ps.
     - The pad to p2c grid adds the midpoint of every slew interval. The kit comparison reads only the kit's own points.
     - ``arcs::tests::midpoints_fall_in_every_interval`` and ``table::tests::subset_takes_the_named_entries_and_refuses_others``. The unit report's unseen gates.
   * - 4
     - The sign-off re-simulates neither the pad to p2c arc, since no documented key lets it drive the pad, nor, on InOut16mA, the enable arcs and the c2p_en capacitance, since under its step-scaled pull the floating pad never comes within 10% of a rail.
     - The item stands on signoff/pending as a ``tool:`` row, and our unseen-point gate re-simulates each table at four points.
     - signoff/pending, row release1:signoff:inout_pads.
   * - 5
     - One 316-line function planned, ran and checked every arc class of a unit.
     - One module per arc class under src/arcs/, each planning its jobs, building its tables and running its gates. The measurement types moved to src/job.rs and src/conditions.rs, so that planning and measurement no longer import each other.
     - The TriOut16mA Liberty of the new code (run 38d8a4084f1b) equals that of run 9e1a524fcc34 in every number.
   * - 6
     - The time-step study was to take a 2 ps reference, but ngspice stops with "timestep too small" at 23.98 ns in the TriOut16mA data point at 2.5 ns and 10 pF.
     - The reference is 2.5 ps, where that point completes.
     - ``ecpadwear step-study``, runs 74277a1523b1 and 4da8d0c231d9. The pad arcs take 20 ps and pad to p2c 5 ps, the largest steps within a tenth of the unseen-point budget. At 10 ps the pad to p2c transitions used 0.15 of it.
   * - 7
     - Each of the six loads of a disable slew was simulated, though the held pad makes the delay independent of load.
     - One load per slew, and a gate of every unit that compares the heaviest load with the lightest at the fastest and slowest slews within 0.1 ps.
     - ``arcs::disable::tests``, and the disable_load gate of runs dc8b72a297f2 and 43211d80a563 (at most 0.0017 ps).


Plan changes from the audit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - change
     - shown by
   * - 1
     - The four logic points put the pull against c2p at every point, so a pad that is never driven and a pad that inverts c2p gave the same levels, and the run could not state a three_state or function for the audit to compare.
     - Eight points, every combination of c2p, c2p_en and pull rail. The run states the three_state (``c2p_en'`` or ``c2p_en``) and the function (``c2p`` or ``c2p'``) it shows, or neither.
     - ``arcs::logic::tests::three_state_and_function_in_both_polarities`` and ``a_pad_that_only_follows_the_pull_decides_nothing``.
   * - 2
     - The lock-in at 1 GHz, the second method for the driver-on capacitance, read 215.19 fF on TriOut16mA where the AC point at 100 kHz read 305.97 fF. An AC sweep of the same state gives 215.19 fF at 1 GHz, so the methods agree and the capacitance itself falls with frequency, cut off by the output transistors' channel resistance.
     - The lock-in is compared with an AC point at its own frequency. The kit's values are matched with the quasi-static states at 100 kHz.
     - The second-method gate of the audit at typ (within 0.01 fF on all six pads), and doc/method.md.
   * - 3
     - A second worker pool in the same process, opened for the driver states after a unit's pool, reloaded the workers' library copies, and ngspice then knew no PSP model ("Unknown model type psp103va").
     - One pool per process: ``unit::run_in`` runs a unit in a pool that the caller opened, and the audit opens one for every pad.
     - The audit of the six pads at typ in one process.
   * - 4
     - The driver-state AC jobs share their set-up code with the lock-in, so a wrong enable or data level would move both methods alike.
     - A gate of each pad checks the pad conductance of every state: above 1 mS with the driver on, below 1 uS with it off.
     - ``audit::driver_on::tests::driver_states_just_past_their_conductance_limits_fail``.

Plan changes from the corners and the release
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - change
     - shown by
   * - 1
     - At slow_1p08V_3p0V_125C the pad to p2c point at 2.95 ns and 0.24 pF of InOut4mA stopped with "timestep too small" at the end of its falling ramp, at the 5 ps step of the study. The same point of InOut30mA at typ_1p5V_3p3V_25C stopped at the end of its run.
     - A transient that stops so runs once more at half the step of its class, and the unit report names it. A second stop fails the unit.
     - ``pool::tests::half_step_halves_every_transient_and_nothing_else``, and the report of InOut4mA at slow_1p08V_3p0V_125C.
   * - 2
     - The sign-off's configuration takes [vars] only in paths, so the numbers of a corner (process, vdd, temperature, sections) cannot come from a variable.
     - signoff/release.toml includes signoff/corners/$corner.toml, one file per kit corner, and names its Liberty by $cell.
     - ``signoff validate signoff/release.toml`` and the release's sign-off runs.
   * - 3
     - The sign-off notes that it does not simulate three_state_disable entries on any pad.
     - The item stands on signoff/pending as a ``tool:`` row. Our unseen-point gate, the half-pull cross-check and the disable-against-load gate stand in.
     - signoff/pending, row release1:signoff:three_state_disable.

Findings of the review of the ageing plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - The rising pad to p2c delay changes sign inside its grid, so a ratio derate divides by delays near zero.
     - high
     - A table with any fresh entry at or below 20 ps carries a shift aged − fresh, and no per-cell derate factor is written.
     - ``derate::tests::a_table_just_above_twenty_picoseconds_takes_a_ratio_and_one_that_crosses_zero_a_shift``, and the playback gate of every aged unit: the pad to p2c cell_rise tables of InOut16mA carry shifts, and at every level of stress/example.txt at slow_1p08V_3p0V_125C their playback stays within 0.41 of the 5% or 2 ps bound (doc/derate/).
   * - 14
     - The CI pad ring needs an aged InOut16mA library that CI never builds.
     - high
     - The CI sample moves to slow_1p08V_3p0V_125C, with InOut16mA at 100% beside TriOut16mA at 50% and 100%.
     - .ci/run characterises both 16 mA pads fresh and at 50% and 100% at slow_1p08V_3p0V_125C, runs the pad ring on the Liberty of both pads at those levels (`ecpadwear ring --level 0,50,100`), runs signoff/ageing.toml once per variant (ageing-triout, ageing-inout), and prints each step's seconds. InOut16mA at 50% joined the sample so that the SDF of every aged level of the sample is read back in CI.
   * - 15
     - A stress file that the guard accepts stops the LevelUp at 1.08 V, and windows sized from the kit fail late without naming a line.
     - high
     - Overdrive at the lowest gate swing of each type, a level-shifter pre-run per aged unit whose failure is a finding about the pad, and windows from the measured level below.
     - ``ageing::tests::a_stress_that_stops_the_level_up_is_a_finding_and_the_example_is_not`` (tests/cases/stress/levelup_stop.txt, 0.2 V on hv_nmos at 100%, passes the guard and stops the LevelUp at slow_1p08V_3p0V_125C), ``ageing::devices::tests::the_lowest_drive_skips_tied_gates_and_takes_the_source_side`` and ``stress::tests::guard_fails_just_below_the_least_overdrive_in_either_order``. Each aged unit report names the level its windows were sized from.
   * - 16
     - With the pMOS sign negated, the delvto route moves the other way and the current gate fails on every correct netlist.
     - high
     - +ΔVth as delvto for every type, set by alter on the PSP instance inside the kit's wrapper.
     - ``ageing::tests::one_pmos_by_both_routes``: an lv pMOS of 2/0.13 um with 50 mV through the aged wrapper and through delvto, which agree, and the same wrapper with its source flipped, which fails the gate.
   * - 17
     - The pad-to-D path can sit near one buffer delay, and the ring's p2c load lies below the grid.
     - medium
     - Loop paths of 2 to 5 ns, and a pad to p2c grid down to 2 fF.
     - sta/pad_ring.v times four loops from a launching flop's clock pin through the TriOut pad, the board net and the InOut pad's pad to p2c arc to the capturing flop's D pin; each is between 3 and 5 ns at every level of build/reports/ring/slow_1p08V_3p0V_125C.md (doc/ageing.md). The pad to p2c grid gains 2 and 8 fF with an unseen point of its own between them, so the 2.3 fF that p2c drives in the ring lies inside it, and ``ring::tests::the_hand_sum_meets_a_hand_calculation_and_catches_a_swapped_edge`` shows that the hand sum fails a load beyond a table.

Findings of the review of the aged grid
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - Windows "from the level below" have no source in CI, where 40% and 90% are never built.
     - medium
     - Windows from the nearest lower level characterised in the same command, or the fresh unit; a level that failed is no source.
     - ``ageing::tests::windows_come_from_the_nearest_lower_level_that_passed`` (``--level 50,100``, and a 50% unit that missed a gate or was not characterised). Each aged report names the Liberty that sized its windows.
   * - 19
     - Filled entries of the disable arc are checked by nothing, since the sign-off does not re-simulate disable arcs.
     - high
     - Aged units run the disable arc at every slew, and the fill gate covers every filled arc.
     - The disable arc has no subset (``Class::aged_slews`` is None), so each aged unit runs it at every slew as the fresh unit does; ``ecpadwear compare`` of the full-grid and aged-grid units of the measurement in doc/method.md (Aged grid) finds no disable entry that differs.
   * - 20
     - A rerun on the full grid repairs the Liberty but not the derate table.
     - high
     - The derate table is always the written aged table over the fresh one; the fill takes its change from the aged runs; the derate fault scales the written derate table of the 50% level.
     - ``arcs::tests::a_rerun_on_the_full_grid_makes_every_entry_direct_and_the_derate_follows``; the one_level_derate fault of signoff/ageing.toml still fails the 50% level's playback alone.
   * - 21
     - A miss at a filled grid point is seen by no gate of ours, so the sign-off leaves the arc out where a full grid would pass.
     - high
     - The fill gate runs each filled arc at one filled grid point per subset cell within 5% or 2 ps; a miss there or an unseen point past half its bound reruns the arc on the full grid, once.
     - ``arcs::tests::the_fill_gate_just_past_five_percent_and_two_picoseconds``, ``the_fill_gate_names_the_worse_point_in_either_order``, ``fill::tests::full_grid_just_past_half_the_bound_in_either_order`` and ``fill::tests::one_check_point_per_subset_cell_nearest_its_centre``.
   * - 22
     - The fill was chosen on the CI sample's own units and on a p2c grid that no longer runs.
     - medium
     - The subsets are measured on full-grid TriOut4mA at slow_1p08V_3p0V_125C and InOut30mA at fast_1p65V_3p6V_m40C at 100%, with the p2c grid down to 2 fF.
     - doc/method.md, Aged grid, with the runs of both grids of those two units.

Findings of the review of the aged release
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - A resumed release reads its units from the cache and states 0 ngspice seconds for them, so a release run in parts cannot give what its units cost.
     - medium
     - Each cache entry also records the ngspice seconds of the run that made it, which a cached job adds to its unit's cost; an entry without them is counted as untimed, never as 0 s.
     - ``pool::tests::an_entry_gives_up_its_seconds_and_keeps_its_figures`` and ``release::tests::a_unit_costs_its_simulated_and_its_recorded_seconds``; the release summary counts untimed jobs apart.
   * - 24
     - An aged unit cannot sign off: signoff/release.toml includes signoff/corners/$corner.toml, and no CORNER_sLEVEL file exists.
     - high
     - signoff/corners/aged.sh writes the 60 aged corner files from the six fresh ones, and the release refuses to start while one that it needs is missing.
     - ``corners::the_aged_signoff_corners_are_those_their_generator_writes`` and ``release::tests::every_corner_file_of_the_release_must_exist``.
   * - 25
     - Ageing one pad at a time over the shared pool leaves workers idle during each level's serial steps (device gates, level shifters, the small gate batches).
     - medium
     - The release ages as many pads at once as the pool has workers, each pad's levels in order, since each level's windows come from the level below.
     - No test, and the gain is not measured: the release run of doc/release.md at commit d420ae3 aged eight pads at once from the cache, and the aged units were first simulated by `ecpadwear run --level all` in six folders of one worker each.
   * - 26
     - A level whose level shifter stops must not end the release, and must not pass unseen.
     - high
     - The level is a unit without results whose finding names the pad, corner and level; the release goes on, lists it and exits with 1.
     - ``release::tests::a_level_that_was_not_characterised_is_left_out_with_its_finding``, and tests/release_resume.sh in CI, which runs the release on TriOut16mA at slow_1p08V_3p0V_125C with tests/cases/stress/levelup_stop.txt at 100%.
   * - 27
     - A run with another stress file rewrites a level's netlist, and where that level is not characterised the Liberty of the earlier stress file stays beside it: in a CI run of 74ad23a, the release test (levelup_stop.txt at 100%, whose LevelUp stops) ran before the sign-off, which then re-simulated the 100% Liberty of stress/example.txt on the stopped netlist and failed 16 arcs items.
     - high
     - A level that is not characterised removes its Liberty left by an earlier run and says so in its report; CI runs the release test after the sign-off.
     - tests/release_resume.sh fails when build/lib/slow_1p08V_3p0V_125C_s100/sg13g2_IOPadTriOut16mA.lib, which CI writes from stress/example.txt before, is still there after the release.
   * - 28
     - An aged unit stops on a job without a transient whose operating point ngspice does not find, and the release loses that pad's remaining levels: the c2p capacitance (small-signal AC over the swing) of InOut4mA and of InOut30mA at typ_1p2V_3p3V_25C, level 60%, stopped at c2p = 0.53 V, near the input's switching point, after dynamic and true gmin stepping, source stepping and the transient operating point had all failed.
     - high
     - Such a job runs once more from a fresh load of its deck with source stepping in 100 steps (``pool::SOURCE_STEPS``), and is cached with a mark that the unit report names. The session is then closed, so no later job inherits the option.
     - ``pool::tests::an_operating_point_that_ngspice_did_not_find_is_told_from_other_failures``. The rerun itself has no test of its own: the deck of the stopped InOut4mA job, run alone in ngspice with the option, converged at all 121 points, and its first 53 points, which converged without it, are the same to the six digits printed (doc/method.md, Pin capacitance).
   * - 29
     - Aged over fresh at several corners mixes the supplies, the process and the temperature, and the square law beside it says which stage ought to set the slowdown without showing which one does.
     - medium
     - ``ecpadwear supply`` ages one stage of the pad at a time (core gates, level shifters, output clamps), by the kit subckts that hold their devices, runs each at 0.1 ns and 1 pF, and names the stage that adds the most delay; a subckt with aged devices that belongs to no stage stops the command.
     - ``netlist::tests::a_stage_is_aged_alone`` on the kit's TriOut16mA, ``supply::tests`` for the stages, the pick of the stage in either order and the arithmetic by hand. CI runs the command at slow_1p08V_3p0V_125C.
   * - 30
     - The direct runs of the supply study join the figures of three arc classes that name their delays alike (cell_rise, cell_fall), so a lookup by name reads one class's delay for another's.
     - high
     - Each class's figures are kept apart, and the run with every device aged must meet the aged Liberty within 5% or 2 ps at the point, or the command exits with 1. The first version had this fault: its enable and disable direct runs were 150 to 600 ps off the Liberty, and the gate failed on every row.
     - ``supply::tests::the_direct_run_holds_the_aged_entry_to_five_percent`` just inside and past the bound on both sides, and ``the_gate_names_the_worst_delay_in_either_order``.
   * - 31
     - ngspice keeps every circuit a session has loaded, and a worker loads a deck each time its next job comes from another arc or unit: a release that aged eight pads at once on eight workers grew to 21.6 GB in 110 minutes, and the machine stalled in page reclaim.
     - high
     - A session removes its current circuit (``remcirc``) before it loads the next deck. A fresh unit of TriOut16mA at typ_1p2V_3p3V_25C run with the change and no cache gave tables equal to those of lib/ to the last digit written.
     - ``a_session_holds_one_circuit_however_many_it_loads`` in tests/session.rs loads four decks in one session, checks each run against its own RC by hand, and finds one circuit in ngspice's list; without the change it finds four.
   * - 32
     - The source-stepping rerun of finding 28 does not find the operating point of every point: the c2p sweep of the aged InOut16mA at fast_1p32V_3p6V_m40C, level 10%, and at fast_1p65V_3p6V_m40C, level 20%, stopped at 0.61 V with it, and the pads' levels above it were lost.
     - high
     - The rerun also raises ngspice's DC iteration limit from 100 to 2000 (``pool::DC_ITERATIONS``); run alone, the sweep then converged at all 133 points, and the points that converged without it did not move in six digits.
     - The trigger test of finding 28 only; the rerun with the limit was shown on the standalone deck, which is not kept, and on the two units, whose chains then ran on. The cache mark does not tell the two reruns apart, so the reports of InOut4mA and InOut30mA at typ_1p2V_3p3V_25C, 60%, whose entries were made with source stepping alone, now name the limit as well.

Findings of the review of the next release's plan and of the release runs
--------------------------------------------------------------------------

The numbers 33 to 38 are those of the review of release 3's plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 33
     - A disable bench whose pull is not held: TriOut16mA at slow_1p08V_3p0V_125C, 1 pF, a 1.6 mA pull. Once the driver lets go, the pull drains the pad, the pad runs into its clamp diode, and the driver's current never falls to 10% of its held value.
     - low
     - decks/disable.sp holds the pad with 1 uF (``chold pad 0 1u``) and reads the driver's current through ``vsense`` in series with the pad pin, so the pull flows through the driver and not out of the load's charge. The plan's text now names the hold.
     - The bench line itself, and ``measure::disable_tests::disable_current_just_above_the_end_point_fails`` (a current that stays above 10% at the end of the window fails the job). The premise below checks on every unit that the load does not move the end point.
   * - 34
     - cml_to_cmos as first planned, an npn13G2 pair on an lv pMOS mirror load, saturates its output HBT (Vce 0.013 to 0.015 V at every corner), and no sizing reached 0.3 V at slow.
     - high
     - Every HBT sits on an rppd load and the conversion to CMOS is done in MOS devices after the pair. The operating-point gate holds each conducting HBT at 0.3 V of Vce, with the tails, the MOS stage's inputs and the outputs, at all six corners before any path is built on the cells.
     - ``hbt::tests::each_gate_just_inside_and_past_its_limit``, ``the_conducting_device_is_picked_in_either_order`` and ``a_missing_or_garbled_figure_fails``; ``ecpadwear hbt``, run in CI at all six corners (doc/hbt.md gives the figures and runs).
   * - 35
     - A device-current gate that wants the whole current to rise for a negative shift fails physical rows: the hv nMOS of 10/0.45 um at slow_1p08V_3p0V_125C, with 3.0 V of gate drive and 50 mV across the channel, at -0.0155 V and a ratio of 0.995 carries 229.775 uA against 229.788 uA fresh (-0.006%), less than the two routes differ, because the shift's gain and the mobility loss cancel.
     - high
     - Each type's gate runs the instance from the written netlist twice more, with its dvth alone (mobility 1) and with its ratio alone (dvth 0), against the kit's device aged through delvto and factuo one part at a time. The dvth part must fall for a positive dvth and rise for a negative one, the ratio part must fall for a ratio below 1, each within a tenth of the route's change, and a part without a shift within 0.1% of fresh. At -0.0155 V the dvth part gains 0.3729% against the route's 0.3759% (0.08 of its bound), and the ratio part loses 0.3773% on both routes. The same gate runs at stress levels, doses and combined points.
     - ``ageing::tests::an_hv_nmos_near_cancellation_passes_by_its_parts`` (ngspice, the row above passes and the same row written without its sign fails by 20 times the bound), ``ageing::devices::tests::each_part_holds_a_tenth_of_its_own_change``, ``each_part_is_signed_by_its_cause``, ``an_unshifted_part_matches_fresh_within_a_tenth_of_a_percent``, ``ngspice_must_hold_the_files_shift`` and ``the_worst_type_is_the_larger_share_in_either_order``; the CI dose unit at 300 krad, where the hv nMOS shift is most negative, and its fault tests/faults/dose_sign_dropped.patch in the ageing-dose sign-off.
   * - 36
     - The sign-off judges every cell at every corner of one run, and ``levels`` is a key of a cell or of the library, not of a corner. Put into signoff/pads.toml at typ, the HBT cells would make the run judge both pads at typ, which CI does not characterise, and put into signoff/ageing.toml they would be judged at the pads' aged corners, while their swing differs by corner (8.2% more at slow).
     - medium
     - signoff/hbt.toml runs once per corner through ``-D corner=NAME`` and includes that corner's file (its ``hbt`` key, and at slow the CML-swap fault) and the levels that ``ecpadwear hbt --write-levels`` writes from the operating point. Its limits file holds the kind and kit as the pads' does.
     - CI's two runs of signoff/hbt.toml, both SIGNOFF PASS, the slow one with tests/faults/cml_pair_swapped.patch caught by the logic check; ``tests/hbt.rs`` checks both levels files against a fresh operating point, and ``cml::tests::signoff_levels_give_drive_levels_and_a_tenth_inside_each_output`` their form.
   * - 37
     - The CI sample as planned for release 3 (both 16 mA pads fresh, TriOut16mA at 50% and 100%, InOut16mA at 50% and 100%, a dose unit, a combined unit, the HBT cells) came to about 36 minutes of characterisation before the sign-off and the paths, and the plan's rule for a sample that outgrows its time dropped the 50% level first, the level that the derate fault needs.
     - medium
     - InOut16mA at 50% left the sample first, the ring runs at 0% and 100%, and TriOut16mA's 50% level stays. The dose unit is TriOut16mA at 300 krad, and the combined point (100% with 1000 krad) is written and passes its read-back and device-current gates in CI (``ecpadwear run --gates-only``) and is characterised only in a release.
     - .ci/run and its step times in the closing note of the commit that added the dose unit; the derate fault (tests/faults/one_level_derate.patch) still fails on TriOut16mA's 50% level beside a 100% level that passes, in the ageing-triout sign-off.
   * - 38
     - The half-pull second route of the disable arc does not reach the table's end point: its 1 to Z delay is late by a nearly fixed 109 ps at typ and 190 to 200 ps at 125 C, while its bound follows the gap between the edges. On TriOut16mA at slow_1p35V_3p0V_125C it used 0.91 of the bound (run 8cab14300886) and 0.94 at 100% (run 2e9a83e3fb2c), so a correct table could fail its own cross-check where the edges lie closer.
     - medium
     - The second route reads the output devices' gate: on the held bench with both gates forced, a ramp of the releasing gate at the slope it has in the table's transient gives the level at which the pin current falls to 10% of its held value, and the table's transient gives the time at which the gate crosses it, all by ngspice ``meas``. A static DC level alone left the route early by the current that the gate's edge couples into the pad, 39.4 ps (0.60 of the bound) on TriOut4mA at fast_1p65V_3p6V_m40C, so the ramp takes that current in. The bound is unchanged (doc/method.md, Disable arcs).
     - ``arcs::disable::tests::a_table_off_by_a_factor_of_two_or_with_its_edges_swapped_fails``, ``the_gate_route_just_inside_and_past_its_bound_in_either_order_of_the_edges``, ``the_forced_gate_must_give_the_held_current``, ``each_edge_sweeps_and_watches_its_own_gate``, ``the_gate_slope_comes_from_the_levels_about_its_static_level`` and ``the_forced_ramp_runs_the_releasing_gate_at_the_gate_slope``; the route's difference from the table on the units of doc/method.md.
   * - 39
     - The disable arc's load premise missed on a release unit: on InOut4mA at typ_1p2V_3p3V_25C, 100% (run 085d9d532222), the end points at a 0.02 ns slew differ by 0.3045 ps between 1 and 10 pF against the 0.1 ps bound, and the unit left its disable arc out, so the release left the unit out for a shortcut of ours and not for a fault of the pad.
     - medium
     - The premise chooses the run and no longer gates: where it misses, the unit runs the disable arc at every load of its grid once and writes what it measured, and the report, the Liberty comment and the release summary name the arc and the figure. The bound stays at 0.1 ps.
     - ``arcs::disable::tests::a_premise_just_past_its_bound_runs_every_load_in_either_order``, ``a_premise_just_inside_its_bound_runs_nothing_more``, ``every_entry_comes_from_its_own_run_where_the_premise_failed`` and ``a_missing_or_garbled_run_at_every_load_fails``; the release of InOut4mA at typ_1p2V_3p3V_25C in doc/release.md.
   * - 40
     - The MOS stage of cml_to_cmos on a pMOS mirror, as the plan drew it, puts its output-side input nMOS into triode whenever it pulls the stage low (Vds 0.042 V against a Vdsat of 0.246 V at typ_1p2V_3p3V_25C, and alike at every corner), so the gate that holds the MOS stage's inputs in saturation leaves the cell out at every corner.
     - high
     - The stage is a differential pair on rhigh loads that swings about half a volt below vdd. A skewed inverter first restored it to a full swing, 71 mV from the stage's low level at fast_1p32V_3p6V_m40C, and took 3.7 ns to raise y at typ. A second nMOS pair on pMOS diodes, whose mirrored currents pull the restored node both ways, replaced it: y now rises in 302 ps at typ with 20 fF, and the switching point lies at least 185 mV from either level of the stage at every corner. That margin is still not gated.
     - ``ecpadwear hbt`` on the mirror-loaded cell missed the gate at typ_1p2V_3p3V_25C and slow_1p08V_3p0V_125C; the cell on resistor loads with the second pair passes it at all six corners, and its tables meet the unseen points and the sign-off at both characterised corners (doc/hbt.md).
   * - 41
     - A CML delay taken to the crossing of z and z_n, as the plan defined it, is not what Liberty's output threshold means: a timer and the sign-off take each pin at its own 50% level, and the legs of cml_buffer at typ with 20 fF and a 20 ps slew cross theirs 9.6 and 16.8 ps after the input's crossing, so no single table can meet the sign-off's 2 ps on both pins.
     - high
     - Each pin's table holds its own leg's delay and transition between its own levels, the input still measured at the pair's crossing. The report gives the pair's crossing at one point beside the tables.
     - ``measure::switching_tests::own_edge_gives_the_delay_and_transition_of_a_known_leg``; the sign-off's arcs check at both corners (doc/hbt.md).
   * - 42
     - The plan's budget of a 7 by 7 grid per HBT cell does not hold the 5% or 2 ps bound between points. At the input's crossing the pair's common emitter drops by about 100 mV, and its recovery through the conducting HBT charges the 144 um tail device, so a CML leg's transition is far from linear in slew and load: on 13 slews by 9 loads at typ, 24 of 768 centre entries of cml_buffer and 21 of 704 of cmos_to_cml lay past the bound, up to 9.7 times it.
     - medium
     - Each cell has a grid of its own at each corner, refined until every midpoint meets the bound (finding 44, doc/hbt.md, Grids). A tail device with less drain capacitance would straighten the tables, and is not tried yet.
     - ``ecpadwear hbt --midpoints``; the unseen-point gate and the sign-off's point between points at both CI corners.
   * - 43
     - A second capacitance method by AC at a low frequency disagrees with the charge on a CML input by a quarter: in cml_buffer at slow_1p08V_3p0V_125C the base reads 17.6 fF at 1 MHz and 14.3 fF from 100 MHz to 1 GHz (a standalone AC sweep, not kept), because below about 30 MHz the pair's thermal response adds to it, which no edge of the tables sees.
     - medium
     - The CML class is taken at 300 MHz and the CMOS class, whose inverter's Miller charge needs the quasi-static point, at 1 MHz. The two methods then differ by at most 0.44 fF against the CML class's 1 fF bound and by 0.02 fF against the CMOS class's 0.5 fF.
     - ``cml::tests::the_two_capacitance_methods_just_inside_and_past_the_class_bound``; the capacitance table of doc/hbt.md at both corners.
   * - 44
     - HBT centre runs found tables up to 6.1 times past the bound, but gated nothing.
     - high
     - Midpoints gate and refine per-corner grids; 20% to 80% slews; cmos_to_cml left out at three corners.
     - ``cml_grid::tests``; cells/hbt/gated_points.txt.
   * - 45
     - Midpoints judged at the grid's 5 ps step passed cmos_to_cml's z rise_transition at 1.055 of the bound.
     - medium
     - Direct runs judge at 0.5 ps; all grids refined again.
     - cells/hbt/gated_points.txt at typ_1p2V_3p3V_25C.
