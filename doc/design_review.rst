ERSA design review table
========================

This table keeps each finding of the reviews of the ERSA plan with its
severity, the fix or the reason for none, and the test or run that covers
it. A row whose part is not built yet names the issue that builds it and
stands on `signoff/pending`.


1. First review
---------------

The findings R1 to R12 of the ERSA design review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A transmission-gate mux had A0 and A1 taken as outputs, and a
       pass-gate XOR's A was rejected as both input and output.
     - high
     - Directions from structure, input ports count as sources, and
       `--outputs` for a pass network with no restoring stage. A buffered
       pass-gate XOR needed one more rule (section 3 below).
     - tests/test_netlist.py: test_transmission_gate_mux_with_buffer,
       test_transmission_gate_mux_without_restoring_stage,
       test_pass_gate_xor, test_buffered_pass_gate_xor; tests/test_cells.py:
       test_own_transmission_gate_mux_directions and
       test_own_pass_gate_xor_directions on the own C3 and C2 netlists.
   * - R2
     - A `.param` after a whole `.lib` line left poly CD, active CD and the
       junction terms at their parsed values.
     - high
     - The model block renders the corner's parameter files with numbers
       and cuts the FET subcircuits from models_fet.
     - tests/test_modelblock.py: the identity test against the plain `.lib`
       line and the +1 sigma poly CD test. Check 2 of `python3 -m ersa
       renderings` (by hand, not in CI yet): the edited-file equality of
       each global parameter of the own NAND3; tests/test_renderings.py.
   * - R3
     - Setting `delvto` by `alter` erased the global draw.
     - high
     - Read each device's current `delvto` and add the mismatch shift.
     - tests/test_variation.py: test_alter_adds_to_the_global_draw (a shift
       by `alter` on a rendered global threshold draw gives the delays of
       the summed draw). Check 3 of `python3 -m ersa renderings` (by hand,
       not in CI yet): the combined variance at one point, 200 samples of
       seed 1; tests/test_renderings.py.
   * - R4
     - Three-state sensitising gave ebufn_1 an extra combinational TE_B arc
       and equal enable and disable senses.
     - high
     - Combinational arcs only between driven levels, three-state senses
       from the pin's own edge.
     - tests/test_arcs.py: test_kit_ebufn, test_enable_sense_in_both_orders;
       tests/test_discovery.py: test_discover_ebufn_three_state_arcs, and
       `python3 -m ersa discover` in CI.
   * - R5
     - Negative kit delays would have failed their decks, and a relative
       refinement bound cannot converge near zero.
     - high
     - Negative delays are kept; a deck fails only on a crossing before the
       ramp starts; refinement uses the larger of 2.5 % and 1 ps.
     - tests/test_decks.py (inv_1 at 1.5 ns and 4 ns gives a negative
       cell_fall that is kept); tests/test_tables.py (misses near zero,
       a zero-crossing function converges).
   * - R6
     - Slew axes from the driver waveform gave wrong ss and ff axes.
     - high
     - Axes from the same cell's delay tables of that corner.
     - tests/test_conditions.py (tt, ss and ff axes). The report's ss figure
       at tt conditions follows in issue 5.
   * - R7
     - CI would have needed 93 to 109 minutes on 2 cores.
     - high
     - Rendered model block, one thread per run, refinement that probes only
       unconfirmed cells, a 5 ps step bound.
     - .ci/run prints the wall time of each step; the README gives the CPU
       time of the CI sample.
   * - R8
     - A chain of single NAND3 stages fails the path rules.
     - high
     - A stage is a pair of own NAND3 cells.
     - Not built yet (issue 5 and later).
   * - R9
     - The XOR positive_unate fault is not caught by signoff's sense check.
     - medium
     - Caught by discovery against the kit and by arc completeness.
     - The two `[[fault]]` entries xor_positive_unate_discovery and
       xor_positive_unate_completeness in signoff/ersa.toml, run by every
       `signoff run`; tests/test_discovery.py: test_fault_caught_by_both_checks.
   * - R10
     - signoff does not simulate disable arcs or output-pin capacitance.
     - medium
     - Second simulations of both; see case 2 of section 2, which shows
       that the planned disable deck is itself wrong. Built with issue 4
       (section 5 below).
     - `python3 -m ersa second` in CI; tests/test_second.py.
   * - R11
     - Two 200-sample sigmas differ by one standard error, so a 15 % bound
       fails correct renderings.
     - medium
     - 800 copies a side for mismatch, edited-file decks for global.
     - Check 1 of `python3 -m ersa renderings` (by hand, not in CI yet):
       800 copies under `tt_mm` against 800 rendered draws;
       tests/test_renderings.py.
   * - R12
     - A cache keyed on size and time returned stale values.
     - medium
     - The key hashes the deck, the contents of every included file,
       followed recursively, and the ngspice version.
     - tests/test_simulation.py: an edit of an included file that keeps its
       size, and an edit two includes deep, both miss the cache.


2. Second review
----------------

Four cases were found by reading the plan. Each row gives what was run,
whether the case holds, and the rule that the part will carry. Every case
whose part is not built stands on `signoff/pending` as `todo:review2-N`.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Case
     - Failing case
     - Severity
     - Rule or fix
     - Status
   * - 1
     - No check reads the written LVF sigma, so sigma written as variance
       (F3) or swapped rise and fall tables would ship.
     - high
     - The sensitivity against Monte Carlo check takes its sigma from the
       written Liberty, at points that differ in both axes, in CI and on the
       full library. CI writes full LVF tables for at least one small cell.
     - Holds for the plan by reading. Not built yet (issue 5).
   * - 2
     - The disable delay measures the pull resistor. On ebufn_1 at tt,
       with R = 1 ns / C, the time to 90 % of VDD was 987 ps at 0.5 fF and
       122 ps at 5 fF, and doubling R multiplied it by 2.0 to 2.7. Above
       about 12 fF the cell cannot hold Z above 90 % of VDD against the
       pull at all (1.05 V against 20 kohm). The suggested fix, a pull sized
       for load plus pin capacitance less a released copy, still moved by
       44 to 92 ps with R, because the cell puts about 0.28 fC onto Z as it
       turns off.
     - high
     - No pull-based definition met 5 % or 2 ps at both ends of the load
       axis. The best candidate found holds Z at a fixed level with an
       ideal source and times the cell's current falling to a share of its
       held value, which is flat with load by construction. The rule is
       chosen and bounded in issue 4.
     - Holds, and is worse than stated. Study decks run on ebufn_1 at tt
       (ngspice, one step of 1 ps). Not built yet (issue 4).
   * - 3
     - An unbuffered pass-gate input loads its driver with the output load,
       which an ideal-source table and one pin capacitance do not show.
     - high
     - Every written cell is timed on a path with inv_1 driving each input,
       at a light and a heavy output load, against ngspice within 10 %.
       Pass-gate cells that miss are buffered or left out.
     - Holds for the plan by reading. Not built yet (issues 3 and 4).
   * - 4
     - Global draws rendered around the ss or ff parameter file count
       die-to-die spread twice in the report's Monte Carlo 3-sigma against
       the ss corner.
     - high
     - Global and combined runs draw around the tt parameter file at the
       corner's voltage and temperature. The corner's own process is kept
       for its nominal tables and mismatch LVF.
     - Holds for the plan by reading. The rule is in the renderer
       (`variation.GLOBAL_SECTION`): tests/test_variation.py renders a
       global draw at ss and at ff into the same parameter file as at tt,
       with tt's values where nothing is drawn. The ss and ff corners that
       use it are not built (row todo:review2-4 of the open items).


