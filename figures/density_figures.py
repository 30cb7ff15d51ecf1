"""Ones density, wake time and power-up sequence of a density run, from its wrdata table."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures.waveforms import (WaveformError, command_inputs, common_mode, crossings, first_crossing, read_table, report,
                       sequence_figures, value_at)

CYCLES = 256
OUTPUT_CM = 0.55
# the reset release follows a CLK rising edge by a few ns, so the held common
# mode is read this long before it
BEFORE_RELEASE = 50e-9
COLUMNS = ["v(clk)", "v(pd)", "v(ready)", "v(dout)", "v(xdut.run)", "v(xdut.int_rst)",
           "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.vg2p)", "v(xdut.vg2n)"]


def cm_error_in_reset(table, positive, negative, release, period, half):
    """Largest distance of the common mode from 0.55 V at the phase ends of the last period before the release.

    The phase ends are the CLK edges from the one that starts that period (where
    the preset hands over) to the one just before the release. The common mode
    is read there, as the integrators sample it, so the few-ns switching kicks
    that follow each edge are not counted.
    """
    time = table["time"]
    clk = table["v(clk)"]
    start = release - 1.1 * period
    ends = [edge for rising in (True, False) for edge in crossings(time, clk, half, rising, start=start)
            if edge <= release]
    if len(ends) < 3:
        raise WaveformError("fewer than three phase ends in the last period before the reset release")
    return max(abs(common_mode(table, positive, negative, end) - OUTPUT_CM) for end in ends)


def ready_after_release(table, half):
    """READY's first rise after PD falls."""
    release = first_crossing(table["time"], table["v(pd)"], half, rising=False, what="PD")
    return first_crossing(table["time"], table["v(ready)"], half, rising=True, start=release, what="READY")


def counted_edges(table, half, ready, cycles):
    """The CLK rising edges of the counted cycles: DOUT changes after CLK falls, so it is read on the
    rising edges after READY."""
    edges = crossings(table["time"], table["v(clk)"], half, rising=True, start=ready)
    if len(edges) < cycles:
        raise WaveformError(f"only {len(edges)} CLK rising edges after READY, {cycles} needed")
    return edges[:cycles]


def density_figures(table, vdd, input_fs, cycles=CYCLES):
    time = table["time"]
    half = vdd / 2

    pd_release = first_crossing(time, table["v(pd)"], half, rising=False, what="PD")
    sequence = sequence_figures(table, vdd, pd_release)
    ready = sequence["ready"]

    edges = counted_edges(table, half, ready, cycles)
    samples = [value_at(time, table["v(dout)"], edge) for edge in edges]
    ones = sum(1 for sample in samples if sample > half)
    undecided = sum(1 for sample in samples if 0.2 * vdd < sample < 0.8 * vdd)

    # OTA2 virtual-ground common mode at the end of each phase: phi2 ends as
    # CLK rises, phi1 as it falls
    falling = [edge for edge in crossings(time, table["v(clk)"], half, rising=False, start=ready)
               if edge < edges[-1]]
    vg2_cm = [common_mode(table, "v(xdut.vg2p)", "v(xdut.vg2n)", edge) for edge in edges + falling]

    # DOUT changes only after CLK falls: a change while CLK is high is a latch
    # flip between the decision and the next one, which the integrators would use
    changes = [moment for rising in (True, False)
               for moment in crossings(time, table["v(dout)"], half, rising, start=edges[0])]
    highs = list(zip(edges, [fall for fall in falling if fall > edges[0]]))
    flips = sum(1 for moment in changes if any(rise < moment < fall for rise, fall in highs))

    density = ones / cycles
    # the CMFB must hold the shorted outputs for the whole period before the release
    release = sequence["reset_release"]
    held = release - BEFORE_RELEASE
    period = sequence["period"]
    return {
        "ones_density": density,
        "ones_error": abs(density - (1 + input_fs) / 2),
        "wake_us": (ready - pd_release) * 1e6,
        "sequence_skips": sequence["skips"],
        "run_delay_us": (sequence["run"] - pd_release) * 1e6,
        "o1_cm_at_release": common_mode(table, "v(xdut.o1p)", "v(xdut.o1n)", held),
        "o2_cm_at_release": common_mode(table, "v(xdut.o2p)", "v(xdut.o2n)", held),
        "o1_cm_reset_error": cm_error_in_reset(table, "v(xdut.o1p)", "v(xdut.o1n)", release, period, half),
        "o2_cm_reset_error": cm_error_in_reset(table, "v(xdut.o2p)", "v(xdut.o2n)", release, period, half),
        "o1_cm_at_ready": common_mode(table, "v(xdut.o1p)", "v(xdut.o1n)", ready),
        "undecided_samples": undecided,
        "dout_changes_in_phi1": flips,
        "vg2_cm_max": max(vg2_cm),
        "vg2_cm_min": min(vg2_cm),
    }


# the decision table: one row a counted decision, written into the run folder
DECISION_COLUMNS = ["decision", "time_s", "dout", "int1_v", "int1_end_v", "int2_v"]
# the first integrator's step after a one and after a zero must each repeat
# within this share of the step between them, or the steps do not follow the
# decisions they are paired with
STEP_SPREAD = 0.02
# near-ties: decisions whose second-integrator output lay this close to the threshold
TIE_WINDOWS_V = {"near_ties_1mv": 1e-3, "near_ties_5mv": 5e-3}


