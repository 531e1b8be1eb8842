import pytest

from twin_margin import CharacterisationError, decks, study

CELL = "sky130_fd_sc_hd__dfxtp_1"


def fake_job(kit, cell, corner, kind, sense, clock, data, settings):
    (step, options), = settings
    # the offsets move with the step and the options, so that a swapped row shows
    shift = step * (1 if options == decks.CONSTRAINT_OPTIONS else -1)
    return [{"step": step, "options": options, "pass_fail": -731e-12 + shift,
             "pushout": -497e-12 + 2 * shift, "simulations": 30, "seconds": 1.0, "retries": 0,
             "arc": f"{kind}_{sense}"}]


def test_reference_study_runs_every_setting_once_in_order(monkeypatch):
    monkeypatch.setattr(study, "constraint_step_job", fake_job)

    rows = study.reference_study("hd", CELL, "ss_150C_1v60", "hold_fall", 0.01, 1.5, jobs=1)

    assert [(row["step"], row["options"]) for row in rows] == list(study.REFERENCE_SETTINGS)
    assert {row["arc"] for row in rows} == {"hold_fall"}
    assert rows[-1]["step"] == study.REFERENCE_STEP / 2
    assert rows[-1]["pushout"] == pytest.approx(-497e-12 - study.REFERENCE_STEP)


@pytest.mark.parametrize("arc", ["hold", "hold_up", "clear_fall", ""])
def test_reference_study_refuses_a_garbled_arc(monkeypatch, arc):
    monkeypatch.setattr(study, "constraint_step_job", fake_job)
    with pytest.raises(CharacterisationError, match="is not setup_rise"):
        study.reference_study("hd", CELL, "ss_150C_1v60", arc, 0.01, 1.5, jobs=1)


def test_reference_command_prints_a_row_each(monkeypatch, capsys):
    monkeypatch.setattr(study, "constraint_step_job", fake_job)

    assert study.main(["reference", "--kit", "hd", "--cell", "dfxtp_1", "--corner",
                       "ss_150C_1v60", "--arc", "hold_fall", "--clock", "0.01", "--data", "1.5",
                       "--jobs", "1"]) == 0

    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + len(study.REFERENCE_SETTINGS)
    assert lines[2].startswith("12.5 'method=trap reltol=1e-6 trtol=1' -718.500 -472.000 30")


def test_reference_command_fails_on_a_wrong_kit(capsys):
    assert study.main(["reference", "--kit", "nokit", "--cell", "dfxtp_1", "--corner",
                       "ss_150C_1v60", "--arc", "hold_fall", "--clock", "0.01",
                       "--data", "1.5"]) == 1
    assert "nokit" in capsys.readouterr().err


# converged reference

PS = 1e-12


def fake_search(offsets):
    """A search whose pass-fail and pushout at each step come from a table, in ps."""
    taken = []

    def search(step):
        taken.append(step)
        pass_fail, pushout = offsets[len(taken) - 1]
        return {"step": step, "pass_fail": pass_fail * PS, "pushout": pushout * PS,
                "simulations": 30, "seconds": 1.0}
    search.taken = taken
    return search


def test_reference_converges_at_the_first_halving():
    search = fake_search([(-731.0, -498.0), (-731.05, -498.05)])

    found = study.converged_reference(search, "point")

    assert search.taken == [study.REFERENCE_STEP, study.REFERENCE_STEP / 2]
    assert found["step"] == study.REFERENCE_STEP / 2
    assert found["pushout"] == pytest.approx(-498.05 * PS)
    assert found["reference_steps"] == search.taken
    assert found["reference_movements"] == [pytest.approx(0.05 * PS)]


def test_reference_converges_after_two_halvings():
    search = fake_search([(-731.0, -498.45), (-731.0, -497.72), (-731.0, -497.70)])

    found = study.converged_reference(search, "point")

    assert search.taken == [study.REFERENCE_STEP / 2 ** count for count in range(3)]
    assert found["step"] == study.REFERENCE_STEP / 4
    assert found["reference_movements"] == [pytest.approx(0.73 * PS), pytest.approx(0.02 * PS)]


@pytest.mark.parametrize("moved, steps", [(0.1001, 3), (0.0999, 2)])
def test_reference_halves_again_only_past_the_limit(moved, steps):
    search = fake_search([(-731.0, -498.0), (-731.0, -498.0 + moved), (-731.0, -498.0 + moved)])

    found = study.converged_reference(search, "point")

    assert len(found["reference_steps"]) == steps


def test_reference_that_never_settles_fails_by_name():
    search = fake_search([(-731.0, -498.0 + 0.3 * (count % 2)) for count in range(10)])

    with pytest.raises(CharacterisationError,
                       match=r"hold_fall at ss_150C_1v60, clock 0.01 ns, D 1.5 ns: .* "
                             r"moved by 0.300 ps from 0.15625 ps to 0.078125 ps"):
        study.converged_reference(search, "hold_fall at ss_150C_1v60, clock 0.01 ns, D 1.5 ns")
    assert len(search.taken) == 1 + study.REFERENCE_HALVINGS


@pytest.mark.parametrize("first, second", [((-731.0, -498.0), (-731.0, -497.7)),
                                           ((-731.0, -498.0), (-730.7, -498.0))])
def test_either_offset_alone_keeps_the_reference_halving(first, second):
    search = fake_search([first, second, second])

    found = study.converged_reference(search, "point")

    assert found["reference_steps"] == [study.REFERENCE_STEP / 2 ** count for count in range(3)]
    assert found["reference_movements"][0] == pytest.approx(0.3 * PS)


def test_step_study_compares_against_the_converged_reference(monkeypatch):
    given = []

    def job(kit, cell, corner, kind, sense, clock, data, settings, reference=False):
        given.append((settings, reference))
        rows = [{"step": step, "options": options, "pass_fail": -731e-12, "pushout": -498e-12,
                 "simulations": 30, "seconds": 1.0, "arc": f"{kind}_{sense}", "clock": clock,
                 "data": data} for step, options in settings]
        search = fake_search([(-731.0, -498.7), (-731.0, -498.3), (-731.0, -498.25)])
        return rows + [study.converged_reference(search, "point")]
    monkeypatch.setattr(study, "constraint_step_job", job)

    rows, largest = study.constraint_step_study("hd", CELL, "ss_150C_1v60",
                                                points=((0.01, 1.5),), arcs=(("hold", "fall"),),
                                                jobs=1)

    assert given == [([(step, decks.CONSTRAINT_OPTIONS) for step in study.CONSTRAINT_STEPS],
                      True)]
    assert [row["step"] for row in rows] == list(study.CONSTRAINT_STEPS[:-1])
    assert {row["reference_step"] for row in rows} == {study.REFERENCE_STEP / 4}
    assert rows[0]["reference"] == pytest.approx(0.25 * PS)
    assert largest == study.CONSTRAINT_STEPS[0]
