Validation
==========

Each planted fault is confirmed against the circuit before it is relied on.
Figures at tt_n55C_1v80 and ss_n55C_1v60 lie at -55 C and figures at
ss_150C_1v60 at 150 C, outside the -40 C to 125 C over which the sky130 device
models are qualified, so the models extrapolate there.

Cache key without temperature
-----------------------------

The fault is a patch on ``cache.key`` that removes every ``.temp`` line from the
hashed deck text, so a deck at -55 C is served the entry of the same deck at
25 C. It is caught by its own check, ``python3 -m twin_margin.cachecheck``
(``twin-margin cache-check``). The check measures one clock-to-Q point of the
extracted dfxtp_1 at tt_025C_1v80 through an empty cache, then the same
stimulus at tt_n55C_1v80 through that cache, and compares the second with a
direct run. Both corners run at the same largest step, so the two decks differ
in their ``.temp`` line alone. The check fails when a cached figure lies more
than 0.1 % from the direct one, or when no figure moves by more than 0.1 %
between the two corners.

The figures below were made by ``python3 -m twin_margin.cachecheck`` on the
clean tree of commit 05bc4b1, which added the check, at a clock transition of
0.01 ns and a load of 0.5 fF (tt, 1.80 V) and a largest step of 5 ps. The 25 C
figures come from the first lookup, which misses in the empty cache and is
simulated, and the -55 C figures from the direct run. A batch ngspice run of
the same two decks outside the libngspice session gave the same clock-to-Q
within 0.001 ps. That batch run was made outside the project's commands, and
no record names it. These figures were not re-measured after commit 37c9d6c
moved every clock-to-Q deck to a 2 ps step.

.. list-table:: Direct figures of dfxtp_1 at 0.01 ns and 0.5 fF
   :header-rows: 1

   * - figure
     - 25 C (ps)
     - -55 C (ps)
     - move (%)
   * - cell_rise
     - 271.949
     - 273.435
     - 0.55
   * - cell_fall
     - 286.876
     - 292.687
     - 2.03
   * - rise_transition
     - 25.823
     - 25.681
     - -0.55
   * - fall_transition
     - 18.506
     - 17.516
     - -5.35

Clock-to-Q moves by 0.55 % (rise) and 2.0 % (fall), which is less than the
6 % that the design review gave for this point. Only fall_transition comes near
that figure. Every move is still at least five times the tolerance of the check.
With the patch applied (``tests/faults/cache_key_no_temperature.patch``,
the same command at commit 05bc4b1), the -55 C lookup is a hit, each cached figure equals
the 25 C one and lies 0.54 % to 5.6 % from the direct run, and the check prints
``CACHE CHECK FAIL``. The clean tree prints ``CACHE CHECK PASS``.

SCD side state and falling edge
-------------------------------

Two faults guard the side states and the active edge of the new cells. Each is
a patch on ``cells.describe`` whose first line says that it is a deliberate
test bug, and each is caught by the search's own check that Q transitions at
the lead (Characterisation method, Lead and flatness). Their commands search
one arc of one cell at one point, clock and data transition 0.01 ns, at
tt_025C_1v80, so that they add seconds to CI and no characterisation. The
figures below were made by ``make fault-scan`` and ``make fault-edge`` on a
clone of commit 6bd1f5e, and again with each patch applied to its own copy.

.. list-table:: Faults of the new cells
   :header-rows: 1
   :widths: 22 26 26 26

   * - fault
     - patch and command
     - clean tree
     - with the patch
   * - the SCD search holds SCE low
     - ``tests/faults/scan_side_state_sce_low.patch``, ``make fault-scan``
       (sdfrtp_1 setup_SCD_rise)
     - both states searched; ``!D&SCE`` kept alone at 303.16 ps, ``D&SCE``
       301.33 ps
     - in ``!D&!SCE`` Q holds D and does not transition at the lead of 1.9,
       3.7 or 7.3 ns; the arc fails and the command prints ``FAILED``
   * - the falling edge taken as rising
     - ``tests/faults/falling_edge_taken_as_rising.patch``, ``make fault-edge``
       (dfrtn_1 setup_D_rise)
     - -19.45 ps, nominal clock-to-Q 387.52 ps from the falling edge of CLK_N
     - the measured edge is a rising edge of CLK_N, at which the cell captures
       nothing, so Q does not transition at the lead of 1.9, 3.7 or 7.3 ns; the
       arc fails and the command prints ``FAILED``

Latch transistor length
-----------------------

The fault is a build step, ``tests/faults/latch_length.py``, that doubles the
length of X7 in the built netlist of dfxtp_1
(``build/netlists/hd/sky130_fd_sc_hd__dfxtp_1.spice``). It stops with an error
when X7 is missing, is not a ``sky130_fd_pr__pfet_01v8_hvt``, has another gate
net or has a length other than the drawn 0.15 um. ``make fault-latch`` then
rebuilds the delay_Q table of dfxtp_1 at tt_025C_1v80 and the merged library
of that corner. Signoff's arcs check simulates its own extraction of the
layout, so it sees the undamaged cell and must find the table too slow.

