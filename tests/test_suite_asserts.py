"""A test that asserts nothing is a defect (Rules: "A test that asserts
nothing, a check that cannot fail ... each is a defect").

Every test function and test method of tests/test_*.py must hold an `assert`,
a `raise`, a `pytest.raises` / `pytest.warns` (as a context or a call) or a
`pytest.fail`, or call a helper that does: a function of the same file, of
conftest.py, or of a helper module beside the tests (scratchdirs, gdscases),
resolved by the syntax tree, through helpers that call helpers, or a
function nested in the test. The project's own checker functions a test may
call as its whole check are listed in RAISING, each with the reason it fails
loudly. Fixtures do not count: a test asserts what it meant to check itself.
"""
from __future__ import annotations

import ast
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).parent
PLANTED = TESTS / "cases" / "suite" / "planted_no_assert.py"

# Project functions that are a test's check by themselves: each raises when
# what it checks is wrong (called as written in the tests, module.function).
# None today: a test that only calls a checker asserts what the checker
# returns (test_generate.test_lengths_with_um_accepted asserts the count of
# lengths generate.check_units read). One added here says why it raises.
RAISING: dict[str, str] = {}

FRAMEWORK = {"pytest.raises", "pytest.warns", "pytest.fail"}
SCOPES = (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef, ast.Lambda)


def _body_nodes(fn: ast.AST):
    """The nodes of a function's own body: nested defs and lambdas are
    helpers, judged when called."""
    stack = list(ast.iter_child_nodes(fn))
    while stack:
        node = stack.pop()
        yield node
        if not isinstance(node, SCOPES):
            stack.extend(ast.iter_child_nodes(node))


class Module:
    """One file's functions, its classes' methods and the tests-folder helper
    modules it imports."""

    def __init__(self, path: Path, suite: "Suite"):
        self.path = path
        self.suite = suite
        self.tree = ast.parse(path.read_text(), str(path))
        self.defs: dict[str, ast.AST] = {}
        self.classes: dict[str, dict[str, ast.AST]] = {}
        self.names: dict[str, tuple[str, str]] = {}     # imported name -> (helper module, its name)
        self.modules: dict[str, str] = {}               # alias -> helper module
        for node in self.tree.body:
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
                self.defs[node.name] = node
            elif isinstance(node, ast.ClassDef):
                self.classes[node.name] = {n.name: n for n in node.body
                                           if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}
            elif isinstance(node, ast.ImportFrom) and node.module and not node.level \
                    and (suite.folder / f"{node.module}.py").is_file():
                for a in node.names:
                    self.names[a.asname or a.name] = (node.module, a.name)
            elif isinstance(node, ast.Import):
                for a in node.names:
                    if (suite.folder / f"{a.name}.py").is_file():
                        self.modules[a.asname or a.name] = a.name

    def tests(self) -> list[tuple[str, ast.AST, str | None]]:
        """(name, def, class or None) of every test pytest collects here."""
        out = [(n, d, None) for n, d in self.defs.items() if n.startswith("test")]
        for cls, methods in self.classes.items():
            if cls.startswith("Test"):
                out += [(f"{cls}.{n}", d, cls) for n, d in methods.items() if n.startswith("test")]
        return out

    def resolve(self, func: ast.expr, local: dict[str, ast.AST], cls: str | None):
        """The (module, def) a call's function names, or None."""
        if isinstance(func, ast.Name):
            if func.id in local:
                return self, local[func.id]
            if func.id in self.defs:
                return self, self.defs[func.id]
            if func.id in self.names:
                mod, name = self.names[func.id]
                other = self.suite.module(self.suite.folder / f"{mod}.py")
                return (other, other.defs[name]) if name in other.defs else None
            conftest = self.suite.conftest
            if conftest is not None and conftest is not self and func.id in conftest.defs:
                return conftest, conftest.defs[func.id]
        if isinstance(func, ast.Attribute) and isinstance(func.value, ast.Name):
            if func.value.id == "self" and cls and func.attr in self.classes.get(cls, {}):
                return self, self.classes[cls][func.attr]
            if func.value.id in self.modules:
                other = self.suite.module(self.suite.folder / f"{self.modules[func.value.id]}.py")
                return (other, other.defs[func.attr]) if func.attr in other.defs else None
        return None

    def checks(self, fn: ast.AST, cls: str | None = None, seen: set | None = None) -> bool:
        """Whether fn asserts or raises, itself or through a helper it calls."""
        seen = set() if seen is None else seen
        if id(fn) in seen:
            return False
        seen.add(id(fn))
        local = {n.name: n for n in _body_nodes(fn) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}
        calls = []
        for node in _body_nodes(fn):
            if isinstance(node, (ast.Assert, ast.Raise)):
                return True
            if isinstance(node, ast.Call):
                name = ast.unparse(node.func)
                if name in FRAMEWORK or name in RAISING:
                    return True
                calls.append(node.func)
        for func in calls:
            target = self.resolve(func, local, cls)
            if target is not None and target[0].checks(target[1], cls if target[0] is self else None, seen):
                return True
        return False

    def assertless(self) -> list[str]:
        return [name for name, fn, cls in self.tests() if not self.checks(fn, cls)]


