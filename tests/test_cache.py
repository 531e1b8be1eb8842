import hashlib
import json
import logging
import multiprocessing
import re
import shutil
from types import SimpleNamespace

import pytest

from twin_margin import CharacterisationError, cache, cachecheck, decks, ngspice, tables
from twin_margin.cache import Cache
from twin_margin.ngspice import Simulator

CELL = "sky130_fd_sc_hd__dfxtp_1"
TT = "tt_025C_1v80"
TRANSITION = 10e-12
LOAD = 0.5e-15
VERSION = "ngspice-45"
THRESHOLDS = {"rise": (0.2, 0.8), "fall": (0.2, 0.8)}
STORES = 1000
SHARED = {"cell_rise": 2.7e-10, "cell_fall": 2.9e-10}
CHARGES = {"rise": 3.293e-15, "fall": 3.301e-15}
FAKE_DECK = "* nokit capacitance\nC1 a 0 1f\n.tran 1p 1n 0 1p\n.end\n"


@pytest.fixture(scope="module")
def bench():
    return tables.bench_for("hd", CELL, TT, "extracted")[0]


@pytest.fixture(scope="module")
def deck(bench):
    return decks.delay_deck(bench, "D", TRANSITION, LOAD).text


@pytest.fixture(scope="module")
def simulator():
    return Simulator("cache-test")


def edit_one_line(text, pattern, replacement):
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        edited = re.sub(pattern, replacement, line, count=1)
        if edited != line:
            lines[index] = edited
            return "".join(lines)
    raise AssertionError(f"no line matches {pattern}")


def changed_lines(before, after):
    first, second = before.splitlines(), after.splitlines()
    assert len(first) == len(second)
    return [(a, b) for a, b in zip(first, second) if a != b]


def entry_key(text):
    return hashlib.sha256(text.encode()).hexdigest()


def edit_one_digit(path, name):
    """Change the leading digit of one number of an entry's value, keeping valid JSON."""
    text = path.read_text()
    edited = re.sub(rf'("{name}": )(\d)', lambda match: match.group(1)
                    + str((int(match.group(2)) + 6) % 10 or 1), text, count=1)
    assert edited != text
    json.loads(edited)
    path.write_text(edited)


class FakeSimulator:
    """Counts runs and returns fixed charges, for the cache path of ngspice.measure."""

    def __init__(self, store):
        self.cache = store
        self.session = SimpleNamespace(version=VERSION)
        self.runs = 0

    def run(self, deck_text, vectors):
        self.runs += 1
        return dict(CHARGES)


def store_many(folder, worker, barrier):
    store = Cache(folder)
    shared = entry_key("shared")
    lost = 0
    barrier.wait(timeout=60)
    for index in range(STORES):
        store.store(shared, SHARED)
        store.store(entry_key(f"own {worker} {index}"), {"worker": worker, "index": index})
        if store.lookup(shared) != SHARED:
            lost += 1
    return lost


# key inputs

def test_same_inputs_give_the_same_key(deck):
    assert cache.key(deck, VERSION) == cache.key(str(deck), VERSION)
    assert re.fullmatch(r"[0-9a-f]{64}", cache.key(deck, VERSION))


def test_temperature_line_changes_the_key(deck):
    warmer = edit_one_line(deck, r"^\.temp 25$", ".temp 26")

    assert changed_lines(deck, warmer) == [(".temp 25", ".temp 26")]
    assert cache.key(warmer, VERSION) != cache.key(deck, VERSION)


def test_device_length_changes_the_key(deck):
    longer = edit_one_line(deck, r"^(X\S+ .* l=)0\.15$", r"\g<1>0.3")

    changed = changed_lines(deck, longer)
    assert len(changed) == 1 and changed[0][1].endswith("l=0.3")
    assert cache.key(longer, VERSION) != cache.key(deck, VERSION)


def test_version_line_changes_the_key(deck):
    assert cache.key(deck, "ngspice-46") != cache.key(deck, VERSION)


def test_model_file_contents_change_the_key(deck, tmp_path):
    originals = cache.model_files(deck)
    top = originals[0].parent
    copies = []
    for path in originals:
        copy = tmp_path / path.relative_to(top)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, copy)
        copies.append(copy)

    assert cache.key(deck, VERSION, files=copies) == cache.key(deck, VERSION)

    data = bytearray(copies[1].read_bytes())
    position = re.search(rb"[0-8]", data).start()
    data[position] += 1
    copies[1].write_bytes(bytes(data))

    assert cache.key(deck, VERSION, files=copies) != cache.key(deck, VERSION)


# model files