In this extraction the slave transmission gate (X15 and X1, gated by
``a_27_47#`` and ``a_193_47#``) passes ``a_634_159#`` to the slave storage
node ``a_891_413#``. The forward inverter (X7 and X21) drives
``a_1059_315#``, which drives the output inverter (X4 and X0) and the feedback
stack X17, X12, X18 and X13 back to the storage node. Note that X1 is a
``special_nfet_01v8`` here, whose bins stop at 0.18 um, so it cannot take the
fault.

.. list-table:: Device under the fault
   :header-rows: 1

   * - instance
     - model
     - w (um)
     - l (um)
     - role
   * - X7
     - sky130_fd_pr__pfet_01v8_hvt
     - 1.0
     - 0.15, 0.30 under the fault
     - pull-up of the slave forward inverter (gate ``a_891_413#``, drain ``a_1059_315#``)

Each continuous-model device of the forward inverter and the feedback was
doubled in turn, and clock-to-Q was simulated with ``tables.delay_point`` at
the four tt_025C_1v80 points that the arcs check judges. X7 was chosen because
it moves Q falling the most and Q rising past the tolerance as well. The
feedback devices move clock-to-Q by 2 % or less, which the check could miss.
These figures were made at commit 05bc4b1 by calls of ``tables.delay_point``
on netlists patched one device at a time, which no command of the project
repeats, so no run can be named. They were not re-measured since, and the
clock-to-Q decks have run at a 2 ps step since commit 37c9d6c.

.. list-table:: Move of clock-to-Q with one length doubled, at the four judged points (%)
   :header-rows: 1

   * - device
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - X7
     - 5.1 to 10.7
     - 16.1 to 23.2
     - 0.0 to 0.9
     - 8.2 to 34.7
   * - X21
     - 6.7 to 12.9
     - 1.9 to 3.2
     - 0.4 to 9.5
     - -0.6 to 0.1
   * - X17
     - 0.4 to 0.7
     - 0.7 to 0.9
     - 0.0 to 1.6
     - 0.4 to 2.7
   * - X13
     - 0.7 to 1.6
     - 0.7 to 1.0
     - -2.5 to 1.1
     - 0.8 to 4.9
   * - X12
     - -0.1 to 0.0
     - 1.1 to 2.0
     - -0.2 to 0.0
     - -2.8 to 0.9

The confirmation run is ``signoff run signoff/hd.toml --only faults``, which
plants the fault in a copy of the project with
``python3 tests/faults/latch_length.py && make fault-latch``. The rebuild of
the table takes about 50 s. The arcs check then fails 6 of its 28 items, all at
tt_025C_1v80, and the fault is reported as caught by
``arcs:sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/delay/CLK-Q/fall``. The table
below gives the written table before and after the fault, and the move against
signoff's own ngspice figure. The tolerance is 5 % or 2 ps, whichever is
larger.

.. list-table:: Written clock-to-Q of dfxtp_1 at tt_025C_1v80 before and after the fault
   :header-rows: 1

   * - item
     - clock (ps)
     - load (fF)
     - before (ps)
     - after (ps)
     - ngspice (ps)
     - move (%)
     - allowed (ps)
   * - cell_fall
     - 122.5
     - 3.435
     - 343.9
     - 417.4
     - 343.7
     - 21.4
     - 17.2
   * - fall_transition
     - 122.5
     - 3.435
     - 31.7
     - 40.5
     - 30.8
     - 31.4
     - 2.0
   * - cell_fall
     - 466.5
     - 2.372
     - 412.6
     - 484.7
     - 417.1
     - 16.2
     - 20.9
   * - fall_transition
     - 466.5
     - 2.372
     - 27.7
     - 35.7
     - 26.5
     - 34.8
     - 2.0
   * - cell_rise
     - 650.7
     - 23.59
     - 596.9
     - 627.3
     - 596.7
     - 5.1
     - 29.8
   * - cell_rise
     - 38.09
     - 0.9052
     - 286.0
     - 316.4
     - 286.0
     - 10.6
     - 14.3

The two rise_transition items pass, because X7 is off while Q rises. The
ss_n55C_1v60 library is not rebuilt, so its items pass as before. The figures
above come from the confirmation run at commit 05bc4b1, before commit 37c9d6c
moved the transition tables to a 2 ps step, so the clean transitions of the
present library lie slightly lower. They were not re-measured since.
The catch itself is repeated by every signoff run of ``signoff/hd.toml``, and
the run at commit 274b686 reported the fault caught by the arcs check.

Unseen points
-------------

``twin-margin unseen`` (``make unseen`` on the sample, ``make libs`` on the
release) searches every written setup and hold table directly at points 0.3
and 0.7 of its intervals, one point in every grid cell, and compares the
direct pushout with Liberty's bilinear interpolation of the table. The bound
is the specification's 3 ps. The sample figures below come from the CI run on
a clean clone of commit 70a2c1e (``CI=true bash .ci/run``), and every table
passed.
They equal the release's figures for the same tables, because CI repeats the
release's confirming pass from the committed seeds.

.. list-table:: Unseen points of the CI sample, clean clone of commit 70a2c1e
   :header-rows: 1

   * - kit
     - corner
     - cell
     - table
     - axes
     - points
     - worst error (ps)
   * - hd
     - tt_025C_1v80
     - dfxtp_1
     - hold_D_fall
     - 9 by 8
     - 56
     - -2.15
   * - hd
     - tt_025C_1v80
     - dfxtp_1
     - hold_D_rise
     - 8 by 7
     - 42
     - -1.43
   * - hd
     - tt_025C_1v80
     - dfxtp_1
     - setup_D_fall
     - 10 by 8
     - 63
     - -1.95
   * - hd
     - tt_025C_1v80
     - dfxtp_1
     - setup_D_rise
     - 9 by 7
     - 48
     - +1.74
   * - hd
     - ss_n55C_1v60
     - dfxtp_1
     - hold_D_fall
     - 9 by 8
     - 56
     - -2.12
   * - hd
     - ss_n55C_1v60
     - dfxtp_1
     - hold_D_rise
     - 7 by 7
     - 36
     - +1.49
   * - hd
     - ss_n55C_1v60
     - dfxtp_1
     - setup_D_fall
     - 9 by 7
     - 48
     - -2.53
   * - hd
     - ss_n55C_1v60
     - dfxtp_1
     - setup_D_rise
     - 8 by 7
     - 42
     - +1.32
   * - hdll
     - tt_025C_1v80
     - dfrtp_4
     - hold_D_fall
     - 7 by 7
     - 36
     - +1.91
   * - hdll
     - tt_025C_1v80
     - dfrtp_4
     - hold_D_rise
     - 6 by 7
     - 30
     - +1.31
   * - hdll
     - tt_025C_1v80
     - dfrtp_4
     - setup_D_fall
     - 9 by 7
     - 48
     - -2.30
   * - hdll
     - tt_025C_1v80
     - dfrtp_4
     - setup_D_rise
     - 8 by 7
     - 42
     - +1.54

The release libraries were checked by ``make libs`` at commit 3210f5a, whose
unseen-point reports are committed as ``reports/KIT/CORNER.unseen.md``. Every
table was searched again from its seed, and a point kept its known pushout
offset where the run there met the pushout tolerance. Every table passed. The
worst error is -2.70 ps (hd dfrtp_4 hold fall at ss_n55C_1v60, clock 0.575 ns,
data 1.425 ns). The builds at commits d6700de, a45883d and e8527ec, with the
same constraint tables, gave the same figures.

The release build of ``make libs`` at commit ee11fbc, whose confirming pass
searched a bracket at every point, had its worst error at -2.43 ps (its
unseen-point reports were committed with commit a6447f6). Keeping the known
offset grew the largest error of a table by 0.15 ps or less, except in the hold
fall tables of hd. There dfxtp_1 grew from 1.53 to 2.15 ps at tt_025C_1v80 and
from 1.83 to 2.12 ps at ss_n55C_1v60, and dfrtp_4 from 1.31 to 1.50 ps at
tt_025C_1v80 and from 2.26 to 2.70 ps at ss_n55C_1v60. A kept offset lies anywhere in the band of offsets
whose clock-to-Q meets the tolerance, which is widest where clock-to-Q grows
slowly with the offset.

.. list-table:: Unseen points of the release, make libs at commit 3210f5a
   :header-rows: 1

   * - kit
     - corner
     - cell
     - table
     - axes
     - points
     - worst error (ps)
   * - hd
     - tt_025C_1v80
     - dfrtp_4
     - hold_D_fall
     - 8 by 8
     - 49
     - -1.50
   * - hd
     - tt_025C_1v80
     - dfrtp_4
     - hold_D_rise
     - 8 by 7
     - 42
     - -1.56
   * - hd
     - tt_025C_1v80
     - dfrtp_4
     - setup_D_fall
     - 10 by 8
     - 63
     - -1.94
   * - hd
     - tt_025C_1v80
     - dfrtp_4
     - setup_D_rise
     - 9 by 7
     - 48
     - +1.93
   * - hd
     - tt_025C_1v80
     - dfxtp_1
     - hold_D_fall
     - 9 by 8
     - 56
     - -2.15
   * - hd
     - tt_025C_1v80
     - dfxtp_1
     - hold_D_rise
     - 8 by 7
     - 42
     - -1.43
   * - hd
     - tt_025C_1v80
     - dfxtp_1
     - setup_D_fall
     - 10 by 8
     - 63
     - -1.95
   * - hd
     - tt_025C_1v80
     - dfxtp_1
     - setup_D_rise
     - 9 by 7
     - 48
     - +1.74
   * - hd
     - ss_n55C_1v60
     - dfrtp_4
     - hold_D_fall
     - 8 by 11
     - 70
     - -2.70
   * - hd
     - ss_n55C_1v60
     - dfrtp_4
     - hold_D_rise
     - 8 by 7
     - 42
     - -1.54
   * - hd
     - ss_n55C_1v60
     - dfrtp_4
     - setup_D_fall
     - 9 by 7
     - 48
     - -2.25
   * - hd
     - ss_n55C_1v60
     - dfrtp_4
     - setup_D_rise
     - 8 by 7
     - 42
     - +1.20
   * - hd
     - ss_n55C_1v60
     - dfxtp_1
     - hold_D_fall
     - 9 by 8
     - 56
     - -2.12
   * - hd
     - ss_n55C_1v60
     - dfxtp_1
     - hold_D_rise
     - 7 by 7
     - 36
     - +1.49
   * - hd
     - ss_n55C_1v60
     - dfxtp_1
     - setup_D_fall
     - 9 by 7
     - 48
     - -2.53
   * - hd
     - ss_n55C_1v60
     - dfxtp_1
     - setup_D_rise
     - 8 by 7
     - 42
     - +1.32
   * - hdll
     - tt_025C_1v80
     - dfrtp_4
     - hold_D_fall
     - 7 by 7
     - 36
     - +1.91
   * - hdll
     - tt_025C_1v80
     - dfrtp_4
     - hold_D_rise
     - 6 by 7
     - 30
     - +1.31
   * - hdll
     - tt_025C_1v80
     - dfrtp_4
     - setup_D_fall
     - 9 by 7
     - 48
     - -2.30
   * - hdll
     - tt_025C_1v80
     - dfrtp_4
     - setup_D_rise
     - 8 by 7
     - 42
     - +1.54
   * - hdll
     - ss_n55C_1v60
     - dfrtp_4
     - hold_D_fall
     - 8 by 10
     - 63
     - -2.08
   * - hdll
     - ss_n55C_1v60
     - dfrtp_4
     - hold_D_rise
     - 6 by 6
     - 25
     - +1.20
   * - hdll
     - ss_n55C_1v60
     - dfrtp_4
     - setup_D_fall
     - 8 by 6
     - 35
     - -2.07
   * - hdll
     - ss_n55C_1v60
     - dfrtp_4
     - setup_D_rise
     - 7 by 6
     - 30
     - -1.31

The earlier release's 3 by 3 tables of dfstp_2 (libraries made at commit
274b686) were checked by ``twin-margin unseen --kit KIT --cell dfstp_2`` at
commit 1986a16, with the reports in ``reports/left-out/``. They missed by 3.09
to 18.92 ps, so dfstp_2 was left out of that release. Its refined tables are
in the release of commit aa60a59 (Unseen points of the release below).

Unseen points of the release
----------------------------

The release of commit 3f6228f holds every refined table refined again from
its seed on the shared clock (Characterisation method, Window timing). Its
unseen-point check shares the nominal run of each row as refinement does, at
half the constraint step, and measures each point by the bracket code of
refinement on the same clock. Every written table passed, 5,202 points over
113 tables, worst -2.67 ps (hd dfrtp_4 hold_D_fall at ss_n55C_1v60, clock
0.575 ns, data 1.425 ns). At ss_150C_1v60 the worst was -2.03 ps in hd
(dfxtp_1 setup_D_fall) and +1.93 ps in hdll (dfrtp_4 setup_D_rise). sdfrtp_1
passed in 22 tables of hd, worst +2.02 ps (hold_SCD_fall at ss_n55C_1v60), and
in 23 of hdll, worst -1.99 ps (setup_SCD_fall at ss_n55C_1v60). hd dfxtp_1
setup_D_rise, the table of the direct search (Direct search on one clock),
passed at +1.91, +1.21 and +1.80 ps at the three corners. The figures are read
from the committed reports by ``python3 -m twin_margin.budget``.

Three tables of tt_025C_1v80 stand on ``signoff/pending`` by their full keys
and are left out of their libraries. The refinement of setup_SCE_rise failed in
both kits: its check missed by 8.33 ps with 10 by 8 points in hd and by
14.67 ps with 9 by 6 points in hdll, and the splits at those misses need 19 by
11 and 17 by 8 points against the cap of 16, so no table of either is written.
setup_SCE_fall of hd sdfrtp_1 was judged from its result file in the withheld
section of its report and missed at one of its 65 points, by -3.07 ps (clock
1.425 ns, data 0.04675 ns); the miss is in its seed for the next build to
split. In each, the two states of SCE cross inside the grid (below).

.. include:: unseen_release.rst

The release of commit 399ca89 adds sdfrtp_1 and dfrtn_1 of hd at tt_025C_1v80
and ss_n55C_1v60 (Budget, The scan and falling-edge cells). Its tables of the
earlier cells are those of commit cfa1f6f, searched again from the same seeds
to the same values. The unseen points of the new tables, which measure every
searched side state at each point and hold the greater to the bound, passed in
every table but two, worst +2.65 ps (dfrtn_1 setup_D_rise at tt_025C_1v80,
clock 0.04675 ns, data 0.09575 ns) and +2.37 ps at ss_n55C_1v60 (sdfrtp_1
hold_SCD_fall, clock 0.114125 ns, data 0.0835 ns). The two that missed are
sdfrtp_1 setup_SCE_rise and setup_SCE_fall at tt_025C_1v80, the two tables in
which the states of SCE cross inside the grid.

.. list-table:: Unseen points of the new cells (make libs at commit 399ca89)
   :header-rows: 1

   * - cell
     - corner
     - tables
     - points
     - worst error (ps)
   * - sdfrtp_1
     - tt_025C_1v80
     - 10 of 12
     - 501
     - -2.06 (hold_D_fall)
   * - sdfrtp_1
     - tt_025C_1v80
     - setup_SCE_rise
     - 63
     - +8.34, 11 points past 3 ps, withheld
   * - sdfrtp_1
     - tt_025C_1v80
     - setup_SCE_fall
     - 35
     - -5.56, 3 points past 3 ps, withheld
   * - dfrtn_1
     - tt_025C_1v80
     - 4
     - 254
     - +2.65 (setup_D_rise)
   * - sdfrtp_1
     - ss_n55C_1v60
     - 12
     - 520
     - +2.37 (hold_SCD_fall)
   * - dfrtn_1
     - ss_n55C_1v60
     - 4
     - 262
     - -2.18 (hold_D_fall)

The two misses were found by the unseen check of ``make libs`` at commit
0ffc7c7, whose tables are those of commit 399ca89. Both arcs stand on
``signoff/pending`` by their full keys, now with the figures of the release of
commit 3f6228f above, so the tt_025C_1v80 library leaves them out and names
them in its ``comment``, and sdfrtp_1 keeps its SCE setup at ss_n55C_1v60,
where one state was the greater at all four corner points. In setup_SCE_rise,
``D&!SCD`` (Q falls) is the greater by 51 to
116 ps at the short data transitions and ``!D&SCD`` by 160 to 197 ps at the
long ones. The refinement followed ``!D&SCD`` and its probes judged that
state alone, so the kink where the two surfaces cross was never probed, and
``D&!SCD``, searched at each written point afterwards, sets the table there
(Design review, finding 48).

Refinement at the quarter points
-------------------------------

Three tables of ss_150C_1v60 missed between grid points. hd dfxtp_1
setup_D_fall missed its unseen check by -3.45 ps (make libs at commit 4f23f8b).
A review of the release searched 177 random points over the 15 released
cell-corners on benches of its own and found hd dfrtp_4 hold_D_fall 3.18 ps
and hdll dfrtp_4 hold_D_fall 3.38 ps above the tables (clock 1.0798 ns, data
0.0421 ns, and clock 0.4043 ns, data 0.1498 ns). The project's own search gives
+2.15 ps and +2.22 ps at those two points (direct values 225.04 ps and
10.44 ps against 226.06 ps and 11.60 ps in the review), and the same at largest
steps of 6.25 ps and 1.25 ps (225.04 and 225.03 ps, 10.41 and 10.40 ps), so the
1.0 to 1.2 ps between the two searches is not the step. Each grid cell was then
measured on a lattice of 77 points (0, 0.1, 0.25, 0.3, 0.5, 0.7, 0.75, 0.9 and
1 of both intervals, its corners left out) by the searches of the unseen check
(``python3 -m twin_margin.unseen --kit KIT --cell dfrtp_4 --corner
ss_150C_1v60 --arc hold_D_fall --library lib/LIBRARY --cell-clock LOW HIGH
--cell-data LOW HIGH --point CLOCK:DATA``, on the libraries of commit 399ca89;
for dfxtp_1, a first form of the same command on the result file of that
build, which the rebuild below has replaced). Each cell misses by more than
3 ps by the project's own search, at a point that no probe and no unseen point
visits.

.. list-table:: Error of the committed tables inside the cell of each miss (ps)
   :header-rows: 1

   * - table
     - cell (clock, data in ns)
     - centre
     - edge midpoints
     - quarter of the data interval, on the centre line
     - worst of the lattice
   * - hd dfxtp_1 setup_D_fall
     - 0.1325 to 0.255, 0.01 to 0.5
     - -1.93
     - -0.49 to -0.98
     - -3.45 (0.25), -0.54 (0.75)
     - -3.45 at 0.3 to 0.75 of the clock interval and 0.1 to 0.3 of the data
       interval
   * - hd dfrtp_4 hold_D_fall
     - 1.0 to 1.5, 0.01 to 0.255
     - +2.17
     - -0.21 to +2.22
     - +2.70 (0.25), +1.92 (0.75)
     - +3.45 at 0.5 of the clock interval and 0.1 of the data interval
   * - hdll dfrtp_4 hold_D_fall
     - 0.255 to 0.5, 0.01 to 0.5
     - +1.57
     - -0.71 to +1.42
     - +2.64 (0.25), +1.07 (0.75)
     - +3.45 at 0.5 of the clock interval and 0.1 of the data interval

The probes of refinement lie at the centre and the edge midpoints of a cell and
pass within 2.5 ps. In all three cells the constraint bends most near the
fastest data ramp, so the error along the data axis peaks at 0.1 to 0.25 of
the interval and not at its midpoint: the centre probes passed with 0.3 to
0.9 ps to spare, while the error at a quarter of the data interval was 2.64 to
3.45 ps. Refinement now probes the quarter points of both centre lines of each
cell as well (Characterisation method, Refinement), which fail in all three
cells at 2.5 ps. Values of +2.70 and +3.45 ps recur in the lattice because the
direct search stops at the first run whose clock-to-Q lies within 0.05 % of its
target: near the bound the bracket's first step lands 0.3 ps inside its
3 ps end or 0.45 ps beyond it, and that run already meets the tolerance. An
error near 3 ps is therefore decided to about half a picosecond.

Every refined table of the release was then refined again from its seed with
the quarter probes (``make libs`` at commit 44a13cb; Budget, Refinement at the
quarter points). 17 of the 90 tables split; the rest came out as their seeds.
The three tables of the misses split where the lattice put the error:

.. list-table:: The three tables refined again (ps)
   :header-rows: 1

   * - table
     - new index points (ns)
     - at the miss: table, direct, error
     - worst unseen point
   * - hd dfxtp_1 setup_D_fall
     - clock 0.625, data 0.1325 and 0.255
     - 199.60, 198.80, -0.80 at clock 0.21825 ns, data 0.157 ns
     - -2.02 of 63 points, the withheld table judged from its result file
   * - hd dfrtp_4 hold_D_fall
     - clock 1.25
     - 223.58, 225.09, +1.51 at clock 1.0798 ns, data 0.0421 ns; +1.10 at
       clock 1.25 ns, data 0.0345 ns
     - -1.29 of 48 points
   * - hdll dfrtp_4 hold_D_fall
     - clock 0.1325 and 1.25, data 0.07125, 0.1325 and 0.255
     - 9.34, 10.48, +1.14 at clock 0.4043 ns, data 0.1498 ns; +1.57 at
       clock 0.3775 ns, data 0.059 ns
     - +1.74 of 56 points

The direct values at the two points of the review are the project's own
searches on the new libraries (``python3 -m twin_margin.unseen --kit KIT
--cell dfrtp_4 --corner ss_150C_1v60 --arc hold_D_fall --library lib/LIBRARY
--point CLOCK:DATA``, and for dfxtp_1 ``--results build/release/results``).
Against the review's direct values the new tables lie 2.48 ps (hd,
226.06 ps) and 2.26 ps (hdll, 11.60 ps) below, within 3 ps, where the
committed tables lay 3.18 and 3.38 ps below, so neither arc is withheld. hd
dfxtp_1 setup_D_fall at ss_150C_1v60 passed its unseen points and the point
its row named, and its row has left ``signoff/pending``, so the arc is written
to the ss_150C_1v60 library again.

