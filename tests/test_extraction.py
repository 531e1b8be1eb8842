import os

import pytest

from twin_margin import ROOT, CharacterisationError, extraction, netlists

CASES = ROOT / "tests" / "cases"
CELL = "sky130_fd_sc_hd__inv_1"
OURS = (CASES / "extraction_compare_ours.spice").read_text()
SIGNOFF = (CASES / "extraction_compare_signoff.spice").read_text()
GARBLED = (CASES / "extraction_compare_garbled.spice").read_text()


# comparison

def test_same_netlist_agrees():
    found = extraction.compare(CELL, OURS, OURS)
    assert found.agrees
    assert found.shared_nets == ["A", "VGND", "VNB", "VPB", "VPWR", "Y", "a_27_47"]


def test_magic_names_match_signoff_names():
    renamed = OURS.replace("a_27_47#", "a_27_47")
    assert extraction.compare(CELL, OURS, renamed).agrees
    figures = extraction.figures(OURS)
    assert figures.nets["a_27_47"] == pytest.approx(0.08e-15, rel=1e-9, abs=0)
    assert figures.nets["VPWR"] == 0


@pytest.mark.parametrize("first, second", [(OURS, SIGNOFF), (SIGNOFF, OURS)])
def test_one_size_and_one_capacitor_differ(first, second):
    found = extraction.compare(CELL, first, second)
    assert not found.agrees
    assert found.ours.devices == found.theirs.devices == 2
    assert found.ours.sizes["sky130_fd_pr__nfet_01v8"] == found.theirs.sizes["sky130_fd_pr__nfet_01v8"]

    text = "\n".join(found.differences)
    assert len(found.differences) == 4, text
    assert "devices" not in text
    assert "sky130_fd_pr__pfet_01v8_hvt: only in the project's 1 x w=" in text
    assert "w=0.84 l=0.15" in text and "w=1 l=0.15" in text
    assert "sky130_fd_pr__nfet_01v8" not in text
    assert "total capacitance" in text
    assert "net A:" in text and "net Y:" in text
    for net in ("VGND", "a_27_47", "VPWR"):
        assert f"net {net}:" not in text


def test_device_count_differs():
    extra = SIGNOFF.replace(".ends", "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends")
    for first, second in ((SIGNOFF, extra), (extra, SIGNOFF)):
        found = extraction.compare(CELL, first, second)
        assert any(line.startswith("devices 2 against 3") or line.startswith("devices 3 against 2")
                   for line in found.differences)


@pytest.mark.parametrize("factor, agrees", [(1.0099, True), (1.0103, False),
                                            (0.9901, True), (0.9899, False)])
def test_capacitance_limit(factor, agrees):
    # every capacitor scaled, so the total and every net move by the same share
    text = OURS
    for value in (0.05, 0.12, 0.08):
        text = text.replace(f" {value:g}f", f" {value * factor:.6g}f")
    assert text != OURS
    for first, second in ((OURS, text), (text, OURS)):
        assert extraction.compare(CELL, first, second).agrees is agrees


@pytest.mark.parametrize("first, second, side", [(OURS, GARBLED, "signoff"),
                                                 (GARBLED, OURS, "project")])
def test_garbled_netlist_fails(first, second, side):
    with pytest.raises(CharacterisationError,
                       match=f"{CELL}: {side} netlist: Cw1: cannot read value '1.2e-1.6'"):
        extraction.compare(CELL, first, second)


def test_netlist_without_devices_fails():
    empty = ".subckt cell A Y\nC0 A Y 1f\n.ends\n"
    with pytest.raises(CharacterisationError, match="signoff netlist: the netlist holds no devices"):
        extraction.compare(CELL, OURS, empty)


# command

@pytest.fixture
def project_netlist(monkeypatch):
    monkeypatch.setattr(netlists, "extracted",
                        lambda kit, cell, force=False: CASES / "extraction_compare_ours.spice")


def test_command_agrees(project_netlist, tmp_path, capsys):
    (tmp_path / f"{CELL}.spice").write_text(OURS.replace("a_27_47#", "a_27_47"))
    assert extraction.main(["--kit", "hd", "--cell", "inv_1", "--signoff-netlists",
                            str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert f"{CELL} 2/2 same 0.25000 0.25000 7/7 7 0 agree" in output
    assert output.rstrip().endswith("EXTRACTION CHECK PASS")


def test_command_differs(project_netlist, tmp_path, capsys):
    (tmp_path / f"{CELL}.spice").write_text(SIGNOFF)
    assert extraction.main(["--kit", "hd", "--cell", "inv_1", "--signoff-netlists",
                            str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert f"{CELL} 2/2 differ 0.25000 0.27000 7/7 7 2 DIFFER" in output
    assert f"  {CELL}: net A:" in output
    assert output.rstrip().endswith("EXTRACTION CHECK FAIL")


def test_command_missing_signoff_netlist(project_netlist, tmp_path, capsys):
    assert extraction.main(["--kit", "hd", "--cell", "inv_1", "--signoff-netlists",
                            str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert f"{CELL}.spice is missing" in captured.err
    assert captured.out.rstrip().endswith("EXTRACTION CHECK FAIL")


def test_command_without_signoff(project_netlist, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(extraction, "BUILD", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert extraction.main(["--kit", "hd", "--cell", "inv_1"]) == 2
    assert "signoff is not on PATH" in capsys.readouterr().err


def test_command_unknown_kit(capsys):
    assert extraction.main(["--kit", "nokit", "--cell", "dfxtp_1"]) == 2
    assert "nokit" in capsys.readouterr().err


# kit cells against signoff extract

@pytest.mark.parametrize("kit, cell", [("hd", "dfstp_2"), ("hdll", "dfstp_2")])
def test_kit_cell_matches_signoff(kit, cell):
    found, = extraction.run(kit, [cell])
    assert found.agrees, found.differences
    assert found.ours.devices == 34
    assert len(found.shared_nets) >= 8
