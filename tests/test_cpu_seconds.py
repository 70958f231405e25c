"""CPU seconds reported by benches/cpu_seconds.sh"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cpu_seconds.sh"

# Burn a known amount of CPU, then ask the script from below, as ngspice's shell does
BURN = """
import os, subprocess, sys, time
start = time.process_time()
while time.process_time() - start < float(sys.argv[1]):
    pass
result = subprocess.run(["sh", "-c", "sh " + sys.argv[2]], capture_output=True, text=True)
times = os.times()
print(result.stdout.strip())
print("own =", times.user + times.system)
sys.exit(result.returncode)
"""


def run_as_ngspice(tmp_path, seconds):
    fake = tmp_path / "ngspice"
    fake.symlink_to(os.path.realpath(sys.executable))
    result = subprocess.run([str(fake), "-c", BURN, str(seconds), str(SCRIPT)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    reported = float(re.search(r"^cpu_s = (\S+)$", result.stdout, re.M).group(1))
    own = float(re.search(r"^own = (\S+)$", result.stdout, re.M).group(1))
    return reported, own


@pytest.mark.parametrize("seconds", [0.4, 1.2])
def test_reports_the_calling_process(tmp_path, seconds):
    reported, own = run_as_ngspice(tmp_path, seconds)
    print(f"burned {seconds} s, script reports {reported} s, process counts {own:.2f} s")
    assert reported >= seconds - 0.05
    assert reported == pytest.approx(own, abs=0.15)


def test_fails_outside_ngspice():
    result = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "no ngspice above this shell" in result.stderr
    assert "cpu_s" not in result.stdout