Side states of the scan cell
----------------------------

Each constraint arc of sdfrtp_1 was searched in both of its states at the four
corner points of the shipped axes (``twin-margin characterise --kit hd --cell
sdfrtp_1 --cell dfrtn_1 --corner tt_025C_1v80 --corner ss_n55C_1v60 --refine
--seeds lib/seeds --jobs 6`` at commit 35f52c5). The reports of each corner give
the four-point searches and the state of every written point.

.. list-table:: Difference between the two states at the four corner points (ps)
   :header-rows: 1

   * - pin
     - states
     - tt_025C_1v80
     - ss_n55C_1v60
     - kept
   * - D
     - ``!SCD&!SCE`` and ``SCD&!SCE``
     - 0.00 to 0.03
     - 0.00 to 1.55
     - one state alone in 1 of 4 arcs at tt_025C_1v80 and 2 of 4 at
       ss_n55C_1v60; the greater at each point in the others
   * - SCD
     - ``!D&SCE`` and ``D&SCE``
     - 0.86 to 28.45
     - 1.30 to 26.45
     - one state alone, but hold_SCD_rise at ss_n55C_1v60, whose states
       cross
   * - SCE
     - ``!D&SCD`` and ``D&!SCD``
     - 0.79 to 275.80
     - 109.87 to 545.83
     - one state alone, but setup_SCE_rise and setup_SCE_fall at
       tt_025C_1v80, whose states cross

