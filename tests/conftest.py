import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


class Result:
    def __init__(self, completed):
        self.returncode = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr
        self.figures = {}
        for line in completed.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            assert equals, f"stray line on stdout: {line!r}"
            self.figures[name] = float(value)

    def expect_failure(self, text=None):
        assert self.returncode != 0
        assert self.stdout == ""
        lines = self.stderr.strip().splitlines()
        assert len(lines) == 1, self.stderr
        if text is not None:
            assert text in lines[0]


@pytest.fixture
def run_cli():
    """Run one measure module as the testbench scripts do, from the project root."""

    def run(module, *args, env_dir=None):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if env_dir is not None:
            env["SIGNOFF_DIR"] = str(env_dir)
        completed = subprocess.run(
            [sys.executable, "-m", f"measure.{module}", *map(str, args)],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        return Result(completed)

    return run


def write_columns(path, *columns):
    """Write columns in the ngspice wrdata layout (numdgt=15)."""
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write("".join(f" {value: .15e}" for value in row) + " \n")
