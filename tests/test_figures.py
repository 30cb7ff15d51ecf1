import bisect
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from figures.density_figures import (COLUMNS as DENSITY_COLUMNS, DECISION_COLUMNS, decision_table, density_figures,
                                     read_decisions, residue_figures, write_decisions)
from figures.power_figures import COLUMNS as POWER_COLUMNS, power_figures
from figures.restart_figures import COLUMNS as RESTART_COLUMNS, restart_figures
from figures.waveforms import WaveformError, mean_between, read_table

VDD = 1.2
PERIOD = 1953.125e-9
FIRST_RISE = 1e-6
STEP = 20e-9
CASES = os.path.join(ROOT, "tests", "cases")


def clock(t):
    phase = (t - FIRST_RISE) % PERIOD
    return VDD if t >= FIRST_RISE and phase < PERIOD / 2 else 0.0


def step(t, moment, before, after):
    return after if t >= moment else before


def write_table(path, columns, signals, stop):
    names = ["time"] + columns
    count = int(round(stop / STEP))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(count + 1):
            t = index * STEP
            handle.write(" ".join(f"{value:.9e}" for value in [t] + [signals[name](t) for name in columns]) + "\n")


def written_table(path, columns, signals, stop):
    write_table(path, columns, signals, stop)
    return read_table(path, columns)


def rising_edge(k):
    return FIRST_RISE + k * PERIOD


# density

# READY 10 ns after a CLK rising edge, as the sequencer raises it
READY_AT = FIRST_RISE + 7 * PERIOD + 10e-9

def int1_differential(bits, first, step, level):
    """The first integrator's differential output: 0.1 V, then level - step * D_k 100 ns into the phi2 of decision k.

    Decision k is made as CLK falls before rising edge k after READY.
    """
    level = sum(bits) / len(bits) * step if level is None else level
    moments = [rising_edge(first + k) - PERIOD / 2 + 100e-9 for k in range(len(bits))]
    totals = [0.1]
    for bit in bits:
        totals.append(totals[-1] + level - step * bit)
    return lambda t: totals[bisect.bisect_right(moments, t)]


def density_table(tmp_path, bits, ready_at, return_to_zero=False, run_at=None, release_at=None, vg2_slope=0.1,
                  int1_step=0.5, int1_level=None, int2=None, int1_bits=None):
    """DOUT holds bit k through rising edge k after READY; edge 0 is the first after READY.

    The phases start two periods and the integrator reset ends one period
    before READY, unless run_at or release_at say otherwise. The first
    integrator steps with each decision (int1_differential), by default
    bounded, and the second integrator's differential output is 0.2 V, or
    int2(t) from the release on.
    """
    first = math.ceil((ready_at - FIRST_RISE) / PERIOD)
    run_at = ready_at - 2 * PERIOD if run_at is None else run_at
    release_at = ready_at - PERIOD if release_at is None else release_at

    def dout(t):
        k = round((t - FIRST_RISE) / PERIOD) - first
        if return_to_zero and abs(t - rising_edge(k + first)) > PERIOD / 4:
            return 0.0
        if not return_to_zero:
            # DOUT changes 40 ns after CLK falls
            k = math.floor((t - FIRST_RISE - PERIOD / 2 - 40e-9) / PERIOD) + 1 - first
        return VDD if 0 <= k < len(bits) and bits[k] else 0.0

    int1 = int1_differential(bits if int1_bits is None else int1_bits, first, int1_step, int1_level)
    second = (lambda t: 0.2) if int2 is None else int2
    signals = {
        "v(clk)": clock,
        "v(pd)": lambda t: step(t, 1.01e-6, VDD, 0.0),
        "v(ready)": lambda t: step(t, ready_at, 0.0, VDD),
        "v(dout)": dout,
        "v(xdut.run)": lambda t: step(t, run_at, 0.0, VDD),
        "v(xdut.int_rst)": lambda t: step(t, release_at, VDD, 0.0),
        # OTA1 output common mode 0.52 V until the release, then 0.55 V
        "v(xdut.o1p)": lambda t: step(t, release_at, 0.52, 0.55) + int1(t) / 2,
        "v(xdut.o1n)": lambda t: step(t, release_at, 0.52, 0.55) - int1(t) / 2,
        "v(xdut.o2p)": lambda t: step(t, release_at, 0.56, 0.50 + second(t) / 2),
        "v(xdut.o2n)": lambda t: step(t, release_at, 0.56, 0.50 - second(t) / 2),
        "v(xdut.vg2p)": lambda t: 0.30 + vg2_slope * t / 1e-3,
        "v(xdut.vg2n)": lambda t: 0.32 + vg2_slope * t / 1e-3,
    }
    return written_table(tmp_path / "density.txt", DENSITY_COLUMNS, signals, rising_edge(first + len(bits)) + PERIOD / 4)


