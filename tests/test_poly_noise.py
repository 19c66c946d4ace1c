import os
import shutil
import subprocess

import pytest

import phasenoise

BOLTZMANN = 1.380649e-23
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
FIXED_WIDTHS = ["0p35", "0p69", "1p41", "2p85", "5p73"]

DECK = """* poly resistor noise
.lib "{models}" tt
.options sparse
.temp 27
vbias top 0 dc 0.5 ac 1
vsense lead 0 dc 0
* the current is read across a noiseless 1 ohm resistor in the grounded lead
rsense lead bottom 1 noisy=0
{resistor}
.control
op
let resistance = v(top) / (-i(vbias))
echo "resistance = $&resistance"
noise v(bottom,lead) vbias lin 1 1e6 1e6
let density = onoise_spectrum
echo "density = $&density"
.endc
.end
"""


def measure(folder, resistor, init=True):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.path.exists(MODELS), f"no kit models at {MODELS}"
    deck = DECK.format(models=MODELS, resistor=resistor)
    if init:
        log = phasenoise.run_ngspice(deck, str(folder), "poly")
    else:
        path = folder / "poly.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
        log = result.stdout + result.stderr
    assert "Using SPARSE" in log
    return phasenoise.read_values(log, ["resistance", "density"])


def test_res_high_po_makes_thermal_noise(tmp_path):
    values = measure(tmp_path, "xr top bottom 0 sky130_fd_pr__res_high_po w=0.35 l=50")
    assert 30e3 < values["resistance"] < 80e3
    expected = (4 * BOLTZMANN * 300.15 / values["resistance"]) ** 0.5
    assert values["density"] == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("width", FIXED_WIDTHS)
def test_fixed_width_models_make_thermal_noise_under_the_estimator(tmp_path, width):
    values = measure(tmp_path, f"xr top bottom 0 sky130_fd_pr__res_high_po_{width} l=20")
    assert values["resistance"] > 100
    expected = (4 * BOLTZMANN * 300.15 / values["resistance"]) ** 0.5
    assert values["density"] == pytest.approx(expected, rel=0.1)


def test_fixed_width_model_under_the_combined_models_is_noisy_without_the_setting_too(tmp_path):
    # The kit's combined models define the fixed-width resistors as the generic
    # model at a set width, so enable_noisy_r is kept for safety, not need.
    values = measure(tmp_path, "xr top bottom 0 sky130_fd_pr__res_high_po_0p35 l=20", init=False)
    expected = (4 * BOLTZMANN * 300.15 / values["resistance"]) ** 0.5
    assert values["density"] == pytest.approx(expected, rel=0.1)
