import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "fcount_cosim.vvp")


def test_counter_in_dcosim_counts_the_gated_edges():
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    if not os.path.exists(MODEL):
        pytest.fail("build/fcount_cosim.vvp is missing: run make cosim first")
    result = subprocess.run(["ngspice", "-b", os.path.join("tests", "cases", "cosim_smoke.sp")],
                            capture_output=True, text=True, cwd=ROOT, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    count = int(float(re.search(r"cosim_count = ([0-9.e+]+)", log).group(1)))
    edges = int(float(re.search(r"gated_edges = ([0-9.e+]+)", log).group(1)))
    assert count == edges and 20 <= count <= 30
