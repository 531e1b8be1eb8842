import fnmatch
import posixpath
import re
import subprocess
import tomllib
from pathlib import Path

from . import CharacterisationError
from .sources import paths as source_paths

# configurations that CI signs off, in the order it runs them
CI_CONFIGURATIONS = ("hd", "hdll", "hd_release", "hdll_release")
VARIABLE = re.compile(r"\$(\w+)")


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from None


def listed(value, what, path):
    value = [value] if isinstance(value, str) else value
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise CharacterisationError(f"{path}: {what} is neither a path nor a list of paths")
    return value


def resolve(entry, variables, where):
    def value(match):
        if match.group(1) not in variables:
            raise CharacterisationError(f"{where}: ${match.group(1)} is not among the vars")
        return str(variables[match.group(1)])
    return posixpath.normpath(Path(VARIABLE.sub(value, entry)).as_posix())


def named_libraries(root, configurations=CI_CONFIGURATIONS):
    """Library paths, relative to root, that the corners of the configurations and of their
    included limits files name."""
    root = Path(root)
    named = set()
    for name in configurations:
        path = root / "signoff" / f"{name}.toml"
        data = read_toml(path)
        includes = listed(data.get("include", []), "include", path)
        for part, content in [(path, data), *((root / include, read_toml(root / include))
                                              for include in includes)]:
            for corner in content.get("corner", []):
                named.update(resolve(entry, data.get("vars", {}), path)
                             for entry in listed(corner.get("lib", []), "lib", part))
    return named


def unnamed_libraries(library_folder, root, configurations=CI_CONFIGURATIONS):
    """Released libraries that no configuration of CI names, so that none ships unjudged."""
    root = Path(root)
    folder = root / library_folder
    if not (root / "signoff").is_dir():
        raise CharacterisationError(f"no configuration folder {root / 'signoff'}")
    named = named_libraries(root, configurations)
    unnamed = []
    for path in sorted(folder.glob("*.lib")):
        relative = path.relative_to(root).as_posix()
        if not any(fnmatch.fnmatchcase(relative, pattern) for pattern in named):
            unnamed.append(path.name)
    return unnamed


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