def test_model_files_of_a_real_deck(deck):
    files = cache.model_files(deck)

    assert files[0] == decks.models_path()
    assert len(files) > 100
    assert len(set(files)) == len(files)


def test_missing_library_is_named(tmp_path):
    deck = f'* nokit\n.lib "{tmp_path}/nokit.lib.spice" tt\n.end\n'

    with pytest.raises(CharacterisationError, match="nokit.lib.spice"):
        cache.model_files(deck)
    with pytest.raises(CharacterisationError, match="nokit.lib.spice"):
        cache.key(deck, VERSION)


def test_missing_included_file_is_named(tmp_path):
    library = tmp_path / "top.lib.spice"
    library.write_text(".lib tt\n.include \"missing_parameters.spice\"\n.endl tt\n")
    deck = f'* nokit\n.lib "{library}" tt\n.end\n'

    with pytest.raises(CharacterisationError, match="missing_parameters.spice"):
        cache.model_files(deck)


# entries

def test_stored_entry_is_served(tmp_path):
    store = Cache(tmp_path)
    first = entry_key("first")

    assert store.lookup(first) is None
    store.store(first, SHARED)

    assert store.lookup(first) == SHARED
    assert (store.hits, store.misses) == (1, 1)


@pytest.mark.parametrize("content", [
    "{\"key\": ",
    "",
    json.dumps({"key": entry_key("another"), "value": SHARED}),
    json.dumps({"key": entry_key("garbled")}),
])
def test_garbled_entry_is_a_miss_and_is_written_again(tmp_path, content):
    store = Cache(tmp_path)
    garbled = entry_key("garbled")
    store.path(garbled).parent.mkdir(parents=True)
    store.path(garbled).write_text(content)

    assert store.lookup(garbled) is None
    assert store.misses == 1

    store.store(garbled, SHARED)
    assert store.lookup(garbled) == SHARED


def test_one_digit_edited_in_a_value_is_a_named_miss(tmp_path, caplog):
    store = Cache(tmp_path)
    garbled = entry_key("capacitance")
    store.store(garbled, CHARGES)
    edit_one_digit(store.path(garbled), "rise")

    with caplog.at_level(logging.WARNING, logger="twin_margin.cache"):
        assert store.lookup(garbled) is None

    assert (store.hits, store.misses, store.garbled) == (0, 1, 1)
    assert str(store.path(garbled)) in caplog.text
    assert "does not match its digest" in caplog.text


def test_entry_without_a_digest_is_a_named_miss(tmp_path, caplog):
    store = Cache(tmp_path)
    old = entry_key("old")
    store.path(old).parent.mkdir(parents=True)
    store.path(old).write_text(json.dumps({"key": old, "value": CHARGES}))

    with caplog.at_level(logging.WARNING, logger="twin_margin.cache"):
        assert store.lookup(old) is None

    assert store.garbled == 1
    assert str(store.path(old)) in caplog.text and "no digest" in caplog.text


def test_unreadable_entry_is_a_named_miss(tmp_path, caplog):
    store = Cache(tmp_path)
    broken = entry_key("broken")
    store.path(broken).parent.mkdir(parents=True)
    store.path(broken).write_bytes(b"{\"key\": \xff")

    with caplog.at_level(logging.WARNING, logger="twin_margin.cache"):
        assert store.lookup(broken) is None

    assert store.garbled == 1
    assert str(store.path(broken)) in caplog.text and "unreadable JSON" in caplog.text


def test_absent_entry_is_a_plain_miss(tmp_path, caplog):
    store = Cache(tmp_path)

    with caplog.at_level(logging.WARNING, logger="twin_margin.cache"):
        assert store.lookup(entry_key("absent")) is None

    assert (store.misses, store.garbled) == (1, 0)
    assert not caplog.text


def test_good_entry_hits(tmp_path):
    store = Cache(tmp_path)
    good = entry_key("good")
    store.store(good, CHARGES)

    assert store.lookup(good) == CHARGES
    assert (store.hits, store.misses, store.garbled) == (1, 0, 0)


def test_digest_covers_the_value_as_returned(tmp_path):
    store = Cache(tmp_path)
    shaped = entry_key("shaped")
    store.store(shaped, {"pass_fail": (1.5e-10, 2), "pins": {"D": {"rise": 1e-3}}})

    returned = store.lookup(shaped)
    entry = json.loads(store.path(shaped).read_text())

    assert returned == {"pass_fail": [1.5e-10, 2], "pins": {"D": {"rise": 1e-3}}}
    assert entry["digest"] == cache.value_digest(returned)
    assert entry["digest"] == hashlib.sha256(
        b'{"pass_fail":[1.5e-10,2],"pins":{"D":{"rise":0.001}}}').hexdigest()


