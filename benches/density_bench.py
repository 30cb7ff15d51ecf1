"""Ones density of the whole circuit from power-down, and in nominal runs the chip model beside it.

The transistor run is benches/density.sp behind this corner's header and cells.
A nominal run also measures the model's block figures at the same corner and
runs the model from the same PD release and input. A mismatch-sample run skips
the model, since its block benches would draw a mismatch of their own.

A mismatch-sample run feeds only the ones-error row over mismatch. There the
sequencer's four kit flip-flops run as the RTL's register in XSPICE event models
(rtl/sequencer_register.spice) beside the transistors; every gate of the
sequencer stays a kit transistor cell, so the nets that reach analog blocks keep
their drivers. The corner runs keep the whole transistor sequencer, which their
wake time, sequence and common-mode figures come from.

Every run simulates the power-up, reset release and READY (8.8 us) at the
sign-off settings, then pauses at 10 us and runs its 256 counted cycles at a
looser truncation-error ratio: trtol 100 in a corner run, 50 in a sample run.
Each setting was adopted on the decisions and the charge against the same runs
at the sign-off settings (doc/design_notes.rst, Simulation budgets). A run that
stops after the pause (timestep too small, or aborted) is run again whole at
the sign-off settings, and the bench says so; a run that fails in any other way
fails the bench.

Every run writes into its folder the decision table (both integrators'
differential outputs at each counted decision, figures/density_figures.py) and
its printed figures, which figures/compare_density.py reads.
"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures.density_figures import COLUMNS, CYCLES, decision_table, density_figures, residue_figures, write_decisions
from figures.waveforms import WaveformError, first_crossing, read_table
from model import model_parameters, model_run
from model.icarus import CHIP_SOURCES, ROOT, IcarusError, compile_bench, figure, run_bench

DENSITY_DECK = os.path.join(ROOT, "benches", "density.sp")
# the kit flip-flop of the synthesised sequencer and the register that stands in for it
FLIP_FLOP = "sg13g2_dfrbpq_1"
REGISTER = "reslume_register_cosim"
REGISTER_MODEL = os.path.join(ROOT, "rtl", "sequencer_register.spice")
FLIP_FLOP_PINS = 6
MOS_MASTERS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# solver statistics that the deck's rusage prints at its end
STATISTICS = {"iterations": "Total iterations", "accepted_points": "Accepted timepoints",
              "rejected_points": "Rejected timepoints"}
# ngspice ends a stopped transient with exit status 0
STOPS = ("error", "timestep too small", "aborted")
# the lines of a solver stop, which alone allow a rerun at the sign-off settings
SOLVER_STOPS = ("timestep too small", "simulation(s) aborted", "simulation aborted")
# the deck pauses here and resumes at its looser tolerance
TOLERANCE_CHANGE = re.compile(r"^stop\s+when\s+time\s*>\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
# The control lines of each run. The power-up, reset release and READY (8.8 us)
# run at the header's settings with trtol 7, where the flip-flops and the PD
# release need them, and the counted cycles from 10 us at a looser ratio and
# the same reltol 1e-4. ngspice lowers trtol to 1 in a deck with XSPICE
# devices; xtrtol sets the trtol such a deck uses.
# A corner run: trtol 100 after READY, about 43 % fewer iterations; its six
# runs held the decisions and the charge against trtol 7 throughout.
CORNER_START = []
CORNER_RUN = ["stop when time > 10u", "run", "delete all", "option trtol=100", "resume"]
# A sample run: trtol 50 after READY, a quarter fewer iterations; every figure of
# the eight sample runs held against trtol 7 throughout, and trtol 100 aborted four.
SAMPLE_START = ["set xtrtol=7"]
SAMPLE_RUN = ["stop when time > 10u", "run", "delete all", "set xtrtol=50", "option trtol=50", "resume"]


class DensityError(Exception):
    pass


class SolverStop(DensityError):
    """A run that the solver stopped after the tolerance change, and nothing else; cpu_s is what it cost."""

    def __init__(self, message, cpu_s):
        super().__init__(message)
        self.cpu_s = cpu_s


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


def cosimulated_cells(netlist, path):
    """The cells with every kit flip-flop instance turned into the RTL's register; returns how many.

    The netlist is written out whole, its includes read in place, so the copy
    does not depend on where signoff put the sequencer's netlist.
    """
    lines = []
    count = 0
    for line in logical_lines(netlist):
        words = line.split()
        if words and words[0].lower().startswith("x") and master_of(line) == FLIP_FLOP:
            nodes = [word for word in words[1:-1] if "=" not in word]
            if len(nodes) != FLIP_FLOP_PINS or len(words) != FLIP_FLOP_PINS + 2:
                raise DensityError(f"a {FLIP_FLOP} instance without its {FLIP_FLOP_PINS} pins alone: {line!r}")
            line = " ".join([words[0], *nodes, REGISTER])
            count += 1
        lines.append(line)
    if count == 0:
        raise DensityError(f"no {FLIP_FLOP} instance in {netlist}")
    with open(path, "w") as handle:
        handle.write("\n".join([f"* {netlist} with its {count} {FLIP_FLOP} flip-flops as the RTL's register",
                                 f".include {REGISTER_MODEL}", *lines, ""]))
    return count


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


def tolerance_change(deck_text):
    """Time in s at which the deck leaves the header's tolerance: its one 'stop when time >' line."""
    found = TOLERANCE_CHANGE.findall(deck_text)
    if len(found) != 1:
        raise DensityError(f"the deck has {len(found)} 'stop when time >' lines, expected one")
    try:
        return model_parameters.spice_number(found[0])
    except model_parameters.MeasurementError as error:
        raise DensityError(f"the tolerance change: {error}") from None


