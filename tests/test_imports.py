# ------------------------------------------------------------------------------
# test_imports.py : the package's imports form no circle
# ------------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


class ReadError(Exception):
    """A package whose imports cannot be read."""


# ------------------------------------------------------------------------------
# Reading the imports
# ------------------------------------------------------------------------------

def modules(folder):
    """{dotted name: path} of every module of the package in folder, the package's __init__ under its own name."""
    folder = Path(folder)
    if not (folder / "__init__.py").is_file():
        raise ReadError(f"{folder} is no package (no __init__.py)")
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = (folder.name, *path.relative_to(folder).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def _target(name, known):
    """The module of the package that an imported dotted name lands in, or None outside the package."""
    while name:
        if name in known:
            return name
        name = name.rpartition(".")[0]
    return None


def imports(name, path, known):
    """The package's modules that one module imports anywhere in its text, function bodies included."""
    try:
        tree = ast.parse(Path(path).read_text(), filename=str(path))
    except SyntaxError as error:
        raise ReadError(f"{path} cannot be parsed: {error.msg} (line {error.lineno})") from None
    package = name if Path(path).name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {_target(alias.name, known) for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rpartition(".")[0]
            source = ".".join(part for part in (base if node.level else "", node.module or "") if part)
            for alias in node.names:
                found.add(_target(f"{source}.{alias.name}", known) or _target(source, known))
    return found - {None, name}


def graph(folder):
    known = modules(folder)
    return {name: imports(name, path, known) for name, path in known.items()}


def circles(edges):
    """Every set of two or more modules that reach each other by imports, each as a sorted list (Tarjan)."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(edges.get(node, ())):
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            part = []
            while True:
                other = stack.pop()
                on_stack.discard(other)
                part.append(other)
                if other == node:
                    break
            if len(part) > 1:
                found.append(sorted(part))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(found)


# ------------------------------------------------------------------------------
# The package
# ------------------------------------------------------------------------------

def test_the_package_has_no_import_circle():
    edges = graph(ROOT / "nemora")
    assert len(edges) > 20
    assert circles(edges) == []


def test_the_writers_import_nothing_of_views_and_predict_no_cell_model():
    edges = graph(ROOT / "nemora")
    for writer in ("nemora.netlist", "nemora.schematic", "nemora.datasheet"):
        assert "nemora.views" not in edges[writer]
    assert {"nemora.netlist", "nemora.schematic", "nemora.datasheet"} <= edges["nemora.views"]
    assert not edges["nemora.predict"] & {"nemora.bump", "nemora.sine", "nemora.cosine"}


# ------------------------------------------------------------------------------
# The reader on small packages
# ------------------------------------------------------------------------------

def package(folder, files):
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_two_modules_that_import_each_other_are_a_circle(tmp_path):
    folder = package(tmp_path / "loop", {"a.py": "from . import b\n",
                                         "b.py": "from .a import thing\n",
                                         "c.py": "from . import a\n"})
    assert circles(graph(folder)) == [["loop.a", "loop.b"]]


def test_an_import_inside_a_function_counts(tmp_path):
    folder = package(tmp_path / "loop", {"a.py": "def f():\n    from .b import g\n    return g\n",
                                         "b.py": "import loop.a\n"})
    assert circles(graph(folder)) == [["loop.a", "loop.b"]]


def test_a_circle_through_a_subpackage_and_two_levels_up(tmp_path):
    folder = package(tmp_path / "loop", {"sub/__init__.py": "",
                                         "sub/deep.py": "from ..top import x\n",
                                         "top.py": "from .sub.deep import y\n"})
    assert circles(graph(folder)) == [["loop.sub.deep", "loop.top"]]


def test_a_chain_without_a_circle_passes_in_either_order(tmp_path):
    for name, order in (("down", ("a", "b")), ("up", ("b", "a"))):
        first, second = order
        folder = package(tmp_path / name, {f"{first}.py": f"from . import {second}\nimport os\n",
                                           f"{second}.py": "import json\n"})
        edges = graph(folder)
        assert edges[f"{name}.{first}"] == {f"{name}.{second}"}
        assert circles(edges) == []


def test_a_garbled_module_fails(tmp_path):
    folder = package(tmp_path / "loop", {"a.py": "from . import (b\n"})
    with pytest.raises(ReadError, match="cannot be parsed"):
        graph(folder)


def test_a_folder_that_is_no_package_fails(tmp_path):
    with pytest.raises(ReadError, match="no package"):
        graph(tmp_path / "missing")
