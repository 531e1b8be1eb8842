Characterisation method
=======================

twin-margin characterises one flip-flop of one kit at one named corner from the
project's own extraction of the kit layout. The work of a cell and corner is
split into tasks, one for each arc. A task fills SPICE deck templates with the
cell netlist inlined, runs them in the libngspice session of its worker, and
reads pass or fail and crossing times from the saved vectors. Setup and hold are
searched for two offsets, the pass-fail offset and the pushout offset, and the
pushout offset is the value that is written. A release build refines the
constraint axes until the pushout between the grid points lies within 2.5 ps
of bilinear interpolation, and a table with a committed seed is searched again
from its seed instead. Each task writes one result file. The Liberty writer turns the
result files of a cell into one fragment per corner, and the fragments of a kit
and corner are merged into one library. A batch ngspice deck then re-runs every
written pushout point apart from the libngspice session, and direct searches
between the grid points hold every written constraint table to 3 ps.

.. list-table:: Commands
   :header-rows: 1
   :widths: 40 60

   * - command
     - action
   * - ``twin-margin characterise``
     - runs the tasks of the given kit, cells, corners and netlist kind
       (``--jobs``, ``--fraction``, ``--arc`` and ``--points`` narrow or
       change the run). ``--refine`` refines the constraint axes,
       ``--seeds lib/seeds`` searches them again from the committed seeds, and
       both together refine only the tables that have no seed
   * - ``twin-margin liberty``
     - writes one fragment per cell and corner from the result files
   * - ``twin-margin merge``
     - merges the fragments of a kit and corner
   * - ``twin-margin validate``
     - runs the pushout re-simulation check on a merged library
   * - ``twin-margin unseen``
     - runs the unseen-point check on a merged library and writes its report
   * - ``twin-margin seeds``
     - collects the refined axes and offsets of a kit and corner into its seed
       file
   * - ``twin-margin step-study``
     - finds the largest transient step of a corner for clock-to-Q and output
       transitions
   * - ``twin-margin constraint-step-study``
     - finds the largest transient step of a corner's constraint decks
   * - ``make sample``
     - characterises dfxtp_1 of hd at tt_025C_1v80 and ss_n55C_1v60, then
       writes and merges the libraries
   * - ``make validate``
     - runs the pushout re-simulation check on the sample
   * - ``make unseen``
     - runs the unseen-point check on the sample
   * - ``make libs``
     - builds the release with refined constraint axes, its seeds and its
       reports

Kits and corners
----------------

The shipped corner list of a kit is read from the Liberty files of its ``lib``
folder (hd) or ``nldm`` folder (hdll). A file counts when its name starts with
the library name and ends in ``.lib`` or ``.lib.gz``, and the ``_ccsnoise``
variants are left out. hd ships 16 corners and hdll ships three. A corner that
is not on the list of its kit is a target corner.

A corner name gives the process, temperature and supply in the spelling of the
kit file names (``tt_025C_1v80``, ``ss_n55C_1v60``). The process is one of tt,
ss, ff, sf and fs, and it selects the section of the same name in the combined
sky130 model library. The supply sets VPWR and VPB, and VGND and VNB are held at
0 V. A name of any other form is refused with the name in the message, and so
is a supply outside the span of the kit's shipped corners (1.28 V to 1.95 V in
hd, 1.44 V to 1.95 V in hdll), with its value.

The sky130 device models are qualified from -40 C to 125 C (the specification,
The problem). The range is a constant of the corner module with that source
named beside it. A corner outside the range is flagged as extrapolated, and the
``comment`` of every library written at that corner states that the device
models extrapolate there. ss_n55C_1v60 and ss_150C_1v60 are such corners, 15 C
below and 25 C above the range, so every figure that these documents give at
them rests on extrapolated models.

.. list-table:: Corners
   :header-rows: 1
   :widths: 25 40 35

   * - corner
     - role
     - state
   * - tt_025C_1v80
     - shipped in both kits
     - in the CI sample and the release
   * - ss_n55C_1v60
     - target, cold and low supply, setup side
     - in the CI sample (hd) and the release
   * - ss_150C_1v60
     - target, hot and low supply, setup side
     - in the release
   * - ff_n55C_1v95
     - target, cold, hold side
     - not yet characterised
   * - ff_150C_1v95
     - target, hot, hold side
     - not yet characterised

The header, the index axes and the cell group are always read from the shipped
tt_025C_1v80 library of the kit, whatever the corner being characterised. Only
the header and the one cell group are handed to the Liberty parser, to keep
reading fast.

Netlists
--------

The extracted netlist is the product's netlist kind. It is the project's own
extraction of the kit GDS with Magic, run in batch with the kit's magicrc. The
extraction keeps capacitance and coupling capacitance with no resistance,
writes a flat subcircuit and keeps every capacitor. The subcircuit ports are
put in the kit's port order (the kit SPICE for hd, the CDL for hdll), and a
netlist whose ports differ from the kit's is refused. A netlist must also hold
an ``.ends`` and flat sky130 devices that each carry a width and a length.

The extraction of every characterised cell is compared with that of ``signoff
extract`` by ``python3 -m twin_margin.extraction --kit KIT --cell CELL ...``.
The command runs signoff's extraction into ``build/extraction/KIT``, or reads
the netlists of ``--signoff-netlists``, and compares the device count, the
width and length of every device by device type, the total capacitance and the
capacitance on each net whose name is in both netlists. Capacitance must agree
within 1 % of the larger value, and everything else exactly. A difference, a
missing netlist or a line that cannot be read fails the check. Magic ends its
generated net names in ``#``, which signoff drops, so names are compared
without it. signoff names the inner nets of hdll cells after the CDL, so only
the ports of hdll cells are compared net by net.

.. list-table:: Extraction against signoff extract
   :header-rows: 1

   * - kit
     - cell
     - devices
     - signoff devices
     - sizes
     - capacitance (fF)
     - signoff capacitance (fF)
     - nets compared
     - nets that differ
   * - hd
     - dfxtp_1
     - 24
     - 24
     - same
     - 11.539
     - 11.539
     - 18 of 18
     - none
   * - hd
     - dfrtp_4
     - 34
     - 34
     - same
     - 16.557
     - 16.557
     - 21 of 21
     - none
   * - hd
     - dfstp_2
     - 34
     - 34
     - same
     - 15.451
     - 15.451
     - 24 of 24
     - none
   * - hdll
     - dfrtp_4
     - 34
     - 34
     - same
     - 17.552
     - 17.552
     - 8 of 21
     - none
   * - hdll
     - dfstp_2
     - 34
     - 34
     - same
     - 16.312
     - 16.312
     - 8 of 24
     - none