sdfrtp_1 of hdll, searched the same way (``make libs`` at commit 44a13cb),
gives at tt_025C_1v80 0.00 to 0.03 ps on D (one state alone in 1 of 4 arcs),
0.24 to 27.18 ps on SCD (alone in all 4) and 36.33 to 194.37 ps on SCE (alone
in 3 of 4; setup_SCE_rise keeps the greater at each point), and at
ss_n55C_1v60 0.00 to 1.98 ps on D (3 of 4), 1.51 to 28.48 ps on SCD (3 of 4)
and 106.80 to 661.99 ps on SCE (4 of 4). The twins thus pick their states
alike, and in both kits the SCE tables whose states cross at tt_025C_1v80
(two in hd, one in hdll) are the ones that miss between grid points.

The level of SCD moves the D arcs by 1.55 ps at most and mostly by less than
0.1 ps, as a multiplexer that selects D with SCE low would give. The level of D moves the SCD arcs by up to 28 ps, and the SCE
arcs differ by hundreds of picoseconds between the two orders, since one order
switches the multiplexer's output up and the other down.


Pushout re-simulation of the release
------------------------------------

The pushout check re-ran the nominal and every written pushout point of the
release libraries made by ``make libs`` at commit 3f6228f on their refined
axes, each point in its own side state, with ``twin-margin validate --kit KIT
--cell ... --corner CORNER --library lib/LIBRARY`` (run by ``make libs``, with
the reports in ``reports/KIT/CORNER.pushout.md``). Every point passed.

