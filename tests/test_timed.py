import re
import subprocess
import sys

from benches import ROOT

TIMED = ROOT / "tools" / "timed"
LINE = re.compile(r"^step (\S+)\s+([\d.]+) s  cpu\s+([\d.]+) s  \(exit (\d+)\)$", re.MULTILINE)

BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"


def timed(*command):
    done = subprocess.run(["bash", str(TIMED), "demo", *command], capture_output=True, text=True)
    found = LINE.search(done.stdout)
    assert found, done.stdout
    name, wall, cpu, code = found.groups()
    assert name == "demo"
    return done.returncode, float(wall), float(cpu), int(code)


def test_waiting_step_uses_no_cpu():
    code, wall, cpu, printed = timed("sleep", "0.5")
    assert (code, printed) == (0, 0)
    assert wall >= 0.5
    assert cpu < 0.2


def test_busy_child_and_grandchild_are_counted():
    # 0.6 s of CPU in a process that bash -c forks, a grandchild of the step, then 0.6 s more in its last command
    code, wall, cpu, _ = timed("bash", "-c", f"{sys.executable} -c '{BUSY}'; {sys.executable} -c '{BUSY}'")
    assert code == 0
    assert 1.1 <= cpu <= wall + 0.2


def test_exit_code_is_kept():
    code, _, _, printed = timed("bash", "-c", "exit 3")
    assert (code, printed) == (3, 3)


def test_missing_command_fails():
    code, _, _, printed = timed("glamix-no-such-command")
    assert code != 0 and printed == code