3. Changes made while building
------------------------------

The departures from the architecture listed in section 7 of the datasheet
went through the same kind of review as the plan, each time by a separate
run given only the documents and the code, which ran its own short
experiments on ERSA's decks. Rows B1 to B3 are the first departures, rows
B4 to B12 the first review's findings, and rows B13 to B18 the findings of
the second, on side-state pruning, the CI sample and the faults. Rows B20 to
B25 are the faults that a probe of the job runner and the writers found.
Each has a test that was run on the code before its fix and failed there.
Rows B26 to B32 are the findings of a review of the step classes and the
repairs of rows B20 to B25, by a separate run given the documents and the
code, which ran its own decks.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - With the direction table alone, a pass-gate XOR with an inverter on
       B had A and B taken as outputs, because each reaches VGND through the
       XOR node and the inverter.
     - high
     - A port that drives a gate and reaches a rail only through another net
       that drives gates is an input.
     - tests/test_netlist.py: test_buffered_pass_gate_xor.
   * - B2
     - Probing only cell centres cannot tell which axis needs a point.
     - medium
     - A missed centre probes its four edge midpoints, and the edge that
       misses names the axis.
     - tests/test_tables.py: refinement on a function curved in slew only
       inserts slews and no loads.
   * - B3
     - The Verilog model had no specify block, which signoff's liberty check
       requires.
     - medium
     - Specify delays are cell_rise and cell_fall at the middle point of the
       cell's first grid.
     - tests/test_flow.py and tests/test_views.py, and signoff's liberty
       check in CI.
   * - B4
     - The settling time of four times default_max_transition is too short
       at ss_100C_1v60, where the header still says 1.5 ns but outputs
       reach 5 to 6.3 ns; kit inv_1 at 5 ns and 0.41 pF ended at 1.39 V.
     - high
     - Each group first measures its output transitions at the four corners
       of its grid, with a settling time that doubles on an unsettled try;
       every later deck settles for three times the slowest transition
       among its points.
     - tests/test_tables.py (settling and retries).
   * - B5
     - The direction rules still misread two structures: a mux with one
       inverted leg takes D0 as an output, and a pass-gate XOR whose X also
       drives an XNOR inverter takes X as an input without asking for
       outputs.
     - medium
     - Not fixed yet. Both are listed misses, to be fixed with the own
       XOR2 and mux netlists of issue 3.
     - tests/test_netlist.py: test_mux_with_one_inverted_leg and
       test_pass_gate_xor_with_xnor_output_asks_for_outputs (strict xfail).
   * - B6
     - A drive-4 buffer never reaches 1.5 ns within the sizing sweep (1.35 ns
       at 512 fF), and the error stopped the whole run.
     - high
     - The sweep is extended by sixteen times its last load, at most twice,
       and a cell that still misses, or whose decks fail, is left out and
       listed while the others go on.
     - tests/test_flow.py (own load limits).
   * - B7
     - signoff's between-points check takes the centre of a cell, which the
       refinement has already probed, so it does not test points the fit
       never saw. A surface curved one way along slew and the other along
       load passes at the centre and misses at the edges.
     - medium
     - ERSA's own A3 check compares every group with ngspice at two edge
       midpoints and a (1/3, 2/3) point of cells spread over the grid,
       points no step simulated, against 5 % or 2 ps, and a miss leaves the
       cell out.
     - tests/test_tables.py (a saddle surface caught by the unseen points);
       the A3 column of the run report.
   * - B8
     - The CI sample spent 85 % of its ngspice time in refinement, and the
       twelve cells of the specification would need about 88 minutes of
       tables on 2 cores.
     - high
     - Parts of a confirmed cell stay confirmed, edge probes are merged and
       skipped in the last round, decks are grouped by load so that light
       loads settle briefly, and an axis may not pass 24 points.
     - The CPU time of the CI sample in the README and the run report.
   * - B9
     - A 5 ps step made a 7 ps output transition 0.8 ps long against a
       0.1 ps step.
     - low
     - Each point's step bound follows its estimated output transition,
       1 ps under 15 ps, 2 ps under 40 ps, 5 ps above. The classes of row R14
       replace these.
     - tests/test_decks.py and tests/test_tables.py (step classes).
   * - B10
     - Three-state arcs would get no specify path, which signoff's liberty
       check requires.
     - medium
     - Write enable and disable paths in the three-state specify form.
     - Not built yet (issue 4).
   * - B11
     - Refinement had no count limit on the points it simulates.
     - low
     - The axis limit of row B8, and a group that still misses after three
       rounds fails.
     - tests/test_tables.py (a step function fails).
   * - B12
     - The sizing deck settled for 40 ns whatever the load.
     - low
     - Sizing uses the same measured settling as the tables.
     - tests/test_flow.py (own load limits).
   * - B13
     - The cache key held the absolute paths of the included files, so the
       copy of the project that a fault build runs in found no entry: the
       F1 build reran all 320 decks, 1108 s of ngspice CPU.
     - high
     - The key replaces each include path by the digest of the file's
       content, recursively.
     - tests/test_simulation.py: the same deck in another folder hits the
       cache.
   * - B14
     - Side states dropped on the first grid can be slowest between its
       points. A synthetic dropped state with a 10 % bump inside one cell
       escaped pruning and the A3 check in 20 of 36 cells.
     - medium
     - The first round simulates every state at the cell centres and keeps
       again any state slower there. A bump away from the centre and the
       unseen points still escapes.
     - tests/test_tables.py: a state slowest at the centres is kept again;
       a state slowest off every probe is a listed miss (strict xfail).
   * - B15
     - F1 was caught only through signoff on one CI cell, and arc
       completeness did not catch it.
     - medium
     - Completeness requires every group without `when` to list every
       sensitised state of its sense, and F1 has a second entry against
       `ersa complete`.
     - tests/test_discovery.py: test_completeness_group_missing_one_listed_state;
       the fault first_side_state_completeness.
   * - B16
     - No positive_unate or binate kit table was compared with the kit in CI.
     - medium
     - The kit's mux2_1 joins the CI sample, and `make library` fails when
       its sign-off fails.
     - signoff's reference and arcs checks in CI.
   * - B17
     - Discovery compared sets, so a group written twice passed.
     - low
     - Arcs are counted, and completeness flags a group written twice.
     - tests/test_discovery.py: test_discover_counts_a_group_written_twice,
       test_completeness_group_written_twice.
   * - B18
     - Input capacitance came from the first side state only; ersa_xor2_1
       pin A measured 1.66 fF to 5.11 fF across states and 1.66 fF was
       written.
     - low
     - The largest over every group and side state of the pin.
     - tests/test_tables.py: test_capacitance_is_the_largest_over_side_states.
   * - B19
     - ABC stops on an assertion when the library has no two-input AND,
       NAND, OR or NOR cell, which is true of the specification's own cell
       set, so no written library could be mapped (specification A9).
     - high
     - The kit's nand2_1 joins both samples, as inv_1 did for the same
       reason.
     - tests/test_mapping.py: test_committed_library_maps_the_design and
       the failing made-up libraries; `make mapping` in CI.

   * - B20
     - A cache entry was used as it stood. One changed digit of a cached
       value reached the Liberty with exit 0, and a truncated, emptied or
       garbage entry stopped every later run with a JSON traceback.
     - high
     - Each entry holds its key and a SHA-256 digest of key and values. An
       entry that does not parse or match is named, moved to
       `build/cache/damaged/` and simulated again.
     - tests/test_runner_faults.py: test_changed_digit_in_a_cached_value_is_not_used,
       test_damaged_cache_entry_is_moved_aside_and_simulated_again (seven
       kinds of damage), test_failed_cache_write_leaves_no_entry.
   * - B21
     - Outputs were written in place. A full disk or a file-size limit left
       a truncated Liberty under its final name, and a failed run left the
       earlier Liberty beside a new summary and report.
     - high
     - Every output is written under a temporary name, flushed, and renamed
       with the others under a lock on the folder. A run in which no cell
       passed leaves the earlier set and keeps its own report in
       `build/failed/`.
     - tests/test_outputs.py: the full-disk, file-size-limit, interrupt,
       failed-rename, failed-run, stale-Verilog and lock cases.
   * - B22
     - A hung ngspice hung ERSA, since nothing bounded a run.
     - medium
     - A guard ends a run past 20 times the slowest finished deck of its
       kind, never before 300 s, and fails only that deck.
     - tests/test_runner_faults.py: test_guard_bound_follows_the_slowest_deck_of_its_kind,
       test_hung_ngspice_is_ended_by_the_guard.
   * - B23
     - Two runs on one build folder crashed in 4 of 4 trials, because the
       first removed a run folder that both used.
     - medium
     - A run folder is named by the deck's key and the process id.
     - tests/test_runner_faults.py: test_two_runs_on_one_build_folder.
   * - B24
     - File-system errors, a damaged entry and a full disk ended in
       tracebacks. SIGTERM and SIGKILL left pool workers running. A killed
       ngspice was retried without trace, and a silent ngspice was reported
       as an output that does not settle.
     - medium
     - One `ersa: error:` line naming the file with exit 2. Signals end the
       workers and their ngspice runs and name the cache to resume from.
       Retries are logged and counted in the report. A silent run says that
       its measurements are missing.
     - tests/test_runner_faults.py: the error-line, signal, retry and silent
       ngspice cases.
   * - B25
     - A kit header with the lower slew threshold above the upper was
       accepted, and the cell was later left out as one that does not
       settle.
     - low
     - The header is refused when it is read, naming the attribute and line.
     - tests/test_conditions.py: the swapped, equal, out-of-range and
       derate cases, with tests/cases/liberty/header_swapped_slew.lib.

   * - B26
     - A point's entries depend on its deck-mates. The rest before the
       second edge follows the deck's slowest ramp, and internal nodes of
       a22oi_1 still move after the output has settled. A1 to Y cell_rise
       at 0.651 ns and 0.5 fF read 212.90 ps alone and 213.75 ps beside a
       1.5 ns point, at a 2 ps step.
     - medium
     - Not fixed. A rest that each point sets alone would shorten it where
       the error is largest. The shift is within half the refinement bound.
       Sensitivity decks (issue 5) must hold the same points as the
       nominal decks that they are subtracted from.
     - tests/test_decks.py: test_point_gives_the_same_entries_alone_and_beside_a_slower_point
       (strict xfail).
   * - B27
     - The step study measured points only in decks of up to 32 copies,
       whose faster deck-mates hold the step down. Alone, the step error
       of some points was up to four times larger, and the flow runs many
       points alone in refinement and A3 decks.
     - high
     - Each point of the study also runs alone at its class's step against
       a reference alone, and both must pass.
     - tests/test_steps.py: test_runs_of_a_deck,
       test_verdict_at_the_limit_together_and_alone;
       reports/steps_tt_025C_1v80.txt.
   * - B28
     - The study measured the first side state of each group, which need
       not be the state that the Liberty holds.
     - medium
     - The study runs every side state and compares the slowest, as the
       Liberty holds it.
     - tests/test_steps.py: test_deck_jobs_run_every_side_state,
       test_group_values_take_the_slowest_state_in_both_orders.
   * - B29
     - An 800-copy deck of the planned mismatch check took 720 s of wall
       time, past the guard's 300 s floor for the first deck of a kind.
     - high
     - The guard's floor is also 1 s a measurement. Splitting such decks
       to fit the Monte Carlo share of CI belongs to issues 5 and 11.
     - tests/test_runner_faults.py: test_guard_floor_grows_with_the_measurements.
   * - B30
     - The study's verdict passed with a class that no point fell in.
     - low
     - A class without a deck fails the study.
     - tests/test_steps.py: test_verdict_fails_when_a_class_has_no_deck.
   * - B31
     - `ERSA_WORKERS=abc` ended in a traceback with exit 1.
     - low
     - A worker count that is not a whole number of 1 or more is refused
       with one error line.
     - tests/test_runner_faults.py: test_garbled_worker_count_fails.
   * - B32
     - Three-state disable arcs have no output edge for the floor, the
       study has run at tt only, the run folder's `.spiceinit` is not in
       the cache key, and interrupted decks leave their run folders.
     - low
     - Disable decks run at a fixed 2 ps step, which the disable study
       checks against a 0.5 ps reference (issue 4). The study runs again at
       each corner with issue 15. The `.spiceinit` holds only the thread
       count, which changes no value. Run folders of interrupted and failed
       decks are kept for inspection.
     - reports/shares_tt_025C_1v80.txt for the disable step; none yet for
       the rest.

