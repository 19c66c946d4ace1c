import numpy as np
import pytest

import recognise
import startup
from recognise import NEVER_NS, Ring
from runlog import InputError
from test_recognise import desired, ring_of, rotating_quadrature, time_axis


def chirped_desired(time, frequency_of_time, amplitude=0.4, grow_from=0.0, grow_ns=10.0):
    phase = 2 * np.pi * np.cumsum(frequency_of_time) * (time[1] - time[0])
    envelope = np.clip((time - grow_from) / (grow_ns * 1e-9), 0, 1)
    wave = amplitude * envelope * np.cos(phase)
    a = np.array([wave] * 4)
    return a, -a, np.zeros_like(a)


def takeover(time, switch):
    qa, qb, qm = rotating_quadrature(time)
    da, db, dm = desired(time)
    late = time >= switch
    return np.where(late, da, qa), np.where(late, db, qb), qm


def rings(seeded_switches, early_mhz=2510.0, final_mhz=2500.0):
    time = time_axis(175e-9)
    frequency = np.where(time < 160e-9, early_mhz * 1e6, final_mhz * 1e6)
    enable = ring_of(time, chirped_desired(time, frequency, grow_from=20e-9))
    seeded = []
    for switch in seeded_switches:
        short = time_axis(120e-9)
        seeded.append(ring_of(short, takeover(short, switch)))
    short = time_axis(40e-9)
    settled = ring_of(short, chirped_desired(short, np.full(short.size, final_mhz * 1e6)))
    return enable, seeded, settled


def test_total_is_enable_plus_slowest_seed_in_either_order():
    for switches in ((10e-9, 40e-9, 20e-9), (40e-9, 20e-9, 10e-9)):
        enable, seeded, settled = rings(switches)
        total, times, *_ = startup.startup_figures(enable, seeded, settled, 5e-9)
        assert 10 <= times[0] <= 27
        assert max(times[1:]) == pytest.approx(40, abs=6)
        assert total == pytest.approx(times[0] + max(times[1:]))


def test_a_seed_that_never_settles_fails_the_row():
    enable, seeded, settled = rings((10e-9, 200e-9, 20e-9))
    total, times, *_ = startup.startup_figures(enable, seeded, settled, 5e-9)
    assert times[2] == NEVER_NS and total == NEVER_NS


def test_settle_error_reads_the_offset():
    enable, seeded, settled = rings((10e-9, 10e-9, 10e-9), early_mhz=2512.5, final_mhz=2500.0)
    *_, error, early, final = startup.startup_figures(enable, seeded, settled, 5e-9)
    assert error == pytest.approx(0.5, abs=0.02)
    assert early == pytest.approx(2512.5e6, rel=1e-4)
    enable, seeded, settled = rings((10e-9, 10e-9, 10e-9), early_mhz=2487.5, final_mhz=2500.0)
    assert startup.startup_figures(enable, seeded, settled, 5e-9)[4] == pytest.approx(0.5, abs=0.02)


def test_short_enable_run_is_refused():
    enable, seeded, settled = rings((10e-9, 10e-9, 10e-9))
    with pytest.raises(InputError):
        startup.startup_figures(enable, seeded, settled, 25e-9)


def test_settled_reference_is_skipped_only_on_a_marked_sample(tmp_path):
    with pytest.raises(InputError):
        startup.load_settled(str(tmp_path))
    (tmp_path / "run.log").write_text("startup_ns = 60\n")
    with pytest.raises(InputError):
        startup.load_settled(str(tmp_path))
    (tmp_path / "run.log").write_text("Note: a line\n" + startup.SAMPLE_MARK + "\n")
    assert startup.load_settled(str(tmp_path)) is None


def test_a_sample_without_reference_still_gives_its_start_up_figures():
    enable, seeded, _ = rings((10e-9, 40e-9, 20e-9))
    total, times, phases, offsets, error, early, final = startup.startup_figures(enable, seeded, None, 0.0)
    assert error is None and early is None and final is None
    assert total == pytest.approx(times[0] + 40, abs=2)
    assert phases and offsets


def test_seeded_runs_are_left_out_only_where_the_deck_says_so(tmp_path):
    with pytest.raises(InputError):
        startup.load_seeded(str(tmp_path))
    (tmp_path / "run.log").write_text("Note: a line\n" + startup.SEEDED_MARK + "\n")
    assert startup.load_seeded(str(tmp_path)) is None
    (tmp_path / startup.SEEDED[0]).write_text("time v(a0)\n0 0\n")
    with pytest.raises(InputError):
        startup.load_seeded(str(tmp_path))


def test_settle_figures_alone_read_the_offset_either_way():
    for early_mhz in (2512.5, 2487.5):
        enable, _, settled = rings((10e-9, 10e-9, 10e-9), early_mhz=early_mhz, final_mhz=2500.0)
        error, early, final = startup.settle_figures(enable, settled, 5e-9)
        assert error == pytest.approx(0.5, abs=0.02)
        assert early == pytest.approx(early_mhz * 1e6, rel=1e-4)
        assert final == pytest.approx(2500e6, rel=1e-4)
