"""Phase-noise estimate of the ring at one corner (command bench).

Core 0's port is kicked differentially at 16 phases; the other cores follow by symmetry.
Slow lines are pushed for K and read with .noise for S_v. Every figure is an estimate.
"""
import os
import re
import sys

import numpy as np

import phasenoise
from phasenoise import BOLTZMANN
from runlog import InputError, fail

OFFSET_HZ = 1e6
PHASES = 16
SPACING = 10e-9
SETTLE = 30e-9
CHARGE = 50e-15
LINEARITY_LIMIT = 0.25      # double charge against single, and the removed even part, as shares of the peak
KICK_STEP = 2e-12        # kicked and reference runs, whose phase difference is the reading
SLOW_SETTLE = 24e-9
SLOW_READ = 8e-9
PUSH_CURRENT = {"vgn": 100e-9, "vch": 100e-9, "vtail": 20e-9}
SWEEP_V = [0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6]
CORES = 4
SLAB_HENRY = 1.92e-9        # differential inductance a core sees
SLAB_SERIES_OHM = 2.1       # series loss of one slab at Q = 15
BAND_UNIT_F = 0.4e-12       # band bank unit a side; code 01 switches one unit
SIGNALS = ["a0", "b3", "xring.tail0", "xring.xcore0.gate_p", "xring.xcore0.gate_n", "xring.vtail",
           "xring.xnetwork.xbank0.x0_p", "xring.xnetwork.xbank0.x0_n"]

CIRCUIT = """
.options sparse
.param code1=0 code0=1 vtune_v=0.9 seed_c=1p push_gn=0 push_ch=0 push_tail=0
vdd vdd 0 {{vdd}}
iiref vdd iref dc 200u
riref vdd iref 1meg
ven en_src 0 {{vdd}}
ren en_src en 100
vtune vtune_src 0 dc {{vtune_v}} ac 1
rtune vtune_src vtune 1k
vband1 band1 0 {{code1*vdd}}
vband0 band0 0 {{code0*vdd}}
vtest test_en 0 0
{loaded_ring}
ipush_gn 0 xring.vgn dc {{push_gn}}
ipush_ch 0 xring.vch dc {{push_ch}}
ipush_tail 0 xring.vtail dc {{push_tail}}
* desired-pattern start, 0.2 V a node, after the settled-start switches open
is_a0 0 a0 pwl(0 0 30p 0 40p {{seed_c*0.2/10p}} 50p 0)
is_a1 0 a1 pwl(0 0 30p 0 40p {{seed_c*0.2/10p}} 50p 0)
is_a2 0 a2 pwl(0 0 30p 0 40p {{seed_c*0.2/10p}} 50p 0)
is_a3 0 a3 pwl(0 0 30p 0 40p {{seed_c*0.2/10p}} 50p 0)
is_b0 0 b0 pwl(0 0 30p 0 40p {{-seed_c*0.2/10p}} 50p 0)
is_b1 0 b1 pwl(0 0 30p 0 40p {{-seed_c*0.2/10p}} 50p 0)
is_b2 0 b2 pwl(0 0 30p 0 40p {{-seed_c*0.2/10p}} 50p 0)
is_b3 0 b3 pwl(0 0 30p 0 40p {{-seed_c*0.2/10p}} 50p 0)
{extra}
"""


def inline_includes(path):
    """A bench include with its own $ROOT includes written out, for a deck of this script's."""
    lines = []
    for line in open(path).read().splitlines():
        found = re.match(r'\s*\.include\s+"\$ROOT/(.+)"\s*$', line, re.I)
        lines.append(inline_includes(found.group(1)) if found else line)
    return "\n".join(lines)


