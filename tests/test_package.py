import ast
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FLOOR = ("akaread", "akaread.kit", "akaread.ngspice", "akaread.render", "akaread.results", "akaread.sim",
         "akaread.sizes", "akaread.tables")
BLOCKS = ("akaread.slice", "akaread.reference")


# MODULES OF A PACKAGE
def package_modules(root, package):
    """{dotted name: source} of every module of a package under root."""
    found = {}
    for path in sorted((Path(root) / package).rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def imports_of(name, path, modules):
    """Modules of the package that one module imports, at its top or inside a function.

    A name taken from a package is the submodule of that name where there is one, else the package itself."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name in modules)
        elif isinstance(node, ast.ImportFrom):
            base = node.module
            if node.level:
                base = importlib.util.resolve_name("." * node.level + (node.module or ""), package)
            for alias in node.names:
                if f"{base}.{alias.name}" in modules:
                    found.add(f"{base}.{alias.name}")
                elif base in modules:
                    found.add(base)
    found.discard(name)
    return found


def import_graph(root, package):
    modules = package_modules(root, package)
    return {name: imports_of(name, path, modules) for name, path in modules.items()}


def circles(graph):
    """Every group of two or more modules that import each other in a circle (strongly connected), sorted."""
    index, low, stack, groups = {}, {}, [], []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        for target in sorted(graph[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while group[-1:] != [node]:
                group.append(stack.pop())
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return sorted(groups)


def block_modules_after(statement):
    """Block modules in sys.modules of a fresh interpreter once the statement has run."""
    script = (f"{statement}\nimport sys\n"
              f"print(' '.join(sorted(name for name in sys.modules if name.startswith({BLOCKS!r}))))")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.split()


def imports(names):
    return "\n".join(f"import {name}" for name in names)


# FLOOR AND BLOCKS
def test_floor_loads_no_block():
    assert block_modules_after(imports(FLOOR)) == []


def test_floor_check_sees_a_block_module():
    assert block_modules_after(imports(FLOOR + ("akaread.slice.spec",))) == ["akaread.slice", "akaread.slice.spec"]


@pytest.mark.parametrize("block, other", [("akaread.slice", "akaread.reference"), ("akaread.reference", "akaread.slice")])
def test_block_loads_no_other_block(block, other):
    names = sorted(name for name in package_modules(ROOT, "akaread") if name.startswith(block))
    loaded = block_modules_after(imports(names))
    assert set(names) <= set(loaded)
    assert [name for name in loaded if name.startswith(other)] == []


def test_command_loads_both_blocks():
    # The top-level command imports the error classes of both blocks, so both must show.
    loaded = block_modules_after("import akaread.__main__")
    assert any(name.startswith("akaread.slice.") for name in loaded)
    assert any(name.startswith("akaread.reference.") for name in loaded)


# IMPORT CIRCLES
def test_package_has_no_import_circle():
    graph = import_graph(ROOT, "akaread")
    assert {"akaread.slice.engine", "akaread.reference.engine", "akaread.views.command"} <= set(graph)
    assert circles(graph) == []


def write_package(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_circle_through_a_function_import_is_found(tmp_path):
    write_package(tmp_path, {
        "planted/__init__.py": "",
        "planted/first.py": "from planted import second\n\nNAME = 1\n",
        "planted/second.py": "def late():\n    from planted.first import NAME\n    return NAME\n",
        "planted/third.py": "from planted import first\n",
    })
    assert circles(import_graph(tmp_path, "planted")) == [["planted.first", "planted.second"]]


def test_circle_of_relative_imports_is_found(tmp_path):
    write_package(tmp_path, {
        "planted/__init__.py": "",
        "planted/inner/__init__.py": "from . import low\n",
        "planted/inner/low.py": "from .. import top\n",
        "planted/top.py": "import planted.inner\n",
    })
    assert circles(import_graph(tmp_path, "planted")) == [["planted.inner", "planted.inner.low", "planted.top"]]


def test_chain_without_a_circle_passes(tmp_path):
    write_package(tmp_path, {
        "planted/__init__.py": "",
        "planted/first.py": "from planted import second\n",
        "planted/second.py": "from planted.third import NAME\n",
        "planted/third.py": "NAME = 1\n",
    })
    graph = import_graph(tmp_path, "planted")
    assert graph["planted.first"] == {"planted.second"} and graph["planted.second"] == {"planted.third"}
    assert circles(graph) == []