4. Review of the work items of the second turn
----------------------------------------------

The findings R13 to R17 of the ERSA design review are listed below. Rows
whose part is not built yet name the issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - With every statistical item added, CI would end after about 67
       minutes on 2 cores, and the nominal step took 13 minutes of it on a
       quiet machine.
     - high
     - Each later item has its own share of wall time. The nominal step
       comes down by step classes chosen from a study (row R14).
     - .ci/run prints the wall time of each step; the README gives the
       characterisation of the CI sample pinned to 2 cores, before and
       after the new classes. The Monte Carlo share was measured in the
       CI run of commit c64ad11: 848 s of wall time on 2 cores against
       its 6 minutes, not met (row M1); the whole run took 2326 s. The
       Figure 1 share was measured in the CI run of commit b0cc74b: 146 s
       against its 3 minutes (row G1); that whole run took 2290 s.
   * - R14
     - A step error limit of a quarter of the 1 ps floor ruled out any
       saving from larger steps.
     - high
     - The step error at each point stays below half the refinement bound
       there. Each point takes the step of the class of the floor under its
       faster output edge, a twentieth of the edge at the class's upper
       limit. The study also probes, in each class, the points whose delays
       lie nearest zero, every side state, and each point alone in its deck.
     - reports/steps_tt_025C_1v80.txt, made by `make steps`;
       tests/test_steps.py and the step tests of tests/test_tables.py.
   * - R15
     - Three-state cells on timed paths have no crossing once disabled.
     - medium
     - Paths through three-state cells use the data arc with the output
       enabled.
     - Not built yet (issue 14).
   * - R16
     - The rendering check cannot hold at ss and ff when global draws are
       taken around tt.
     - high
     - A corners item with its own locked limits, and the rendering check
       edits the file that the renderer draws around.
     - Not built yet (issue 15). The locked limits file is in signoff/.
   * - R17
     - The empirical 99.865 % point of 200 samples reads about 0.35 sigma
       low and would look like skew.
     - medium
     - Mean plus three standard deviations, with the Cornish-Fisher point
       and the empirical point printed beside it. ersa/moments.py keeps the
       mean, the sample sigma, the adjusted skewness, both Cornish-Fisher
       points and both empirical points with their order statistics, and
       `ersa montecarlo` prints them for every compared entry. Over 1000
       draws of 200 normal samples the Cornish-Fisher point averages 3.00
       sigma and the empirical one 2.68. A single draw scatters by about
       0.23 sigma through its skewness, so not every draw reaches 2.9
       sigma; that is a listed miss. The Figure 1 report takes the
       3-sigma delay as the mean plus three sigma and prints both points
       and the sample count beside it at every grid point (section 9).
     - tests/test_moments.py: test_cornish_fisher_reaches_2_9_sigma_on_200_normal_draws,
       test_empirical_points_read_low_over_1000_normal_draws, and the
       listed miss test_cornish_fisher_reaches_2_9_sigma_on_every_normal_draw;
       tests/test_figure.py::test_difference_by_hand; section 3 of
       reports/figure1_tt_025C_1v80.txt.


