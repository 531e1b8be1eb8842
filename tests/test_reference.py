import ast

from twin_margin import ROOT, corners


def test_reference_corner_is_written_once():
    found = {}
    for path in sorted((ROOT / "twin_margin").glob("*.py")):
        tree = ast.parse(path.read_text())
        count = sum(isinstance(node, ast.Constant) and node.value == corners.REFERENCE
                    for node in ast.walk(tree))
        if count:
            found[path.name] = count

    # the studied step and the cache check's warm corner name a corner, not the reference
    assert found == {"corners.py": 1, "tables.py": 1, "cachecheck.py": 1}
