import json
from types import SimpleNamespace

import pytest

from twin_margin import CharacterisationError, cells, kits, tables

CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "BUILD", tmp_path)
    return tmp_path


@pytest.fixture(scope="module")
def described():
    kit = kits.kit("hd")
    description = cells.read(kit, CORNER, CELL)
    header = kits.header_attributes(kits.read_library(kit, CORNER, CELL))
    return description, header


def figures(clock_transition, load):
    """Unequal figures at every point, so that a row out of place shows."""
    base = clock_transition * 1e3 + load * 1e15
    return {"cell_rise": base, "cell_fall": 2 * base, "rise_transition": 3 * base,
            "fall_transition": 4 * base}


def fake_delay(simulator, bench, output, clock_transition, load, thresholds, pin=None,
               levels=None):
    return figures(clock_transition, load)


def fake_async(simulator, deck_text, vectors, measurement):
    low = "pwl(0 0 " in deck_text
    value = 1e-10 * (1 + len(deck_text) % 97) + (0 if low else 1e-12)
    return {"cell_fall": value, "fall_transition": 2 * value}


RUN = "4242-1"


def write_rows(build, name, rows, table, run=RUN):
    folder = tables.results_dir("hd", CORNER, CELL)
    folder.mkdir(parents=True, exist_ok=True)
    for row, data in rows.items():
        (folder / f"{name}.row{row}.json").write_text(
            json.dumps({"commit": "c", **data, "run": run}))
    return folder


def test_rows_joined_equal_the_whole_delay_table(build, described, monkeypatch):
    description, header = described
    monkeypatch.setattr(tables, "delay_point", fake_delay)
    whole = tables.delay_table(None, None, description, header, ("delay", "Q"))
    count = tables.row_count(description, ("delay", "Q"))
    # rows written in reverse order, so that the join orders them by index and not by file
    parts = {row: tables.delay_table(None, None, description, header, ("delay", "Q"), [row])
             for row in reversed(range(count))}
    folder = write_rows(build, "delay_Q", parts, whole)

    assert tables.join_rows("hd", CELL, CORNER, "delay_Q", count, RUN) is None
    joined = json.loads((folder / "delay_Q.json").read_text())
    assert joined == {"commit": "c", **whole}
    assert sorted(path.name for path in folder.iterdir()) == ["delay_Q.json"]


def test_rows_joined_equal_the_whole_asynchronous_table(build, described, monkeypatch):
    description, header = described
    monkeypatch.setattr(tables.ngspice, "measure", fake_async)
    bench, _ = tables.bench_for("hd", CELL, CORNER, "extracted", description)
    pin = next(iter(description.async_tables))
    task = ("async", pin, description.async_tables[pin]["kind"])
    whole = tables.async_table(None, bench, description, header, task)
    count = tables.row_count(description, task)
    parts = {row: tables.async_table(None, bench, description, header, task, [row])
             for row in range(count)}
    folder = write_rows(build, tables.task_name(task), parts, whole)

    assert tables.join_rows("hd", CELL, CORNER, tables.task_name(task), count, RUN) is None
    joined = json.loads((folder / f"{tables.task_name(task)}.json").read_text())
    assert joined == {"commit": "c", **whole}
    assert not {"clock_state", "cell_fall", "fall_transition"} & set(joined)
    for state in ("low", "high"):
        assert len(joined["clock_figures"][state]["cell_fall"]) == count


# figures shaped like hdll dfrtp_4 RESET_B at tt: the delays of the two clock states cross
# near the slowest transition while the transition of the clock high lies 20 ps above
def shaped_deck(bench, pin, kind, transition, load, state, levels=None):
    return SimpleNamespace(text=(state, transition / 1e-9, load / 1e-12), vectors=None)


def shaped_measure(simulator, deck_text, vectors, measurement):
    state, transition, load = deck_text
    if state == "low":
        delay = 0.200 + 0.100 * transition + 4.0 * load
        slew = 0.050 + 0.005 * transition + 4.0 * load
    else:
        delay = 0.210 + 0.090 * transition + 4.0 * load
        slew = 0.070 + 0.005 * transition + 4.0 * load
    return {"cell_fall": delay * 1e-9, "fall_transition": slew * 1e-9}


@pytest.fixture
def shaped(build, described, monkeypatch):
    description, header = described
    monkeypatch.setattr(tables.decks, "asynchronous_deck", shaped_deck)
    monkeypatch.setattr(tables.ngspice, "measure", shaped_measure)
    task = ("async", "RESET_B", "clear")
    count = tables.row_count(description, task)
    parts = {row: tables.async_table(None, None, description, header, task, [row])
             for row in range(count)}
    return write_rows(build, "clear_RESET_B", parts, None), count


def test_each_clock_state_keeps_its_own_tables(shaped):
    folder, count = shaped
    assert tables.join_rows("hd", CELL, CORNER, "clear_RESET_B", count, RUN) is None
    joined = json.loads((folder / "clear_RESET_B.json").read_text())
    assert not {"clock_state", "cell_fall", "fall_transition"} & set(joined)
    figures = joined["clock_figures"]

    # the delays cross near the slowest transition, and no written table steps between states
    assert figures["low"]["cell_fall"][-1][0] > figures["high"]["cell_fall"][-1][0]
    assert figures["low"]["cell_fall"][-2][0] < figures["high"]["cell_fall"][-2][0]
    for state in ("low", "high"):
        for name in ("cell_fall", "fall_transition"):
            for column in range(len(joined["index_2"])):
                values = [row[column] for row in figures[state][name]]
                assert values == sorted(values)
    transition, load = joined["index_1"][-1], joined["index_2"][0]
    assert figures["high"]["fall_transition"][-1][0] == pytest.approx(
        0.070 + 0.005 * transition + 4.0 * load)
    assert figures["low"]["fall_transition"][-1][0] == pytest.approx(
        0.050 + 0.005 * transition + 4.0 * load)


