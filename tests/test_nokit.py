"""Without the kit a run says `nokit` and fails; a missing tool is named."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from distem import paths
from distem.errors import MissingTool

REPO = Path(__file__).resolve().parent.parent


def _env_without_kit() -> dict:
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    return env


def test_cli_reports_nokit_and_fails():
    p = subprocess.run([sys.executable, "-m", "distem.cli", "check", "inv_2"], cwd=REPO,
                       env=_env_without_kit(), capture_output=True, text=True, timeout=120)
    assert p.returncode != 0
    assert "nokit" in p.stderr


def test_pytest_reports_nokit_and_fails():
    p = subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-q",
                        "tests/test_views.py"], cwd=REPO, env=_env_without_kit(),
                       capture_output=True, text=True, timeout=120)
    assert p.returncode != 0
    assert "nokit" in p.stdout + p.stderr


def test_missing_tool_is_named(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(MissingTool, match="'magic'"):
        paths.tool("magic")