5. Three-state cells
--------------------

The rows below were found while building the three-state cells of issue
4, and rows T6 to T12 by a review of that work by a separate run, given
the documents and the code, which ran its own decks and OpenSTA scripts.
Row T13 came from issue 30. Rows T1 to T5 have a test or run that failed
before the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The issue's disable deck, a pull whose RC is the same at every load
       timed to 10 % of the swing, measures the pull (architecture,
       section 6).
     - high
     - The output is held 10 % of the swing off its driven rail through
       100 ohm, and the delay runs to the last fall of the cell's own
       current under a share of its driven value.
     - tests/test_three_state.py:
       test_disable_of_the_kit_buffer_does_not_measure_the_holding_resistance;
       the disable check of `python3 -m ersa second`.
   * - T2
     - At shares of 10 % and 15 % the current of ebufn_1 fell under the
       share, rose again and fell once more at fast input slews, so the
       delay jumped between neighbouring slews.
     - high
     - The share is 25 %, the least that the disable study finds falling
       once at every point.
     - reports/shares_tt_025C_1v80.txt; tests/test_shares.py.
   * - T3
     - With its enable devices next to Z, the own tristate inverter coupled
       the TE_B edge into Z. In a probe run of the enable decks, not
       committed, fall_transition at a 16.5 ps slew jumped from 46.4 ps at
       1.75 fF to 38.5 ps at 2.25 fF, and the enable group did not converge.
     - high
     - The enable devices sit at the rails and the A devices next to Z,
       as in the kit's ebufn_1.
     - reports/ci_tt_025C_1v80.txt, where the group converges.
   * - T4
     - The F1 patch leaves a three-state group one side state, so one
       edge, and the Verilog writer stopped the fault's build.
     - medium
     - A three-state pin whose groups lack an edge gets no specify path.
     - tests/test_three_state.py:
       test_enable_and_disable_make_one_six_value_path; signoff faults.
   * - T5
     - A cell whose output is driven to one level only stopped the whole
       run in the sizing of its load axis.
     - medium
     - Sizing takes only the edges that the cell gives.
     - tests/test_three_state.py:
       test_sizing_takes_only_the_edges_that_the_cell_gives, with
       tests/cases/ersa_pulldown_enable.spice.
   * - T6
     - OpenSTA adds a three-state output's own capacitance to the net that
       it drives, so with the load equal to the index value (R10) that
       capacitance counts twice. In the review's run ersa_einvn_1 driving
       inv_1 at a 0.1225 ns slew timed 109.9 ps rise and 72.1 ps fall in
       OpenSTA against 81.8 ps and 48.2 ps in ngspice.
     - high
     - Not fixed here, because the issue and R10 set the load to the index
       value. The timed paths of issue 14 time every written cell driven
       by inv_1 and must settle the load of a three-state pin there. The
       kit's index, which starts at 0.5 fF plus its Z capacitance, points
       to the index less the driver-off capacitance.
     - None yet (issue 14); the row todo:A4 of `signoff/pending` names it.
   * - T7
     - The disable delay depends on the hold level of its test circuit.
       In the review's run ebufn_1 from 1 to Z at a 1.5 ns slew read
       -111.8 ps, -172.2 ps and -243.5 ps with the output held 5 %, 10 % and
       20 % off its rail.
     - high
     - Not fixed. In scratch runs, not committed, neither a current share
       from 10 % to 50 % nor a conductance taken from two hold levels was
       free of the hold level at slow slews, where the input moves by less
       than a millivolt a picosecond. The architecture's own test, the resistance
       doubled, is met. The disable study reports the move.
     - reports/shares_tt_025C_1v80.txt, column hold.
   * - T8
     - In the review's comparison the disable tables of ebufn_1 lie far
       from the kit's, a median error of 41 % on cell_rise and 88 % on
       cell_fall, and signoff does not compare them.
     - high
     - Not fixed. The kit's rule is not known, and at slow slews any rule
       reads another point of the input ramp. The datasheet gives the
       comparison (section 3.1). The kit median that signoff computes
       does not hold disable tables.
     - None.
   * - T9
     - Both second simulations passed on a library without its three-state
       cells.
     - medium
     - A cell of the sample that floats an output must be in the Liberty
       with three_state and a disable group, and a sample with nothing to
       check fails.
     - tests/test_second.py: the left-out and nothing-to-check cases.
   * - T10
     - The disable second simulation shared the flow's deck and readout,
       so a swapped rule in the flow would have passed it.
     - medium
     - The check reads each edge by its own rule. The deck is still the
       flow's.
     - tests/test_second.py: test_disable_check_reads_edges_by_its_own_rule.
   * - T11
     - Mapping takes the bus cell of least area alone. ersa_einvn_1 needs
       inverters on both inputs, and the mapped design had 75 cells of
       409.1 um2 in the review's run, against 69 cells of 394.1 um2 with
       ebufn_1.
     - low
     - Not fixed. The check requires a mapping onto library cells, not the
       smallest one.
     - None.
   * - T12
     - The committed report of the second simulations held no three-state
       pin.
     - low
     - The report is written again on the committed sample.
     - reports/second_tt_025C_1v80.txt.
   * - T13
     - The own cells sheet, section 7, put A's devices of ersa_einvn_1 at
       the rails and called a floating Z isolated from A. The netlist is
       the reverse, and an edge of A couples into Z.
     - medium
     - The sheet follows the netlist.
     - None.


