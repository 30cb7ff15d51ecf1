"""Power-on and PD-pulse figures of a restart run, from its wrdata table."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures.waveforms import (WaveformError, command_inputs, common_mode, first_crossing, read_table, report,
                               sequence_figures, value_at)

COLUMNS = ["v(vdd)", "v(clk)", "v(pd)", "v(ready)", "v(xdut.run)", "v(xdut.int_rst)", "v(xdut.o1p)", "v(xdut.o1n)"]


def power_on_release(table, vdd):
    """The PD release after the supply ramp, once PD was seen high through the ramp."""
    time = table["time"]
    supply, pd = table["v(vdd)"], table["v(pd)"]
    release = first_crossing(time, pd, vdd / 2, rising=False, what="PD")
    ramp_end = first_crossing(time, supply, 0.99 * vdd, rising=True, what="VDD")
    if release < ramp_end:
        raise WaveformError("PD falls before VDD has ramped up")
    # from a tenth of VDD on, since the PD pin lags its source by picoseconds
    if any(p < 0.9 * s for t, s, p in zip(time, supply, pd) if t <= ramp_end and s >= 0.1 * vdd):
        raise WaveformError("PD is not high while VDD ramps up")
    return release


def restart_figures(table, vdd):
    time = table["time"]
    half = vdd / 2

    # power-on: READY held low until PD falls, then the whole sequence
    # READY's level is read as a magnitude, so that an undershoot counts as well
    release = power_on_release(table, vdd)
    held = max(abs(v) for t, v in zip(time, table["v(ready)"]) if t <= release)
    power_on = sequence_figures(table, vdd, release)
    o1_cm = common_mode(table, "v(xdut.o1p)", "v(xdut.o1n)", power_on["ready"])

    # the pulse: READY falls with PD and the whole sequence restarts
    pulse = first_crossing(time, table["v(pd)"], half, rising=True, start=release, what="PD")
    if value_at(time, table["v(ready)"], pulse) < half:
        raise WaveformError("READY is not high when the PD pulse starts")
    ready_fall = first_crossing(time, table["v(ready)"], half, rising=False, start=pulse, what="READY")
    pulse_release = first_crossing(time, table["v(pd)"], half, rising=False, start=pulse, what="PD")
    if ready_fall > pulse_release:
        raise WaveformError("READY stays high through the PD pulse")
    restart = sequence_figures(table, vdd, pulse_release)

    return {
        "ready_before_release_v": held,
        "power_on_wake_us": (power_on["ready"] - release) * 1e6,
        "power_on_skips": power_on["skips"],
        "power_on_o1_cm_at_ready": o1_cm,
        "ready_fall_ns": (ready_fall - pulse) * 1e9,
        "wake_after_pulse_us": (restart["ready"] - pulse_release) * 1e6,
        "sequence_skips": restart["skips"],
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