class Bench:
    def __init__(self):
        self.folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (self.folder and header and netlist):
            raise InputError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        self.header = open(header).read()
        self.netlist = open(netlist).read()
        self.loaded_ring = inline_includes(os.path.join("benches", "loaded_ring.inc"))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not np.isfinite(self.vdd) or not np.isfinite(self.temp):
            raise InputError("SIGNOFF_VDD and SIGNOFF_TEMP must be set")

        self.settle = open(os.path.join("benches", "settled_start.inc")).read()
        self.tank_mean = None

    def deck(self, title, extra, control):
        start = ""
        if self.tank_mean is not None:
            start = f"alterparam settle_force=1\nalterparam tank_mean={self.tank_mean:.5f}\n"
        return "\n".join([f"* {title}", self.header, self.netlist, self.settle,
                          CIRCUIT.format(extra=extra, loaded_ring=self.loaded_ring), ".control", "set num_threads=1",
                          start + control, ".endc", ".end", ""])

    def settle_tank(self, code, vtune):
        """Oscillating mean of the slab ends, for the settled start of every later run."""
        control = [f"alterparam code1={code[0]}", f"alterparam code0={code[1]}", f"alterparam vtune_v={vtune}",
                   "reset", "save v(a0)", "tran 5p 30n 0 20p",
                   "meas tran tank_level avg v(a0) from=15n to=30n", "echo \"tank_level = $&tank_level\""]
        log = self.run("tank_level", "", "\n".join(control))
        self.tank_mean = phasenoise.read_values(log, ["tank_level"])["tank_level"]
        if not 0.2 < self.tank_mean < self.vdd:
            raise InputError("the tank level is outside the supply")

    def run(self, name, extra, control):
        return phasenoise.run_ngspice(self.deck(name, extra, control), self.folder, name)

    def table(self, name):
        return phasenoise.load_table(os.path.join(self.folder, name))

    def device_line(self, subckt, instance):
        """A device's line as the schematic file gives it, since extraction renumbers devices."""
        path = os.path.join("spice", subckt + ".sp")
        if not os.path.exists(path):
            raise InputError(f"no schematic file {path}")
        body = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", open(path).read(), re.M | re.S | re.I)
        if not body:
            raise InputError(f"no subcircuit {subckt} in {path}")
        for line in body.group(0).splitlines():
            words = line.split()
            if words and words[0].lower() == instance:
                return words
        raise InputError(f"no device {instance} in {subckt}")


# FAST PART

