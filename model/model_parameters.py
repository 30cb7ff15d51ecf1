#!/usr/bin/env python3
"""Block benches at one corner and the parameter file of the real-number model."""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures.waveforms import WaveformError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
NOISE_TEMP_K = 343.15
DONE = "model deck done"

# parameter file names, in the order they are written
NAMES = ["temp_k", "noise_temp_k", "vdd", "vrefp", "vrefn", "cs1", "ci1", "cs2", "ci2", "cd2"]
for ota in ("ota1", "ota2"):
    NAMES += [f"{ota}_{name}" for name in ("dc_gain", "crossover_hz", "slew_vps", "swing_v", "offset_v",
                                           "white_v2hz", "flicker_v2", "noise_bw_hz")]
NAMES += ["cmp_offset_v", "cmp_noise_v"]

# capacitor instances of the integrator cells; cd2 is both units of one side
CAPACITORS = {
    "cs1": ("reslume_int1", ["xcsp"]),
    "ci1": ("reslume_int1", ["xcip"]),
    "cs2": ("reslume_int2", ["xcsp"]),
    "ci2": ("reslume_int2", ["xcip"]),
    "cd2": ("reslume_int2", ["xcap", "xcbp"]),
}

# fit bands of the input-referred OTA noise: below the loop crossover, where
# the closed-loop referral is flat, and down to 10 Hz for the flicker part
NOISE_BAND = (10.0, 300e3)
# comparator noise is weighted from here up, below it acts as offset
COMPARATOR_NOISE_FROM = 1e3

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MeasurementError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def finite(name, value):
    if not isinstance(value, float) or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number ({value!r})")
    return value


# netlist reading

def subcircuits(text):
    """Lines of each subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells, name = {}, None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name].append(line)
    return cells


def cap_sizes(text):
    """w and l of the integrator capacitors, from the cells' cap_cmim instances."""
    cells = subcircuits(text)
    sizes = {}
    for figure, (cell, instances) in CAPACITORS.items():
        if cell not in cells:
            raise MeasurementError(f"the netlist has no subcircuit {cell}")
        found = {}
        for line in cells[cell]:
            words = line.split()
            if words[0].lower() in instances and "cap_cmim" in (word.lower() for word in words):
                parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
                if "w" not in parameters or "l" not in parameters:
                    raise MeasurementError(f"{cell}.{words[0]} has no w or l")
                found[words[0].lower()] = (spice_number(parameters["w"]), spice_number(parameters["l"]))
        missing = [name for name in instances if name not in found]
        if missing:
            raise MeasurementError(f"{cell} has no cap_cmim instance {', '.join(missing)}")
        sizes[figure] = [found[name] for name in instances]
    return sizes


def cap_parameters(sizes):
    lines = []
    for figure, units in sizes.items():
        labels = [figure] if len(units) == 1 else [f"{figure}{chr(ord('a') + index)}" for index in range(len(units))]
        for label, (width, length) in zip(labels, units):
            lines.append(f".param {label}_w={width:.6e} {label}_l={length:.6e}")
    return lines


def corner_settings(header):
    """Temperature (C) and supply of the corner, from its header."""
    temperature = supply = None
    for line in header.splitlines():
        words = line.strip().lower().split()
        if len(words) >= 2 and words[0] == ".temp":
            temperature = spice_number(words[1])
        match = re.match(r"\.param\s+vdd\s*=\s*(\S+)", line.strip().lower())
        if match:
            supply = spice_number(match.group(1))
    if temperature is None or supply is None:
        raise MeasurementError("the header has no .temp or no .param vdd")
    return temperature, supply


# ngspice output

