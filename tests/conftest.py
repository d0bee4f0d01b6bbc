import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"(\w+) = (\S+)")


class Outcome:
    def __init__(self, result):
        self.returncode = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr

    @property
    def figures(self):
        assert self.returncode == 0, self.stderr
        figures = {}
        for line in self.stdout.splitlines():
            match = FIGURE.fullmatch(line)
            assert match, f"not a figure line: {line!r}"
            figures[match.group(1)] = float(match.group(2))
        return figures

    @property
    def failed(self):
        return self.returncode != 0 and self.stdout == "" and self.stderr != ""


@pytest.fixture
def bench():
    """Runs a bench script from the project root as the sign-off command does."""

    def run(script, *arguments, signoff_dir=None):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir is not None:
            environment["SIGNOFF_DIR"] = str(signoff_dir)
        result = subprocess.run(
            [sys.executable, f"benches/{script}", *map(str, arguments)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
        )
        return Outcome(result)

    return run