6. Sigma by sensitivity
-----------------------

The rows below come from a review of stage 8 as first built for issue 5,
made by a separate run that was given the documents and the code and ran
its own probes (the CI sigma scope, playback, a 7 by 7 sigma grid of
ersa_nand3_1 A to Y, all 15 parameters of ebufn_1's disable group at three
hold levels, and both kept side states of a22oi_1 A1 to Y). Its probe
scripts were not committed. Rows V1, V3 and V7 got their tests with the
fix. The zeroed-model test of V3 failed on a first version of the fix,
which played back one point a table kind, and passes on every point.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The disable sigma of ebufn_1 at a 0.01 ns slew was mostly an
       artefact: X0 at minus and at plus one sigma both slowed 1 to Z
       (18.44 and 15.96 ps against 15.67 ps), because the last fall of
       the current under its share jumped, and the written sigma of 1.3
       to 1.9 ps moved to 0.3 to 0.4 ps at other hold levels.
     - high
     - Each side state's sigma run holds an unperturbed deck. Where the
       sigma that the quadratic terms add (variance s^2 + 2 c^2 a
       parameter) moves an entry's linear sigma by more than half the A5
       bound, the group gets no sigma and is listed. A first rule that
       judged each parameter's quadratic term alone against the
       refinement bound left 10 of 40 groups of the first release
       without sigma, among them nand3_1 A to Y for a poly CD term of
       -1.05 ps on a cell_fall whose global sigma is 21.7 ps and mismatch
       sigma 33.8 ps (1.5 ns, 0.5 fF).
     - tests/test_sensitivity.py (just inside and past the bound and its
       floor, both signs slower, either order of parameters);
       reports/lvf_tt_025C_1v80.txt, where ebufn_1's disable group and six
       others carry no sigma (row spec:M7 of the open items).
   * - V2
     - Transition sigma read between the 4 by 4 sigma points of
       ersa_nand3_1 A to Y missed A5 by 3.9 times at 0.45 ns and 10 fF.
     - high
     - Sigma points are refined until every cell centre holds.
     - tests/test_sigma_refine.py; the CI between point.
   * - V3
     - Playback at one middle point could not tell a model from none: 22 of
       30 entries would have passed with every sensitivity at zero.
     - medium
     - Every sigma point is played back, and the report counts the entries
       whose predicted move passes the bound.
     - tests/test_playback.py: a model of kit inv_1 with its sensitivities
       zeroed fails.
   * - V4
     - A device with `mult=2 m=2` got mult 4 in its delvto expression, so
       its mismatch sigma came out sqrt(2) low.
     - medium
     - A device keeps the X line's `mult=` and `m=` apart. The delvto
       expression takes `mult=`, and ngspice places `m=` copies in
       parallel with one shared delvto, which a run of 2000 copies a
       device under the kit's tt_mm section confirmed (22.93 mV against
       22.76 mV for `mult=2 m=2`).
     - tests/test_variation.py (each form against its hand figure; they
       failed before the fix); reports/multiplicity_tt_mm.txt.
   * - V5
     - At ss and ff the sensitivities would perturb around the corner's own
       parameter file, where the second review, case 4, centres global
       variation on tt.
     - medium
     - The global decks are rendered around tt at every corner, and where
       the corner's block is not tt's, each side state gets an unperturbed
       deck on the tt block that centres the global part's quadratic
       check. Playback, whose saved nominal is the corner's own, is refused
       at such a corner, and so is a run that would write its sensitivity
       sigma (row todo:review2-4 of the open items).
     - tests/test_sensitivity.py: the decks of an ss run and the global
       part centred on its own run; tests/test_playback.py and
       tests/test_flow.py: the refusals at ss and ff.
   * - V6
     - The deck builders make one deck a cell, arc and step class, and the
       alter block ends the deck, so one Monte Carlo deck cannot yet carry
       every arc of a sample.
     - medium
     - Not fixed here; it is the Monte Carlo issue's to build.
     - None yet.
   * - V7
     - The LVF tables that CI writes were read by no check, so a sigma
       written as a variance (fault F3) would have passed.
     - medium
     - `ersa playback` first reads every written sigma back against the
       saved sensitivities, and fault F3 is a `[[fault]]` entry.
     - tests/test_playback.py readback tests; signoff fault
       sigma_as_variance.
   * - V8
     - The CI library carries LVF on 3 of its 28 groups.
     - low
     - Not fixed. CI's budget holds the sigma scope of one group a class
       of arcs; `make lvf` writes every group.
     - The Liberty header names the scope.
   * - V9
     - The kit's special devices keep their mismatch in model-card terms,
       not in a delvto expression, and a hierarchical device name is not
       a plain ngspice vector name.
     - low
     - Hierarchical names fixed in section 7 (row N3). The special
       devices' variation rule is not built, and a cell that holds them
       gets nominal tables only (row N4).
     - tests/test_hierarchy.py::test_alter_reaches_a_flattened_device;
       tests/test_flow.py and tests/test_variation.py refusals of the
       special devices.
   * - V10
     - A side state within a hair of the slowest is not perturbed, and
       ties go to the first state.
     - low
     - Not fixed. On a22oi_1 the two nearly tied states were fully
       correlated, and the 3-sigma point of their maximum lay within 2.3
       ps of the slowest state's on about 2 ns.
     - The review's probe, not committed.


