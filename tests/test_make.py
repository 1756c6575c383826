import os
import re
import subprocess

from benches import ROOT


def pytest_workers(env):
    # The suite may itself run under make, whose flags must not reach this dry run
    env = {key: value for key, value in env.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    done = subprocess.run(["make", "-n", "pytest"], cwd=ROOT, env=env, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    found = re.findall(r"-m pytest -q -n (\S+) --dist loadfile", done.stdout)
    assert len(found) == 1, done.stdout
    return found[0]


def test_pytest_takes_one_worker_per_core_of_the_affinity():
    assert pytest_workers(dict(os.environ)) == str(len(os.sched_getaffinity(0)))


def test_pytest_workers_ignore_omp_num_threads():
    # .ci/run sets OMP_NUM_THREADS=1, which GNU nproc would answer with 1
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    assert pytest_workers(env) == str(len(os.sched_getaffinity(0)))
