import os
import subprocess
import sys

import numpy as np

import linefit
import phasenoise
import pnoise
from runlog import InputError, fail, read_points

INDUCTANCE_H = 1.92e-9      # differential inductance a core sees; the law fits capacitance only
CODES = [(0, 0), (0, 1), (1, 0), (1, 1)]
FIT_V = [0.2, 0.48, 0.76, 1.04, 1.32, 1.6]
CHECK_V = [0.27, 0.34, 0.62, 0.9, 1.18, 1.46]
NOMINAL_V = 0.9
SETTLE = 20e-9
READ = 6e-9
CARRIER_STEP = 5e-12       # the step whose carrier lies within 0.05% of a 2.5 ps run's at tt
ENABLE_AT = 5e-9
ENABLE_STOP = 170e-9
LOCK_TOLERANCE = 0.005
LAW_TOLERANCE_PCT = 1.0     # the model's accuracy against its ring
ESTIMATE_PHASES = 8         # kick phases of the jitter's estimate; the pnoise bench's own takes 16
LAST_STABLE = 30e-9         # the enable run must hold its carrier this long at its end
OFFSET_HZ = 1e6
MODEL_FILES = ["model/belcross_model.sv", "rtl/fcount.sv", "model/belcross_model_tb.sv"]

ENABLE_CIRCUIT = """
.options sparse
.param code1=0 code0=1 vtune_v=0.9 kick_sigma=0
vdd vdd 0 {{vdd}}
iiref vdd iref dc 200u
riref vdd iref 1meg
ven en_src 0 pulse(0 {{vdd}} {enable_at} 100p 100p 1 2)
ren en_src en 100
vtune vtune_src 0 dc {{vtune_v}}
rtune vtune_src vtune 1k
vband1 band1 0 {{code1*vdd}}
vband0 band0 0 {{code0*vdd}}
vtest test_en 0 0
{loaded_ring}
ik_a0 0 a0 dc 0 ac 1 trrandom(2 40p 0 {{kick_sigma}} 0)
ik_b0 0 b0 dc 0 trrandom(2 40p 0 {{kick_sigma}} 0)
ik_a1 0 a1 dc 0 trrandom(2 40p 0 {{kick_sigma}} 0)
ik_b1 0 b1 dc 0 trrandom(2 40p 0 {{kick_sigma}} 0)
ik_a2 0 a2 dc 0 trrandom(2 40p 0 {{kick_sigma}} 0)
ik_b2 0 b2 dc 0 trrandom(2 40p 0 {{kick_sigma}} 0)
ik_a3 0 a3 dc 0 trrandom(2 40p 0 {{kick_sigma}} 0)
ik_b3 0 b3 dc 0 trrandom(2 40p 0 {{kick_sigma}} 0)
"""


# RING POINTS

def ring_points(bench, code, volts):
    """Settled carrier and differential swing at each Vtune, one ngspice session a code."""
    name = f"points_{code[0]}{code[1]}"
    stop = SETTLE + READ
    control = [f"alterparam code1={code[0]}", f"alterparam code0={code[1]}"]
    for index, vtune in enumerate(volts):
        control += [f"alterparam vtune_v={vtune}", "reset",
                    pnoise.transient_control(f"{name}_{index}", stop, ["a0", "b3"], CARRIER_STEP),
                    "destroy all"]
    bench.run(name, "", "\n".join(control))
    points = {}
    for index, vtune in enumerate(volts):
        data = bench.table(f"{name}_{index}.dat")
        time, port = data[:, 0], data[:, 1] - data[:, 2]
        period = phasenoise.period_near(time, port, SETTLE, stop)
        window = time >= SETTLE
        points[vtune] = (1 / period, float(np.max(port[window]) - np.min(port[window])))
    return points


# CAPACITANCE LAW

def logistic(volts, middle, width):
    return 1 / (1 + np.exp((np.asarray(volts, float) - middle) / width))


def capacitance(frequency):
    return 1 / ((2 * np.pi * np.asarray(frequency, float)) ** 2 * INDUCTANCE_H)


def law_frequency(volts, law):
    minimum, span, middle, width = law
    return 1 / (2 * np.pi * np.sqrt(INDUCTANCE_H * (minimum + span * logistic(volts, middle, width))))


