# twin-margin

twin-margin re-characterises the flip-flops of sky130_fd_sc_hd and sky130_fd_sc_hdll with ngspice at
corners for which the kits ship no Liberty, such as -55 C and 150 C on a low supply, and writes
Liberty that OpenSTA and Yosys read. Both temperatures lie outside the -40 C to 125 C over which
the sky130 device models are qualified, so the models extrapolate there, and every library and
report written at such a corner says so. Every table value comes from the project's own ngspice
runs on the project's own Magic extraction of the kit layout. Setup and hold are searched by
bisection on the D-to-clock offset with both criteria (pass-fail and clock-to-Q pushout), and the
pushout value is written.

The documents under `doc/` are the characterisation method, the measured budget, the validation
of the planted faults and of the release, and the design review.

## Set up and run

On a fresh machine, from the project's root:

```
bash .ci/run
```

installs what the project uses (Debian and Python packages), runs the tests, builds the sample and
signs it off. Every later step runs after a step has failed, and CI fails at the end. It also fails
when a step has changed a committed file in `reports/` or `lib/`. The two commands underneath are:

| purpose | command |
| --- | --- |
| main job on the default sample (dfxtp_1 of hd at tt_025C_1v80 and ss_n55C_1v60) | `make sample` |
| tests, two at a time | `python3 -m pytest -q -n 2 tests` |

`make sample` writes `build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` and
`build/lib/sky130_fd_sc_hd__ss_n55C_1v60.lib`, and `make sample KIT=hdll` writes the hdll sample
(dfrtp_4 at tt_025C_1v80). Its constraint tables are searched again on the release's refined
axes from the committed seeds in `lib/seeds/`. Committed copies lie in `lib/sample/`.
`make unseen` searches setup and hold at one point between the grid points of every grid cell
and fails when a table misses by more than 3 ps. `make validate` re-simulates every written
pushout point in one batch ngspice run per table, and `make report` writes
`build/reports/KIT/CORNER.md` and `.csv` with both criteria of every constraint. The committed
reports in `reports/` are written by `make libs` alone, from the release's results.

`make libs` builds the release (dfxtp_1, dfrtp_4 and dfstp_2 of hd, dfrtp_4 and dfstp_2 of hdll,
at tt_025C_1v80, ss_n55C_1v60 and ss_150C_1v60, and the scan flops sdfrtp_1 of both kits and the
falling-edge flop dfrtn_1 of hd at tt_025C_1v80 and ss_n55C_1v60) into `lib/` with refined
constraint axes. A table that has a committed seed is refined again from the seed's axes, and
the others from the shipped axes. The build writes the seeds into `lib/seeds/`,
the reports, the unseen-point reports (`reports/KIT/CORNER.unseen.md`) and the pushout
re-simulation reports (`reports/KIT/CORNER.pushout.md`). It must run on a clean commit, which each
library names. Signoff judges the committed release on every landing through
`signoff/hd_release.toml` and `signoff/hdll_release.toml`. The measured times and the runs of
every refined table are in the budget (Budget, Refinement, The hot corner and Wall time), written from the build's
results by `python3 -m twin_margin.budget`. An arc whose full key stands on `signoff/pending` is left
out of the library that the build writes and named in its comment, and its table is judged again
from its result file in a section of the unseen-point report; CI fails when such a table now
passes, so that its row leaves the list. The unseen check records in the seeds where a table
missed, and the next build splits those cells. `python3 -m twin_margin.unseen` measures one
table at given points or on a lattice in one grid cell. `python3 -m twin_margin.direct` searches one
written table at given points on decks of its own, on one periodic clock, and signoff runs it
through `signoff/hd_release.toml` for hd dfxtp_1 setup_D_rise at ss_n55C_1v60 (Validation, Direct
search on one clock). `python3 -m twin_margin.cornercompare` puts the released corners side by side
(Validation, What the hot corner does).