.. list-table:: Worst error of the re-simulated clock-to-Q against (1 + f) times nominal
   :header-rows: 1

   * - kit
     - cells
     - corner
     - points
     - worst error (%)
   * - hd
     - dfxtp_1, dfrtp_4, dfstp_2, sdfrtp_1 (10 of 12 tables), dfrtn_1
     - tt_025C_1v80
     - 1776
     - 0.249
   * - hd
     - dfxtp_1, dfrtp_4, dfstp_2, sdfrtp_1, dfrtn_1
     - ss_n55C_1v60
     - 1861
     - 0.197
   * - hd
     - dfxtp_1, dfrtp_4, dfstp_2
     - ss_150C_1v60
     - 823
     - 0.124
   * - hdll
     - dfrtp_4, dfstp_2, sdfrtp_1 (11 of 12 tables)
     - tt_025C_1v80
     - 906
     - 0.199
   * - hdll
     - dfrtp_4, dfstp_2, sdfrtp_1
     - ss_n55C_1v60
     - 1065
     - 0.143
   * - hdll
     - dfrtp_4, dfstp_2
     - ss_150C_1v60
     - 414
     - 0.085

sdfrtp_1 gave 0.062 % to 0.083 % at worst in both kits, and dfrtn_1 0.054 %
to 0.067 %.
The release of commit 3210f5a had 0.050 % at worst, the pushout tolerance
itself. The batch deck runs each point's nominal at the lead of its own data
ramp, while the written pushout targets ``(1 + f)`` times the shared nominal
of the row, taken at the lead of the longest data ramp. Nominal clock-to-Q of
dfstp_2 falls by about 0.1 % over the data axis in the batch runs (hd
setup_D_rise at tt_025C_1v80, clock 0.01 ns: 489.30 ps at 0.01 ns, 488.79 ps
at 0.5 ns), so its worst errors of 0.25 % are that difference with the pushout
tolerance. The bound is 0.5 %.

Direct search on one clock
--------------------------

``python3 -m twin_margin.direct`` searches one written setup or hold table at
given points on a testbench of its own, whose decks are written apart from the
characterisation decks. The clock is periodic with period ``T`` and a 50 %
duty cycle, and starts at its inactive level. Every clock edge is a straight
ramp of the table's clock transition, stretched to the full ramp as the
characterisation does (Characterisation method, Stimulus). The first active
edge loads the starting value and the second is measured. D is a straight ramp
of the data transition, the output drives 0.5 fF, and every other input is
held at the level that ``--level PIN=0`` or ``--level PIN=1`` gives. The
cell's port order is read from the ``.subckt`` line of the netlist, and each
port must be a pin or supply pin of the cell in the library.

The nominal clock-to-Q is taken with D switching ``T / 2`` before the measured
edge (the specification, The method). The first period is 4 ns, or twice the
sum of both full ramps where that is longer. The nominal is run at ``T`` and
at ``2 T``, and ``T`` is doubled, at most twice, until the two agree within
0.1 %, or the search fails with both figures. Every later run uses that clock
and moves D alone. The pass-fail offset is bisected between ``-T / 2`` and
``T / 2`` to 0.5 ps. The pushout offset is bisected between the pass-fail
offset and ``T / 2`` to 0.05 ps, at the offset where clock-to-Q is ``(1 + f)``
times the nominal, with ``f`` read from the group's
``violation_delay_degrade_pct``, and the end of the last bracket on the
``T / 2`` side is the result. A hold run takes D to the captured value
``T / 2`` before the edge and makes the transition under test at the offset
after it, so a negative hold is found where the cell allows it.

A run passes when Q crosses 50 % after the measured edge in the expected
direction and ends within 10 % of the far rail. Q must lie within 10 % of its
starting rail from the inactive edge after loading to the measured edge, or
the search fails. A search is bounded at 64 runs. The runs share one
libngspice session with one thread, which loads the circuit once and alters
the sources for each run, at ``method=trap reltol=1e-6 trtol=1`` and a largest
step of half the corner's constraint step (12.5 ps at ss_n55C_1v60).

The table value is Liberty's bilinear interpolation of the written table at
the point, and the error is the direct value less the table value, as in the
unseen-point check, so a positive error is a table that is optimistic. A
failed or unfinished run, a library that cannot be read or whose
``nom_voltage`` or ``nom_temperature`` differs from the run's, a missing or
garbled table and a point outside the table's axes each end the command with
exit status 1 before any figure of that point is printed.

.. list-table:: Options
   :header-rows: 1
   :widths: 30 70

   * - option
     - use
   * - ``--library``, ``--cell``, ``--arc``
     - the written library, the full cell name and the arc
       (``setup_D_rise``)
   * - ``--point CLOCK:DATA``
     - clock and data transition in ns, repeatable
   * - ``--level PIN=0``
     - an input held at a level
   * - ``--corner``
     - the corner, by default ``$SIGNOFF_CORNER``
   * - ``--header``
     - models and temperature, by default ``$SIGNOFF_HEADER``, else the
       combined device models at the corner's process section and temperature
   * - ``--netlist``
     - the netlist, by default ``$SIGNOFF_NETLIST``, else the project's
       extraction
   * - ``--folder``
     - the work folder, by default ``$SIGNOFF_DIR``, else
       ``build/direct/CORNER/CELL/ARC``
   * - ``--constraint-step PS``
     - the constraint step of a corner without a step study, of which the
       largest step is half
   * - ``--period NS``
     - the first period, 4 ns by default

Each point prints ``ARC_NAME = number`` lines (``setup_D_rise_error_ps``)
with the names below, and the last deck is written to the work folder.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 30 70

   * - name
     - figure
   * - ``clock_ns``, ``data_ns``
     - the point
   * - ``period_ns``
     - the period of every run after the nominal check
   * - ``nominal_ps``, ``nominal_double_ps``
     - nominal clock-to-Q at ``T`` and at ``2 T``
   * - ``pass_fail_ps``, ``direct_ps``
     - pass-fail and pushout offset of the direct search
   * - ``table_ps``, ``error_ps``
     - bilinear table value, and the direct value less it
   * - ``runs``
     - simulations of the point, the nominal runs included

``signoff/hd_release.toml`` runs the command as the bench ``direct_setup``
for dfxtp_1 setup_D_rise at clock 0.01 ns and data 0.255 ns, against
``$libdir/sky130_fd_sc_hd__$SIGNOFF_CORNER.lib`` with signoff's own header and
extraction. Its spec row ``direct_setup_error`` holds ``setup_D_rise_error_ps``
within -3 ps and +3 ps, the bound on direct runs at unseen offsets and slews
(the specification, How we will know it works), at ss_n55C_1v60 alone, where
clock-to-Q still grows with the time that the clock has been inactive.

The figures below are of the library made by ``make libs`` at commit 3f6228f.
The first row is ``signoff sim signoff/hd_release.toml direct_setup --corner
ss_n55C_1v60``. The others are ``python3 -m twin_margin.direct --library
lib/sky130_fd_sc_hd__ss_n55C_1v60.lib --cell sky130_fd_sc_hd__dfxtp_1 --arc
setup_D_rise --point 0.01:0.255 --corner ss_n55C_1v60 --netlist
build/netlists/hd/sky130_fd_sc_hd__dfxtp_1.spice`` with the header made from
the combined models, the last with ``--constraint-step 12.5`` for a largest
step of 6.25 ps. The table value is 306.04 ps in every row.

.. list-table:: dfxtp_1 setup_D_rise at ss_n55C_1v60, clock 0.01 ns, data 0.255 ns
   :header-rows: 1

   * - run
     - largest step (ps)
     - period (ns)
     - nominal at T, 2T (ps)
     - pass-fail (ps)
     - direct (ps)
     - error (ps)
     - runs
   * - signoff, its extraction
     - 12.5
     - 16
     - 497.23, 497.56
     - 189.45
     - 305.65
     - -0.386
     - 38
   * - command, the project's extraction
     - 12.5
     - 16
     - 497.23, 497.56
     - 189.45
     - 305.65
     - -0.386
     - 38
   * - command, the project's extraction
     - 6.25
     - 16
     - 497.23, 497.55
     - 189.45
     - 305.68
     - -0.356
     - 38

