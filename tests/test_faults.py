import subprocess

import pytest

from twin_margin import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_patch_applies_and_says_so(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    completed = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=ROOT,
                               capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr


def test_every_patch_is_a_fault_entry():
    configuration = (ROOT / "signoff" / "hd.toml").read_text()
    assert PATCHES
    for patch in PATCHES:
        assert f'patch = "tests/faults/{patch.name}"' in configuration
