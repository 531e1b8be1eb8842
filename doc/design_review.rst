Design review
=============

The table keeps the findings of the design review of the architecture, in the
numbering of that review. Each row gives the failing case that was shown, the
severity as given, the fix as it is built or the reason that none is built yet,
and the test or run that covers it. The failing cases of findings 15 and 16
come from direct runs of dfxtp_1 at tt_025C_1v80 made outside the project.
Cases at ss_n55C_1v60 lie at -55 C, outside the -40 C to 125 C over which the
sky130 device models are qualified, so the models extrapolate there.

.. list-table:: Findings
   :header-rows: 1
   :widths: 4 18 24 7 25 22

   * - no.
     - finding
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 1
     - A hold deck with a single D switch cannot make Q transition.
     - dfxtp_1 hold rise at 0.01 ns holds D low at both edges, so Q stays low
       at the passing end and every hold search fails its end check.
     - high
     - The hold deck has two D sources in series. They cancel at ``-L``, which
       is the failing end.
     - tests/test_search_spice.py runs one setup and one hold search each way
       at tt and checks the signs and both ends.
   * - 2
     - No hdll netlist runs in ngspice.
     - The hdll CDL gives ``nfet_01v8`` at 0.36 um, which has no model bin, and
       ngspice stops with "could not find a valid modelname".
     - high
     - hdll is characterised from the Magic extraction only, and a plain hdll
       netlist is refused with that reason. The hdll sample (dfrtp_4) is
       rebuilt in CI with ``parasitics = "c"``.
     - tests/test_netlists.py runs the hdll extraction of dfrtp_4 in ngspice
       and checks the refusal of a plain hdll netlist. signoff's logic and
       arcs items of signoff/hdll.toml and signoff/hdll_release.toml run in
       CI.
   * - 3
     - The cache key leaves out the cell netlist.
     - An edited netlist still hits every entry, so the clean Liberty is
       written again, and a plain run serves an extracted one.
     - high
     - The key hashes the full deck text with the cell netlist inlined, the
       contents of every model file that the deck loads and the ngspice
       version line.
     - tests/test_cache.py changes one device's length, the temperature line,
       one model file and the version line, each alone, and sees a new key.
   * - 4
     - CI does not end within its time.
     - Windows of 36 ns to 48 ns take 1.7 s to 2.6 s a transient, brackets of
       a clock period need 35 to 39 runs a pair, and each fault rebuilds a cell
       and corner.
     - high
     - Windows are timed from the clock-to-Q estimate, ``L`` is set per grid
       point, the pushout fault remakes one table at one corner, and the
       re-simulation runs one batch deck per cell and corner.
     - The budget (Budget, Wall time) and the CI wall time.
   * - 5
     - Grid refinement has no budget and reaches its point cap.
     - The shipped setup table bends by 104 ps/ns², a 3 by 3 grid misses its
       midpoint by 26 ps, and 1.5 ps needs 13 points an axis against a cap of
       12.
     - high
     - Release builds refine every constraint table at a threshold of 2.5 ps,
       probing new intervals only, warm-started from the bilinear value, with
       a cap of 16 points an axis.
     - tests/test_refine.py, and the unseen-point check on the CI sample and
       on every release library.
   * - 6
     - A run in which Q does not switch is taken for a failed run.
     - At ss_n55C_1v60 with a 0.2 ns setup offset ``.meas`` reports "out of
       interval", so no bracket end can ever fail.
     - medium
     - Pass and fail are read from the saved vectors. Only an ngspice error, a
       short transient or a missing vector makes a failed run.
     - tests/test_ngspice.py tells a passing, a failing and a failed run apart.
   * - 7
     - A libngspice session keeps every plot.
     - Resident memory grows by 5 MB a run at ss_n55C_1v60, which is 3.4 GB a
       worker over one arc of 666 runs.
     - medium
     - Each plot is destroyed once its vectors are read, and the old circuit
       is removed before a new one loads.
     - tests/test_ngspice.py measures resident memory over 50 runs.
   * - 8
     - ``default_operating_conditions`` names a corner other than the
       library's.
     - The ss_n55C_1v60 library gave tt_025C_1v80 as its default, and
       OpenSTA printed Warning 1144.
     - medium
     - The corner attributes are written from the corner, in the fragment and
       in the merged library.
     - The signoff liberty items at both sample corners (``signoff run
       signoff/hd.toml`` in CI), and tests/test_liberty.py.
   * - 9
     - Yosys cannot map an asynchronous reset onto dfxtp_1.
     - dfflibmap stops with "dffs with async set or reset are not supported"
       on a library of dfxtp_1 alone.
     - medium
     - Not yet built (the Yosys mapping).
     - Not yet built.
   * - 10
     - Two faults move no arc.
     - The cache fault compared corners whose decks differed in period, so
       nothing was reused, and the pushout fault left a bracket with no sign
       change, so nothing was written.
     - medium
     - Clock-to-Q decks depend on the clock transition and load only, and
       deck titles carry no corner, so two corners of one process and supply
       give decks that differ in their ``.temp`` line alone. The cache fault
       is caught by an own check at fixed stimulus (tt_025C_1v80 against
       tt_n55C_1v80), and the pushout check fails by name on a missing point.
     - The cache and pushout fault entries in signoff/hd.toml, run in CI.
   * - 11
     - The first device chosen for the latch fault has no model at twice its
       length.
     - ``special_nfet_01v8`` bins stop at 0.18 um, so ngspice stops at a
       length of 0.30 um, which is a crash rather than a catch.
     - medium
     - The fault doubles the length of X7 of the project's extraction, the
       ``pfet_01v8_hvt`` pull-up of the slave's forward inverter, which lies
       on continuous models. X1 of this extraction is a ``special_nfet_01v8``
       of the slave gate and was not used.
     - The latch fault entry in signoff/hd.toml, caught by signoff's arcs
       check in CI. The confirmation run is in the validation document
       (Validation, Latch transistor length).
   * - 12
     - sdfrtp_1 needs twice the searches that were counted.
     - Three pins with two side states each give 216 search pairs a corner,
       about 75 minutes at tt on two workers.
     - medium
     - Not yet built (sdfrtp_1).
     - Not yet built.
   * - 13
     - The pushout re-simulation bound is tighter than the search can meet.
     - A 0.1 ps bracket at a slope of 1.75 ps per ps moves the growth by 0.075
       points, and the step alone moves it by 0.024.
     - medium
     - The bound is clock-to-Q within 0.5 % of ``(1 + f)`` times nominal, and
       the pushout search stops at 0.2 ps or 0.05 %.
     - The pushout re-simulation check (``make validate``, run in CI).
   * - 14
     - The corner list counts ``_ccsnoise`` files and misses ``.lib.gz``.
     - hd holds 18 files for 16 corners, and hdll ships gzip files.
     - low
     - Both are handled when the shipped list is read.
     - tests/test_kits.py checks the shipped lists of both kits.
   * - 15
     - The plain netlist misses its 25 % bound against the kit.
     - Clock-to-Q of the plain kit SPICE lay 34 % from the kit's tables at the
       median and 50 % at worst, against 3.3 % and 12 % for the Magic
       extraction.
     - high
     - The extracted kind is the product's. The plain kind is a study
       (``make plain``). Its pooled median meets 25 % at 24.7 %, while its
       clock-to-Q lies 28 % and 38 % from the kit and stands on the pending
       list.
     - signoff's reference check on the sample libraries in CI, and on the
       plain library by ``make plain`` at commit 4b4bd0f06345 (Validation,
       Plain netlist).
   * - 16
     - The kit's constraint definition matches none of the method's criteria.
     - Setup of the extracted netlist lay 13 % from the kit at the median for
       pass-fail, 16 % for a 10 % pushout and 28 % for a 5 % pushout, so a
       10 % bound at the default criterion fails.
     - high
     - The constraint median is held to twice the specification's bound at
       most, as one figure for the class of constraint arcs, tightened to the
       measured figure. The study searches the kit's own criterion as well,
       and its setup and hold medians at tt_025C_1v80 miss 10 % (finding 27).
     - The ``[[goal]]`` on ``kit_median_error_tt_025C_1v80_constraints_pct``
       in each configuration, and the study (Validation, Constraints like for
       like).

