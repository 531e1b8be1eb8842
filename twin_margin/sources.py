import ast
import functools
from pathlib import Path

from . import ROOT, CharacterisationError

PACKAGE = "twin_margin"
# commands of the command line that characterise and write libraries
COMMANDS = ("characterise", "write_liberty", "merge", "write_seeds")


def module_file(root, name):
    """File of a module of the package, or None for one outside it."""
    parts = name.split(".")
    if parts[0] != PACKAGE:
        return None
    base = Path(root).joinpath(*parts)
    for path in (base.with_suffix(".py"), base / "__init__.py"):
        if path.is_file():
            return path
    return None


def imported(nodes, module):
    """Modules that the import statements among nodes may load, and the strings they hold."""
    package = module.split(".")
    modules, strings = set(), set()
    for node in nodes:
        if isinstance(node, ast.Import):
            modules.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module
            if node.level:
                base = ".".join(package[:len(package) - node.level] + ([base] if base else []))
            modules.add(base)
            modules.update(f"{base}.{alias.name}" for alias in node.names)
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            strings.add(node.value)
    return modules, strings


@functools.lru_cache(maxsize=256)
def survey(path, module, stamp):
    """Imports and strings of one source, kept while its size and time stamp hold."""
    try:
        tree = ast.parse(Path(path).read_text(encoding="utf-8"), filename=str(path))
    except (OSError, UnicodeDecodeError, SyntaxError) as error:
        raise CharacterisationError(f"cannot read source {path}: {error}") from None
    if module != f"{PACKAGE}.cli":
        return imported(ast.walk(tree), module)

    # the command line at module level and in its library commands only
    defined = {node.name for node in tree.body if isinstance(node, ast.FunctionDef)}
    lacking = sorted(set(COMMANDS) - defined)
    if lacking:
        raise CharacterisationError(f"{path} defines no {', '.join(lacking)}")
    nodes = [inner for node in tree.body
             if not isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef))
             or node.name in COMMANDS for inner in ast.walk(node)]
    return imported(nodes, module)


def paths(root=ROOT):
    """Files under root that characterisation and writing run or read, sorted and relative."""
    root = Path(root)
    entry = root / PACKAGE / "cli.py"
    if not entry.is_file():
        raise CharacterisationError(f"no command line {entry} to follow the imports of")

    # modules by their imports
    found, strings = {}, set()
    waiting = [f"{PACKAGE}.cli"]
    while waiting:
        name = waiting.pop()
        path = module_file(root, name)
        if path is None or path in found:
            continue
        stat = path.stat()
        # a package's relative imports start from the package itself
        module = f"{name}.__init__" if path.name == "__init__.py" else name
        found[path], named = survey(str(path), module, (stat.st_mtime_ns, stat.st_size))
        strings |= named
        waiting += [".".join(other.split(".")[:depth]) for other in found[path]
                    for depth in range(1, other.count(".") + 2)]

    # data files that the modules name
    data = [path for path in (root / PACKAGE).iterdir()
            if path.name in strings and path.suffix != ".py" and path.name != "__pycache__"]
    return sorted(path.relative_to(root).as_posix() for path in [*found, *data])
