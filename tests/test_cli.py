"""Bad input gets one clear line and exit 2: an unknown block, a missing tool."""
import os
import subprocess
import sys

import pytest

from pavo import ROOT, tools


def pavo(*args, **env):
    e = dict(os.environ, PDK="ihp-sg13g2")
    e.update(env)
    return subprocess.run([sys.executable, "-m", "pavo", *args], cwd=ROOT, env=e,
                          capture_output=True, text=True)


def test_unknown_block():
    p = pavo("sim", "--block", "nope")
    assert p.returncode == 2
    assert p.stderr.strip().splitlines() == [p.stderr.strip()]          # one line
    assert "unknown block 'nope'" in p.stderr and "dda_in" in p.stderr


def test_make_unknown_block():
    p = subprocess.run(["make", "-s", "sim", "BLOCK=nope"], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode != 0 and "unknown block 'nope'" in p.stderr and "Traceback" not in p.stderr


@pytest.mark.parametrize("tool,step", [("ngspice", "sim"), ("xschem", "sim"), ("magic", "layout"),
                                       ("klayout", "layout")])
def test_missing_tool(tmp_path, tool, step):
    """PATH holds every tool but one: the step names the missing one."""
    for name in ("ngspice", "xschem", "magic", "klayout", "git", "make"):
        where = __import__("shutil").which(name)
        if name != tool and where:
            (tmp_path / name).symlink_to(where)
    p = pavo(step, PATH=str(tmp_path))
    assert p.returncode == 2, p.stderr
    assert p.stderr.startswith(f"error: missing tool '{tool}'") and "Traceback" not in p.stderr, p.stderr
    assert len(p.stderr.strip().splitlines()) == 1


def test_missing_kit_python():
    p = pavo("drc", PYTHON_EXE="/nonexistent/python3")
    assert p.returncode == 2 and "missing tool '/nonexistent/python3'" in p.stderr


def test_every_step_names_its_tools():
    from pavo.__main__ import COMMANDS
    assert set(tools.STEP_TOOLS) <= set(COMMANDS)
    assert all(set(t) <= set(tools.HINT) for t in tools.STEP_TOOLS.values())


def test_nokit_is_exit_2():
    # a made-up kit: the one line says nokit and names the kit it was given
    p = pavo("sim", PDK="nokit")
    assert p.returncode == 2 and "nokit:" in p.stderr and "'nokit'" in p.stderr, p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and "Traceback" not in p.stderr


@pytest.mark.parametrize("cmd,want", [(["ngspice", "-v"], r"ngspice-45\b"), (["magic", "--version"], r"^8\.3\."),
                                      (["klayout", "-v"], r"KLayout 0\.30\."), (["xschem", "-v"], r"XSCHEM")])
def test_tool_versions(cmd, want):
    """The tools the brief names, in the versions the README and KIT_NOTES were measured on
    (ngspice 45, Magic 8.3, KLayout 0.30): another version is a different flow to re-measure."""
    import re
    p = subprocess.run(cmd, capture_output=True, text=True)
    assert re.search(want, p.stdout + p.stderr, re.M), (cmd, (p.stdout + p.stderr)[:300])


def import_graph(folder):
    """{module: modules of the same package it imports at module level} (imports inside
    functions, lazy for a tool or numpy, are not edges)."""
    import ast
    mods = {p.stem: p for p in folder.glob("*.py")}
    graph = {}
    for name, path in mods.items():
        deps = set()
        top = [n for n in ast.parse(path.read_text()).body if not isinstance(n, (ast.FunctionDef, ast.ClassDef))]
        for node in ast.walk(ast.Module(body=top, type_ignores=[])):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                deps |= {node.module.split(".")[0]} if node.module else {a.name for a in node.names}
        graph[name] = {d for d in deps if d in mods and d != name}
    return graph


def cycles(graph):
    """Every import cycle of a graph, as 'a -> b -> a'."""
    found = []

    def visit(n, path):
        for d in sorted(graph[n]):
            if d in path:
                found.append(" -> ".join(path[path.index(d):] + [d]))
            else:
                visit(d, path + [d])
    for n in graph:
        visit(n, [n])
    return found


def test_no_import_cycle(tmp_path):
    """The package's modules import each other without a cycle (the spec loads without the
    gate, the block loader without the spec); a planted cycle is found."""
    graph = import_graph(ROOT / "pavo")
    assert {"kinds", "schema"} <= graph["blocks"] and "spec" not in graph["blocks"], graph["blocks"]
    assert cycles(graph) == []
    (tmp_path / "a.py").write_text("from . import b\n")
    (tmp_path / "b.py").write_text("def f():\n    from . import a\n")
    assert cycles(import_graph(tmp_path)) == []               # a lazy import is no edge
    (tmp_path / "b.py").write_text("from .a import x\n")
    assert "a -> b -> a" in cycles(import_graph(tmp_path))