A transient at 1.5 ns clock and D transitions stopped short once in the same
direct runs, so a failed run is retried once with half the step and Gear
integration before its search fails.

Cases from a second review of the plan
--------------------------------------

The second review worked cases through the plan without simulating them. Each
case was checked against the first sample build (``make sample`` and
``signoff run signoff/hd.toml``) before it was entered.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 22 26 26 22

   * - no.
     - case
     - what was run
     - fix as built, or reason for none
     - test or run
   * - 1
     - Constraints are never gated against the kit, and the 5 % pushout
       values were expected to lie 28 % from it, past any allowed bound.
     - signoff's reference check on the tt_025C_1v80 sample library put the
       written 5 % pushout constraints 19.3 % from the kit at the median.
     - The median is gated now at 20 %, the widest bound the specification
       allows for a class of arcs. The 5 % criterion stays in the product.
       The study of every criterion is on the pending list.
     - The ``[[goal]]`` with ``max = 20`` in signoff/hd.toml, run in CI.
   * - 2
     - The locked release limits name two corners, so libraries of the other
       three corners could ship unjudged.
     - Nothing was simulated. The release configurations sign off
       tt_025C_1v80 and ss_n55C_1v60 as locked, and the locked limits cannot
       be changed by the project.
     - CI fails when lib/ holds a library that no limits file names, so a
       library of a corner without a locked row cannot be released. The
       three corners stand on the pending list with that reason.
     - tests/test_release.py and the released-libraries step of .ci/run.
   * - 3
     - Grid refinement of every table in CI would take 43 to 97 minutes on two
       workers.
     - ``make sample`` took 6 min 49 s on two workers without refinement, at
       20 and 22 simulations a search (see the budget).
     - Searches start from the trend of the table row with a 100 ps bracket.
       Refinement is not yet built. Its rule is on the pending list:
       refinement runs in release builds, and CI simulates the committed axes
       from brackets near the committed offsets.
     - The CI wall time in the budget.

Review after the first release
------------------------------

The first release was checked from outside the project, and the findings
below were shown by runs. The table keeps the findings that the refined
constraint axes and the shipped-corner study answer, in the numbering of that
review.

.. list-table:: Findings after the first release
   :header-rows: 1
   :widths: 4 18 24 7 25 22

   * - no.
     - finding
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 17
     - Written setup and hold miss the 3 ps bound between grid points.
     - 49 of 80 random points between the grid points of the release missed
       by more than 3 ps, the worst by 17.8 ps (hd dfrtp_4 setup fall at
       ss_n55C_1v60, clock 0.353 ns, data 0.209 ns). The setup table of
       dfxtp_1 bends by about 200 ps per ns squared, so interpolation at 0.3
       of its last interval misses by about 20 ps.
     - high
     - Release builds refine every constraint table until its probes lie
       within 2.5 ps of bilinear interpolation, and the unseen-point check
       searches one point in every grid cell at 0.3 and 0.7 of its intervals
       against a bound of 3 ps. Refined axes and offsets are committed as
       seeds.
     - ``make unseen`` on the sample in CI, and the committed unseen-point
       report of every release library, checked in CI against its library's
       commit. tests/test_unseen.py and tests/test_unseen_spice.py.
   * - 18
     - The combined models drift from the kit's own ss and ff corners.
     - Extracted dfxtp_1 clock-to-Q at ss_100C_1v60 gave cell_rise 0.83 and
       fall_transition 0.80 of the kit's table at the median, and at
       ff_n40C_1v95 cell_rise 1.18 and rise_transition 1.36, while the
       discrete models gave 0.94 to 1.06 on delays.
     - high
     - The libraries keep the combined models. ``make study`` characterises
       every released cell at the kit's corners next to the targets with both
       model sets, and the comment and report of every target-corner library
       give the bias of the nearest shipped corners and the spread of the
       model sets at the target.
     - ``make study`` at commit 4b4bd0f06345 and its tables (Validation,
       Shipped-corner study), tests/test_kitcompare.py and the bias tests of
       tests/test_liberty.py and tests/test_report.py.
   * - 27
     - Constraints pass the kit comparison only pooled.
     - Setup alone lay 23.5 to 26.1 % from the kit at the median, hold 14 to
       16 %, and the kit's groups state ``violation_delay_degrade_pct : 10``
       where the libraries write 5.
     - medium
     - One search gives the pushout at both fractions, and the study compares
       setup and hold apart at each criterion. At the kit's criterion the
       tt_025C_1v80 medians still miss 10 % (setup 16.6 % and 11.5 %, hold
       10.6 % and 11.1 % for hd and hdll), with a difference that grows with
       the clock transition, so no gate is made and the arcs past 10 % stand
       on the pending list by full key.
     - tests/test_search_logic.py (the kit criterion), ``make study`` at
       commit 4b4bd0f06345 (Validation, Constraints like for like).
   * - 21
     - The pushout check reads the shipped axes only.
     - On 7-point axes 40 of 49 written points of a table would never be
       re-simulated while the check printed PASS, and a pending arc left out
       made ``make validate`` exit 1.
     - medium
     - The points come from each written table's own axes, the check fails
       when they lack a shipped point, and an absent table is skipped only
       when its full key stands on the pending list, with the skip printed.
     - tests/test_validate.py (a refined table, full keys of another corner
       and cell, a garbled key), and ``make validate`` in CI.
   * - 22
     - CI would pass 60 minutes with the gate on refined axes.
     - 588 grid searches and 432 unseen searches at 20 runs on two workers
       add 85 to 95 minutes to the sample.
     - high
     - CI searches the committed points again from brackets at their seeded
       offsets and tests every unseen point by bracket. Constraint decks load
       the cell with fast clock edges and run at tight truncation tolerances
       with a long largest step, which cut a run by a factor of two to eight.
       The tests run on two workers. The confirming pass keeps a known
       pushout offset whose run meets the tolerance, and clock-to-Q and
       asynchronous tables run a row a task. CI on two cores took 56 min 5 s
       at commit ee11fbc, and 56 min 5 s to 60 min 8 s with the code of
       commit 70a2c1e. The landing run of commit 6948516 took 67 min 35 s,
       that of 20f0b08 53 min 45 s, and clean clones of 59bbbef and dc099c1
       44 min 8 s and 46 min 5 s.
       The same work spans 44 to 60 minutes on this machine, so the project's
       45 is not yet held with a margin.
     - The measured CI time in the budget.
   * - 30
     - The constraint step was studied at nominal clock-to-Q only.
     - Near the pushout offset a 10 ps step read clock-to-Q about 0.7 ps
       high, and an independent search differed from the tt grid values by up
       to 1.5 ps at a converged step.
     - medium
     - The constraint step study searches both offsets of four arcs at five
       points per corner and sets the step of every studied corner from them.
     - The constraint step study in the budget.

