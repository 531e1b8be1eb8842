import math
import re

import numpy as np
import pytest

from twin_margin import ROOT, CharacterisationError, direct, validate
from twin_margin.direct import Arc, Bench, Search, SearchFailed
from twin_margin.ngspice import RunFailed

CASES = ROOT / "tests" / "cases"
LIBRARY = CASES / "direct_library.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
NS = 1e-9
PS = 1e-12
VDD = 1.6
SETUP = 100e-12
BASE = 500e-12
PUSH = 60e-12
TAU = 20e-12
FRACTION = 0.05
# margin from the sampling instant at which clock-to-Q is (1 + f) times its base
PUSHED = TAU * math.log(PUSH / (FRACTION * BASE))
PWL = re.compile(r"^(vclock|vdata) \S+ 0 pwl\((.*)\)$", re.MULTILINE)
TRAN = re.compile(r"^\.tran \S+ (\S+)p ", re.MULTILINE)


def pairs(text):
    words = text.split()
    return [(float(time.rstrip("p")) * PS, float(volts))
            for time, volts in zip(words[::2], words[1::2])]


def crossing_times(points, direction):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - VDD / 2) * direction < 0 <= (v1 - VDD / 2) * direction and v0 != v1:
            found.append(t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0))
    return found


def level_at(points, time):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


class Flop:
    """An ideal flip-flop in place of ngspice. Each active edge samples D a setup time before
    it, and clock-to-Q grows as exp(-margin / tau) as D's nearest crossing nears that instant."""

    def __init__(self, edge="rising", ratio=1.0, settled=0, invert=False, loads=True,
                 moves=True, fails_at=None):
        self.edge = edge
        self.ratio = ratio
        self.settled = settled
        self.invert = invert
        self.loads = loads
        self.moves = moves
        self.fails_at = fails_at
        self.runs = 0

    def base(self, period):
        return BASE * self.ratio ** min(math.log2(period / direct.FIRST_PERIOD), self.settled)

    def run(self, text):
        self.runs += 1
        if self.fails_at == self.runs:
            raise RunFailed("timestep too small")
        sources = {name: pairs(values) for name, values in PWL.findall(text)}
        clock, data = sources["vclock"], sources["vdata"]
        stop = float(TRAN.search(text).group(1)) * PS
        direction = 1 if self.edge == "rising" else -1
        edges = crossing_times(clock, direction)
        switches = crossing_times(data, 1) + crossing_times(data, -1)
        period = edges[1] - edges[0]

        state = VDD if level_at(data, edges[0] - SETUP) < VDD / 2 else 0.0
        output = [(0.0, state)]
        for number, edge in enumerate(edges):
            if number == 0 and not self.loads or number == 1 and not self.moves:
                continue
            sample = edge - SETUP
            captured = VDD if level_at(data, sample) > VDD / 2 else 0.0
            if self.invert:
                captured = VDD - captured
            if captured == state:
                continue
            margin = min((abs(sample - switch) for switch in switches), default=math.inf)
            middle = edge + self.base(period) + PUSH * math.exp(-margin / TAU)
            output += [(middle - 10 * PS, state), (middle + 10 * PS, captured)]
            state = captured
        output.append((max(stop, output[-1][0]) + PS, state))

        grid = np.unique(np.concatenate([np.linspace(0.0, stop, 2001),
                                         [t for t, _ in clock + data + output if 0 <= t <= stop]]))
        return {"time": grid, "clk": level_at(clock, grid), "q": level_at(output, grid)}


def bench(edge="rising"):
    return Bench(CELL, ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], "CLK", edge, "D", "Q",
                 {"VGND": False, "VNB": False, "VPB": True, "VPWR": True}, {}, VDD,
                 CASES / "direct_header.spice", CASES / "direct_cell.spice", 12.5 * PS)


def search(flop, arc="setup_D_rise", edge="rising", **limits):
    return Search(flop, bench(edge), Arc.parse(arc), 0.01 * NS, 0.255 * NS, FRACTION, **limits)


# bisection on a known curve

def test_setup_pushout_of_a_known_curve_within_its_resolution():
    found = search(Flop()).run()

    assert found.period == direct.FIRST_PERIOD
    assert found.nominal == pytest.approx(BASE, abs=1e-15)
    assert abs(found.pass_fail - SETUP) <= direct.PASS_FAIL_RESOLUTION
    assert SETUP + PUSHED <= found.pushout <= SETUP + PUSHED + direct.PUSHOUT_RESOLUTION


def test_hold_pushout_of_a_known_curve_within_its_resolution():
    found = search(Flop(), "hold_D_fall").run()

    assert abs(found.pass_fail + SETUP) <= direct.PASS_FAIL_RESOLUTION
    assert -SETUP + PUSHED <= found.pushout <= -SETUP + PUSHED + direct.PUSHOUT_RESOLUTION


