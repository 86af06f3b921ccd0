"""Shared fixtures, and the known misses that run as non-strict expected failures."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN_MISSES = ROOT / "tests" / "known_misses.txt"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def known_misses():
    misses = {}
    for number, line in enumerate(KNOWN_MISSES.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        node, reason = fields[0], fields[1] if len(fields) > 1 else ""
        if not reason.strip():
            raise pytest.UsageError(f"{KNOWN_MISSES} line {number}: a known miss needs a reason")
        misses[node] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = known_misses()
    collected = {item.nodeid for item in items}
    files = {item.nodeid.split("::")[0] for item in items}

    # A listed miss that no longer exists would hide nothing, so name it
    stale = [node for node in misses if node.split("::")[0] in files and node not in collected]
    if stale:
        raise pytest.UsageError(f"{KNOWN_MISSES} lists tests that do not exist: {', '.join(stale)}")

    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=False))


class PostResult:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in completed.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))


@pytest.fixture
def run_post(tmp_path):
    """Run a post script on a case file copied into a fresh run folder."""

    def run(script, case=None, table=None, arguments=(), environment=None, folder=True):
        if case is not None:
            (tmp_path / table).write_bytes((CASES / case).read_bytes())
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        if folder:
            env["SIGNOFF_DIR"] = str(tmp_path)
        env.update(environment or {})
        completed = subprocess.run(
            [sys.executable, str(ROOT / "benches" / script), *arguments],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
        return PostResult(completed)

    return run