`make study` characterises the released cells at the kits' own corners next to the targets
(hd ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95, tt_100C_1v80 and tt_025C_1v80, hdll
ss_n40C_1v44, ff_100C_1v95 and tt_025C_1v80) with both device model sets, into
`build/study/MODELS/`, and has signoff's reference check compare each library with the kit's
tables of the same corner (`signoff/study_hd.toml`, `signoff/study_hdll.toml`). `make plain` does
the same for dfxtp_1 of hd from the kit SPICE (`signoff/study_plain.toml`). Libraries of the
discrete models or of plain netlists are studies: `merge` refuses to write them into `lib/`.
The method (Device models at the kits' own corners) gives the commands that turn the study into
the tables of the validation.

A single arc is characterised with

```
twin-margin characterise --kit hd --cell dfxtp_1 --corner ss_n55C_1v60 --netlist extracted
```

followed by `twin-margin liberty` and `twin-margin merge` with the same kit, cells and corners.
`--models discrete` takes the discrete device models of `libs.tech/ngspice` instead of the
combined ones, and `--kit-criterion` searches each constraint point at the kit's own
`violation_delay_degrade_pct` as well, from the runs of the same search. `twin-margin liberty
--criterion kit` and `twin-margin merge --criterion kit` then write a second library from those
offsets into `build/lib/kit-criterion/`.
A corner's supply must lie within those of the kit's shipped corners (1.28 V to 1.95 V for hd,
1.44 V to 1.95 V for hdll), `--fraction` within (0, 0.5] and `--jobs` at 1 or more, or the command
stops with exit status 2 and names the value. A corner without a constraint step study (every
corner but tt_025C_1v80, ss_n55C_1v60 and ss_150C_1v60) needs `--constraint-step PS` in `characterise`,
`unseen` and `validate`. Scan flops are searched in the side states that their `next_state`
gives (Characterisation method, Side states); a cell with an input that no level holds, or whose
`next_state` names its own state (enable flops), is refused by name.

## Environment

| variable | use | default |
| --- | --- | --- |
| `PDK_ROOT` | the folder that holds `sky130A` and `sky130_fd_sc_hdll` | none, it must be set |
| `TWIN_MARGIN_BUILD` | build folder of netlists, results, fragments, libraries and run folders, inside or outside the project | `build` in the project |
| `TWIN_MARGIN_CACHE` | cache of simulation results (a relative path is taken from where the command starts) | `cache` in the build folder |

## Failed arcs and pending rows

A failed search, a failed join of a table's rows or a task that left no result fails its arc. The
arc is then left out of the library, and the library's `comment` names it (`Arcs left out:
CELL/ARC, ...`), in the fragment and in the merged library alike.

| command | exit status 1 when |
| --- | --- |
| `twin-margin characterise` | an arc failed |
| `twin-margin liberty`, `twin-margin merge` | an arc is left out of a library |
| `make libs` | any of its steps exits non-zero |

An arc whose full key stands on `signoff/pending` is excused, and the command prints it with its
pending row. A row of another cell, corner, kit or arc excuses nothing. A pending list that cannot
be read, or a garbled row, stops the command with exit status 2 and names the row. The keys that
the project reads are:

| key | excuses |
| --- | --- |
| `twin-margin:arc:KIT/CORNER/CELL/ARC` | a failed or left-out arc (`twin-margin:arc:hd/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/setup_D_rise`) |
| `twin-margin:stale:LIBRARY_FILE` | a committed library made before the last change to a source (`twin-margin:stale:sky130_fd_sc_hd__tt_025C_1v80.lib`) |

CI reads every `build/results/KIT/CORNER/CELL/ARC.failed` note as the key of its arc and fails on
each failed arc and each stale library that has no row.

## Tools

| tool | use |
| --- | --- |
| ngspice 45 with libngspice | every simulation, with the device models of `$PDK_ROOT/sky130A/libs.tech/combined` |
| Magic | extraction (C only) of the kit GDS, with the kit's magicrc |
| OpenSTA (`sta`) and Yosys | reading the written Liberty in the tests |
| `signoff` | the project's sign-off, configured in `signoff/*.toml` |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN`
means that everything that failed stands on `signoff/pending`, which CI prints.

## Python packages

| package | use |
| --- | --- |
| liberty-parser | reading the header and cell groups of the shipped Liberty |
| joblib | the worker pool (two workers by default, `--jobs`) |
| numpy | waveform arithmetic |
| matplotlib | the pictures of the validation |
| psutil | the resident-memory test |
| pytest | tests |
| pytest-xdist | running the tests on two workers (`-n 2`) |

Every package named in the specification was served, so no substitute is used. libngspice is bound
with ctypes from the standard library.
