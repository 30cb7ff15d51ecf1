"""Power-on and PD-pulse figures of a restart run, from its wrdata table."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures.waveforms import (WaveformError, command_inputs, common_mode, crossings, first_crossing, read_table, report,
                       sequence_figures, value_at)

COLUMNS = ["v(vdd)", "v(clk)", "v(pd)", "v(ready)", "v(xdut.run)", "v(xdut.int_rst)", "v(xdut.o1p)", "v(xdut.o1n)"]


def restart_figures(table, vdd):
    time = table["time"]
    half = vdd / 2

    # power-on: READY must be high, after its last rise, when the PD pulse comes.
    # With PD low the sequencer counts through the supply ramp, so READY can rise
    # before the ramp ends; the time runs from the start of the ramp.
    ramp_start = first_crossing(time, table["v(vdd)"], 0.1 * vdd, rising=True, what="VDD")
    pulse = first_crossing(time, table["v(pd)"], half, rising=True, what="PD")
    if value_at(time, table["v(ready)"], pulse) < half:
        raise WaveformError("READY is not high when the PD pulse starts")
    rises = [edge for edge in crossings(time, table["v(ready)"], half, rising=True) if edge < pulse]
    if not rises:
        raise WaveformError("READY never rises before the PD pulse")
    o1_cm = common_mode(table, "v(xdut.o1p)", "v(xdut.o1n)", pulse)

    # the pulse: READY falls with PD and the whole sequence restarts
    ready_fall = first_crossing(time, table["v(ready)"], half, rising=False, start=pulse, what="READY")
    release = first_crossing(time, table["v(pd)"], half, rising=False, start=pulse, what="PD")
    if ready_fall > release:
        raise WaveformError("READY stays high through the PD pulse")
    sequence = sequence_figures(table, vdd, release)

    return {
        "power_on_ready_us": (rises[-1] - ramp_start) * 1e6,
        "power_on_o1_cm": o1_cm,
        "ready_fall_ns": (ready_fall - pulse) * 1e9,
        "wake_after_pulse_us": (sequence["ready"] - release) * 1e6,
        "sequence_skips": sequence["skips"],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", help="default: restart.txt in SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args()

    inputs = command_inputs("restart_figures", arguments.table, "restart.txt",
                            {"vdd": (arguments.vdd, "SIGNOFF_VDD")})
    if inputs is None:
        return 2
    path, settings = inputs
    return report("restart_figures", lambda: restart_figures(read_table(path, COLUMNS), settings["vdd"]))

if __name__ == "__main__":
    sys.exit(main())