Repairs after the first release
-------------------------------

The first release was also tried as a new user would try it, and its code was
read against the field's own codebases. The findings below were shown by runs,
in the numbering of that review, and each fix has a test that fails without it.

.. list-table:: Repairs after the first release
   :header-rows: 1
   :widths: 4 18 24 7 25 22

   * - no.
     - finding
     - failing case
     - severity
     - fix as built
     - test or run
   * - 19
     - A failed search still exited 0 and left a library with a hole.
     - ``twin-margin characterise`` with ``--fraction 10`` printed FAILED and
       exited 0, ``liberty`` and ``merge`` exited 0, and OpenSTA found no
       setup path. One pending row named by arc alone excused that arc on
       every cell, kit and corner.
     - high
     - ``characterise``, ``liberty``, ``merge`` and ``make libs`` exit 1 for a
       failed or left-out arc unless its full key (kit, corner, cell, arc)
       stands on ``signoff/pending``. The library ``comment`` names every arc
       left out. CI matches failed arcs and stale libraries by full key. A
       fraction outside (0, 0.5] is now refused before any run.
     - tests/test_failed_arcs.py (a failed and a lost task, rows for another
       cell, corner, kit or arc, a garbled row), tests/test_ci_outputs.py
       (full keys in CI), tests/test_inputs.py (the fraction).
   * - 20
     - The exit rule would break the pushout-reference fault.
     - Under its patch every setup rise search at tt_025C_1v80 fails, so
       ``make fault-search`` would stop before the library that the check
       reads.
     - high
     - The fault builds in the signoff configuration run with ``make -i``,
       and ``make libraries`` runs the merge after a failed fragment
       (``make -k``), so the check runs and names the missing table.
     - The ``pushout_reference_last`` fault of the hd configuration in CI.
   * - 24
     - A garbled cache entry was used without question.
     - One digit changed in a capacitance entry (3.293e-15 to 9.293e-15) gave
       ``rise_capacitance`` 0.00516 pF instead of 0.00183 pF, with 0 runs
       and exit 0.
     - high
     - Each entry holds its key and the SHA-256 of its value. A mismatch, a
       missing digest or unreadable JSON is a miss that is logged with the
       entry's path, and the deck is simulated again.
     - tests/test_cache.py (one digit edited, through the lookup and through
       a real clock-to-Q run).
   * - 25
     - A dead worker ended the run with a raw traceback.
     - Killing one pool worker gave ``TerminatedWorkerError``, exit 1, and
       lost the other worker's task.
     - medium
     - The run ends with a message that names every task that did not finish
       and the ones that were running. Finished result files are kept and a
       rerun takes their runs from the cache. A claim of a run folder records
       the process start time, so a claim whose process ended or whose number
       was reused is cleared.
     - tests/test_pool.py (a task that kills its own worker, stale and reused
       claims).
   * - 26
     - ``make report`` overwrote the release reports with the sample.
     - The README's CI command rewrote ``reports/hd/*.md`` with dfxtp_1
       alone, deleting 228 lines.
     - medium
     - ``make report`` writes under ``build/reports/`` and only the release
       build writes ``reports/``. CI ends by failing when ``reports/`` or
       ``lib/`` differ from the commit.
     - tests/test_ci_outputs.py, and the last check of ``.ci/run`` on a
       clean clone.
   * - 28
     - Asynchronous transition tables dipped where the kept clock state
       changed.
     - hdll dfrtp_4 at tt_025C_1v80, RESET_B transition 1.5 ns, 13.7 fF:
       fall_transition 102.6 ps against 117.9 ps at the previous transition.
     - medium
     - Each clock state is written as a clear or preset arc of its own, with
       ``when`` and ``sdf_cond`` on the clock, so every table is one state's
       simulation. A first fix kept one state for each whole table, the state
       larger at more points. The states cross, so that table lay below the
       other state by up to 49.3 ps on cell_fall and 45.7 ps on
       fall_transition (hd dfrtp_4 at tt_025C_1v80, release of commit
       a45883d), and it was replaced. OpenSTA takes the larger delay and the
       larger transition of the two arcs.
     - tests/test_rows.py (figures shaped like the case, each state's table
       rising), tests/test_liberty.py (two arcs written, OpenSTA taking the
       slower state's delay and transition with the states in both orders),
       tests/test_sidestates.py.
   * - 31
     - The extraction was compared with signoff's for one cell only.
     - An independent run on signoff's netlists gave hd dfstp_2 cell_rise 3
       to 5 ps below the library at the fastest clock transitions.
     - low
     - Every characterised cell of both kits is compared (device count, sizes,
       total and per-net capacitance) and all five agree. A diagnostic run of
       the project's clock-to-Q deck on both netlists of hd dfstp_2 at
       tt_025C_1v80 gave the same figures, so the difference lies outside the
       netlist. Its cause is not found.
     - tests/test_extraction.py, and the extraction table in the method.

Review of the refined plan
--------------------------

The plan for refined axes, the confirming pass and the unseen-point gate was
read by one reviewer who had the specification and the changed plan only. The
cases below were worked through the plan without simulation.

.. list-table:: Cases of the review of the refined plan
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - no.
     - case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 1
     - 588 confirming searches at 8 runs, 432 unseen points at about 9 and
       1,176 batch runs take CI past 60 minutes at 0.8 s a run.
     - high
     - A run was made cheaper instead of the sample smaller, with fast
       loading edges and tight truncation tolerances at a long largest step.
       The
       reviewer's cuts (unseen points on the diagonals only, pushout
       re-simulation at the shipped points only) would break the
       specification's wording and finding 21, and were not taken.
     - The measured CI time in the budget.
   * - 2
     - A centre probe whose cell splits along one axis lands on the new grid
       line, where it can miss that line's interpolation by more than 3 ps
       while no later probe is made there.
     - medium
     - After each round every probe made so far is held against the table as
       it stands, and a probe on a grid line splits its interval.
     - tests/test_refine.py (an earlier centre on a new grid line).
   * - 3
     - A bend packed near one end of an interval misses less at the midpoint
       than at 0.3 of it, so a 2.5 ps threshold can leave a 0.3 point at
       3.25 ps.
     - medium
     - Not built. The unseen-point check at 3 ps stands behind refinement on
       every written table, and a release table that misses it is left out
       of its library and listed by full key with its error.
     - The unseen-point reports of the release.
   * - 4
     - The step rule can find no step.
     - medium
     - ``twin-margin constraint-step-study`` exits 1 and names no step when
       none qualifies.
     - The constraint step study in the budget.
   * - 5
     - A seed with its offsets swapped or garbled passes the axis checks and
       only costs time.
     - medium
     - A seed whose pushout lies on the failing side of its pass-fail, or
       whose figures are not finite, is refused.
     - tests/test_seeds.py.
   * - 6
     - A probe's pushout bracket can reach past the pass-fail offset, where Q
       does not transition.
     - low
     - Warm pushout runs are made only between the pass-fail offset and
       ``L``.
     - tests/test_search_logic.py (a prediction below the pass-fail offset).
   * - 7
     - A steep pushout curve can leave the far end of a 0.2 ps bracket more
       than 0.5 % from the target.
     - low
     - Not changed. The stopping rule is that of the first review (finding
       13), and the pushout re-simulation on every written point would show
       such a point.
     - ``make validate`` in CI and the pushout reports of the release.
   * - 8
     - The plan named the deck text only as the cache key.
     - low
     - No change. The key also holds every model file and the ngspice
       version, as the method states.
     - tests/test_cache.py.
   * - 9
     - The fast loading edges were measured on dfxtp_1 only.
     - low
     - Measured on dfrtp_4 and dfstp_2 of hd at ss_n55C_1v60 as well, on
       every arc at three points (at most 0.35 ps).
     - The method document, Deck templates.

