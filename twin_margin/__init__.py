import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("TWIN_MARGIN_BUILD") or ROOT / "build")


class CharacterisationError(Exception):
    pass


def provenance():
    """Commit of the sources that made a result, marked when they had uncommitted changes."""
    import subprocess
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                  "twin_margin"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not recorded (no git checkout)"
    return f"{commit} with uncommitted changes" if changed else commit