def test_density_three_quarters_at_half_scale(tmp_path):
    ready_at = READY_AT
    table = density_table(tmp_path, [1, 1, 1, 0] * 64, ready_at=ready_at)
    figures = density_figures(table, VDD, 0.5)
    assert figures["ones_density"] == pytest.approx(0.75)
    assert figures["ones_error"] == pytest.approx(0.0, abs=1e-12)
    assert figures["wake_us"] == pytest.approx((READY_AT - 1.01e-6) * 1e6, abs=0.03)
    assert figures["run_delay_us"] == pytest.approx((READY_AT - 2 * PERIOD - 1.01e-6) * 1e6, abs=0.03)
    assert figures["sequence_skips"] == 0
    assert figures["o1_cm_at_ready"] == pytest.approx(0.55)
    assert figures["undecided_samples"] == 0


def test_density_common_modes_at_release(tmp_path):
    # 0.52 V and 0.56 V while held, other values from the release on
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT)
    figures = density_figures(table, VDD, 0.0)
    assert figures["o1_cm_at_release"] == pytest.approx(0.52, abs=1e-6)
    assert figures["o2_cm_at_release"] == pytest.approx(0.56, abs=1e-6)
    assert figures["o1_cm_reset_error"] == pytest.approx(0.03, abs=1e-6)
    assert figures["o2_cm_reset_error"] == pytest.approx(0.01, abs=1e-6)


@pytest.mark.parametrize("excursion", [0.08, -0.05])
def test_density_common_mode_error_at_phase_end(tmp_path, excursion):
    # an excursion of the OTA1 output common mode over the CLK falling edge in
    # the middle of the last period of reset
    release = READY_AT - PERIOD
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT)
    bump = (release - 0.6 * PERIOD, release - 0.4 * PERIOD)
    for name in ("v(xdut.o1p)", "v(xdut.o1n)"):
        table[name] = [v + (excursion if bump[0] <= t < bump[1] else 0.0) for t, v in zip(table["time"], table[name])]
    figures = density_figures(table, VDD, 0.0)
    assert figures["o1_cm_reset_error"] == pytest.approx(abs(-0.03 + excursion), abs=1e-6)
    assert figures["o2_cm_reset_error"] == pytest.approx(0.01, abs=1e-6)


def test_density_common_mode_kick_between_phase_ends(tmp_path):
    # a switching kick a quarter period after an edge is not a phase end
    release = READY_AT - PERIOD
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT)
    kick = (release - 0.3 * PERIOD, release - 0.2 * PERIOD)
    table["v(xdut.o2p)"] = [v + (0.2 if kick[0] <= t < kick[1] else 0.0) for t, v in zip(table["time"], table["v(xdut.o2p)"])]
    assert density_figures(table, VDD, 0.0)["o2_cm_reset_error"] == pytest.approx(0.01, abs=1e-6)


def test_density_common_mode_error_before_window(tmp_path):
    # an excursion more than a period before the release is not counted
    release = READY_AT - PERIOD
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT)
    table["v(xdut.o1p)"] = [v + (0.2 if t < release - 1.2 * PERIOD else 0.0) for t, v in zip(table["time"], table["v(xdut.o1p)"])]
    assert density_figures(table, VDD, 0.0)["o1_cm_reset_error"] == pytest.approx(0.03, abs=1e-6)


