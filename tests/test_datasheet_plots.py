import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# the plots need matplotlib, which a fresh machine gets from .ci/run
import datasheet_plots
from test_figures import READY_AT, density_table


def test_wake_plot_from_a_density_table(tmp_path):
    density_table(tmp_path, [1, 0] * 128, ready_at=READY_AT)
    target = tmp_path / "wake.png"
    datasheet_plots.wake(str(tmp_path / "density.txt"), str(target), "a synthetic table")
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_wake_plot_of_a_missing_table_fails(tmp_path):
    with pytest.raises(Exception):
        datasheet_plots.wake(str(tmp_path / "absent.txt"), str(tmp_path / "wake.png"), "no run")
    assert not (tmp_path / "wake.png").exists()