def fit_law(volts, frequency):
    """C = c_min + c_span / (1 + exp((V - v_mid) / v_width)), least squares in relative frequency."""
    volts = np.asarray(volts, float)
    frequency = np.asarray(frequency, float)
    if volts.size < 5 or volts.size != frequency.size or not np.all(np.isfinite(frequency) & (frequency > 0)):
        raise InputError("the law needs at least five positive points")
    target = capacitance(frequency)

    def best_on(middles, widths):
        found = None
        for middle in middles:
            for width in widths:
                shape = logistic(volts, middle, width)
                # relative weights, so each point counts by its share of error
                matrix = np.c_[np.ones_like(shape), shape] / target[:, None]
                minimum, span = np.linalg.lstsq(matrix, np.ones_like(target), rcond=None)[0]
                # the capacitance falls as vtune rises, so a rising fit becomes a flat one
                if span < 0:
                    span = 0.0
                    minimum = np.linalg.lstsq(matrix[:, :1], np.ones_like(target), rcond=None)[0][0]
                if minimum <= 0:
                    continue
                law = (minimum, span, middle, width)
                error = np.sum((law_frequency(volts, law) / frequency - 1) ** 2)
                if found is None or error < found[0]:
                    found = (error, law)
        return found

    found = best_on(np.linspace(-0.6, 2.4, 121), np.geomspace(0.03, 1.5, 60))
    for step in (0.05, 0.01, 0.002):
        _, (_, _, middle, width) = found
        refined = best_on(np.linspace(middle - 5 * step, middle + 5 * step, 21),
                          width * np.linspace(1 - 10 * step, 1 + 10 * step, 21))
        if refined is not None and refined[0] < found[0]:
            found = refined
    if found is None:
        raise InputError("no capacitance law fits the points")
    return found[1]


def fit_line(volts, values):
    slope, offset = np.polyfit(np.asarray(volts, float), np.asarray(values, float), 1)
    return offset, slope


# ENABLE RUN

def enable_run(bench):
    """Carrier and swing cycle by cycle after en rises, at code 01 and the nominal Vtune."""
    deck_circuit = ENABLE_CIRCUIT.format(enable_at=f"{ENABLE_AT:.3g}", loaded_ring=bench.loaded_ring)
    control = [f"alterparam vtune_v={NOMINAL_V}", "reset",
               "noise v(a0) ik_a0 lin 1 2.5e9 2.5e9", "let density = inoise_spectrum",
               "let sigma = density * sqrt(1.25e10)", "echo \"kick_sigma = $&sigma\"",
               "alterparam kick_sigma = $&sigma", "destroy all", "reset",
               pnoise.transient_control("enable", ENABLE_STOP, ["a0", "b3"])]
    deck = "\n".join(["* model enable run", bench.header, bench.netlist, deck_circuit,
                      ".control", "set num_threads=1", "\n".join(control), ".endc", ".end", ""])
    log = phasenoise.run_ngspice(deck, bench.folder, "enable")
    if phasenoise.read_values(log, ["kick_sigma"])["kick_sigma"] <= 0:
        raise InputError("no noise density at the slab end for the enable kick")
    data = bench.table("enable.dat")
    return data[:, 0], data[:, 1] - data[:, 2]


def lock_figures(time, port, tolerance=LOCK_TOLERANCE, enable_at=ENABLE_AT):
    """Start (swing at 90% of its last value), lock (carrier within tolerance of its last value from then on),
    the carrier's error at the start, and the last carrier."""
    edges = phasenoise.rising_crossings(time, port)
    edges = edges[edges > enable_at]
    if edges.size < 40:
        raise InputError("the ring did not start in the enable run")
    # four-cycle carrier, so one cycle's interpolation does not read as an error
    middles = (edges[4:] + edges[:-4]) / 2
    carrier = 4 / (edges[4:] - edges[:-4])
    swings = np.array([np.ptp(port[(time >= low) & (time < high)]) for low, high in zip(edges[:-1], edges[1:])])
    final_swing = np.mean(swings[-20:])
    final_carrier = np.mean(carrier[-20:])
    grown = np.nonzero(swings >= 0.9 * final_swing)[0]
    if grown.size == 0 or final_swing <= 0:
        raise InputError("the swing never grew in the enable run")
    start = edges[grown[0]]
    error = carrier / final_carrier - 1
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size and middles[outside[-1]] > middles[-1] - LAST_STABLE:
        raise InputError("the carrier is not steady over the end of the enable run")
    lock = max(middles[outside[-1] + 1] if outside.size else middles[0], start)
    start_error = float(np.interp(start, middles, error))
    return (start - enable_at) * 1e9, (lock - enable_at) * 1e9, start_error, final_carrier


