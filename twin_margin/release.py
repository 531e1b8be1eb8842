import re
import subprocess
from pathlib import Path

from . import CharacterisationError
from .sources import paths as source_paths

LIB_ENTRY = re.compile(r'"\$libdir/([^"/]+\.lib)"')


def named_libraries(configuration_folder):
    """Library file names that the corners of the limits files name."""
    names = set()
    for path in Path(configuration_folder).glob("*.limits.toml"):
        names.update(LIB_ENTRY.findall(path.read_text()))
    return names


def unnamed_libraries(library_folder, configuration_folder):
    """Released libraries that no signoff configuration names, so that none ships unjudged."""
    folder = Path(library_folder)
    if not Path(configuration_folder).is_dir():
        raise CharacterisationError(f"no configuration folder {configuration_folder}")
    named = named_libraries(configuration_folder)
    return sorted(path.name for path in folder.glob("*.lib") if path.name not in named)


# the first commit of the comment is the library's own, because the bias sentence of a target
# corner names the commit of the study after it
MADE_AT = re.compile(r'comment : "[^"]*?\bat commit ([0-9a-f]{7,40})( with uncommitted changes)?')


def made_at(library):
    """The commit named in a library's comment, or None when it names none."""
    match = MADE_AT.search(Path(library).read_text(errors="replace")[:20000])
    if not match or match.group(2):
        return None
    return match.group(1)


def stale_libraries(library_folder, root, sources=None):
    """Released libraries made before the last change to a characterisation source."""
    sources = sources or source_paths(root)
    stale = []
    for path in sorted(Path(library_folder).glob("*.lib")):
        commit = made_at(path)
        if commit is None:
            stale.append((path.name, "its comment names no clean commit"))
            continue
        completed = subprocess.run(["git", "diff", "--quiet", commit, "HEAD", "--", *sources],
                                   cwd=root, capture_output=True, text=True)
        if completed.returncode == 1:
            stale.append((path.name, f"sources changed since commit {commit}"))
        elif completed.returncode != 0:
            raise CharacterisationError(f"{path.name}: cannot compare commit {commit} with HEAD "
                                        f"({completed.stderr.strip()})")
    return stale
