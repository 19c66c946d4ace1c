import os
import subprocess
import sys

import numpy as np
import pytest

import recognise
from recognise import NEVER_NS, Ring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_DESIRED = 2.5e9
F_QUADRATURE = 2.4e9
F_ALTERNATE = 1.41e9
RUN = 60e-9


def time_axis(length=RUN, step=10e-12):
    return np.arange(0, length, step)


def desired(time, amplitude=0.4):
    wave = amplitude * np.cos(2 * np.pi * F_DESIRED * time)
    a = np.array([wave] * 4)
    return a, -a, np.zeros_like(a)


def rotating_quadrature(time, amplitude=0.4):
    a = np.array([amplitude * np.cos(2 * np.pi * F_QUADRATURE * time + k * np.pi / 2) for k in range(4)])
    return a, -a, np.zeros_like(a)


def standing_quadrature(time, amplitude=0.4):
    wave = amplitude * np.cos(2 * np.pi * F_QUADRATURE * time)
    a = np.array([wave * c for c in (1, 0, -1, 0)])
    return a, -a, np.zeros_like(a)


def alternate(time, amplitude=0.4):
    wave = amplitude * np.cos(2 * np.pi * F_ALTERNATE * time)
    a = np.array([wave * s for s in (1, -1, 1, -1)])
    return a, a.copy(), 0.5 * a


def ring_of(time, pattern, common=1.0):
    a, b, m = pattern
    return Ring(time, a + common, b + common, m + common)


def test_desired_mode_holds_from_the_start():
    time = time_axis()
    ring = ring_of(time, desired(time))
    assert ring.carrier == pytest.approx(F_DESIRED, rel=1e-3)
    assert recognise.startup_ns(ring, 0.0) == pytest.approx(0.0)


@pytest.mark.parametrize("pattern", [rotating_quadrature, standing_quadrature, alternate])
def test_parasitic_patterns_never_pass(pattern):
    time = time_axis()
    assert recognise.startup_ns(ring_of(time, pattern(time)), 0.0) == NEVER_NS


def test_swapped_slab_end_fails():
    time = time_axis()
    a, b, m = desired(time)
    b[2] = -b[2]
    assert recognise.startup_ns(ring_of(time, (a, b, m)), 0.0) == NEVER_NS


def test_mixture_with_quadrature_tone():
    time = time_axis()
    for level_db, expected_pass in ((-15, False), (-25, True)):
        a, b, m = desired(time)
        qa, qb, _ = rotating_quadrature(time, 0.4 * 10 ** (level_db / 20))
        result = recognise.startup_ns(ring_of(time, (a + qa, b + qb, m)), 0.0)
        assert (result < NEVER_NS) == expected_pass, level_db


def test_late_takeover_is_timed():
    time = time_axis(120e-9)
    switch = 50e-9
    qa, qb, qm = rotating_quadrature(time)
    da, db, dm = desired(time)
    late = time >= switch
    a = np.where(late, da, qa)
    b = np.where(late, db, qb)
    result = recognise.startup_ns(ring_of(time, (a, b, qm)), 0.0)
    assert 45 <= result <= 55
    assert recognise.startup_ns(ring_of(time, (a, b, qm)), 10e-9) == pytest.approx(result - 10, abs=1.01)


def test_growth_counts_until_grown():
    time = time_axis(100e-9)
    envelope = np.clip((time - 10e-9) / 30e-9, 0, 1)
    a, b, m = desired(time)
    result = recognise.startup_ns(ring_of(time, (a * envelope, b * envelope, m)), 0.0)
    assert 25 <= result <= 40


def test_quiet_midpoint_rule():
    time = time_axis()
    a, b, m = desired(time)
    loud = 0.2 * a
    assert recognise.startup_ns(ring_of(time, (a, b, loud)), 0.0) == NEVER_NS


def test_settled_phases_and_offsets():
    time = time_axis()
    a, b, m = desired(time)
    b[1] += 0.03
    ring = ring_of(time, (a, b, m))
    phases, offsets = recognise.settled_figures(ring)
    assert all(abs(phase - 180) < 0.5 for phase in phases)
    assert offsets[2] == pytest.approx(0.03, abs=2e-3)
    assert max(offsets[0], offsets[1], offsets[3]) < 2e-3


def write_table(path, time, pattern):
    a, b, m = pattern
    columns = [time]
    for k in range(4):
        columns += [a[k] + 1, b[k] + 1]
    columns += list(m + 1)
    header = "time " + " ".join(recognise.COLUMNS)
    np.savetxt(path, np.array(columns).T, header=header, comments="")


def test_script_on_desired_and_garbled(tmp_path):
    time = time_axis()
    path = tmp_path / "ring.dat"
    write_table(path, time, desired(time))
    script = os.path.join(ROOT, "scripts", "recognise.py")
    result = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
    assert result.returncode == 0 and "mode time 0.00 ns" in result.stdout
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:1] + [line.rsplit(" ", 1)[0] for line in text[1:]]) + "\n")
    assert subprocess.run([sys.executable, script, str(path)], capture_output=True).returncode != 0
    assert subprocess.run([sys.executable, script, str(tmp_path / "none.dat")], capture_output=True).returncode != 0


def test_quiet_ring_never_passes():
    time = time_axis()
    assert recognise.startup_ns(ring_of(time, desired(time, amplitude=0.02)), 0.0) == NEVER_NS


def test_reenable_script_fails_on_missing_run(tmp_path):
    script = os.path.join(ROOT, "scripts", "reenable.py")
    result = subprocess.run([sys.executable, script, "20"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0


def test_reenable_script_times_from_the_rising_en(tmp_path):
    time = time_axis(210e-9)
    switch = 100e-9
    qa, qb, qm = rotating_quadrature(time)
    da, db, dm = desired(time)
    late = time >= switch
    write_table(tmp_path / "reenable_20.dat", time, (np.where(late, da, qa), np.where(late, db, qb), qm))
    script = os.path.join(ROOT, "scripts", "reenable.py")
    result = subprocess.run([sys.executable, script, "20"], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0
    value = float(result.stdout.split("reenable_ns = ")[1])
    assert 100 - 50.15 - 1.5 <= value <= 100 - 50.15 + 1.5
