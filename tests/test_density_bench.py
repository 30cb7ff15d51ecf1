import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import density_bench
from density_bench import (DensityError, main, model_density, simulated_mos, solver_statistics, transistor_deck,
                           transistor_density)
from test_figures import READY_AT, VDD, density_table

IDEAL = os.path.join(ROOT, "tests", "cases", "model_params_ideal.txt")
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


def finished_run(tmp_path, status, log_text, bits):
    density_table(tmp_path, bits, ready_at=READY_AT)
    (tmp_path / "run.log").write_text(log_text)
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


def test_transistor_density_of_a_finished_run(tmp_path):
    process, log = finished_run(tmp_path, 0, STATISTICS + "ngspice-45 done\n", [1, 1, 1, 0] * 64)
    figures, statistics = transistor_density(process, log, str(tmp_path), VDD, 0.5)
    assert figures["ones_density"] == pytest.approx(0.75)
    assert statistics == {"iterations": 46432, "accepted_points": 15879, "rejected_points": 4394,
                          "cpu_s": 1234.0}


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


def run_main(monkeypatch, tmp_path, seed, capsys):
    """main with the simulations replaced: the transistors give 0.75, the model 0.7421875."""
    calls = []
    for name, value in (("SIGNOFF_INPUT_FS", "0.5"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(density_bench, "start_transistors", lambda *args: (Finished(0), None))
    monkeypatch.setattr(density_bench, "simulated_mos", lambda deck: 381)
    monkeypatch.setattr(density_bench, "transistor_density",
                        lambda *args: ({"ones_density": 0.75, "ones_error": 0.0}, {"iterations": 5.0}))

    def model_beside(*args):
        calls.append(args)
        return 0.7421875, 8.8

    monkeypatch.setattr(density_bench, "model_beside", model_beside)
    status = main([])
    return status, calls, capsys.readouterr().out


def test_nominal_run_prints_the_difference(monkeypatch, tmp_path, capsys):
    status, calls, out = run_main(monkeypatch, tmp_path, "", capsys)
    assert status == 0 and len(calls) == 1
    assert "ones_density = 0.75\n" in out
    assert "simulated_mos = 381\n" in out
    assert "density_difference = 0.007812\n" in out


def test_sample_run_skips_the_model(monkeypatch, tmp_path, capsys):
    status, calls, out = run_main(monkeypatch, tmp_path, "3", capsys)
    assert status == 0 and calls == []
    assert "ones_density = 0.75\n" in out
    assert "density_difference" not in out


def test_missing_settings_fail(monkeypatch, tmp_path):
    for name in ("SIGNOFF_INPUT_FS", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["--workdir", str(tmp_path)]) == 1
