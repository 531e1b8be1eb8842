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
