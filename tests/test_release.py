import pytest

from twin_margin import CharacterisationError
from twin_margin.release import named_libraries, stale_libraries, unnamed_libraries

LIMITS = '''kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
lib = ["$libdir/sky130_fd_sc_hd__tt_025C_1v80.lib"]
'''

HOT = LIMITS.replace("tt_025C_1v80", "ss_150C_1v60")


def project(tmp_path, include):
    configurations = tmp_path / "signoff"
    configurations.mkdir()
    (configurations / "hd_release.limits.toml").write_text(LIMITS)
    (configurations / "hd_release_ss150.limits.toml").write_text(HOT)
    (configurations / "hd_release.toml").write_text(f'include = {include}\n\n[vars]\nlibdir = "lib"\n')
    libraries = tmp_path / "lib"
    libraries.mkdir()
    for corner in ("tt_025C_1v80", "ss_150C_1v60"):
        (libraries / f"sky130_fd_sc_hd__{corner}.lib").write_text("")
    return tmp_path


def test_library_of_an_included_limits_file_is_named(tmp_path):
    root = project(tmp_path, '["signoff/hd_release.limits.toml", "signoff/hd_release_ss150.limits.toml"]')
    assert unnamed_libraries("lib", root, ["hd_release"]) == []


def test_library_of_a_limits_file_that_no_configuration_includes_is_unnamed(tmp_path):
    root = project(tmp_path, '"signoff/hd_release.limits.toml"')
    assert unnamed_libraries("lib", root, ["hd_release"]) == ["sky130_fd_sc_hd__ss_150C_1v60.lib"]


def test_library_of_a_configuration_that_ci_does_not_run_is_unnamed(tmp_path):
    root = project(tmp_path, '["signoff/hd_release.limits.toml", "signoff/hd_release_ss150.limits.toml"]')
    (root / "signoff" / "hd_release.toml").rename(root / "signoff" / "hd_hot.toml")
    with pytest.raises(CharacterisationError, match="hd_release.toml"):
        unnamed_libraries("lib", root, ["hd_release"])
    assert unnamed_libraries("lib", root, ["hd_hot"]) == []


def test_library_under_another_libdir_is_unnamed(tmp_path):
    root = project(tmp_path, '["signoff/hd_release.limits.toml", "signoff/hd_release_ss150.limits.toml"]')
    (root / "signoff" / "hd_release.toml").write_text(
        'include = "signoff/hd_release.limits.toml"\n\n[vars]\nlibdir = "build/lib"\n')
    assert unnamed_libraries("lib", root, ["hd_release"]) == [
        "sky130_fd_sc_hd__ss_150C_1v60.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib"]


def test_library_path_is_compared_in_its_plain_form(tmp_path):
    root = project(tmp_path, '["signoff/hd_release.limits.toml", "signoff/hd_release_ss150.limits.toml"]')
    (root / "signoff" / "hd_release.toml").write_text(
        '{include}\n\n[vars]\nlibdir = "./build/../lib/"\n'.format(
            include='include = ["signoff/hd_release.limits.toml", '
                    '"signoff/hd_release_ss150.limits.toml"]'))
    assert unnamed_libraries("lib", root, ["hd_release"]) == []


def test_garbled_configuration_fails(tmp_path):
    root = project(tmp_path, '"signoff/hd_release.limits.toml"')
    (root / "signoff" / "hd_release.toml").write_text("include = [\n")
    with pytest.raises(CharacterisationError, match="cannot read"):
        unnamed_libraries("lib", root, ["hd_release"])
    (root / "signoff" / "hd_release.toml").write_text("include = 3\n")
    with pytest.raises(CharacterisationError, match="neither a path"):
        unnamed_libraries("lib", root, ["hd_release"])


def test_unknown_variable_fails(tmp_path):
    root = project(tmp_path, '"signoff/hd_release.limits.toml"')
    (root / "signoff" / "hd_release.toml").write_text('include = "signoff/hd_release.limits.toml"\n')
    with pytest.raises(CharacterisationError, match="libdir is not among the vars"):
        unnamed_libraries("lib", root, ["hd_release"])


def test_project_libraries_are_all_named():
    assert "lib/sky130_fd_sc_hd__ss_n55C_1v60.lib" in named_libraries(".")
    assert unnamed_libraries("lib", ".") == []


def test_missing_configuration_folder_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no configuration folder"):
        unnamed_libraries("lib", tmp_path)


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
