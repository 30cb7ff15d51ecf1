"""Reading ngspice wrdata tables and measuring edges and averages on them."""

import math
import os
import sys


class WaveformError(Exception):
    pass


def read_table(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise WaveformError(f"{path} is empty")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise WaveformError(f"{path} has no {scale} column in its header")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveformError(f"{path} lacks the columns {', '.join(missing)}")

    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)

    steps = columns[scale]
    if len(steps) < 2:
        raise WaveformError(f"{path} has fewer than two rows")
    if any(later < earlier for earlier, later in zip(steps, steps[1:])):
        raise WaveformError(f"{path} has {scale} running backwards")
    return columns


def crossings(time, values, level, rising, start=-math.inf):
    """Times at which values cross level upwards (or downwards), after start."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising:
            crossed = before < level <= after
        else:
            crossed = before > level >= after
        if not crossed:
            continue
        fraction = (level - before) / (after - before)
        moment = time[index - 1] + fraction * (time[index] - time[index - 1])
        if moment > start:
            found.append(moment)
    return found


def first_crossing(time, values, level, rising, start=-math.inf, what="signal"):
    found = crossings(time, values, level, rising, start)
    if not found:
        edge = "rise" if rising else "fall"
        raise WaveformError(f"{what} does not {edge} through {level:g} after {start:g} s")
    return found[0]


def value_at(time, values, moment):
    """Linear interpolation of values at one moment inside the record."""
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    fraction = (moment - time[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def mean_between(time, values, start, stop):
    """Time average of values from start to stop, trapezoidal on the record's points."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s does not lie inside the record")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def common_mode(table, positive, negative, moment):
    """Mean of two columns at one moment."""
    time = table["time"]
    return 0.5 * (value_at(time, table[positive], moment) + value_at(time, table[negative], moment))


def sequence_figures(table, vdd, release):
    """Power-up steps after a PD release: phases start, integrator reset release, READY.

    The phases must start at least half a period after PD falls, and the reset
    release and READY must each follow one whole period (within a tenth) after
    the step before. Each step out of place counts as a skip.
    """
    time = table["time"]
    half = vdd / 2
    run = first_crossing(time, table["v(xdut.run)"], half, rising=True, start=release, what="run")
    reset_release = first_crossing(time, table["v(xdut.int_rst)"], half, rising=False, start=release,
                                   what="integrator reset")
    ready = first_crossing(time, table["v(ready)"], half, rising=True, start=release, what="READY")

    edges = crossings(time, table["v(clk)"], half, rising=True, start=release)
    if len(edges) < 2:
        raise WaveformError("fewer than two CLK rising edges after the PD release")
    period = edges[1] - edges[0]

    skips = int(run - release < period / 2)
    for earlier, later in ((run, reset_release), (reset_release, ready)):
        skips += int(abs(later - earlier - period) > period / 10)
    return {"run": run, "reset_release": reset_release, "ready": ready, "skips": skips, "period": period}


def setting(value, variable):
    """A value given on the command line, or else the one signoff sets in the environment."""
    return value if value is not None else float(os.environ[variable])


def command_inputs(program, table, name, values):
    """The table's path and the settings of a figures command, each from the command line or
    else from signoff's environment; None, after saying why, when one is missing or unreadable."""
    try:
        path = table or os.path.join(os.environ["SIGNOFF_DIR"], name)
        settings = {key: setting(value, variable) for key, (value, variable) in values.items()}
    except (KeyError, ValueError) as error:
        print(f"{program}: no usable setting for {error}", file=sys.stderr)
        return None
    return path, settings


def report(program, compute):
    """Print the figures that compute returns, one 'name = value' a line; 1 on a waveform error."""
    try:
        figures = compute()
    except WaveformError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