def printed(log, names):
    """Values printed as 'name = value' in an ngspice log; each must be there and finite."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{match.group(1)} reads '{match.group(2)}'")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"the log lacks {', '.join(missing)}")
    for name, value in values.items():
        finite(name, value)
    return values


def read_columns(path, scale, names):
    """Columns of a wrdata table, its scale strictly increasing."""
    try:
        columns = read_table(path, names, scale)
    except WaveformError as error:
        raise MeasurementError(str(error)) from None
    if any(later <= earlier for earlier, later in zip(columns[scale], columns[scale][1:])):
        raise MeasurementError(f"{path} has its {scale} out of order")
    return columns


def swing_points(log):
    points = []
    for line in log.splitlines():
        if line.startswith("swing_point"):
            words = line.split()
            if len(words) != 3:
                raise MeasurementError(f"garbled line '{line}'")
            try:
                points.append((finite("swing output", float(words[1])), finite("swing gain", float(words[2]))))
            except ValueError:
                raise MeasurementError(f"garbled line '{line}'")
    return points


# measurements

def log_interpolate(f0, f1, y0, y1, level):
    """Frequency at which y crosses level between two points, linear in log-log."""
    fraction = (math.log(level) - math.log(y0)) / (math.log(y1) - math.log(y0))
    return math.exp(math.log(f0) + fraction * (math.log(f1) - math.log(f0)))


def crossover(frequency, magnitude):
    """Last frequency at which the loop gain falls through 1."""
    found = None
    for index in range(1, len(frequency)):
        if magnitude[index - 1] > 1.0 >= magnitude[index]:
            found = log_interpolate(frequency[index - 1], frequency[index], magnitude[index - 1],
                                    magnitude[index], 1.0)
    if found is None:
        raise MeasurementError("the loop gain never falls through 1")
    return found


def swing(points):
    """Smaller of the two output differences at which the incremental gain falls to half its value at balance."""
    if len(points) < 3:
        raise MeasurementError("fewer than three swing points")
    points = sorted(points)
    centre = min(range(len(points)), key=lambda index: abs(points[index][0]))
    half = points[centre][1] / 2
    if half <= 0:
        raise MeasurementError("no gain at balance")
    edges = []
    for step in (1, -1):
        index = centre
        while 0 <= index + step < len(points) and points[index + step][1] > half:
            index += step
        if not 0 <= index + step < len(points):
            raise MeasurementError("the gain does not fall to half within the sweep")
        (out0, gain0), (out1, gain1) = points[index], points[index + step]
        edges.append(abs(out0 + (half - gain0) / (gain1 - gain0) * (out1 - out0)))
    return min(edges)


def slew(time, output, start):
    """Slew rate of a step that begins at start: 20 % to 80 % of the step over the time between them.

    The last crossings are taken, so the feedthrough kick in the wrong
    direction at the start of the step is passed over.
    """
    before = [value for moment, value in zip(time, output) if moment <= start]
    if not before or time[-1] <= start:
        raise MeasurementError("the record does not span the step")
    initial, final = before[-1], output[-1]
    step = final - initial
    if abs(step) < 1e-3:
        raise MeasurementError(f"the step is only {step:g} V")
    moments = []
    for fraction in (0.2, 0.8):
        level = initial + fraction * step
        found = None
        for index in range(1, len(time)):
            if time[index] <= start:
                continue
            low, high = output[index - 1], output[index]
            if (step > 0 and low < level <= high) or (step < 0 and low > level >= high):
                found = time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
        if found is None:
            raise MeasurementError(f"the output never crosses {fraction:.0%} of its step")
        moments.append(found)
    if moments[1] <= moments[0]:
        raise MeasurementError("the 80 % crossing comes before the 20 % crossing")
    return 0.6 * abs(step) / (moments[1] - moments[0])


def noise_fit(frequency, psd, band=NOISE_BAND):
    """White PSD W, flicker K and a 1/f^2 part J, from PSD = W + K/f + J/f^2 over band.

    Each point is weighted by its own PSD, so every decade counts alike. J
    takes up the gate current's shot noise, which integrates on the floating
    virtual grounds of the loop.
    """
    rows = [(f, s) for f, s in zip(frequency, psd) if band[0] <= f <= band[1]]
    if len(rows) < 6:
        raise MeasurementError("fewer than six noise points in the fit band")
    if any(s <= 0 for _, s in rows):
        raise MeasurementError("a noise PSD in the fit band is not positive")
    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for f, s in rows:
        basis = [1.0 / s, 1.0 / (f * s), 1.0 / (f * f * s)]
        for i in range(3):
            right[i] += basis[i]
            for j in range(3):
                normal[i][j] += basis[i] * basis[j]
    white, flicker, current = solve3(normal, right)
    if white <= 0 or flicker <= 0:
        raise MeasurementError(f"the noise fit gives white {white:g} and flicker {flicker:g}")
    return white, flicker, current


def solve3(matrix, vector):
    size = 3
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise MeasurementError("the noise fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


def trapezoid(x, y):
    return sum(0.5 * (y0 + y1) * (x1 - x0) for x0, x1, y0, y1 in zip(x, x[1:], y, y[1:]))


def noise_bandwidth(frequency, transfer, reference_at=1e3):
    """Equivalent noise bandwidth of |H| against its value at reference_at, up to its first minimum.

    The reference is taken above the few hertz where the bench chokes still
    act. Above the minimum the transfer from the OTA inputs is capacitive
    feedthrough around the OTA, which the sampling switch bandlimits and
    which is not the OTA's own response.
    """
    start = next((index for index, f in enumerate(frequency) if f >= reference_at), None)
    if start is None or transfer[start] <= 0:
        raise MeasurementError(f"no transfer at {reference_at:g} Hz")
    reference = transfer[start]
    corner = next((index for index in range(start, len(transfer)) if transfer[index] < 0.5 * reference), None)
    if corner is None:
        raise MeasurementError("the transfer never falls to half its reference")
    stop = len(transfer)
    for index in range(corner, len(transfer) - 1):
        if transfer[index] <= transfer[index + 1]:
            stop = index + 1
            break
    if transfer[stop - 1] > 0.25 * reference:
        raise MeasurementError("the transfer does not fall below a quarter of its reference")
    return trapezoid(frequency[:stop], [(value / reference) ** 2 for value in transfer[:stop]])


def integration_time(time, clock, negative, positive, supply, start):
    """Clock rise to the first-stage outputs' mean falling to half the supply, first decision after start."""
    half = supply / 2
    rise = None
    for index in range(1, len(time)):
        if time[index] > start and clock[index - 1] < half <= clock[index]:
            rise = time[index - 1] + (half - clock[index - 1]) / (clock[index] - clock[index - 1]) * (
                time[index] - time[index - 1])
            break
    if rise is None:
        raise MeasurementError("no clock rise after the start")
    mean = [0.5 * (a + b) for a, b in zip(negative, positive)]
    for index in range(1, len(time)):
        if time[index] > rise and mean[index - 1] > half >= mean[index]:
            fall = time[index - 1] + (mean[index - 1] - half) / (mean[index - 1] - mean[index]) * (
                time[index] - time[index - 1])
            return fall - rise
    raise MeasurementError("the first stage never falls to half the supply")


