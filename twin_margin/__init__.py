import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# absolute, because workers change into run folders of their own
BUILD = Path(os.environ.get("TWIN_MARGIN_BUILD") or ROOT / "build").absolute()


# every source that a characterisation or the written library depends on
SOURCES = ("twin_margin/__init__.py", "twin_margin/cache.py", "twin_margin/cells.py",
           "twin_margin/corners.py", "twin_margin/decks.py", "twin_margin/decks",
           "twin_margin/extract.tcl", "twin_margin/kits.py", "twin_margin/liberty.py",
           "twin_margin/netlists.py", "twin_margin/ngspice.py", "twin_margin/pool.py",
           "twin_margin/refine.py", "twin_margin/search.py", "twin_margin/seeds.py",
           "twin_margin/sidestates.py", "twin_margin/tables.py", "twin_margin/waveforms.py")


class CharacterisationError(Exception):
    pass


def provenance():
    """Commit of the sources that made a result, marked when they had uncommitted changes.

    Only the characterisation sources count, so that editing a report or a study does not
    mark a library made meanwhile."""
    import subprocess
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                  *SOURCES], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not recorded (no git checkout)"
    return f"{commit} with uncommitted changes" if changed else commit
