Budget
======

The CI budget is 45 minutes on two workers, against the 60 minutes that the
specification allows. The figures below were measured on this project's
machine of kind ``chip`` (8 cores) while other jobs shared it, so they are upper
figures for the work itself. Each table names the run that made it. Figures at
ss_n55C_1v60 lie at -55 C and figures at ss_150C_1v60 at 150 C, outside the
-40 C to 125 C over which the sky130 device models are qualified, so the models
extrapolate there.

Transient step
--------------

The largest transient step is fixed per corner by a step study. Nominal
clock-to-Q of dfxtp_1 is simulated at steps of 20, 10, 5, 2.5 and 1.25 ps, at
clock and data transitions of 0.01 and 1.5 ns, for Q rising and falling. A step
is accepted when every result at that step or below agrees with the result at
half the step within 0.1 % of clock-to-Q. The run is
``twin-margin step-study --kit hd --cell dfxtp_1 --corner CORNER``, whose
printed output was committed with commit 37cb18e (``doc/step_study_tt.txt`` and
``doc/step_study_ss.txt``, removed again at commit 7628350).

.. list-table:: Difference from the half step (%)
   :header-rows: 1

   * - corner
     - transition (ns)
     - Q
     - 20 ps
     - 10 ps
     - 5 ps
     - 2.5 ps
   * - tt_025C_1v80
     - 0.01
     - rise
     - 0.581
     - 0.006
     - 0.012
     - 0.010
   * - tt_025C_1v80
     - 0.01
     - fall
     - 0.192
     - 0.046
     - 0.028
     - 0.012
   * - tt_025C_1v80
     - 1.5
     - rise
     - 0.121
     - 0.040
     - 0.015
     - 0.003
   * - tt_025C_1v80
     - 1.5
     - fall
     - 0.172
     - 0.015
     - 0.004
     - 0.004
   * - ss_n55C_1v60
     - 0.01
     - rise
     - 0.283
     - 0.083
     - 0.052
     - 0.009
   * - ss_n55C_1v60
     - 0.01
     - fall
     - 0.079
     - 0.111
     - 0.050
     - 0.013
   * - ss_n55C_1v60
     - 1.5
     - rise
     - 0.074
     - 0.015
     - 0.001
     - 0.003
   * - ss_n55C_1v60
     - 1.5
     - fall
     - 0.011
     - 0.001
     - 0.002
     - 0.009

   * - ss_150C_1v60
     - 0.01
     - rise
     - 0.084
     - 0.058
     - 0.032
     - 0.023
   * - ss_150C_1v60
     - 0.01
     - fall
     - 0.162
     - 0.045
     - 0.036
     - 0.013
   * - ss_150C_1v60
     - 1.5
     - rise
     - 0.050
     - 0.014
     - 0.003
     - 0.016
   * - ss_150C_1v60
     - 1.5
     - fall
     - 0.050
     - 0.010
     - 0.008
     - 0.001

This study accepted 10 ps at tt_025C_1v80 and 5 ps at ss_n55C_1v60, where
10 ps misses by 0.011 points. At ss_150C_1v60 it accepted 10 ps, and 20 ps
missed by 0.062 points with Q falling at 0.01 ns (``twin-margin step-study
--kit hd --cell dfxtp_1 --corner ss_150C_1v60`` at commit 2416fb0). It judged
nominal clock-to-Q only, and the constraint step study below replaced it for
constraint decks.

Constraint step
---------------

The constraint step study searches the pass-fail and pushout offsets of
dfxtp_1, setup and hold with D rising and falling, at clock and D transitions
of (0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5) and (0.5, 0.5) ns, with
both offsets resolved to 0.02 ps. A first run used the decks and tolerances of
the first release (all clock edges at the table's transition, ngspice's default
tolerances) at steps of 10, 5, 2.5 and 1.25 ps. The worst difference of either
offset against the search at half the step was:

.. list-table:: Worst offset difference against half the step, default tolerances (ps)
   :header-rows: 1

   * - corner
     - 10 ps
     - 5 ps
     - 2.5 ps
   * - tt_025C_1v80
     - 1.43
     - 0.31
     - 0.31
   * - ss_n55C_1v60
     - 3.21
     - 0.95
     - 0.15

The steps of the first release (10 ps and 5 ps) moved the offsets by 1.4 ps
and 0.9 ps, and the largest differences lay at the pushout offset of hold fall
with the fastest transitions, where the latch resolves slowly. The 0.31 ps at
2.5 ps at tt_025C_1v80 came from a run that ngspice stopped with "timestep
too small" and that was retried with Gear at half the step. This first run was
made by an earlier form of the study that no commit holds, before commit
7fa7cd7 added the study at tight tolerances, so no run can be named. It was
not re-measured since, because no constraint deck runs at these tolerances now.

A step fine enough everywhere would have doubled the cost of every run, so
the constraint decks now run with ``method=trap reltol=1e-6 trtol=1``. The
truncation error then keeps the step fine where the latch resolves, and the
largest step only bounds it where nothing moves. The study that sets the step
searches at largest steps of 100, 50, 25 and 12.5 ps at these tolerances. A
step is accepted when both offsets agree within 0.25 ps with those at half the
step and within 0.5 ps with the reference, at that step and every smaller one.

The reference is a search at ngspice's default tolerances. It starts at
1.25 ps, and its step is halved until both offsets move by less than 0.1 ps
between two successive steps. The finer of the two is the reference. The step
is halved at most four times (down to 0.078 ps), and a reference that has not
converged by then stops the study with an error that names the point and its
last movement.

The tt_025C_1v80 and ss_n55C_1v60 rows below are of the earlier form of the
study, whose reference was the search at 1.25 ps alone (``twin-margin
constraint-step-study --kit hd --cell dfxtp_1 --corner CORNER --jobs 3`` of
commit 7fa7cd7, which added the study with these figures, on the decks with
fast loading edges). They were not run again with the converged reference. The
ss_150C_1v60 rows are of ``python3 -m twin_margin.cli constraint-step-study
--kit hd --cell dfxtp_1 --corner ss_150C_1v60 --jobs 2`` on the sources of commit 44a13cb, before they were committed. The
time a run takes is the mean over the searches at 50 and 25 ps, whose workers
had loaded the models already, on a machine that other studies shared.