def transient_control(name, stop, signals, step=10e-12):
    saves = " ".join(f"v({signal})" for signal in signals)
    return "\n".join([f"save {saves}", f"tran {step / 2:.3g} {stop:.4e} 0 {step:.3g}", "linearize",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {saves}"])


def kick_lines(times, charge):
    """Equal and opposite charges into the two ends of core 0, so the tank's common mode is not moved."""
    points = " ".join(f"{t - 1e-12:.6e} 0 {t:.6e} {charge / 1e-12:.6e} {t + 1e-12:.6e} 0" for t in times)
    return f"ikick b3 a0 pwl(0 0 {points})"


def sensitivities(bench, code, vtune):
    """Differential sensitivity of core 0's port, the signals at each kick, the carrier and the kick linearity."""
    stop = SETTLE + (PHASES + 1) * SPACING
    params = f"alterparam code1={code[0]}\nalterparam code0={code[1]}\nalterparam vtune_v={vtune}\nreset\n"
    bench.run("locate", "", params + transient_control("locate", stop, SIGNALS[:2], KICK_STEP))
    located = bench.table("locate.dat")
    kicks = phasenoise.kick_times(located[:, 0], located[:, 1] - located[:, 2], SETTLE, SPACING, PHASES)

    # the reference carries the same kick source with no charge, so both runs step alike
    bench.run("reference", kick_lines(kicks, 0.0), params + transient_control("reference", stop, SIGNALS, KICK_STEP))
    reference = bench.table("reference.dat")
    time = reference[:, 0]
    carrier = reference[:, 1] - reference[:, 2]
    period = phasenoise.period_near(time, carrier, SETTLE, stop)

    def kicked(charge, name):
        bench.run(name, kick_lines(kicks, charge), params + transient_control(name, stop, SIGNALS[:2], KICK_STEP))
        data = bench.table(name + ".dat")
        steps = phasenoise.phase_steps((time, data[:, 0]), carrier, data[:, 1] - data[:, 2], kicks, SPACING)
        return steps / charge

    measured = kicked(CHARGE, "kick_port")
    double = kicked(2 * CHARGE, "kick_port_double")
    linearity = float(np.max(np.abs(double - measured)) / np.max(np.abs(measured)))

    # a symmetric ring's port sensitivity changes sign over half a period; the part that
    # does not is drift of the slow nodes between kicks, which the slow terms carry
    half = PHASES // 2
    port = (measured - np.roll(measured, -half)) / 2
    even = float(np.max(np.abs(measured - port)) / np.max(np.abs(measured)))
    print("port sensitivity (ps/fC): " + " ".join(f"{value * 1e-12:.4f}" for value in measured))
    print(f"part that keeps its sign over half a period, removed: {even * 100:.1f}% of the peak")
    if linearity > LINEARITY_LIMIT or even > LINEARITY_LIMIT:
        raise InputError(f"the kicks do not give a clean sensitivity (linearity {linearity * 100:.0f}%, "
                         f"even part {even * 100:.0f}% of the peak)")
    state = {signal: np.interp(kicks, time, reference[:, index + 1]) for index, signal in enumerate(SIGNALS)}
    return port, state, 1 / period, linearity


def fast_sources(bench, port, state, frequency):
    """Sources across or at core 0's port, with their sensitivity and densities at each phase."""
    vdd = bench.vdd

    # a source at one end sees half the port's differential sensitivity, the other end its negative
    end_a = port / 2
    end_b = -end_a
    devices = [
        ("pfet a0", "core_pair", "xmp_p", {"d": state["a0"], "g": state["b3"], "s": vdd, "b": vdd}, end_a),
        ("pfet b3", "core_pair", "xmp_n", {"d": state["b3"], "g": state["a0"], "s": vdd, "b": vdd}, end_b),
        ("nfet a0", "core_pair", "xmn_p", {"d": state["a0"], "g": state["xring.xcore0.gate_p"],
                                            "s": state["xring.tail0"], "b": 0.0}, end_a),
        ("nfet b3", "core_pair", "xmn_n", {"d": state["b3"], "g": state["xring.xcore0.gate_n"],
                                            "s": state["xring.tail0"], "b": 0.0}, end_b),
    ]
    sources = []
    for label, subckt, instance, voltages, sensitivity in devices:
        density = device_density(bench, subckt, instance, voltages, frequency)
        sources.append((label, sensitivity, density[:, 0], np.clip(density[:, 1] - density[:, 0], 0, None)))

    # the band switch is in series with its capacitors across the port, so its noise
    # reaches the port through them: S_port = S_switch (R_on omega C)^2
    switch = device_density(bench, "band_bank", "xsw0", {"d": state["xring.xnetwork.xbank0.x0_p"], "g": vdd,
                                                         "s": state["xring.xnetwork.xbank0.x0_n"], "b": 0.0}, frequency)
    temperature = bench.temp + 273.15
    on_resistance = 4 * BOLTZMANN * temperature / np.mean(switch[:, 0])
    omega_c = 2 * np.pi * frequency * BAND_UNIT_F / 2
    sources.append(("band switch", port, switch[:, 0] * (on_resistance * omega_c) ** 2, np.zeros(PHASES)))

    # slab loss as a parallel conductance across the port
    conductance = SLAB_SERIES_OHM / (2 * np.pi * frequency * SLAB_HENRY) ** 2
    sources.append(("slab loss", port, np.full(PHASES, 4 * BOLTZMANN * temperature * conductance), np.zeros(PHASES)))
    return sources


def device_density(bench, subckt, instance, voltages, frequency, referred=False):
    words = bench.device_line(subckt, instance)
    line = " ".join(["xdev", "d", "g", "s", "b"] + words[5:])
    phases = [{terminal: float(np.atleast_1d(value)[index % np.size(value)]) for terminal, value in voltages.items()}
              for index in range(PHASES)]
    return phasenoise.device_noise(bench.header, line, ["d", "g", "s", "b"], phases, [frequency, OFFSET_HZ],
                                   bench.folder, "noise_" + instance, referred=referred)


def tail_gate_noise(bench, state, frequency):
    """One tail's own noise at 1 MHz, referred to its gate and averaged over the cycle (V^2/Hz)."""
    _, referred = device_density(bench, "core_pair", "xmt", {"d": state["xring.tail0"], "g": state["xring.vtail"],
                                                             "s": 0.0, "b": 0.0}, frequency, referred=True)
    return float(np.mean(referred[:, 1]))


# SLOW PART

def frequency_run(bench, name, code, vtune, pushes):
    control = [f"alterparam code1={code[0]}", f"alterparam code0={code[1]}", f"alterparam vtune_v={vtune}"]
    control += [f"alterparam {key}={value}" for key, value in pushes.items()]
    control += ["reset", transient_control(name, SLOW_SETTLE + SLOW_READ,
                                           ["a0", "b3", "xring.vgn", "xring.vch", "xring.vtail"])]
    bench.run(name, "", "\n".join(control))
    data = bench.table(name + ".dat")
    time = data[:, 0]
    frequency = 1 / phasenoise.period_near(time, data[:, 1] - data[:, 2], SLOW_SETTLE, time[-1])
    lines = {"vgn": data[-1, 3], "vch": data[-1, 4], "vtail": data[-1, 5]}
    return frequency, lines


def line_noise(bench, name, code, vtune):
    outputs = {"vgn": "xring.vgn", "vch": "xring.vch", "vtail": "xring.vtail",
               "gate": "xring.xcore0.gate_p", "channel": "xring.xnetwork.xvar0.chan_p"}
    control = [f"alterparam code1={code[0]}", f"alterparam code0={code[1]}", f"alterparam vtune_v={vtune}",
               "alterparam seed_c=0", "alterparam settle_force=0", "reset", "set sqrnoise"]
    for key, node in outputs.items():
        control += [f"noise v({node}) vtune lin 1 {OFFSET_HZ:.4g} {OFFSET_HZ:.4g}",
                    "let s = onoise_spectrum", f"echo \"density_{key} = $&s\"", "destroy all"]
    log = bench.run(name, "", "\n".join(control))
    values = phasenoise.read_values(log, [f"density_{key}" for key in outputs])
    return {key: values[f"density_{key}"] for key in outputs}


def slow_terms(bench, code, vtune, base, tail_density):
    frequency, lines = base
    pushing = {}
    for key, push in (("vgn", "push_gn"), ("vch", "push_ch"), ("vtail", "push_tail")):
        pushed, pushed_lines = frequency_run(bench, f"push_{key}_{vtune}", code, vtune,
                                             {push: PUSH_CURRENT[key]})
        step = pushed_lines[key] - lines[key]
        if abs(step) < 1e-3:
            raise InputError(f"pushing {key} moved it by under 1 mV")
        pushing[key] = (pushed - frequency) / step
    density = line_noise(bench, f"noise_lines_{vtune}", code, vtune)
    terms = [("gate line", pushing["vgn"], density["vgn"]),
             ("channel line", pushing["vch"], density["vch"]),
             ("tail line", pushing["vtail"], density["vtail"])]
    # each coupled node's own resistor, with an eighth of its line's pushing
    terms += [(f"gate node {index}", pushing["vgn"] / 8, density["gate"]) for index in range(8)]
    terms += [(f"channel node {index}", pushing["vch"] / 8, density["channel"]) for index in range(8)]
    # each tail's own noise moves its core's current as a quarter of the line would
    terms += [(f"tail {index}", pushing["vtail"] / 4, tail_density) for index in range(4)]
    return terms


def estimate(bench, code=(0, 1)):
    """The whole estimate at one corner: fast part at Vtune 0.9 V, slow part where it is worst."""
    bench.settle_tank(code, 0.9)
    port, state, frequency, linearity = sensitivities(bench, code, 0.9)
    sources = fast_sources(bench, port, state, frequency)
    tail_density = tail_gate_noise(bench, state, frequency)
    fast = CORES * phasenoise.fast_part([source[1:] for source in sources], OFFSET_HZ)

    sweep = {vtune: frequency_run(bench, f"sweep_{vtune}", code, vtune, {}) for vtune in SWEEP_V}
    slopes = [(sweep[high][0] - sweep[low][0]) / (high - low) for low, high in zip(SWEEP_V[:-1], SWEEP_V[1:])]
    steepest_index = int(np.argmax(np.abs(slopes)))
    steepest = min(SWEEP_V, key=lambda v: abs(v - (SWEEP_V[steepest_index] + SWEEP_V[steepest_index + 1]) / 2))
    points = sorted({0.2, 1.6, steepest})
    results = {}
    for vtune in points:
        terms = slow_terms(bench, code, vtune, sweep[vtune], tail_density)
        slow = phasenoise.slow_part([(k, s) for _, k, s in terms], OFFSET_HZ)
        results[vtune] = (phasenoise.dbc(fast + slow), terms, slow)
    worst = max(value for value, _, _ in results.values())
    return {"frequency": frequency, "linearity": linearity, "sources": sources, "fast": fast, "sweep": sweep,
            "slopes": slopes, "steepest_index": steepest_index, "steepest": steepest, "points": points,
            "results": results, "worst": worst}


def report(found):
    sweep, slopes, steepest_index = found["sweep"], found["slopes"], found["steepest_index"]
    print("estimate: phase noise at 1 MHz from kicked ISF and .noise densities, not a periodic noise analysis")
    print(f"carrier at code 01, Vtune 0.9 V: {found['frequency'] / 1e6:.1f} MHz")
    print(f"kick linearity, double charge against single: {found['linearity'] * 100:.1f}% of the peak sensitivity")
    for label, sensitivity, white, flicker in found["sources"]:
        part = CORES * phasenoise.fast_part([(sensitivity, white, flicker)], OFFSET_HZ)
        print(f"  fast {label:14s} {phasenoise.dbc(part):8.1f} dBc/Hz")
    print(f"  fast total           {phasenoise.dbc(found['fast']):8.1f} dBc/Hz")
    print("tuning sweep at code 01: " + " ".join(f"{v}V {sweep[v][0] / 1e6:.1f}" for v in SWEEP_V))
    print(f"steepest tuning near {found['steepest']} V, {slopes[steepest_index] / 1e6:.0f} MHz/V")
    for vtune in found["points"]:
        value, terms, slow = found["results"][vtune]
        print(f"Vtune {vtune} V: slow {phasenoise.dbc(slow):.1f}, total {value:.1f} dBc/Hz")
        for label, pushing, density in terms[:3]:
            part = phasenoise.slow_part([(pushing, density)], OFFSET_HZ)
            print(f"  slow {label:14s} K {pushing / 1e6:8.1f} MHz/V  S_v {np.sqrt(density) * 1e9:8.2f} nV/rtHz"
                  f"  {phasenoise.dbc(part):8.1f} dBc/Hz")
        own = phasenoise.slow_part([(k, s) for _, k, s in terms[3:19]], OFFSET_HZ)
        print(f"  slow coupled-node resistors, sixteen {phasenoise.dbc(own):8.1f} dBc/Hz")
        tails = phasenoise.slow_part([(k, s) for _, k, s in terms[19:]], OFFSET_HZ)
        print(f"  slow tail devices, four          {phasenoise.dbc(tails):8.1f} dBc/Hz")
        print(f"pn_vtune_dbc = {value:.2f}")
    print(f"kvco_mhz_per_v = {abs(slopes[steepest_index]) / 1e6:.1f}")
    print(f"pn_1mhz_dbc = {found['worst']:.2f}")


def main():
    try:
        found = estimate(Bench())
    except InputError as error:
        fail(str(error))
    report(found)


if __name__ == "__main__":
    sys.exit(main())