def test_density_common_mode_read_at_handover(tmp_path):
    # the edge that starts the last period of reset is read too
    release = READY_AT - PERIOD
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT)
    window = (release - PERIOD - 0.05 * PERIOD, release - PERIOD + 0.05 * PERIOD)
    table["v(xdut.o2n)"] = [v - (0.1 if window[0] <= t < window[1] else 0.0) for t, v in zip(table["time"], table["v(xdut.o2n)"])]
    assert density_figures(table, VDD, 0.0)["o2_cm_reset_error"] == pytest.approx(0.04, abs=1e-6)


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_density_vg2_extremes(tmp_path, slope):
    # the common mode moves 0.1 V a millisecond from 0.31 V, read at every phase end after READY
    ready_at = READY_AT
    table = density_table(tmp_path, [1, 1, 1, 0] * 64, ready_at=ready_at, vg2_slope=slope)
    figures = density_figures(table, VDD, 0.5)
    # READY follows rising edge 7, so the first phase end is the falling edge after it
    first_end = rising_edge(7) + PERIOD / 2
    last_edge = rising_edge(8) + 255 * PERIOD
    high, low = (last_edge, first_end) if slope > 0 else (first_end, last_edge)
    assert figures["vg2_cm_max"] == pytest.approx(0.31 + slope * 1e3 * high, abs=1e-6)
    assert figures["vg2_cm_min"] == pytest.approx(0.31 + slope * 1e3 * low, abs=1e-6)


def test_density_vg2_read_at_phi1_end(tmp_path):
    # a 0.1 V bump around every CLK falling edge only, which readings at the rising edges miss
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT, vg2_slope=0.0)

    def bump(t):
        phase = (t - FIRST_RISE) % PERIOD
        return 0.1 if abs(phase - PERIOD / 2) < PERIOD / 8 else 0.0

    table["v(xdut.vg2p)"] = [v + bump(t) for t, v in zip(table["time"], table["v(xdut.vg2p)"])]
    figures = density_figures(table, VDD, 0.0)
    assert figures["vg2_cm_max"] == pytest.approx(0.36, abs=1e-6)
    assert figures["vg2_cm_min"] == pytest.approx(0.31, abs=1e-6)


def test_density_sequence_release_with_ready(tmp_path):
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT, release_at=READY_AT)
    assert density_figures(table, VDD, 0.0)["sequence_skips"] == 2


def test_density_sequence_early_phases(tmp_path):
    # phases started 0.2 us after PD falls, less than half a period
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT, run_at=1.21e-6)
    figures = density_figures(table, VDD, 0.0)
    # run to release is then also far from one period
    assert figures["sequence_skips"] == 2


def test_density_sequence_without_release(tmp_path):
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT)
    table["v(xdut.int_rst)"] = [VDD] * len(table["time"])
    with pytest.raises(WaveformError, match="integrator reset"):
        density_figures(table, VDD, 0.0)


def test_density_error_sign_of_input(tmp_path):
    table = density_table(tmp_path, [1, 1, 1, 0] * 64, ready_at=READY_AT)
    assert density_figures(table, VDD, -0.5)["ones_error"] == pytest.approx(0.5)


def test_density_counts_each_cycle_once(tmp_path):
    bits = [1] * 200 + [0] * 56
    table = density_table(tmp_path, bits, ready_at=READY_AT)
    figures = density_figures(table, VDD, 0.5)
    assert figures["ones_density"] == pytest.approx(200 / 256)
    assert figures["ones_error"] == pytest.approx(200 / 256 - 0.75)


def test_density_reads_rising_edges(tmp_path):
    # DOUT is high only near rising edges, so reading at falling edges would count none
    table = density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT, return_to_zero=True)
    assert density_figures(table, VDD, 0.0)["ones_density"] == pytest.approx(0.5)


def test_density_ignores_bits_before_ready(tmp_path):
    table = density_table(tmp_path, [0] * 256, ready_at=READY_AT)
    table["v(dout)"] = [VDD if t < READY_AT else v for t, v in zip(table["time"], table["v(dout)"])]
    assert density_figures(table, VDD, 0.0)["ones_density"] == pytest.approx(0.0)


def test_density_too_few_cycles(tmp_path):
    table = density_table(tmp_path, [1] * 100, ready_at=READY_AT)
    with pytest.raises(WaveformError, match="CLK rising edges"):
        density_figures(table, VDD, 0.5)


def test_density_without_ready(tmp_path):
    table = density_table(tmp_path, [1] * 256, ready_at=READY_AT)
    table["v(ready)"] = [0.0] * len(table["time"])
    with pytest.raises(WaveformError, match="READY"):
        density_figures(table, VDD, 0.5)


# power

# decisions and the residue-corrected count

