import re
import shlex
import subprocess
import sys

import pytest

from test_report import write_results
from twin_margin import ROOT, corners, liberty, release, report

TT = "tt_025C_1v80"
KITS = ("hd", "hdll")
CI = (ROOT / ".ci" / "run").read_text()


def dry_run(target, kit):
    completed = subprocess.run(["make", "-n", target, f"KIT={kit}", f"PYTHON={sys.executable}"],
                               cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.replace("\\\n", " ").splitlines()
    return [shlex.split(line) for line in lines if line and not line.startswith("make")]


def written_paths(commands):
    """Paths under reports/ or lib/ that the commands name, less the seeds that they read."""
    return [token for command in commands for before, token in zip(["", *command], command)
            if re.match(r"(\./)?(reports|lib)(/|$)", token) and before != "--seeds"]


def snapshot(folder):
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_report_goes_to_the_build_folder(monkeypatch, tmp_path):
    build = tmp_path / "build"
    write_results(build / "results", TT)
    monkeypatch.setattr(report, "BUILD", build)
    before = snapshot(ROOT / "reports")

    assert report.main(["--kit", "hd", "--corner", TT]) == 0
    assert (build / "reports" / "hd" / f"{TT}.md").is_file()
    assert (build / "reports" / "hd" / f"{TT}.csv").is_file()
    assert snapshot(ROOT / "reports") == before


def test_report_folder_is_given(monkeypatch, tmp_path):
    build = tmp_path / "build"
    write_results(build / "results", TT)
    monkeypatch.setattr(report, "BUILD", build)

    assert report.main(["--kit", "hd", "--corner", TT, "--out-dir", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / f"{TT}.md").is_file()


@pytest.mark.parametrize("kit", KITS)
def test_ci_steps_name_no_committed_file(kit):
    targets = sorted(set(re.findall(r"^\s*make (?:-\w+ )?([\w-]+)", CI, re.M)))

    assert {"characterise", "libraries", "report", "unseen", "validate"} <= set(targets)
    for target in targets:
        assert written_paths(dry_run(target, kit)) == [], target


@pytest.mark.parametrize("kit", KITS)
def test_release_writes_the_reports(kit):
    assert f"reports/{kit}" in written_paths(dry_run("release-kit", kit))


def test_ci_checks_committed_files_last():
    assert "git status --porcelain -- reports lib" in CI
    assert CI.index("git status --porcelain -- reports lib") > CI.index("signoff run")


def test_ci_matches_pending_rows_by_full_key():
    assert "pending.failed_arcs" in CI and "pending.stale_key" in CI
    assert not re.search(r"grep -q \"\$arc\"|not in pending\b", CI)


@pytest.mark.parametrize("kit", KITS)
def test_sample_library_names_its_commit(kit):
    commands = [command for command in dry_run("libraries", kit)
                if "liberty" in command or "merge" in command]

    assert len(commands) == 2
    for command in commands:
        made_by = command[command.index("--made-by") + 1]
        text = f'comment : "{liberty._comment(made_by, corners.parse(TT))}";'
        assert release.MADE_AT.search(text), made_by


@pytest.mark.parametrize("target", ["sample-copy", "clean"])
def test_copy_and_clean_take_the_build_folder_of_the_commands(target, tmp_path):
    build = tmp_path / "elsewhere"
    completed = subprocess.run(["make", "-n", target, "KIT=hd"], cwd=ROOT, capture_output=True,
                               text=True, timeout=120,
                               env={"PATH": "/usr/bin:/bin", "TWIN_MARGIN_BUILD": str(build)})
    assert completed.returncode == 0, completed.stderr
    commands = [line for line in completed.stdout.splitlines() if line.startswith(("cp", "rm"))]
    assert commands and all(str(build) in line for line in commands)
    assert all(" build/" not in line for line in commands)


def test_ci_signs_off_the_listed_configurations():
    assert "from twin_margin.release import CI_CONFIGURATIONS" in CI
    for name in release.CI_CONFIGURATIONS:
        assert (ROOT / "signoff" / f"{name}.toml").is_file()
