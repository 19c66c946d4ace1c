import os
import subprocess
import sys

import numpy as np
import pytest

import window
from runlog import InputError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8


def square(time, first_rise, period, high_for, edge=100e-12):
    """A clock that starts rising at first_rise, with linear edges."""
    phase = np.mod(time - first_rise, period)
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - high_for) / edge, 0, 1)
    return np.where(time < first_rise, 0.0, wave) * VDD


def bench_signals(stop=420e-9, start_at=65e-9, div_first=1e-9, div_period=6.4e-9, div_high=1.92e-9):
    time = np.arange(0, stop, 10e-12)
    ref_clk = square(time, 0.0, 20e-9, 9.9e-9)
    start = np.clip((time - start_at) / 100e-12, 0, 1) * VDD
    div_clk = square(time, div_first, div_period, div_high)
    return time, ref_clk, start, div_clk


def test_window_opens_and_closes_on_the_counter_edges():
    opened, closed, edges = window.window_edges(*bench_signals(), VDD, 8)
    # S0 is the edge at 80 ns, so the window runs from the edge at 140 ns to the one at 300 ns
    assert opened == pytest.approx(140.05e-9, abs=5e-12)
    assert closed == pytest.approx(300.05e-9, abs=5e-12)
    assert edges == 25


def test_window_length_follows_the_window():
    _, closed, edges = window.window_edges(*bench_signals(stop=600e-9), VDD, 16)
    assert closed == pytest.approx(460.05e-9, abs=5e-12)
    assert edges == 50


def test_rising_edges_not_falling_ones():
    # 7 ns period: the first rise 0.1 periods into the window and the first fall
    # 0.9 periods in, so 23 rising and 22 falling edges lie inside
    signals = bench_signals(div_first=140.75e-9, div_period=7e-9, div_high=5.6e-9)
    assert window.window_edges(*signals, VDD, 8)[2] == 23


def test_start_after_an_edge_moves_s0_to_the_next():
    opened, _, _ = window.window_edges(*bench_signals(start_at=80.2e-9), VDD, 8)
    assert opened == pytest.approx(160.05e-9, abs=5e-12)


def test_short_run_or_still_signals_fail():
    with pytest.raises(InputError):
        window.window_edges(*bench_signals(stop=250e-9), VDD, 8)
    time, ref_clk, start, div_clk = bench_signals()
    with pytest.raises(InputError):
        window.window_edges(time, ref_clk, start, np.zeros_like(time), VDD, 8)
    with pytest.raises(InputError):
        window.window_edges(time, ref_clk, np.zeros_like(time), div_clk, VDD, 8)


def write_run(folder, count_line="count = 25", signals=None):
    time, ref_clk, start, div_clk = signals or bench_signals()
    rows = "\n".join(f"{t:.6e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(time, ref_clk, start, div_clk))
    (folder / "window.dat").write_text("time v(ref_clk) v(start) v(div_clk)\n" + rows + "\n")
    (folder / "run.log").write_text(f"done_ns = 380.1\n{count_line}\ngated_edges = 25\n")


def run_script(folder, *extra):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "window.py"), "window.dat",
                           "--window", "8", "--vdd", str(VDD), *extra],
                          capture_output=True, text=True, cwd=folder)


def test_script_prints_the_error_as_a_magnitude(tmp_path):
    write_run(tmp_path, "count = 24")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "window_edges = 25" in result.stdout
    assert "window_count_error = 1" in result.stdout
    write_run(tmp_path, "count = 27")
    assert "window_count_error = 2" in run_script(tmp_path).stdout


def test_script_fails_on_missing_or_garbled_input(tmp_path):
    write_run(tmp_path, "count = 2x5")
    assert run_script(tmp_path).returncode != 0
    write_run(tmp_path, "no count here")
    assert run_script(tmp_path).returncode != 0
    write_run(tmp_path, "count = 25\ncount = 26")
    assert run_script(tmp_path).returncode != 0
    write_run(tmp_path)
    (tmp_path / "window.dat").write_text("time v(ref_clk)\n1 2\n")
    assert run_script(tmp_path).returncode != 0
    (tmp_path / "window.dat").unlink()
    assert run_script(tmp_path).returncode != 0