.. list-table:: Constraint step study at tight tolerances
   :header-rows: 1

   * - corner
     - largest step (ps)
     - worst difference against half the step (ps)
     - worst difference against the reference (ps)
     - time a run (s)
   * - tt_025C_1v80
     - 100
     - 0.034
     - 0.415 (hold fall, 1.5 ns and 1.5 ns)
     - 0.54 at 50 ps, 0.60 at 25 ps, 3.4 for the reference
   * - tt_025C_1v80
     - 50
     - 0.036
     - 0.414
     -
   * - tt_025C_1v80
     - 25
     - 0.064
     - 0.409
     -
   * - ss_n55C_1v60
     - 100
     - 0.065
     - 0.597 (hold fall, 0.01 ns and 1.5 ns)
     - 0.54 at 50 ps, 0.61 at 25 ps, 4.1 for the reference
   * - ss_n55C_1v60
     - 50
     - 0.354
     - 0.537
     -
   * - ss_n55C_1v60
     - 25
     - 0.129
     - 0.235
     -
   * - ss_150C_1v60
     - 100
     - 0.057 (hold fall, 1.5 ns and 1.5 ns)
     - 0.279 (hold fall, 0.01 ns and 1.5 ns)
     - 0.13 at 50 ps, 0.16 at 25 ps, 1.8 for the reference at 0.625 ps
   * - ss_150C_1v60
     - 50
     - 0.260 (hold fall, 0.01 ns and 1.5 ns)
     - 0.331 (hold fall, 0.01 ns and 1.5 ns)
     -
   * - ss_150C_1v60
     - 25
     - 0.079 (hold rise, 1.5 ns and 0.01 ns)
     - 0.170 (hold fall, 0.5 ns and 0.5 ns)
     -

The accepted step is 100 ps at tt_025C_1v80 and 25 ps at ss_n55C_1v60 and
ss_150C_1v60. At ss_n55C_1v60 the hold fall search at 0.01 ns and 1.5 ns,
whose pushout lies 280 ps above its pass-fail offset, misses the reference by
0.6 ps at 100 ps and 50 ps. At ss_150C_1v60 the same point rules out 50 ps,
and with it 100 ps, because its offsets at 50 ps lie 0.260 ps from those at
25 ps. Every point meets the rule at 25 ps, the step that the release tables
of ss_150C_1v60 were searched at, so the release keeps 25 ps there. A corner
that has not been studied is refused unless its step is given with
``--constraint-step``. In the earlier form of the study a run at the tight
tolerances cost about a seventh of a reference run at 1.25 ps.

At ss_150C_1v60, 16 of the 20 references converged at the first halving, where
they moved by 0.007 to 0.086 ps. The other four needed more halvings, and
none needed the fourth.

.. list-table:: Movement of the reference at each halving at ss_150C_1v60 (ps)
   :header-rows: 1

   * - arc
     - clock (ns)
     - D (ns)
     - 1.25 to 0.625 ps
     - 0.625 to 0.3125 ps
     - 0.3125 to 0.15625 ps
   * - hold fall
     - 0.01
     - 1.5
     - 0.728
     - 0.082
     -
   * - hold fall
     - 1.5
     - 1.5
     - 0.244
     - 0.078
     -
   * - setup rise
     - 0.01
     - 0.01
     - 0.222
     - 0.025
     -
   * - setup rise
     - 0.01
     - 1.5
     - 0.240
     - 0.111
     - 0.034

The worst point is hold fall at clock 0.01 ns and D 1.5 ns, whose pushout lies
233 ps above its pass-fail offset. Its reference at 0.3125 ps has a pass-fail
offset of -731.108 ps and a pushout of -497.801 ps, and the search at 25 ps
lies 0.071 ps from it. The earlier form of the study accepted no step at this
corner (``twin-margin constraint-step-study --kit hd --cell dfxtp_1 --corner
ss_150C_1v60 --jobs 3`` at commit 2416fb0), because the pushout of this point
missed the reference at 1.25 ps by 0.72 to 0.98 ps at every step. The point
was then searched again at finer steps and at the reference's tolerances with
half its step (``python3 -m twin_margin.study reference --kit hd --cell
dfxtp_1 --corner ss_150C_1v60 --arc hold_fall --clock 0.01 --data 1.5 --jobs
1``, the command that commit cfa1f6f added, run before that commit on the
sources of commit 4f23f8b). Pass-fail agreed within 0.03 ps in every run.

.. list-table:: Pushout of hold fall at ss_150C_1v60, clock 0.01 ns, D 1.5 ns
   :header-rows: 1

   * - largest step (ps)
     - options
     - pushout (ps)
   * - 25
     - tight (the step study)
     - -497.729
   * - 12.5
     - tight
     - -497.720
   * - 6.25
     - tight
     - -497.769
   * - 3.125
     - tight
     - -497.893
   * - 1.25
     - tight
     - -497.903
   * - 1.25
     - default (the reference)
     - -498.446
   * - 0.625
     - default
     - -497.718

The reference moved by 0.73 ps when its step was halved, and the search at
25 ps lies 0.01 ps from the reference at 0.625 ps, so the miss was the
reference's own. This is why the reference is now halved until it converges.

Output transitions of 20 to 40 ps need a finer step. A second study measured
the transitions of dfstp_2 (clock transition 0.023 ns, loads of 0.5 and
3.4 fF) at 10, 5, 2, 1 and 0.5 ps and accepted a step when every transition at
that step or below agreed with the next finer step within 0.5 %. It accepted
2 ps at tt_025C_1v80 and 5 ps at ss_n55C_1v60. Every clock-to-Q and
asynchronous deck, which give the delay and transition tables, runs at 2 ps.
The study was run by ``study.slew_study`` for each corner, which
``twin-margin step-study`` has run after the clock-to-Q study since commit
37c9d6c, the commit that added these figures. No record names the kit of
dfstp_2 or the command line, so the run cannot be named exactly, and it was not
re-measured since.
At ss_150C_1v60 the study accepted 2 ps for dfstp_2 and for dfxtp_1 of hd
(``twin-margin step-study --kit hd --cell dfstp_2 --corner ss_150C_1v60`` and
the same with ``--cell dfxtp_1``, at commit 2416fb0), so the decks run at
2 ps there too. The ss_150C_1v60 rows below are of dfstp_2 of hd.

.. list-table:: Transition of Q at 0.5 fF against the next finer step (%)
   :header-rows: 1

   * - corner
     - Q
     - 10 ps
     - 5 ps
     - 2 ps
     - 1 ps
   * - tt_025C_1v80
     - rise
     - 4.389
     - 1.241
     - 0.075
     - 0.037
   * - tt_025C_1v80
     - fall
     - 8.752
     - 2.333
     - 0.280
     - 0.021
   * - ss_n55C_1v60
     - rise
     - 1.895
     - 0.449
     - 0.030
     - 0.029
   * - ss_n55C_1v60
     - fall
     - 3.277
     - 0.423
     - 0.024
     - 0.021
   * - ss_150C_1v60
     - rise
     - 1.643
     - 0.648
     - 0.070
     - 0.028
   * - ss_150C_1v60
     - fall
     - 3.990
     - 1.018
     - 0.121
     - 0.027