Review of the step and the confirming pass
------------------------------------------

The tight tolerances of constraint decks, the retry of a stalled run and the
confirming pass that starts from the refinement's pushout were read by a
second reviewer who had the specification and that part of the plan only.

.. list-table:: Cases of the review of the step and the confirming pass
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - no.
     - case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 1
     - The stop within 0.05 % of the target leaves the offset 0.0105 times
       the decay length of the excess clock-to-Q from the crossing, about
       1 ps where that length is 100 ps, and the refinement, confirming and
       direct searches stop apart.
     - medium
     - Not changed. The stopping rule is that of the first review (finding
       13), and changing it would change every search. Its spread is part of
       the error that the unseen-point check measures against 3 ps.
     - The unseen-point reports of the sample and the release.
   * - 2
     - The reference of the step rule (1.25 ps at default tolerances) is not
       shown to be converged, so the 0.6 ps miss at ss_n55C_1v60 may be the
       reference's own.
     - medium
     - Not changed. The rule then errs towards the smaller step, which costs
       time and not accuracy.
     - The constraint step study in the budget.
   * - 3
     - A step error is the same in the table and in the checks that run at
       its step, and only dfxtp_1 was studied.
     - medium
     - The direct searches of the unseen-point check run at half the
       corner's constraint step, so a step error of a table shows as error.
       The study of further cells and corners is not yet made.
     - tests/test_unseen_spice.py (the direct searches' step).
   * - 4
     - CI does not search the pass-fail offset again. The confirming pass
       runs it only when the pushout bracket reaches it.
     - medium
     - Not changed, to hold CI to its budget. The pass-fail offset is found
       by bisection in every release build, and the reports say which
       search gave each figure.
     - tests/test_search_logic.py (the pass-fail offset of a confirming
       search).
   * - 5
     - CI reproduces the committed sample only if the seeds hold the offsets
       exactly.
     - medium
     - No change needed. The seeds are written as JSON floats, which read
       back to the same values, and a release build runs its confirming pass
       from the same values, so CI builds the same decks.
     - signoff's rebuilt check in CI.
   * - 6
     - The pushout re-simulation reruns the first deck of a point, which can
       stall where the session's run needed the shorter step.
     - low
     - Not changed. A stalled batch run gives no clock-to-Q, and the point
       fails by name.
     - tests/test_validate.py (a point without a clock-to-Q fails).

Review of seeded release builds
-------------------------------

The release build that searches a seeded table again from its seed instead of
refining it, and a change of the delay decks' transient settings, were read by
one reviewer who had the specification and that part of the plan only. The
cases below were worked through the plan without simulation.

.. list-table:: Cases of the review of seeded release builds
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - no.
     - case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 1
     - A seed is used because its file exists. After a change of ngspice or
       of the model files, a seeded table keeps the axes and the pass-fail
       offsets of the earlier build.
     - high
     - Not changed in this build. The confirming pass simulates every deck
       again, so nominal clock-to-Q and the pushout are this build's, and the
       unseen-point check of the rebuilt library holds the axes to 3 ps. The
       seed does not record the cache key of its decks, so a seed made with
       other models is not refused.
     - The unseen-point reports of the release.
   * - 2
     - Pass-fail offsets of a seeded table are copied from the seed, and only
       the pushout and nominal are searched again.
     - medium
     - Not changed. The reports and the result files give the seed's commit
       (``seeded_from``), and the pass-fail offset is run, and must pass,
       whenever the pushout bracket reaches it.
     - tests/test_search_logic.py (the pass-fail offset of a confirming
       search).
   * - 3
     - A pushout that moved below the seeded pass-fail offset is written as
       that offset.
     - medium
     - No change needed. When the bracket reaches the pass-fail offset, that
       run must pass and must lie on the slow side of the target. A run
       that fails, or a bracket with no run on the slow side, fails the
       point by name.
     - tests/test_search_logic.py (confirming searches).
   * - 4
     - The library names the build's command and commit only, though a
       seeded table's axes come from an earlier build.
     - low
     - Each seeded result file records the seed file's commit and command,
       and the method says which tables are seeded (Characterisation method,
       Confirming pass and seeds).
     - tests/test_seeds.py (a refining run with seeds).
   * - 5
     - A seeded table whose unseen-point check fails blocks every later build
       until its seed is deleted.
     - low
     - Not changed. Deleting the seed of that table makes the next build
       refine it, as the method says.
     - None.
   * - 6
     - The delay decks at 20 ps with tight tolerances were studied on one
       cell only.
     - medium
     - The change was not made. At ss_n55C_1v60 the 20 ps setting missed the
       0.5 ps reference by 0.11 ps on an 88 ps fall transition, against a
       rule of 0.1 % or 0.1 ps, and saved about a quarter of the run time
       of dfrtp_4's delay, asynchronous and capacitance decks at either
       corner. Delay decks stay at 2 ps.
     - A study run of hd dfrtp_4 at both corners, kept out of the project.
   * - 7
     - Cells that a release leaves out must stand on the pending list by
       name, with the error measured on their earlier tables.
     - medium
     - Each left-out cell has a row with the worst unseen-point error of its
       3 by 3 tables.
     - CI's pending list.

Review of the known pushout offset and row tasks
------------------------------------------------

Two changes were read in a fresh review that had the specification and the
changed plan only. The confirming pass runs the known pushout offset first and
keeps it when it meets the pushout tolerance, and clock-to-Q and asynchronous
tables run one task for each row. The cases below were worked through the plan
without simulation.

.. list-table:: Cases of the review of the known pushout offset and row tasks
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - no.
     - case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 1
     - A cache key of the deck text alone would serve an old run at the known
       offset after a change of ngspice, of the models or of the netlist.
     - high
     - No change needed. The key covers the deck text, which holds the
       netlist itself, the contents of every model file the deck loads and
       the ngspice version line.
     - tests/test_cache.py and the ``cache_key_without_temperature`` fault.
   * - 2
     - No pass-fail offset of a seeded table is simulated again, so the
       pass-fail column of the reports is the refinement's.
     - high
     - Not changed. Only the pushout is written to Liberty. The reports and
       the result files name the seed's commit (``seeded_from``). With the
       known offset kept, the bracket reaches the pass-fail offset less often
       than before, so that offset is run more rarely.
     - None.
   * - 3
     - A seed of another cell, kit or netlist kind could start the pass.
     - medium
     - Seeds are looked up by library, corner, cell and arc, and their axes
       must hold the shipped ones. A run of plain netlists with seeds is now
       refused, with exit 2.
     - tests/test_bad_input.py (seeds refused for plain netlists).
   * - 4
     - One run inside the tolerance shows neither which crossing it lies on
       nor how far the crossing is. Where clock-to-Q grows slowly with the
       offset, 0.05 % of the target can span more than 1 ps of offset.
     - medium
     - Not changed. The kept offset met the stop that ends every pushout
       search, including the refinement search that found it, so its offset
       error is bounded as that search's. The unseen-point check at half the
       step holds the table to 3 ps against direct searches (Validation,
       Unseen points).
     - The unseen-point reports of the release.
   * - 5
     - When the output fails at the known offset, the point and its table
       fail.
     - medium
     - Not changed. The earlier bracket failed in the same way when a run
       inside it failed. A seed that no longer holds is refined again once
       it is deleted. The latch fault remakes the clock-to-Q table only and
       does not pass through the confirming pass.
     - tests/test_search_logic.py (a known offset where the output fails).
   * - 6
     - signoff's rebuilt check holds CI's sample to the committed one, which
       the same pass made, so it shows repetition and not accuracy.
     - medium
     - Not changed. Accuracy is held by the unseen points and the pushout
       re-simulation, both simulated again in CI.
     - CI's unseen-point and pushout steps.
   * - 7
     - The pushout re-simulation could read a cached run.
     - medium
     - No change needed. It runs a deck for each table in a batch ngspice
       process, which reads no cache entry. No test plants a corrupt entry
       for it.
     - None.
   * - 8
     - A row left by an earlier or killed run could be joined with the rows
       of the next one.
     - medium
     - Each row records the run that wrote it (process number and start
       time of the command), and a row of another run fails the join. Rows
       are written under a temporary name and renamed.
     - tests/test_rows.py (a row left by another run).
   * - 9
     - A task that raises ends the pool before the join, and the cleared
       tables are left with neither result nor note.
     - medium
     - An arc counts as failed when it has a failure note or no result file
       after the run, so a table cleared by a task that raised fails
       ``characterise`` by name unless its full key is pending (finding 19
       below).
     - tests/test_failed_arcs.py (a lost task exits non-zero).
   * - 10
     - A table made a row a task could differ from one made whole.
     - low
     - Rows keep the figures of both clock states, and each state is written
       as an arc of its own (finding 28 below). Joined rows equal the whole
       table on tables whose figures differ at every point.
     - tests/test_rows.py (delay and asynchronous tables joined).
   * - 11
     - When the known offset misses, one more run than before is made, so CI
       grows when every seed misses.
     - medium
     - No change needed. A missed run is one end of the bracket, and only the
       other end is run, so a missed point costs the runs of the earlier pass.
     - tests/test_search_logic.py (a known offset just past the tolerance).

Review after the second release
-------------------------------

The second release (dfxtp_1 and dfrtp_4 of hd, dfrtp_4 of hdll, on refined
constraint axes) was checked from outside the project: random points between
the grid points searched on separately extracted netlists, a clean-clone CI
run, and the build's own counts. Every constraint point lay within 3 ps (worst
2.67 ps), and the findings below are about cost and structure. Counts of the
new refinement come from the release build named in Budget (Refinement by
bracket).