THREE_QUARTERS = [1, 1, 1, 0] * 64


def falling_edge_before(k):
    """The decision instant of decision k: CLK falls half a period before rising edge k after READY."""
    return rising_edge(8 + k) - PERIOD / 2


def test_residue_count_of_a_known_charge(tmp_path):
    # 0.37501 V a cycle against 0.5 V a decision: 256 * 0.37501 / 0.5 = 192.00512 whatever the bits
    table = density_table(tmp_path, THREE_QUARTERS, ready_at=READY_AT, int1_level=0.37501)
    rows = decision_table(table, VDD)
    figures = residue_figures(rows, 0.5)
    assert sum(rows["dout"]) == 192
    assert figures["int1_step_v"] == pytest.approx(0.5, abs=1e-9)
    assert figures["residue_count"] == pytest.approx(192.00512, abs=1e-6)
    assert figures["residue_density"] == pytest.approx(192.00512 / 256, abs=1e-8)
    assert figures["residue_error"] == pytest.approx(0.00512 / 256, abs=1e-8)


def test_residue_count_with_the_step_sign_swapped(tmp_path):
    # a one moves the first integrator up and a zero down: the same count, a negative step
    table = density_table(tmp_path, THREE_QUARTERS, ready_at=READY_AT, int1_step=-0.5, int1_level=-0.37501)
    figures = residue_figures(decision_table(table, VDD), 0.5)
    assert figures["int1_step_v"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["residue_count"] == pytest.approx(192.00512, abs=1e-6)


def test_moved_decision_keeps_the_residue_count(tmp_path):
    # one decision moved, with the first integrator following it: the count moves, the residue count not
    moved = list(THREE_QUARTERS)
    moved[100] = 1 - moved[100]
    counts = []
    for bits in (THREE_QUARTERS, moved):
        table = density_table(tmp_path, bits, ready_at=READY_AT, int1_level=0.375)
        rows = decision_table(table, VDD)
        counts.append((sum(rows["dout"]), residue_figures(rows, 0.5)["residue_count"]))
    assert counts[0][0] == 192 and counts[1][0] in (191, 193)
    assert counts[0][1] == pytest.approx(192.0, abs=1e-6)
    assert counts[1][1] == pytest.approx(192.0, abs=1e-6)


def test_decision_table_reads_each_phase_end(tmp_path):
    # the second integrator reads 1 mV at every decision instant and 50 mV elsewhere, so a
    # reading at the rising edges would show none of it
    def int2(t):
        phase = (t - FIRST_RISE) % PERIOD
        return 1e-3 if abs(phase - PERIOD / 2) < PERIOD / 8 else 0.05

    table = density_table(tmp_path, THREE_QUARTERS, ready_at=READY_AT, int2=int2, int1_level=0.375)
    rows = decision_table(table, VDD)
    assert rows["decision"] == list(range(256))
    # the table's 20 ns rows place each step edge within 10 ns
    assert rows["time_s"][0] == pytest.approx(falling_edge_before(0), abs=11e-9)
    assert rows["time_s"][255] == pytest.approx(falling_edge_before(255), abs=11e-9)
    assert rows["dout"][:4] == [1, 1, 1, 0]
    assert all(value == pytest.approx(1e-3) for value in rows["int2_v"])
    # decision 3 is a zero: the first integrator reads 0.1 + 3 * (0.375 - 0.5) V at its instant
    # and 0.375 V more at the next rising edge
    assert rows["int1_v"][3] == pytest.approx(0.1 - 3 * 0.125, abs=1e-9)
    assert rows["int1_end_v"][3] == pytest.approx(0.1 - 3 * 0.125 + 0.375, abs=1e-9)


@pytest.mark.parametrize("values, ties", [((0.5e-3, 3e-3, 20e-3), (64, 128)), ((-0.5e-3, -3e-3, -20e-3), (64, 128)),
                                          ((20e-3, 3e-3, 0.5e-3), (128, 192))])
def test_near_ties_count_both_signs(tmp_path, values, ties):
    # the second integrator reads values[0], values[1], values[2] and values[2] at four decisions in turn
    def int2(t):
        k = round((t - FIRST_RISE - PERIOD / 2) / PERIOD) % 4
        return (values[0], values[1], values[2], values[2])[k]

    table = density_table(tmp_path, THREE_QUARTERS, ready_at=READY_AT, int2=int2, int1_level=0.375)
    figures = residue_figures(decision_table(table, VDD), 0.5)
    assert (figures["near_ties_1mv"], figures["near_ties_5mv"]) == ties


def test_steps_paired_with_the_wrong_decisions_fail(tmp_path):
    # DOUT one decision late against the first integrator's steps
    late = THREE_QUARTERS[1:] + THREE_QUARTERS[:1]
    table = density_table(tmp_path, late, ready_at=READY_AT, int1_bits=THREE_QUARTERS, int1_level=0.375)
    with pytest.raises(WaveformError, match="do not follow the decisions"):
        residue_figures(decision_table(table, VDD), 0.5)


def test_residue_count_needs_ones_and_zeros(tmp_path):
    table = density_table(tmp_path, [1] * 256, ready_at=READY_AT, int1_level=0.375)
    with pytest.raises(WaveformError, match="both ones and zeros"):
        residue_figures(decision_table(table, VDD), 0.5)


def test_decision_table_written_and_read_back(tmp_path):
    table = density_table(tmp_path, THREE_QUARTERS, ready_at=READY_AT, int1_level=0.37501)
    rows = decision_table(table, VDD)
    write_decisions(tmp_path / "decisions.txt", rows)
    again = read_decisions(tmp_path / "decisions.txt")
    assert again["decision"] == rows["decision"] and again["dout"] == rows["dout"]
    for name in ("time_s", "int1_v", "int1_end_v", "int2_v"):
        assert again[name] == pytest.approx(rows[name], abs=1e-9)
    assert residue_figures(again, 0.5)["residue_count"] == pytest.approx(192.00512, abs=1e-5)


@pytest.mark.parametrize("body", ["", "0 1e-6 1 0.1 0.2\n", "0 1e-6 one 0.1 0.2 0.3\n", "0 1e-6 0.5 0.1 0.2 0.3\n",
                                  "0 1e-6 1 0.1 0.2 nan\n1 3e-6 0 0.1 0.2 0.3\n"])
def test_garbled_decision_table_fails(tmp_path, body):
    path = tmp_path / "decisions.txt"
    path.write_text(" ".join(DECISION_COLUMNS) + "\n" + body)
    with pytest.raises(WaveformError):
        residue_figures(read_decisions(path), 0.5)


def test_missing_decision_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_decisions(tmp_path / "absent.txt")


def test_decision_table_out_of_order_fails():
    rows = {"decision": [0, 2, 1], "time_s": [1e-6, 3e-6, 5e-6], "dout": [1, 0, 1], "int1_v": [0.0, -0.125, 0.25],
            "int1_end_v": [-0.125, 0.25, 0.125], "int2_v": [0.0, 0.0, 0.0]}
    with pytest.raises(WaveformError, match="in order"):
        residue_figures(rows, 0.5)


def test_figures_command_writes_the_decision_table(tmp_path):
    density_table(tmp_path, THREE_QUARTERS, ready_at=READY_AT, int1_level=0.37501)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "figures", "density_figures.py"),
                             str(tmp_path / "density.txt"), "--vdd", "1.2", "--input-fs", "0.5",
                             "--decisions", str(tmp_path / "decisions.txt")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "residue_count = 192.005\n" in result.stdout
    assert len(read_decisions(tmp_path / "decisions.txt")["decision"]) == 256


