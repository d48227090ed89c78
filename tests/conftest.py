import os
import subprocess
from pathlib import Path

import pytest

from aglay import rules, template


@pytest.fixture(scope="session")
def table():
    return rules.load()


@pytest.fixture(scope="session")
def shape():
    return template.load()


@pytest.fixture(scope="session")
def bands(shape):
    # the active band heights that aglay.build folds with
    return {"n": shape.n_active[1] - shape.n_active[0], "p": shape.p_active[1] - shape.p_active[0]}


@pytest.fixture(scope="session")
def dry_run():
    """The commands that make -n -B prints for a target, run from the project's root."""
    def run(target):
        environment = {key: value for key, value in os.environ.items()
                       if key not in ("PYTHON", "MAKEFLAGS", "MAKEOVERRIDES", "MFLAGS", "MAKELEVEL")}
        done = subprocess.run(["make", "-n", "-B", "--no-print-directory", target],
                              cwd=Path(__file__).resolve().parent.parent, env=environment,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        return done.stdout.splitlines()
    return run
