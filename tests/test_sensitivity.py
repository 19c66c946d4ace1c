import math
import os
import subprocess
import sys

import numpy as np
import pytest

import sensitivity
from runlog import InputError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INPUT_HZ = 2.5e9


def run_script(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sensitivity.py"), *args],
                          capture_output=True, text=True)


def output_wave(ratio, frequency=INPUT_HZ, cycles=42, swing=1.2, phase=0.4, glitch=False):
    """Clock and a limited differential output at frequency / ratio, 50 points a clock cycle."""
    time = np.arange(0, cycles / frequency, 1 / frequency / 50)
    clock = 0.2 * np.sin(2 * np.pi * frequency * time)
    output = swing / 2 * np.tanh(4 * np.sin(2 * np.pi * frequency / ratio * time + phase))
    if glitch:
        # one extra pulse in the ninth clock cycle, as when the divider races
        inside = (time * frequency > 8.3) & (time * frequency < 8.6)
        output[inside] = -output[inside]
    return time, clock, output


# DIVIDE BY TWO

def test_halved_output_divides():
    time, _, output = output_wave(2)
    assert sensitivity.divides_by_two(time, output, INPUT_HZ)
    assert sensitivity.divides_by_two(time, -output, INPUT_HZ)


def test_feedthrough_third_and_quarter_do_not_divide():
    for ratio in (1, 3, 4):
        time, _, output = output_wave(ratio, cycles=42 * ratio)
        assert not sensitivity.divides_by_two(time, output, INPUT_HZ)


def test_halved_output_judged_at_its_own_frequency():
    # the same wave is a feedthrough at half the input, or a divide by four at twice it
    time, _, output = output_wave(2)
    assert not sensitivity.divides_by_two(time, output, INPUT_HZ / 2)
    assert not sensitivity.divides_by_two(time, output, INPUT_HZ * 2)


def test_racing_and_drifting_outputs_fail():
    time, _, output = output_wave(2, glitch=True)
    assert not sensitivity.divides_by_two(time, output, INPUT_HZ)
    time, _, output = output_wave(2.02)
    assert not sensitivity.divides_by_two(time, output, INPUT_HZ)
    # a period 0.2% long drifts 0.08 of a cycle over 21 edges, 0.4% drifts 0.16
    time, _, output = output_wave(2 * 1.002)
    assert sensitivity.divides_by_two(time, output, INPUT_HZ)
    time, _, output = output_wave(2 * 1.004)
    assert not sensitivity.divides_by_two(time, output, INPUT_HZ)


def test_small_swing_or_short_window_fails():
    time, _, output = output_wave(2, swing=0.25)
    assert not sensitivity.divides_by_two(time, output, INPUT_HZ)
    time, _, output = output_wave(2, cycles=30)
    assert not sensitivity.divides_by_two(time, output, INPUT_HZ)


def test_garbled_wave_refused():
    time, _, output = output_wave(2)
    output[10] = np.nan
    with pytest.raises(InputError):
        sensitivity.divides_by_two(time, output, INPUT_HZ)
    with pytest.raises(InputError):
        sensitivity.divides_by_two(time[::-1], output, INPUT_HZ)
    with pytest.raises(InputError):
        sensitivity.divides_by_two(time, output[:-1], INPUT_HZ)


# SELF-OSCILLATION

def test_oscillation_frequency_exact():
    time = np.arange(0, 20e-9, 2e-12)
    output = 0.3 * np.sin(2 * np.pi * 5.3e9 * time + 1.0)
    assert sensitivity.oscillation_hz(time, output) == pytest.approx(5.3e9, rel=1e-4)
    assert sensitivity.oscillation_hz(time, -output) == pytest.approx(5.3e9, rel=1e-4)


def test_oscillation_refuses_quiet_or_unsteady():
    time = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(InputError):
        sensitivity.oscillation_hz(time, 0.05 * np.sin(2 * np.pi * 5e9 * time))
    chirp = 0.3 * np.sin(2 * np.pi * (3e9 + 1e17 * time) * time)
    with pytest.raises(InputError):
        sensitivity.oscillation_hz(time, chirp)


# MINIMUM AND WORST

def test_minimum_either_order_and_skips_misses():
    mhz = [9000, 10500, 12000]
    values = [40.0, 8.7, 25.0]
    assert sensitivity.minimum(mhz, values, [True] * 3) == (10500, 8.7)
    assert sensitivity.minimum(mhz[::-1], values[::-1], [True] * 3) == (10500, 8.7)
    assert sensitivity.minimum(mhz + [14000], values + [0.0], [True] * 3 + [False]) == (10500, 8.7)
    with pytest.raises(InputError):
        sensitivity.minimum(mhz, values, [False] * 3)


def test_reach_worst_either_order_inside_reach_only():
    mhz = [1000, 2000, 2500, 3000, 3500]
    values = [660.0, 437.0, 401.0, 379.0, 900.0]
    assert sensitivity.reach_worst(mhz, values, [True] * 5) == (2000, 437.0)
    assert sensitivity.reach_worst(mhz[::-1], values[::-1], [True] * 5) == (2000, 437.0)
    values = [660.0, 379.0, 401.0, 437.0, 900.0]
    assert sensitivity.reach_worst(mhz, values, [True] * 5) == (3000, 437.0)
    frequency, value = sensitivity.reach_worst(mhz, values, [True, True, False, True, True])
    assert frequency == 2500 and math.isinf(value)
    with pytest.raises(InputError):
        sensitivity.reach_worst([1000, 3500], [1.0, 2.0], [True, True])


