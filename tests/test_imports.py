# ==============================================================================
#  test_imports.py    import cycles between lirtas modules
# ==============================================================================

import ast

import pytest

from lirtas import ROOT

PACKAGE = "lirtas"


def sources(folder):
    """Source text of every module of a package folder: {module: text}."""
    found = {path.stem: path.read_text() for path in sorted(folder.glob("*.py"))}
    if "__init__" not in found:
        raise FileNotFoundError(f"{folder}: no __init__.py")
    return found


def named(node, texts):
    """Package modules that one import statement names."""
    if isinstance(node, ast.Import):
        parts = [alias.name.split(".") for alias in node.names]
        return [part[1] if len(part) > 1 else "__init__" for part in parts if part[0] == PACKAGE]
    if not isinstance(node, ast.ImportFrom):
        return []
    parts = node.module.split(".") if node.module else []
    if node.level == 0 and parts[:1] == [PACKAGE]:
        parts = parts[1:]
    elif node.level != 1:
        return []
    if parts:
        return [parts[0]]
    # a name that is no module is taken from __init__
    return [alias.name if alias.name in texts else "__init__" for alias in node.names]


def graph(texts):
    """Package modules that each module imports, at the top or inside a
    function: {module: set of modules}."""
    edges = {}
    for module, text in texts.items():
        edges[module] = set()
        for node in ast.walk(ast.parse(text, filename=f"{module}.py")):
            for target in named(node, texts):
                if target not in texts:
                    raise LookupError(f"{module}.py imports {PACKAGE}.{target}, which has no source")
                edges[module].add(target)
    return edges


def reach(edges, start):
    seen, stack = set(), list(edges[start])
    while stack:
        module = stack.pop()
        if module not in seen:
            seen.add(module)
            stack.extend(edges[module])
    return seen


def cycles(edges):
    """Groups of modules that import one another at some depth, sorted."""
    reached = {module: reach(edges, module) for module in edges}
    return sorted({tuple(sorted(other for other in reached[module] if module in reached[other]))
                   for module in edges if module in reached[module]})


# ------------------------------------------------------------------------------
#  The package
# ------------------------------------------------------------------------------

def test_no_cycle():
    found = cycles(graph(sources(ROOT / PACKAGE)))
    assert not found, "import cycles: " + "; ".join(", ".join(group) for group in found)


def test_edges_seen():
    edges = graph(sources(ROOT / PACKAGE))
    assert {"squarelaw", "sizes", "topology", "__init__"} <= edges["oppoint"]
    assert "oppoint" in edges["engine"]


# ------------------------------------------------------------------------------
#  The checker itself
# ------------------------------------------------------------------------------

MADE_UP = {
    "__init__": "ROOT = None\n",
    "alpha":    "from . import ROOT\nfrom .beta import value\n",
    "beta":     "def value():\n    from . import alpha\n    return alpha\n",
    "gamma":    "import lirtas.alpha\nfrom lirtas import beta\n",
}


def test_made_up_cycle():
    edges = graph(MADE_UP)
    assert edges == {"__init__": set(), "alpha": {"__init__", "beta"}, "beta": {"alpha"}, "gamma": {"alpha", "beta"}}
    assert cycles(edges) == [("alpha", "beta")]


def test_self_import():
    assert cycles(graph({"__init__": "", "alpha": "from . import alpha\n"})) == [("alpha",)]


@pytest.mark.parametrize("text, error", [
    ("from .ghost import value\n",  LookupError),
    ("import lirtas.ghost\n",       LookupError),
    ("def value(:\n",               SyntaxError),
])
def test_bad_source(text, error):
    with pytest.raises(error):
        graph({"__init__": "", "alpha": text})


def test_missing_package(tmp_path):
    (tmp_path / "alpha.py").write_text("")
    with pytest.raises(FileNotFoundError):
        sources(tmp_path)
