import shutil
import subprocess

import pytest

from twin_margin import ROOT, CharacterisationError, provenance
from twin_margin.sources import paths


def git(folder, *arguments):
    return subprocess.run(["git", "-c", "user.name=ci", "-c", "user.email=ci@example.invalid",
                           *arguments], cwd=folder, check=True, capture_output=True,
                          text=True).stdout.strip()


@pytest.fixture
def project(tmp_path):
    """A repository holding a copy of the package, committed."""
    folder = tmp_path / "project"
    shutil.copytree(ROOT / "twin_margin", folder / "twin_margin",
                    ignore=shutil.ignore_patterns("__pycache__"))
    git(folder, "init", "-q")
    git(folder, "add", "-A")
    git(folder, "commit", "-qm", "copy")
    return folder


def test_command_line_and_what_it_imports_are_sources():
    found = paths()

    assert "twin_margin/cli.py" in found
    assert "twin_margin/__init__.py" in found
    for name in ("tables", "search", "ngspice", "liberty", "seeds", "sources"):
        assert f"twin_margin/{name}.py" in found
    assert "twin_margin/decks" in found
    assert "twin_margin/extract.tcl" in found


@pytest.mark.parametrize("name", ["study", "unseen", "report", "validate", "release"])
def test_modules_of_other_commands_are_not_sources(name):
    assert (ROOT / "twin_margin" / f"{name}.py").is_file()
    assert f"twin_margin/{name}.py" not in paths()


def test_committed_copy_is_clean(project):
    assert provenance(project) == git(project, "rev-parse", "--short=12", "HEAD")


def test_untracked_files_outside_the_sources_keep_it_clean(project):
    (project / "notes.txt").write_text("scratch\n")
    (project / "twin_margin" / "scratch.py").write_text("VALUE = 1\n")

    assert "twin_margin/scratch.py" not in paths(project)
    assert not provenance(project).endswith("with uncommitted changes")


def test_untracked_imported_source_marks_provenance(project):
    with (project / "twin_margin" / "tables.py").open("a") as tables:
        tables.write("\nfrom . import extra\n")
    git(project, "commit", "-qam", "import extra")
    assert not provenance(project).endswith("with uncommitted changes")

    (project / "twin_margin" / "extra.py").write_text("VALUE = 1\n")

    assert "twin_margin/extra.py" in paths(project)
    assert provenance(project).endswith("with uncommitted changes")


def test_untracked_deck_template_marks_provenance(project):
    (project / "twin_margin" / "decks" / "recovery.sp").write_text("* recovery\n")

    assert provenance(project).endswith("with uncommitted changes")


def test_change_to_the_command_line_marks_provenance(project):
    with (project / "twin_margin" / "cli.py").open("a") as cli:
        cli.write("\n")

    assert provenance(project).endswith("with uncommitted changes")


def test_missing_command_line_fails(tmp_path):
    (tmp_path / "twin_margin").mkdir()
    with pytest.raises(CharacterisationError, match="no command line"):
        paths(tmp_path)


def test_garbled_source_fails(project):
    (project / "twin_margin" / "seeds.py").write_text("def collect(:\n")
    with pytest.raises(CharacterisationError, match="seeds.py"):
        paths(project)


def test_missing_library_command_fails(project):
    cli = project / "twin_margin" / "cli.py"
    cli.write_text(cli.read_text().replace("def write_seeds(", "def collect_seeds("))
    with pytest.raises(CharacterisationError, match="write_seeds"):
        paths(project)
