import os
import re
import subprocess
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
