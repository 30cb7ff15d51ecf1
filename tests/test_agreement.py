import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import agreement
from agreement import AgreementError, main, model_density, transistor_deck, transistor_density
from test_figures import READY_AT, VDD, density_table

IDEAL = os.path.join(ROOT, "tests", "cases", "model_params_ideal.txt")


class Finished:
    """A whole-circuit run that has already ended with this status."""

    def __init__(self, status):
        self.status = status

    def wait(self):
        return self.status


def finished_run(tmp_path, status, log_text, bits):
    density_table(tmp_path, bits, ready_at=READY_AT)
    (tmp_path / "run.log").write_text(log_text)
    return Finished(status), open(tmp_path / "run.log")


def test_deck_behind_header_and_netlist(tmp_path):
    deck = tmp_path / "density.sp"
    deck.write_text("Title line\n.include circuits/reslume_top.spice\n.tran 1n 1u\n")
    text = transistor_deck("/h/header.spice", "/n/cells.spice", -0.5, str(deck)).splitlines()
    assert text[:4] == ["Title line", ".include /h/header.spice", ".include /n/cells.spice",
                        ".param input_fs=-0.5"]
    assert text[4] == f".include {os.path.join(ROOT, 'circuits', 'reslume_top.spice')}"
    assert text[5] == ".tran 1n 1u"


def test_transistor_density_of_a_finished_run(tmp_path):
    process, log = finished_run(tmp_path, 0, "ngspice-45 done\n", [1, 1, 1, 0] * 64)
    figures = transistor_density(process, log, str(tmp_path), VDD, 0.5)
    assert figures["ones_density"] == pytest.approx(0.75)


@pytest.mark.parametrize("status, log_text", [(1, "ngspice-45 done\n"), (0, "Error: timestep too small\n")])
def test_failed_transistor_run_raises(tmp_path, status, log_text):
    process, log = finished_run(tmp_path, status, log_text, [1, 0] * 128)
    with pytest.raises(AgreementError):
        transistor_density(process, log, str(tmp_path), VDD, 0.0)


def test_missing_transistor_table_raises(tmp_path):
    (tmp_path / "run.log").write_text("ngspice-45 done\n")
    with pytest.raises(agreement.WaveformError):
        transistor_density(Finished(0), open(tmp_path / "run.log"), str(tmp_path), VDD, 0.5)


@pytest.mark.parametrize("input_fs, expected", [(0.5, 0.75), (-0.5, 0.25)])
def test_model_density_follows_the_input(tmp_path, input_fs, expected):
    density, ready_us = model_density(IDEAL, str(tmp_path), input_fs)
    assert density == pytest.approx(expected, abs=1.5 / 256)
    # PD falls at 1.0125 us, after the CLK rising edge at 1 us; READY rises on the fourth edge after it
    assert ready_us == pytest.approx(1.0 + 4 * 1.953125, abs=0.001)


def test_missing_settings_fail(monkeypatch, tmp_path):
    for name in ("SIGNOFF_INPUT_FS", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(["--workdir", str(tmp_path)]) == 1
