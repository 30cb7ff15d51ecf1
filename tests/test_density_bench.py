import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import density_bench
from density_bench import (REGISTER, REGISTER_MODEL, DensityError, cosimulated_cells, main, model_density,
                           simulated_mos, solver_statistics, tolerance_change, transistor_deck, transistor_density)
from figures.density_figures import DECISION_COLUMNS
from test_figures import READY_AT, VDD, density_table

CASES = os.path.join(ROOT, "tests", "cases")
IDEAL = os.path.join(CASES, "model_params_ideal.txt")
STATISTICS = """Total iterations = 46432
Transient iterations = 92864
Transient timepoints = 20273
Accepted timepoints = 15879
Rejected timepoints = 4394
Total analysis time (seconds) = 133.5
"""


class Finished:
    """A whole-circuit run that has already ended with this status after 1,234 CPU-s."""

    def __init__(self, status):
        self.status = status

    def kill(self):
        pass


@pytest.fixture(autouse=True)
def finished_processes(monkeypatch):
    monkeypatch.setattr(density_bench, "wait_for", lambda process: (process.status, 1234.0))


def finished_run(tmp_path, status, log_text, bits, change_s=READY_AT + 0.1e-6):
    """The table of a finished run, its log, and its deck with the tolerance change at change_s."""
    density_table(tmp_path, bits, ready_at=READY_AT)
    (tmp_path / "run.log").write_text(log_text)
    (tmp_path / "density.sp").write_text(f"Title\n.tran 5n 517u 0 25n uic\n.control\nstop when time > {change_s!r}\n"
                                         "run\ndelete all\noption reltol=1e-3\nresume\n.endc\n.end\n")
    return Finished(status), open(tmp_path / "run.log")


def test_deck_behind_header_and_netlist(tmp_path):
    deck = tmp_path / "density.sp"
    deck.write_text("Title line\n.include circuits/reslume_top.spice\n.include benches/pins.inc\n"
                    ".include /abs/kept.inc\n.tran 1n 1u\n")
    text = transistor_deck("/h/header.spice", "/n/cells.spice", -0.5, str(deck)).splitlines()
    assert text[:4] == ["Title line", ".include /h/header.spice", ".include /n/cells.spice",
                        ".param input_fs=-0.5"]
    assert text[4] == f".include {os.path.join(ROOT, 'circuits', 'reslume_top.spice')}"
    assert text[5] == f".include {os.path.join(ROOT, 'benches', 'pins.inc')}"
    assert text[6] == ".include /abs/kept.inc"
    assert text[7] == ".tran 1n 1u"


@pytest.mark.parametrize("paused", [False, True])
def test_transistor_density_of_a_finished_run(tmp_path, paused):
    process, log = finished_run(tmp_path, 0, STATISTICS + "ngspice-45 done\n", [1, 1, 1, 0] * 64)
    figures, statistics, rows = transistor_density(process, log, str(tmp_path), VDD, 0.5, paused=paused)
    assert figures["ones_density"] == pytest.approx(0.75)
    # the synthetic first integrator moves 0.375 V less 0.5 V a one: 192 whatever the bits
    assert figures["residue_count"] == pytest.approx(192.0, abs=1e-6)
    assert len(rows["decision"]) == 256
    assert statistics == {"iterations": 46432, "accepted_points": 15879, "rejected_points": 4394,
                          "cpu_s": 1234.0}


def test_rerun_needs_no_pause(tmp_path):
    # the rerun of a stopped run simulates the deck at the sign-off settings, whose one run has no pause
    process, log = finished_run(tmp_path, 0, STATISTICS + "ngspice-45 done\n", [1, 1, 1, 0] * 64)
    (tmp_path / "density.sp").write_text("Title\n.tran 5n 517u 0 25n uic\n.control\nrun\n.endc\n.end\n")
    figures, _, _ = transistor_density(process, log, str(tmp_path), VDD, 0.5)
    assert figures["ones_density"] == pytest.approx(0.75)


