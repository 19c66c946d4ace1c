import os
import shutil
import subprocess

import pytest

BOLTZMANN = 1.380649e-23
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")

DECK = """* poly resistor noise
.lib "{models}" tt
.options sparse
.temp 27
vbias top 0 dc 0.5 ac 1
vsense lead 0 dc 0
* the current is read across a noiseless 1 ohm resistor in the grounded lead
rsense lead bottom 1 noisy=0
xr top bottom 0 sky130_fd_pr__res_high_po w=0.35 l=50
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


def test_res_high_po_makes_thermal_noise(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.path.exists(MODELS), f"no kit models at {MODELS}"
    deck = tmp_path / "poly.sp"
    deck.write_text(DECK.format(models=MODELS))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    log = result.stdout + result.stderr
    assert "Using SPARSE" in log
    values = {}
    for line in log.splitlines():
        for name in ("resistance", "density"):
            if line.strip().startswith(name + " ="):
                values[name] = float(line.split("=")[1])
    assert set(values) == {"resistance", "density"}, log[-2000:]
    assert 30e3 < values["resistance"] < 80e3
    expected = (4 * BOLTZMANN * 300.15 / values["resistance"]) ** 0.5
    assert values["density"] == pytest.approx(expected, rel=0.1)