The nominals at 4 ns and 8 ns differed from those at twice the period by more
than 0.1 %, so the period settled at 16 ns in every run. Both extractions give
the same figures. The table lies 0.39 ps on the pessimistic side of the direct
search, within the bound, and ``signoff run signoff/hd_release.toml`` passed
the row ``direct_setup_error`` at -0.3856 ps. The bench took 44 s of wall time
under ``signoff sim``, beside the release checks on the other cores. The session
sets ``ngbehavior=hsa`` and ``ng_nomodcheck``, as the kit's ``.spiceinit``
does. Without them this deck's clock-to-Q does not move with the inactive
phase (Design review, finding 73).

The check judges one point of one table at one corner. It searches no side
state but the levels given, so it does not pick the slower state of a scan
cell, and it assumes that the passing offsets form one interval. The period
is settled on the nominal clock-to-Q alone, so the movement of the pushout
offset with the period is not bounded by it. The direct value lies up to
0.05 ps on the passing side of the crossing, and at -55 C it rests on
extrapolated device models.

Medians against the kit
-----------------------

signoff's reference check compares the delay and transition tables of the
shipped corner with the kit's, and records the constraint median under the
``[[goal]]`` of each configuration. The figures below come from ``signoff run
signoff/CONFIGURATION.toml`` on the release libraries made by ``make libs`` at
commit 3f6228f, and on the sample made by ``make sample`` at that commit from
the release's seeds. Each goal is the measured constraint median of its cells
rounded up to the next whole percent, so that a later build of the same cells
cannot drift past it unseen. The bound stays above the specification's 10 %
because the kit's constraint definition matches none of the method's criteria
(Constraints like for like), and below the class bound of 20 %.

.. list-table:: Median error at tt_025C_1v80 (%)
   :header-rows: 1

   * - configuration
     - cells
     - delays and transitions
     - constraints
     - goal
   * - hd
     - dfxtp_1
     - 5.23
     - 18.35
     - 19
   * - hdll
     - dfrtp_4
     - 3.02
     - 15.90
     - 16
   * - hd_release
     - dfxtp_1, dfrtp_4, dfstp_2, sdfrtp_1, dfrtn_1
     - 5.08
     - 17.02
     - 18
   * - hdll_release
     - dfrtp_4, dfstp_2, sdfrtp_1
     - 4.40
     - 15.61
     - 16

From signoff's ``models/reference.tt_025C_1v80.csv`` of the release runs,
setup and hold of each cell lie at the medians below, with setup_SCE_rise and
setup_SCE_fall of hd sdfrtp_1 and setup_SCE_rise of hdll sdfrtp_1 left out.

.. list-table:: Constraint median of each released cell at tt_025C_1v80 (%)
   :header-rows: 1

   * - kit
     - cell
     - setup
     - hold
   * - hd
     - dfxtp_1
     - 20.83
     - 16.20
   * - hd
     - dfrtp_4
     - 17.93
     - 14.53
   * - hd
     - dfstp_2
     - 21.14
     - 16.37
   * - hd
     - sdfrtp_1
     - 7.32
     - 26.28
   * - hd
     - dfrtn_1
     - 12.15
     - 28.75
   * - hdll
     - dfrtp_4
     - 16.90
     - 14.43
   * - hdll
     - dfstp_2
     - 20.21
     - 14.08
   * - hdll
     - sdfrtp_1
     - 12.42
     - 23.03

Both release runs end in ``SIGNOFF OPEN``: the liberty check fails only on
the cells that the ss_150C_1v60 libraries do not yet hold, sdfrtp_1 and
dfrtn_1 of hd and sdfrtp_1 of hdll, each on ``signoff/pending`` as
``KIT_release:liberty:CELL/ss_150C_1v60/present``. signoff judges every cell
of a configuration at each of its corners, and a library may not hold a cell
that its configuration does not list, so the verdicts stay open until those
cells are built at ss_150C_1v60. dfstp_2 was not searched at the kit's own
criterion, so its like-for-like figure is not known.

What the hot corner does
------------------------

The table below puts the three released corners side by side for every cell,
from the libraries of ``make libs`` at commit 3f6228f (``python3 -m
twin_margin.cornercompare --kit hd --kit hdll --corner tt_025C_1v80 --corner
ss_n55C_1v60 --corner ss_150C_1v60 --ratio ss_150C_1v60/ss_n55C_1v60
--library-dir lib``). The ratio is ss_150C_1v60 over ss_n55C_1v60. The worst
corner of a setup row is its setup corner, and that of a hold row its hold
corner. sdfrtp_1 of both kits and dfrtn_1 of hd are built at tt_025C_1v80 and
ss_n55C_1v60 only, so their rows give those two corners, ``not built`` at
ss_150C_1v60, and no worst or best corner; the arcs withheld at
tt_025C_1v80 read ``left out`` there.

.. include:: corners_release.rst

At 1.60 V clock-to-Q is slowest at ss_n55C_1v60 in every row of the cells
built at all three corners but one (hdll dfrtp_4 Q rise at the fastest clock,
1 % slower at ss_150C_1v60). ss_150C_1v60 runs at 0.80 to 0.96 times the cold
corner's delay. The cold corner is the setup corner of 15 of the 20 setup rows
that every corner holds. The hot corner is the setup corner of setup D rise of
dfstp_2 in both kits, at both slew ends (3 % to 13 % above the cold corner),
and of setup D fall of hdll dfrtp_4 at the fastest slews (17 % above). Setup
D fall at the slowest slews drops to 0.43 to 0.92 of the cold figure in the
five cells. The setup corner thus depends on the arc, so a sign-off at 1.60 V
needs both ss corners.

The hold of D fall of dfstp_2 changes sign between corners in both kits. In hd
it is -183.89 ps at tt_025C_1v80, -302.52 ps at ss_n55C_1v60 and +14.60 ps at
ss_150C_1v60 at the slowest slews, and in hdll +4.02 ps, -1.40 ps and
+13.23 ps at the fastest. The hot corner is the hold corner of 7 of the 20
hold rows, every one of them hold D fall. tt_025C_1v80 is the hold corner of
12, and ss_n55C_1v60 of one (hdll dfrtp_4 hold D fall at the fastest slews).

The cells built at two corners take 1.77 to 2.11 times the tt_025C_1v80
clock-to-Q at ss_n55C_1v60 (dfrtn_1 of hd 1.88 to 2.11). The setup of
sdfrtp_1 at the cold corner is 1.37 to 2.62 times the tt_025C_1v80 figure in
both kits, the most on D, SCD and SCE falling at the fastest slews (2.41 to
2.62). Its hold, negative everywhere, moves away from zero by 1.19 to 2.00
times, but for SCE rising at the fastest slews, which moves towards zero
(0.83 of tt_025C_1v80 in hd, 0.65 in hdll). The constraints of dfrtn_1 move
the same way and further at the fastest slews: setup D rise from -19.3 ps to
-89.1 ps, hold D rise from 99.1 ps to 237.1 ps and hold D fall from -22.5 ps to
-177.0 ps.

Shipped-corner study
--------------------