# DETECTOR LINE

def detector_line(bench):
    text = open(os.path.join("benches", "detector.sp")).read().splitlines()
    body = [line for line in text[1:] if line.strip().lower() != ".end"]
    deck = "\n".join(["* model detector line", bench.header, bench.netlist] + body + [".end", ""])
    phasenoise.run_ngspice(deck, bench.folder, "detector")
    points = read_points(os.path.join(bench.folder, "detector.log"), ["amp_vpp", "det_v"])
    _, slope, offset = linefit.line_error_pct([float(p["amp_vpp"]) for p in points],
                                              [float(p["det_v"]) for p in points])
    return offset, slope


# JITTER

def jitter_constant(phase_noise_dbc, carrier_hz, offset_hz=OFFSET_HZ):
    """c in s: timing variance grows as c t in the 1/f^2 region, c = L(df) df^2 / f0^2."""
    return 10 ** (phase_noise_dbc / 10) * offset_hz ** 2 / carrier_hz ** 2


# ICARUS

def write_parameters(path, laws, swings, lock, jitter, detector, seed):
    """The model's parameter file; the parts not given keep the model's defaults."""
    lines = [f"inductance_h {INDUCTANCE_H:.6e}"]
    for index, (minimum, span, middle, width) in enumerate(laws):
        lines += [f"c_min_f_{index} {minimum:.6e}", f"c_span_f_{index} {span:.6e}",
                  f"v_mid_{index} {middle:.6f}", f"v_width_{index} {width:.6f}"]
    for index, (offset, slope) in enumerate(swings):
        lines += [f"swing_at_0_{index} {offset:.6f}", f"swing_slope_{index} {slope:.6f}"]
    if lock is not None:
        start_ns, lock_ns, start_error = lock
        lines += [f"start_ns {start_ns:.4f}", f"lock_ns {lock_ns:.4f}", f"start_error {start_error:.6f}"]
    if jitter is not None:
        lines.append(f"jitter_c {jitter:.6e}")
    if detector is not None:
        lines += [f"det_offset_v {detector[0]:.6f}", f"det_slope {detector[1]:.6f}"]
    lines.append(f"seed {seed}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_model(folder, parameters, points, count_vtune):
    listing = os.path.join(folder, "model_points.txt")
    with open(listing, "w") as handle:
        handle.write("".join(f"{code} {vtune}\n" for code, vtune in points))
    compiled = os.path.join(folder, "model.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", compiled] + MODEL_FILES, capture_output=True, text=True)
    if build.returncode:
        raise InputError("iverilog: " + (build.stderr or build.stdout).strip())
    run = subprocess.run(["vvp", "-n", compiled, f"+model_params={parameters}", f"+points={listing}",
                          f"+count_vtune={count_vtune}"], capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode or "FATAL" in run.stdout + run.stderr:
        raise InputError("the model run failed: " + (run.stdout + run.stderr).strip()[-400:])
    modelled = {}
    counts = []
    for line in run.stdout.splitlines():
        words = line.split()
        if line.startswith("point:"):
            row = dict(zip(words[1::2], words[2::2]))
            modelled[(int(row["code"]), round(float(row["vtune"]), 4))] = float(row["model_hz"])
        elif line.startswith("count:"):
            row = dict(zip(words[1::2], words[2::2]))
            counts.append((int(row["code"]), int(row["count"]), float(row["expected"])))
    missing = [point for point in points if (point[0], round(point[1], 4)) not in modelled]
    if missing or len(counts) != len(CODES):
        raise InputError(f"the model run left out points {missing} or counts ({len(counts)} of {len(CODES)})")
    return modelled, counts


# BENCH

def check_lines(measured, modelled):
    worst = 0.0
    lines = []
    for code in CODES:
        number = 2 * code[0] + code[1]
        for vtune in CHECK_V:
            frequency, swing = measured[code][vtune]
            model = modelled[(number, round(vtune, 4))]
            error = (model / frequency - 1) * 100
            worst = max(worst, abs(error))
            lines.append(f"point: code {code[0]}{code[1]} vtune {vtune} ring_mhz {frequency / 1e6:.2f} "
                         f"model_mhz {model / 1e6:.2f} error_pct {error:+.3f} swing_vpp {swing:.3f}")
            lines.append(f"freq_error_pct = {abs(error):.4f}")
    return worst, lines


def main():
    try:
        bench = pnoise.Bench()
        folder = bench.folder
        seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
        checks = [(2 * code[0] + code[1], v) for code in CODES for v in CHECK_V]

        # LAW FROM THE RING POINTS
        bench.settle_tank((0, 1), NOMINAL_V)
        measured = {code: ring_points(bench, code, FIT_V + CHECK_V) for code in CODES}
        laws = [fit_law(FIT_V, [measured[code][v][0] for v in FIT_V]) for code in CODES]
        swings = [fit_line(FIT_V, [measured[code][v][1] for v in FIT_V]) for code in CODES]
        law_only = os.path.join(folder, "model_law.txt")
        write_parameters(law_only, laws, swings, None, None, None, seed)
        modelled, _ = run_model(folder, law_only, checks, NOMINAL_V)
        worst, lines = check_lines(measured, modelled)
        residual = max(abs(law_frequency(v, laws[index]) / measured[code][v][0] - 1) * 100
                       for index, code in enumerate(CODES) for v in FIT_V)
    except InputError as error:
        fail(str(error))

    print("model: fitted on the ring at Vtune " + " ".join(f"{v}" for v in FIT_V)
          + ", checked in Icarus at " + " ".join(f"{v}" for v in CHECK_V))
    for index, code in enumerate(CODES):
        minimum, span, middle, width = laws[index]
        print(f"law code {code[0]}{code[1]}: c_min {minimum * 1e12:.4f} pF, c_span {span * 1e12:.4f} pF, "
              f"v_mid {middle:.3f} V, v_width {width:.3f} V; swing {swings[index][0]:.3f} "
              f"{swings[index][1]:+.3f}/V Vpp")
        for vtune in FIT_V:
            print(f"fit point: code {code[0]}{code[1]} vtune {vtune} ring_mhz {measured[code][vtune][0] / 1e6:.2f} "
                  f"law_mhz {law_frequency(vtune, laws[index]) / 1e6:.2f}")
    print("\n".join(lines))
    print(f"model_freq_error_worst_pct = {worst:.4f}")
    print(f"model_fit_residual_pct = {residual:.4f}")
    sys.stdout.flush()

    # A law that does not follow its own ring gives no lock time, jitter or
    # count worth deriving, so the bench stops here and the count row reads as
    # not run.
    if max(worst, residual) > LAW_TOLERANCE_PCT:
        print(f"model: the law misses the ring by {residual:.2f}% at a fit point and {worst:.2f}% at a check point; "
              "enable run, detector line, phase-noise estimate and production-window counts not run")
        return 0

    try:
        time, port = enable_run(bench)
        lock = lock_figures(time, port)
        detector = detector_line(bench)
        pnoise.PHASES = ESTIMATE_PHASES
        found = pnoise.estimate(bench)
        jitter = jitter_constant(found["worst"], found["frequency"])
        parameters = os.path.join(folder, "model_params.txt")
        write_parameters(parameters, laws, swings, lock[:3], jitter, detector, seed)
        final, counts = run_model(folder, parameters, checks, NOMINAL_V)
        if any(abs(final[key] / modelled[key] - 1) > 1e-4 for key in modelled):
            raise InputError("the full model moved the settled carrier of the law")
    except InputError as error:
        fail(str(error))

    settled = measured[(0, 1)][NOMINAL_V][0]
    print(f"enable run at code 01, Vtune {NOMINAL_V} V: swing grown {lock[0]:.1f} ns, carrier within "
          f"{LOCK_TOLERANCE * 100:g}% of its last value {lock[1]:.1f} ns after en, {lock[2] * 100:+.2f}% at the start; "
          f"last value {lock[3] / 1e6:.2f} MHz, {(lock[3] / settled - 1) * 100:+.2f}% from the settled point")
    print(f"detector line: det_out = {detector[0]:.4f} V + {detector[1]:.4f} x swing_vpp")
    print(f"jitter from the phase-noise estimate, {found['worst']:.2f} dBc/Hz at 1 MHz: c = {jitter:.3e} s")
    for code, count, expected in counts:
        print(f"count: code {code:02b} vtune {NOMINAL_V} count {count} expected {expected:.3f}")
        print(f"count_error = {count - expected:.3f}")
    print(f"model_lock_ns = {lock[1]:.2f}")
    print(f"model_start_ns = {lock[0]:.2f}")
    print(f"model_jitter_c_s = {jitter:.4e}")
    print(f"model_pn_1mhz_dbc = {found['worst']:.2f}")
    print(f"model_det_slope = {detector[1]:.5f}")
    print(f"model_det_offset_v = {detector[0]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
