# twin-margin

twin-margin re-characterises the flip-flops of sky130_fd_sc_hd and sky130_fd_sc_hdll with ngspice at
corners for which the kits ship no Liberty, such as -55 C and 150 C on a low supply, and writes
Liberty that OpenSTA and Yosys read. Every table value comes from the project's own ngspice runs on
the project's own Magic extraction of the kit layout. Setup and hold are searched by bisection on the
D-to-clock offset with both criteria (pass-fail and clock-to-Q pushout), and the pushout value is
written.

The method is described in `doc/method.rst`, the measured budget in `doc/budget.rst` and the design
review in `doc/design_review.rst`.

## Set up and run

On a fresh machine, from the project's root:

```
bash .ci/run
```

installs what the project uses (Debian and Python packages), runs the tests, builds the sample and
signs it off. The two commands underneath are:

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
`reports/KIT/CORNER.md` and `.csv` with both criteria of every constraint.

`make libs` builds the release (dfxtp_1 and dfrtp_4 of hd, dfrtp_4 of hdll, at tt_025C_1v80 and
ss_n55C_1v60) into `lib/` with refined constraint axes, searching a table that has a committed seed
again from it and refining the others, writes the seeds into `lib/seeds/`, and writes the reports, the unseen-point reports
(`reports/KIT/CORNER.unseen.md`) and the pushout re-simulation reports
(`reports/KIT/CORNER.pushout.md`). It must run on a clean commit, which each library names. Signoff judges the committed release on every landing
through `signoff/hd_release.toml` and `signoff/hdll_release.toml`. The measured times are in
`doc/budget.rst`.

A single arc is characterised with

```
twin-margin characterise --kit hd --cell dfxtp_1 --corner ss_n55C_1v60 --netlist extracted
```

followed by `twin-margin liberty` and `twin-margin merge` with the same kit, cells and corners.
A corner's supply must lie within those of the kit's shipped corners (1.28 V to 1.95 V for hd,
1.44 V to 1.95 V for hdll), `--fraction` within (0, 0.5] and `--jobs` at 1 or more, or the command
stops with exit status 2 and names the value. A corner without a constraint step study (every
corner but tt_025C_1v80 and ss_n55C_1v60) needs `--constraint-step PS` in `characterise`,
`unseen` and `validate`. Scan and enable flops are refused until they are built.

## Environment

| variable | use | default |
| --- | --- | --- |
| `PDK_ROOT` | the folder that holds `sky130A` and `sky130_fd_sc_hdll` | none, it must be set |
| `TWIN_MARGIN_BUILD` | build folder of netlists, results, fragments, libraries and run folders, inside or outside the project | `build` in the project |
| `TWIN_MARGIN_CACHE` | cache of simulation results, given as an absolute path | `cache` in the build folder |

## Tools

| tool | use |
| --- | --- |
| ngspice 45 with libngspice | every simulation; the device models of `$PDK_ROOT/sky130A/libs.tech/combined` |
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
| psutil | the resident-memory test |
| pytest | tests |
| pytest-xdist | running the tests on two workers (`-n 2`) |

Every package named in the specification was served, so no substitute is used. libngspice is bound
with ctypes from the standard library.
