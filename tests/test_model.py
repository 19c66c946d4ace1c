import os
import shutil

import numpy as np
import pytest

import model
from model import CHECK_V, CODES, ENABLE_AT, FIT_V, INDUCTANCE_H
from runlog import InputError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAW = (1.94e-12, 0.97e-12, 0.38, 0.31)
BAND_STEP_F = 0.075e-12
COUNT_VTUNE = 0.9


def relative(got, want):
    return np.abs(np.asarray(got, float) / np.asarray(want, float) - 1)


# CAPACITANCE LAW

def test_law_known_values():
    minimum, span, middle, width = LAW
    assert model.logistic(middle, middle, width) == pytest.approx(0.5)
    assert model.logistic(middle - width * np.log(3), middle, width) == pytest.approx(0.75)
    assert model.logistic(middle + 20 * width, middle, width) == pytest.approx(0.0, abs=1e-8)

    expected = 1 / (2 * np.pi * np.sqrt(INDUCTANCE_H * (minimum + span / 2)))
    assert model.law_frequency(middle, LAW) == pytest.approx(expected, rel=1e-12)
    assert model.capacitance(expected) == pytest.approx(minimum + span / 2, rel=1e-12)

    # 2.5 GHz on 1.92 nH, and a quarter of it at twice the carrier
    assert model.capacitance(2.5e9) == pytest.approx(2.1109e-12, rel=1e-4)
    assert model.capacitance(5e9) == pytest.approx(model.capacitance(2.5e9) / 4, rel=1e-12)


def test_frequency_rises_with_vtune():
    volts = np.linspace(0.0, 1.8, 19)
    assert np.all(np.diff(model.law_frequency(volts, LAW)) > 0)
    falling = (LAW[0] + LAW[1], -LAW[1], LAW[2], LAW[3])
    assert np.all(np.diff(model.law_frequency(volts, falling)) < 0)


# FIT

def test_fit_recovers_a_known_law():
    found = model.fit_law(FIT_V, model.law_frequency(FIT_V, LAW))
    assert np.max(relative(model.law_frequency(CHECK_V, found), model.law_frequency(CHECK_V, LAW))) < 1e-4
    assert np.asarray(found) == pytest.approx(np.asarray(LAW), rel=0.03)


def test_fit_tells_twice_the_span_apart():
    double = (LAW[0], 2 * LAW[1], LAW[2], LAW[3])
    found = model.fit_law(FIT_V, model.law_frequency(FIT_V, double))
    assert found[1] == pytest.approx(2 * LAW[1], rel=0.03)
    assert found[0] == pytest.approx(LAW[0], rel=0.03)
    assert np.max(relative(model.law_frequency(CHECK_V, found), model.law_frequency(CHECK_V, double))) < 1e-4
    assert np.max(relative(model.law_frequency(CHECK_V, found), model.law_frequency(CHECK_V, LAW))) > 0.05


def test_fit_of_a_falling_set_is_flat_and_shows_the_miss():
    # capacitance rising with Vtune, which the law cannot follow
    frequency = model.law_frequency(FIT_V, LAW)[::-1]
    found = model.fit_law(FIT_V, frequency)
    assert found[1] == 0.0
    residual = relative(model.law_frequency(FIT_V, found), frequency)
    assert np.max(residual) > 0.05
    assert np.ptp(model.law_frequency(FIT_V, found)) == pytest.approx(0.0, abs=1.0)


def test_fit_refuses_short_mismatched_or_non_positive():
    frequency = model.law_frequency(FIT_V, LAW)
    with pytest.raises(InputError):
        model.fit_law(FIT_V[:4], frequency[:4])
    with pytest.raises(InputError):
        model.fit_law(FIT_V, frequency[:5])
    with pytest.raises(InputError):
        model.fit_law(FIT_V[:5], frequency)
    for bad in (0.0, -2.4e9):
        garbled = frequency.copy()
        garbled[2] = bad
        with pytest.raises(InputError):
            model.fit_law(FIT_V, garbled)


def test_fit_refuses_a_missing_frequency():
    garbled = model.law_frequency(FIT_V, LAW)
    garbled[2] = np.nan
    with pytest.raises(InputError):
        model.fit_law(FIT_V, garbled)


# ENABLE RUN

def enable_wave(offset, grow=6e-9, settle=20e-9, carrier=2.5e9, drift=0.0, stop=model.ENABLE_STOP):
    """Swing 0.8 (1 - exp(-t/grow)), carrier (1 + offset exp(-t/settle) + drift t), t from en."""
    time = np.arange(0, stop, 2e-12)
    since = np.clip(time - ENABLE_AT, 0, None)
    cycles = carrier * (since + offset * settle * (1 - np.exp(-since / settle)) + drift * since ** 2 / 2)
    return time, 0.8 * (1 - np.exp(-since / grow)) * np.sin(2 * np.pi * cycles)


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_lock_figures_of_a_known_settling(offset):
    grow, settle = 6e-9, 20e-9
    start_ns, lock_ns, start_error, final = model.lock_figures(*enable_wave(offset, grow, settle))

    # swing at 90% after grow ln 10, carrier within 0.5% after settle ln(3% / 0.5%)
    expected_start = grow * np.log(10)
    assert start_ns == pytest.approx(expected_start * 1e9, abs=1.0)
    assert lock_ns == pytest.approx(settle * np.log(abs(offset) / model.LOCK_TOLERANCE) * 1e9, abs=1.0)
    assert start_error == pytest.approx(offset * np.exp(-expected_start / settle), rel=0.1)
    assert final == pytest.approx(2.5e9, rel=1e-4)