The first release build wrote the transitions at the corner's clock-to-Q step,
and signoff's arcs check found the fall transition of dfstp_2 at tt_025C_1v80
(0.023 ns, 0.5 fF) 20.13 ps against 18.08 ps in its own run, 2.05 ps apart
against a bound of 2 ps. That build was discarded and the study above was made.
The build was most likely ``make libs JOBS=4`` at commit 5abce97 (see Wall
time), but no record names the build or the signoff run that judged it, so
these two figures were not re-measured.

Simulation cost
---------------

.. list-table:: Cost of one simulation
   :header-rows: 1

   * - item
     - tt_025C_1v80
     - ss_n55C_1v60
     - run
   * - model load (combined library, extracted dfxtp_1)
     - 5.0 to 8.6 s
     - 8.2 s
     - a fresh libngspice session loading one setup deck (committed with
       commit 7628350, run not recorded)
   * - transient, 6.2 ns window, 0.01 ns transitions
     - 0.09 to 0.20 s at 10 ps
     - 0.15 to 0.17 s at 5 ps
     - the step study of commit 37cb18e
   * - transient, 32.3 ns window, 1.5 ns transitions
     - 0.36 to 0.43 s at 10 ps
     - 0.70 to 0.94 s at 5 ps
     - the step study of commit 37cb18e

A libngspice session that loaded a second circuit after ``remcirc`` took 7, 16,
41 and 47 s for four loads of the same deck. The session is therefore reset
(``ngSpice_Reset`` and ``ngSpice_Init``) before each new circuit, after which
four loads took 5.0, 6.7, 8.0 and 8.2 s with resident memory flat at 155 to
158 MB. These loads were timed outside the project's commands, around commit
37cb18e, which brought in the reset, so no run can be named. They were not
re-measured since.

One model load per session and the cache of measured decks were set against
one batch ngspice process per run, side by side in one run on the same setup
search (D rising, clock and data transitions 0.5 ns) at each sample corner.
All three engines gave the same pass-fail and pushout offsets to 0.01 ps. The
run is ``twin-margin speed-study --kit hd --cell dfxtp_1 --corner tt_025C_1v80
--corner ss_n55C_1v60`` of commit 05bc4b1, which added the study with these
figures.

.. list-table:: Speed-up of one model load per session
   :header-rows: 1

   * - corner
     - simulations
     - one process per run
     - session, cache cold
     - session, cache warm
   * - tt_025C_1v80
     - 25
     - 162.5 s
     - 9.9 s (16.4 times)
     - 0.1 s (about 1,700 times)
   * - ss_n55C_1v60
     - 25
     - 149.2 s
     - 11.8 s (12.6 times)
     - 0.1 s (about 1,200 times)

.. list-table:: Simulations per search (``make sample``)
   :header-rows: 1

   * - corner
     - searches
     - median
     - least
     - most
     - total
   * - tt_025C_1v80
     - 36
     - 20
     - 14
     - 33
     - 749
   * - ss_n55C_1v60
     - 36
     - 22
     - 16
     - 30
     - 818

A search counts the nominal runs with the lead check, both bracket ends, the
pass-fail bisection and the pushout steps. The first point of each table row
starts cold from ``[-L, L]``, and later points start from the row's trend. The
counts were committed with commit 7628350, together with the wall time of
``make sample JOBS=2`` at commit 37cb18e, which is their likely run. No record
ties them to that run, and they were not re-measured since, although the
sample's constraint tables have been searched on refined axes from seeds since
commit 3a446b1.

Refinement
----------

The release build of commit ee11fbc (``make libs``, reports and seeds
committed with commit a6447f6) refined the twelve constraint tables of
dfrtp_4 (hd at both corners, hdll at ss_n55C_1v60) and searched the others
again from their seeds. The refining runs took about 100 minutes on six to
seven workers of the 8-core machine, which other jobs shared.

.. list-table:: Refinement of the release tables of hd dfrtp_4
   :header-rows: 1

   * - corner
     - table
     - axes
     - probes
     - probe runs
     - confirming runs
     - worst miss of each round (ps)
   * - ss_n55C_1v60
     - setup_D_rise
     - 8 by 7
     - 139
     - 2044
     - 280
     - -20.14, -6.02, 2.27
   * - ss_n55C_1v60
     - setup_D_fall
     - 9 by 7
     - 158
     - 2672
     - 315
     - -22.12, -8.51, -2.94, -2.44
   * - ss_n55C_1v60
     - hold_D_rise
     - 8 by 7
     - 139
     - 2267
     - 330
     - 14.50, 8.08, 3.22, -2.30
   * - ss_n55C_1v60
     - hold_D_fall
     - 8 by 11
     - 227
     - 3216
     - 443
     - -19.04, -7.29, -2.87, 4.07, 3.15, 2.50
   * - tt_025C_1v80
     - setup_D_rise
     - 9 by 7
     - 158
     - 2580
     - 315
     - -23.75, -11.72, -3.29, 2.39
   * - tt_025C_1v80
     - setup_D_fall
     - 10 by 8
     - 205
     - 3422
     - 400
     - -16.74, -7.06, -3.45, -2.64, -2.39
   * - tt_025C_1v80
     - hold_D_rise
     - 8 by 7
     - 139
     - 2039
     - 304
     - 16.80, 8.83, 3.20, -2.23
   * - tt_025C_1v80
     - hold_D_fall
     - 8 by 8
     - 161
     - 2327
     - 327
     - 14.86, 6.09, 4.31, 2.37

A probe is a full search of 14 to 17 runs on average, warm-started from the
bilinear value. The shipped grid points, and new grid points that no probe
searched, add one search each, so a refined table costs some 2,500 to 4,000
runs, eight to ten times its confirming pass. dfstp_2 of both kits was not
refined in the time of this build.

Refinement by bracket
---------------------

The refinement of the method (Method, Refinement) shares the nominal run of a
row, decides a probe by two runs, measures a probe only where the split rule
or the cap needs a size, and searches pass-fail at written points only. Its
cost goal is a sum of parts, judged on runs simulated in a build that starts
with an empty cache:

.. list-table:: Cost goal of a refined table
   :header-rows: 1

   * - part
     - simulated runs allowed
   * - written point, both criteria (``grid``)
     - 12
   * - probe bracket (``probes``)
     - 2
   * - measured probe, beyond its bracket (``probes``)
     - 4
   * - unseen point (``unseen``)
     - 6
   * - nominal runs of each row (``nominal``), in the table and in its
       unseen check
     - as simulated

