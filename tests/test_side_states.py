import pytest

from twin_margin import CharacterisationError, cells, corners, kits, refine, tables

SCAN = "sky130_fd_sc_hd__sdfrtp_1"
FIRST, SECOND = "!D&SCD", "D&!SCD"


@pytest.fixture(scope="module")
def scan():
    return cells.read(kits.kit("hd"), corners.REFERENCE, SCAN)


def entry(x, y, value):
    return {"clock_transition": x, "data_transition": y, "pass_fail": value - 0.01,
            "pushout": value, "nominal": 0.3, "pushout_clock_to_q": 0.315, "lead": 3.0,
            "estimate": 0.3, "simulations": 12}


def faked(monkeypatch, values):
    """Searches whose pushout is values[state](x, y), recording each call."""
    calls = []

    def steps(simulator, bench, arc, fraction, nominals, kit_fraction=None):
        def search(x, y, pass_fail=None, pushout=None, width=None, pushout_width=None):
            calls.append((arc.state.name, x, y))
            return entry(x, y, values[arc.state.name](x, y))
        return refine.Steps(search, None, None)

    def refined(steps, index_1, index_2, **_):
        axis_1 = sorted(index_1 + [(index_1[0] + index_1[1]) / 2])
        points = {(x, y): steps.search(x, y) for x in axis_1 for y in index_2}
        return refine.Refined(axis_1, list(index_2), points)

    monkeypatch.setattr(tables, "steps", steps)
    monkeypatch.setattr(tables.refine, "refine", refined)
    return calls


def test_pick_takes_the_greater_at_every_point_in_both_orders():
    assert tables.pick({"a": [2, 3, 4, 5], "b": [1, 2, 3, 4]}) == "a"
    assert tables.pick({"a": [1, 2, 3, 4], "b": [2, 3, 4, 5]}) == "b"


@pytest.mark.parametrize("values", [{"a": [2, 3, 4, 5], "b": [1, 3, 3, 4]},
                                    {"a": [2, 3, 4, 1], "b": [1, 2, 3, 4]}])
def test_pick_with_a_tie_or_a_crossing_keeps_both(values):
    assert tables.pick(values) is None


def test_worse_keeps_the_greater_pushout_in_both_orders_and_the_first_on_a_tie():
    low, high = {"pushout": 0.1, "state": "x"}, {"pushout": 0.2, "state": "y"}
    assert tables.worse(low, high) is high
    assert tables.worse(high, low) is high
    assert tables.worse(dict(low), low)["state"] == "x"


def test_state_greater_at_the_four_corners_is_searched_alone(scan, monkeypatch):
    calls = faked(monkeypatch, {FIRST: lambda x, y: 0.3 + x, SECOND: lambda x, y: 0.2 + x})
    data = tables.constraint_table(None, None, scan, "hd", ("constraint", "setup", "SCE", "rise"),
                                   0.05)
    index_1, index_2 = scan.constraint_axes("SCE", "setup")
    assert data["side_states"]["alone"] == FIRST
    assert [call for call in calls if call[0] == SECOND] == [
        (SECOND, x, y) for x, y in tables.corner_points(index_1, index_2)]
    assert {point["state"] for point in data["points"]} == {FIRST}
    assert len(data["points"]) == len(index_1) * len(index_2)


def test_states_that_cross_are_both_searched_and_the_greater_kept(scan, monkeypatch):
    faked(monkeypatch, {FIRST: lambda x, y: 0.3 + y, SECOND: lambda x, y: 0.3 + 2 * x - y})
    data = tables.constraint_table(None, None, scan, "hd", ("constraint", "setup", "SCE", "rise"),
                                   0.05)
    assert data["side_states"]["alone"] is None
    for point in data["points"]:
        x, y = point["clock_transition"], point["data_transition"]
        first, second = 0.3 + y, 0.3 + 2 * x - y
        assert point["pushout"] == pytest.approx(max(first, second))
        assert point["state"] == (SECOND if second > first else FIRST)


def test_refinement_follows_one_state_and_searches_the_other_at_every_point(scan, monkeypatch):
    calls = faked(monkeypatch, {FIRST: lambda x, y: 0.3 + y, SECOND: lambda x, y: 0.3 + 2 * x - y})
    data = tables.constraint_table(None, None, scan, "hd", ("constraint", "hold", "SCE", "fall"),
                                   0.05, mode="refine")
    lead = data["side_states"]["refined_in"]
    other = SECOND if lead == FIRST else FIRST
    written = [(p["clock_transition"], p["data_transition"]) for p in data["points"]]
    assert len(written) == len(data["index_1"]) * len(data["index_2"])
    assert set(written) <= {(x, y) for name, x, y in calls if name == other}
    assert [p["state"] for p in data["seed"]["points"]] == [p["state"] for p in data["points"]]