The table was made at commit a5db411 with ``python3 -m twin_margin.extraction
--kit hd --cell dfxtp_1 --cell dfrtp_4 --cell dfstp_2 --force`` and ``python3
-m twin_margin.extraction --kit hdll --cell dfrtp_4 --cell dfstp_2 --force``.
Both extractions agree for every cell. An independent run on signoff's netlist
had found the cell_rise of hd dfstp_2 in the earlier release 3 to 5 ps above
its own at the fastest clock transitions (design review, finding 31). Because
the two netlists agree, that difference does not come from the extraction.

The plain kind is the kit SPICE subcircuit with no wiring capacitance. It
exists for hd only, because hdll ships CDL only and its devices (``nfet_01v8``
at 0.36 um) have no model bin. The plain kind is not yet characterised.

Stimulus
--------

Every deck drives the cell through ideal sources with straight ramps. A
transition ``t`` of the tables, multiplied by the header's
``slew_derate_from_library``, is the time between the slew thresholds (20 % and
80 % in both kits), so a full ramp lasts ``t`` times the derate divided by 0.6.
That is ``t / 0.6`` for hd, whose derate is 1, and ``1.25 t`` for hdll, whose
derate is 0.75. An output transition is written as the measured time between
the thresholds divided by the derate. Times are measured between 50 %
crossings. The output drives an ideal capacitor, which is 0.5 fF in every
constraint deck.