def ready_before_change(table, vdd, change):
    """READY must rise while the power-up still runs at the header's tolerance."""
    ready = first_crossing(table["time"], table["v(ready)"], vdd / 2, rising=True, what="READY")
    if ready >= change:
        raise DensityError(f"READY rises at {ready * 1e6:.3f} us, after the tolerance change at {change * 1e6:g} us")
    return ready


def wait_for(process):
    """Exit status and CPU seconds of a finished child."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def control_deck(text, start, run):
    """The deck with the start lines after 'set num_threads=1' and its one 'run' line replaced by run."""
    lines = text.splitlines()
    threads = [index for index, line in enumerate(lines) if line.strip().lower() == "set num_threads=1"]
    runs = [index for index, line in enumerate(lines) if line.strip().lower() == "run"]
    if len(threads) != 1 or len(runs) != 1 or runs[0] < threads[0]:
        raise DensityError(f"the deck has {len(threads)} 'set num_threads=1' and {len(runs)} 'run' lines "
                           "in that order, expected one of each")
    lines[runs[0]:runs[0] + 1] = run
    lines[threads[0] + 1:threads[0] + 1] = start
    return "\n".join(lines) + "\n"


def sample_deck(text):
    """The deck of a mismatch-sample run: xtrtol set after num_threads, and its one run paused after READY."""
    return control_deck(text, SAMPLE_START, SAMPLE_RUN)


def corner_deck(text):
    """The deck of a corner run: its one run paused after READY."""
    return control_deck(text, CORNER_START, CORNER_RUN)


def signoff_deck(text, sample):
    """The deck at the sign-off settings throughout, for the rerun of a stopped run."""
    return control_deck(text, SAMPLE_START, ["run"]) if sample else control_deck(text, [], ["run"])


def start_transistors(header, netlist, input_fs, workdir, sample=False, loose=True):
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, "density.sp")
    text = transistor_deck(header, netlist, input_fs, DENSITY_DECK)
    if loose:
        text = sample_deck(text) if sample else corner_deck(text)
    else:
        text = signoff_deck(text, sample)
    with open(deck, "w") as handle:
        handle.write(text)
    log = open(os.path.join(workdir, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=subprocess.STDOUT), log


def solver_stop(status, errors, workdir, cpu):
    """A SolverStop when the run ended with status 0 and only a solver stop's lines, after its tolerance change."""
    if status != 0 or not errors or not all(any(mark in error.lower() for mark in SOLVER_STOPS) for error in errors):
        return None
    with open(os.path.join(workdir, "density.sp")) as handle:
        change = tolerance_change(handle.read())
    try:
        time = read_table(os.path.join(workdir, "density.txt"), ["time"])["time"]
    except WaveformError as error:
        raise DensityError(f"the stopped run's table: {error}") from None
    if time[-1] <= change:
        return None
    return SolverStop(f"the run stopped at {time[-1] * 1e6:.3f} us: {errors[0]}", cpu)


