import dataclasses
import os
import re
import subprocess
from pathlib import Path

import pytest

from twin_margin import BUILD, ROOT, CharacterisationError, kits, netlists

HD_CELL = "sky130_fd_sc_hd__dfxtp_1"
HDLL_CELL = "sky130_fd_sc_hdll__dfrtp_4"
HD_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
HDLL_PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
CASES = ROOT / "tests" / "cases"


def subckt_ports(text, cell):
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", cell]:
            return tokens[2:]
    raise AssertionError(f"no .subckt {cell} line")


def transient(folder, text, instance):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"

    # D is low at the first rising clock edge (0.3 ns) and high at the second (1.3 ns)
    deck = f"""* extracted netlist load check
.lib "{library}" tt
{text}
{instance}
Vpwr VPWR 0 1.8
Vpb VPB 0 1.8
Vgnd VGND 0 0
Vnb VNB 0 0
Vreset RESET_B 0 1.8
Vclk CLK 0 PULSE(0 1.8 0.3n 50p 50p 0.45n 1n)
Vd D 0 PWL(0 0 0.7n 0 0.75n 1.8)
Cload Q 0 2f
.tran 5p 2n
.meas tran q_first FIND v(Q) AT=1.2n
.meas tran q_second FIND v(Q) AT=1.95n
.end
"""
    (folder / "load.sp").write_text(deck)
    run = subprocess.run(
        ["ngspice", "-b", "load.sp"], cwd=folder,
        capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "error" not in output.lower(), output

    measures = dict(re.findall(r"^(q_\w+)\s*=\s*(\S+)", output, re.M))
    assert set(measures) == {"q_first", "q_second"}, output
    return {name: float(value) for name, value in measures.items()}


@pytest.fixture(scope="module")
def hd_netlist():
    return netlists.extracted("hd", HD_CELL, force=True)


@pytest.fixture(scope="module")
def hdll_netlist():
    return netlists.extracted("hdll", HDLL_CELL, force=True)


@pytest.fixture
def fake_magic(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setattr(netlists, "BUILD", tmp_path / "build")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def install(script):
        magic = folder / "magic"
        magic.write_text("#!/bin/sh\n" + script)
        magic.chmod(0o755)

    return install


def copying_magic(fake_magic, monkeypatch, case):
    monkeypatch.setenv("TWIN_MARGIN_CASE", str(CASES / case))
    fake_magic('cp "$TWIN_MARGIN_CASE" "$TWIN_MARGIN_WORK/$TWIN_MARGIN_CELL.spice"\n')


# kit extractions

def test_hd_extraction(hd_netlist):
    text = netlists.subckt_text(hd_netlist)
    assert hd_netlist == BUILD / "netlists" / "hd" / f"{HD_CELL}.spice"
    assert subckt_ports(text, HD_CELL) == HD_PORTS
    assert netlists.summary(text)["devices"] == 24
    assert "a_1059_315#" in text


def test_hd_extraction_loads_in_ngspice(hd_netlist, tmp_path):
    text = netlists.subckt_text(hd_netlist)
    levels = transient(tmp_path, text, f"Xcell CLK D VGND VNB VPB VPWR Q {HD_CELL}")
    assert levels["q_first"] < 0.2
    assert levels["q_second"] > 1.6


def test_hdll_extraction(hdll_netlist):
    text = netlists.subckt_text(hdll_netlist)
    assert subckt_ports(text, HDLL_CELL) == HDLL_PORTS
    figures = netlists.summary(text)
    assert figures["devices"] > 0
    assert figures["capacitance"] > 0


def test_hdll_extraction_loads_in_ngspice(hdll_netlist, tmp_path):
    text = netlists.subckt_text(hdll_netlist)
    levels = transient(tmp_path, text, f"Xcell CLK D RESET_B VGND VNB VPB VPWR Q {HDLL_CELL}")
    assert levels["q_first"] < 0.2
    assert levels["q_second"] > 1.6


def test_extraction_matches_signoff(hd_netlist):
    theirs_path = BUILD / "extracted" / f"{HD_CELL}.spice"
    theirs_path.unlink(missing_ok=True)
    run = subprocess.run(
        ["signoff", "extract", "signoff/hd.toml", HD_CELL], cwd=ROOT,
        capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr

    theirs = netlists.summary(netlists.subckt_text(theirs_path))
    ours = netlists.summary(netlists.subckt_text(hd_netlist))
    assert ours["devices"] == theirs["devices"]
    assert ours["sizes"] == theirs["sizes"]
    assert ours["capacitance"] == pytest.approx(theirs["capacitance"], rel=0.01, abs=0)


def test_short_cell_name_is_the_same_netlist(hd_netlist):
    assert netlists.extracted("hd", "dfxtp_1") == hd_netlist


def test_cell_missing_from_gds(monkeypatch, tmp_path):
    hdll_gds = kits.kit("hdll").gds
    original = kits.kit

    def wrong_gds(name):
        return dataclasses.replace(original(name), gds=hdll_gds)

    monkeypatch.setattr(netlists, "BUILD", tmp_path)
    monkeypatch.setattr(netlists.kits, "kit", wrong_gds)
    with pytest.raises(CharacterisationError, match=f"{HD_CELL} is not in .*hdll.gds"):
        netlists.extracted("hd", HD_CELL)


def test_cell_missing_from_kit():
    with pytest.raises(CharacterisationError, match="sky130_fd_sc_hd__nocell is not in"):
        netlists.extracted("hd", "nocell")


def test_unknown_kit():
    with pytest.raises(CharacterisationError, match="nokit"):
        netlists.extracted("nokit", "dfxtp_1")
    with pytest.raises(CharacterisationError, match="nokit"):
        netlists.plain("nokit", "dfxtp_1")


# port order and result checks

def test_ports_follow_the_kit(fake_magic, monkeypatch):
    copying_magic(fake_magic, monkeypatch, "extraction_one_device.spice")
    text = netlists.subckt_text(netlists.extracted("hd", HD_CELL))
    assert subckt_ports(text, HD_CELL) == HD_PORTS
    assert "X0 Q CLK VGND VNB sky130_fd_pr__nfet_01v8" in text


def test_wrapped_port_line(fake_magic, monkeypatch):
    copying_magic(fake_magic, monkeypatch, "extraction_wrapped_ports.spice")
    text = netlists.subckt_text(netlists.extracted("hd", HD_CELL))
    assert subckt_ports(text, HD_CELL) == HD_PORTS
    assert "\n+" not in text


def test_no_device(fake_magic, monkeypatch):
    copying_magic(fake_magic, monkeypatch, "extraction_no_device.spice")
    with pytest.raises(CharacterisationError, match=f"{HD_CELL}: the netlist holds no devices"):
        netlists.extracted("hd", HD_CELL)
    assert not (netlists.BUILD / "netlists" / "hd" / f"{HD_CELL}.spice").exists()


def test_missing_port(fake_magic, monkeypatch):
    copying_magic(fake_magic, monkeypatch, "extraction_missing_port.spice")
    with pytest.raises(CharacterisationError, match=rf"{HD_CELL}: .*missing \['Q'\], extra \[\]"):
        netlists.extracted("hd", HD_CELL)


def test_extra_port(fake_magic, monkeypatch):
    copying_magic(fake_magic, monkeypatch, "extraction_extra_port.spice")
    with pytest.raises(CharacterisationError, match=rf"{HD_CELL}: .*missing \[\], extra \['a_27_47#'\]"):
        netlists.extracted("hd", HD_CELL)


def test_no_ends(fake_magic, monkeypatch):
    copying_magic(fake_magic, monkeypatch, "extraction_no_ends.spice")
    with pytest.raises(CharacterisationError, match=f"{HD_CELL}: the netlist has no .ends"):
        netlists.extracted("hd", HD_CELL)


def test_failed_magic_run(fake_magic):
    fake_magic('echo "extract.tcl: extraction of $TWIN_MARGIN_CELL failed: broken" >&2\nexit 1\n')
    with pytest.raises(CharacterisationError, match=f"{HD_CELL}: magic failed: .*broken"):
        netlists.extracted("hd", HD_CELL)


def test_magic_writes_nothing(fake_magic):
    fake_magic("exit 0\n")
    with pytest.raises(CharacterisationError, match=f"{HD_CELL}: magic wrote no netlist"):
        netlists.extracted("hd", HD_CELL)


def test_magic_not_on_path(monkeypatch, tmp_path):
    monkeypatch.setattr(netlists, "BUILD", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacterisationError, match=f"{HD_CELL}: magic is not on PATH"):
        netlists.extracted("hd", HD_CELL)


def test_garbled_netlist_in_build(monkeypatch, tmp_path):
    monkeypatch.setattr(netlists, "BUILD", tmp_path)
    target = tmp_path / "netlists" / "hd" / f"{HD_CELL}.spice"
    target.parent.mkdir(parents=True)
    target.write_text((CASES / "extraction_one_device.spice").read_text())
    with pytest.raises(CharacterisationError, match=f"{HD_CELL}: no .subckt {HD_CELL} CLK D"):
        netlists.extracted("hd", HD_CELL)


# plain kit netlists

def test_plain_hd(hd_netlist, monkeypatch, tmp_path):
    monkeypatch.setattr(netlists, "BUILD", tmp_path)
    path = netlists.plain("hd", HD_CELL)
    text = netlists.subckt_text(path)
    assert path == tmp_path / "netlists" / "hd-plain" / f"{HD_CELL}.spice"
    assert subckt_ports(text, HD_CELL) == HD_PORTS

    figures = netlists.summary(text)
    assert figures["capacitance"] == 0
    assert figures["sizes"] == netlists.summary(netlists.subckt_text(hd_netlist))["sizes"]


def test_plain_hdll_refused():
    with pytest.raises(CharacterisationError, match=f"{HDLL_CELL}: .*CDL only"):
        netlists.plain("hdll", HDLL_CELL)


def test_missing_netlist_file(tmp_path):
    with pytest.raises(CharacterisationError, match="absent.spice is missing"):
        netlists.subckt_text(tmp_path / "absent.spice")


# summary

NETLIST = """.subckt cell A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
+ ad=0.26 pd=2.52
C0 A Y 0.5f
Cw1 Y VGND 2e-16
C2 A VGND 0
.ends
"""


def test_summary():
    figures = netlists.summary(NETLIST)
    assert figures["devices"] == 2
    assert figures["sizes"] == [
        ("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
        ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
    ]
    assert figures["capacitance"] == pytest.approx(0.7e-15, rel=1e-9, abs=0)


def test_summary_sorts_devices_in_either_order():
    lines = NETLIST.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[3], lines[1], *lines[4:]])
    assert netlists.summary(swapped) == netlists.summary(NETLIST)


def test_summary_reads_kit_units():
    kit_style = "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
    magic_style = "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    assert netlists.summary(kit_style) == netlists.summary(magic_style)


def test_summary_keeps_parallel_devices():
    device = "X{} Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    assert netlists.summary(device.format(0) + device.format(1))["devices"] == 2


def test_summary_garbled_capacitor():
    with pytest.raises(CharacterisationError, match="C0: cannot read value '0.5x1'"):
        netlists.summary(NETLIST.replace("0.5f", "0.5x1"))
    with pytest.raises(CharacterisationError, match="Cw1: capacitor has no value"):
        netlists.summary(NETLIST.replace("Cw1 Y VGND 2e-16", "Cw1 Y VGND"))


def test_summary_device_without_length():
    with pytest.raises(CharacterisationError, match="X0: device has no l="):
        netlists.summary(NETLIST.replace("w=0.42 l=0.15", "w=0.42"))


def test_summary_hierarchical_instance():
    with pytest.raises(CharacterisationError, match="X2: sky130_fd_sc_hd__inv_1 is not a sky130_fd_pr"):
        netlists.summary(NETLIST + "X2 A Y VGND VGND VPWR VPWR sky130_fd_sc_hd__inv_1\n")


def test_summary_without_devices():
    with pytest.raises(CharacterisationError, match="no devices"):
        netlists.summary(".subckt cell A Y\nC0 A Y 1f\n.ends\n")


def test_capacitor_order_does_not_change_the_text():
    head = ".subckt cell A B VGND\nX0 A B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    first = head + "C0 B A 0.1f\nC1 A VGND 0.2f $ **FLOATING\n.ends cell\n"
    second = head + "C0 VGND A 0.2f $ **FLOATING\nC1 A B 0.1f\n.ends cell\n"
    assert netlists._canonical(first) == netlists._canonical(second)
    assert "C0 A B 0.1f\nC1 A VGND 0.2f $ **FLOATING\n.ends cell" in netlists._canonical(first)


def test_garbled_capacitor_line_fails():
    text = ".subckt cell A B\nC0 A B 0.1f extra\n.ends cell\n"
    with pytest.raises(CharacterisationError, match="capacitor line"):
        netlists._canonical(text)


def _extract_into(build, delay):
    import time
    time.sleep(delay)
    netlists.BUILD = Path(build)
    return netlists.extracted("hd", HD_CELL, force=True).read_text()


def test_two_processes_extract_one_cell_at_once(tmp_path):
    # the second starts while magic of the first is running
    import multiprocessing
    with multiprocessing.get_context("spawn").Pool(2) as workers:
        texts = workers.starmap(_extract_into, [(str(tmp_path), 0.0), (str(tmp_path), 1.0)])
    assert texts[0] == texts[1] and texts[0].count("sky130_fd_pr__") > 20