def test_a_row_without_a_clock_state_fails_the_join(shaped):
    folder, count = shaped
    path = folder / "clear_RESET_B.row3.json"
    data = json.loads(path.read_text())
    del data["clock_figures"]["high"]
    path.write_text(json.dumps(data))

    failure = tables.join_rows("hd", CELL, CORNER, "clear_RESET_B", count, RUN)
    assert "the rows do not join (row 3 holds other clock_figures than row 0)" in failure
    assert not (folder / "clear_RESET_B.json").exists()


@pytest.mark.parametrize("value", [None, "0.3", float("nan")])
def test_a_garbled_figure_in_a_row_fails_the_join(shaped, value):
    folder, count = shaped
    path = folder / "clear_RESET_B.row5.json"
    data = json.loads(path.read_text())
    data["clock_figures"]["low"]["fall_transition"][0][2] = value
    path.write_text(json.dumps(data))

    failure = tables.join_rows("hd", CELL, CORNER, "clear_RESET_B", count, RUN)
    assert f"clock low: fall_transition holds {value!r}" in failure
    assert not (folder / "clear_RESET_B.json").exists()


def rows_of(described, monkeypatch, count=3):
    description, header = described
    monkeypatch.setattr(tables, "delay_point", fake_delay)
    return {row: tables.delay_table(None, None, description, header, ("delay", "Q"), [row])
            for row in range(count)}


def test_a_missing_row_fails_the_table_by_name(build, described, monkeypatch):
    parts = rows_of(described, monkeypatch)
    del parts[1]
    folder = write_rows(build, "delay_Q", parts, None)

    failure = tables.join_rows("hd", CELL, CORNER, "delay_Q", 3, RUN)
    assert "row 1 has no result" in failure and "delay_Q" in failure
    assert not (folder / "delay_Q.json").exists()
    assert "row 1" in (folder / "delay_Q.failed").read_text()
    assert not list(folder.glob("delay_Q.row*"))


def test_a_failed_row_fails_the_table_with_its_note(build, described, monkeypatch):
    parts = rows_of(described, monkeypatch)
    del parts[2]
    folder = write_rows(build, "delay_Q", parts, None)
    (folder / "delay_Q.row2.failed").write_text("Q did not rise after the clock edge\n")

    failure = tables.join_rows("hd", CELL, CORNER, "delay_Q", 3, RUN)
    assert "row 2: Q did not rise" in failure
    assert not (folder / "delay_Q.json").exists()


def test_a_garbled_row_fails(build, described, monkeypatch):
    parts = rows_of(described, monkeypatch)
    folder = write_rows(build, "delay_Q", parts, None)
    (folder / "delay_Q.row0.json").write_text('{"rows": [0], "cell_rise": [[1.0, ')

    assert "row 0 cannot be read" in tables.join_rows("hd", CELL, CORNER, "delay_Q", 3, RUN)
    assert not (folder / "delay_Q.json").exists()


@pytest.mark.parametrize("text", ["[0, 1]", "12", '"row"', "null"])
def test_a_row_that_is_not_an_object_fails(build, described, monkeypatch, text):
    parts = rows_of(described, monkeypatch)
    folder = write_rows(build, "delay_Q", parts, None)
    (folder / "delay_Q.row1.json").write_text(text)

    assert "row 1 cannot be read" in tables.join_rows("hd", CELL, CORNER, "delay_Q", 3, RUN)
    assert not (folder / "delay_Q.json").exists()


def test_a_row_under_another_name_fails(build, described, monkeypatch):
    parts = rows_of(described, monkeypatch)
    parts[0], parts[1] = parts[1], parts[0]
    write_rows(build, "delay_Q", parts, None)

    assert "holds rows [1]" in tables.join_rows("hd", CELL, CORNER, "delay_Q", 3, RUN)


def test_a_row_of_another_run_fails(build, described, monkeypatch):
    parts = rows_of(described, monkeypatch)
    parts[2] = {**parts[2], "index_2": parts[2]["index_2"][:-1]}
    write_rows(build, "delay_Q", parts, None)

    assert "row 2 was made by another run" in tables.join_rows("hd", CELL, CORNER, "delay_Q", 3, RUN)


def test_a_row_outside_the_table_is_refused(described, monkeypatch):
    description, header = described
    monkeypatch.setattr(tables, "delay_point", fake_delay)
    count = tables.row_count(description, ("delay", "Q"))
    with pytest.raises(CharacterisationError, match="outside a table"):
        tables.delay_table(None, None, description, header, ("delay", "Q"), [count])


def test_clear_rows_removes_the_earlier_table_and_rows(build):
    folder = tables.results_dir("hd", CORNER, CELL)
    folder.mkdir(parents=True)
    for name in ("delay_Q.json", "delay_Q.failed", "delay_Q.row3.json", "delay_Q.row1.failed",
                 "setup_D_rise.json"):
        (folder / name).write_text("{}")

    tables.clear_rows("hd", CELL, CORNER, "delay_Q")
    assert sorted(path.name for path in folder.iterdir()) == ["setup_D_rise.json"]


def test_a_row_left_by_another_run_fails(build, described, monkeypatch):
    parts = rows_of(described, monkeypatch)
    folder = write_rows(build, "delay_Q", {0: parts[0], 2: parts[2]}, None)
    write_rows(build, "delay_Q", {1: parts[1]}, None, run="4242-0")

    failure = tables.join_rows("hd", CELL, CORNER, "delay_Q", 3, RUN)
    assert "row 1 cannot be read (it was written by run 4242-0" in failure
    assert not (folder / "delay_Q.json").exists()
