"""Ones density and wake time of a density run, from its wrdata table."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import WaveformError, crossings, first_crossing, read_table, report, setting, value_at

CYCLES = 256
COLUMNS = ["v(clk)", "v(pd)", "v(ready)", "v(dout)", "v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.vg2p)", "v(xdut.vg2n)"]


def density_figures(table, vdd, input_fs, cycles=CYCLES):
    time = table["time"]
    half = vdd / 2

    pd_release = first_crossing(time, table["v(pd)"], half, rising=False, what="PD")
    ready = first_crossing(time, table["v(ready)"], half, rising=True, start=pd_release, what="READY")

    # DOUT changes after CLK falls, so it is read on the rising edges after READY
    edges = crossings(time, table["v(clk)"], half, rising=True, start=ready)
    if len(edges) < cycles:
        raise WaveformError(f"only {len(edges)} CLK rising edges after READY, {cycles} needed")
    samples = [value_at(time, table["v(dout)"], edge) for edge in edges[:cycles]]
    ones = sum(1 for sample in samples if sample > half)
    undecided = sum(1 for sample in samples if 0.2 * vdd < sample < 0.8 * vdd)

    # OTA2 virtual-ground common mode at the same edges, where it holds
    vg2_cm = [0.5 * (value_at(time, table["v(xdut.vg2p)"], edge) + value_at(time, table["v(xdut.vg2n)"], edge))
              for edge in edges[:cycles]]

    density = ones / cycles
    o1_cm = 0.5 * (value_at(time, table["v(xdut.o1p)"], ready) + value_at(time, table["v(xdut.o1n)"], ready))
    return {
        "ones_density": density,
        "ones_error": abs(density - (1 + input_fs) / 2),
        "wake_us": (ready - pd_release) * 1e6,
        "o1_cm_at_ready": o1_cm,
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

    try:
        table_path = arguments.table or os.path.join(os.environ["SIGNOFF_DIR"], "density.txt")
        vdd = setting(arguments.vdd, "SIGNOFF_VDD")
        input_fs = setting(arguments.input_fs, "SIGNOFF_INPUT_FS")
    except (KeyError, ValueError) as error:
        print(f"density_figures: no usable setting for {error}", file=sys.stderr)
        return 2
    return report("density_figures", lambda: density_figures(read_table(table_path, COLUMNS), vdd, input_fs))

if __name__ == "__main__":
    sys.exit(main())