def test_sample_run_without_its_pause_fails(tmp_path):
    process, log = finished_run(tmp_path, 0, STATISTICS + "ngspice-45 done\n", [1, 1, 1, 0] * 64)
    (tmp_path / "density.sp").write_text("Title\n.tran 5n 517u 0 25n uic\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(DensityError, match="stop when time"):
        transistor_density(process, log, str(tmp_path), VDD, 0.5, paused=True)


PLAIN_CONTROL = ".tran 5n 517u 0 25n uic\n.control\nset num_threads=1\nsave v(dout)\nrun\nwrdata d.txt v(dout)\nquit\n.endc\n"


def test_sample_deck_sets_xtrtol_and_pauses_its_run():
    lines = density_bench.sample_deck("Title\n" + PLAIN_CONTROL).splitlines()
    assert lines == ["Title", ".tran 5n 517u 0 25n uic", ".control", "set num_threads=1", "set xtrtol=7",
                     "save v(dout)", "stop when time > 10u", "run", "delete all", "set xtrtol=50",
                     "option trtol=50", "resume", "wrdata d.txt v(dout)", "quit", ".endc"]
    # the pause lies 1.2 us after READY at 8.8 us, and the bench reads it back
    assert tolerance_change("\n".join(lines)) == pytest.approx(10e-6)


@pytest.mark.parametrize("text", [PLAIN_CONTROL.replace("run\n", ""),
                                  PLAIN_CONTROL.replace("run\n", "run\nrun\n"),
                                  PLAIN_CONTROL.replace("set num_threads=1\n", ""),
                                  PLAIN_CONTROL.replace("set num_threads=1\nsave v(dout)\nrun\n",
                                                        "run\nsave v(dout)\nset num_threads=1\n")])
def test_sample_deck_without_one_run_after_num_threads_fails(text):
    with pytest.raises(DensityError, match="expected one of each"):
        density_bench.sample_deck("Title\n" + text)


@pytest.mark.parametrize("status, log_text", [
    (1, STATISTICS + "ngspice-45 done\n"),
    (0, "Error: timestep too small\n" + STATISTICS),
    # a stopped transient still ends with status 0, its table and its statistics
    (0, 'doAnalyses: TRAN:  Timestep too small; time = 0.000122096, timestep = 3.125e-20: trouble with node "vrefn"\n'
        "run simulation(s) aborted\n" + STATISTICS + "ngspice-45 done\n")])
def test_failed_transistor_run_raises(tmp_path, status, log_text):
    process, log = finished_run(tmp_path, status, log_text, [1, 0] * 128)
    with pytest.raises(DensityError):
        transistor_density(process, log, str(tmp_path), VDD, 0.0)


STOP = ('doAnalyses: TRAN:  Timestep too small; time = 0.000484400, timestep = 1.25e-19: trouble with node "vrefp"\n'
        "run simulation(s) aborted\n")


@pytest.mark.parametrize("log_text", [STOP + STATISTICS, "simulation aborted\n" + STATISTICS])
def test_solver_stop_after_the_change_is_told_apart(tmp_path, log_text):
    process, log = finished_run(tmp_path, 0, log_text, [1, 0] * 128)
    with pytest.raises(density_bench.SolverStop, match="stopped at") as stop:
        transistor_density(process, log, str(tmp_path), VDD, 0.0, paused=True)
    assert stop.value.cpu_s == 1234.0


@pytest.mark.parametrize("status, log_text, change_s, paused", [
    # another error beside the stop
    (0, STOP + "Error: no such vector v(xdut.o9p)\n" + STATISTICS, READY_AT + 0.1e-6, True),
    # a failed status
    (1, STOP + STATISTICS, READY_AT + 0.1e-6, True),
    # a stop before the tolerance change, at the sign-off settings already
    (0, STOP + STATISTICS, 600e-6, True),
    # a stop of a run at the sign-off settings
    (0, STOP + STATISTICS, READY_AT + 0.1e-6, False)])
def test_other_failures_are_no_solver_stop(tmp_path, status, log_text, change_s, paused):
    process, log = finished_run(tmp_path, status, log_text, [1, 0] * 128, change_s=change_s)
    with pytest.raises(DensityError) as failure:
        transistor_density(process, log, str(tmp_path), VDD, 0.0, paused=paused)
    assert not isinstance(failure.value, density_bench.SolverStop)


def test_corner_deck_pauses_at_trtol_100():
    lines = density_bench.corner_deck("Title\n" + PLAIN_CONTROL).splitlines()
    assert lines == ["Title", ".tran 5n 517u 0 25n uic", ".control", "set num_threads=1", "save v(dout)",
                     "stop when time > 10u", "run", "delete all", "option trtol=100", "resume",
                     "wrdata d.txt v(dout)", "quit", ".endc"]
    assert tolerance_change("\n".join(lines)) == pytest.approx(10e-6)


@pytest.mark.parametrize("text, expected", [
    ("run\nstop when time > 10u\nrun\n", 10e-6),
    ("STOP  WHEN TIME>2.5e-6\n", 2.5e-6),
])
def test_tolerance_change_is_read_from_the_deck(text, expected):
    assert tolerance_change(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["run\nresume\n",
                                  "stop when time > 10u\nstop when time > 20u\n",
                                  "stop when time > soon\n",
                                  "* stop when time > 10u\n"])
def test_missing_or_garbled_tolerance_change_fails(text):
    with pytest.raises(DensityError):
        tolerance_change(text)


def test_ready_after_the_tolerance_change_fails(tmp_path):
    # READY rises at READY_AT; a change 0.1 us before it leaves the power-up at the looser tolerance
    process, log = finished_run(tmp_path, 0, STATISTICS + "ngspice-45 done\n", [1, 1, 1, 0] * 64,
                                change_s=READY_AT - 0.1e-6)
    with pytest.raises(DensityError, match="after the tolerance change"):
        transistor_density(process, log, str(tmp_path), VDD, 0.5, paused=True)


def test_missing_deck_of_a_sample_run_raises(tmp_path):
    process, log = finished_run(tmp_path, 0, STATISTICS + "ngspice-45 done\n", [1, 1, 1, 0] * 64)
    (tmp_path / "density.sp").unlink()
    with pytest.raises(OSError):
        transistor_density(process, log, str(tmp_path), VDD, 0.5, paused=True)


def test_missing_transistor_table_raises(tmp_path):
    (tmp_path / "run.log").write_text(STATISTICS)
    with pytest.raises(density_bench.WaveformError):
        transistor_density(Finished(0), open(tmp_path / "run.log"), str(tmp_path), VDD, 0.5)


@pytest.mark.parametrize("log_text", ["ngspice-45 done\n",
                                      STATISTICS.replace("15879", "many"),
                                      STATISTICS + "Accepted timepoints = 3\n"])
def test_missing_or_garbled_statistics_raise(log_text):
    with pytest.raises(DensityError):
        solver_statistics(log_text)


def write_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* two inverters and a cell with a capacitor\n"
        ".subckt inv a y vdd vss\n"
        "xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=2\n"
        "xp y a vdd vdd sg13_lv_pmos\n"
        "+ w=2u l=0.13u\n"
        ".ends\n"
        ".subckt pair a y vdd vss\n"
        "x1 a m vdd vss inv\n"
        "x2 m y vdd vss inv\n"
        "xc y vss cap_cmim w=5u l=5u\n"
        ".ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include cells.spice\nx1 in out vdd 0 pair\nx2 in out2 vdd 0 inv\n"
                    "xm out 0 0 0 sg13_lv_nmos w=1u l=1u\n.end\n")
    return deck


