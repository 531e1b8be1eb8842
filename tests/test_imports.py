import ast
from pathlib import Path

from twin_margin import ROOT

PACKAGE = ROOT / "twin_margin"


def imports(path):
    """Modules of the package that a file imports, at its top or inside a function."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                names.add(node.module.split(".")[0])
            else:
                names.update(alias.name for alias in node.names)
    return names


def graph():
    modules = {path.stem for path in PACKAGE.glob("*.py")} - {"__init__"}
    return {name: imports(PACKAGE / f"{name}.py") & modules for name in modules}


def circle(edges):
    """One circle of imports, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(edges[name]):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_the_package_imports_in_no_circle():
    assert circle(graph()) is None


def test_a_circle_is_found():
    assert circle({"pool": {"tables"}, "tables": {"refine"}, "refine": {"tables"}}) == \
        ["tables", "refine", "tables"]


def test_bracket_imports_neither_the_tables_nor_the_pool():
    edges = graph()
    assert not {"tables", "pool", "tasks"} & edges["bracket"]
    assert not {"tables", "pool", "tasks"} & edges["refine"]