# RUN FOLDERS

def test_corner_named_from_conditions():
    assert sensitivity.corner_name(TT_HEADER + "\n") == "tt"
    assert sensitivity.corner_name(SS_HOT_HEADER + "\n") == "ss_hot"
    assert sensitivity.corner_name("* run at ss, 1.71 V, 85 C, res low, cap low\n") == "ss_hot_lowrc"
    assert sensitivity.corner_name("* run at ss, 1.71 V, 70 C, res high, cap high") == "ss, 1.71 V, 70 C, res high, cap high"
    with pytest.raises(InputError):
        sensitivity.corner_name("* sensitivity: smallest differential sine\n")


def write_wave(path, time, clock, output):
    rows = "\n".join(f"{t:.9e} {c:.6e} {o:.6e}" for t, c, o in zip(time, clock, output))
    path.write_text(" time v(clk_p,clk_n) v(outd)\n" + rows + "\n")


TT_HEADER = "* run at tt, 1.8 V, 27 C"
SS_HOT_HEADER = "* run at ss, 1.71 V, 85 C, res high, cap high"


def fake_run(folder, header=TT_HEADER, extracted=False, self_osc_mhz=5300.0, printed_mhz=None):
    folder.mkdir()
    (folder / "run.sp").write_text(header + "\n.param vdd=1.8\n")
    mark = "* cml_divider_first, extracted by the project\n" if extracted else "* cml_divider_first\n"
    (folder / "cells.spice").write_text(mark + ".subckt cml_divider_first vdd vss vbn clkp clkn outp outn\n.ends\n")
    time = np.arange(10e-9, 30e-9, 2e-12)
    output = 0.3 * np.sin(2 * np.pi * self_osc_mhz * 1e6 * time)
    (folder / "self_osc.dat").write_text(" time v(outd)\n" + "\n".join(f"{t:.9e} {o:.6e}" for t, o in zip(time, output)) + "\n")
    points = {2000: (437.0, 431.0), 2500: (401.0, 395.0), 3000: (379.0, 373.0), 10500: (8.7, 8.6), 12000: (25.0, 24.6)}
    lines = [f"self_osc_mhz = {printed_mhz or self_osc_mhz}"]
    for mhz, (passed, failed) in points.items():
        write_wave(folder / f"pass_{mhz}.dat", *output_wave(2, frequency=mhz * 1e6))
        write_wave(folder / f"fail_{mhz}.dat", *output_wave(2.05, frequency=mhz * 1e6))
        lines.append(f"point: mhz {mhz} pass_mv {passed} fail_mv {failed} divides 1")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_script_prints_figures_and_plots(tmp_path):
    tt = fake_run(tmp_path / "tt")
    hot = fake_run(tmp_path / "hot", header=SS_HOT_HEADER, extracted=True, self_osc_mhz=5100.0)
    image = tmp_path / "sensitivity.png"
    result = run_script(str(tt), str(hot), "--plot", str(image))
    assert result.returncode == 0, result.stderr
    assert "tt, schematic" in result.stdout and "ss_hot, extracted" in result.stdout
    assert "self_osc_mhz = 5300.0" in result.stdout and "self_osc_mhz = 5100.0" in result.stdout
    assert "sens_min_mv = 8.70" in result.stdout and "sens_min_mhz = 10500" in result.stdout
    assert "sens_reach_mv = 437.00" in result.stdout and "sens_reach_mhz = 2000" in result.stdout
    assert 0 < image.stat().st_size < 60000


def test_script_plots_a_repeated_view_once(tmp_path):
    first = fake_run(tmp_path / "tt_drawn")
    second = fake_run(tmp_path / "tt_schematic")
    result = run_script(str(first), str(second))
    assert result.returncode == 0, result.stderr
    assert "plotted once" in result.stdout


def test_script_fails_on_missing_or_garbled(tmp_path):
    assert run_script(str(tmp_path / "none")).returncode != 0
    folder = fake_run(tmp_path / "run")
    log = (folder / "run.log").read_text()
    (folder / "run.log").write_text(log.replace("pass_mv 401.0", "pass_mv 4o1.0"))
    assert run_script(str(folder)).returncode != 0
    (folder / "run.log").write_text(log.replace("divides 1", "divides 2", 1))
    assert run_script(str(folder)).returncode != 0
    (folder / "run.log").write_text(log)
    (folder / "pass_2500.dat").unlink()
    result = run_script(str(folder))
    assert result.returncode != 0 and "2500 MHz" in result.stderr


def test_script_fails_when_deck_and_script_disagree(tmp_path):
    folder = fake_run(tmp_path / "run")
    write_wave(folder / "fail_3000.dat", *output_wave(2, frequency=3e9))
    assert run_script(str(folder)).returncode != 0
    folder = fake_run(tmp_path / "other")
    write_wave(folder / "pass_2000.dat", *output_wave(1, frequency=2e9))
    assert run_script(str(folder)).returncode != 0
    folder = fake_run(tmp_path / "printed", printed_mhz=5400.0)
    assert run_script(str(folder)).returncode != 0


def test_script_fails_when_sweep_stops_short(tmp_path):
    folder = fake_run(tmp_path / "run", self_osc_mhz=6100.0)
    result = run_script(str(folder))
    assert result.returncode != 0 and "below twice" in result.stderr
