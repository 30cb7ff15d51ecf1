import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import loop_reference, model_run
from model.model_run import ModelError

CASES = os.path.join(ROOT, "tests", "cases")
IDEAL = os.path.join(CASES, "model_params_ideal.txt")
TYPICAL = os.path.join(CASES, "model_params_typical.txt")
BOLTZMANN = 1.380649e-23

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not installed")


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def ideal_tone(workdir):
    return tone_bits(ideal(), workdir, "ideal_tone", 0.25)


def ideal(**changes):
    values = model_run.read_parameters(IDEAL)
    values.update(changes)
    return values


def tone_bits(values, workdir, name, amplitude, record=model_run.RECORD, tone_cycles=model_run.TONE_CYCLES, seed=1):
    job = (name, amplitude, 0.0, tone_cycles, record, model_run.SETTLE)
    return model_run.run_models(values, workdir, [job], seed)[name]


# parameter file

def test_parameter_files_read():
    for path in (IDEAL, TYPICAL):
        values = model_run.read_parameters(path)
        assert set(values) == set(model_run.NAMES)
    assert model_run.read_parameters(TYPICAL)["cs1"] == 2e-12


@pytest.mark.parametrize("case", ["model_params_missing.txt", "model_params_garbled.txt",
                                  "model_params_twice.txt", "model_params_no_equals.txt"])
def test_bad_parameter_file_raises(case):
    with pytest.raises(ModelError):
        model_run.read_parameters(os.path.join(CASES, case))


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(OSError):
        model_run.read_parameters(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("name, value", [("cs1", 0.0), ("ota1_dc_gain", -1.0), ("vrefn", 0.9),
                                         ("cmp_noise_v", float("nan")), ("ota2_flicker_v2", -1e-12)])
def test_impossible_value_raises(name, value):
    with pytest.raises(ModelError):
        model_run.check_parameters(ideal(**{name: value}))


def test_unknown_name_raises():
    with pytest.raises(ModelError):
        model_run.check_parameters(ideal(ota1_dc_gian=1000.0))


def test_cli_fails_on_garbled_file(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "model_run.py"), "density",
                             os.path.join(CASES, "model_params_garbled.txt"), str(tmp_path), "--vin", "0.25"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a number" in result.stderr


# spectrum measurement

def synthetic(noise_rms, harmonic=None, length=65536, seed=3):
    cycles = np.arange(length)
    generator = np.random.default_rng(seed)
    samples = 0.25 * np.sin(2 * np.pi * model_run.TONE_CYCLES * cycles / length)
    samples = samples + noise_rms * generator.standard_normal(length)
    if harmonic is not None:
        samples += harmonic * np.sin(2 * np.pi * 3 * model_run.TONE_CYCLES * cycles / length + 0.4)
    return samples


def test_sndr_of_tone_in_white_noise():
    # a wide band keeps the scatter of the noise sum near 0.05 dB
    band = model_run.CLOCK_HZ / 8
    noise_rms = 1e-3
    expected = 10 * math.log10(0.25 ** 2 / 2 / (noise_rms ** 2 * band / (model_run.CLOCK_HZ / 2)))
    figures = model_run.spectrum_figures(synthetic(noise_rms), model_run.TONE_CYCLES, 0.5, band_hz=band)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.2)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(0.25 / 0.5), abs=0.01)