7. Netlists as contributors send them
-------------------------------------

Rows N1 to N9 were found while widening the netlist reader and
recognition to hierarchical netlists, the kit's special devices and
combinational loops. Rows N10 to N17 are the findings of a review of that
work by a separate run, given the documents and the code, which ran its
own netlists and ngspice decks against the flattened text. Its probe files
were not committed. Every row marked fixed has a test that failed on the
code before the fix, except N2, shown by a deck run by hand at commit
059e50e. Row N6 is a weakness with no test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - A cell built from other subcircuits was refused with "model ... is
       not supported".
     - high
     - The reader flattens subcircuit instances to any depth with
       instance-path names and passes X-line values to the child's
       declared parameters. A missing child, a wrong node count, an
       undeclared parameter and a subcircuit that instantiates itself end
       in an error naming the line, the last with its chain.
     - tests/test_hierarchy.py. `python3 -m ersa cell` with
       `--sigma-scope all` on tests/cases/hierarchy/ersa_buf_4.spice and
       tests/cases/ersa_buf_4.spice at commit bde192c: Liberty equal but
       for the command comment, 360 entries equal, sigma CSV identical.
   * - N2
     - A flat file with a file-level `.param` and more than one
       subcircuit reached its decks as a verbatim cut of the one
       subcircuit, without the `.param` line, and ngspice stopped on
       "Undefined parameter [wn]".
     - medium
     - A cell whose values use parameters, or that instantiates
       subcircuits, reaches its decks as the flattened subcircuit with
       every value a number.
     - tests/test_hierarchy.py::test_flat_netlist_with_file_parameters_is_written_as_numbers.
   * - N3
     - The mismatch `.control` block refused a flattened device name,
       because a dot cannot stand in an ngspice vector name.
     - medium
     - The printed name escapes the dots, and the device path keeps them
       as ngspice names the device.
     - tests/test_hierarchy.py::test_alter_reaches_a_flattened_device;
       the LVF run of row N1.
   * - N4
     - sky130_fd_pr__special_nfet_01v8 and
       sky130_fd_pr__special_pfet_01v8_hvt were refused, and with them
       mux4_2, mux4_4 and most of the kit's sequential cells.
     - high
     - The reader takes them, and the model block includes their discrete
       model and mismatch files from the corner file of the section. Their
       variation rule is not built, so the sigma stage, playback and the
       rendering checks refuse such a cell, which gets nominal tables
       only and stands under spec:M7.
     - tests/test_modelblock.py::test_special_block_equals_kit_lib_line
       on mux4_2 and dlrtp_1; tests/test_flow.py, tests/test_playback.py,
       tests/test_renderings.py, tests/test_variation.py.
   * - N5
     - fah_1 was refused as sequential because of a gate loop through two
       channel-connected components.
     - high
     - Components are grouped into strongly connected parts of their
       gate dependency, and each part is solved from both levels of each
       loop net, at most 8. A part with more than one stable combination
       at some vector is sequential, one with none is an error.
     - tests/test_loops.py: fah_1 equal to the kit, three own latches and
       the kit's dlxtp_1 and dfxtp_1 refused, a ring with no stable
       level, the loop-net limit at 8 and 9; the whole-kit report.
   * - N6
     - One stable combination of a loop's nets does not prove that the
       loop settles there from every start. A loop whose only binary fixed
       point is unstable would be taken for combinational, and a weak
       keeper that its write path overpowers shows as a conflict rather
       than as state.
     - low
     - Not fixed. No kit cell shows either, and the review's only case,
       an XOR of a net with its own buffered copy, is contrived.
     - None.
   * - N7
     - A kit cell whose devices sit on a supply without a standard name
       (KAPWR, LOWLVPWR, VPWRIN) is refused, and lpflow_isobufsrckapwr_16
       is counted as holding state because its KAPWR port is read as an
       output.
     - low
     - Not fixed. Supplies are found by name, as architecture section 2
       says.
     - reports/discover_all_tt_025C_1v80.txt lists them.
   * - N8
     - Discovery read the kit netlist once a cell.
     - low
     - The reader keeps each file's subcircuits while none of its files
       has changed, so the whole-kit sweep reads the Liberty and the
       netlist once.
     - tests/test_discovery.py::test_sweep_reads_liberty_and_netlist_once.
   * - N9
     - `ersa playback` of a sensitivity file whose cell is not in the
       sample ended in a KeyError traceback.
     - low
     - The saved group is looked up before the cell, and a missing cell
       ends in one `ersa: error:` line.
     - tests/test_playback.py::test_playback_of_a_special_cell_ends_in_one_error_line
       (case not_in_sample).
   * - N10
     - An `m=` on a subcircuit's X line multiplied the copies of every
       transistor below it, where ngspice 45 hands it to none of the kit
       FET lines below and lets it replace an inner `m=`. The own case
       tests/cases/hierarchy/parameters.spice then measured 203.4 ps
       flattened against 207.1 ps from its hierarchy.
     - high
     - An undeclared `m=` on a subcircuit instance is refused with a
       message that asks for it on the transistor lines. A child that
       declares `m` takes it as a parameter.
     - tests/test_hierarchy.py::test_m_on_a_subcircuit_instance_is_refused
       and test_m_declared_by_the_child_is_a_parameter.
   * - N11
     - A name that a child reads but does not declare, and a child's
       default, resolved over the file's parameters, where ngspice
       resolves them over the caller's scope: 0.42 um flattened against
       1.0 um and 0.8 um from the hierarchy.
     - medium
     - The child's scope lies over its caller's.
     - tests/test_hierarchy.py::test_child_parameters_resolve_as_ngspice_does
       and test_flattened_sizes_equal_ngspice_expansion, which prints w,
       l and m of every device under the hierarchy and under the
       flattened text and requires them equal.
   * - N12
     - A child's own `.param` line won over the value of the X line, where
       ngspice takes the X line's (1.0 um flattened against 0.65 um).
     - medium
     - The X line's values are set after the child's `.param` lines.
     - tests/cases/hierarchy/scopes.spice case scope_passed, in the two
       tests of row N11.
   * - N13
     - A dynamic latch of a pass gate and a half-keeper was taken for the
       combinational Y = A&S, because a loop net that floats never counted
       as stable. An ngspice run of the review held Y at 1.8 V for 48 ns
       after S fell.
     - medium
     - A loop net that floats keeps the guessed level on its charge.
     - tests/test_loops.py::test_own_latches_refused on
       tests/cases/loops/ersa_halfkeeper_1.spice.
   * - N14
     - A top-level `Xa.XN` beside device XN of instance Xa gave two
       devices of one name, which both decks then refused.
     - low
     - Flattened names are unique across levels, ignoring case.
     - tests/test_hierarchy.py::test_flattened_name_written_twice_across_levels.
   * - N15
     - Devices `a.XN` and `a_XN` printed their delvto difference under one
       name.
     - low
     - Dots are written `_0` and underscores `_1` in the printed name.
     - tests/test_hierarchy.py::test_printed_names_keep_dots_and_underscores_apart.
   * - N16
     - A value such as `{(0-1)^0.5}` ended the reader, and with it the
       whole-kit sweep, in a TypeError traceback.
     - low
     - A value that is not a real number is refused, naming the line.
     - tests/test_hierarchy.py::test_garbled_instance_of_a_child.
   * - N17
     - A `.global` line was ignored, a child that lists a port twice was
       reported as "port A reaches no device", and a special FET outside
       the widths of its model bins failed its decks with only "ngspice
       exited 1".
     - low
     - `.global` and a doubled child port are refused, naming the line. A
       failed deck's message carries ngspice's first complaint, such as
       "could not find a valid modelname". The sizes are not checked
       against the bins when the netlist is read, because ngspice 45 took
       w=0.421 um against a largest bin edge of 0.42 um and refused
       w=0.359 um against 0.36 um.
     - tests/test_hierarchy.py::test_global_line_is_refused and
       test_child_port_listed_twice; tests/test_simulation.py::test_failed_deck_names_ngspice_first_complaint.