The build below is ``make release-kit KIT=hd JOBS=4`` and ``make release-kit
KIT=hdll JOBS=4`` at commit aa60a59, run side by side with an empty cache of
their own (``TWIN_MARGIN_CACHE=build/release/cache``), so eight workers shared
the 8-core machine, with ``make sample`` of each kit on two more. The dfstp_2
tables of both kits were refined from the shipped axes, and the tables of
dfxtp_1 and dfrtp_4 were searched again from their committed seeds.
``python3 -m twin_margin.budget`` wrote the table from the build's result files
and the unseen-point reports. The columns give runs simulated by part, the
decks served by the cache and retried over all parts, the probe brackets and
the measured probes, the unseen check's runs with its nominal runs, and the
total against the goal.

.. include:: budget_runs.rst

Every refined table met the sum of its parts but one, hdll dfstp_2
hold_D_rise at ss_n55C_1v60, with 1,017 runs against 1,016. The probes took
their allowance exactly where no probe was measured and less where one was
(94 to 98 %), and the unseen points took 3.0 to 5.7 runs a point against 6.
The grid searches took 9.6 to 12.7 runs a written point, with a median of
11.2. Four tables passed 12 a point: hd dfstp_2 setup_D_fall at tt_025C_1v80
(12.17) and hold_D_rise at ss_n55C_1v60 (12.37), and hdll dfstp_2 hold_D_rise
at tt_025C_1v80 (12.71) and at ss_n55C_1v60 (12.21). These tables have few
splits, so the cold first point of each shipped row weighs more. Both misses
stand on ``signoff/pending`` as budget rows.

A refined table took 960 to 1,805 runs with its unseen check, median 1,228,
where the refinement of the release of commit ee11fbc spent 2,300 to 3,800 in
its probes and confirming pass alone. The tables searched again from their
seeds took a median of 74 confirming and 17 nominal runs for 60 points, and
307 with their unseen check. The cache
served 57 to 170 decks of each refined table, the two runs of a probe asked
again as the first pushout bracket of the grid point it became, and no run
was retried.

.. list-table:: Wall time of the build
   :header-rows: 1

   * - step
     - hd (3 cells, 4 workers)
     - hdll (2 cells, 4 workers)
   * - characterise, 8 tables refined and 16 or 8 seeded
     - 60 min 41 s
     - 49 min 13 s
   * - unseen points
     - 16 min 31 s
     - 14 min 6 s
   * - whole ``make release-kit``
     - 85 min 26 s
     - 70 min 9 s

The unseen-point check of the release passed in both kits, worst 2.69 ps (hd
dfrtp_4 hold_D_fall at ss_n55C_1v60), and the pushout re-simulation passed.
Their figures are in Validation (Unseen points of the release).

The hot corner
--------------

ss_150C_1v60 joined the release with the build ``make release-kit KIT=hd
JOBS=4`` and ``make release-kit KIT=hdll JOBS=4`` at commit 4f23f8b, side by
side on the 8-core machine, with the cache of the build of commit aa60a59
(``TWIN_MARGIN_CACHE=build/release/cache``). That cache held no deck at
ss_150C_1v60, so the 20 tables of that corner were refined from the shipped
axes as from an empty cache, and the cache served only the probe runs that a
table asked for again. The tables of the two earlier corners were searched
again from their seeds: they simulated 244 to 289 runs for each kit and corner
and took 327 to 862 from the cache. The table gives the runs of the refined
tables, from the build's result files and its unseen-point reports.

.. include:: budget_runs_ss150.rst

The median refined table at ss_150C_1v60 took 11.80 runs a written point in
its grid searches and 1,250 runs with its unseen check, against a median goal
of 1,376. Eight of the 20 tables took more than 12 runs a written point (12.03
to 13.11), five of them hold tables. Each has 36 to 56 points, so the first
search of each row, which has no prediction from the row to go by, weighs more
in the mean. Two tables missed their sum of parts, hd dfxtp_1 hold_D_rise
(1,384 against 1,369) and hdll dfrtp_4 hold_D_rise (893 against 861). Both
passed 12 runs a written point in the grid.
Both misses stand on ``signoff/pending`` as budget rows of the corner.

.. list-table:: Wall time of the build of commit 4f23f8b
   :header-rows: 1

   * - step
     - hd (3 cells, 4 workers)
     - hdll (2 cells, 4 workers)
   * - characterise, 12 or 8 tables refined at ss_150C_1v60 and 24 or 16
       seeded at the other corners
     - 54 min 38 s
     - 37 min 5 s
   * - unseen points of the three corners
     - 9 min 4 s
     - 5 min 25 s
   * - pushout re-simulation
     - not run
     - 6 min 29 s
   * - whole ``make release-kit``
     - 63 min 55 s, stopped by the unseen check
     - 49 min 17 s

The unseen check of hd failed on dfxtp_1 setup_D_fall at ss_150C_1v60 (-3.45 ps
against 3 ps), so ``make`` stopped before the pushout step. That arc stands on
``signoff/pending`` by its full key, and the liberty step leaves out every arc
that does. The release was then made again by the same commands at commit
cfa1f6f, which added that rule, with the cache of the first build. It searched
every table again from the seeds of the first build and took 16 min 18 s (hd)
and 10 min 19 s (hdll) in all. Its figures are in Validation (Unseen points of
the release, Pushout re-simulation of the release).

The scan and falling-edge cells
-------------------------------

sdfrtp_1 and dfrtn_1 of hd were refined from the shipped axes at tt_025C_1v80
and ss_n55C_1v60 by ``twin-margin characterise --kit hd --cell sdfrtp_1 --cell
dfrtn_1 --corner tt_025C_1v80 --corner ss_n55C_1v60 --refine --seeds lib/seeds
--jobs 6`` at commit 35f52c5. It took 63 min 37 s on the 8-core machine and
simulated 45,191 runs, for its first 50 minutes beside a seeded rebuild of the
earlier cells on five other workers. A first start of the same command on three
workers was stopped after 7 minutes; its runs were in the cache, so three
tables at tt_025C_1v80 (setup_SCD_fall and setup_SCD_rise whole, setup_D_fall
in part) show few or no simulated runs below. The unseen column is zero because
the release build took those runs from the cache. They were simulated by the
unseen checks of ``make libs`` at commit 0ffc7c7 (tt_025C_1v80) and of ``make
release-checks KIT=hd CORNER=ss_n55C_1v60`` on the same libraries: 6,956 and
6,837 runs for the 12 tables of sdfrtp_1, and 1,024 and 998 for the 4 of
dfrtn_1.

.. include:: budget_runs_scan.rst

