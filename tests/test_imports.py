import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "pll"


def imports(folder, package="pll"):
    """{module: modules of the package that it imports anywhere in its file, in a function too}"""
    modules = {path.stem for path in folder.glob("*.py")}
    found = {}
    for path in folder.glob("*.py"):
        named = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                named |= {alias.name.split(".")[1] for alias in node.names
                          if alias.name.startswith(package + ".")}
            elif isinstance(node, ast.ImportFrom):
                if node.level == 0 and node.module == package or node.level == 1 and node.module is None:
                    named |= {alias.name for alias in node.names}
                elif node.level == 0 and (node.module or "").startswith(package + "."):
                    named.add(node.module.split(".")[1])
                elif node.level == 1:
                    named.add(node.module.split(".")[0])
        found[path.stem] = named & modules - {path.stem}
    return found


def cycles(graph):
    """Each module that can reach itself through the imports, with one such path."""
    found = {}
    for start in graph:
        paths, seen = [[start]], set()
        while paths:
            path = paths.pop()
            for module in sorted(graph[path[-1]]):
                if module == start:
                    found[start] = path + [start]
                    break
                if module not in seen:
                    seen.add(module)
                    paths.append(path + [module])
            if start in found:
                break
    return found


def test_no_module_of_pll_is_imported_back():
    graph = imports(PACKAGE)
    assert "bandtable" in graph["model"] and {"model", "bandtable", "noise"} <= graph["blocks"]
    assert not graph["bandtable"]
    assert cycles(graph) == {}


def test_lazy_and_relative_imports_make_a_cycle(tmp_path):
    (tmp_path / "table.py").write_text("import math\n\n\ndef run():\n    from pll import bench\n    return bench\n")
    (tmp_path / "bench.py").write_text("from .model import fit\n")
    (tmp_path / "model.py").write_text("import pll.table as table\n")
    (tmp_path / "plain.py").write_text("from pll.model import fit\n")
    graph = imports(tmp_path)
    assert graph == {"table": {"bench"}, "bench": {"model"}, "model": {"table"}, "plain": {"model"}}
    assert cycles(graph)["table"] == ["table", "bench", "model", "table"]
    assert "plain" not in cycles(graph)