The libraries use the combined device models, and the kit's tables at its ss
and ff corners follow the discrete ones, so the study measures both sets at the
kit's own corners next to the targets. ``make study`` at commit 4b4bd0f06345
characterised hd dfxtp_1 and dfrtp_4, and hdll dfrtp_4, on the shipped axes
(3 by 3 constraints, 7 by 7 delays) at every studied corner with the combined
models, and at commits 4e84f6831a5b (hd) and fcdfe3d65726 (hdll) with the
discrete models, each with constraints at the
written 5 % and at the kit's own 10 %. The study and its scan cells (below) ran on the
windows before commit 7242e3c, whose nominal run had a longer inactive clock
phase than the searches, and were not run again on the shared clock, so their
setup and hold figures, and the setup and hold biases of
``twin_margin/bias.json`` that the libraries' comments quote, are those of the
earlier windows. Their delay and transition figures do not depend on the
windows. signoff's reference check (``signoff run
signoff/study_KIT.toml --only reference``) compared each library with the kit's
tables of the same corner. The tables come from its
``models/reference.CORNER.csv`` through ``python3 -m twin_margin.kitcompare
tables``, and the picture from ``python3 -m twin_margin.figures bias`` on the
medians of both sets (``doc/study/bias_both.json``, written by ``python3 -m
twin_margin.kitcompare bias --models both``). Every
studied corner lies within the qualified range of the device models.

.. include:: study/kit_comparison.rst

.. image:: shipped_corners.png

At tt_025C_1v80 and tt_100C_1v80 the combined models meet the specification's
10 % on every delay and transition table type, and signoff's pooled median is
3.6 % and 3.1 % for hd and 3.0 % for hdll. At the ss and ff corners they miss
it: signoff's pooled median of hd is 12.7 % at ss_n40C_1v60, 14.3 % at
ss_100C_1v60, 12.3 % at ff_n40C_1v95 and 11.9 % at ff_100C_1v95, and of hdll
14.1 % at ss_n40C_1v44 and 8.7 % at ff_100C_1v95. The combined models are
faster than the kit at ss (bias -5 to -19 %) and slower at ff (+6 to +22 %),
which is the narrower process spread that the review found in direct runs
(finding 18). The discrete models meet 10 % at every hd corner (signoff's
pooled median 4.4 % at ss_n40C_1v60, 3.9 % at ss_100C_1v60, 8.3 % at
ff_n40C_1v95, 9.8 % at ff_100C_1v95, 7.0 % at tt_100C_1v80 and 6.5 % at
tt_025C_1v80) and at hdll ss_n40C_1v44 (4.4 %) and tt_025C_1v80 (7.7 %), and
miss at hdll ff_100C_1v95 (10.2 %). So the kit's ss and ff tables follow the
discrete models, and at the typical corners the combined models lie closer to
the kit. These medians are findings of the study and not a gate.

One arc failed in the study and is left out of its library, named in the
library's comment. The search of hd dfxtp_1 setup_D_fall with the discrete
models at ff_n40C_1v95 stopped at clock 1.5 ns and data 0.5 ns, because Q was
not at its starting rail before the clock edge at an offset of -38.85 ps. It
stands on ``signoff/pending`` as a miss of the study. The combined models passed
the same table. They are stated in the comment and report of every library of a
target corner as the bias of its nearest shipped corners.

Constraints like for like
-------------------------