8. Sigma by Monte Carlo
-----------------------

Rows M1 to M8 are the findings of a review of the Monte Carlo runs and
the A5 check of issue 11 by a separate run, given the documents, the code
and a run of the CI sigma scope. It ran its own probes: cost of sample
decks, each part of a sample deck alone against the shared deck (three
samples of both runs, 90 decks), fault F3 on a patched copy with the
run's cache, garbled saved runs and pending rows. Its probe files were
not committed. Each row marked fixed names its test, and M8 has none.
M1 is a measured budget that is not met.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The Monte Carlo step of CI needed about 20 minutes on 2 cores
       against the 6 of its share (row R13). A sample deck of the CI
       scope held 20 cell copies plus two driven copies and ran about
       11 ns at a 2 ps step bound, 5.8 s of ngspice CPU, and its cost is
       its copies times its transient.
     - high
     - Not met. The compared points are at the minimum of four and the
       arcs at one a class, which the issue allows to reduce, and the
       sample count stays 200. Each point now has its own schedule, an
       enable point ends at its timed edge, a combinational point is two
       copies of one edge each, and a single edge settles for 1.5 output
       transitions instead of three, so that a deck ends at 4.2 ns. In
       probes of one sample deck on this machine, under other load, the
       deck took 7.8 s of CPU with one schedule a side state, 5.8 s with
       one a point, 5.1 s with single-edge copies and 4.0 s with the
       shorter settling; the measurements moved by 0.03 ps at most, and
       the output stood within 0.06 V of its rail at t2, where the check
       allows 0.18 V. The step bound stays 2 ps, because the disable
       parts and the fast edges need it and one deck has one bound.
     - The CI run of commit c64ad11: 400 sample decks, 1608 s of CPU in
       848 s of wall time on 2 cores (README, section 4).
   * - M2
     - A run with fewer than 200 samples, or a negative seed, wrote no
       LVF at all and exited 0, after the whole characterisation.
     - medium
     - Fixed. A sensitivity run refuses any count but 200 and a seed
       that is not a whole number of 0 or more before it simulates.
     - tests/test_montecarlo.py::test_a_sensitivity_run_takes_200_samples_and_a_whole_seed.
   * - M3
     - The A5 check judged only what the saved runs held. With every
       entry of the one LVF group deleted from them, it passed.
     - medium
     - Fixed. Every class of the saved groups needs a group in the runs,
       and a group in the runs needs both runs at every kind and compared
       point. Every group that the Liberty gives LVF must be saved.
     - tests/test_montecarlo.py::test_coverage_fails_when_the_runs_hold_no_group_at_all
       and the other coverage tests.
   * - M4
     - A pending row named a group too loosely: kit nand3_1 matched
       ersa_nand3_1, B->Z matched TE_B->Z, a todo row counted, a row
       without an A5 figure counted, and the sense was ignored.
     - medium
     - Fixed. A row other than todo must say A5 and name the cell, arc,
       timing type and sense as whole words.
     - tests/test_montecarlo.py::test_a_pending_row_lists_a_group_only_by_its_whole_name_and_a5.
   * - M5
     - A sample deck had no limit on copies. `make lvf` would have put
       about 160 copies of every group of the first release into each of
       400 decks.
     - medium
     - Fixed. A deck of more than 200 copies is refused, and
       `--montecarlo-scope` names the groups that carry the runs, each
       class judged by its groups there. `make lvf` takes the CI scope. A
       group whose class no carried group judges is left out.
     - tests/test_montecarlo.py::test_a_plan_of_too_many_copies_fails,
       test_a_class_judged_by_one_group_leaves_out_the_others_of_its_class,
       test_a_group_of_a_class_that_no_judged_group_carries_is_left_out.
   * - M6
     - A value that is not a number in the saved runs ended in a
       traceback.
     - low
     - Fixed. Types are checked when the file is read.
     - tests/test_montecarlo.py::test_saved_runs_of_the_wrong_type_fail.
   * - M7
     - The compared points lay on the anti-diagonal, which maps onto
       itself when a table is transposed. A transposed global table of
       the NAND3 reached only 0.93 of the bound.
     - low
     - Fixed. The points sit at positions (0, 2), (1, 3), (2, 1) and
       (3, 0), none of whose mirrors is in the set.
     - tests/test_montecarlo.py::test_compared_points_span_both_axes_and_hold_no_mirror.
   * - M8
     - The README still said that Monte Carlo follows later, and the
       datasheet said that a combined run is made and that the report
       prints a 3-sigma delay.
     - low
     - Fixed. The combined sample is built by the code and run by no
       command yet, and the 3-sigma delay of the report follows in issue
       12.
     - None.