def windowed_noise(frequency, psd, window, low=COMPARATOR_NOISE_FROM):
    """rms of a PSD averaged over a boxcar window: the integral of PSD sinc^2(pi f T)."""
    rows = [(f, s) for f, s in zip(frequency, psd) if f >= low]
    if len(rows) < 2:
        raise MeasurementError("fewer than two noise points above the lower limit")
    if window <= 0:
        raise MeasurementError("the integration window is not positive")

    def weight(f):
        x = math.pi * f * window
        return (math.sin(x) / x) ** 2

    # sinc^2 is averaged over its lobes above 1/T, where the grid is coarse
    values = [s * (weight(f) if f * window < 1 else 1 / (2 * (math.pi * f * window) ** 2)) for f, s in rows]
    return math.sqrt(trapezoid([f for f, _ in rows], values))


# decks

def compose(bench, header, netlist, extra=()):
    with open(os.path.join(BENCHES, bench)) as handle:
        lines = handle.read().splitlines()
    with open(header) as handle:
        header_text = handle.read()
    return "\n".join([lines[0], header_text.rstrip(), f".include {netlist}", *extra, *lines[1:]]) + "\n"


def run_deck(bench, header, netlist, workdir, extra=()):
    name = os.path.splitext(bench)[0]
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(compose(bench, header, netlist, extra))
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasurementError(f"{bench}: ngspice exited with {result.returncode}")
    errors = [line for line in log.splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if errors:
        raise MeasurementError(f"{bench}: {errors[0].strip()}")
    if DONE not in log:
        raise MeasurementError(f"{bench}: the deck stopped before its end")
    # KLU gives wrong .noise results, so every noise deck must run on Sparse
    if "noise" in bench and ("KLU" in log or "SPARSE" not in log):
        raise MeasurementError(f"{bench}: not solved with Sparse")
    return log


def ota_figures(ota, workdir, logs):
    loop = printed(logs[f"model_{ota}_loop.sp"], ["gain_1hz", "in_diff", "out_diff", "vg_cm", "out_cm"])
    if abs(loop["vg_cm"] - 0.3) > 0.02 or abs(loop["out_cm"] - 0.55) > 0.03:
        raise MeasurementError(f"{ota}: operating point outside 0.30 V +/- 20 mV or 0.55 V +/- 30 mV")
    gain = read_columns(os.path.join(workdir, f"model_{ota}_loop_gain.txt"), "frequency", ["loop_mag"])
    step = read_columns(os.path.join(workdir, f"model_{ota}_step.txt"), "time", ["out_diff"])
    noise = read_columns(os.path.join(workdir, f"model_{ota}_noise.txt"), "frequency",
                         ["onoise_spectrum", "transfer"])
    if any(value <= 0 for value in noise["onoise_spectrum"] + noise["transfer"]):
        raise MeasurementError(f"{ota}: a noise or transfer value is not positive")
    psd = [(o / h) ** 2 for o, h in zip(noise["onoise_spectrum"], noise["transfer"])]
    white, flicker, current = noise_fit(noise["frequency"], psd)
    start = 100e-9 if ota == "ota1" else 1100e-9
    figures = {
        f"{ota}_dc_gain": loop["gain_1hz"],
        f"{ota}_crossover_hz": crossover(gain["frequency"], gain["loop_mag"]),
        f"{ota}_slew_vps": slew(step["time"], step["out_diff"], start),
        f"{ota}_swing_v": swing(swing_points(logs[f"model_{ota}_loop.sp"])),
        # the servo holds the outputs at balance, so the input difference is minus the offset
        f"{ota}_offset_v": -loop["in_diff"],
        f"{ota}_white_v2hz": white,
        f"{ota}_flicker_v2": flicker,
        f"{ota}_noise_bw_hz": noise_bandwidth(noise["frequency"], noise["transfer"]),
    }
    return figures, current


def measure(header, netlist, workdir, workers=2):
    """Every figure of the parameter file, at the corner of header, from the cells of netlist."""
    with open(header) as handle:
        temperature, supply = corner_settings(handle.read())
    with open(netlist) as handle:
        sizes = cap_sizes(handle.read())
    os.makedirs(workdir, exist_ok=True)

    # longest first: the comparator's 250 us ramp takes about twice as long as any other deck
    decks = {bench: () for bench in ["model_comparator.sp", "model_ota1_loop.sp", "model_ota2_loop.sp",
                                     "model_ota1_step.sp", "model_ota2_step.sp", "model_ota1_noise.sp",
                                     "model_ota2_noise.sp", "model_comparator_noise.sp", "model_rsil_noise.sp"]}
    decks["model_caps.sp"] = tuple(cap_parameters(sizes))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {bench: pool.submit(run_deck, bench, header, netlist, workdir, extra)
                   for bench, extra in decks.items()}
        logs = {bench: future.result() for bench, future in futures.items()}

    # the OTA's nulling resistors and the bias core are rsil, so their thermal
    # noise must show in .noise for the noise figures to hold
    rsil = printed(logs["model_rsil_noise.sp"], ["rsil_noise_ratio"])["rsil_noise_ratio"]
    if abs(rsil - 1) > 0.05:
        raise MeasurementError(f"an rsil resistor makes {rsil:.3g} times 4kTR in .noise")

    figures = {"temp_k": temperature + 273.15, "noise_temp_k": NOISE_TEMP_K, "vdd": supply}
    references = printed(logs["model_ota1_loop.sp"], ["vrefp_level", "vrefn_level"])
    figures["vrefp"] = references["vrefp_level"]
    figures["vrefn"] = references["vrefn_level"]
    figures.update(printed(logs["model_caps.sp"], list(CAPACITORS)))
    currents = {}
    for ota in ("ota1", "ota2"):
        values, currents[ota] = ota_figures(ota, workdir, logs)
        figures.update(values)

    thresholds = printed(logs["model_comparator.sp"], ["vup", "vdown"])
    figures["cmp_offset_v"] = 0.5 * (thresholds["vup"] + thresholds["vdown"])
    stage = read_columns(os.path.join(workdir, "model_comparator_stage.txt"), "time",
                         ["v(clk)", "v(xdut.dn)", "v(xdut.dp)"])
    window = integration_time(stage["time"], stage["v(clk)"], stage["v(xdut.dn)"], stage["v(xdut.dp)"],
                              supply, 2.5e-6)
    noise = read_columns(os.path.join(workdir, "model_comparator_noise.txt"), "frequency",
                         ["onoise_spectrum", "transfer"])
    if any(value <= 0 for value in noise["onoise_spectrum"] + noise["transfer"]):
        raise MeasurementError("comparator: a noise or transfer value is not positive")
    psd = [(o / h) ** 2 for o, h in zip(noise["onoise_spectrum"], noise["transfer"])]
    figures["cmp_noise_v"] = windowed_noise(noise["frequency"], psd, window)

    for name in NAMES:
        finite(name, figures.get(name))
    figures["_notes"] = {"cmp_window_s": window, "rsil_noise_ratio": rsil, "ota1_current_v2hz2": currents["ota1"],
                         "ota2_current_v2hz2": currents["ota2"]}
    return figures


def write_parameters(path, figures, corner):
    notes = figures["_notes"]
    lines = [
        f"# Reslume model parameters at corner {corner}, from transistor benches (model_*.sp)",
        "# OTA1 is the extracted layout, the other cells are schematics.",
        "# Noise figures are estimates from .noise at 70 C with the loops held in one phase,",
        "# since ngspice has no periodic noise analysis.",
        f"# Gate-current shot noise on the virtual grounds, fitted apart as J/f^2 (V^2 Hz):"
        f" ota1 {notes['ota1_current_v2hz2']:.4g}, ota2 {notes['ota2_current_v2hz2']:.4g}",
        f"# Comparator first-stage integration window: {notes['cmp_window_s']:.4g} s",
        f"# rsil thermal noise in .noise against 4kTR: {notes['rsil_noise_ratio']:.4f}",
    ]
    lines += [f"{name} = {figures[name]:.6g}" for name in NAMES]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--out", help="parameter file, model_parameters.txt in the work folder by default")
    arguments = parser.parse_args(argv)
    if not (arguments.header and arguments.netlist and arguments.workdir):
        print("model_parameters: header, netlist and work folder are needed", file=sys.stderr)
        return 2
    try:
        figures = measure(arguments.header, arguments.netlist, arguments.workdir)
    except MeasurementError as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1
    out = arguments.out or os.path.join(arguments.workdir, "model_parameters.txt")
    write_parameters(out, figures, os.environ.get("SIGNOFF_CORNER", "unnamed"))
    for name in NAMES:
        print(f"{name} = {figures[name]:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the decks: {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
