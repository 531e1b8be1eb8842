import pytest

from twin_margin import CharacterisationError
from twin_margin.release import named_libraries, unnamed_libraries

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