9. Figure 1 and the error histograms
------------------------------------

Rows G1 to G10 are the findings of a review of issue 12 by a separate
run, given the documents, the code at commit 972cf2b and a 50-sample
Figure 1 report of the CI scope. It ran its own probes on one core: a
50-sample Figure 1 run of seed 12, five decks of the nominal block
against the tt tables (within 0.9 ps at all 32 delays), one sample's
decks for one die, a failed load axis, a report of headings and prose,
and zero denominators. Its probe files were not committed. It did not
read signoff, nor decks.py beyond the step chunks and table jobs.

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The CI part of Figure 1 runs 1000 decks, five step classes a
       sample, and its probe estimated about 3.7 minutes on 2 cores
       against the 3 of its share (row R13).
     - high
     - Fixed. ngspice spends about 20 ms setting up each copy of the
       NAND3, most of a short deck's cost, so each point is now one
       copy of both edges, the table decks' own copy at the point's
       table step, in place of two single-edge copies. One sample's
       five decks went from 1.5 s to 0.9 s of CPU in a probe on one
       core, and the Monte Carlo means moved by 1.1 ps (0.1 %) at most
       over the 32 CI delays at 50 samples.
     - The CI run of commit 87d036c, with single-edge copies: 184 s, 1000
       sample decks of 307 s of CPU. The CI run of commit b0cc74b:
       146 s, 234 s of CPU (README, section 4).
   * - G2
     - Playback, the second simulations, the renderings and the step
       study print no histogram.
     - medium
     - None. Issue 12 names the errors that get histograms: the kit
       comparison per entry, the refinement and unseen-point errors,
       sensitivity against Monte Carlo, Monte Carlo 3-sigma against ss
       and the timed paths. The other checks print every value they
       judge, a few points each.
     - None.
   * - G3
     - A cell whose own load axis failed left `make figure1` with the
       other cell's groups only, and exit 0.
     - medium
     - Fixed. A cell that the nominal stage misses fails the report.
     - tests/test_figure.py::test_a_cell_that_the_nominal_stage_missed_fails_the_report.
   * - G4
     - `ersa kit-errors` passed when no arcs item of signoff's report
       carried table and ngspice values.
     - medium
     - Fixed. It fails then.
     - tests/test_kit_errors.py::test_command_without_table_values_fails.
   * - G5
     - A delay whose Monte Carlo spread crosses zero (mean -46 ps, sigma
       28.5 ps) gave ss against the 3-sigma delay as -124.6 % and became
       the worst optimism in percent.
     - medium
     - Partly fixed. The report also gives ss less the 3-sigma delay in
       ps and ss above the mean in Monte Carlo sigmas, with the extremes
       of each, and the table says which figures to read near zero. The
       interpolation and A5 histograms stay in percent, and their worst
       place names the simulated value.
     - tests/test_figure.py::test_sigmas_by_hand and the extremes tests.
   * - G6
     - The interpolation histogram at confirmed centres holds only the
       centres that passed, each against the grid of its round.
     - low
     - Stated in the run report. The unseen points, on the final grid,
       are the measure of the written tables (A3).
     - None.
   * - G7
     - The report of `make figure1` was not committed and row todo:M10
       still stood.
     - low
     - Fixed. reports/figure1_tt_025C_1v80.txt is committed and the row
       is gone. CI writes its own report afresh and checks its sections.
     - The `figure1` step of `.ci/run`.
   * - G8
     - A report of the five headings, each over one line of prose,
       passed the section check.
     - low
     - Fixed. Each section must hold a line of its own figures.
     - tests/test_figure.py::test_a_section_of_prose_alone_fails.
   * - G9
     - A 3-sigma delay, a sigma or a plain `.lib` delay of 0 ended in a
       traceback.
     - low
     - Fixed. Each fails with the place named.
     - tests/test_figure.py::test_zero_denominators_fail_with_the_place.
   * - G10
     - The optimistic region was given as a box that held pessimistic
       points, the table did not name the side state, and the sample
       decks' step in their metadata was always 2 ps.
     - low
     - Fixed. The optimistic points are listed by slew, the table has a
       state column, and a deck's metadata gives its own step bound.
     - tests/test_figure.py::test_optimistic_points_are_listed_by_slew.

The review also found, by its probe, that every sample is one die over
its split decks. A test now holds it:
tests/test_figure.py::test_plans_of_one_sample_share_its_global_block_and_mismatch_draws.
