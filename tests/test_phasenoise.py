import os
import shutil

import numpy as np
import pytest

import phasenoise
from runlog import InputError



# SYNTHETIC

def test_fast_part_white_and_flicker():
    h = np.full(16, 2.0)
    white = np.full(16, 3.0)
    flicker = np.full(16, 4.0)
    offset = 1e6
    expected = (4.0 * 3.0 + (2.0 * 2.0) ** 2) / (2 * (2 * np.pi * offset) ** 2)
    assert phasenoise.fast_part([(h, white, flicker)], offset) == pytest.approx(expected)
    assert phasenoise.fast_part([(h, 2 * white, flicker)], offset) > expected * 1.2


def test_flicker_cancels_with_odd_sensitivity():
    h = np.sin(2 * np.pi * np.arange(16) / 16)
    only_flicker = phasenoise.fast_part([(h, np.zeros(16), np.ones(16))], 1e6)
    assert only_flicker == pytest.approx(0.0, abs=1e-30)


def test_slow_part_known_fm():
    # K = 100 MHz/V, S_v = (10 nV)^2/Hz at 1 MHz: K^2 S / (2 f^2) = 5e-13, -123.0 dBc/Hz
    value = phasenoise.slow_part([(100e6, 1e-16)], 1e6)
    assert phasenoise.dbc(value) == pytest.approx(-123.01, abs=0.01)
    assert phasenoise.dbc(phasenoise.slow_part([(200e6, 1e-16)], 1e6)) == pytest.approx(-116.99, abs=0.01)


def test_refuses_bad_inputs():
    with pytest.raises(InputError):
        phasenoise.fast_part([(np.ones(16), np.ones(8), np.ones(16))], 1e6)
    with pytest.raises(InputError):
        phasenoise.slow_part([(1e6, -1.0)], 1e6)
    with pytest.raises(InputError):
        phasenoise.dbc(0.0)


def test_phase_steps_on_synthetic_jumps():
    frequency = 2.5e9
    time = np.arange(0, 60e-9, 2e-12)
    kicks = np.array([10e-9, 20e-9, 30e-9, 40e-9])
    jumps = np.array([0.02, -0.05, 0.0, 0.03])
    phase = np.zeros_like(time)
    for when, jump in zip(kicks, jumps):
        phase[time >= when] += jump
    reference = np.sin(2 * np.pi * frequency * time)
    kicked = np.sin(2 * np.pi * frequency * time + phase)
    steps = phasenoise.phase_steps((time, time), reference, kicked, kicks, 10e-9)
    assert steps == pytest.approx(jumps, abs=2e-4)
    steps = phasenoise.phase_steps((time, time), reference, np.sin(2 * np.pi * frequency * time - phase), kicks, 10e-9)
    assert steps == pytest.approx(-jumps, abs=2e-4)


def test_kick_times_follow_the_phase():
    frequency = 2.0e9
    time = np.arange(0, 50e-9, 1e-12)
    signal = np.sin(2 * np.pi * frequency * time)
    times = phasenoise.kick_times(time, signal, 5e-9, 10e-9, 4)
    phases = (times * frequency) % 1.0
    assert phases == pytest.approx([0, 0.25, 0.5, 0.75], abs=2e-3)


# IDEAL RLC OSCILLATOR

RLC = """* ideal RLC oscillator
l1 t 0 2n
c1 t 0 2p
r1 t 0 500
* noiseless limiting negative conductance, 2 mA peak
b1 t 0 i = -2m * tanh(v(t) / 0.05)
{kick}
.ic v(t)=0.5
.control
set num_threads=1
tran 0.5p {stop} 0 0.5p uic
"""

WRITE = """linearize
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {vector}
.endc
.end
"""


def test_rlc_oscillator_matches_resistor_noise(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    folder = str(tmp_path)
    phases = 16
    spacing = 8e-9
    settle = 20e-9
    stop = settle + (phases + 1) * spacing
    phasenoise.run_ngspice(RLC.format(kick="", stop=stop) + WRITE.format(name="reference", vector="v(t)"), folder, "reference")
    data = phasenoise.load_table(os.path.join(folder, "reference.dat"))
    time, wave = data[:, 0], data[:, 1]
    amplitude = (wave[time > settle].max() - wave[time > settle].min()) / 2
    kicks = phasenoise.kick_times(time, wave, settle, spacing, phases)
    charge = 5e-15
    pulses = " ".join(f"{t - 1e-12:.6e} 0 {t:.6e} {charge / 1e-12:.6e} {t + 1e-12:.6e} 0" for t in kicks)
    phasenoise.run_ngspice(RLC.format(kick=f"ik 0 t pwl(0 0 {pulses})", stop=stop) + WRITE.format(name="kicked", vector="v(t)"), folder, "kicked")
    kicked = phasenoise.load_table(os.path.join(folder, "kicked.dat"))
    steps = phasenoise.phase_steps((time, kicked[:, 0]), wave, kicked[:, 1], kicks, spacing)
    sensitivity = steps / charge

    # the resistor's own density through the same .noise path as the devices
    density = phasenoise.device_noise("", "r1 d s 500", ["d", "s"], [{"d": 0.0, "s": 0.0}],
                                      [2.5e9], folder, "resistor")[0, 0]
    assert density == pytest.approx(4 * phasenoise.BOLTZMANN * 300.15 / 500, rel=0.02)

    offset = 1e6
    estimate = phasenoise.fast_part([(sensitivity, np.full(phases, density), np.zeros(phases))], offset)
    omega = 2 * np.pi * offset
    expected = phasenoise.BOLTZMANN * 300.15 / (500 * 2e-12 ** 2 * amplitude ** 2 * omega ** 2)
    assert phasenoise.dbc(estimate) == pytest.approx(phasenoise.dbc(expected), abs=1.0)
    # sensitivity peaks near 1/(C A), with the sign of -sin
    assert np.max(np.abs(sensitivity)) == pytest.approx(1 / (2e-12 * amplitude), rel=0.15)


# FREQUENCY-MODULATED SOURCE

VCO = """* behavioural VCO with a known pushing
vctl ctl 0 dc {control}
b1 out 0 v = sin(2 * 3.141592653589793 * (2.5e9 + 150e6 * v(ctl)) * time)
r1 out 0 1k
.control
set num_threads=1
tran 2p 12n 0 2p
"""


def test_known_fm_source_through_pushing_and_noise(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    folder = str(tmp_path)
    frequencies = []
    for control, name in ((0.55, "low"), (0.65, "high")):
        phasenoise.run_ngspice(VCO.format(control=control) + WRITE.format(name=name, vector="v(out)"), folder, name)
        data = phasenoise.load_table(os.path.join(folder, name + ".dat"))
        frequencies.append(1 / phasenoise.period_near(data[:, 0], data[:, 1], 2e-9, 12e-9))
    pushing = (frequencies[1] - frequencies[0]) / 0.1
    assert pushing == pytest.approx(150e6, rel=0.01)

    # a 10 kohm resistor's thermal noise as the control line's density
    current = phasenoise.device_noise("", "r1 d s 10k", ["d", "s"], [{"d": 0.0, "s": 0.0}], [1e6], folder, "line")
    density = current[0, 0] * 10e3 ** 2
    estimate = phasenoise.dbc(phasenoise.slow_part([(pushing, density)], 1e6))
    expected = 10 * np.log10(150e6 ** 2 * 4 * phasenoise.BOLTZMANN * 300.15 * 10e3 / (2 * 1e6 ** 2))
    assert estimate == pytest.approx(expected, abs=0.2)
