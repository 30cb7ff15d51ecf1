"""Ones density of the transistor whole circuit against the chip model, same input and corner.

Both start from power-down with the density bench's clock and PD release and
count the ones over the same cycles after READY. The model takes this corner's
figures from the block benches.
"""

import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from density_figures import COLUMNS, CYCLES, density_figures
from icarus import CHIP_SOURCES, ROOT, IcarusError, compile_bench, figure, run_bench
from waveforms import WaveformError, read_table
import model_parameters
import model_run


class AgreementError(Exception):
    pass


def transistor_deck(header, netlist, input_fs, density_deck):
    """The density deck behind this corner's header and cells, with the input as a parameter."""
    with open(density_deck) as handle:
        lines = handle.read().splitlines()
    top = os.path.join(ROOT, "circuits", "reslume_top.spice")
    body = [line.replace(".include circuits/reslume_top.spice", f".include {top}") for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param input_fs={input_fs!r}",
                      *body, ""])


def ngspice_errors(log):
    return [line for line in log.splitlines() if "error" in line.lower()]


def start_transistors(header, netlist, input_fs, workdir):
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, "density.sp")
    with open(deck, "w") as handle:
        handle.write(transistor_deck(header, netlist, input_fs, os.path.join(ROOT, "benches", "density.sp")))
    log = open(os.path.join(workdir, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=subprocess.STDOUT), log


def transistor_density(process, log, workdir, vdd, input_fs):
    status = process.wait()
    log.close()
    with open(log.name) as handle:
        errors = ngspice_errors(handle.read())
    if status != 0 or errors:
        raise AgreementError(f"ngspice failed ({status}): {'; '.join(errors[:3])}")
    return density_figures(read_table(os.path.join(workdir, "density.txt"), COLUMNS), vdd, input_fs)


def model_density(params, workdir, input_fs, cycles=CYCLES):
    values = model_run.parameters(params)
    os.makedirs(workdir, exist_ok=True)
    image = compile_bench([os.path.join(ROOT, "benches", "agreement_tb.sv"), *CHIP_SOURCES],
                          os.path.join(workdir, "agreement_tb.vvp"))
    plusargs = [f"+{name}={values[name]!r}" for name in model_run.NAMES]
    plusargs += ["+seed=1", f"+input_fs={input_fs!r}", f"+cycles={cycles}"]
    text = run_bench(image, plusargs, os.path.join(workdir, "agreement_tb.log"))
    return figure(text, "ones", int) / cycles, figure(text, "ready_us")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input-fs", type=float, default=os.environ.get("SIGNOFF_INPUT_FS"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if args.input_fs is None or not args.workdir or not header or not netlist or "SIGNOFF_VDD" not in os.environ:
        print("agreement: SIGNOFF_INPUT_FS, _DIR, _HEADER, _NETLIST and _VDD are needed", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the whole circuit runs while the block benches and the model do
    process, log = start_transistors(header, netlist, args.input_fs, os.path.join(args.workdir, "transistors"))
    try:
        values = model_parameters.measure(header, netlist, os.path.join(args.workdir, "blocks"))
        params = os.path.join(args.workdir, "model_params.txt")
        model_parameters.write_parameters(params, values, os.environ.get("SIGNOFF_CORNER", "unnamed"))
        model, model_ready = model_density(params, os.path.join(args.workdir, "model"), args.input_fs)
        transistors = transistor_density(process, log, os.path.join(args.workdir, "transistors"), vdd, args.input_fs)
    except (AgreementError, IcarusError, WaveformError, model_run.ModelError, model_parameters.MeasurementError,
            OSError) as error:
        process.kill()
        print(f"agreement failed: {error}", file=sys.stderr)
        return 1

    print(f"transistor_ones_density = {transistors['ones_density']:.6f}")
    print(f"transistor_wake_us = {transistors['wake_us']:.4f}")
    print(f"model_ones_density = {model:.6f}")
    print(f"model_ready_us = {model_ready:.4f}")
    print(f"density_difference = {abs(transistors['ones_density'] - model):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
