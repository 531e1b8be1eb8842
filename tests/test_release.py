import pytest

from twin_margin import CharacterisationError
from twin_margin.release import named_libraries, stale_libraries, unnamed_libraries

LIMITS = '''kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
lib = ["$libdir/sky130_fd_sc_hd__tt_025C_1v80.lib"]
'''


def test_named_library_passes_and_unnamed_one_is_listed(tmp_path):
    configurations = tmp_path / "signoff"
    configurations.mkdir()
    (configurations / "hd_release.limits.toml").write_text(LIMITS)
    libraries = tmp_path / "lib"
    libraries.mkdir()
    (libraries / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text("")
    assert unnamed_libraries(libraries, configurations) == []

    (libraries / "sky130_fd_sc_hd__ss_150C_1v60.lib").write_text("")
    assert unnamed_libraries(libraries, configurations) == ["sky130_fd_sc_hd__ss_150C_1v60.lib"]


def test_project_libraries_are_all_named():
    assert "sky130_fd_sc_hd__ss_n55C_1v60.lib" in named_libraries("signoff")
    assert unnamed_libraries("lib", "signoff") == []


def test_missing_configuration_folder_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no configuration folder"):
        unnamed_libraries(tmp_path, tmp_path / "signoff")


COMMAND_LINE = """from . import search


def characterise(args):
    pass


def write_liberty(args):
    pass


def merge(args):
    pass


def write_seeds(args):
    pass


def step_study(args):
    from . import study
"""


def git(folder, *arguments):
    import subprocess
    return subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True,
                          text=True).stdout.strip()


def repository(tmp_path):
    folder = tmp_path / "project"
    (folder / "twin_margin").mkdir(parents=True)
    (folder / "lib").mkdir()
    git(folder, "init", "-q")
    git(folder, "config", "user.email", "ci@example.invalid")
    git(folder, "config", "user.name", "ci")
    (folder / "twin_margin" / "search.py").write_text("LIMIT = 64\n")
    (folder / "twin_margin" / "study.py").write_text("STEP = 5\n")
    (folder / "twin_margin" / "cli.py").write_text(COMMAND_LINE)
    (folder / "README.md").write_text("first\n")
    git(folder, "add", "-A")
    git(folder, "commit", "-qm", "first")
    return folder


def library(folder, name, comment):
    (folder / "lib" / name).write_text(f'library ("{name[:-4]}") {{\n    comment : "{comment}";\n}}\n')


def test_library_made_at_head_is_fresh_and_a_source_change_makes_it_stale(tmp_path):
    folder = repository(tmp_path)
    head = git(folder, "rev-parse", "--short=12", "HEAD")
    library(folder, "a.lib", f"twin-margin: make libs at commit {head}")
    assert stale_libraries(folder / "lib", folder) == []

    (folder / "README.md").write_text("second\n")
    git(folder, "commit", "-qam", "document")
    assert stale_libraries(folder / "lib", folder) == []

    (folder / "twin_margin" / "search.py").write_text("LIMIT = 65\n")
    git(folder, "commit", "-qam", "source")
    assert stale_libraries(folder / "lib", folder) == [("a.lib", f"sources changed since commit {head}")]


@pytest.mark.parametrize("name, stale", [("cli.py", True), ("study.py", False)])
def test_command_line_is_a_source_and_a_study_is_not(tmp_path, name, stale):
    folder = repository(tmp_path)
    head = git(folder, "rev-parse", "--short=12", "HEAD")
    library(folder, "a.lib", f"twin-margin: make libs at commit {head}")
    with (folder / "twin_margin" / name).open("a") as source:
        source.write("\n")
    git(folder, "commit", "-qam", "edit")
    assert bool(stale_libraries(folder / "lib", folder)) == stale


def test_library_without_clean_commit_is_stale(tmp_path):
    folder = repository(tmp_path)
    head = git(folder, "rev-parse", "--short=12", "HEAD")
    library(folder, "a.lib", "twin-margin: make libs")
    library(folder, "b.lib", f"twin-margin: make libs at commit {head} with uncommitted changes")
    assert [name for name, _ in stale_libraries(folder / "lib", folder)] == ["a.lib", "b.lib"]


def test_unknown_commit_fails(tmp_path):
    folder = repository(tmp_path)
    library(folder, "a.lib", "twin-margin: make libs at commit 0123456789ab")
    with pytest.raises(CharacterisationError, match="cannot compare commit 0123456789ab"):
        stale_libraries(folder / "lib", folder)


@pytest.mark.parametrize("tail, found", [
    ("", "4e84f6831a5b"),
    (". Bias of the combined device models (make study at commit 4b4bd0f06345): setup +6.7 %",
     "4e84f6831a5b"),
])
def test_library_commit_is_the_first_of_its_comment(tmp_path, tail, found):
    from twin_margin.release import made_at
    path = tmp_path / "sky130_fd_sc_hd__ss_n55C_1v60.lib"
    path.write_text(f'library ("x") {{\n    comment : "twin-margin: make libs at commit '
                    f'4e84f6831a5b. Made with extracted netlists{tail}";\n}}\n')
    assert made_at(path) == found


def test_library_whose_own_commit_had_changes_names_none(tmp_path):
    from twin_margin.release import made_at
    path = tmp_path / "sky130_fd_sc_hd__ss_n55C_1v60.lib"
    path.write_text('library ("x") {\n    comment : "twin-margin: make libs at commit 4e84f6831a5b '
                    'with uncommitted changes. Bias (make study at commit 4b4bd0f06345)";\n}\n')
    assert made_at(path) is None
