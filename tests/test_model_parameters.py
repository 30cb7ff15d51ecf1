import cmath
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.model_parameters import (MeasurementError, cap_sizes, corner_settings, crossover, integration_time,
                              noise_bandwidth, noise_fit, printed, read_columns, slew, spice_number, swing,
                              swing_points, windowed_noise)

CASES = os.path.join(ROOT, "tests", "cases")


def grid(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# noise fit
def test_noise_fit_gives_back_white_and_flicker():
    frequency = grid(1, 1e9, 10)
    psd = [1.2e-15 + 2.5e-11 / f + 1.7e-8 / f ** 2 for f in frequency]
    white, flicker, current = noise_fit(frequency, psd)
    assert white == pytest.approx(1.2e-15, rel=0.02)
    assert flicker == pytest.approx(2.5e-11, rel=0.02)
    assert current == pytest.approx(1.7e-8, rel=0.02)


def test_noise_fit_tells_a_factor_of_two():
    frequency = grid(1, 1e9, 10)
    single = noise_fit(frequency, [1e-15 + 2e-11 / f for f in frequency])
    double = noise_fit(frequency, [1e-15 + 4e-11 / f for f in frequency])
    assert double[1] / single[1] == pytest.approx(2, rel=0.02)
    assert double[0] == pytest.approx(single[0], rel=0.02)


def test_noise_fit_rejects_a_spectrum_without_flicker():
    frequency = grid(1, 1e9, 10)
    with pytest.raises(MeasurementError):
        noise_fit(frequency, [1e-15 - 1e-13 / f for f in frequency])


def test_noise_fit_needs_points_in_its_band():
    with pytest.raises(MeasurementError):
        noise_fit([1e7, 1e8], [1e-15, 1e-15])


# loop gain and closed loop
def test_crossover_of_a_single_pole():
    frequency = grid(1, 1e9, 20)
    magnitude = [abs(1000 / (1 + 1j * f / 2e3)) for f in frequency]
    assert crossover(frequency, magnitude) == pytest.approx(2e6, rel=0.01)


def test_crossover_takes_the_last_fall():
    frequency = grid(1, 1e9, 20)
    magnitude = [abs(1000 / (1 + 1j * f / 2e3)) + (5 if 10 < f < 100 else 0) for f in frequency]
    magnitude = [0.5 if f < 3 else value for f, value in zip(frequency, magnitude)]
    assert crossover(frequency, magnitude) == pytest.approx(2e6, rel=0.01)


def test_crossover_missing_fails():
    with pytest.raises(MeasurementError):
        crossover([1, 10, 100], [5, 4, 3])


def test_noise_bandwidth_of_a_single_pole():
    frequency = grid(1, 1e9, 20)
    transfer = [1.5 / abs(1 + 1j * f / 1e6) for f in frequency]
    assert noise_bandwidth(frequency, transfer) == pytest.approx(math.pi / 2 * 1e6, rel=0.02)


def test_noise_bandwidth_stops_at_the_feedthrough():
    frequency = grid(1, 1e9, 20)
    pole = [1.5 / abs(1 + 1j * f / 1e6) for f in frequency]
    transfer = [value + 0.2 * (f / 1e8) / abs(1 + 1j * f / 1e8) for f, value in zip(frequency, pole)]
    assert noise_bandwidth(frequency, transfer) == pytest.approx(math.pi / 2 * 1e6, rel=0.06)


def test_noise_bandwidth_passes_the_choke_bump_and_ripple():
    frequency = grid(1, 1e9, 20)
    transfer = [1.5 / abs(1 + 1j * f / 1e6) * (1 + 0.5 / (1 + f) + 1e-9 * (index % 2))
                for index, f in enumerate(frequency)]
    assert noise_bandwidth(frequency, transfer) == pytest.approx(math.pi / 2 * 1e6, rel=0.02)


def test_noise_bandwidth_needs_a_falling_transfer():
    frequency = grid(1, 1e9, 20)
    with pytest.raises(MeasurementError):
        noise_bandwidth(frequency, [1.0 for _ in frequency])


# slew
def ramp(rate, step, kick):
    time = [index * 1e-9 for index in range(2000)]
    output = []
    for t in time:
        if t <= 100e-9:
            value = 0.0
        elif t <= 110e-9:
            value = -kick
        else:
            value = max(min(rate * (t - 110e-9), abs(step)), 0) * (1 if step > 0 else -1)
        output.append(value)
    return time, output


def test_slew_of_a_ramp_with_a_kick():
    time, output = ramp(2e6, 0.5, 0.3)
    assert slew(time, output, 100e-9) == pytest.approx(2e6, rel=0.01)


def test_slew_of_a_falling_ramp():
    time, output = ramp(1e6, -0.5, -0.2)
    assert slew(time, output, 100e-9) == pytest.approx(1e6, rel=0.01)


def test_slew_without_a_step_fails():
    time = [index * 1e-9 for index in range(100)]
    with pytest.raises(MeasurementError):
        slew(time, [0.0] * 100, 10e-9)


# swing
def gain_curve(low, high):
    points = []
    for index in range(-24, 25):
        out = index * 0.05
        edge = high if out > 0 else low
        points.append((out, 3000 / (1 + (out / edge) ** 8)))
    return points


def test_swing_takes_the_smaller_side_in_both_orders():
    assert swing(gain_curve(0.6, 0.7)) == pytest.approx(0.6, abs=0.01)
    assert swing(gain_curve(0.7, 0.6)) == pytest.approx(0.6, abs=0.01)


def test_swing_without_a_fall_fails():
    with pytest.raises(MeasurementError):
        swing([(-0.1, 3000), (0.0, 3000), (0.1, 3000)])


def test_garbled_swing_line_fails():
    with pytest.raises(MeasurementError):
        swing_points("swing_point 0.1\n")


# comparator
def test_integration_time_of_a_linear_fall():
    time = [index * 0.1e-9 for index in range(400)]
    clock = [1.2 if t >= 10e-9 else 0.0 for t in time]
    fall = [1.2 if t < 10e-9 else max(1.2 - 0.3e9 * (t - 10e-9), 0) for t in time]
    window = integration_time(time, clock, fall, fall, 1.2, 0)
    assert window == pytest.approx(2e-9, rel=0.05)


def test_windowed_noise_of_white_noise():
    frequency = grid(1e3, 1e11, 20)
    rms = windowed_noise(frequency, [1e-16 for _ in frequency], 1e-9)
    assert rms == pytest.approx(math.sqrt(1e-16 / 2e-9), rel=0.03)


def test_windowed_noise_rises_with_a_shorter_window():
    frequency = grid(1e3, 1e11, 20)
    long = windowed_noise(frequency, [1e-16 for _ in frequency], 2e-9)
    short = windowed_noise(frequency, [1e-16 for _ in frequency], 0.5e-9)
    assert short / long == pytest.approx(2, rel=0.05)


# netlist and header
def test_capacitor_sizes_from_the_cells():
    with open(os.path.join(CASES, "model_cells.spice")) as handle:
        sizes = cap_sizes(handle.read())
    assert sizes["cs1"] == [(pytest.approx(8.11e-6), pytest.approx(162.2e-6))]
    assert sizes["ci1"] == [(pytest.approx(8.11e-6), pytest.approx(324.4e-6))]
    assert sizes["ci2"] == [(pytest.approx(8.11e-6), pytest.approx(129.76e-6))]
    assert len(sizes["cd2"]) == 2


def test_missing_capacitor_unit_fails():
    with open(os.path.join(CASES, "model_cells_missing_unit.spice")) as handle:
        text = handle.read()
    with pytest.raises(MeasurementError):
        cap_sizes(text)


def test_spice_numbers():
    assert spice_number("0.2m") == pytest.approx(2e-4)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("8.11u") == pytest.approx(8.11e-6)
    with pytest.raises(MeasurementError):
        spice_number("w8")


def test_corner_settings():
    assert corner_settings(".lib x mos_tt\n.temp -10\n.param vdd=1.08\n") == (-10, 1.08)
    with pytest.raises(MeasurementError):
        corner_settings(".lib x mos_tt\n.param vdd=1.08\n")


# tables and logs
@pytest.mark.parametrize("name", ["model_noise_garbled.txt", "model_noise_nan.txt", "model_noise_no_transfer.txt",
                                  "empty.txt"])
def test_bad_noise_tables_fail(name):
    with pytest.raises(MeasurementError):
        read_columns(os.path.join(CASES, name), "frequency", ["onoise_spectrum", "transfer"])


def test_missing_table_fails():
    with pytest.raises(MeasurementError):
        read_columns(os.path.join(CASES, "no_such_table.txt"), "frequency", ["transfer"])


def test_non_numeric_print_fails():
    with open(os.path.join(CASES, "model_loop_log_nan.txt")) as handle:
        log = handle.read()
    with pytest.raises(MeasurementError):
        printed(log, ["vg_cm", "gain_1hz"])


def test_missing_print_fails():
    with pytest.raises(MeasurementError):
        printed("vg_cm = 0.3\n", ["vg_cm", "gain_1hz"])