@pytest.mark.parametrize("offset, expected", [(20e-9, 2), (PERIOD / 2 + 200e-9, 0)])
def test_dout_changes_inside_phi1_counted(tmp_path, offset, expected):
    # DOUT drops for 100 ns at offset after rising edge 10 after READY, where it holds a one:
    # inside phi1 (CLK high) two changes, inside phi2 none, since DOUT may change after CLK falls
    table = density_table(tmp_path, THREE_QUARTERS, ready_at=READY_AT)
    start = rising_edge(8 + 9) + offset
    table["v(dout)"] = [0.0 if start <= moment < start + 100e-9 else value
                        for moment, value in zip(table["time"], table["v(dout)"])]
    figures = density_figures(table, VDD, 0.5)
    assert figures["dout_changes_in_phi1"] == expected
    # DOUT at the rising edges is unchanged
    assert figures["ones_density"] == pytest.approx(0.75)


def test_dout_changes_after_clk_falls_are_not_counted(tmp_path):
    assert density_figures(density_table(tmp_path, THREE_QUARTERS, ready_at=READY_AT), VDD, 0.5)[
        "dout_changes_in_phi1"] == 0


def power_table(tmp_path, pd_vdd_current, active_vdd_current, reference_current):
    entry, release = 55.7e-6, 90.854e-6
    ready_again = 104.0e-6

    def pd(t):
        return VDD if t < 1.01e-6 or entry <= t < release else 0.0

    def supply(t):
        if entry <= t < release:
            return pd_vdd_current
        if release <= t < ready_again:
            return 1e-3          # wake transient, outside the active window
        return active_vdd_current

    def reference(t):
        return reference_current if entry <= t < release else 2 * reference_current

    signals = {
        "v(clk)": clock,
        "v(pd)": pd,
        "v(ready)": lambda t: VDD if 14.0e-6 <= t < entry or t >= ready_again else 0.0,
        "v(dout)": lambda t: 0.0 if entry <= t < release else clock(t),
        "v(vdd)": lambda t: VDD,
        "i(vsup)": lambda t: -supply(t),
        "v(vrefp)": lambda t: 0.8,
        "i(vrp)": lambda t: -reference(t),
        "v(vrefn)": lambda t: 0.3,
        "i(vrn)": lambda t: reference(t),
        "v(vinp)": lambda t: 0.55,
        "i(vip)": lambda t: 0.0,
        "v(vinn)": lambda t: 0.55,
        "i(vin)": lambda t: 0.0,
    }
    return written_table(tmp_path / "power.txt", POWER_COLUMNS, signals, 148e-6)