dfrtn_1 cost what the rising-edge cells cost: 9.6 to 11.2 runs a written point
in its grid searches. A table of sdfrtp_1 whose state was kept alone cost 12.3
to 21.4 runs a written point, the four-point searches of the second state
included; the most was setup_SCD_fall at ss_n55C_1v60, whose 24 points weigh
those eight searches most. A table with no state alone cost 26 to 35 runs a
written point, because the second state is searched at every written point,
and took 2,115 to 2,975 runs before its unseen check, against goals of 1,198 to
2,019 that include it. 19 of the 30 tables took more than 12 runs a written
point, every table of sdfrtp_1 whose runs were not served by the first start,
and the row ``twin-margin:budget:refine-grid:scan`` names them. The median refined table took
13.08 runs a written point against the goal of 12.

.. list-table:: Wall time of the release build of commit 399ca89
   :header-rows: 1

   * - step
     - hd (5 cells, 5 workers)
     - hdll (2 cells, 3 workers)
   * - whole ``make release-kit``, constraint and unseen runs served by the
       cache, the pushout re-simulation run afresh
     - 14 min 37 s
     - 8 min 16 s

Refinement at the quarter points
--------------------------------

The quarter probes (Characterisation method, Refinement) were applied to every
refined table of the release, each refined again from its committed seed, so
that its points were searched again from the seed and only its probes and new
splits were new. The two tables of hd sdfrtp_1 whose seeds held the followed
state's offsets (Design review, finding 70) and the 24 tables of hdll sdfrtp_1,
which had no seed, were refined from the shipped axes.

.. include:: budget_runs_quarter.rst

The 90 tables refined again simulated 75,437 runs (hd 58,806 for 66 tables,
hdll 16,631 for 24), 64,000 of them probes: about four probes a grid cell more
than the centre and edge midpoints, at two runs a probe, and the row nominals
of the new quarter columns. 17 of them split (12 of hd, 5 of hdll) and gained
211 written points between them; the others came out as their seeds. The
median table refined again took 764 runs, against a sum of parts of 1,051,
with its unseen points served by the cache where no split moved them. The
rule thus costs a rebuild from an empty cache about 700 to 1,000 runs a table
more than the seeded pass it replaced (Design review, finding 67). The grid
column of a table refined again counts the full searches of its new points and,
in a table of two crossing states, of the followed state at the points that the
other state holds.

hdll sdfrtp_1 took 31,578 runs simulated and 15,444 served for its 24 tables
(the served runs are those of the first start under the earlier rule), with a
median of 6.31 runs a written point in its grid searches against the goal of
12, and 11.4 runs an unseen point, where each of the two side states is
measured at every point.

.. list-table:: Wall time of the rebuild with the quarter probes
   :header-rows: 1

   * - step
     - hd (4 workers)
     - hdll (4 workers)
   * - refinement of the cells of every corner
     - 43 min 52 s
     - 23 min 38 s
   * - refinement of the cells of two corners, tt_025C_1v80
     - 14 min 36 s (sdfrtp_1, dfrtn_1)
     - 17 min 17 s (sdfrtp_1)
   * - refinement of the cells of two corners, ss_n55C_1v60
     - 26 min 2 s
     - 30 min 7 s

Both kits ran side by side with the studies of the step and of the scan cells
(two workers each), so the machine ran 10 to 13 processes on 8 cores, and the
times are not those of a quiet machine.

Shared nominal
--------------

On setup_D_rise at tt_025C_1v80 of every released cell, each point's own
nominal (at the lead of its own data ramp) was simulated once and compared
with the shared nominal of its row, and at the point of the largest difference
the pushout was searched again from the seed with each nominal. The run is
``twin-margin nominal-study --kit KIT --cell CELL --corner tt_025C_1v80 --arc
setup_D_rise --seeds lib/seeds`` on the seeds of the build above, with the code
of commit aa60a59.

.. list-table:: Own nominal against the shared one
   :header-rows: 1

   * - kit
     - cell
     - points
     - largest difference at (clock, data) ns
     - shared (ps)
     - own (ps)
     - difference (%)
     - pushout moved (ps)
   * - hd
     - dfxtp_1
     - 63
     - (0.01, 0.01)
     - 271.986
     - 271.720
     - -0.098
     - +0.57
   * - hd
     - dfrtp_4
     - 63
     - (0.255, 0.1325)
     - 451.186
     - 451.399
     - +0.047
     - 0.00
   * - hd
     - dfstp_2
     - 56
     - (0.75, 0.01)
     - 645.218
     - 646.235
     - +0.158
     - -0.44
   * - hdll
     - dfrtp_4
     - 56
     - (0.5, 0.1325)
     - 525.363
     - 525.543
     - +0.034
     - 0.00
   * - hdll
     - dfstp_2
     - 56
     - (1.0, 0.1325)
     - 713.441
     - 714.355
     - +0.128
     - -0.37

The shared nominal moves a written pushout by 0.57 ps at most, within the
0.1 % flatness of the lead plus the spread of the latch over the data ramp.
The CI sample's tables moved by the same amount at the same point (hd dfxtp_1
setup_D_rise at 0.01 ns and 0.01 ns, 0.5750 ps), and signoff's rebuilt check
holds the committed copy, which the same code made.

Cutting CI time
---------------

The landing CI run of commit 6948516 took 67 min 35 s, past the 60 minutes of
the specification. Three changes cut the work on two workers.

.. list-table:: Changes that cut CI time
   :header-rows: 1

   * - change
     - effect
     - run
   * - the confirming pass runs the known pushout offset first and keeps it
       when its clock-to-Q meets the pushout tolerance
     - 3.0 runs a point instead of 5.0 to 5.6. hd dfxtp_1 at tt_025C_1v80
       took 189 runs for the 63 points of setup_D_rise (315 before) and 219
       for the 72 of hold_D_fall (374 before), and 71 of those 72 points kept
       their offset
     - ``twin-margin characterise --kit hd --cell dfxtp_1 --corner
       tt_025C_1v80 --arc setup_D_rise --arc hold_D_fall --seeds lib/seeds``
       at commit 8deccde, empty cache
   * - clock-to-Q and asynchronous tables run a row a task, the slowest rows
       first
     - the latch fault's 49 runs are shared by both workers, and no table of
       49 or 98 runs keeps one worker busy at the end of a sample
     - the CI runs below
   * - the unseen points and the pushout re-simulation queue every corner
       together, hold tables first
     - no hold table starts last at either corner
     - the CI runs below

Two changes of the delay decks were measured and not made, because each moved
a figure past the 0.1 % or 0.1 ps rule of the transient studies. The runs were
study runs kept out of the project. Their figures were committed with commit
de1c3e0, no record names the commit or command of the runs, and they were not
re-measured.