def test_garbled_entry_is_simulated_again_not_served(tmp_path):
    simulator = FakeSimulator(Cache(tmp_path))

    def measurement(data):
        return data

    assert ngspice.measure(simulator, FAKE_DECK, ["i(v1)"], measurement) == CHARGES
    path = simulator.cache.path(cache.key(FAKE_DECK, VERSION))
    edit_one_digit(path, "rise")

    assert ngspice.measure(simulator, FAKE_DECK, ["i(v1)"], measurement) == CHARGES
    assert simulator.runs == 2
    assert simulator.cache.garbled == 1

    assert ngspice.measure(simulator, FAKE_DECK, ["i(v1)"], measurement) == CHARGES
    assert simulator.runs == 2
    assert json.loads(path.read_text())["value"] == CHARGES


def test_two_processes_lose_nothing(tmp_path):
    context = multiprocessing.get_context("spawn")
    with context.Manager() as manager, context.Pool(2) as pool:
        barrier = manager.Barrier(2)
        lost = pool.starmap(store_many, [(tmp_path, 0, barrier), (tmp_path, 1, barrier)])

    assert lost == [0, 0]
    store = Cache(tmp_path)
    assert store.lookup(entry_key("shared")) == SHARED
    for worker in (0, 1):
        for index in range(STORES):
            value = store.lookup(entry_key(f"own {worker} {index}"))
            assert value == {"worker": worker, "index": index}
    assert store.misses == 0
    assert not [path for path in tmp_path.rglob(".*")]
    assert len(list(tmp_path.rglob("*.json"))) == 2 * STORES + 1


# measurements through the cache

def test_measured_value_is_stored_once_and_served(simulator, bench, tmp_path):
    store = Cache(tmp_path)
    simulator.cache = store
    runs = simulator.runs

    first = tables.delay_point(simulator, bench, "Q", TRANSITION, LOAD, THRESHOLDS)
    assert simulator.runs == runs + 1
    second = tables.delay_point(simulator, bench, "Q", TRANSITION, LOAD, THRESHOLDS)
    assert simulator.runs == runs + 1
    assert second == first
    assert (store.hits, store.misses) == (1, 1)
    assert len(list(tmp_path.rglob("*.json"))) == 1

    simulator.cache = None
    third = tables.delay_point(simulator, bench, "Q", TRANSITION, LOAD, THRESHOLDS)
    assert simulator.runs == runs + 2
    assert third == pytest.approx(first, rel=1e-9)


def test_garbled_measurement_is_simulated_again(simulator, bench, tmp_path):
    store = Cache(tmp_path)
    simulator.cache = store
    first = tables.delay_point(simulator, bench, "Q", TRANSITION, LOAD, THRESHOLDS)
    runs = simulator.runs
    [path] = tmp_path.rglob("*.json")
    edit_one_digit(path, "cell_rise")

    second = tables.delay_point(simulator, bench, "Q", TRANSITION, LOAD, THRESHOLDS)

    assert simulator.runs == runs + 1
    assert second == first
    assert store.garbled == 1
    simulator.cache = None


# cache check

def test_same_step_takes_the_smaller_in_either_order():
    for steps in ((5e-12, 10e-12), (10e-12, 5e-12)):
        first, second = (SimpleNamespace(max_step=step) for step in steps)

        assert cachecheck.same_step(first, second) == 5e-12
        assert first.max_step == second.max_step == 5e-12


def test_check_decks_differ_only_in_temperature():
    warm, cold = cachecheck.benches()
    texts = [decks.delay_deck(bench, "D", cachecheck.CLOCK_TRANSITION, cachecheck.LOAD).text
             for bench in (warm, cold)]

    assert changed_lines(*texts) == [(".temp 25", ".temp -55")]


def figures(scale=1.0, **changes):
    values = {"cell_rise": 272e-12, "cell_fall": 287e-12, "rise_transition": 25.8e-12,
              "fall_transition": 18.5e-12}
    values = {name: value * scale for name, value in values.items()}
    values.update(changes)
    return values


@pytest.mark.parametrize("error, passed", [
    (0.0009, True), (-0.0009, True), (0.0011, False), (-0.0011, False)])
def test_compare_holds_cached_within_a_tenth_percent(error, passed):
    direct = figures(1.02)
    cached = dict(direct, cell_fall=direct["cell_fall"] * (1 + error))

    result, lines = cachecheck.compare(figures(), cached, direct)

    assert result is passed
    assert lines[-1] == ("CACHE CHECK PASS" if passed else "CACHE CHECK FAIL")
    assert len(lines) == 6


