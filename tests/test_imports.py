# ============================================================================
# test_imports.py  No import loops among the package's modules
# ============================================================================
import ast
from pathlib import Path

import networkx as nx

PACKAGE = Path(__file__).parents[1] / "src" / "sortarc"


def module_names(package: Path) -> dict[str, Path]:
    names = {}
    for path in package.rglob("*.py"):
        parts = (package.name, *path.relative_to(package).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def import_graph(package: Path) -> nx.DiGraph:
    """Every import of one module of the package by another, at any depth of
    the file (imports inside functions too). Importing a module also runs
    its parent packages, so those count, except the importer's own."""
    modules = module_names(package)
    graph = nx.DiGraph()
    for name, path in modules.items():
        graph.add_node(name)
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
                targets = [f"{node.module}.{alias.name}"
                           if f"{node.module}.{alias.name}" in modules else node.module
                           for alias in node.names]
            else:
                continue
            for target in targets:
                if target not in modules:
                    continue
                if target != name:
                    graph.add_edge(name, target)
                parts = target.split(".")
                for depth in range(1, len(parts)):
                    parent = ".".join(parts[:depth])
                    if parent in modules and parent != name and not name.startswith(parent + "."):
                        graph.add_edge(name, parent)
    return graph


def loops(package: Path) -> list[list[str]]:
    return sorted(sorted(cycle) for cycle in nx.simple_cycles(import_graph(package)))


def test_package_has_no_import_loop():
    assert module_names(PACKAGE), f"no modules found under {PACKAGE}"
    assert loops(PACKAGE) == []


# ----------------------------------------------------------------------------
# The loop finder on small packages
# ----------------------------------------------------------------------------
def write_package(root: Path, files: dict[str, str]) -> Path:
    package = root / "case"
    for name, text in {"__init__.py": "", **files}.items():
        path = package / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return package


def test_direct_loop_is_found(tmp_path):
    package = write_package(tmp_path, {"a.py": "from case import b\n",
                                       "b.py": "from case.a import thing\n"})
    assert loops(package) == [["case.a", "case.b"]]


def test_loop_through_a_function_import_is_found(tmp_path):
    package = write_package(tmp_path, {
        "a.py": "from case import b\n",
        "b.py": "import case.c\n",
        "c.py": "def late():\n    from case.a import thing\n"})
    assert loops(package) == [["case.a", "case.b", "case.c"]]


def test_loop_through_a_package_that_imports_its_modules_is_found(tmp_path):
    package = write_package(tmp_path, {"jobs/__init__.py": "from case.jobs import arc\n",
                                       "jobs/arc.py": "from case.jobs import register\n"})
    assert loops(package) == [["case.jobs", "case.jobs.arc"]]


def test_imports_in_one_direction_pass(tmp_path):
    package = write_package(tmp_path, {"jobs/__init__.py": "",
                                       "jobs/base.py": "import math\n",
                                       "jobs/arc.py": "from case.jobs.base import Job\n",
                                       "study.py": "def jobs():\n    from case.jobs import arc\n"})
    assert loops(package) == []