def test_mos_count_through_subcircuits_and_includes(tmp_path):
    # pair holds two inverters of two MOS each, then one inverter and one bare MOS
    assert simulated_mos(str(write_netlist(tmp_path))) == 4 + 2 + 1


def test_mos_count_without_a_device_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\nr1 a 0 1k\nxc a 0 cap_cmim w=5u l=5u\n.end\n")
    with pytest.raises(DensityError):
        simulated_mos(str(deck))


def test_mos_count_of_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include absent.spice\n.end\n")
    with pytest.raises(OSError):
        simulated_mos(str(deck))


def test_mos_count_of_a_recursive_subcircuit_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.subckt loop a\nx1 a loop\n.ends\nx1 n loop\n.end\n")
    with pytest.raises(DensityError):
        simulated_mos(str(deck))


@pytest.mark.parametrize("input_fs, expected", [(0.5, 0.75), (-0.5, 0.25)])
def test_model_density_follows_the_input(tmp_path, input_fs, expected):
    density, ready_us = model_density(IDEAL, str(tmp_path), input_fs)
    assert density == pytest.approx(expected, abs=1.5 / 256)
    # PD falls at 1.0125 us, after the CLK rising edge at 1 us; READY rises on the fourth edge after it
    assert ready_us == pytest.approx(1.0 + 4 * 1.953125, abs=0.001)