@pytest.mark.parametrize("move, passed", [(0.0011, True), (-0.0011, True), (0.0009, False),
                                          (-0.0009, False)])
def test_compare_needs_a_temperature_move(move, passed):
    direct = figures(1 + move)

    result, lines = cachecheck.compare(figures(), direct, direct)

    assert result is passed
    assert lines[-1] == ("CACHE CHECK PASS" if passed else "CACHE CHECK FAIL")


def test_compare_names_a_missing_figure():
    cached = figures(1.02)
    del cached["cell_fall"]

    with pytest.raises(CharacterisationError, match="-55 C cached run has no figure cell_fall"):
        cachecheck.compare(figures(), cached, figures(1.02))


@pytest.mark.parametrize("value", ["fast", None, float("nan"), -1e-12])
def test_compare_names_a_garbled_figure(value):
    with pytest.raises(CharacterisationError, match="25 C run figure rise_transition"):
        cachecheck.compare(figures(rise_transition=value), figures(1.02), figures(1.02))


def test_check_refuses_a_used_cache_folder(tmp_path):
    (tmp_path / "entry.json").write_text("{}")

    message = re.escape(f"cache folder {tmp_path} is not an empty folder")
    with pytest.raises(CharacterisationError, match=message):
        cachecheck.check(tmp_path)


def test_check_passes_on_the_circuit(simulator, tmp_path):
    passed, lines = cachecheck.check(tmp_path / "cache", simulator)

    assert passed, "\n".join(lines)
    assert "0 cache hits and 2 misses" in lines[0]
    assert lines[-1] == "CACHE CHECK PASS"


def test_check_fails_with_a_key_without_temperature(simulator, tmp_path, monkeypatch):
    original = cache.key

    def key_without_temperature(deck_text, version, files=None):
        kept = [line for line in deck_text.splitlines() if not line.startswith(".temp")]
        return original("\n".join(kept), version, files)

    monkeypatch.setattr(cache, "key", key_without_temperature)
    passed, lines = cachecheck.check(tmp_path / "cache", simulator)

    assert not passed
    assert "1 cache hits and 1 misses" in lines[0]
    assert lines[-1] == "CACHE CHECK FAIL"


def test_relative_cache_folder_is_taken_from_where_the_command_started(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "STARTED_IN", tmp_path)
    monkeypatch.setenv("TWIN_MARGIN_CACHE", "shared")
    worker = tmp_path / "run" / "worker-0"
    worker.mkdir(parents=True)
    monkeypatch.chdir(worker)
    assert Cache().folder == tmp_path / "shared"
    monkeypatch.setenv("TWIN_MARGIN_CACHE", str(tmp_path / "elsewhere"))
    assert Cache().folder == tmp_path / "elsewhere"


# model sets

def test_the_two_model_sets_never_share_an_entry(tmp_path):
    combined = tables.bench_for("hd", CELL, TT, "extracted")[0]
    discrete = tables.bench_for("hd", CELL, TT, "extracted", models="discrete")[0]
    texts = {bench.models: decks.delay_deck(bench, "D", TRANSITION, LOAD).text
             for bench in (combined, discrete)}

    # the decks differ in their library line alone
    assert changed_lines(texts["combined"], texts["discrete"]) == [
        (f'.lib "{decks.models_path("combined")}" tt', f'.lib "{decks.models_path("discrete")}" tt')]
    files = {models: cache.model_files(text) for models, text in texts.items()}
    assert not set(files["combined"]) & set(files["discrete"])

    # an entry stored for one set is a miss for the other
    store = Cache(tmp_path / "cache")
    store.store(cache.key(texts["combined"], VERSION), SHARED)
    assert store.lookup(cache.key(texts["discrete"], VERSION)) is None
    assert store.lookup(cache.key(texts["combined"], VERSION)) == SHARED


def test_unknown_model_set_is_refused():
    with pytest.raises(CharacterisationError, match="unknown device model set 'nokit'"):
        decks.models_path("nokit")


def test_side_states_of_one_arc_have_their_own_keys():
    bench, description = tables.bench_for("hd", "sky130_fd_sc_hd__sdfrtp_1", TT, "extracted")
    texts = [decks.constraint_deck(bench, "setup", "D", "rise", 1e-9, 1e-9, 3e-10, TRANSITION,
                                   TRANSITION, LOAD, state).text
             for state in description.pin_states("D")]
    assert [line for line in texts[0].splitlines() if line.startswith("vside_scd")] == [
        "vside_scd scd 0 0"]
    assert cache.key(texts[0], VERSION, []) != cache.key(texts[1], VERSION, [])
