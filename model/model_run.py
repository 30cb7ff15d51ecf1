#!/usr/bin/env python3
"""Runs the real-number model of Reslume in Icarus and measures its bitstream."""

import argparse
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "reslume_model.sv"),
           os.path.join(ROOT, "model", "reslume_model_tb.sv")]

CLOCK_HZ = 512.0e3
BAND_HZ = 2.0e3
RECORD = 65536
RESET_CYCLES = 4
SETTLE = 1024

# Blackman-Harris window: main lobe of +/-4 bins
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4

# 43 cycles in 2^16 samples is 336 Hz, with harmonics up to the 5th in band
TONE_CYCLES = 43

COARSE_DBFS = (-60.0, -40.0, -20.0, -12.0, -8.0, -6.0, -4.0, -3.0, -2.0, -1.0)
FINE_STEP_DB = 0.5

NAMES = (
    "temp_k", "noise_temp_k", "vdd", "vrefp", "vrefn",
    "cs1", "ci1", "cs2", "ci2", "cd2",
    "ota1_dc_gain", "ota2_dc_gain",
    "ota1_crossover_hz", "ota2_crossover_hz",
    "ota1_slew_vps", "ota2_slew_vps",
    "ota1_swing_v", "ota2_swing_v",
    "ota1_offset_v", "ota2_offset_v",
    "ota1_white_v2hz", "ota2_white_v2hz",
    "ota1_flicker_v2", "ota2_flicker_v2",
    "ota1_noise_bw_hz", "ota2_noise_bw_hz",
    "cmp_offset_v", "cmp_noise_v",
)

POSITIVE = (
    "temp_k", "vdd", "cs1", "ci1", "cs2", "ci2", "cd2",
    "ota1_dc_gain", "ota2_dc_gain", "ota1_crossover_hz", "ota2_crossover_hz",
    "ota1_slew_vps", "ota2_slew_vps", "ota1_swing_v", "ota2_swing_v",
    "ota1_noise_bw_hz", "ota2_noise_bw_hz",
)

NOT_NEGATIVE = (
    "noise_temp_k", "ota1_white_v2hz", "ota2_white_v2hz",
    "ota1_flicker_v2", "ota2_flicker_v2", "cmp_noise_v",
)


class ModelError(Exception):
    pass


# parameters