def test_power_known_currents(tmp_path):
    table = power_table(tmp_path, 100e-9, 50e-6, 10e-9)
    figures = power_figures(table, VDD, 15e-6)
    assert figures["pd_vdd_current_na"] == pytest.approx(100, rel=1e-6)
    assert figures["pd_reference_current_na"] == pytest.approx(20, rel=1e-6)
    assert figures["pd_current_na"] == pytest.approx(120, rel=1e-6)
    assert figures["dout_in_pd_v"] == pytest.approx(0.0)
    # 60 uW from VDD, 16 nW into VREFP and 6 nW out of VREFN
    assert figures["active_vdd_power_uw"] == pytest.approx(60.0, rel=1e-6)
    assert figures["active_power_uw"] == pytest.approx(60.022, rel=1e-6)


def test_power_supply_sense_is_signed(tmp_path):
    table = power_table(tmp_path, 100e-9, 50e-6, 0.0)
    table["i(vsup)"] = [-value for value in table["i(vsup)"]]
    figures = power_figures(table, VDD, 15e-6)
    assert figures["pd_current_na"] == pytest.approx(-100, rel=1e-6)
    assert figures["active_power_uw"] == pytest.approx(-60.0, rel=1e-6)


def test_power_without_second_wake(tmp_path):
    table = power_table(tmp_path, 100e-9, 50e-6, 0.0)
    table["v(pd)"] = [VDD if t >= 55.7e-6 or t < 1.01e-6 else 0.0 for t in table["time"]]
    with pytest.raises(WaveformError, match="PD"):
        power_figures(table, VDD, 15e-6)


def test_power_settling_longer_than_power_down(tmp_path):
    table = power_table(tmp_path, 100e-9, 50e-6, 0.0)
    with pytest.raises(WaveformError, match="settling"):
        power_figures(table, VDD, 40e-6)


def test_power_run_stopped_in_power_down(tmp_path):
    # a run that stopped at 80 us, before the second wake
    table = power_table(tmp_path, 100e-9, 50e-6, 0.0)
    kept = sum(t <= 80e-6 for t in table["time"])
    table = {name: values[:kept] for name, values in table.items()}
    with pytest.raises(WaveformError, match="PD"):
        power_figures(table, VDD, 15e-6)


@pytest.mark.parametrize("case", ["power_garbled.txt", "missing_column.txt"])
def test_power_command_fails_on_bad_table(case):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "figures", "power_figures.py"), os.path.join(CASES, case),
         "--vdd", "1.2", "--settle-us", "15"],
        capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""


# tables and averages

