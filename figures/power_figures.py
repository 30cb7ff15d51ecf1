"""Power-down current and active power of a power run, from its wrdata table."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures.waveforms import WaveformError, command_inputs, crossings, first_crossing, mean_between, read_table, report

# pin voltage and the bench source that feeds it; ngspice counts a source's
# current positive into its plus node, so the current into the macro is -i
PINS = [
    ("v(vdd)", "i(vsup)"),
    ("v(vrefp)", "i(vrp)"),
    ("v(vrefn)", "i(vrn)"),
    ("v(vinp)", "i(vip)"),
    ("v(vinn)", "i(vin)"),
]
COLUMNS = ["v(clk)", "v(pd)", "v(ready)", "v(dout)"] + [name for pin in PINS for name in pin]
ACTIVE_CYCLES = 20


def power_figures(table, vdd, settle_s, cycles=ACTIVE_CYCLES):
    time = table["time"]
    half = vdd / 2
    pd = table["v(pd)"]

    # PD low, a wake, then PD entry, the power-down window, and a second wake
    first_release = first_crossing(time, pd, half, rising=False, what="PD")
    entry = first_crossing(time, pd, half, rising=True, start=first_release, what="PD")
    release = first_crossing(time, pd, half, rising=False, start=entry, what="PD")
    if release - entry <= settle_s:
        raise WaveformError("power-down lasts no longer than its settling time")

    # whole clock periods, so that the charge of the CLK input gate averages out
    clock_edges = crossings(time, table["v(clk)"], half, rising=True, start=entry + settle_s)
    clock_edges = [edge for edge in clock_edges if edge < release]
    if len(clock_edges) < 5:
        raise WaveformError("fewer than four clock periods in the power-down window")
    window = (clock_edges[0], clock_edges[-1])
    currents = {}
    for voltage, current in PINS:
        into_macro = [-value for value in table[current]]
        currents[voltage] = mean_between(time, into_macro, *window)
    # supply current signed, so a reversed sense shows; references and inputs as magnitudes
    pd_current = currents["v(vdd)"] + sum(abs(value) for name, value in currents.items() if name != "v(vdd)")
    dout_in_pd = max(v for t, v in zip(time, table["v(dout)"]) if window[0] <= t <= window[1])

    ready = first_crossing(time, table["v(ready)"], half, rising=True, start=release, what="READY")
    edges = crossings(time, table["v(clk)"], half, rising=True, start=ready)
    if len(edges) < cycles + 1:
        raise WaveformError(f"only {len(edges)} CLK rising edges after READY, {cycles + 1} needed")
    active = (edges[0], edges[cycles])
    powers = {}
    for voltage, current in PINS:
        power = [-v * i for v, i in zip(table[voltage], table[current])]
        powers[voltage] = mean_between(time, power, *active)

    return {
        "pd_current_na": pd_current * 1e9,
        "pd_vdd_current_na": currents["v(vdd)"] * 1e9,
        "pd_reference_current_na": (abs(currents["v(vrefp)"]) + abs(currents["v(vrefn)"])) * 1e9,
        "dout_in_pd_v": dout_in_pd,
        "active_power_uw": (powers["v(vdd)"] + sum(abs(value) for name, value in powers.items() if name != "v(vdd)")) * 1e6,
        "active_vdd_power_uw": powers["v(vdd)"] * 1e6,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", nargs="?", help="default: power.txt in SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--settle-us", type=float, required=True)
    arguments = parser.parse_args()

    inputs = command_inputs("power_figures", arguments.table, "power.txt", {"vdd": (arguments.vdd, "SIGNOFF_VDD")})
    if inputs is None:
        return 2
    path, settings = inputs
    settle = arguments.settle_us * 1e-6
    return report("power_figures", lambda: power_figures(read_table(path, COLUMNS), settings["vdd"], settle))

if __name__ == "__main__":
    sys.exit(main())