def test_one_state_pin_writes_no_state(monkeypatch):
    plain = cells.read(kits.kit("hd"), corners.REFERENCE, "sky130_fd_sc_hd__dfxtp_1")
    faked(monkeypatch, {"none": lambda x, y: 0.1 + x})
    data = tables.constraint_table(None, None, plain, "hd", ("constraint", "setup", "D", "rise"),
                                   0.05)
    assert "side_states" not in data
    assert all("state" not in point for point in data["points"])


def test_seed_of_an_unknown_state_fails_by_name(scan):
    with pytest.raises(CharacterisationError, match=r"SCE has no side state 'SCE&D'"):
        tables.state_of(scan, "SCE", "SCE&D")


def test_seed_with_a_garbled_state_fails():
    seed = {"index_1": [0.01, 1.5], "index_2": [0.01, 1.5], "points": [
        {"clock_transition": x, "data_transition": y, "pass_fail": 0.1, "pushout": 0.2,
         "nominal": 0.3, "state": 7} for x in (0.01, 1.5) for y in (0.01, 1.5)]}
    with pytest.raises(CharacterisationError, match="seed is garbled"):
        tables.check_seed(seed, [0.01, 1.5], [0.01, 1.5])


def test_held_levels_of_each_arc(scan):
    assert tables.side_state_fields(scan, "D") == {
        "side_state": {"RESET_B": 1, "SCE": 0}, "when": "RESET_B&!SCE",
        "sdf_cond": "RESET_B == 1'b1 && SCE == 1'b0"}
    assert tables.side_state_fields(scan, "SCE")["when"] == "RESET_B"
    assert tables.side_state_fields(scan)["when"] == "RESET_B"


def test_a_seeded_table_is_refined_from_its_axes_and_only_new_points_search_both_states(
        scan, monkeypatch):
    values = {FIRST: lambda x, y: 0.3 + y, SECOND: lambda x, y: 0.3 + 2 * x - y}
    calls = faked(monkeypatch, values)
    confirmed = []

    def confirm(simulator, bench, arc, fraction, seed, kit_fraction=None, nominals=None):
        point = seed["points"][0]
        confirmed.append((arc.state.name, point["clock_transition"], point["data_transition"]))
        return [entry(point["clock_transition"], point["data_transition"], point["pushout"])]

    monkeypatch.setattr(tables, "confirm", confirm)
    monkeypatch.setattr(tables, "Nominals", lambda *args, **keywords: None)
    index_1, index_2 = scan.constraint_axes("SCE", "hold")
    # the committed grid holds each point in the state whose pushout is the greater there
    seed = {"index_1": index_1, "index_2": index_2, "points": []}
    for x in index_1:
        for y in index_2:
            name = max(values, key=lambda state: values[state](x, y))
            seed["points"].append({**entry(x, y, values[name](x, y)), "state": name})

    data = tables.constraint_table(None, None, scan, "hd", ("constraint", "hold", "SCE", "fall"),
                                   0.05, mode="refine", seed=seed)

    lead = data["side_states"]["refined_in"]
    # every committed point is searched again in its own state, around its own offsets
    assert sorted(confirmed) == sorted((point["state"], point["clock_transition"],
                                        point["data_transition"]) for point in seed["points"])
    # the lead is searched in full where the other state held the committed point
    held_by_other = {(p["clock_transition"], p["data_transition"]) for p in seed["points"]
                     if p["state"] != lead}
    assert {(x, y) for name, x, y in calls if name == lead and (x, y) in
            {(p["clock_transition"], p["data_transition"]) for p in seed["points"]}} >= \
        held_by_other
    # the other state is searched only at the new grid points
    new = {(x, y) for x in data["index_1"] for y in data["index_2"]} - {
        (p["clock_transition"], p["data_transition"]) for p in seed["points"]}
    other = SECOND if lead == FIRST else FIRST
    searched_other = {(x, y) for name, x, y in calls if name == other} - set(
        tables.corner_points(index_1, index_2))
    assert new and searched_other == new
    assert data["refined_from"]["index_1"] == index_1


def test_hdll_scan_cell_reads_its_own_group():
    hd = cells.read(kits.kit("hd"), corners.REFERENCE, SCAN)
    hdll = cells.read(kits.kit("hdll"), corners.REFERENCE, "sky130_fd_sc_hdll__sdfrtp_1")

    # the same side states and held levels as hd's, where the two groups agree
    for pin in ("D", "SCD", "SCE"):
        assert [state.name for state in hdll.pin_states(pin)] == \
            [state.name for state in hd.pin_states(pin)]
        assert tables.side_state_fields(hdll, pin) == tables.side_state_fields(hd, pin)
    # where they differ: hdll splits clock-to-Q into a group of each state of D, SCD and SCE,
    # and hd states no when, so neither copies one shipped when
    assert hd.shipped_conditions == {}
    assert len(hdll.shipped_conditions["Q", "rising_edge", "CLK"]) == 8
    assert "(!D&RESET_B&SCD&SCE)" in [when for when, _ in
                                      hdll.shipped_conditions["Q", "rising_edge", "CLK"]]
    assert hdll.shipped_condition("Q", "rising_edge", "CLK") is None
    assert tables.side_state_fields(hdll)["when"] == "RESET_B"