class Suite:
    def __init__(self, folder: Path):
        self.folder = folder
        self._modules: dict[Path, Module] = {}
        c = folder / "conftest.py"
        self.conftest = self.module(c) if c.is_file() else None

    def module(self, path: Path) -> Module:
        if path not in self._modules:
            self._modules[path] = Module(path, self)
        return self._modules[path]


def assertless(path: Path, folder: Path = TESTS) -> list[str]:
    """The tests of `path` that assert nothing."""
    return Suite(folder).module(path).assertless()


def test_the_planted_file_is_caught_and_only_its_assertless_test():
    assert assertless(PLANTED) == ["test_computes_and_asserts_nothing"]


@pytest.mark.parametrize("source, flagged", [
    ("def test_a():\n    assert 1\n", False),
    ("def test_a():\n    x = 1\n", True),
    ("import pytest\ndef test_a():\n    with pytest.raises(ValueError):\n        int('x')\n", False),
    ("import pytest\ndef test_a():\n    pytest.raises(ValueError, int, 'x')\n", False),
    ("import pytest\ndef test_a():\n    with pytest.warns(UserWarning):\n        pass\n", False),
    ("import pytest\ndef test_a():\n    pytest.fail('x')\n", False),
    ("def test_a():\n    if 1:\n        raise AssertionError\n", False),
    # a nested helper counts when called, not when only defined
    ("def test_a():\n    def h():\n        assert 1\n    h()\n", False),
    ("def test_a():\n    def h():\n        assert 1\n    return h\n", True),
    # helpers through helpers; a helper that recurses and asserts nothing
    ("def g():\n    assert 1\ndef h():\n    g()\ndef test_a():\n    h()\n", False),
    ("def h():\n    h()\ndef test_a():\n    h()\n", True),
    # an assert in a lambda handed to other code is not the test's check
    ("def test_a():\n    f = lambda: 1\n    f()\n", True),
    # test methods, and self's helpers
    ("class TestA:\n    def test_b(self):\n        self.h()\n    def h(self):\n        assert 1\n", False),
    ("class TestA:\n    def test_b(self):\n        self.h()\n    def h(self):\n        pass\n", True),
    # a project call is not a check unless listed in RAISING
    ("from distem import generate\ndef test_a():\n    generate.check_units('box 0um 0um 1um 1um')\n", True),
])
def test_the_check_sees_each_kind_of_check(source, flagged, tmp_path):
    f = tmp_path / "test_x.py"
    f.write_text(source)
    expect = (["TestA.test_b"] if "class TestA" in source else ["test_a"]) if flagged else []
    assert assertless(f, tmp_path) == expect


def test_a_listed_checker_counts(tmp_path, monkeypatch):
    monkeypatch.setitem(RAISING, "generate.check_units", "raises DistemError on a length without um")
    f = tmp_path / "test_x.py"
    f.write_text("from distem import generate\ndef test_a():\n    generate.check_units('box 0um 0um 1um 1um')\n"
                 "def test_b():\n    generate.render(None, None)\n")
    assert assertless(f, tmp_path) == ["test_b"]


def test_a_conftest_helper_counts(tmp_path):
    (tmp_path / "conftest.py").write_text("def must(x):\n    assert x\n")
    f = tmp_path / "test_x.py"
    f.write_text("def test_a():\n    must(1)\ndef test_b():\n    print(1)\n")
    assert assertless(f, tmp_path) == ["test_b"]


def test_every_test_of_the_suite_asserts():
    found = {p.name: assertless(p) for p in sorted(TESTS.glob("test_*.py"))}
    assert {k: v for k, v in found.items() if v} == {}
    assert sum(len(Suite(TESTS).module(p).tests()) for p in TESTS.glob("test_*.py")) > 100


def test_pytest_does_not_collect_the_planted_cases():
    """tests/cases holds inputs, not tests: pytest's configuration collects none there."""
    root = TESTS.parent
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        str(TESTS / "cases")], cwd=root, capture_output=True, text=True)
    assert r.returncode == 5, r.stdout + r.stderr          # 5: no tests collected
    assert "planted_no_assert" not in r.stdout