.. list-table:: Changes tried and not made
   :header-rows: 1

   * - change
     - run time
     - what it moved
   * - waits of one clock-to-Q estimate instead of three in clock-to-Q and
       asynchronous decks (the lead of D, the clock phases and the
       observation)
     - 2 to 3 times shorter
     - cell_rise of hd dfxtp_1 at ss_n55C_1v60, at clock 0.01 ns and 0.5 fF,
       by 1.26 ps (0.25 %). At 0.162 pF Q had not finished its rise. The
       clear fall transition of hdll dfrtp_4 at tt_025C_1v80, with the clock
       high, at 1.5 ns and 0.5 fF, by 1.07 %
   * - the clock-to-Q step of the step study (10 ps at tt_025C_1v80, 5 ps at
       ss_n55C_1v60) instead of 2 ps, at loads whose output transitions allow
       it
     - 3 to 5 times shorter a run
     - at 10 ps, hd dfxtp_1 missed the rule at output transitions of 110 ps
       and less (by up to 20 times at 18 ps) and hdll dfrtp_4 still at 266 ps
       (1.15 times). At 5 ps, hd dfxtp_1 missed it at 42 ps and less. A step
       chosen before the run from the previous point's transition would have
       served the largest load of a row only, some 15 to 20 % of the run time

Shipped-corner study
--------------------

The study is not part of CI. Each characterisation below started with an empty
cache for its decks, on the 8-core machine while up to ten other simulation
processes shared it, so the times are upper figures. The other study runs
took decks from the cache of earlier runs and are not given.

.. list-table:: Wall time of study characterisations
   :header-rows: 1

   * - run
     - tables
     - workers
     - time
   * - ``make study-characterise KIT=hd MODELS=combined`` at ss_n40C_1v60 and
       ss_100C_1v60 (commit 45cf406)
     - 62 tasks of dfxtp_1 and dfrtp_4
     - 2
     - 51 min 25 s
   * - ``make study-characterise KIT=hdll MODELS=combined`` at ss_n40C_1v44
       (commit 45cf406)
     - 19 tasks of dfrtp_4
     - 2
     - 16 min 29 s
   * - ``make plain`` (commit 35b352a)
     - 12 tasks of dfxtp_1
     - 1
     - 12 min 13 s

The searches of the study asked 21.5 runs a point at the written criterion and
3.9 more for the kit's (Validation, Constraints like for like).

The shared clock
----------------

Every run of a lead has an inactive clock phase of 1.5 ``L`` (Characterisation
method, Window timing), so a window grows with the lead. At ss_n55C_1v60 the
lead of hd dfxtp_1 setup_D_rise at clock 0.01 ns is 9.35 ns, and the window of
a run grows from 4.63 ns to 17.15 ns. The libngspice session loads a circuit
once and runs the transient alone for each offset, so the transient is the
cost of a run. ngspice's ``rusage trantime`` gave the times below for the
project's setup deck of that point at data 0.255 ns, run in batch ngspice with
the kit's ``.spiceinit``, with a lead of 9.35 ns and an estimate of 0.5 ns,
seven times at each offset on the windows of commit 3f6228f and of commit
45ec805, by a script outside the project, while five workers of the release
checks shared the 8-core machine.

.. list-table:: Transient time of one setup run, hd dfxtp_1 at ss_n55C_1v60 (s, median)
   :header-rows: 1

   * - offset (ps)
     - earlier window
     - shared clock
     - ratio
   * - 300
     - 0.208
     - 0.304
     - 1.46
   * - 190
     - 0.181
     - 0.273
     - 1.51

The quiet phase costs little: a window 3.7 times as long takes about 1.5
times the transient time.

The release was built again with ``make release-kit KIT=hd JOBS=5`` and ``make
release-kit KIT=hdll JOBS=3`` at commit 3f6228f, side by side. Every constraint
table was refined again from its committed seed. The cache held the runs of a
first start of the same build at commit 7242e3c, stopped after about an hour,
whose decks differ only in the flatness run of a hold lead, so the served
column counts those.

.. include:: budget_runs_shared_clock.rst

The table counts 107,738 runs simulated for the 113 written tables (hd 69,296
for 66 tables, hdll 38,442 for 47) and 43,876 served. The rows of hd dfxtp_1 at
tt_025C_1v80 and ss_n55C_1v60 and of hdll dfrtp_4 at tt_025C_1v80 count served
runs alone (the note of the table); the build's log gives them 149 (hd) and 57
(hdll) simulated runs, the rest served by the first start. Every table of
dfxtp_1, dfrtp_4, dfstp_2 and dfrtn_1 met the sum of its parts. All 45 tables
of sdfrtp_1 took more, 1.06 to 2.13 times it (median 1.56): the followed state
is searched in full at the points that the other state holds, and the unseen
check measures both states at every point. They stand on ``signoff/pending``
as a budget row.

.. list-table:: Wall time of the rebuild on the shared clock
   :header-rows: 1

   * - step
     - hd (5 workers)
     - hdll (3 workers)
   * - refinement of the cells of every corner
     - 44 min 48 s
     - 38 min 41 s
   * - refinement of the cells of two corners, tt_025C_1v80
     - 57 min 16 s (sdfrtp_1, dfrtn_1)
     - 57 min 10 s (sdfrtp_1)
   * - refinement of the cells of two corners, ss_n55C_1v60
     - 65 min 36 s
     - 70 min 29 s
   * - unseen points, tt_025C_1v80 (part served by the first start)
     - 24 min 38 s
     - 18 min 34 s
   * - unseen points, ss_n55C_1v60
     - 50 min 4 s
     - 49 min 22 s
   * - unseen points, ss_150C_1v60
     - 8 min 40 s
     - 8 min 9 s
   * - pushout re-simulation, three corners
     - 19 min 47 s
     - 18 min 28 s

The two kits ran side by side on the 8-core machine, eight workers in all. The
first start had served the refinement of the cells of every corner with 26,677
runs in hd and 16,660 in hdll, so that step is not the cost of an empty cache.

The clean clone of commit 50eea42, the release on the shared clock, took
42 min 31 s (``CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run``), green,
beside a signoff fault run for its first ten minutes.

.. list-table:: CI of the release on the shared clock, two cores
   :header-rows: 1

   * - step
     - time
   * - tests (``pytest -n 2``)
     - 4 min 30 s
   * - hd sample (dfxtp_1, two corners)
     - 6 min 22 s
   * - hd unseen points
     - 8 min 3 s
   * - hd pushout re-simulation
     - 3 min 18 s
   * - hdll sample (dfrtp_4, tt_025C_1v80)
     - 7 min 6 s
   * - hdll unseen points
     - 4 min 25 s
   * - hdll pushout re-simulation
     - 1 min 54 s
   * - ``signoff run`` of hd with seven faults
     - 4 min 15 s
   * - ``signoff run`` of hdll, hd_release and hdll_release
     - 2 min 17 s
   * - total
     - 42 min 31 s