def test_falling_edge_flop_is_searched_on_its_falling_edges():
    found = search(Flop(edge="falling"), edge="falling").run()

    assert SETUP + PUSHED <= found.pushout <= SETUP + PUSHED + direct.PUSHOUT_RESOLUTION


# limits

def ratio_at(share_of_tolerance):
    """Growth of nominal clock-to-Q over one doubling that puts the difference at the given
    share of the flatness tolerance."""
    return 1 / (1 - share_of_tolerance * direct.FLATNESS)


def test_nominal_just_inside_the_flatness_tolerance_keeps_the_first_period():
    found = search(Flop(ratio=ratio_at(0.9999), settled=10)).run()

    assert found.period == direct.FIRST_PERIOD


def test_nominal_just_past_the_flatness_tolerance_fails_after_its_doublings():
    flop = Flop(ratio=ratio_at(1.0001), settled=10)

    with pytest.raises(SearchFailed, match="after 2 doublings"):
        search(flop).run()
    assert flop.runs == 4


def test_nominal_that_settles_at_the_last_doubling_takes_that_period():
    found = search(Flop(ratio=1.01, settled=2)).run()

    assert found.period == 4 * direct.FIRST_PERIOD


def test_nominal_that_settles_one_doubling_past_the_bound_fails():
    with pytest.raises(SearchFailed, match="still moves with the period"):
        search(Flop(ratio=1.01, settled=3)).run()


def test_run_bound_is_a_count():
    needed = search(Flop()).run().runs

    assert search(Flop(), bound=needed).run().runs == needed
    with pytest.raises(SearchFailed, match=f"bound of {needed - 1} runs"):
        search(Flop(), bound=needed - 1).run()


# failed runs

def test_nominal_without_a_transition_fails():
    with pytest.raises(SearchFailed, match="did not transition in the nominal run"):
        search(Flop(moves=False)).run()


def test_output_off_its_starting_rail_fails():
    with pytest.raises(SearchFailed, match="starting rail"):
        search(Flop(loads=False)).run()


def test_run_that_ngspice_cannot_finish_fails_the_search():
    with pytest.raises(SearchFailed, match="timestep too small"):
        search(Flop(fails_at=7)).run()


# senses and edges

@pytest.mark.parametrize("arc, first, measured, expect", [
    ("setup_D_rise", 0.0, VDD, 1),
    ("setup_D_fall", VDD, 0.0, -1),
    ("hold_D_rise", VDD, 0.0, -1),
    ("hold_D_fall", 0.0, VDD, 1),
])
def test_senses_give_the_expected_output_direction(arc, first, measured, expect):
    parsed = Arc.parse(arc)
    period = direct.FIRST_PERIOD
    offset = period / 4 if parsed.kind == "setup" else period / 8
    points = direct.data_points(bench(), parsed, period, offset, 0.425 * NS)

    assert parsed.expect == expect
    assert level_at(points, period / 2) == first
    assert level_at(points, 1.5 * period) == measured


def test_swapped_sense_is_caught():
    with pytest.raises(SearchFailed, match="starting rail"):
        search(Flop(invert=True)).run()


@pytest.mark.parametrize("flop_edge, bench_edge", [("falling", "rising"), ("rising", "falling")])
def test_swapped_edge_is_caught(flop_edge, bench_edge):
    # the flop loads on the bench's inactive edge, so Q moves while it should wait
    with pytest.raises(SearchFailed, match="starting rail"):
        search(Flop(edge=flop_edge), edge=bench_edge).run()


def test_hold_failing_end_leaves_data_at_its_first_level():
    period = direct.FIRST_PERIOD
    points = direct.data_points(bench(), Arc.parse("hold_D_rise"), period, -period / 2, 0.425 * NS)

    assert {volts for _, volts in points} == {VDD}


# table value

def test_table_value_off_the_grid_in_the_last_intervals():
    table = [table for table in validate.written_tables(LIBRARY, CELL)
             if table.arc == "setup_D_rise"][0]

    # clock 1.1 ns lies 0.6 of the way from 0.5 to 1.5, data 0.9 ns 2/3 from 0.3 to 1.2
    by_hand = (0.4 * (1 / 3) * 0.20 + 0.6 * (1 / 3) * 0.13
               + 0.4 * (2 / 3) * 0.29 + 0.6 * (2 / 3) * 0.17)
    assert by_hand == pytest.approx(0.198, abs=1e-12)
    assert direct.table_value(table, 1.1, 0.9) == pytest.approx(by_hand, abs=1e-12)


@pytest.mark.parametrize("clock, data", [(1.6, 0.3), (0.005, 0.3), (0.5, 1.3), (0.5, 0.001)])
def test_point_outside_the_axes_fails(clock, data):
    table = [table for table in validate.written_tables(LIBRARY, CELL)
             if table.arc == "setup_D_rise"][0]

    with pytest.raises(CharacterisationError, match="outside the table's axis"):
        direct.table_value(table, clock, data)