def test_enable_run_without_oscillation_is_refused():
    time = np.arange(0, model.ENABLE_STOP, 2e-12)
    with pytest.raises(InputError):
        model.lock_figures(time, np.zeros_like(time))
    with pytest.raises(InputError):
        model.lock_figures(time, np.full_like(time, 0.6))


def test_enable_run_still_moving_is_refused():
    # 6% over the run, about 1% over its last 30 ns
    with pytest.raises(InputError):
        model.lock_figures(*enable_wave(0.03, drift=0.06 / 165e-9))


# JITTER

def test_jitter_constant_known_value():
    assert model.jitter_constant(-120.0, 2.5e9) == pytest.approx(1.6e-19, rel=1e-9)
    assert model.jitter_constant(-120.0, 5e9) == pytest.approx(0.4e-19, rel=1e-9)
    assert model.jitter_constant(-117.0, 2.5e9) == pytest.approx(3.19e-19, rel=1e-2)


# CHECK POINTS

@pytest.mark.parametrize("first, last", [(0.5, -0.3), (-0.3, 0.5), (-0.5, 0.3), (0.3, -0.5)])
def test_check_lines_worst_either_order(first, last):
    measured = {code: {vtune: (2.5e9, 1.5) for vtune in CHECK_V} for code in CODES}
    modelled = {(2 * code[0] + code[1], round(vtune, 4)): 2.5e9 for code in CODES for vtune in CHECK_V}
    modelled[(0, round(CHECK_V[0], 4))] = 2.5e9 * (1 + first / 100)
    modelled[(3, round(CHECK_V[-1], 4))] = 2.5e9 * (1 + last / 100)

    worst, lines = model.check_lines(measured, modelled)
    assert worst == pytest.approx(0.5, rel=1e-6)
    assert len(lines) == 2 * len(CODES) * len(CHECK_V)
    assert f"code 00 vtune {CHECK_V[0]} " in lines[0] and f"error_pct {first:+.3f}" in lines[0]
    assert f"code 11 vtune {CHECK_V[-1]} " in lines[-2] and f"error_pct {last:+.3f}" in lines[-2]


# ICARUS

def band_laws():
    return [(LAW[0] + index * BAND_STEP_F,) + LAW[1:] for index in range(len(CODES))]


@pytest.fixture
def parameters(tmp_path, monkeypatch):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not on the PATH"
    monkeypatch.chdir(ROOT)
    path = tmp_path / "model_params.txt"
    model.write_parameters(str(path), band_laws(), [(1.7, -0.1)] * len(CODES), (20.0, 60.0, 0.02), 1.6e-19,
                           (0.5, 0.3), 1)
    return path


def test_model_follows_its_law_and_counts(tmp_path, parameters):
    laws = band_laws()
    points = [(0, 0.27), (1, 0.9), (2, 0.62), (3, 1.46)]
    modelled, counts = model.run_model(str(tmp_path), str(parameters), points, COUNT_VTUNE)

    for code, vtune in points:
        assert modelled[(code, vtune)] == pytest.approx(model.law_frequency(vtune, laws[code]), rel=1e-4)

    # 128 reference cycles of 20 ns on the carrier divided by 16
    assert [code for code, *_ in counts] == [0, 1, 2, 3]
    for code, count, expected in counts:
        assert abs(count - expected) <= 1
        assert expected == pytest.approx(model.law_frequency(COUNT_VTUNE, laws[code]) / 16 * 128 * 20e-9, rel=1e-3)
    assert counts[0][2] > counts[3][2] + 10


@pytest.mark.parametrize("change", ["missing", "v_mid_2 0.38x", "v_mid_2 middle", "q_factor 15"])
def test_model_refuses_missing_or_garbled_parameters(tmp_path, parameters, change):
    if change == "missing":
        parameters.unlink()
    elif change.startswith("v_mid_2"):
        parameters.write_text(parameters.read_text().replace("v_mid_2 0.380000", change))
    else:
        parameters.write_text(parameters.read_text() + change + "\n")
    with pytest.raises(InputError):
        model.run_model(str(tmp_path), str(parameters), [(1, 0.9)], COUNT_VTUNE)


@pytest.mark.parametrize("line", ["c_min_f_7 1.0e-12", "c_min_f_x 1.0e-12"])
def test_model_refuses_a_band_code_it_does_not_have(tmp_path, parameters, line):
    parameters.write_text(parameters.read_text() + line + "\n")
    with pytest.raises(InputError):
        model.run_model(str(tmp_path), str(parameters), [(1, 0.9)], COUNT_VTUNE)


@pytest.mark.parametrize("line", ["jitter_c", "seed 1 2"])
def test_model_refuses_a_short_last_line(tmp_path, parameters, line):
    parameters.write_text(parameters.read_text().replace("seed 1\n", line + "\n"))
    with pytest.raises(InputError):
        model.run_model(str(tmp_path), str(parameters), [(1, 0.9)], COUNT_VTUNE)