.. list-table:: Findings after the second release
   :header-rows: 1
   :widths: 4 18 24 7 25 22

   * - no.
     - finding
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 32
     - Refinement cost too much to reach the specification's cells and
       corners.
     - The release build of commit ee11fbc spent 2,000 to 3,800 runs a
       table in probes and 280 to 443 in the confirming pass, and dfstp_2 of
       both kits was left out.
     - high
     - The nominal run is shared along a row, probes are decided by bracket
       (two runs), pass-fail is searched at written points only, a fresh
       table is written from its own searches, and a seeded table is searched
       again from its seed.
     - The runs of every refined table in Budget (Refinement by bracket), from a build
       with an empty cache.
   * - 33
     - Three corners locked in one file could only land together.
     - A landing that builds ss_150C_1v60 alone cannot include a file that
       also names the two ff libraries.
     - high
     - The lock holds ss_150C_1v60 and the ff corners in files of their own,
       copied unchanged, and the old joint file is deleted.
     - The release configurations in CI, each including the file of the
       corners it has built.
   * - 34
     - A cost goal below the sum of its parts.
     - A carried 8 by 7 grid needs 56 full searches and 139 probes before any
       confirming run, and the unseen check was in no count.
     - high
     - The goal is a sum of parts: 12 runs a written point, 2 a probe
       bracket, 4 more a measured probe, 6 an unseen point, and the nominal
       runs of each row.
     - ``python3 -m twin_margin.budget`` over the release results and the
       unseen-point reports, in Budget (Refinement by bracket).
   * - 35
     - A bracket gives no size, but the split rule and the re-check need
       sizes.
     - A centre 3.6 ps off with edges at 2.0 ps along one axis and 0.4 ps
       along the other is split on both axes when the edges only pass.
     - high
     - A failing centre and the edge probes beside it are measured, a probe
       whose bilinear value a split moves by more than 0.01 ps is bracketed
       again, and at the cap every failing probe is measured.
     - tests/test_refine.py (unequal edge misses in both orders, a probe
       bracketed again after a split, the miss at the cap).
   * - 36
     - Carried axes fail at the cap and over-refine flat corners.
     - hd dfrtp_4 hold_D_fall at ss_n55C_1v60 has an 11-point data axis.
     - high
     - Axes are not carried between corners. Each corner refines from the
       shipped axes.
     - The axes of each corner's tables in Budget (Refinement by bracket).
   * - 37
     - Tables could depend on the order of the pool, and the import circle
       stayed.
     - ``refine.bilinear`` imported ``tables.interpolate``, and the task
       runner in ``tables.py`` imported the pool, which imported it back.
       ``release.py`` and ``unseen.py`` imported each other.
     - medium
     - No carrying. ``interpolate`` and the bracket live in ``bracket.py``,
       which imports neither the tables nor the pool. The task runner is
       ``tasks.py``, and the unseen-report check of the release is in
       ``unseen.py``.
     - tests/test_imports.py (no circle in the package's imports, including
       those inside functions).
   * - 38
     - Run counts changed meaning with the cache.
     - A promoted probe's runs were asked again and counted twice, and a
       rebuild that the cache served recorded 0 runs.
     - medium
     - Decks requested, simulated, served and retried are recorded apart for
       each part, and the goal is judged on a build with an empty cache.
     - tests/test_bracket.py (a served deck counted as served and a retried
       one as retried).

