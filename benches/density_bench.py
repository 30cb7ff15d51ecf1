"""Ones density of the whole circuit from power-down, and in nominal runs the chip model beside it.

The transistor run is benches/density.sp behind this corner's header and cells.
A nominal run also measures the model's block figures at the same corner and
runs the model from the same PD release and input. A mismatch-sample run skips
the model, since its block benches would draw a mismatch of their own.
"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures.density_figures import COLUMNS, CYCLES, density_figures
from figures.waveforms import WaveformError, read_table
from model import model_parameters, model_run
from model.icarus import CHIP_SOURCES, ROOT, IcarusError, compile_bench, figure, run_bench

DENSITY_DECK = os.path.join(ROOT, "benches", "density.sp")
MOS_MASTERS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# solver statistics that the deck's rusage prints at its end
STATISTICS = {"iterations": "Total iterations", "accepted_points": "Accepted timepoints",
              "rejected_points": "Rejected timepoints"}
# ngspice ends a stopped transient with exit status 0
STOPS = ("error", "timestep too small", "aborted")


class DensityError(Exception):
    pass


def transistor_deck(header, netlist, input_fs, density_deck):
    """The density deck behind this corner's header and cells, its own includes made absolute."""
    with open(density_deck) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {os.path.join(ROOT, match.group(1))}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param input_fs={input_fs!r}",
                      *body, ""])


def logical_lines(path, seen=None):
    """The lines of a netlist with its continuations joined and its includes read in place."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    with open(path) as handle:
        raw = handle.read().splitlines()
    joined = []
    for line in raw:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines = []
    for line in joined:
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line.strip(), re.IGNORECASE)
        if match:
            lines += logical_lines(os.path.join(os.path.dirname(path), match.group(1)), seen)
        else:
            lines.append(line)
    return lines


def master_of(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 1 else None


def simulated_mos(deck):
    """MOS devices that ngspice evaluates in a deck, counted through its subcircuits and includes."""
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(deck):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise DensityError(f"a .subckt line without a name: {line!r}")
            current = subcircuits.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (top if current is None else current).append(master_of(line))

    counts = {}

    def count(name, path):
        if name in MOS_MASTERS:
            return 1
        if name not in subcircuits:
            return 0
        if name in path:
            raise DensityError(f"subcircuit {name} instantiates itself")
        if name not in counts:
            counts[name] = sum(count(master, path | {name}) for master in subcircuits[name])
        return counts[name]

    total = sum(count(master, frozenset()) for master in top)
    if total == 0:
        raise DensityError(f"no MOS device found in {deck}")
    return total


def solver_statistics(log):
    values = {}
    for name, label in STATISTICS.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise DensityError(f"the transistor log has {len(found)} lines '{label}', expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise DensityError(f"'{label}' is not a number: {found[0]!r}") from None
    return values


def ngspice_errors(log):
    return [line.strip() for line in log.splitlines() if any(stop in line.lower() for stop in STOPS)]


def wait_for(process):
    """Exit status and CPU seconds of a finished child."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def start_transistors(header, netlist, input_fs, workdir):
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, "density.sp")
    with open(deck, "w") as handle:
        handle.write(transistor_deck(header, netlist, input_fs, DENSITY_DECK))
    log = open(os.path.join(workdir, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=subprocess.STDOUT), log


def transistor_density(process, log, workdir, vdd, input_fs):
    status, cpu = wait_for(process)
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    errors = ngspice_errors(text)
    if status != 0 or errors:
        raise DensityError(f"ngspice failed ({status}): {'; '.join(errors[:3])}")
    figures = density_figures(read_table(os.path.join(workdir, "density.txt"), COLUMNS), vdd, input_fs)
    return figures, {**solver_statistics(text), "cpu_s": cpu}


def model_density(params, workdir, input_fs, cycles=CYCLES):
    values = model_run.parameters(params)
    os.makedirs(workdir, exist_ok=True)
    image = compile_bench([os.path.join(ROOT, "model", "reslume_density_tb.sv"), *CHIP_SOURCES],
                          os.path.join(workdir, "reslume_density_tb.vvp"))
    plusargs = [f"+{name}={values[name]!r}" for name in model_run.NAMES]
    plusargs += ["+seed=1", f"+input_fs={input_fs!r}", f"+cycles={cycles}"]
    text = run_bench(image, plusargs, os.path.join(workdir, "reslume_density_tb.log"))
    return figure(text, "ones", int) / cycles, figure(text, "ready_us")


def model_beside(header, netlist, workdir, input_fs):
    values = model_parameters.measure(header, netlist, os.path.join(workdir, "blocks"), workers=1)
    params = os.path.join(workdir, "model_params.txt")
    model_parameters.write_parameters(params, values, os.environ.get("SIGNOFF_CORNER", "unnamed"))
    return model_density(params, os.path.join(workdir, "model"), input_fs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--input-fs", type=float, default=os.environ.get("SIGNOFF_INPUT_FS"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if args.input_fs is None or not args.workdir or not header or not netlist or "SIGNOFF_VDD" not in os.environ:
        print("density: SIGNOFF_INPUT_FS, _DIR, _HEADER, _NETLIST and _VDD are needed", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    # signoff sets a seed only in a mismatch-sample run
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    workdir = os.path.join(args.workdir, "transistors")
    process, log = start_transistors(header, netlist, args.input_fs, workdir)
    try:
        devices = simulated_mos(os.path.join(workdir, "density.sp"))
        model = None if sample else model_beside(header, netlist, args.workdir, args.input_fs)
        transistors, statistics = transistor_density(process, log, workdir, vdd, args.input_fs)
    except (DensityError, IcarusError, WaveformError, model_run.ModelError, model_parameters.MeasurementError,
            OSError) as error:
        process.kill()
        print(f"density failed: {error}", file=sys.stderr)
        return 1

    for name, value in transistors.items():
        print(f"{name} = {value:.6g}")
    print(f"simulated_mos = {devices}")
    for name, value in statistics.items():
        print(f"transistor_{name} = {value:.6g}")
    if model is not None:
        model_ones, model_ready = model
        print(f"model_ones_density = {model_ones:.6f}")
        print(f"model_ready_us = {model_ready:.4f}")
        print(f"density_difference = {abs(transistors['ones_density'] - model_ones):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