def test_mean_of_a_ramp():
    time = [0.0, 1.0, 3.0]
    assert mean_between(time, [0.0, 1.0, 3.0], 0.0, 2.0) == pytest.approx(1.0)
    assert mean_between(time, [0.0, 1.0, 3.0], 1.0, 3.0) == pytest.approx(2.0)


def test_mean_outside_record():
    with pytest.raises(WaveformError, match="inside"):
        mean_between([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


@pytest.mark.parametrize("case, message", [
    ("missing_column.txt", "lacks the columns"),
    ("garbled_row.txt", "not numeric"),
    ("short_row.txt", "fields"),
    ("no_header.txt", "no time column"),
    ("empty.txt", "empty"),
    ("nan_value.txt", "not finite"),
])
def test_bad_tables(case, message):
    with pytest.raises(WaveformError, match=message):
        read_table(os.path.join(CASES, case), DENSITY_COLUMNS)


def test_missing_table(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_table(tmp_path / "absent.txt", DENSITY_COLUMNS)


def test_command_fails_without_table(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "figures", "density_figures.py"), str(tmp_path / "absent.txt"),
         "--vdd", "1.2", "--input-fs", "0.5"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "ones_error" not in result.stdout


def test_command_fails_without_input_setting(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "figures", "density_figures.py"), str(tmp_path / "absent.txt")],
        capture_output=True, text=True, env=environment)
    assert result.returncode == 2


# restart

RAMP = 10e-6
# PD falls 10 ns after rising edge 5, over 5 ns
RELEASE = rising_edge(5) + 12.5e-9
PULSE = (25.388e-6, 26.383e-6)


def o1_common_mode(t):
    # rises 2 mV a microsecond, so the moment of the reading shows
    return 0.50 + 2e3 * t


def restart_table(tmp_path, power_on_edges=(1, 2, 3), restart_edges=(1, 2, 3), ready_fall_delay=100e-9,
                  release=RELEASE, pd_in_ramp=True, stop=40e-6):
    """VDD ramps over 10 us with PD following it, PD falls at release, and run, reset release
    and READY follow on the given CLK rising edges after it (edge 0 is the first after PD
    falls); then a PD pulse and the same steps after its end."""
    def edges_after(moment, indices):
        after = [rising_edge(k) for k in range(30) if rising_edge(k) > moment]
        return [after[k] for k in indices]

    run_on, reset_off, ready_on = edges_after(release, power_on_edges)
    run_again, reset_again, ready_again = edges_after(PULSE[1], restart_edges)

    def supply(t):
        return VDD * min(1.0, t / RAMP)

    def pd(t):
        if PULSE[0] <= t < PULSE[1]:
            return VDD
        if not pd_in_ramp:
            return 0.0
        # falls over 100 ns, through VDD/2 at release, so that points on the edge come before it
        return supply(t) * min(1.0, max(0.0, 0.5 - (t - release) / 100e-9))

    def ready(t):
        if ready_on <= t < PULSE[0] + ready_fall_delay:
            return VDD
        return VDD if t >= ready_again else 0.0

    def run(t):
        return VDD if run_on <= t < PULSE[0] or t >= run_again else 0.0

    def reset(t):
        if t < reset_off:
            return supply(t)
        return VDD if PULSE[0] <= t < reset_again else 0.0

    signals = {
        "v(vdd)": supply,
        "v(clk)": clock,
        "v(pd)": pd,
        "v(ready)": ready,
        "v(xdut.run)": run,
        "v(xdut.int_rst)": reset,
        "v(xdut.o1p)": lambda t: o1_common_mode(t) + 0.06,
        "v(xdut.o1n)": lambda t: o1_common_mode(t) - 0.06,
    }
    return written_table(tmp_path / "restart.txt", RESTART_COLUMNS, signals, stop)


def test_restart_known_sequence(tmp_path):
    figures = restart_figures(restart_table(tmp_path), VDD)
    assert figures["ready_before_release_v"] == pytest.approx(0.0, abs=1e-12)
    # release after edge 5, READY on edge 9
    assert figures["power_on_wake_us"] == pytest.approx((rising_edge(9) - RELEASE) * 1e6, abs=0.03)
    assert figures["power_on_skips"] == 0
    assert figures["power_on_o1_cm_at_ready"] == pytest.approx(o1_common_mode(rising_edge(9)), abs=1e-4)
    assert figures["ready_fall_ns"] == pytest.approx(100.0, abs=1e-3)
    assert figures["wake_after_pulse_us"] == pytest.approx((rising_edge(16) - PULSE[1]) * 1e6, abs=0.03)
    assert figures["sequence_skips"] == 0


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3), (-0.3, 0.1)])
def test_restart_ready_glitches_before_release(tmp_path, first, second):
    table = restart_table(tmp_path)
    glitches = {3e-6: first, 7e-6: second}

    def glitch(t):
        return sum(level for moment, level in glitches.items() if moment <= t < moment + 0.2e-6)

    table["v(ready)"] = [v + glitch(t) for t, v in zip(table["time"], table["v(ready)"])]
    assert restart_figures(table, VDD)["ready_before_release_v"] == pytest.approx(0.3)