# command

@pytest.fixture
def outside_signoff(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)


def command(tmp_path, library=LIBRARY, arc="setup_D_rise", point="1.1:0.9", extra=()):
    return ["--library", str(library), "--cell", CELL, "--arc", arc, "--point", point,
            "--corner", "ss_n55C_1v60", "--header", str(CASES / "direct_header.spice"),
            "--netlist", str(CASES / "direct_cell.spice"), "--folder", str(tmp_path), *extra]


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_command_prints_direct_less_table(tmp_path, capsys, outside_signoff):
    flop = Flop()
    assert direct.main(command(tmp_path), engine=flop) == 0

    printed = figures(capsys.readouterr().out)
    assert printed["setup_D_rise_table_ps"] == pytest.approx(198.0, abs=1e-3)
    assert printed["setup_D_rise_error_ps"] == pytest.approx(
        printed["setup_D_rise_direct_ps"] - printed["setup_D_rise_table_ps"], abs=2e-4)
    # half the first period holds both full ramps, (1.1 + 0.9) / 0.6 ns
    assert printed["setup_D_rise_period_ns"] == pytest.approx(2 * 2.0 / 0.6, abs=1e-4)
    assert printed["setup_D_rise_runs"] == flop.runs


def test_command_reads_the_signoff_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_n55C_1v60")
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    monkeypatch.setenv("SIGNOFF_TEMP", "-55")
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "direct_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "direct_cell.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["--library", str(LIBRARY), "--cell", CELL, "--arc", "setup_D_rise",
                 "--point", "1.1:0.9"]

    assert direct.main(arguments, engine=Flop()) == 0
    assert "setup_D_rise_direct_ps" in figures(capsys.readouterr().out)


def test_library_of_another_temperature_fails(tmp_path, capsys, monkeypatch, outside_signoff):
    monkeypatch.setenv("SIGNOFF_TEMP", "150")

    assert direct.main(command(tmp_path), engine=Flop()) == 1
    assert "nom_temperature" in capsys.readouterr().err


@pytest.mark.parametrize("library, arc, point, message", [
    (CASES / "direct_missing.lib", "setup_D_rise", "1.1:0.9", "cannot read"),
    (LIBRARY, "hold_D_rise", "1.1:0.9", "has no hold_D_rise table"),
    (CASES / "direct_garbled.lib", "setup_D_rise", "1.1:0.9", "values are not numbers"),
    (LIBRARY, "setup_D_rise", "1.1:1.3", "outside the table's axis"),
])
def test_command_fails_before_simulating(tmp_path, capsys, outside_signoff, library, arc, point,
                                         message):
    flop = Flop()

    assert direct.main(command(tmp_path, library, arc, point), engine=flop) == 1
    assert message in capsys.readouterr().err
    assert flop.runs == 0


def test_command_fails_on_a_failed_search(tmp_path, capsys, outside_signoff):
    assert direct.main(command(tmp_path), engine=Flop(moves=False)) == 1
    captured = capsys.readouterr()
    assert "did not transition" in captured.err
    assert "_direct_ps" not in captured.out


def test_input_without_a_level_fails(tmp_path, capsys, outside_signoff):
    library = tmp_path / "scan.lib"
    library.write_text(LIBRARY.read_text().replace(
        '        pin ("Q") {', '        pin ("SCE") {\n            direction : "input";\n'
        '        }\n        pin ("Q") {'))
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} CLK D SCE VGND VNB VPB VPWR Q\n.ends\n")
    arguments = command(tmp_path, library) + ["--netlist", str(netlist)]

    assert direct.main(arguments, engine=Flop()) == 1
    assert "the input SCE has no level" in capsys.readouterr().err
    assert direct.main(arguments + ["--level", "SCE=0"], engine=Flop()) == 0


@pytest.mark.parametrize("ports, extra, message", [
    ("CLK D SE VGND VNB VPB VPWR Q", (), "SE is not a pin of the cell"),
    ("CLK D VGND VNB VPB VPWR Q", ("--level", "CLK=1"), "CLK is not an input that a level"),
    ("CLK D VGND VNB VPWR Q", (), "lacks VPB"),
])
def test_ports_and_levels_must_match_the_library(tmp_path, capsys, outside_signoff, ports, extra,
                                                message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} {ports}\n.ends\n")
    arguments = command(tmp_path, extra=extra) + ["--netlist", str(netlist)]

    assert direct.main(arguments, engine=Flop()) == 1
    assert message in capsys.readouterr().err


def test_subckt_ports_are_read_across_continuation_lines():
    text = (CASES / "direct_cell.spice").read_text()

    assert direct.subckt_ports(text, CELL) == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    with pytest.raises(CharacterisationError, match="no .subckt line"):
        direct.subckt_ports(text, "sky130_fd_sc_hd__dfrtp_4")
