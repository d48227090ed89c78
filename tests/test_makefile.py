import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def characteriser_jobs(cpus):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("JOBS", "MAKEFLAGS", "MAKEOVERRIDES", "MFLAGS", "MAKELEVEL")}
    environment["OMP_NUM_THREADS"] = "1"
    run = subprocess.run(["taskset", "-c", cpus, "make", "-n", "-B", "--no-print-directory",
                          "build/lib/aglay_typ_1p20V_25C.lib"],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"aglay\.characterise [^\n]*(?:\\\n[^\n]*)*--jobs (\d+)", run.stdout)
    assert found, run.stdout[-2000:]
    return int(found[-1])


def test_one_cpu_gives_one_job():
    assert characteriser_jobs("0") == 1


def test_jobs_follow_the_affinity_not_omp_threads():
    cpus = sorted(os.sched_getaffinity(0))
    if len(cpus) < 2:
        pytest.fail("this test needs two cpus to tell the affinity from OMP_NUM_THREADS")
    assert characteriser_jobs(f"{cpus[0]},{cpus[1]}") == 2


def test_fresh_clone_makes_the_venv_before_any_python_step(dry_run):
    lines = dry_run("all")
    first = lambda pattern: next(k for k, line in enumerate(lines) if re.search(pattern, line))
    venv = first(r"-m venv --system-site-packages \.venv$")
    install = first(r"\.venv/bin/python -m pip install")
    python = first(r"\.venv/bin/python (-m aglay|block/)")
    assert venv < install < python


def test_venv_installs_the_pinned_packages(dry_run):
    lines = dry_run("venv")
    install = "\n".join(line for line in lines if "pip install" in line or "tomllib" in line)
    snippet = re.search(r"-c '(import tomllib.*?)'\)", install, re.S)
    assert snippet, install
    run = subprocess.run([sys.executable, "-c", snippet.group(1).replace("\\\n", "")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    packages = run.stdout.split()
    assert {name.split("==")[0] for name in packages} >= {"liberty-parser", "ortools", "pytest"}
    assert all("==" in name for name in packages)


def test_ci_calls_make_check_alone():
    script = (ROOT / ".ci" / "run").read_text()
    calls = re.findall(r"^\s*(make\b.*|.*\bpip install.*)$", script, re.M)
    assert calls == ["make check"]