Wall time
---------

The table gives the wall time of earlier builds, each at its named commit. The
times of ``make validate`` and ``signoff run`` stood there without a recorded
run, so they were dropped, and the CI tables below measure both steps at later
commits.

.. list-table:: Wall time on two workers, earlier builds
   :header-rows: 1

   * - step
     - time
     - run
   * - ``make sample`` (12 arcs, two corners)
     - 6 min 49 s
     - ``make sample JOBS=2`` at commit 37cb18e, transitions at the corner's
       clock-to-Q step. tt_025C_1v80 took 152 s and ss_n55C_1v60 254 s
   * - ``make sample`` with transition tables at 2 ps
     - 10 min 44 s
     - the hd sample step of CI at commit 7d9c864
   * - ``make sample KIT=hdll`` (7 arcs, one corner)
     - 4 min 37 s
     - ``make sample KIT=hdll JOBS=2`` at commit 5abce97, clock-to-Q step 2 ps not yet in use
   * - ``make libs`` (5 cells, two kits, two corners, 68 arcs)
     - 28 min 20 s
     - ``make libs JOBS=4`` at commit 5abce97 with an empty cache
   * - ``make libs`` again
     - 18 min 31 s
     - ``make libs JOBS=7`` at commit 37c9d6c, constraint decks served by the cache
   * - CI total
     - 30 min 33 s
     - ``CI=true bash .ci/run`` on a clean clone of commit 7d9c864 (see below)

.. list-table:: CI on two cores, clean clones of six commits
   :header-rows: 1

   * - step
     - ee11fbc
     - 935af77
     - 70a2c1e
     - de1c3e0
     - 59bbbef
     - dc099c1
   * - install
     - 21 s
     - 17 s
     - 16 s
     - 14 s
     - 15 s
     - 12 s
   * - tests (``pytest -n 2``)
     - 5 min 6 s
     - 4 min 56 s
     - 5 min 1 s
     - 5 min 1 s
     - 4 min 6 s
     - 4 min 2 s
   * - hd sample (dfxtp_1, two corners)
     - 14 min 31 s
     - 12 min 16 s
     - 12 min 46 s
     - 11 min 52 s
     - 8 min 15 s
     - 9 min 16 s
   * - hd unseen points (391 points)
     - 9 min 23 s
     - 11 min 14 s
     - 11 min 21 s
     - 10 min 4 s
     - 7 min 38 s
     - 8 min 9 s
   * - hd pushout re-simulation (511 points)
     - 3 min 48 s
     - 4 min 35 s
     - 4 min 32 s
     - 4 min 3 s
     - 3 min 1 s
     - 3 min 22 s
   * - hdll sample (dfrtp_4, tt_025C_1v80)
     - 12 min 3 s
     - 12 min 19 s
     - 12 min 22 s
     - 11 min 33 s
     - 9 min 9 s
     - 9 min 25 s
   * - hdll unseen points (156 points)
     - 3 min 46 s
     - 5 min 2 s
     - 5 min 16 s
     - 6 min 3 s
     - 4 min 21 s
     - 4 min 12 s
   * - hdll pushout re-simulation (210 points)
     - 1 min 59 s
     - 2 min 0 s
     - 2 min 10 s
     - 2 min 10 s
     - 1 min 51 s
     - 1 min 39 s
   * - ``signoff run`` of hd with five faults
     - 4 min 19 s
     - 5 min 29 s
     - 5 min 18 s
     - 4 min 12 s
     - 4 min 32 s
     - 4 min 50 s
   * - ``signoff run`` of hdll, hd_release and hdll_release
     - 42 s
     - 60 s
     - 60 s
     - 49 s
     - 58 s
     - 53 s
   * - total
     - 56 min 5 s
     - 59 min 14 s
     - 60 min 8 s
     - 56 min 5 s
     - 44 min 8 s
     - 46 min 5 s

Each run was ``CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`` on a
clean clone, held to two cores of the 8-core machine, and every run was green.
The run of ee11fbc shared the machine with a release build. The runs of 935af77
and 70a2c1e, some hours later, had it nearly to themselves. Commit 935af77 keeps
the known pushout offset and runs clock-to-Q and asynchronous tables a row a
task. Commit 70a2c1e hands out the slowest rows first and queues the corners of
the unseen points and the pushout re-simulation together. The unseen points
need the same runs before and after (the release unseen-point reports of hd at
tt_025C_1v80, from ``make libs`` at commits ee11fbc and d6700de, count 2,555
and 2,553), yet the steps that did not change took longer in the
later runs: hd unseen points 20 %, hdll unseen points 34 %, hd pushout
re-simulation 21 % and hdll pushout re-simulation 1 %. The machine was that
much slower, so the samples' gain is larger than the totals show. The last
change (70a2c1e against 935af77, run one after the other) saved nothing that
shows above the spread between runs. The landing CI run of commit 6948516, whose
work is that of ee11fbc, took 67 min 35 s. Commit de1c3e0 has the code of
70a2c1e and took 56 min 5 s an hour later, so the same work spans 56 to 60
minutes on this machine. The landing CI run of commit 20f0b08, whose code is
that of 70a2c1e, took 53 min 45 s. Commit 59bbbef adds the repairs of the first
release, some 240 tests among them, and took 44 min 8 s in the evening of the
same day. Its constraint, clock-to-Q and unseen-point work is that of 70a2c1e,
yet those steps took 25 to 35 % less time, so the machine was that much faster
than in the earlier runs. The total is within the 45 minutes of the budget in
that run only, by under a minute. Commit dc099c1, with asynchronous arcs of
each clock state and the same constraint work, took 46 min 5 s an hour later.
The same work has spanned 44 to 60 minutes on this machine.

The clean clone of commit 3496e51, the commit of the shipped-corner study, took
52 min 45 s (``CI=true HOME=$(mktemp -d) taskset -c 4,5 bash .ci/run``), while
a clean clone of commit 699073e ran on two other cores at the same time and took
52 min 40 s. Its steps took 6 min 3 s for the tests (1103 of them, 136 more than
at commit dc099c1), 12 min 4 s for the hd sample, 9 min 42 s and 3 min 31 s for
its unseen points and pushout re-simulation, 10 min 10 s for the hdll sample,
4 min 26 s and 1 min 34 s for its checks, and 4 min 55 s for the four signoff
runs. Both runs were green.

