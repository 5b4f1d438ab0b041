# ============================================================================
# test_imports.py    Import direction of the product, harness and datasheet
# ============================================================================

import ast
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "imports"

# A package may import only the packages listed after it.
ALLOWED = {
    "noaci":           set(),
    "noaci_bench":     {"noaci"},
    "noaci_datasheet": {"noaci", "noaci_bench"},
}


def import_graph(root, packages):
    """Return {module: set of project modules it imports}, every import counted.

    Imports inside functions count too, since a late import still ties the two.
    """
    graph = {}
    for package in packages:
        folder = Path(root) / package
        files = sorted(folder.glob("*.py"))
        if not files:
            raise FileNotFoundError(f"package {package} has no modules under {folder}")
        for path in files:
            name = package if path.stem == "__init__" else f"{package}.{path.stem}"
            try:
                tree = ast.parse(path.read_text(), str(path))
            except SyntaxError as error:
                raise ValueError(f"{path}: does not parse ({error.msg})") from None
            targets = set()
            for node in ast.walk(tree):
                if isinstance(node, ast.Import):
                    targets |= {alias.name for alias in node.names}
                elif isinstance(node, ast.ImportFrom):
                    if node.level:
                        raise ValueError(f"{path}:{node.lineno}: relative import")
                    # from package import module names a module; from module import name does not
                    targets |= {f"{node.module}.{alias.name}" for alias in node.names}
                    targets.add(node.module)
            graph[name] = targets
    modules = set(graph)
    return {name: {target for target in targets if target in modules and target != name}
            for name, targets in graph.items()}


def find_cycle(graph):
    """Return one import cycle as a list of modules, or [] when there is none."""
    state, stack = {}, []

    def visit(name):
        state[name] = "open"
        stack.append(name)
        for target in sorted(graph[name]):
            if state.get(target) == "open":
                return stack[stack.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        stack.pop()
        state[name] = "done"
        return []

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return []


def wrong_direction(graph, allowed):
    return sorted((name, target) for name, targets in graph.items() for target in targets
                  if target.split(".")[0] != name.split(".")[0]
                  and target.split(".")[0] not in allowed[name.split(".")[0]])


# ----------------------------------------------------------------------------
# The project
# ----------------------------------------------------------------------------

def test_project_has_no_import_cycle():
    graph = import_graph(ROOT, ALLOWED)
    assert find_cycle(graph) == []


def test_project_imports_point_one_way():
    graph = import_graph(ROOT, ALLOWED)
    assert wrong_direction(graph, ALLOWED) == []
    # the datasheet reads the harness's ngspice readers, so the graph is not empty
    assert "noaci_bench.ngspice" in graph["noaci_datasheet.common"]


# ----------------------------------------------------------------------------
# Known cases
# ----------------------------------------------------------------------------

def test_cycle_case_is_found():
    graph = import_graph(CASES / "cycle", ["pkg_a", "pkg_b"])
    assert graph["pkg_a.a"] == {"pkg_b.b"}
    assert graph["pkg_b.b"] == {"pkg_a", "pkg_a.a"}
    assert find_cycle(graph) == ["pkg_a.a", "pkg_b.b", "pkg_a.a"]


def test_cycle_case_breaks_the_direction():
    graph = import_graph(CASES / "cycle", ["pkg_a", "pkg_b"])
    assert wrong_direction(graph, {"pkg_a": {"pkg_b"}, "pkg_b": set()}) == [
        ("pkg_b.b", "pkg_a"), ("pkg_b.b", "pkg_a.a")]
    assert wrong_direction(graph, {"pkg_a": set(), "pkg_b": {"pkg_a"}}) == [("pkg_a.a", "pkg_b.b")]


def test_garbled_module_fails():
    with pytest.raises(ValueError, match="does not parse"):
        import_graph(CASES / "garbled", ["pkg_a"])


def test_missing_package_fails():
    with pytest.raises(FileNotFoundError):
        import_graph(CASES / "cycle", ["pkg_c"])