def test_restart_ready_before_release(tmp_path):
    # a chain that starts at 1 raises READY in the ramp
    table = restart_table(tmp_path)
    table["v(ready)"] = [VDD if 8e-6 <= t < RELEASE else v for t, v in zip(table["time"], table["v(ready)"])]
    assert restart_figures(table, VDD)["ready_before_release_v"] == pytest.approx(VDD)


def test_restart_power_on_release_with_ready(tmp_path):
    figures = restart_figures(restart_table(tmp_path, power_on_edges=(1, 3, 3)), VDD)
    assert figures["power_on_skips"] == 2
    assert figures["sequence_skips"] == 0


def test_restart_power_on_early_phases(tmp_path):
    # phases 0.2 us after the release, less than half a period; run to reset
    # release is then also far from one period
    table = restart_table(tmp_path)
    run_on = RELEASE + 0.2e-6
    table["v(xdut.run)"] = [VDD if run_on <= t < PULSE[0] else v for t, v in zip(table["time"], table["v(xdut.run)"])]
    figures = restart_figures(table, VDD)
    assert figures["power_on_skips"] == 2
    assert figures["power_on_wake_us"] == pytest.approx((rising_edge(9) - RELEASE) * 1e6, abs=0.03)


def test_restart_pd_low_in_ramp(tmp_path):
    with pytest.raises(WaveformError, match="not high while VDD ramps"):
        restart_figures(restart_table(tmp_path, pd_in_ramp=False), VDD)


def test_restart_release_in_ramp(tmp_path):
    with pytest.raises(WaveformError, match="before VDD has ramped up"):
        restart_figures(restart_table(tmp_path, release=rising_edge(3) + 12.5e-9), VDD)


def test_restart_slow_ready_fall(tmp_path):
    figures = restart_figures(restart_table(tmp_path, ready_fall_delay=300e-9), VDD)
    assert figures["ready_fall_ns"] == pytest.approx(300.0, abs=1e-3)


def test_restart_release_with_ready(tmp_path):
    figures = restart_figures(restart_table(tmp_path, restart_edges=(1, 3, 3)), VDD)
    assert figures["sequence_skips"] == 2
    assert figures["power_on_skips"] == 0


def test_restart_ready_through_pulse(tmp_path):
    table = restart_table(tmp_path, ready_fall_delay=2e-6)
    with pytest.raises(WaveformError, match="stays high"):
        restart_figures(table, VDD)


def test_restart_ready_low_at_pulse(tmp_path):
    table = restart_table(tmp_path)
    table["v(ready)"] = [0.0 if 20e-6 <= t < PULSE[0] else v for t, v in zip(table["time"], table["v(ready)"])]
    with pytest.raises(WaveformError, match="not high"):
        restart_figures(table, VDD)


def test_restart_run_stopped_before_pulse(tmp_path):
    # a run that stopped at 22 us
    with pytest.raises(WaveformError, match="PD"):
        restart_figures(restart_table(tmp_path, stop=22e-6), VDD)


def test_restart_missing_column(tmp_path):
    with pytest.raises(WaveformError, match="lacks the columns"):
        read_table(os.path.join(CASES, "missing_column.txt"), RESTART_COLUMNS)


@pytest.mark.parametrize("case", ["restart_garbled.txt", "missing_column.txt"])
def test_restart_command_fails_on_bad_table(case):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "figures", "restart_figures.py"), os.path.join(CASES, case), "--vdd", "1.2"],
        capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