ROWS = {"decision": [0, 1, 2, 3], "time_s": [1e-6, 3e-6, 5e-6, 7e-6], "dout": [1, 1, 1, 0],
        "int1_v": [0.0, -0.125, -0.25, -0.375], "int1_end_v": [-0.125, -0.25, -0.375, 0.0], "int2_v": [0.01, 0.0, 0.0, 0.0]}


def run_main(monkeypatch, tmp_path, seed, capsys, netlist=os.path.join(CASES, "cosim_cells.spice"), outcomes=None):
    """main with the simulations replaced: the transistors give 0.75, the model 0.7421875.

    outcomes lists, for each transistor run in turn, an exception to raise or None for a run that ends.
    """
    calls = []
    outcomes = list(outcomes or [None])
    for name, value in (("SIGNOFF_INPUT_FS", "0.5"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, value)

    def start_transistors(header, cells, input_fs, workdir, sample, loose=True):
        calls.append(("cells", cells, sample, loose, os.path.basename(workdir)))
        return Finished(0), None

    monkeypatch.setattr(density_bench, "start_transistors", start_transistors)
    monkeypatch.setattr(density_bench, "simulated_mos", lambda deck: 381)

    def transistor_density(*args, paused=False):
        calls.append(("paused", paused))
        outcome = outcomes.pop(0)
        if outcome is not None:
            raise outcome
        return {"ones_density": 0.75, "ones_error": 0.0, "residue_count": 191.98}, \
            {"iterations": 5.0, "cpu_s": 100.0}, ROWS

    monkeypatch.setattr(density_bench, "transistor_density", transistor_density)

    def model_beside(*args):
        calls.append(("model", args))
        return 0.7421875, 8.8

    monkeypatch.setattr(density_bench, "model_beside", model_beside)
    status = main([])
    return status, calls, capsys.readouterr().out


def test_nominal_run_prints_the_difference(monkeypatch, tmp_path, capsys):
    status, calls, out = run_main(monkeypatch, tmp_path, "", capsys)
    assert status == 0 and [call[0] for call in calls] == ["cells", "model", "paused"]
    # the nominal run simulates signoff's cells as they are, in the corner deck, paused after READY
    assert calls[0] == ("cells", os.path.join(CASES, "cosim_cells.spice"), False, True, "transistors")
    assert calls[2] == ("paused", True)
    assert "ones_density = 0.75\n" in out
    assert "residue_count = 191.98\n" in out
    assert "simulated_mos = 381\n" in out
    assert "cosimulated_flip_flops = 0\n" in out
    assert "rerun_at_signoff_settings = 0\n" in out
    assert "density_difference = 0.007812\n" in out
    # the decision table and the figures in the run folder
    assert (tmp_path / "decisions.txt").read_text().splitlines()[0].split() == DECISION_COLUMNS
    assert "residue_count = 191.98\n" in (tmp_path / "figures.txt").read_text()


def test_sample_run_skips_the_model_and_cosimulates_the_flip_flops(monkeypatch, tmp_path, capsys):
    status, calls, out = run_main(monkeypatch, tmp_path, "3", capsys)
    assert status == 0 and calls == [("cells", str(tmp_path / "transistors" / "cells_cosim.spice"), True, True,
                                      "transistors"), ("paused", True)]
    assert "ones_density = 0.75\n" in out
    assert "cosimulated_flip_flops = 2\n" in out
    assert "density_difference" not in out


@pytest.mark.parametrize("seed", ["", "3"])
def test_stopped_run_is_run_again_at_the_signoff_settings(monkeypatch, tmp_path, capsys, seed):
    stop = density_bench.SolverStop("the run stopped at 484.400 us: timestep too small", 700.0)
    status, calls, out = run_main(monkeypatch, tmp_path, seed, capsys, outcomes=[stop, None])
    starts = [call for call in calls if call[0] == "cells"]
    assert status == 0 and len(starts) == 2
    # the second run: the same cells, at the sign-off settings, in a folder of its own
    assert starts[1][1] == starts[0][1] and starts[1][2:] == (bool(seed), False, "transistors_signoff")
    assert calls[-1] == ("paused", False)
    assert "rerun_at_signoff_settings = 1\n" in out
    # both runs' CPU time
    assert "transistor_cpu_s = 800\n" in out


@pytest.mark.parametrize("failure", [DensityError("ngspice failed (1): "), density_bench.WaveformError("no READY")])
def test_run_failed_otherwise_is_not_run_again(monkeypatch, tmp_path, capsys, failure):
    status, calls, out = run_main(monkeypatch, tmp_path, "", capsys, outcomes=[failure])
    assert status == 1 and len([call for call in calls if call[0] == "cells"]) == 1
    assert "rerun_at_signoff_settings" not in out


def test_run_stopped_twice_fails(monkeypatch, tmp_path, capsys):
    stop = density_bench.SolverStop("the run stopped at 484.400 us: timestep too small", 700.0)
    status, calls, _ = run_main(monkeypatch, tmp_path, "", capsys, outcomes=[stop, stop])
    assert status == 1 and len([call for call in calls if call[0] == "cells"]) == 2


def test_sample_run_without_flip_flops_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "plain.spice"
    netlist.write_text("xn y a 0 0 sg13_lv_nmos w=1u l=0.13u\n")
    status, calls, _ = run_main(monkeypatch, tmp_path, "3", capsys, netlist=str(netlist))
    assert status == 1 and calls == []


def cosim_copy(tmp_path):
    path = tmp_path / "cells_cosim.spice"
    return cosimulated_cells(os.path.join(CASES, "cosim_cells.spice"), str(path)), path.read_text().splitlines()


def test_flip_flops_become_the_register(tmp_path):
    count, lines = cosim_copy(tmp_path)
    assert count == 2
    assert lines[1] == f".include {REGISTER_MODEL}"
    assert f"x1 q1 clk vdd rb vdd vss {REGISTER}" in lines
    # a continued instance is joined before its master is read
    assert f"x2 q2 clk q1 rb vdd vss {REGISTER}" in lines
    # the gate and the kit's own subcircuits are copied as they were, the include read in place
    assert "x3 q1b q1 vdd vss sg13g2_inv_1" in lines
    assert "xp y a vdd vdd sg13_lv_pmos w=2u  l=0.13u" in lines
    assert not any(line.startswith(".include cosim_sequencer") for line in lines)


def test_cosimulated_deck_holds_fewer_mos(tmp_path):
    before = tmp_path / "before.sp"
    before.write_text(f"Title\n.include {os.path.join(CASES, 'cosim_cells.spice')}\nxs clk rb q2 vdd 0 seq\n.end\n")
    cosim_copy(tmp_path)
    after = tmp_path / "after.sp"
    after.write_text(f"Title\n.include {tmp_path / 'cells_cosim.spice'}\nxs clk rb q2 vdd 0 seq\n.end\n")
    # two flip-flops of three MOS and one inverter of two, then the inverter alone
    assert simulated_mos(str(before)) == 8
    assert simulated_mos(str(after)) == 2


@pytest.mark.parametrize("instance", ["x1 q1 clk vdd rb vdd vss sg13g2_dfrbpq_1 m=2",
                                      "x1 q1 clk vdd rb vdd sg13g2_dfrbpq_1"])
def test_flip_flop_instance_with_other_pins_fails(tmp_path, instance):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(instance + "\n")
    with pytest.raises(DensityError, match="pins"):
        cosimulated_cells(str(netlist), str(tmp_path / "copy.spice"))


def test_cells_without_a_flip_flop_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* the inverter alone\nx3 y a vdd vss sg13g2_inv_1\n")
    with pytest.raises(DensityError, match="no sg13g2_dfrbpq_1"):
        cosimulated_cells(str(netlist), str(tmp_path / "copy.spice"))


def test_missing_cells_fail(tmp_path):
    with pytest.raises(OSError):
        cosimulated_cells(str(tmp_path / "absent.spice"), str(tmp_path / "copy.spice"))


REGISTER_DECK = """Register from rtl/sequencer_register.spice, clocked every 100 ns
.param vdd=1.2
.include {model}
vdd vdd 0 {{vdd}}
* CLK rises at 10, 110, 210 ... ns and falls at 60, 160 ... ns
vclk clk 0 pulse(0 {{vdd}} 10n 1n 1n 49n 100n)
* reset_b high from 150 ns to 420 ns only
vrb rb 0 pwl(0 0 150n 0 151n {{vdd}} 420n {{vdd}} 421n 0)
x1 q1 clk vdd rb vdd 0 {register}
x0 q0 clk 0 rb vdd 0 {register}
.tran 0.1n 500n
.control
set xtrtol=7
run
wrdata {table} v(q1) v(q0)
quit
.endc
.end
"""


def test_register_takes_d_on_the_rising_edge_and_clears_at_once(tmp_path):
    deck = tmp_path / "register.sp"
    table = tmp_path / "register.txt"
    deck.write_text(REGISTER_DECK.format(model=REGISTER_MODEL, register=REGISTER, table=table))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    rows = [[float(word) for word in line.split()] for line in table.read_text().splitlines()]

    def q(at_ns, column):
        return min(rows, key=lambda row: abs(row[0] - at_ns * 1e-9))[column]

    # cleared while reset_b is low, through the rising edge at 110 ns
    assert q(140, 1) == pytest.approx(0, abs=0.01)
    # not taken on the falling edge at 160 ns; taken on the rising edge, which crosses half the
    # supply at 210.5 ns, within the kit cell's 0.2 ns and well under a nanosecond
    assert q(205, 1) == pytest.approx(0, abs=0.01)
    assert q(210.5, 1) == pytest.approx(0, abs=0.01)
    assert q(211.5, 1) == pytest.approx(1.2, abs=0.01)
    assert q(420.5, 1) == pytest.approx(1.2, abs=0.01)
    # cleared at once when reset_b crosses half the supply at 420.5 ns, without a clock edge
    assert q(421.5, 1) == pytest.approx(0, abs=0.01)
    # a low d is taken as low
    assert max(row[3] for row in rows) == pytest.approx(0, abs=0.01)


def test_missing_settings_fail(monkeypatch, tmp_path):
    for name in ("SIGNOFF_INPUT_FS", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["--workdir", str(tmp_path)]) == 1


@pytest.mark.parametrize("sample, loose, lines", [
    (False, True, ["stop when time > 10u", "run", "delete all", "option trtol=100", "resume"]),
    (True, True, ["set xtrtol=7", "stop when time > 10u", "run", "delete all", "set xtrtol=50", "option trtol=50",
                  "resume"]),
    (False, False, ["run"]),
    (True, False, ["set xtrtol=7", "run"])])
def test_the_written_deck_of_each_run(monkeypatch, tmp_path, sample, loose, lines):
    monkeypatch.setattr(density_bench.subprocess, "Popen", lambda *args, **kwargs: Finished(0))
    _, log = density_bench.start_transistors("/h/header.spice", "/n/cells.spice", 0.5, str(tmp_path), sample, loose)
    log.close()
    text = (tmp_path / "density.sp").read_text().splitlines()
    control = text[text.index("set num_threads=1") + 1:]
    control = [line for line in control if not line.startswith(("save", "set wr_"))]
    assert control[:len(lines)] == lines
    assert control[len(lines)].startswith("wrdata density.txt")
    assert text.count("run") == 1
