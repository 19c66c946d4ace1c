import os
import subprocess
import sys

import numpy as np
import pytest

import coverage
import edges
import linefit
from runlog import InputError, read_points

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_script(name, *args, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", name), *args],
                          capture_output=True, text=True, env=env)


# COVERAGE

def tuning_log(tmp_path, rows):
    lines = [f"point: code {code} vtune {vtune} f_mhz {f} swing_vpp 1.5" for code, vtune, f in rows]
    path = tmp_path / "run.log"
    path.write_text("header\n" + "\n".join(lines) + "\n")
    return path


def test_coverage_picks_best_code_either_order():
    rows = [{"code": "00", "f_mhz": "2440"}, {"code": "00", "f_mhz": "2700"},
            {"code": "01", "f_mhz": "2300"}, {"code": "01", "f_mhz": "2580"}]
    assert coverage.coverage(rows) == ("01", 30.0)
    assert coverage.coverage(rows[2:] + rows[:2]) == ("01", 30.0)


def test_coverage_negative_when_no_code_spans():
    rows = [{"code": "00", "f_mhz": "2470"}, {"code": "00", "f_mhz": "2700"},
            {"code": "01", "f_mhz": "2300"}, {"code": "01", "f_mhz": "2530"}]
    assert coverage.coverage(rows) == ("00", -20.0)


def test_coverage_script_prints_margin(tmp_path):
    log = tuning_log(tmp_path, [("10", 0.2, 2400), ("10", 1.6, 2600)])
    result = run_script("coverage.py", str(log))
    assert result.returncode == 0
    assert "cover_mhz = 50.00" in result.stdout


def test_coverage_fails_on_garbled_or_missing(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("point: code 01 vtune 0.2 f_mhz abc\n")
    assert run_script("coverage.py", str(path)).returncode != 0
    assert run_script("coverage.py", str(tmp_path / "none.log")).returncode != 0
    path.write_text("nothing here\n")
    assert run_script("coverage.py", str(path)).returncode != 0
    path.write_text("point: code 01 vtune 0.2 f_mhz 2400\n")
    assert run_script("coverage.py", str(path)).returncode != 0


# LINE FIT

def test_linefit_exact_line_is_zero():
    amplitudes = np.linspace(0.6, 2.0, 8)
    error, slope, offset = linefit.line_error_pct(amplitudes, 0.4 * amplitudes + 0.05)
    assert error < 1e-9
    assert slope == pytest.approx(0.4)


def test_linefit_known_bow():
    amplitudes = np.array([0.6, 1.0, 1.4, 2.0])
    outputs = 0.5 * amplitudes
    outputs[1] *= 1.2
    error, _, _ = linefit.line_error_pct(amplitudes, outputs)
    assert 10 < error < 20


def test_linefit_refuses_falling_or_short():
    with pytest.raises(InputError):
        linefit.line_error_pct([0.6, 1.0, 2.0], [0.3, 0.2, 0.1])
    with pytest.raises(InputError):
        linefit.line_error_pct([0.6, 1.0], [0.1, 0.2])


def test_linefit_script(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("".join(f"point: amp_vpp {a:.2f} det_v {0.3 * a:.4f}\n" for a in np.linspace(0.6, 2.0, 8)))
    result = run_script("linefit.py", str(path))
    assert result.returncode == 0 and "det_error_pct = 0.000" in result.stdout
    path.write_text("point: amp_vpp 0.6\n")
    assert run_script("linefit.py", str(path)).returncode != 0


# PRESCALER EDGES

def synthetic_prescaler(ratio, vdd=1.8, low=0.05, high=1.75, f=2.5e9, periods=5, offset=0.3):
    time = np.arange(0, periods * ratio / f, 1 / f / 40)
    carrier = 0.2 * np.sin(2 * np.pi * f * time + offset)
    phase = (time * f / ratio) % 1.0
    divided = np.where(phase < 0.5, high, low)
    return time, carrier, divided


def test_edges_counts_sixteen():
    time, carrier, divided = synthetic_prescaler(16)
    counts, high, low = edges.divided_periods(time, carrier, divided, 1.8)
    assert counts and all(count == 16 for count in counts)
    assert high == pytest.approx(1.75 / 1.8 * 100)
    assert low == pytest.approx(0.05 / 1.8 * 100)


def test_edges_catches_factor_two_and_swapped_levels():
    time, carrier, divided = synthetic_prescaler(8)
    counts, _, _ = edges.divided_periods(time, carrier, divided, 1.8)
    assert all(count == 8 for count in counts)
    time, carrier, divided = synthetic_prescaler(32)
    assert all(count == 32 for count in edges.divided_periods(time, carrier, divided, 1.8)[0])
    time, carrier, divided = synthetic_prescaler(16, low=0.4, high=1.2)
    _, high, low = edges.divided_periods(time, carrier, divided, 1.8)
    assert high < 90 and low > 10


def test_edges_worst_level_either_order():
    time, carrier, divided = synthetic_prescaler(16, periods=6)
    split = time.size // 2
    first = divided.copy()
    first[:split] = np.where(first[:split] > 0.9, 1.6, first[:split])
    second = divided.copy()
    second[split:] = np.where(second[split:] > 0.9, 1.6, second[split:])
    for case in (first, second):
        _, high, _ = edges.divided_periods(time, carrier, case, 1.8)
        assert high == pytest.approx(1.6 / 1.8 * 100)


def test_edges_refuses_flat_or_garbled(tmp_path):
    time, carrier, divided = synthetic_prescaler(16)
    with pytest.raises(InputError):
        edges.divided_periods(time, carrier, np.full_like(divided, 0.9), 1.8)
    path = tmp_path / "p.dat"
    path.write_text("time v(clk) v(div)\n0 0 0\n1e-12 x 0\n")
    assert run_script("edges.py", str(path), "--vdd", "1.8").returncode != 0
    assert run_script("edges.py", str(tmp_path / "missing.dat"), "--vdd", "1.8").returncode != 0


def test_edges_script_reads_wrdata(tmp_path):
    time, carrier, divided = synthetic_prescaler(16)
    path = tmp_path / "p.dat"
    rows = "\n".join(f"{t:.6e} {c:.6e} {d:.6e}" for t, c, d in zip(time, carrier, divided))
    path.write_text("time v(clk_p,clk_n) v(div_clk)\n" + rows + "\n")
    result = run_script("edges.py", str(path), "--vdd", "1.8")
    assert result.returncode == 0
    counts = [line for line in result.stdout.splitlines() if line.startswith("divide_count")]
    assert len(counts) == 3 and all(line.endswith("= 16") for line in counts)


def test_tuning_pct_per_code():
    rows = [{"code": "00", "f_mhz": "2000"}, {"code": "00", "f_mhz": "2220"},
            {"code": "01", "f_mhz": "2100"}, {"code": "01", "f_mhz": "2000"}]
    result = coverage.tuning_pct(rows)
    assert result["00"] == pytest.approx(11.0)
    assert result["01"] == pytest.approx(5.0)


def test_edges_script_fails_when_no_table_matches(tmp_path):
    result = run_script("edges.py", str(tmp_path / "prescaler_*.dat"), "--vdd", "1.8")
    assert result.returncode != 0
