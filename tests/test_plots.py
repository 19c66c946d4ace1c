import os
import subprocess
import sys

import numpy as np
import pytest

import plots
from runlog import InputError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BREAKDOWN = """estimate: phase noise at 1 MHz from kicked ISF and .noise densities, not a periodic noise analysis
carrier at code 01, Vtune 0.9 V: 2500.9 MHz
kick linearity, double charge against single: 92.6% of the peak sensitivity
  fast pfet a0          -127.1 dBc/Hz
  fast nfet a0          -113.5 dBc/Hz
  fast slab loss        -122.9 dBc/Hz
  fast total             -111.9 dBc/Hz
tuning sweep at code 01: 0.2V 2235.2 0.4V 2311.6 0.9V 2502.9 1.6V 2576.6
steepest tuning near 0.4 V, 438 MHz/V
Vtune 0.2 V: slow -116.2, total -110.5 dBc/Hz
  slow channel line   K   -399.4 MHz/V  S_v     4.44 nV/rtHz    -118.0 dBc/Hz
  slow tail devices, four            -125.5 dBc/Hz
pn_vtune_dbc = {low}
Vtune 1.6 V: slow -117.3, total -110.8 dBc/Hz
  slow channel line   K    -61.3 MHz/V  S_v     4.42 nV/rtHz    -134.4 dBc/Hz
  slow tail devices, four            -120.6 dBc/Hz
pn_vtune_dbc = {high}
kvco_mhz_per_v = 438.4
pn_1mhz_dbc = {worst}
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def curve_lines(offset=0.0):
    lines = []
    for index, code in enumerate(plots.CODES):
        for vtune in (1.6, 0.2, 0.9):
            frequency = 2300 + 200 * vtune - 80 * index + offset
            lines.append(f"point: code {code} vtune {vtune} f_mhz {frequency:.2f} swing_vpp 1.5")
    return "\n".join(lines) + "\n"


# READERS

def test_figure_read_and_checked(tmp_path):
    path = write(tmp_path, "run.log", "noise\nring_idd_ma = 8.39616\n")
    assert plots.read_figure(path, "ring_idd_ma") == pytest.approx(8.39616)
    with pytest.raises(InputError):
        plots.read_figure(path, "kvco_max_mhz_per_v")
    with pytest.raises(InputError):
        plots.read_figure(write(tmp_path, "bad.log", "ring_idd_ma = 8.3x\n"), "ring_idd_ma")
    with pytest.raises(InputError):
        plots.read_figure(write(tmp_path, "twice.log", "ring_idd_ma = 8\nring_idd_ma = 9\n"), "ring_idd_ma")
    with pytest.raises(InputError):
        plots.read_figure(str(tmp_path / "none.log"), "ring_idd_ma")


def test_supply_from_run_deck(tmp_path):
    assert plots.read_supply(write(tmp_path, "run.sp", "* run\n.temp 27\n.param vdd=1.71\n")) == 1.71
    with pytest.raises(InputError):
        plots.read_supply(write(tmp_path, "other.sp", "* run\n.param vdd_ring=1.8\n"))


def test_curves_sorted_by_vtune(tmp_path):
    curves = plots.read_curves(write(tmp_path, "run.log", curve_lines()))
    vtune, frequency = curves["10"]
    assert list(vtune) == [0.2, 0.9, 1.6]
    assert frequency == pytest.approx([2180, 2320, 2460])
    assert curves["00"][1][0] - curves["11"][1][0] == pytest.approx(240)


def test_curves_fail_on_missing_code_or_garbled(tmp_path):
    text = curve_lines()
    without = "\n".join(line for line in text.splitlines() if "code 11" not in line)
    with pytest.raises(InputError):
        plots.read_curves(write(tmp_path, "short.log", without))
    single = "\n".join(line for line in text.splitlines() if "code 01" not in line or "vtune 0.2" in line)
    with pytest.raises(InputError):
        plots.read_curves(write(tmp_path, "single.log", single))
    with pytest.raises(InputError):
        plots.read_curves(write(tmp_path, "bad.log", text.replace("2620.00", "26z0")))
    with pytest.raises(InputError):
        plots.read_curves(str(tmp_path / "none.log"))


def test_detector_points(tmp_path):
    path = write(tmp_path, "run.log", "point: amp_vpp 2.00 det_v 0.6172\npoint: amp_vpp 0.60 det_v 0.3771\n")
    amplitude, output = plots.read_detector(path)
    assert list(amplitude) == [0.6, 2.0]
    assert list(output) == [0.3771, 0.6172]
    with pytest.raises(InputError):
        plots.read_detector(write(tmp_path, "bad.log", "point: amp_vpp 0.60 det_out 0.3771\n"))


def test_breakdown_takes_the_worst_vtune_either_order(tmp_path):
    low = plots.read_breakdown(write(tmp_path, "low.log", BREAKDOWN.format(low=-110.54, high=-110.81, worst=-110.54)))
    assert low["vtune"] == 0.2
    assert low["carrier_mhz"] == 2235.2
    assert low["pn_1mhz_dbc"] == -110.54
    assert low["slow"] == [("channel line", -118.0), ("tail devices, four", -125.5)]
    assert low["total"] == -110.5
    high = plots.read_breakdown(write(tmp_path, "high.log", BREAKDOWN.format(low=-110.81, high=-110.54, worst=-110.54)))
    assert high["vtune"] == 1.6
    assert high["carrier_mhz"] == 2576.6
    assert high["slow"][1] == ("tail devices, four", -120.6)
    assert low["fast"] == [("pfet a0", -127.1), ("nfet a0", -113.5), ("slab loss", -122.9)]
    assert low["fast_total"] == -111.9
    assert low["fast_vtune"] == 0.9


def test_breakdown_fails_on_missing_or_garbled(tmp_path):
    good = BREAKDOWN.format(low=-110.54, high=-110.81, worst=-110.54)
    cases = [good.replace("pn_1mhz_dbc = -110.54\n", ""),
             good.replace("-127.1 dBc/Hz", "-12x.1 dBc/Hz"),
             good.replace("pn_1mhz_dbc = -110.54", "pn_1mhz_dbc = -109.00"),
             good.replace("0.2V 2235.2 ", ""),
             good.replace("  fast total             -111.9 dBc/Hz\n", "")]
    for index, text in enumerate(cases):
        with pytest.raises(InputError):
            plots.read_breakdown(write(tmp_path, f"case{index}.log", text))
    with pytest.raises(InputError):
        plots.read_breakdown(str(tmp_path / "none.log"))


def test_figure_of_merit():
    # -122 dBc/Hz at 1 MHz from 2.5 GHz on 15.1 mW is 178.2 dB
    assert plots.fom_db(-122, 2.5e9, 1e6, 15.1e-3) == pytest.approx(178.169, abs=0.01)
    assert plots.fom_db(-110, 2.5e9, 1e6, 15.1e-3) == pytest.approx(166.169, abs=0.01)
    assert plots.fom_db(-122, 2.5e9, 1e6, 30.2e-3) == pytest.approx(175.159, abs=0.01)
    with pytest.raises(InputError):
        plots.fom_db(-122, 2.5e9, 1e6, 0)


# MODEL BENCH

def model_log():
    lines = []
    for index, code in enumerate(plots.CODES):
        law = (1.78 + 0.16 * index, 0.98, 0.35, 0.32)
        lines.append(f"law code {code}: c_min {law[0]:.4f} pF, c_span {law[1]:.4f} pF, v_mid {law[2]:.3f} V, "
                     f"v_width {law[3]:.3f} V; swing 2.404 +0.213/V Vpp")
        for vtune in (0.2, 0.48, 0.76, 1.04, 1.32, 1.6):
            lines.append(f"fit point: code {code} vtune {vtune} ring_mhz {plots.law_mhz(law, vtune):.2f} law_mhz 0")
        for vtune in (0.27, 0.62, 1.46):
            lines.append(f"point: code {code} vtune {vtune} ring_mhz {plots.law_mhz(law, vtune):.2f} "
                         f"model_mhz 0 error_pct +0.010 swing_vpp 2.437")
    return "\n".join(lines) + "\n"


MODEL_LOG = model_log()


def test_model_reader_and_law(tmp_path):
    laws, points = plots.read_model(write(tmp_path, "model.log", MODEL_LOG))
    assert laws["01"] == (1.94, 0.98, 0.35, 0.32)
    checked = [row for row in points["01"] if row[2]]
    assert [row[0] for row in checked] == [0.27, 0.62, 1.46]
    assert len(points["11"]) == 9
    # 1.94 + 0.49 pF on 1.92 nH at v_mid is 2330.06 MHz, and the carrier rises with Vtune
    assert plots.law_mhz(laws["01"], 0.35) == pytest.approx(2330.06, abs=0.05)
    assert plots.law_mhz(laws["01"], 1.6) > plots.law_mhz(laws["01"], 0.2)


def test_model_reader_fails_on_missing_or_garbled(tmp_path):
    cases = [MODEL_LOG.replace("law code 10:", "law code 1O:"),
             "\n".join(line for line in MODEL_LOG.splitlines() if "code 11" not in line),
             MODEL_LOG.replace("vtune 0.27 ring_mhz", "vtune 0.27 ring_mhz x")]
    for index, text in enumerate(cases):
        with pytest.raises(InputError):
            plots.read_model(write(tmp_path, f"model{index}.log", text))
    with pytest.raises(InputError):
        plots.read_model(str(tmp_path / "none.log"))


def test_enable_reader_takes_a0_less_b3(tmp_path):
    text = "time v(a0) v(b3)\n" + "".join(f"{t * 1e-9:.3e} {1.0 + t:.3f} {1.0 - t:.3f}\n" for t in range(5))
    time, port = plots.read_enable(write(tmp_path, "enable.dat", text))
    assert list(time) == pytest.approx([0, 1, 2, 3, 4])
    assert list(port) == pytest.approx([0, 2, 4, 6, 8])
    with pytest.raises(InputError):
        plots.read_enable(write(tmp_path, "other.dat", text.replace("v(b3)", "v(b0)")))


# WHOLE SCRIPT

def run_tree(tmp_path, corners=("tt", "ss_hot")):
    limits = write(tmp_path, "limits.toml", "".join(f'[[corner]]\nname = "{c}"\n' for c in corners))
    runs = tmp_path / "spec"
    for index, corner in enumerate(corners):
        curves = runs / "curves" / corner
        curves.mkdir(parents=True)
        (curves / "run.log").write_text(curve_lines(-30 * index) + "ring_idd_ma = 8.4\nkvco_max_mhz_per_v = 200\n")
        (curves / "run.sp").write_text("* run\n.param vdd=1.8\n")
        detector = runs / "detector" / corner
        detector.mkdir(parents=True)
        (detector / "run.log").write_text("".join(f"point: amp_vpp {a:.2f} det_v {0.27 + 0.17 * a + 0.002 * a * a:.4f}\n"
                                                  for a in np.arange(0.6, 2.01, 0.2)))
        pnoise = runs / "pnoise" / corner
        pnoise.mkdir(parents=True)
        worst = (-110.54, -110.81) if index == 0 else (-110.81, -110.54)
        (pnoise / "command.log").write_text(BREAKDOWN.format(low=worst[0], high=worst[1], worst=-110.54))
        model = runs / "model" / corner
        model.mkdir(parents=True)
        (model / "command.log").write_text(MODEL_LOG)
        startup = runs / "startup" / corner
        startup.mkdir(parents=True)
        time = np.arange(0, 100e-9, 10e-12)
        port = np.sin(2 * np.pi * 2.5e9 * time) * np.clip((time - 5e-9) / 40e-9, 0, 1)
        rows = "".join(f"{t:.6e} {v / 2:.6e} {-v / 2:.6e}\n" for t, v in zip(time, port))
        (startup / "enable.dat").write_text("time v(a0) v(b3)\n" + rows)
    return limits, str(runs)


def run_plots(limits, runs, out):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "plots.py"), "--runs", runs,
                           "--limits", limits, "--out", out], capture_output=True, text=True)


def test_script_writes_plots_and_figure_of_merit(tmp_path):
    limits, runs = run_tree(tmp_path)
    out = tmp_path / "img"
    result = run_plots(limits, runs, str(out))
    assert result.returncode == 0, result.stderr
    # 8.4 mA at 1.8 V, -110.54 dBc/Hz at 2235.2 MHz
    assert "ring_power_mw = 15.12" in result.stdout
    assert "fom_db = 165.7" in result.stdout
    # ss_hot is worst at 1.6 V: -110.54 dBc/Hz at 2576.6 MHz on 15.12 mW
    assert "ss_hot: pn -110.54 dBc/Hz at Vtune 1.6 V, carrier 2576.6 MHz, ring 15.12 mW, FoM 167.0 dB" in result.stdout
    for name in ("tuning.png", "detector.png", "pnoise.png", "model.png", "startup.png"):
        size = (out / name).stat().st_size
        assert 5000 < size < 60000


def test_script_fails_on_missing_corner_or_figure(tmp_path):
    limits, runs = run_tree(tmp_path)
    ss_hot = os.path.join(runs, "detector", "ss_hot")
    os.rename(ss_hot, ss_hot + "_moved")
    result = run_plots(limits, runs, str(tmp_path / "img"))
    assert result.returncode != 0
    assert "detector" in result.stderr and "ss_hot" in result.stderr
    os.rename(ss_hot + "_moved", ss_hot)

    log = os.path.join(runs, "curves", "tt", "run.log")
    text = open(log).read()
    open(log, "w").write(text.replace("ring_idd_ma = 8.4\n", ""))
    result = run_plots(limits, runs, str(tmp_path / "img"))
    assert result.returncode != 0
    assert "ring_idd_ma" in result.stderr


def test_run_file_takes_the_first_root_that_holds_the_run(tmp_path):
    for root, text in (("ci", "from ci"), ("extra", "from extra")):
        folder = tmp_path / root / "curves" / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    (tmp_path / "extra" / "curves" / "ss_hot").mkdir(parents=True)
    (tmp_path / "extra" / "curves" / "ss_hot" / "run.log").write_text("ss_hot from extra")
    roots = [str(tmp_path / "ci"), str(tmp_path / "extra")]
    assert open(plots.run_file(roots, "curves", "tt", "run.log")).read() == "from ci"
    assert open(plots.run_file(roots[::-1], "curves", "tt", "run.log")).read() == "from extra"
    assert open(plots.run_file(roots, "curves", "ss_hot", "run.log")).read() == "ss_hot from extra"
    with pytest.raises(InputError):
        plots.run_file(roots, "curves", "ff_cold", "run.log")
    with pytest.raises(InputError):
        plots.run_file(roots, "curves", "tt", "run.sp")