def check_parameters(values, source="parameters"):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    unknown = [name for name in values if name not in NAMES]
    if unknown:
        raise ModelError(f"{source}: unknown {', '.join(unknown)}")

    checked = {}
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{source}: {name} = {value!r} is not a finite number")
        checked[name] = float(value)

    for name in POSITIVE:
        if checked[name] <= 0.0:
            raise ModelError(f"{source}: {name} must be positive, not {checked[name]}")
    for name in NOT_NEGATIVE:
        if checked[name] < 0.0:
            raise ModelError(f"{source}: {name} must not be negative, not {checked[name]}")
    if checked["vrefp"] <= checked["vrefn"]:
        raise ModelError(f"{source}: vrefp must be above vrefn")
    return checked


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, equals, value = text.partition("=")
            name = name.strip()
            if not equals or not name:
                raise ModelError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
            if name in values:
                raise ModelError(f"{path}:{number}: {name} given twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise ModelError(f"{path}:{number}: {name} = {value.strip()!r} is not a number") from None
    return check_parameters(values, path)


def parameters(params):
    if isinstance(params, dict):
        return check_parameters(params)
    return read_parameters(params)


# Icarus

def compile_model(workdir):
    """Compiles once per work folder, again only when a source is newer."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    image = os.path.join(workdir, "reslume_model.vvp")
    if os.path.exists(image) and all(os.path.getmtime(image) >= os.path.getmtime(s) for s in SOURCES):
        return image
    result = subprocess.run(["iverilog", "-g2012", "-o", image, *SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stderr}")
    return image


def model_command(values, image, bits_path, seed, amplitude, offset, tone_cycles, record, settle):
    plusargs = [f"+{name}={values[name]!r}" for name in NAMES]
    plusargs += [f"+seed={int(seed)}", f"+amplitude={amplitude!r}", f"+dc={offset!r}",
                 f"+tone_cycles={int(tone_cycles)}", f"+record={int(record)}",
                 f"+settle={int(settle)}", f"+reset_cycles={RESET_CYCLES}", f"+bits={bits_path}"]
    return ["vvp", "-n", image, *plusargs]


def read_bits(path, record):
    with open(path) as handle:
        text = "".join(handle.read().split())
    if len(text) != record:
        raise ModelError(f"{path}: {len(text)} bits, expected {record}")
    if set(text) - {"0", "1"}:
        raise ModelError(f"{path}: characters other than 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def run_models(params, workdir, jobs, seed=1, processes=2):
    """Runs each job (name, amplitude, offset, tone_cycles, record, settle) and returns its bits."""
    values = parameters(params)
    workdir = os.path.abspath(workdir)
    image = compile_model(workdir)
    bits = {}
    pending = list(jobs)
    running = []

    while pending or running:
        while pending and len(running) < processes:
            name, amplitude, offset, tone_cycles, record, settle = pending.pop(0)
            path = os.path.join(workdir, f"{name}.bits")
            if os.path.exists(path):
                os.remove(path)
            log = open(os.path.join(workdir, f"{name}.log"), "w")
            command = model_command(values, image, path, seed, amplitude, offset, tone_cycles, record, settle)
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=workdir)
            running.append((process, log, name, path, record))

        process, log, name, path, record = running.pop(0)
        code = process.wait()
        log.close()
        if code != 0:
            for other in running:
                other[0].kill()
                other[0].wait()
                other[1].close()
            with open(log.name) as handle:
                raise ModelError(f"vvp failed on {name} ({code}):\n{handle.read()[-2000:]}")
        bits[name] = read_bits(path, record)

    return bits


# spectrum

def window(length):
    phase = 2.0 * np.pi * np.arange(length) / length
    return sum((-1) ** k * term * np.cos(k * phase) for k, term in enumerate(WINDOW_TERMS))


def windowed_power(samples):
    """Power of each one-sided bin in V^2: a sine of amplitude A sums to A^2/2 over its lobe."""
    samples = np.asarray(samples, dtype=float)
    weights = window(len(samples))
    transform = np.fft.rfft((samples - samples.mean()) * weights)
    return np.abs(transform) ** 2 * 2.0 / (len(samples) * np.sum(weights ** 2)), weights


def band_power(samples, first_bin, last_bin):
    """Noise power in V^2 of bins first_bin to last_bin, both included."""
    power, _ = windowed_power(samples)
    if first_bin < 1 or last_bin >= len(power) or first_bin > last_bin:
        raise ModelError(f"bins {first_bin} to {last_bin} are not in the spectrum")
    return float(power[first_bin:last_bin + 1].sum())


def spectrum_figures(samples, signal_bin, full_scale, sample_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """SNDR and SFDR of a coherent tone in band, and the spectrum in dBFS.

    Bins 0 to 4 and the tone's bins +/-4 are excluded from the noise. The
    noise they hide is put back at the mean level of the other band bins, so
    white noise is counted over the whole band.
    """
    length = len(samples)
    power, weights = windowed_power(samples)

    band = int(math.floor(band_hz * length / sample_hz))
    if signal_bin <= LOBE or signal_bin + LOBE > band:
        raise ModelError(f"tone bin {signal_bin} is not inside the band (bins {LOBE + 1} to {band - LOBE})")

    excluded = np.zeros(band + 1, dtype=bool)
    excluded[:LOBE + 1] = True
    excluded[signal_bin - LOBE:signal_bin + LOBE + 1] = True
    noise_bins = power[:band + 1][~excluded]

    signal = power[signal_bin - LOBE:signal_bin + LOBE + 1].sum()
    noise = noise_bins.sum() + noise_bins.mean() * (excluded.sum() - 1)
    spur = noise_bins.max()

    # a full-scale sine reads 0 dBFS in its peak bin
    scale = (weights.sum() / 2.0) ** 2 * 2.0 / (length * np.sum(weights ** 2)) * full_scale ** 2
    return {
        "signal_v2": float(signal),
        "noise_v2": float(noise),
        "sndr_db": 10.0 * math.log10(signal / noise),
        "sfdr_db": 10.0 * math.log10(power[signal_bin] / spur),
        "signal_dbfs": 10.0 * math.log10(power[signal_bin] / scale),
        "frequency_hz": np.arange(len(power)) * sample_hz / length,
        "power_dbfs": 10.0 * np.log10(np.maximum(power, 1e-300) / scale),
    }


def peak(amplitudes, figures):
    """Largest figure and its amplitude; the first of equal ones."""
    if len(amplitudes) != len(figures) or not figures:
        raise ModelError("peak needs one figure for each amplitude")
    index = max(range(len(figures)), key=lambda k: (figures[k], -k))
    return amplitudes[index], figures[index]


def bipolar(bits, values):
    return np.where(np.asarray(bits) > 0, 1.0, -1.0) * (values["vrefp"] - values["vrefn"])


def write_spectrum(path, figures):
    with open(path, "w") as handle:
        handle.write("# model output spectrum, Blackman-Harris window\n")
        handle.write("frequency_hz power_dbfs\n")
        for frequency, level in zip(figures["frequency_hz"], figures["power_dbfs"]):
            handle.write(f"{frequency:.6g} {level:.3f}\n")


# measurements

def sndr_sweep(params, workdir, seed=1, coarse_dbfs=COARSE_DBFS, fine_step_db=FINE_STEP_DB, processes=2):
    """SNDR over an amplitude sweep, then finer steps on both sides of the best."""
    values = parameters(params)
    full_scale = values["vrefp"] - values["vrefn"]
    results = {}

    def measure(levels):
        jobs = [(f"tone_{level:+.2f}dBFS", full_scale * 10.0 ** (level / 20.0), 0.0,
                 TONE_CYCLES, RECORD, SETTLE) for level in levels if level not in results]
        bits = run_models(values, workdir, jobs, seed, processes)
        for level in levels:
            name = f"tone_{level:+.2f}dBFS"
            if name in bits:
                results[level] = spectrum_figures(bipolar(bits[name], values), TONE_CYCLES, full_scale)

    measure(list(coarse_dbfs))
    levels = sorted(results)
    best, _ = peak(levels, [results[level]["sndr_db"] for level in levels])
    fine = [best + k * fine_step_db for k in (-2, -1, 1, 2)]
    measure([level for level in fine if level < 0.0])

    levels = sorted(results)
    sndr = [results[level]["sndr_db"] for level in levels]
    best, peak_sndr = peak(levels, sndr)
    write_spectrum(os.path.join(workdir, "spectrum_peak.txt"), results[best])
    with open(os.path.join(workdir, "sndr_sweep.txt"), "w") as handle:
        handle.write("# model SNDR and SFDR in 2 kHz against input level\n")
        handle.write("amplitude_dbfs sndr_db sfdr_db\n")
        for level in levels:
            handle.write(f"{level:.2f} {results[level]['sndr_db']:.3f} {results[level]['sfdr_db']:.3f}\n")

    return {
        "peak_sndr_db": peak_sndr,
        "peak_amplitude_dbfs": best,
        "sfdr_db": results[best]["sfdr_db"],
        "amplitudes_dbfs": levels,
        "sndr_db": sndr,
        "sfdr_by_amplitude_db": [results[level]["sfdr_db"] for level in levels],
        "spectrum_frequency_hz": results[best]["frequency_hz"],
        "spectrum_dbfs": results[best]["power_dbfs"],
    }


def ones_density(params, workdir, vin, cycles=256, skip=1, seed=1):
    """Ones density of the bits decided in cycles skip to skip + cycles - 1 after the reset release."""
    name = f"density_{vin:+.6f}V"
    bits = run_models(params, workdir, [(name, 0.0, float(vin), 1, cycles, skip)], seed, 1)[name]
    return float(bits.mean())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("sweep", help="peak SNDR and SFDR from an amplitude sweep")
    density = commands.add_parser("density", help="ones density for a DC input")
    for command in (sweep, density):
        command.add_argument("params", help="parameter file")
        command.add_argument("workdir", help="work folder for Icarus and its outputs")
        command.add_argument("--seed", type=int, default=1)
    density.add_argument("--vin", type=float, required=True, help="differential DC input, V")
    density.add_argument("--cycles", type=int, default=256)
    density.add_argument("--skip", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "sweep":
            result = sndr_sweep(arguments.params, arguments.workdir, arguments.seed)
            for level, sndr in zip(result["amplitudes_dbfs"], result["sndr_db"]):
                print(f"sndr_at_{level:+.2f}_dbfs = {sndr:.2f}")
            print(f"peak_amplitude_dbfs = {result['peak_amplitude_dbfs']:.2f}")
            print(f"peak_sndr_db = {result['peak_sndr_db']:.2f}")
            print(f"sfdr_db = {result['sfdr_db']:.2f}")
        else:
            density_value = ones_density(arguments.params, arguments.workdir, arguments.vin,
                                         arguments.cycles, arguments.skip, arguments.seed)
            print(f"ones_density = {density_value:.6f}")
    except (ModelError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
