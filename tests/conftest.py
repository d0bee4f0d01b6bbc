import math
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


ECHOED = re.compile(r"(?m)^(\w+) +=[ \t]*(.*?)[ \t]*$")
NGSPICE_ERROR = re.compile(r"(?im)^[ \t]*error\b.*$")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset sourcepath = ( $sourcepath {root} )\n"


class Measured:
    def __init__(self, result):
        self.returncode = result.returncode
        self.log = result.stdout + result.stderr
        self.errors = NGSPICE_ERROR.findall(self.log)
        self.printed = dict(ECHOED.findall(result.stdout))

    def number(self, name):
        try:
            return float(self.printed.get(name, ""))
        except ValueError:
            return None

    def __getitem__(self, name):
        assert self.returncode == 0 and not self.errors, self.log
        value = self.number(name)
        assert value is not None and math.isfinite(value), f"{name} = {self.printed.get(name)}"
        return value

    def failed(self, name):
        """True when ngspice stopped or reported an error, or printed no number for name."""
        return self.returncode != 0 or bool(self.errors) or self.number(name) is None


def control_section(deck):
    match = re.search(r"(?ms)^\.control\b.*?^\.endc\b.*?$", (ROOT / deck).read_text())
    assert match, f"{deck} has no .control section"
    return match.group(0)


@pytest.fixture
def measure(tmp_path):
    """Runs the .control section of a bench deck after a stand-in circuit from tests/cases.

    replace maps an element of the stand-in to the line that takes its place, "" to leave it out.
    """

    def run(deck, circuit, replace=None, **parameters):
        # the stand-ins' own includes are written out, so that replace reaches into them too
        text = re.sub(r"(?m)^\.include (tests/cases/\S+)$", lambda match: (ROOT / match.group(1)).read_text(),
                      (CASES / circuit).read_text())
        lines = text.splitlines()
        for name, line in (replace or {}).items():
            index = [number for number, old in enumerate(lines) if old.split()[:1] == [name]]
            assert len(index) == 1, f"{circuit} has no element {name}"
            lines[index[0]] = line
        text = "\n".join(lines)
        for name in parameters:
            assert re.search(rf"(?m)^\.param .*\b{name}=", text), f"{circuit} has no parameter {name}"

        # later .param lines take over the stand-in's own
        overrides = "".join(f".param {name}={value}\n" for name, value in parameters.items())
        (tmp_path / "standin.sp").write_text(f"{text}\n{overrides}{control_section(deck)}\n.end\n")
        (tmp_path / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
        result = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True,
                                text=True, timeout=60)
        return Measured(result)

    return run