The clean clone of commit e37b8b9, the release with dfstp_2 (shared nominal
runs in the sample and in its unseen points), took 50 min 2 s (``CI=true
HOME=$(mktemp -d) taskset -c 4,5 bash .ci/run``), for the first 16 minutes
beside two study characterisations on four other cores. Its steps took 6 min
30 s for the tests (1151 of them), 10 min 28 s for the hd sample, 9 min 31 s
and 3 min 28 s for its unseen points and pushout re-simulation, 7 min 48 s for
the hdll sample, 3 min 34 s and 2 min 12 s for its checks, 4 min 36 s for
signoff of hd with its five faults and 1 min 28 s for the other three signoff
runs, which now judge five cell-corners more. The run was green.

The clean clone of commit 79cac8a, the release with ss_150C_1v60, took
57 min 33 s (``CI=true HOME=$(mktemp -d) taskset -c 4,5 bash .ci/run``), for
its first ten minutes beside a reading of the code on other cores that ran no
simulation. Its steps took 6 min 45 s for the tests (1201 of
them), 11 min 5 s for the hd sample, 7 min 59 s and 4 min 53 s for its unseen
points and pushout re-simulation, 10 min 52 s for the hdll sample, 5 min 20 s
and 2 min 37 s for its checks, 5 min 26 s for signoff of hd with its five
faults and 2 min 8 s for the other three signoff runs. The two release runs
took 1 min 53 s, against 37 s with two corners at commit 3496e51, so the hot
corner adds about 1 min 16 s. The tests and the samples ran 14 to 42 % slower
than in the clean-clone run of commit 2416fb0 on the same work (tests 5 min
8 s, hd sample 7 min 49 s, hdll sample 9 min 34 s). The run was green.

The clean clone of commit ab523e6, the release with sdfrtp_1 and dfrtn_1 of
hd, took 31 min 22 s (``CI=true HOME=$(mktemp -d) taskset -c 4,5 bash
.ci/run``). For its first four minutes the tests of a stopped run of the
commit before it were still running on the same clone's folder. Its steps took
3 min 53 s for the tests (1246 of them), 4 min 58 s for the hd sample, 4 min
58 s and 2 min 35 s for its unseen points and pushout re-simulation, 5 min 57 s
for the hdll sample, 2 min 42 s and 1 min 11 s for its checks, 3 min 30 s for
signoff of hd with its seven faults, and 1 min 24 s for the other three signoff
runs. The two new faults and the two new cells of hd_release cost too little
to show beside the spread between runs: the same steps took 5 min 26 s and
2 min 8 s at commit 79cac8a. The sample work is that of commit 79cac8a, which
took 57 min 33 s, so this run took 45 % less time on the same sample. The run was
green.

The clean clone of commit f3c25cc, the release refined again with the quarter
probes and hdll sdfrtp_1, took 20 min 23 s (``CI=true HOME=$(mktemp -d)
taskset -c 4,5 bash .ci/run``), on the 8-core machine beside a signoff run of
the hd faults on four other cores. Its steps took 2 min 30 s for the tests
(1291 of them), 3 min 6 s for the hd sample, 3 min 16 s and 1 min 34 s for its
unseen points and pushout re-simulation, 3 min 31 s for the hdll sample, 1 min
47 s and 59 s for its checks, 2 min 13 s for signoff of hd with its seven
faults, and 1 min 19 s for the other three signoff runs. The samples took about
60 % of the time of commit ab523e6: the seeds now hold the offsets that the
confirming search returns (Design review, finding 70), so the known pushout
offset of a seeded point meets its target at its first run, and a constraint
table of the sample costs about one run a point with its row nominals (63 to 101
runs a table at tt_025C_1v80 and ss_n55C_1v60). The run was green.

.. list-table:: CI on two cores, clean clone of commit ee11fbc
   :header-rows: 1

   * - step
     - time
   * - install
     - 21 s
   * - tests (``pytest -n 2``, 711 tests)
     - 5 min 6 s
   * - hd sample (dfxtp_1, two corners, 8 constraint tables on refined axes)
     - 14 min 31 s
   * - hd unseen points (391 points)
     - 9 min 23 s
   * - hd pushout re-simulation (511 points)
     - 3 min 48 s
   * - hdll sample (dfrtp_4, tt_025C_1v80, 4 constraint tables on refined axes)
     - 12 min 3 s
   * - hdll unseen points (156 points)
     - 3 min 46 s
   * - hdll pushout re-simulation (210 points)
     - 1 min 59 s
   * - ``signoff run`` of hd with five faults
     - 4 min 19 s
   * - ``signoff run`` of hdll, hd_release and hdll_release
     - 42 s
   * - total
     - 56 min 5 s

The run was ``CI=true HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run`` on a clean
clone, held to two cores of the 8-core machine while the release build ran on
the other six. It passes the 45 minutes of the budget, and stays within the 60
minutes of the specification by less than 4 minutes. Its release step failed,
because the release libraries of that commit were the earlier ones. The
release step itself takes seconds. The landing CI run of commit 3a446b1, with
the tests run one at a time and the tables handed out in task order, took
64 min 51 s. The tests took 11 min 20 s one at a time in a CI run of commit
3a446b1 on this machine, and 5 min 6 s on two workers here. Handing out the
asynchronous and clock-to-Q tables first (49 and 98 runs of 3 to 11 s, against
some 350 runs of 0.5 s for a seeded constraint table) keeps the longest table
from starting last. The unseen points cost 5.3 runs each at half the
constraint step, and the seeded confirming pass 5.0 to 5.6 runs a point. These
run counts and run times were committed with commit a6447f6, and no record
names the run that gave them. The unseen-point reports of ``make libs`` at
commit ee11fbc count 6.2 to 6.3 runs a point over all their tables. The
figures were not re-measured since.

.. list-table:: CI on two workers, clean clone of commit 7d9c864
   :header-rows: 1

   * - step
     - time
   * - install
     - 12 s
   * - tests
     - 4 min 54 s
   * - hd sample (dfxtp_1, two corners), its report and pushout check
     - 12 min 0 s
   * - hdll sample (dfrtp_4, tt_025C_1v80), its report and pushout check
     - 9 min 6 s
   * - ``signoff run signoff/hd.toml`` with five faults
     - 3 min 57 s
   * - ``signoff run`` of hdll, hd_release and hdll_release
     - 25 s
   * - released-library and pending checks
     - 1 s
   * - total
     - 30 min 33 s

Earlier landings took 10 min 44 s (commit d043a96, hd sample only, three
faults) and 13 min 3 s (commit ccbd89d, five faults). The transition tables at
2 ps added most of the growth since then, at about 2 min a clock-to-Q table at
ss_n55C_1v60. That estimate names no run and was not re-measured. The run
shared an 8-core machine with other jobs, so a machine of two cores may take
longer, mostly in the tests, which run two batch ngspice processes at once.