def transistor_density(process, log, workdir, vdd, input_fs, paused=False):
    """Figures, solver statistics and decision table of a finished run.

    A paused run that the solver stopped after its tolerance change raises
    SolverStop; any other failure DensityError.
    """
    status, cpu = wait_for(process)
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    errors = ngspice_errors(text)
    if status != 0 or errors:
        stop = solver_stop(status, errors, workdir, cpu) if paused else None
        if stop is not None:
            raise stop
        raise DensityError(f"ngspice failed ({status}): {'; '.join(errors[:3])}")
    table = read_table(os.path.join(workdir, "density.txt"), COLUMNS)
    if paused:
        with open(os.path.join(workdir, "density.sp")) as handle:
            ready_before_change(table, vdd, tolerance_change(handle.read()))
    figures = density_figures(table, vdd, input_fs)
    rows = decision_table(table, vdd)
    figures.update(residue_figures(rows, input_fs))
    return figures, {**solver_statistics(text), "cpu_s": cpu}, rows


def write_figures(path, figures):
    with open(path, "w") as handle:
        handle.writelines(f"{name} = {value!r}\n" for name, value in figures.items())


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
    registers = 0
    cells = netlist
    try:
        if sample:
            os.makedirs(workdir, exist_ok=True)
            cells = os.path.join(workdir, "cells_cosim.spice")
            registers = cosimulated_cells(netlist, cells)
        process, log = start_transistors(header, cells, args.input_fs, workdir, sample)
    except (DensityError, OSError) as error:
        print(f"density failed: {error}", file=sys.stderr)
        return 1
    rerun = 0
    try:
        devices = simulated_mos(os.path.join(workdir, "density.sp"))
        model = None if sample else model_beside(header, netlist, args.workdir, args.input_fs)
        try:
            transistors, statistics, rows = transistor_density(process, log, workdir, vdd, args.input_fs, paused=True)
        except SolverStop as stop:
            # the stop costs time, not the verdict: the same run again at the sign-off settings
            print(f"density: {stop}; running it again at the sign-off settings", file=sys.stderr)
            rerun = 1
            workdir = os.path.join(args.workdir, "transistors_signoff")
            process, log = start_transistors(header, cells, args.input_fs, workdir, sample, loose=False)
            transistors, statistics, rows = transistor_density(process, log, workdir, vdd, args.input_fs)
            statistics["cpu_s"] += stop.cpu_s
        write_decisions(os.path.join(args.workdir, "decisions.txt"), rows)
        write_figures(os.path.join(args.workdir, "figures.txt"), transistors)
    except (DensityError, IcarusError, WaveformError, model_run.ModelError, model_parameters.MeasurementError,
            OSError) as error:
        process.kill()
        print(f"density failed: {error}", file=sys.stderr)
        return 1

    for name, value in transistors.items():
        print(f"{name} = {value:.6g}")
    print(f"simulated_mos = {devices}")
    print(f"cosimulated_flip_flops = {registers}")
    print(f"rerun_at_signoff_settings = {rerun}")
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