Review of the hot corner
------------------------

The changes of the landing that adds ss_150C_1v60 were read in a fresh review
that had the specification and the changed plan only: the hot corner and its
constraint step, an arc withheld by its pending row, the named-library rule,
the corner comparison and the one-job pool. Its eight findings stand below
with what was done about each.

.. list-table:: Findings of the review of the hot corner
   :header-rows: 1
   :widths: 4 18 24 7 25 22

   * - no.
     - finding
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 39
     - A withheld arc is never measured again, so its row could outlive the
       miss.
     - A later method passes hd dfxtp_1 setup_D_fall at ss_150C_1v60, but the
       unseen and pushout checks skip it while its row stands.
     - high
     - Not built. The build still searches the table and writes its result
       and seed, so the next landing that changes the method removes the row
       and the checks judge the arc again. Checking a withheld table from its
       result file is left for that landing.
     - The row ``twin-margin:arc:hd/ss_150C_1v60/sky130_fd_sc_hd__dfxtp_1/setup_D_fall``
       names the build that measured it.
   * - 40
     - The worst corner of a row was picked among the corners that hold it.
     - dfxtp_1 setup D fall is left out at ss_150C_1v60, and the comparison
       named ss_n55C_1v60 its setup corner.
     - high
     - A row that a corner leaves out names no worst or best corner
       (``undecided``) and is not counted in the setup and hold sentences.
     - tests/test_cornercompare.py (an arc left out at one corner).
   * - 41
     - The error budget at 150 C may not close.
     - A step error of about 1 ps on top of the 2.5 ps probe threshold
       leaves little of the 3 ps unseen bound.
     - medium
     - Measured, not changed. At the worst point the tight-tolerance search
       moves by 0.17 ps from 25 ps to 1.25 ps, and lies 0.01 ps from the
       reference at 0.625 ps. The 0.7 to 1.0 ps was the reference's own
       error (Budget, Constraint step). The unseen miss of -3.45 ps is
       interpolation between grid points. The step study ran on dfxtp_1
       only, as at the other corners.
     - ``python3 -m twin_margin.study reference``, and the step study against
       the converged reference, which accepts 25 ps at ss_150C_1v60 (Budget,
       Constraint step).
   * - 42
     - A hold ratio near zero or across a sign change means nothing.
     - 2.47 ps at ss_n55C_1v60 and 26.40 ps at ss_150C_1v60 give 10.67.
     - medium
     - A zero denominator or opposite signs print ``sign changes``. Small
       values keep their ratio beside both values in ps.
     - tests/test_cornercompare.py (zero denominator, both sign orders).
   * - 43
     - A table lost by a fault could pass as left out.
     - A writer fault drops a table and the comparison shows ``left out``.
     - medium
     - A table may be missing only when the library's comment names it as
       left out, which the writer does for a pending or failed arc, and
       anything else fails.
     - tests/test_cornercompare.py (a missing table that the comment does
       not name).
   * - 44
     - The named-library rule resolves paths itself.
     - ``libdir = "./build/../lib/"`` names ``lib/`` for signoff, but the
       check compared the path as written.
     - medium
     - Paths are reduced to their plain form before they are compared. The
       locked limits files hold no ``[vars]``, so only the configuration's own
       libdir applies.
     - tests/test_release.py (a path in its plain form, a limits file that
       no configuration includes).
   * - 45
     - The one-job pool gives the folder back only when the run ends.
     - A task that raises leaves the caller in the run folder.
     - low
     - The folder is given back in a ``finally`` of the run, which a raised
       task also reaches. The run folder is an absolute path, so a second
       task enters it again.
     - tests/test_pool.py (a second run in the same process).
   * - 46
     - Cells and corners that are not built are not named.
     - sdfrtp_1, dfrtn_1 and hdll dfxtp_1 get no ss_150C_1v60 library.
     - low
     - They stand on ``signoff/pending`` as ``unbuilt:cells`` and the
       ``missing`` rows of hdll. The comparison states that the models
       extrapolate at both target corners.
     - ``signoff/pending``, doc/corners_release.rst.

Review of the scan and falling-edge cells
-----------------------------------------

The changes of the landing that builds sdfrtp_1 and dfrtn_1 of hd were read in
a fresh review that had the specification and the changed plan only: side
states derived from ``next_state``, the choice among states, clock-to-Q over
every state, the falling edge, the ``when`` rule, the release of five cells
beside a corner that holds three, and the two faults. Its eleven findings stand
below with what was done about each.