def test_sndr_in_2khz_band():
    noise_rms = 1e-3
    expected = 10 * math.log10(0.25 ** 2 / 2 / (noise_rms ** 2 * model_run.BAND_HZ / (model_run.CLOCK_HZ / 2)))
    figures = model_run.spectrum_figures(synthetic(noise_rms), model_run.TONE_CYCLES, 0.5)
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_twice_the_noise_is_6db():
    once = model_run.spectrum_figures(synthetic(1e-4), model_run.TONE_CYCLES, 0.5)
    twice = model_run.spectrum_figures(synthetic(2e-4), model_run.TONE_CYCLES, 0.5)
    assert once["sndr_db"] - twice["sndr_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("spur_dbc", [80.0, 90.0])
def test_sfdr_of_third_harmonic(spur_dbc):
    harmonic = 0.25 * 10 ** (-spur_dbc / 20)
    figures = model_run.spectrum_figures(synthetic(1e-7, harmonic), model_run.TONE_CYCLES, 0.5)
    assert figures["sfdr_db"] == pytest.approx(spur_dbc, abs=0.1)


def test_tone_outside_band_raises():
    with pytest.raises(ModelError):
        model_run.spectrum_figures(synthetic(1e-4), 300, 0.5)


def test_peak_in_both_orders():
    levels = [-6.0, -4.0, -3.0, -2.0]
    figures = [80.0, 82.5, 81.0, 79.0]
    assert model_run.peak(levels, figures) == (-4.0, 82.5)
    assert model_run.peak(levels[::-1], figures[::-1]) == (-4.0, 82.5)
    assert model_run.peak([-3.0, -2.0], [75.0, 76.0]) == (-2.0, 76.0)
    assert model_run.peak([-2.0, -3.0], [76.0, 75.0]) == (-2.0, 76.0)


def test_peak_needs_matching_lists():
    with pytest.raises(ModelError):
        model_run.peak([-3.0, -2.0], [75.0])


def test_short_bitstream_raises(tmp_path):
    path = tmp_path / "short.bits"
    path.write_text("0101\n")
    with pytest.raises(ModelError):
        model_run.read_bits(str(path), 256)


# model runs

@needs_icarus
def test_ideal_model_follows_reference_loop(ideal_tone):
    bits = ideal_tone
    vin = loop_reference.sine(0.25, model_run.TONE_CYCLES, model_run.RECORD, model_run.SETTLE)
    reference = loop_reference.run_loop(vin)[model_run.SETTLE:]

    model = model_run.spectrum_figures(bits * 1.0 - 0.5, model_run.TONE_CYCLES, 0.5)
    loop = model_run.spectrum_figures(reference * 1.0 - 0.5, model_run.TONE_CYCLES, 0.5)
    assert 10 * math.log10(model["noise_v2"] / loop["noise_v2"]) == pytest.approx(0.0, abs=0.5)
    assert model["sndr_db"] > 80.0


@needs_icarus
def test_ideal_model_noise_rises_40db_a_decade(ideal_tone):
    bits = ideal_tone
    power, _ = model_run.windowed_power(bits * 1.0 - 0.5)
    frequency = np.arange(len(power)) * model_run.CLOCK_HZ / len(bits)

    # one mean level per sixth of a decade from 4 to 40 kHz
    edges = np.logspace(math.log10(4e3), math.log10(40e3), 7)
    centres = np.sqrt(edges[:-1] * edges[1:])
    levels = [10 * np.log10(power[(frequency >= low) & (frequency < high)].mean())
              for low, high in zip(edges[:-1], edges[1:])]
    slope = np.polyfit(np.log10(centres), levels, 1)[0]
    assert slope == pytest.approx(40.0, abs=3.0)

    # the shape against |1 - z^-1|^4 stays flat over the same range
    shape = 20 * np.log10(2 * np.sin(np.pi * centres / model_run.CLOCK_HZ)) * 2
    assert np.ptp(np.array(levels) - shape) < 3.0


@needs_icarus
@pytest.mark.parametrize("fraction, expected", [(0.5, 0.75), (-0.5, 0.25)])
def test_ones_density_of_dc_input(workdir, fraction, expected):
    density = model_run.ones_density(ideal(), workdir, fraction * 0.5, cycles=256, skip=1)
    assert abs(density - expected) <= 1 / 256

    # With these exact binary fractions v2 can land on 0, where the model's
    # 1e12 gain decides the tie, so the counts may differ by one.
    reference = loop_reference.run_loop([fraction * 0.5] * 257)[1:]
    assert abs(density - reference.mean()) <= 1 / 256


def band_noise(values, workdir, name, first, last, record=131072, seeds=(1, 2)):
    """Mean noise in V^2 of bins first to last over two seeds, for a 0.05 V DC input."""
    measured = []
    for seed in seeds:
        job = (f"{name}_{seed}", 0.0, 0.05, 1, record, model_run.SETTLE)
        bits = model_run.run_models(values, workdir, [job], seed)[job[0]]
        measured.append(model_run.band_power(model_run.bipolar(bits, values), first, last))
    return float(np.mean(measured))


# The white noise below is sized at 4e-4 V^2 a sample, 20 dB above the
# quantisation noise in 8 kHz. One seed scatters by about 0.2 dB there, so two
# are averaged and 1 dB still catches a factor of 2 in power.

WHITE_LAST = 2047


def white_fraction(record=131072):
    return (WHITE_LAST - 4) / (record / 2)


@needs_icarus
def test_ktc_noise_of_cs1(workdir):
    capacitor = 5e-17
    values = ideal(noise_temp_k=343.15, cs1=capacitor, ci1=2 * capacitor)
    measured = band_noise(values, workdir, "ktc_cs1", 5, WHITE_LAST)
    expected = 4 * BOLTZMANN * 343.15 / capacitor * white_fraction()
    assert 10 * math.log10(measured / expected) == pytest.approx(0.0, abs=1.0)


@needs_icarus
def test_white_noise_of_ota1(workdir):
    values = ideal(ota1_white_v2hz=4e-10, ota1_noise_bw_hz=1e6)
    measured = band_noise(values, workdir, "white_ota1", 5, WHITE_LAST)
    expected = 4e-10 * 1e6 * white_fraction()
    assert 10 * math.log10(measured / expected) == pytest.approx(0.0, abs=1.0)


@needs_icarus
def test_flicker_noise_of_ota1(workdir):
    # 125 Hz to 2 kHz, where one seed scatters by about 0.2 dB
    coefficient = 1e-8
    first, last = 32, 511
    measured = band_noise(ideal(ota1_flicker_v2=coefficient), workdir, "flicker_ota1", first, last)
    expected = coefficient * math.log((last + 0.5) / (first - 0.5))
    assert 10 * math.log10(measured / expected) == pytest.approx(0.0, abs=1.0)


@needs_icarus
def test_missing_plusarg_fails_the_run(workdir, monkeypatch):
    command = model_run.model_command

    def without_cs2(*arguments):
        return [argument for argument in command(*arguments) if not argument.startswith("+cs2=")]

    monkeypatch.setattr(model_run, "model_command", without_cs2)
    with pytest.raises(ModelError, match="cs2"):
        model_run.ones_density(ideal(), workdir, 0.1)


@needs_icarus
def test_broken_source_fails_the_compile(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module reslume_model_tb; initial begin x = ; end endmodule\n")
    monkeypatch.setattr(model_run, "SOURCES", [str(broken)])
    with pytest.raises(ModelError, match="iverilog"):
        model_run.compile_model(str(tmp_path / "work"))