The kit's constraint groups state ``violation_delay_degrade_pct : 10``, and the
written tables use a 5 % pushout, so the study searches every constraint point
at both fractions in one search (``--kit-criterion``) and compares each with
the kit's tables. The second criterion cost its pushout steps alone. Over the
144 points of hd at tt_025C_1v80 and ss_n40C_1v60 it asked a mean of 3.9
runs a point (1 to 10) on top of the 21.5 of the written search, and the
written offsets were the same to the last digit with and without it (the
constraint arcs searched again without ``--kit-criterion`` into a scratch build
at commit 46fe498, every run served by the study's cache). The pushout check
re-simulated the 36 points of the kit-criterion library of hd dfxtp_1 at
tt_025C_1v80 in batch ngspice runs, outside the libngspice session, and found
clock-to-Q within 0.039 % of 1.10 times nominal at every point (``twin-margin
validate`` with ``--library`` on that library and ``--constraint-step 25``, at
commit 6fc418d). The table gives the
median absolute error and bias of setup and hold apart, from the same reference
check of the kit-criterion libraries, generated by ``python3 -m
twin_margin.kitcompare constraints``.

.. include:: study/constraints.rst

At tt_025C_1v80 the kit's criterion brings the pooled constraint median of the
combined models from 18.0 % to 11.6 % for hd, and from 19.8 % to 11.5 % for
hdll (signoff's ``kit_median_error_tt_025C_1v80_constraints_pct`` of the two
criteria). Setup alone lies 16.6 % (hd) and 11.5 % (hdll) from the kit at the
median, and hold 10.6 % and 11.1 %. The like-for-like comparison therefore
misses the specification's 10 % and is not made a gate. Each arc whose
kit-criterion median lies past 10 % at tt_025C_1v80 stands on
``signoff/pending`` as ``twin-margin:kit-criterion:KIT/CORNER/CELL/ARC`` with its
figure.

The measured cause is the dependence on the clock transition. At the kit's
criterion, setup of hd lies a median of +11.2, +16.5 and +40.6 ps from the kit
at clock transitions of 0.01, 0.5 and 1.5 ns, and hold +4.7, -7.8 and -28.4 ps
(hdll +14.8, +11.6, +27.7 and -1.5, -9.6, -20.8 ps). A shift of the time at
which the clock is taken to switch, growing with its ramp, moves setup and hold
by equal and opposite amounts, and at 1.5 ns the two move by +41 and -28 ps.
So most of the miss grows with the clock ramp, and a smaller part of about
+11 ps on setup stands at the fastest clock. The project drives a straight ramp
and times the clock at its 50 % crossing, as the kit's header states. The
header of hd also states the driver waveform: a ``normalized_driver_waveform``
named ``ramp``, a straight ramp whose full swing lasts the transition divided by
0.6, which is the ramp that the decks drive. hdll states none, and the decks
stretch its ramp by its ``slew_derate_from_library`` of 0.75. So the shape of
the driving edge is not the cause of the shift. Two other causes were tried in
the review of the hot corner, on dfxtp_1 of hd at tt_025C_1v80 at the kit's
10 % criterion with data at 0.01 ns, on benches of that review and not by a run
of this project: the transition index read as a 10 % to 90 % or a 0 % to 100 %
time, and a Q load of 5 or 20 fF instead of 0.5 fF. Neither closes the shift.
Setup of rising D stays 22 ps above the kit's at clock 0.01 ns and 39 ps at
1.5 ns, and the changes move setup and hold by at most 31 ps, in directions
that differ from arc to arc. What is left is the kit's own bench, which its
Liberty does not describe (its netlist, its clock driver and where it times the
clock edge), and the model set, below. The origin of the shift is not shown.

The model set was measured too. With the discrete models the tt_025C_1v80
kit-criterion medians are 13.2 % (setup) and 9.6 % (hold) for hd, and 7.5 %
and 6.9 % for hdll, and the same growth with the clock transition stands (hd
setup +8.4, +12.0 and +35.5 ps, hold +9.9, -2.6 and -23.0 ps). So for hdll the
remaining miss of the combined models is mostly their model set, while for hd
the clock dependence remains with either set.

The scan cells
~~~~~~~~~~~~~~

sdfrtp_1 of both kits was searched at both criteria at tt_025C_1v80 with the
combined models, on the shipped axes (3 by 3 constraints, 7 by 7 delays), by
``TWIN_MARGIN_BUILD=build/study/scan TWIN_MARGIN_CACHE=build/cache python3 -m
twin_margin.cli characterise --kit KIT --cell sdfrtp_1 --corner tt_025C_1v80
--models combined --kit-criterion --jobs 2`` on a clean clone of commit
4646f6f8937e. The constraint decks ran at the step accepted for tt_025C_1v80,
100 ps (Budget, Constraint step), where ``make study`` gives 25 ps. The
library of each criterion was written by ``liberty`` and ``merge`` with
``--criterion written`` and ``--criterion kit`` from the same clone, and judged
by ``signoff run signoff/study_scan.toml --only reference -D kit=KIT -D
criterion=CRITERION -D libdir=build/study/scan/lib`` (``-D
libdir=build/study/scan/lib/kit-criterion`` for the kit's criterion). The
pooled figures are signoff's ``kit_median_error_tt_025C_1v80_extracted_pct`` and
``kit_median_error_tt_025C_1v80_constraints_pct``, and setup and hold were read
from its ``models/reference.tt_025C_1v80.csv`` with the functions of
``twin_margin.kitcompare``. setup_SCE_rise and setup_SCE_fall of hd stand on
``signoff/pending`` at that corner, so the hd library leaves them out as the
release does, and hd pools 10 constraint arcs against the 12 of hdll.

.. list-table:: sdfrtp_1 against the kit at tt_025C_1v80, median absolute error / median signed error (%)
   :header-rows: 1

   * - tables
     - hd
     - hdll
   * - delays and transitions
     - 5.48 / +1.61
     - 4.21 / +0.82
   * - constraints at 5 %
     - 14.75 / +14.32
     - 16.24 / +16.24
   * - setup at 5 %
     - 9.40 / +9.40
     - 14.64 / +14.64
   * - hold at 5 %
     - 24.53 / +23.66
     - 22.66 / +22.66
   * - constraints at 10 %
     - 7.64 / +6.89
     - 8.41 / +8.17
   * - setup at 10 %
     - 6.04 / +6.04
     - 10.30 / +10.30
   * - hold at 10 %
     - 11.10 / +9.76
     - 5.34 / +3.43

The released written-criterion figure of hd sdfrtp_1, 13.62 % (setup 7.25 %,
hold 26.33 %, Medians against the kit), comes from the refined axes of the
release. The 14.75 % above is the same criterion on the shipped grid. The delay
tables of both builds lie on the shipped axes and are equal, and the delay
median is the released 5.48 % in both.

The two twins behave alike. Both lie within 10 % of the kit on delays and
transitions, and at the written 5 % both ask for more setup and hold than the
kit, with hold furthest from it. The kit's criterion about halves the pooled constraint median,
to 7.64 % for hd and 8.41 % for hdll, which meets the specification's 10 %
where dfxtp_1 and dfrtp_4 did not. It does not close the gap in every part,
because hold of hd stays at 11.10 % and setup of hdll at 10.30 %, the bias
stays positive, and four arcs of hd and five of hdll stay past 10 %. Each of
them stands on ``signoff/pending`` as
``twin-margin:kit-criterion:KIT/CORNER/CELL/ARC`` with its figure.

At the kit's criterion, hold lies a median of +57.5, +27.9 and +11.4 ps from
the kit at clock transitions of 0.01, 0.5 and 1.5 ns in hd (hdll +38.9, +13.9
and -1.4 ps), and falls with the clock ramp as in dfxtp_1 and dfrtp_4. Setup
does not grow with it (hd +24.6, +13.1 and +26.6 ps, hdll +40.7, +30.6 and
+32.9 ps).

Temperature
-----------

``python3 -m twin_margin.temperature --kit hd --cell dfxtp_1 --corner
ss_n55C_1v60 --corner ss_n40C_1v60 --corner ss_025C_1v60 --corner ss_100C_1v60
--corner ss_150C_1v60 --models combined --models discrete --kit-corner
ss_n40C_1v60 --kit-corner ss_100C_1v60 --constraint-step 25 --jobs 3`` at
commit 3f6228f (its data in ``twin_margin/models_hd.json``; 1 min 50 s, most
runs served by the cache of the same command on two workers at commit 7242e3c,
which took 24 min) searched setup and
hold and ran clock-to-Q of dfxtp_1 at the smallest and largest slews at 1.60 V
on the ss process, with both model sets, and read the kit's own tables at
-40 C and 100 C. ``python3 -m twin_margin.figures temperature`` drew the
picture. The device models extrapolate at -55 C and 150 C, outside their
qualified -40 C to 125 C, and the picture shades those spans.

.. image:: temperature_dfxtp_1.png

At the kit's points the discrete models give clock-to-Q -4.6 to +8.5 % from
the kit's, and the combined models -19.6 to +3.1 %. The combined set is
furthest below the kit on Q rising (-16.7 to -19.6 %), where the discrete set
stays within 5 %.
Setup falls with temperature in both sets, so the cold corner is the setup
corner of this cell at 1.60 V. At the fastest slews setup fall of the discrete
set lies about 100 ps above the combined set at every temperature. The kit's
setup stands at its 10 % criterion and the project's at 5 %, so the setup
points are not like for like.

Model spread at the target corners
----------------------------------

The same runs give the spread of the two model sets at ss_n55C_1v60 and
ss_150C_1v60 for hd dfxtp_1. For hdll dfrtp_4 they come from ``python3 -m
twin_margin.temperature --kit hdll --cell dfrtp_4 --corner ss_n55C_1v60 --corner
ss_150C_1v60 --models combined --models discrete --constraint-step 25 --jobs 3``
at commit 3f6228f (``twin_margin/models_hdll.json``; 3 min 32 s, most runs
served by the cache of the same command on two workers at commit 7242e3c, which
took 13 min). Each report of a target
corner gives every figure, and each library's comment the least and greatest
difference.

.. list-table:: Discrete minus combined, smallest and largest slews (ps)
   :header-rows: 1

   * - cell
     - corner
     - setup
     - hold
     - clock-to-Q
   * - hd dfxtp_1
     - ss_n55C_1v60
     - +1.8 to +96.7
     - -12.6 to +22.5
     - +23.9 to +159.9
   * - hd dfxtp_1
     - ss_150C_1v60
     - +5.3 to +50.5
     - -1.8 to +43.3
     - +64.5 to +152.5
   * - hdll dfrtp_4
     - ss_n55C_1v60
     - -4.4 to +116.6
     - -21.0 to +13.2
     - +63.0 to +125.9
   * - hdll dfrtp_4
     - ss_150C_1v60
     - +0.8 to +51.5
     - -4.2 to +31.8
     - +68.6 to +169.9

A designer who wants the libraries to cover both model sets may add these
figures to setup and clock-to-Q at the target corners, and the hold figures at
ss_150C_1v60. The figures lie at -55 C and 150 C, where both model sets
extrapolate.

Plain netlist
-------------

``make plain`` at commit 4b4bd0f06345 characterised hd dfxtp_1 at tt_025C_1v80
from the kit SPICE, which has no wiring capacitance, and ran signoff's liberty,
reference and arcs checks on it with no parasitics. The arcs check passed 14 of
14 items against signoff's own runs of the same plain netlist, and the
reference check passed at a median of 24.7 % over 196 entries, against the
specification's 25 %.

.. list-table:: Plain dfxtp_1 against the kit at tt_025C_1v80 (%)
   :header-rows: 1

   * - table
     - entries
     - median error
     - bias
   * - cell_rise
     - 49
     - 28.4
     - -28.4
   * - cell_fall
     - 49
     - 37.9
     - -37.9
   * - rise_transition
     - 49
     - 13.5
     - +5.1
   * - fall_transition
     - 49
     - 15.2
     - -15.2
   * - setup
     - 18
     - 19.6
     - +1.4
   * - hold
     - 18
     - 34.9
     - -1.6

The pooled median meets the bound only because the transitions lie closer to
the kit. Clock-to-Q alone lies 28 % (rise) and 38 % (fall) below the kit,
because the plain netlist leaves out the wiring capacitance, and that miss
stands on ``signoff/pending``. The plain kind stays a study, and its library is
not written to ``lib/``.