.. list-table:: Findings of the review of the scan and falling-edge cells
   :header-rows: 1
   :widths: 4 18 24 7 25 22

   * - no.
     - finding
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 47
     - The cache could serve one side state's runs to another.
     - setup_D_rise of sdfrtp_1 in ``!SCD&!SCE`` and ``SCD&!SCE`` differ only
       in a held level that ``alter`` sets.
     - high
     - No fault: the key hashes the whole deck text, which holds each held
       pin as a DC source line with its level. ``alter`` changes only the
       loaded session.
     - tests/test_cache.py (two states of one arc, two keys).
   * - 48
     - Where no state is kept alone, the probes of refinement run on one state.
     - The two states of SCE cross inside the grid, and the greater of the two
       between the points is never probed.
     - high
     - Not built. The unseen-point check measures every state at each unseen
       point and holds the greater to 3 ps, so a crossing that the probes
       miss fails that gate and withholds the arc. Probing the greater of the
       states is left open.
     - Validation (Unseen points of the release), the reports of sdfrtp_1.
   * - 49
     - A state is kept alone on a lead below the search's resolution.
     - D of sdfrtp_1: the two SCD levels differ by 0.001 ps at the corners.
     - medium
     - Kept as the method states it. Where two states lie within the
       resolution at all four corners, either serves; a state that is greater
       only inside the grid is held by the unseen-point check, which measures
       both.
     - tests/test_side_states.py (a tie keeps both).
   * - 50
     - A seeded rebuild searches each point in its recorded state only.
     - Models or netlists change and the other state becomes the greater.
     - medium
     - Not built. A seed is taken only for the netlist kind and models that
       made it. A rebuild from the seeds keeps each point's state, and the
       unseen points, which measure every state, are where a flipped state
       would show. Comparing the states again at the corners of a seeded
       rebuild is left open.
     - tests/test_side_states.py (the state of each seeded point).
   * - 51
     - The reference of the inverting SCE state could be borrowed.
     - SCE rising with D high and SCD low, where Q falls.
     - high
     - No fault: each state's search takes its own nominal run, with the Q
       edge of its own state, so each has its own reference.
     - tests/test_ngspice.py (the inverting state's deck expects Q to fall).
   * - 52
     - States are chosen by pushout alone.
     - The pass-fail offset of the other state is the greater.
     - low
     - Kept: the library writes the pushout alone. The report gives pass-fail
       of the kept state and names it.
     - reports/hd/CORNER.md.
   * - 53
     - Invented ``when`` and compound ``sdf_cond`` on hd groups.
     - ``RESET_B&!SCE`` on D of sdfrtp_1; the SDF 3.0 grammar of a timing
       check condition takes one pin, not a compound.
     - medium
     - The shipped ``when`` is copied wherever the shipped group has one. hd
       states none, so its groups carry the levels of the searched states,
       as the architecture writes side states on scan and reset cells. A
       compound ``sdf_cond`` on a constraint group is left open until SDF is
       written and read (``unbuilt:sdf-spef``). The clear groups carry the
       clock level alone.
     - tests/test_cells.py (a shipped ``when`` on a constraint and none).
   * - 54
     - The transition of clock-to-Q is taken from the slowest delay's state.
     - Another state has the larger rise_transition.
     - low
     - Kept, as signoff times a delay in the slowest state of its ``when``.
       The states share the output stage, so their transitions differ little.
     - Signoff's arcs check of hd_release.
   * - 55
     - The warm start of the second state may not bracket its crossing.
     - The second state's pushout lies far from the first state's.
     - low
     - No fault: every search simulates both ends of its bracket and widens
       it fourfold while an end misbehaves (Characterisation method,
       Searches).
     - tests/test_search_logic.py.
   * - 56
     - The edge fault might not fail.
     - Q changes at the next falling edge, inside the window.
     - medium
     - The patched deck was run: at the lead of 1.9, 3.7 and 7.3 ns Q does
       not transition after the measured rising edge, and the search fails.
     - Validation (SCD side state and falling edge).
   * - 57
     - Twins and corners of the new cells are not all named.
     - hdll sdfrtp_1; sdfrtp_1 and dfrtn_1 of hd at ss_150C_1v60.
     - low
     - Each stands on ``signoff/pending``: ``unbuilt:cells``, the
       ``missing`` rows of hdll dfxtp_1 and dfrtn_1, and the two
       ``hd_release:liberty:CELL/ss_150C_1v60/present`` rows, which signoff
       allows at a release and which carry no accuracy figure.
     - ``signoff/pending``.

Review of the quarter probes and withheld tables
------------------------------------------------

A fresh reviewer read the specification and the changed plan (Characterisation
method, Refinement, Seeds and Unseen points, as changed for the hot corner's
misses), and nothing else, and hunted faults with concrete cases.

.. list-table:: Findings of the review of the quarter probes and withheld tables
   :header-rows: 1
   :widths: 4 18 24 7 25 22

   * - no.
     - finding
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 58
     - Misses written into the seeds by the check could make builds
       alternate or unreproducible.
     - A build misses at P, the check writes P, the next build splits and
       passes, the check removes P, and a third build starts again from the
       old axes.
     - high
     - No alternation: ``twin-margin seeds`` rewrites each seed from the
       results before the check, so the split axes are committed and P is
       applied once. A written table that misses fails CI, so only a
       withheld table can carry misses into a commit, and the library does
       not hold it.
     - tests/test_withheld.py (misses recorded and taken away);
       tests/test_refine.py (a missed point splits its cell once).
   * - 59
     - A withheld arc that failed in its build has no table, and a row named
       by an independent check could be told to leave while the miss stands.
     - A table ends at the cap with a 4.10 ps probe miss; dfrtp_4
       hold_D_fall passes its unseen points but missed by 3.18 ps at a point
       of the review.
     - high
     - A withheld arc whose build left a ``.failed`` note is listed as failed
       in its build and keeps its row. A withheld table is measured too at
       every point its row names as ``clock X ns, data Y ns``, and may leave
       only when those pass too.
     - tests/test_withheld.py (a failed arc, named points read once and in
       order).
   * - 60
     - A stale result file could be judged as current.
     - The result of an earlier build stands beside a library of a later
       one.
     - medium
     - The result's commit must equal the commit that the library's
       ``comment`` names; a build folder's result is rewritten or removed by
       every characterisation of its table, and a failure leaves no result.
     - tests/test_withheld.py (a result of another build).
   * - 61
     - Quarter probes lie on the centre lines only.
     - A knee that moves across the cell with the clock, or a bump near a
       grid corner that is zero on the cell's edges.
     - medium
     - Not built. The unseen points at 0.3 and 0.7 of both intervals stay the
       guard for such cells. Edge quarter probes would add two probes an edge
       to every cell; the three measured misses peaked on or near a centre
       line (Validation, Refinement at the quarter points).
     - The unseen-point reports of the release.
   * - 62
     - The unseen check shares nominals, cache and bracket code with
       refinement.
     - A fault in the cache key moves grid and direct values together.
     - medium
     - Kept: positions stay apart (no unseen point has a coordinate on a grid
       line or a halving point). A cache-key fault is caught by its own check,
       which compares a cached figure with a direct run (Validation, Cache key
       without temperature), and the pushout re-simulation runs batch ngspice
       outside the session and its cache.
     - The cache-key fault of ``signoff/hd.toml``.
   * - 63
     - A seed point held by another side state could be written from the
       followed state.
     - The point's own state gives 141.2 ps, the followed one 136.9 ps.
     - medium
     - No fault: every committed point keeps the value of its own state,
       searched again from its seed; the followed state's full search there
       serves only the bilinear values of refinement. New points are searched
       in every state and the greater kept.
     - tests/test_side_states.py (a seeded table refined from its axes).
   * - 64
     - Splits of misses could pass the cap.
     - A seed axis of 16 points and a miss in one of its cells.
     - medium
     - The splits of misses count against the cap, and a table past it fails
       with the miss.
     - tests/test_refine.py (splits of misses past the cap).
   * - 65
     - A recorded miss with no seed, or a seed of misses alone.
     - The first release of a corner.
     - medium
     - No fault: ``make libs`` writes each corner's seeds before its check,
       and a check that finds no seed for a table fails by name.
     - tests/test_withheld.py (no seed of a table).
   * - 66
     - Pending rows per arc against figures per table.
     - One row withholding a rise and a fall table.
     - medium
     - No fault: a row's arc, such as ``setup_D_fall``, is one table
       (``fall_constraint`` of one timing group). The CI rule on worst errors
       reads the written tables only, and the withheld section apart.
     - tests/test_withheld.py.
   * - 67
     - Refining every cell again costs every build the probes of every cell.
     - A 16 by 16 seed needs 1,605 probes.
     - low
     - Measured and kept (Budget, Refinement at the quarter points): the
       cache serves them until a source changes, and a change of source must
       judge the tables again anyway.
     - doc/budget.rst.
   * - 68
     - The checkerboard moves after a split.
     - A split column moves the unseen points of the columns after it.
     - low
     - Kept: every cell of the new grid gets a point, so a split is checked
       at new points, which is what the check is for.
     - tests/test_unseen.py.
   * - 69
     - The split rule's wording.
     - Edge misses of +3.2 and -3.0 ps against an interior miss of 2.8 ps.
     - low
     - The larger absolute miss of the two edge points of an axis is taken
       against half the absolute interior miss. The probes of a cell are
       taken in order of position, and the first failing one decides its
       cell; later ones in a cell that already splits are skipped.
     - tests/test_refine.py (split axes in both orders).
   * - 70
     - The seed of a table of two crossing states held the followed state's
       offsets under the other state's name.
     - The rebuild of hd sdfrtp_1 setup_SCE_rise and setup_SCE_fall at
       tt_025C_1v80 from their seeds failed: "the output failed at the known
       pushout offset 277.08 ps" in state ``D&!SCD``, whose own pushout lies
       about 80 ps later. Found by the build, not by the reviewer.
     - high
     - A seed is taken from the written points, each with its own state and
       offsets. The two tables lost their seeds and are refined from the
       shipped axes.
     - tests/test_seeds.py (the seed of a table of two states).
   * - 71
     - A seeded pass no longer runs the searches that a search fault breaks.
     - With seeds taken from the values that a confirming search returns,
       every seeded point meets its target at its first run, so under the
       ``pushout_reference_last`` patch ``make fault-search`` wrote the same
       table and ``make validate-fault`` printed ``PUSHOUT CHECK PASS``
       (``signoff run signoff/hd.toml`` at commit 4507b05). Found by the run,
       not by the reviewer.
     - high
     - ``make fault-search`` searches the fault's table in full on the shipped
       axes, without seeds, as when the fault was added (finding 20). Under
       the patch every setup rise search fails, and the check names the
       missing table; the clean tree passes.
     - The ``pushout_reference_last`` fault of the hd configuration in CI.

Review of the shared clock
--------------------------

A fresh reviewer read the specification and the changed plan (Characterisation
method, Window timing, Lead and flatness, Searches and Refinement, as changed
so that every run of one lead shares one clock), and nothing else, and hunted
faults with concrete cases on benches of its own.

.. list-table:: Findings of the review of the shared clock
   :header-rows: 1
   :widths: 4 18 24 7 25 22

   * - no.
     - finding
     - failing case
     - severity
     - fix as built, or reason for none
     - test or run
   * - 72
     - Nominal and searches ran on different inactive phases.
     - hd dfxtp_1 setup_D_rise, ss_n55C_1v60, clock 0.01 ns, data 0.255 ns:
       3.2 ps optimistic.
     - high
     - One clock for every run of a lead.
     - Spec row ``direct_setup_error``.
   * - 73
     - The stated cause did not reproduce on the reviewer's benches.
     - Batch ngspice at ss_n55C_1v60 with D 1 ns ahead gave 497.97 ps at
       inactive phases of 2.7, 13.5 and 27 ns.
     - high
     - No fault in the plan: those benches ran without the kit's ngspice
       settings. With the kit's ``.spiceinit`` (``ngbehavior=hsa``,
       ``ng_nomodcheck``), as the session runs, the same decks give 496.23,
       497.40 and 497.65 ps in batch ngspice and in the session alike.
     - The project's setup deck at those phases in batch ngspice with and
       without the kit's ``.spiceinit``, and in the session, by a script
       outside the project.
   * - 74
     - Longer windows cost run time, and the budget was not recomputed.
     - A constraint run at ss_n55C_1v60 takes about 1.75 times the CPU of one
       on the earlier windows; windows grow from 4.6 to 16.7 ns at the fastest
       clock.
     - medium
     - Measured (Budget, The shared clock) on the rebuild and on CI. A phase of
       exactly ``L`` plus half the longest D ramp and an estimate would be
       about a fifth shorter, but needs the row's longest ramp in every result
       file and re-simulation, so 1.5 ``L``, a function of ``L`` alone, is
       kept.
     - doc/budget.rst and the CI time of the landing.
   * - 75
     - In a hold deck, the flatness run at ``L / 2`` moves only the return,
       which often lies past the window, so it tests nothing.
     - ss_n55C_1v60, hold rise, clock 0.01 ns, data 1.5 ns, ``L`` = 9.25 ns:
       the return at ``L / 2`` lies 3.37 ns after the edge and the window ends
       1.72 ns after it; the run gave the nominal's 566.247 ps.
     - low
     - A hold deck's flatness also moves its first D switch to ``L / 2``
       before the edge on the same clock.
     - tests/test_search_logic.py (hold flatness), tests/test_decks.py (the
       moved first switch).
   * - 76
     - Clock-to-Q keeps creeping with the phase, so the stretched run does not
       bound the drift.
     - tt_025C_1v80, clock and data 0.01 ns: +0.056 % at 3 ``L``, +0.117 % at
       12 ``L``.
     - low
     - Kept: the run bounds each doubling, and because the nominal and the
       searches share one clock a common drift moves the pushout by about
       0.03 ps.
     - tests/test_search_logic.py (phase flatness).
   * - 77
     - The row nominal runs with the row's longest D ramp, not the point's.
     - ss_n55C_1v60, rising Q, clock 0.01 ns: 497.844 ps against 497.964 ps
       with the point's own ramp, pushout +0.25 ps (pessimistic).
     - low
     - Kept and measured (Budget, Shared nominal: at most 0.57 ps); the
       unseen-point check holds the written tables to 3 ps.
     - The unseen-point reports of the release.
