import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "lawn"


def import_graph(folder, package="lawn"):
    """{module: modules of the package that it imports}, at any depth of the source, functions included."""
    modules = {path.stem: path for path in Path(folder).glob("*.py")}
    if not modules:
        raise FileNotFoundError(f"{folder} holds no module")
    graph = {}
    for name, path in modules.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith(package + ".")}
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module == package:
                found |= {alias.name for alias in node.names if alias.name in modules}
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and (node.module or "").startswith(package + "."):
                found.add(node.module.split(".")[1])
            elif isinstance(node, ast.ImportFrom) and node.level > 0:
                found |= {node.module.split(".")[0]} if node.module else {alias.name for alias in node.names}
        graph[name] = found & set(modules)
    return graph


def cycle(graph):
    """One import cycle as a list of modules that ends where it starts, or None."""
    state, path = {}, []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other)
                if found:
                    return found
        state[name] = "done"
        path.pop()
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def test_lawn_imports_form_no_cycle():
    graph = import_graph(PACKAGE)
    assert "runs" in graph and "datasheet" in graph
    found = cycle(graph)
    assert found is None, "import cycle: " + " -> ".join(found)


def test_shared_readers_sit_below_the_datasheet_and_the_sweeps():
    graph = import_graph(PACKAGE)
    for module in ("datasheet", "trim_sweep", "model_sweep"):
        assert "runs" in graph[module]
    assert not graph["runs"] & {"datasheet", "curves", "trim_sweep", "model_sweep"}


def write(folder, sources):
    folder.mkdir()
    for name, text in sources.items():
        (folder / f"{name}.py").write_text(text)
    return folder


def test_a_cycle_through_a_function_level_import_is_found(tmp_path):
    folder = write(tmp_path / "lawn", {"a": "from lawn import b\n",
                                       "b": "def f():\n    from lawn.c import g\n    return g\n",
                                       "c": "import lawn.a\n", "d": "from lawn import a\n"})
    assert cycle(import_graph(folder)) == ["a", "b", "c", "a"]


def test_no_cycle_in_a_chain_and_a_diamond(tmp_path):
    folder = write(tmp_path / "lawn", {"top": "from lawn import left, right\n", "left": "from lawn import base\n",
                                       "right": "from lawn.base import x\n", "base": "import numpy\nx = 1\n"})
    graph = import_graph(folder)
    assert graph == {"top": {"left", "right"}, "left": {"base"}, "right": {"base"}, "base": set()}
    assert cycle(graph) is None


def test_two_modules_importing_each_other_in_either_order(tmp_path):
    for first, second in (("a", "b"), ("b", "a")):
        folder = write(tmp_path / f"lawn_{first}", {first: f"from lawn import {second}\n", second: f"import lawn.{first}\n"})
        assert sorted(cycle(import_graph(folder))[:2]) == ["a", "b"]


def test_an_empty_or_garbled_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        import_graph(tmp_path / "none")
    folder = write(tmp_path / "lawn", {"a": "from lawn import (b\n", "b": ""})
    with pytest.raises(SyntaxError):
        import_graph(folder)
