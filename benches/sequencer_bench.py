"""Self-checking sequencer bench around the chip model, and the reset test in Icarus."""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import model_run
from model.icarus import CHIP_SOURCES, ROOT, IcarusError, compile_bench, figure, run_bench

KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "verilog")


def kit_cells(workdir):
    """The kit's cell models without their specify blocks, which Icarus can't read.

    The flip-flops take their inputs through delayed_* nets that only the
    specify block drives, so those names are mapped back to the pins.
    """
    path = os.path.join(workdir, "sg13g2_stdcell_functional.v")
    with open(os.path.join(KIT_VERILOG, "sg13g2_stdcell.v")) as handle:
        text = handle.read()
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b", "", text, flags=re.MULTILINE | re.DOTALL)
    text = text.replace("delayed_", "")
    with open(path, "w") as handle:
        handle.write(text)
    return [path, os.path.join(KIT_VERILOG, "sg13g2_udp.v")]


def synthesise(workdir):
    """The RTL through the project's synthesis script, so the reset test sees the cells of this RTL."""
    environment = dict(os.environ, SEQUENCER_OUT=workdir, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", os.path.join(workdir, "yosys.log"), "-c",
                             os.path.join(ROOT, "rtl", "sequencer_synth.tcl")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    gates = os.path.join(workdir, "reslume_sequencer.v")
    if result.returncode != 0 or not os.path.exists(gates):
        raise IcarusError(f"yosys failed ({result.returncode}):\n{result.stderr[-2000:]}")
    return gates


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=os.path.join(ROOT, "model", "typical_params.txt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "sequencer_bench")))
    args = parser.parse_args(argv)
    os.makedirs(args.workdir, exist_ok=True)

    try:
        values = model_run.parameters(args.params)
        plusargs = [f"+{name}={values[name]!r}" for name in model_run.NAMES] + ["+seed=1"]

        # checks of the count sequence, READY, the PD pulse and the density
        image = compile_bench([os.path.join(ROOT, "benches", "sequencer_tb.sv"), *CHIP_SOURCES],
                              os.path.join(args.workdir, "sequencer_tb.vvp"))
        text = run_bench(image, plusargs, os.path.join(args.workdir, "sequencer_tb.log"))
        failures = figure(text, "bench_failures", int)
        for line in text.splitlines():
            if not line.startswith("bench_failures"):
                print(line)

        # reset test on the RTL and on the synthesised cells
        reset_bench = os.path.join(ROOT, "benches", "sequencer_reset_tb.sv")
        unknown = 0
        for name, sources in (("rtl", [os.path.join(ROOT, "rtl", "reslume_sequencer.sv")]),
                              ("gates", [synthesise(args.workdir), *kit_cells(args.workdir)])):
            image = compile_bench([reset_bench, *sources], os.path.join(args.workdir, f"reset_{name}.vvp"))
            text = run_bench(image, log=os.path.join(args.workdir, f"reset_{name}.log"))
            count = figure(text, "reset_unknown_outputs", int)
            samples = figure(text, "samples", int)
            print(f"reset_samples_{name} = {samples}")
            print(f"reset_unknown_outputs_{name} = {count}")
            unknown += count
    except (IcarusError, model_run.ModelError, OSError) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1

    print(f"bench_failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