def decision_table(table, vdd, cycles=CYCLES):
    """Both integrators' differential outputs at each counted decision.

    Decision k is made as CLK falls before rising edge k after READY, where
    DOUT is read; the comparator reads the second integrator there. The first
    integrator holds through phi1 (CLK high) and integrates decision k's charge
    in the phi2 that follows, so its phase ends are the decision instant and
    the next CLK rising edge.
    """
    time = table["time"]
    half = vdd / 2
    ready = ready_after_release(table, half)
    edges = counted_edges(table, half, ready, cycles)
    falls = crossings(time, table["v(clk)"], half, rising=False, start=ready - 2 * (edges[1] - edges[0]))
    rows = {name: [] for name in DECISION_COLUMNS}
    for index, edge in enumerate(edges):
        before = [fall for fall in falls if fall < edge]
        if not before or (index > 0 and before[-1] <= edges[index - 1]):
            raise WaveformError(f"no CLK falling edge before rising edge {index} after READY")
        decision = before[-1]
        rows["decision"].append(index)
        rows["time_s"].append(decision)
        rows["dout"].append(int(value_at(time, table["v(dout)"], edge) > half))
        rows["int1_v"].append(differential(table, "v(xdut.o1p)", "v(xdut.o1n)", decision))
        rows["int1_end_v"].append(differential(table, "v(xdut.o1p)", "v(xdut.o1n)", edge))
        rows["int2_v"].append(differential(table, "v(xdut.o2p)", "v(xdut.o2n)", decision))
    return rows


def differential(table, positive, negative, moment):
    time = table["time"]
    return value_at(time, table[positive], moment) - value_at(time, table[negative], moment)


def residue_figures(rows, input_fs):
    """Residue-corrected ones count of a decision table, and its near-ties.

    Cs1 takes both the input and the DAC level, so the first integrator moves
    by a - s*D in the phi2 of decision D, with the same a and s every cycle.
    Over the window the ones count plus the first integrator's change in units
    of s is then 256 a / s, which depends only on the charge integrated: a
    moved decision changes both terms by one in opposite directions. s is
    measured from the run's own phase ends, as the mean step after a zero less
    the mean step after a one.
    """
    count = len(rows["decision"])
    if count < 2 or any(len(rows[name]) != count for name in DECISION_COLUMNS):
        raise WaveformError("the decision table needs at least two rows with every column")
    if rows["decision"] != list(range(count)):
        raise WaveformError("the decision table's rows are not the decisions 0, 1, 2, ... in order")
    bits = rows["dout"]
    if any(bit not in (0, 1) for bit in bits):
        raise WaveformError("a DOUT entry of the decision table is neither 0 nor 1")
    steps = [end - start for start, end in zip(rows["int1_v"], rows["int1_end_v"])]
    after = {bit: [step for step, b in zip(steps, bits) if b == bit] for bit in (0, 1)}
    if not after[0] or not after[1]:
        raise WaveformError("the step per decision needs both ones and zeros in the window")
    mean = {bit: sum(values) / len(values) for bit, values in after.items()}
    step = mean[0] - mean[1]
    spread = max(abs(value - mean[bit]) for bit, values in after.items() for value in values)
    if step == 0 or spread > STEP_SPREAD * abs(step):
        raise WaveformError(f"the first integrator's steps do not follow the decisions: {step * 1e3:.4g} mV "
                            f"between a zero and a one, each repeating only within {spread * 1e3:.4g} mV")
    ones = sum(bits)
    residue = ones + (rows["int1_end_v"][-1] - rows["int1_v"][0]) / step
    figures = {
        "residue_count": residue,
        "residue_density": residue / count,
        "residue_error": residue / count - (1 + input_fs) / 2,
        "int1_step_v": step,
        "int1_step_spread_v": spread,
    }
    for name, window in TIE_WINDOWS_V.items():
        figures[name] = sum(1 for value in rows["int2_v"] if abs(value) < window)
    return figures


def write_decisions(path, rows):
    count = len(rows["decision"])
    with open(path, "w") as handle:
        handle.write(" ".join(DECISION_COLUMNS) + "\n")
        for index in range(count):
            handle.write(f"{rows['decision'][index]:d} {rows['time_s'][index]:.12e} {rows['dout'][index]:d} "
                         + " ".join(f"{rows[name][index]:.9e}" for name in ("int1_v", "int1_end_v", "int2_v"))
                         + "\n")


def read_decisions(path):
    """A decision table as written by write_decisions, its decision numbers and bits as integers."""
    rows = read_table(path, DECISION_COLUMNS, scale="decision")
    for name in ("decision", "dout"):
        if any(value != int(value) for value in rows[name]):
            raise WaveformError(f"{path}: a {name} entry is not a whole number")
        rows[name] = [int(value) for value in rows[name]]
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", help="default: density.txt in SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--input-fs", type=float, default=None)
    parser.add_argument("--decisions", help="also write the decision table here and print its residue figures")
    arguments = parser.parse_args()

    inputs = command_inputs("density_figures", arguments.table, "density.txt",
                            {"vdd": (arguments.vdd, "SIGNOFF_VDD"), "input_fs": (arguments.input_fs, "SIGNOFF_INPUT_FS")})
    if inputs is None:
        return 2
    path, settings = inputs

    def compute():
        table = read_table(path, COLUMNS)
        figures = density_figures(table, settings["vdd"], settings["input_fs"])
        if arguments.decisions:
            rows = decision_table(table, settings["vdd"])
            write_decisions(arguments.decisions, rows)
            figures.update(residue_figures(rows, settings["input_fs"]))
        return figures

    return report("density_figures", compute)

if __name__ == "__main__":
    sys.exit(main())
