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


def density_figures(table, vdd, input_fs, cycles=CYCLES):
    time = table["time"]
    half = vdd / 2

    pd_release = first_crossing(time, table["v(pd)"], half, rising=False, what="PD")
    sequence = sequence_figures(table, vdd, pd_release)
    ready = sequence["ready"]

    # DOUT changes after CLK falls, so it is read on the rising edges after READY
    edges = crossings(time, table["v(clk)"], half, rising=True, start=ready)
    if len(edges) < cycles:
        raise WaveformError(f"only {len(edges)} CLK rising edges after READY, {cycles} needed")
    edges = edges[:cycles]
    samples = [value_at(time, table["v(dout)"], edge) for edge in edges]
    ones = sum(1 for sample in samples if sample > half)
    undecided = sum(1 for sample in samples if 0.2 * vdd < sample < 0.8 * vdd)

    # OTA2 virtual-ground common mode at the end of each phase: phi2 ends as
    # CLK rises, phi1 as it falls
    falling = [edge for edge in crossings(time, table["v(clk)"], half, rising=False, start=ready)
               if edge < edges[-1]]
    vg2_cm = [common_mode(table, "v(xdut.vg2p)", "v(xdut.vg2n)", edge) for edge in edges + falling]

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
        "vg2_cm_max": max(vg2_cm),
        "vg2_cm_min": min(vg2_cm),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", help="default: density.txt in SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--input-fs", type=float, default=None)
    arguments = parser.parse_args()

    inputs = command_inputs("density_figures", arguments.table, "density.txt",
                            {"vdd": (arguments.vdd, "SIGNOFF_VDD"), "input_fs": (arguments.input_fs, "SIGNOFF_INPUT_FS")})
    if inputs is None:
        return 2
    path, settings = inputs
    return report("density_figures",
                  lambda: density_figures(read_table(path, COLUMNS), settings["vdd"], settings["input_fs"]))

if __name__ == "__main__":
    sys.exit(main())