Asynchronous pins are held at their inactive level in every synchronous deck
(RESET_B or SET_B high). The level is read from the ``clear`` or ``preset``
attribute of the shipped ``ff`` group, and the timing groups of the constraint
and clock-to-Q arcs of such a cell carry it as ``when`` and ``sdf_cond``
(``RESET_B`` and ``RESET_B == 1'b1``). A cell whose group has an asynchronous
pin or arc but no matching attribute fails by name.

Side states
~~~~~~~~~~~

Every other input that the ``next_state`` of the ``ff`` group names is held at
a level in each synchronous deck. The levels follow from ``next_state``: a
side state of a constrained pin is a setting of the other pins at which
``next_state`` follows the pin, as its level or as its complement, and the
deck expects Q to take the captured value of that state. An input that neither
``next_state`` nor a ``clear`` or ``preset`` attribute names has no held level
and is refused by name, as is a ``next_state`` that names the cell's own state
(an enable flop such as edfxtp) or that cannot be read.

.. list-table:: Side states of sdfrtp_1 (``next_state`` ``(D&!SCE) | (SCD&SCE)``)
   :header-rows: 1
   :widths: 22 38 40

   * - arc
     - searched states
     - ``when`` of the written group
   * - D setup and hold
     - ``!SCD&!SCE`` and ``SCD&!SCE``
     - ``RESET_B&!SCE``
   * - SCD setup and hold
     - ``!D&SCE`` and ``D&SCE``
     - ``RESET_B&SCE``
   * - SCE setup and hold
     - ``!D&SCD`` (Q follows SCE) and ``D&!SCD`` (Q takes its complement)
     - ``RESET_B``
   * - clock to Q
     - D switching in ``!SCD&!SCE`` and ``SCD&!SCE``, SCD switching in
       ``!D&SCE`` and ``D&SCE``
     - ``RESET_B``
   * - RESET_B to Q
     - D at the loaded level, SCD and SCE low, the clock low and high
     - ``!CLK`` and ``CLK``

Where a constraint arc has two states, both are searched at the four corner
points of the shipped axes. A state whose pushout is the greater at all four is
searched alone at every other point; otherwise both are searched at every point
and the greater pushout is kept. A refined table follows the state that was the
greater at more of the four points (the first on a tie): its probes and splits
come from that state, and the other state is then searched at every written
point, warm-started from the first state's offsets. Each point of the result
file names its state, and the report gives the four-point searches, the state
kept alone or the greater at each point, and the state of every point in its
CSV. Clock-to-Q runs every state of the table and keeps, for each edge, the
slower delay with its own transition. Held levels change between runs by
``alter`` of their DC sources, so the circuit is reloaded only when the
switched pin changes.

A ``when`` and ``sdf_cond`` of the shipped group are written where the shipped
group of the arc states one. Where it states none, as in every timing group of
hd, the group carries the levels that all its searched states share, with the
asynchronous pins. hdll splits its clock-to-Q and clear groups by ``when`` on
D (and on SCD and SCE in sdfrtp_1); the written library keeps one group of the
slowest state for each, which stands on ``signoff/pending``.

sdfrtp_1 of hdll is read from its own cell group. Its ``next_state``, pins and
clear are those of hd, so it gets the side states, groups, ``when`` and
``sdf_cond`` of the table above. The groups differ in the kits' own Liberty:
hdll states a ``when`` and ``sdf_cond`` on every clock-to-Q group (eight, one
for each level of D, SCD and SCE, such as ``(!D&RESET_B&SCD&SCE)``) and on every
clear group (sixteen, CLK, D, SCD and SCE), where hd states none. No arc of it
has one shipped ``when``, so none is copied, and the written groups are those of
hd.

Falling edge
~~~~~~~~~~~~

The active edge is read from ``clocked_on``: ``CLK`` is the rising edge of CLK
and ``!CLK_N`` the falling edge of CLK_N; any other expression fails by name.
Every deck starts the clock at its inactive level, so each offset, nominal run
and clock-to-Q of dfrtn_1 is measured from a falling edge of CLK_N, and the
groups take the shipped ``timing_type`` (``setup_falling``, ``hold_falling``,
``falling_edge``). The clock state of an asynchronous deck is the level of the
clock pin itself, so the clear group of dfrtn_1 taken with CLK_N low carries
``when`` ``!CLK_N``.

.. list-table:: Quantities
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - definition
   * - setup offset
     - time of the clock's 50 % crossing minus that of D, positive when D
       leads the edge
   * - hold offset
     - time of D's 50 % crossing minus that of the clock, positive when D lags
       the edge
   * - clock-to-Q
     - time of the last 50 % crossing of Q after the measured edge, in the
       expected direction, minus the time of the clock's 50 % crossing
   * - lead ``L``
     - largest offset of a search, set per grid point as described below
   * - nominal clock-to-Q
     - clock-to-Q with the offset at ``L``

Deck templates
--------------

The templates lie in ``twin_margin/decks``. Each starts with a title line that
names the cell and pin (and the sense of a constraint deck), then loads the
model section of the corner, sets the temperature and the integration options,
and holds the cell netlist inline. The title names no corner. The ``.tran``
line prints at half the largest step. A clock-to-Q, asynchronous or
capacitance deck runs with ``method=trap`` at a largest step of 2 ps, which
its transition tables need. A constraint deck runs with ``method=trap
reltol=1e-6 trtol=1`` at the corner's constraint step, so that the truncation
error and not the largest step sets the step where the latch resolves (see
Transient step).

.. list-table:: Templates
   :header-rows: 1
   :widths: 20 45 35

   * - template
     - sources
     - result
   * - ``setup.sp``
     - clock, one D source
     - setup pass or fail, clock-to-Q
   * - ``hold.sp``
     - clock, two D sources in series
     - hold pass or fail, clock-to-Q
   * - ``clock_to_q.sp``
     - clock, D
     - cell_rise, cell_fall, rise_transition, fall_transition
   * - ``capacitance.sp``
     - the measured pin, the other inputs held low and asynchronous pins held
       inactive
     - rise and fall capacitance
   * - ``asynchronous.sp``
     - clock, D held, the asynchronous pin
     - cell_fall and fall_transition of ``clear``, cell_rise and
       rise_transition of ``preset``

A constraint deck has two active edges. The first loads the opposite of the
value that the second, the measured edge, is to capture. The first edge and the
inactive edge after it ramp in 10 ps, as the loading edge of the asynchronous
deck does, and only the measured edge has the table's clock transition. The
two fast edges moved the offsets of dfxtp_1, dfrtp_4 and dfstp_2 by 0.35 ps at
most against decks whose edges all had the table's transition, and they halve
the window at the largest clock transitions. In a setup deck D
switches once, to the value under test, at the offset before the measured edge.
In a hold deck D is the sum of two sources. The first takes D to the value to
be captured ``L`` before the measured edge, and the second makes the transition
under test at the offset after it. At an offset of ``-L`` the two ramps
coincide and cancel, so D never leaves its first level. That is the failing end
of every hold search.

.. list-table:: Constraint arcs
   :header-rows: 1
   :widths: 20 25 30 25

   * - arc
     - D at the first edge
     - D around the measured edge
     - Q at the measured edge
   * - setup rise
     - low
     - rises at the offset before it
     - rises
   * - setup fall
     - high
     - falls at the offset before it
     - falls
   * - hold rise
     - high
     - falls ``L`` before it, rises at the offset after it
     - falls
   * - hold fall
     - low
     - rises ``L`` before it, falls at the offset after it
     - rises

The clock-to-Q deck runs over two clock periods. D rises ``L`` before the
second active edge and falls ``L`` before the third, so Q rises at the second
edge and falls at the third. Its D transition is 10 ps. Its clock-to-Q estimate
is fixed at 1.5 ns plus 20 ns per pF of load plus half the clock transition, for
every corner, so its stimulus depends on the clock transition and load only.
Its ``L`` follows the rule of the constraint decks (see Lead and flatness)
with no flatness run, and each clock phase lasts ``L`` plus both full ramps.

The asynchronous deck loads Q with one clock edge of 10 ps (D high before a
clear, low before a preset). The clock then stays high, or falls again, and
after three estimates of clock-to-Q the asynchronous pin is asserted with a
ramp of the table's transition. The delay runs from the pin's 50 % crossing to
Q's. Every point of the table, indexed by the pin's transition and the load on
the kit's axes, is simulated with the clock low and with the clock high.

Both clock states are written, each as a timing group of its own with ``when``
and ``sdf_cond`` (``!CLK`` and ``CLK == 1'b0`` for the clock low, ``CLK`` and
``CLK == 1'b1`` for the clock high). Each table is then one state's simulation,
so no table steps between states and none lies below the state it names. The
two states cross (in hd dfrtp_4 at tt_025C_1v80 the clock low is slower by up
to 49 ps at some points and faster at others), and OpenSTA, with no case
analysis on the clock, takes the larger delay and the larger transition of the
two arcs. The result file keeps the figures of both states.

The capacitance deck drives the measured pin up and then down with 0.1 ns
transitions and 2 ns between them. The pin capacitance of each edge is the
charge that the source delivers over that transition divided by the swing.

Window timing
-------------

Every run of one lead shares one clock. The nominal run, the flatness run at
``L / 2`` and every offset that a search, probe or unseen point tries at that
lead see the same clock wave, and only D moves. The clock starts
inactive and D starts at its first level.

.. list-table:: Constraint deck window
   :header-rows: 1
   :widths: 30 70

   * - interval
     - length
   * - settle, before the first clock ramp
     - 50 ps
   * - first edge and the inactive edge after it
     - 10 ps transitions (16.7 ps full ramps at a derate of 1)
   * - clock active phase, between ramps
     - three times the estimate plus the fast ramp
   * - clock inactive phase, between ramps
     - 1.5 ``L`` (3 ``L`` in the flatness run on the stretched clock)
   * - observation, after the measured edge
     - three times the estimate plus the full clock ramp

Because ``L`` is at least three times the estimate plus three full D ramps, an
inactive phase of 1.5 ``L`` places the start of D's ramp at least one estimate
after the clock has reached its inactive level at any setup offset up to ``L``,
and at the first D switch of a hold deck. A deck whose D ramp would start
before the clock reaches its inactive level is refused by name. Every search
bounds its offsets by ``L``.

The clock is fixed by the lead because, with the kit's ngspice settings
(``ngbehavior=hsa``), clock-to-Q can still move with the time that the clock has
spent inactive. A nominal taken on another phase than the searches would put
the pushout target off the curve that the searches follow.

Lead and flatness
-----------------

The lead ``L`` is set per grid point as three times the sum of the estimated
clock-to-Q, the full clock ramp and the full D ramp. The first grid point of a
task starts from an estimate of 0.6 ns, and every later point starts from the
nominal clock-to-Q of the point before it. When the first nominal differs from
the estimate by more than 25 %, the estimate is replaced by that nominal, ``L``
is recomputed and the nominal is run again. The window after the edge lasts
three estimates, so an output slower than that shows no transition at the
first nominal. The estimate is then doubled and the nominal run again, at most
twice, before the search fails (hdll dfrtp_4 at ss_n40C_1v44 on the discrete
models, whose Q falls 1.75 ns after the clock).

Flatness runs follow the nominal, each made only when the one before it is
flat. The first moves the offset to ``L / 2`` on the nominal's own clock. In a
hold deck that offset is the return after the edge, so a second run moves the
first D switch to ``L / 2`` before the edge with the return at ``L``. The last
keeps D at ``L`` on a clock whose inactive phase is doubled. The lead is flat
when every run passes with a clock-to-Q within 0.1 % of the nominal. Otherwise
``L`` is doubled, which doubles the inactive phase too, and the nominal is run
again, at most twice. A point that is still not flat fails its search with the
figures of the runs made. The runs with the moved first switch or the stretched
clock are no points of the search, so their offsets are never bracket ends.

Pass and fail
-------------

Pass and fail are read from the saved vectors of Q and the clock, never from a
``.meas``. A run passes when Q crosses 50 % after the measured edge in the
expected direction and ends the window within 10 % of the far rail. Before the
measured edge Q must lie within the same margin of its starting rail, otherwise
the search fails, because the deck did not set the cell up. A run in which Q
does not transition is a valid fail. A run that ngspice could not finish is a
failed run (see Simulation engine) and is never given a value.

Searches
--------

Each constraint arc is searched at every grid point in three steps.

1. Nominal. The offset is ``L`` and Q must transition. The reference
   clock-to-Q is that of the first successful run at the final ``L``, which is
   the nominal run. It runs on the clock of every later step of the search.
2. Pass-fail. Bisection runs between a failing and a passing offset, both
   simulated before it starts. At the first point of a table row the bracket
   is ``[-L, L]``. At later points of the row it starts at the row's trend
   (the last pass-fail offset, extended linearly from the two before it) with
   ends 100 ps either side, and an end that does not behave as assumed is moved
   out fourfold until the bracket holds, at most to ``-L`` and ``L``. Bisection
   stops when the last passing and the first failing offset lie within 0.5 ps,
   and the result is the passing one. A failing offset above a passing one ends
   the search, because the pass set is then not one interval.
3. Pushout. The target is ``(1 + f)`` times the reference, with ``f = 0.05``
   unless ``--fraction`` sets it. The pass-fail offset, whose clock-to-Q must
   exceed the target, and ``L``, whose clock-to-Q must not, bound the search.
   The starting bracket is the tightest pair of runs already made between
   them, one above the target and one at or below it. Each step takes the
   false-position offset, kept within the middle 90 % of the bracket. When the
   same end has been kept twice running, the next step bisects. The search
   stops when a run lies within 0.05 % of the target or the bracket is under
   0.2 ps, in which case the end on the ``L`` side is the result. A search
   given a predicted pushout offset first runs the offsets a set width to
   either side of it that lie between the pass-fail offset and ``L``, and
   moves an end out fourfold until they bracket the target.

Hold runs the same steps in the hold deck. The passing end lies ``L`` after the
edge and the search moves D's transition towards and past the edge, so a
negative hold is found where the cell allows it.

A search is bounded by count, at 64 simulations, never by time. It fails when
an end does not behave as assumed, when a run fails inside the pushout bracket,
when the lead is not flat, or when the bound is reached. The failure names the
cell, arc, corner, both transitions and every offset tried, and no result is
written for the arc.

Simulation engine
-----------------

Every worker process holds one libngspice session, started with
``ngbehavior=hsa``, ``ng_nomodcheck`` and one thread. A circuit is loaded once
and kept while the decks that follow differ from it only in the values of
``pwl`` sources or of the load capacitor. Those differences are applied with
``alter`` commands. Any other difference loads the new circuit into a
library that has been reset and initialised again (``ngSpice_Reset`` and
``ngSpice_Init``), because a load after ``remcirc`` grew slower with every
circuit that had been removed (see the budget). Each run issues its own ``tran``
command, and its plot is destroyed as soon as the vectors are read.

A run has failed when ngspice prints an error, exits, leaves a vector missing,
or stops its transient more than half the largest step short of the end. A
failed run is first retried at a step shorter by a thousandth. ngspice stops
with "timestep too small" when a stimulus corner lies an exact half step from
the step lattice of an earlier corner (a hold deck at 1.5 ns transitions and a
2.5 ps step whose second D ramp started 5562.5 steps after the first ended),
and the shorter step moves it off while leaving the figures unchanged. A run
that fails again is retried with ``method=gear`` and the step halved. The
retries of a task are counted in its progress line, and each is logged with the
deck's title line at debug level. A third failure raises an error
that names the deck, and the next deck loads its circuit afresh. The ngspice
version line of the session is recorded in every result file.

An asynchronous deck keeps clear of that lattice. Past a quiet breakpoint
ngspice takes 1.5 largest steps and then whole steps, so a span of an odd number
of half steps ends about 1e-21 s short of the next breakpoint, and the step that
is left fails. A pin ramp of that length (1.875 ns, the hdll transition of
1.5 ns) is run at the step that makes it whole steps (1.9989 ps), and a tail of
that length is lengthened by half a step. ``.option minbreak`` cannot do this,
because the task of a ``tran`` command does not copy it.

Deck cache
----------

The figures measured from a deck (pass or fail and clock-to-Q of a constraint
run, the delays and transitions of a clock-to-Q run, the charges of a
capacitance run) are kept in ``build/cache`` as one JSON entry per deck. The
key is the SHA-256 of the full deck text, in which the cell netlist is inlined
and every value is resolved, of the contents of every model file that the deck
loads (the combined library and each file that it includes, 307 files for
sky130A) and of the ngspice version line. An entry is written under a
temporary name and renamed, so two workers that write one key leave one whole
entry. Each entry holds its key and the SHA-256 of the canonical JSON of its
value (sorted keys, no spaces), taken of the value as a lookup returns it. An
entry that cannot be read, holds another key, has no digest or fails its digest
is a miss that is logged with the entry's path and the reason, and its deck is
simulated again and the entry written anew. Entries written before the digest
was added are such misses. Deck titles name no corner, so two corners of one process
and supply give decks that differ only in their ``.temp`` line.
``--no-cache`` simulates every deck again.

Pool
----

Tasks are run by joblib on the loky backend with two workers by default
(``--jobs``). Setup and hold of each constrained pin in each sense and the
capacitance of the cell's inputs are one task each for every cell and corner.
Clock-to-Q and asynchronous tables run one task for each row of their first
axis, because a table of 49 or 98 runs of 3 to 11 s would otherwise hold one
worker while the other waits. The whole constraint tables are handed out
first, then the rows, slowest transition first, then capacitance. The unseen
points and the pushout re-simulation queue the tables of every corner of a run
together, hold tables first. Each worker claims a run folder
``build/run/worker-N`` (the lowest free N) through a file that holds its
process id and the start time of that process (from ``/proc/PID/stat``), and
works in it. A claim is released at the start and end of a run when its process
has ended or its process id now belongs to a process that started at another
time.

A run prints a line as it starts, with its number of tasks and workers, and a
line as each task starts and ends. The end line gives the task's own runs
simulated, runs served by the cache, retries and garbled cache entries
simulated again. The failed tasks are listed at the end.

A worker that ends during a run (killed, or out of memory) stops the pool. The
run then names every task that did not finish, marking those that were running,
and exits with status 2 without a traceback. The result files of finished tasks
are kept, and the tables whose rows all ended are joined. A rerun of the same
command takes the runs of finished tasks from the cache, so only the missing
decks are simulated. Every row of a delay or asynchronous table that did not
finish runs again, because a table's rows are cleared before its tasks are
handed out, and the rows that had ended are served by the cache.

Tables and results
------------------

Constraint tables are indexed by clock transition (``related_pin_transition``)
and D transition (``constrained_pin_transition``). Clock-to-Q and output
transition tables are indexed by clock transition (``input_net_transition``)
and load (``total_output_net_capacitance``). The axes start from those of the
shipped cell group, whose values are never read. Output transitions are
measured between the slew thresholds of the kit header. Clock-to-Q tables keep
the shipped axes, and constraint tables are refined in release builds.

Each task writes ``build/results/KIT/CORNER/CELL/ARC.json``, through a
temporary name, and removes its earlier result or failure note when it starts.
Every file records the kit, cell, corner, netlist kind and ngspice version line.
A task that fails writes ``ARC.failed`` with its error instead. A row task
writes ``ARC.rowN.json``, and the rows are joined in index order into
``ARC.json`` when every task of the run has ended. A row that failed, is
missing, cannot be read, holds another row or differs from the first row in
anything but its figures fails the table, which then has ``ARC.failed`` naming
the rows and no result. The earlier result, failure note and rows of a table
are removed before its rows are handed out.

.. list-table:: Result files
   :header-rows: 1
   :widths: 25 75

   * - file
     - contents
   * - ``setup_PIN_SENSE.json``, ``hold_PIN_SENSE.json``
     - fraction, load and axes, then for each grid point the pass-fail and
       pushout offsets, the nominal clock-to-Q, the clock-to-Q at the pushout
       offset, ``L``, the final estimate and the simulation count. A refining
       or seeded run adds the seed, and a refining run adds the rounds of
       refinement and every probe
   * - ``delay_OUTPUT.json``
     - axes, cell_rise, cell_fall, rise_transition and fall_transition
   * - ``clear_PIN.json``, ``preset_PIN.json``
     - axes, and the delay and transition tables of the clock low and of the
       clock high (``clock_figures``)
   * - ``capacitance.json``
     - rise and fall capacitance of each input
   * - ``ARC.failed``
     - the error of a failed task

Times are in ns and capacitances in pF, as in the kit.

Refinement
----------

A release build (``--refine``) refines every constraint table. Nominal
clock-to-Q depends on the clock transition and the Q edge only, because D has
settled ``L`` before the edge. It is therefore simulated once for each clock
transition of a table, at the lead of the table's longest data ramp, with its
flatness runs, and every search, probe and unseen point of that row takes it
as its own nominal run, with its lead, estimate and so its clock. A row whose
flatness check fails after its lead doublings has no shared nominal, and each
of its points runs its own.

The table is first searched at every point of the shipped axes, cold at the
first point of a row and from the row's trend after it (10 ps either side).
Each round then judges, against the bilinear value of the table as it stands:

- the midpoint of every new interval of each axis, on every grid line of the
  other axis
- the centre of every cell that has a new interval, and the points at 0.25 and
  0.75 of each of its intervals on the centre line of the other (four quarter
  probes a cell)
- every earlier probe whose bilinear value a split has moved by more than
  0.01 ps, such as the centre of an earlier cell that now lies on a new grid
  line

A probe runs the bilinear pushout offset 2.5 ps to either side and passes when
the clock-to-Q of the earlier run lies above ``(1 + f)`` times the nominal and
that of the later run at or below it. A run in which Q fails counts on the near
side. A probe whose two runs lie on one side fails, and is never taken as a
pass. A probe that was measured is judged again from its measured offset
without a run.

An interval splits, its midpoint becoming an index point, when a probe on one
of its grid lines fails. A cell whose centre or quarter probe fails, and
neither of whose intervals splits already, needs sizes, so that probe and the
four edge points through it are measured: the two runs of the probe are moved
out fourfold until they bracket the target, halved until the near end passes,
and finished with the pushout steps of the search (to 0.2 ps or 0.05 % of the
target). The edge points through an interior point (x, y) are (x, y0) and
(x, y1) on the two edges of the data interval, whose misses are the
interpolation error along the clock axis alone, and (x0, y) and (x1, y) for
the data axis. The cell splits the interval whose edge points miss by more
than half the interior miss, or both when neither or both do. For the centre
these are the edge midpoints. Every new grid point gets a full search
(pass-fail and pushout). Its pass-fail bracket starts 5 ps either side of the
bilinear pass-fail value, moved by the measured miss when its probe was
measured. Its pushout bracket starts on the two runs of its probe (the bilinear
pushout value 2.5 ps to either side), which the cache serves, and is moved out
fourfold on the side that misbehaves. Pass-fail is searched at written grid
points only. The halves of the split intervals are the new intervals of the
next round, and refinement ends when a round splits nothing.

The quarter probes were added because a cell can bend off its centre. Near
the fastest data ramps the constraint bends most at the low end of the data
interval, and the three tables of the hot corner that missed between grid
points passed their centre and edge probes, missing at about a quarter of the
data interval (Validation, Refinement at the quarter points).

A round that would take an axis past 16 points ends the table. Every failing
probe is then measured, the task fails with the worst measured miss, the arc
is left out of the library, and it must stand on ``signoff/pending`` as
``twin-margin:arc:KIT/CORNER/CELL/ARC``.

A freshly refined table is written from its own searches, with no second pass.
Each table records the decks requested, simulated, served by the cache and
retried for each part of its work (``nominal``, ``grid``, ``probes`` and
``confirming``), every probe with its bilinear value, its verdict, its measured
offset and its number of brackets, and each round of refinement.

Seeds
-----

The refined axes and offsets (pass-fail, pushout and nominal of every grid
point) are collected by ``twin-margin seeds`` into one seed file per kit and
corner, ``lib/seeds/LIBRARY__CORNER.json``, which is committed with the
release.

``--seeds lib/seeds`` searches every point of a seeded table again from its
seed, which is what ``make sample`` does in CI. After the row's shared nominal
the known pushout offset is run. It is the point's pushout when its clock-to-Q
lies within 0.05 % of ``(1 + f)`` times the nominal, the tolerance that ends
every pushout search. A point whose output fails there fails by name.
Otherwise that run is one end of the pushout bracket, which starts 0.5 ps
either side of the known offset and is moved out fourfold while an end
misbehaves. The seed's pass-fail offset bounds the bracket, and is run, and
must pass, only when the bracket reaches it. The sample therefore repeats the
release's axes and offsets, and signoff's rebuilt check holds it to the
committed copy. A seed whose axes lack a shipped point, whose points do not
fill its axes, whose pushout lies on the failing side of its pass-fail, or that
cannot be read, is refused.

``make libs`` runs ``--refine --seeds lib/seeds``, so a table with a committed
seed is refined again from it: every seed point is searched again from its
seed as above, in its own side state, and the rounds of refinement then start
from the seed's axes, with every cell new. A seed point that another side state
holds gets a full search in the state that refinement follows. A committed grid
is kept whole, so a change of the rule costs its new splits and the probes of
every cell, and a table that no probe splits comes out as its seed. Its result
records the seed's axes, the seed file's commit and command, and the splits of
its misses (``refined_from``). A table without a seed is refined from the
shipped axes.

The unseen-point check of ``make libs`` (``--seeds lib/seeds``) writes into
each table's seed the points at which it missed (``misses``: clock and data
transition and error), and removes them from a table that passed. The next
refining run splits the cell of each missed point before its first round, by
the edge points through the missed point, as for a failed probe. The new grid
points get full searches, and the new cells get probes and unseen points of
their own; the missed point itself is never a probe, a grid point or an unseen
point. A seed miss that lies on a grid line, or that cannot be read, is
refused.

Unseen points
-------------

``twin-margin unseen`` checks every written constraint table between its grid
points. Each grid cell holds one point, at 0.3 of its clock interval and 0.7 of
its data interval or the other way round, alternating like a checkerboard, so
that both fractions fall in every row and column and in the last interval of
both axes. No such point is an index point or a refinement probe, each of which has one
coordinate on a grid line or at a midpoint.

At each point the direct value is searched with the method's own criterion,
the pushout at the table's ``violation_delay_degrade_pct``, at half the
corner's constraint step, so that an error of the step the table was made at
shows as error. The nominal of each clock transition is simulated once, at
the lead of the table's longest data ramp (the estimate read from the
library's own clock-to-Q table at 0.5 fF), and shared by the points of that
row as in refinement. The bilinear table value is then measured as a
refinement probe is measured, by the same bracket code (``bracket.py``): run
3 ps to either side, an end moved out fourfold until the two bracket the
target, halvings while the near end does not transition, and then the pushout
steps of the search. The error is the direct value less the table value, the
figure is the worst absolute error of each table, and the bound is the
specification's 3 ps.

A table that the cell's shipped group has but the library lacks fails the
check, unless its full key stands on ``signoff/pending``. Such a withheld
table is judged from its result file in the build: the table that the writer
would print from it (values to ten decimals) is checked at the unseen points
of its own axes with the same searches. The report gives withheld tables in a
section of their own, which the verdict does not count. A missing or garbled
result file fails by name. CI holds each withheld row to the committed report
of its corner: the report must judge the table, a row whose table now passes
must leave the list (the check names it), and the row of a table that still
misses must give the report's worst error (``-3.45 ps``). A table whose values do not fill its axes
fails. The report (``build/reports/KIT/CORNER.unseen.md``, or
``reports/KIT/CORNER.unseen.md`` for the release) names the library and the
commit that made it, gives the worst error of every table, and lists every
point with its table value, direct value, error and run count, and the decks
of each table by part. The check ends
with ``UNSEEN CHECK PASS`` or ``UNSEEN CHECK FAIL`` and a non-zero exit status
on a miss.

CI runs the check on the sample, and a miss fails CI. ``make libs`` runs it on
every release library, and CI checks that each release library has a
committed report made at the library's own build commit, with a row for every
constraint table, as many points as the table's axes give, and every worst
error within 3 ps.

Liberty
-------

The writer reads the result files of a cell and writes
``build/lib/KIT/CORNER/CELL.lib``. A missing result file leaves its table out,
and a cell with no clock-to-Q results is refused. The library's ``comment``
names every arc left out, and the merge carries these names into the merged
library. Both commands exit with status 1 when an arc is left out, unless its
full key stands on ``signoff/pending``. An arc whose full key stands there is
left out even when its result file exists, so that a table that missed a later
check, such as its unseen points, is not released until the row is removed.
Results of mixed netlist kinds, groups whose two tables carry different
fractions, and asynchronous results that lack either clock state are refused.

.. list-table:: Written attributes
   :header-rows: 1
   :widths: 50 50

   * - attribute
     - source
   * - ``nom_voltage``, ``nom_temperature``, ``operating_conditions``,
       ``default_operating_conditions``, ``voltage_map`` of VPWR and VPB
     - the corner
   * - ``voltage_map`` of VGND and VNB
     - 0 V
   * - ``nom_process``, ``process``, ``tree_type``
     - 1, 1 and ``balanced_tree``
   * - ``comment``
     - the command that made the library, and the extrapolation sentence of a
       flagged corner
   * - ``technology``, units, thresholds, ``slew_derate_from_library``,
       ``delay_model``, ``default_max_transition``
     - the shipped tt_025C_1v80 header, which carries no corner in these
   * - the ``violation_delay_degrade_pct`` define
     - the shipped define's group with the type ``float`` in both kits, because
       hd defines it as a string and hdll as a float, and both give a number
   * - ``lu_table_template``
     - the shipped ``vio_3_3_1`` and ``del_1_7_7`` variables, named in the
       kit's pattern for the table size
   * - ``ff`` group, ``function``, pin directions, ``pg_pin`` groups, related
       supply pins
     - the shipped cell group, unchanged
   * - ``area``
     - the macro size in the kit LEF
   * - ``capacitance``, ``rise_capacitance``, ``fall_capacitance``
     - the capacitance results, ``capacitance`` being the mean of both edges
   * - ``setup_rising`` and ``hold_rising`` groups (``setup_falling`` and
       ``hold_falling`` for a falling-edge cell), with the shipped group's
       ``timing_type``
     - the pushout offsets, in ``rise_constraint`` for a rising constrained pin
       and ``fall_constraint`` for a falling one
   * - ``when`` and ``sdf_cond``
     - the shipped group's where it states one, else the held levels of the
       arc's side states (Side states)
   * - ``violation_delay_degrade_pct``
     - the fraction in percent, in every constraint group
   * - ``rising_edge`` (or ``falling_edge``) group, ``non_unate``
     - the clock-to-Q results

Merge joins the fragments of a kit and corner into
``build/lib/LIBRARY__CORNER.lib`` (``sky130_fd_sc_hd__ss_n55C_1v60``). The
fragments must name the same library and carry the same header apart from
their templates. Templates of the same name must agree, and their union is
written. Cells are written in name order, and a cell given twice is refused.
Fragments and libraries are written under a temporary name and renamed.

Transient step
--------------

Constraint decks run with ``method=trap reltol=1e-6 trtol=1``, so the
truncation error sets the step where the latch resolves, and the largest step
only bounds it where nothing moves. The largest step is fixed per corner by the
constraint step study (``twin-margin constraint-step-study``) of dfxtp_1. The
study searches both offsets of setup and hold, D rising and falling, at clock
and D transitions of (0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5) and
(0.5, 0.5) ns, at largest steps of 100, 50, 25 and 12.5 ps, and once more at
1.25 ps with ngspice's default tolerances as the reference. Its searches resolve
both offsets to 0.02 ps, so that a difference is the step's and not the
bisection's. The chosen step is the largest at which both offsets agree within
0.25 ps with those at half the step and within 0.5 ps with the reference, at
that step and every smaller one. A corner at which no step qualifies has none,
and the study exits with an error.

An earlier study chose the step from nominal clock-to-Q alone (10 ps at
tt_025C_1v80 and 5 ps at ss_n55C_1v60). Near the pushout and pass-fail offsets
those steps moved the offsets by up to 1.4 ps and 0.9 ps against half the step
(see the budget), so the constraint step study replaced it.

Delay, asynchronous and capacitance decks, which measure output transitions,
run at 2 ps and ngspice's default tolerances from a study of transitions. The
studies and their figures, and the run times and simulation counts, are kept in
the budget (Budget, Transient step and Constraint step).

.. list-table:: Largest step of a constraint deck
   :header-rows: 1
   :widths: 30 20 50

   * - corner
     - step
     - basis
   * - tt_025C_1v80
     - 100 ps
     - constraint step study
   * - ss_n55C_1v60
     - 25 ps
     - constraint step study
   * - any other
     - none
     - refused by name, unless ``--constraint-step PS`` gives the step

Pushout re-simulation
---------------------

The pushout check re-runs, outside the libngspice session, the nominal and
every written pushout point of a library. Each constraint table gets one batch
ngspice deck, run with the same settings as the session, and the decks run
two at a time (``--jobs``). Its circuit is that of
the hold template, with the second D source held at 0 V for setup points. Each
point is set with ``alter`` commands on the sources and the load capacitor,
using ``L``, the estimate and the load from the search's result file, so that
its stimulus is that of the search, and the nominal and pushout runs of a point
share the clock of its lead. Clock-to-Q is measured by ``.meas`` from
the clock's 50 % crossing at the second active edge to the last 50 % crossing
of Q in the expected direction.

A point passes when its clock-to-Q at the pushout offset lies within 0.5 % of
``(1 + f)`` times the nominal of the same batch run, with ``f`` read from the
point's ``violation_delay_degrade_pct``. The points come from each written
table's own axes, which must hold every point of the shipped axes. A table that
the cell's shipped group has but the library lacks fails by name, unless its
full key stands on ``signoff/pending``, in which case it is skipped and the
skip is printed. A point whose ``.meas`` gave no value fails by name. The check
prints one line per point and ends with ``PUSHOUT CHECK PASS`` or ``PUSHOUT
CHECK FAIL``, and a failure gives a non-zero exit status. CI runs it on the
sample, and ``make libs`` runs it on every release library and writes the
worst error of each table to ``reports/KIT/CORNER.pushout.md``. The check runs
on the extracted netlist.

Reports
-------

``make report`` writes ``build/reports/KIT/CORNER.md`` and
``build/reports/KIT/CORNER.csv`` from the result files, and ``make libs`` writes
the committed ``reports/KIT/CORNER.md`` and ``.csv`` from the release's results.
For each cell, constrained pin, group, D edge and side
state they give the pushout and pass-fail offsets, their gap (pushout minus
pass-fail), and the clock-to-Q at the pushout offset with its growth over
nominal. The Markdown gives the smallest and the largest slews of each table,
and the CSV every grid point. The first line names the generator, the report
names the commit and command of the characterisation run, and the report of an
extrapolated corner opens with the extrapolation statement. The report of a
target corner ends with the bias of the nearest shipped corners and the spread
of the two model sets (Device models at the kits' own corners).

Sample and release
------------------

The CI sample of each kit is rebuilt on every landing and held equal to the
copies committed in ``lib/sample`` by signoff's rebuilt check.

.. list-table:: Libraries
   :header-rows: 1

   * - set
     - kit
     - cells
     - corners
     - made by
     - signoff configuration
   * - sample
     - hd
     - dfxtp_1
     - tt_025C_1v80, ss_n55C_1v60
     - ``make sample``
     - ``signoff/hd.toml``
   * - sample
     - hdll
     - dfrtp_4
     - tt_025C_1v80
     - ``make sample KIT=hdll``
     - ``signoff/hdll.toml``
   * - release
     - hd
     - dfxtp_1, dfrtp_4, dfstp_2
     - tt_025C_1v80, ss_n55C_1v60, ss_150C_1v60
     - ``make libs``
     - ``signoff/hd_release.toml``
   * - release
     - hd
     - sdfrtp_1, dfrtn_1
     - tt_025C_1v80, ss_n55C_1v60
     - ``make libs``
     - ``signoff/hd_release.toml``
   * - release
     - hdll
     - dfrtp_4, dfstp_2
     - tt_025C_1v80, ss_n55C_1v60, ss_150C_1v60
     - ``make libs``
     - ``signoff/hdll_release.toml``
   * - release
     - hdll
     - sdfrtp_1
     - tt_025C_1v80, ss_n55C_1v60
     - ``make libs``
     - ``signoff/hdll_release.toml``

The release libraries are committed in ``lib/`` with their reports and are
signed off without being rebuilt. A cell not yet built at a corner is named in
the Makefile (``UNBUILT_KIT_CORNER``) and left out of that corner's library,
and, because signoff judges every cell of a configuration at each of its
corners, it stands on ``signoff/pending`` as
``KIT_release:liberty:CELL/CORNER/present``. Each names in its ``comment`` the command and
the commit that made it. A library is stale when a source that the
characterisation reads has changed since that commit, or when its commit had
uncommitted changes. The sources are found by following the imports of the
``characterise``, ``liberty``, ``merge`` and ``seeds`` commands through the
package, with the data files those modules name (the deck templates and the
extraction script). An untracked file among them counts as a change. CI
prints every stale library and fails unless it stands on ``signoff/pending``
as ``twin-margin:stale:LIBRARY_FILE``.
CI also fails when ``lib/`` holds a library that no configuration of CI
names. A library counts as named only when a corner of a configuration that CI
signs off (``release.CI_CONFIGURATIONS``, the list that ``.ci/run`` loops over),
or of a limits file that such a configuration includes, gives its path with the
configuration's own ``libdir``. A locked limits file that no configuration
includes names nothing.

Device models at the kits' own corners
--------------------------------------

The libraries are characterised with the combined device models of
``libs.tech/combined``, which signoff simulates. The kit's own tables at its ss
and ff corners follow the older discrete models of ``libs.tech/ngspice``, and
the two sets differ most at those corners, so a study measures both sets
against the kit at the shipped corners next to the targets. ``--models
discrete`` selects the discrete set. Its decks differ from those of the
combined set in the ``.lib`` line alone, and the cache key holds the contents of
every model file a deck loads, so the two sets never share a cache entry. A
library of the discrete set, or of plain netlists, names them in its
``comment``, and ``twin-margin merge`` refuses to write it into ``lib/``.

``--kit-criterion`` searches every constraint point at the kit's own criterion
as well. The kit's ``violation_delay_degrade_pct`` is read from the constraint
groups of the shipped cell, which must all state one value (10 in both kits).
After the pushout at the written fraction, a second pushout search runs between
the pass-fail offset and ``L`` over the runs already made, so the second
criterion costs only its own pushout steps. A seeded point runs its pass-fail
offset once for the bracket. ``twin-margin liberty --criterion kit`` and
``twin-margin merge --criterion kit`` write a library of those offsets, whose
groups state the kit's percentage, into ``kit-criterion/`` of the build folder.

.. list-table:: Study commands
   :header-rows: 1
   :widths: 40 60

   * - command
     - action
   * - ``make study``
     - characterises the released cells of both kits at the studied corners
       with each model set into ``build/study/MODELS/``, writes a library of
       each criterion, and runs ``signoff run signoff/study_KIT.toml --only
       reference`` on each. A corner past the bound is a finding of the study,
       so signoff's exit status is not taken there
   * - ``make plain``
     - characterises dfxtp_1 of hd from the kit SPICE at tt_025C_1v80 into
       ``build/study/plain/`` and runs signoff's liberty, reference and arcs
       checks on it with no parasitics
   * - ``python3 -m twin_margin.kitcompare bias``
     - reads signoff's ``models/reference.CORNER.csv`` of every studied corner
       and writes the median signed error of each table type to
       ``twin_margin/bias.json``
   * - ``python3 -m twin_margin.kitcompare tables``, ``constraints``
     - write the comparison tables of the validation, the second with the
       setup and hold medians of both criteria and every arc whose
       kit-criterion median lies past 10 %
   * - ``python3 -m twin_margin.temperature``
     - searches setup and hold and runs clock-to-Q at the smallest and largest
       slews of a cell over several corners and both model sets, and reads the
       kit's own values at its shipped corners
   * - ``python3 -m twin_margin.figures``
     - draws the pictures of the validation from those files

The studied corners are hd ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95,
ff_100C_1v95, tt_100C_1v80 and tt_025C_1v80, and hdll ss_n40C_1v44,
ff_100C_1v95 and tt_025C_1v80. None of them but tt_025C_1v80 has a constraint
step study, so the study runs every corner at 25 ps, the finest step that a
study accepted. An error is the project's value minus the kit's, in percent of
the kit's, over every entry of signoff's comparison, so a negative bias means
that the project's tables are faster or smaller than the kit's.

The comment of every library of a target corner, and its report, give the bias
of the kit's nearest shipped corners for the combined models (``twin_margin/bias.json``):
the studied corners of the same process at the supply nearest the target's
(ss_n40C_1v60 and ss_100C_1v60 for hd ss_n55C_1v60, ss_n40C_1v44 for hdll). Both
also give the spread of the two model sets at the target corner itself, for
setup, hold and clock-to-Q at the smallest and largest slews, from ``python3 -m
twin_margin.temperature`` (``twin_margin/models_KIT.json``, dfxtp_1 for hd and
dfrtp_4 for hdll). The comment gives the least and greatest difference of each
figure, the report every figure. A target corner with no studied corner of its
process, or with no spread, stops the writer by name. The three files are
sources of the libraries, so a new study makes the release stale.

Not yet built
-------------

The parts below are not yet built, and each stands on ``signoff/pending``:
sdfrtp_1 of both kits and dfrtn_1 of hd at ss_150C_1v60, the split
clock-to-Q and clear groups of hdll, the remaining target corners, timed paths,
Yosys mapping, SDF and SPEF, recovery and removal, Monte Carlo, and the twins
page.
