import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# absolute, because workers change into run folders of their own
BUILD = Path(os.environ.get("TWIN_MARGIN_BUILD") or ROOT / "build").absolute()


class CharacterisationError(Exception):
    pass


def provenance(root=ROOT):
    """Commit of the sources that made a result, marked when they had uncommitted changes."""
    # only characterisation sources count, tracked or not, so that an edited report or study
    # does not mark a library made meanwhile
    import subprocess
    from .sources import paths
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all", "--",
                                  *paths(root)], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not recorded (no git checkout)"
    return f"{commit} with uncommitted changes" if changed else commit
