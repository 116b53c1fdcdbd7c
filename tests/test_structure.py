# ----------------------------------------------------------------------------
# test_structure.py      Package imports point one way, down
# ----------------------------------------------------------------------------

import ast
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "shrubcell"


def _module(path):
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def _modules():
    return {_module(path): path for path in PACKAGE.rglob("*.py")}


def _imports(path, known):
    """Package modules that one file imports, at any depth of the file."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name in known}
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            if node.module not in known:
                continue
            found.add(node.module)
            found |= {f"{node.module}.{alias.name}" for alias in node.names
                      if f"{node.module}.{alias.name}" in known}
    return found


def graph():
    modules = _modules()
    return {name: _imports(path, modules) - {name} for name, path in modules.items()}


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for child in sorted(edges.get(node, ())):
            if state.get(child) == "open":
                return trail[trail.index(child):] + [child]
            if child not in state:
                found = visit(child, trail + [child])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def test_cycle_finder_sees_a_loop_and_a_tree():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b", "c"}, "b": {"c"}, "c": set()}) is None


def test_imports_form_no_cycle():
    assert cycle(graph()) is None


@pytest.mark.parametrize("command", ["shrubcell.build", "shrubcell.split"])
def test_commands_are_imported_by_no_module(command):
    edges = graph()
    if command not in edges:
        pytest.fail(f"{command} is missing")
    users = sorted(name for name, imported in edges.items() if command in imported)
    assert users == []


@pytest.mark.parametrize("low", ["shrubcell.netlist", "shrubcell.network", "shrubcell.rg",
                                 "shrubcell.kits"])
def test_lower_modules_import_no_study_bench_or_command(low):
    edges = graph()
    above = {name for name in edges if name.startswith(("shrubcell.study", "shrubcell.extract"))}
    above |= {"shrubcell.build", "shrubcell.split", "shrubcell.sweep"}
    assert not edges[low] & above, f"{low} imports {sorted(edges[low] & above)}"
