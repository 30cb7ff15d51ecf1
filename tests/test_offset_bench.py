import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = ("ota1_offset_mv", "ota2_offset_mv")


def run_offset_bench(tmp_path, at):
    command = ["signoff", "sim", "sweeps/mismatch.toml", "ota_offset", "--corner", "tt", "--samples", "0",
               "--at", at, "-j", "1", "--out", str(tmp_path / "runs")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures_by_case(output, name):
    """Figures of each printed case, keyed by the value of the swept parameter."""
    cases = {}
    for line in output.splitlines():
        match = re.match(rf"ota_offset tt {name}=(\S+): (.*)", line)
        if match:
            pairs = (item.split("=") for item in match.group(2).split(", "))
            cases[float(match.group(1))] = {key: float(value) for key, value in pairs}
    return cases


def test_offset_known_answers(tmp_path):
    # a known offset in series with the non-inverting input reads back with its sign
    result = run_offset_bench(tmp_path, "added_offset_mv=0,2,-0.5")
    assert result.returncode == 0, result.stdout + result.stderr
    cases = figures_by_case(result.stdout, "added_offset_mv")
    assert sorted(cases) == [-0.5, 0.0, 2.0]
    for added, figures in cases.items():
        for name in FIGURES:
            assert figures[name] == pytest.approx(added, abs=0.01), (name, added)


def test_offset_wrong_operating_point_fails(tmp_path):
    # at 0.6 V the outputs rail at VDD, so the bench must print an offset that fails
    result = run_offset_bench(tmp_path, "vdd=0.6")
    assert result.returncode == 0, result.stdout + result.stderr
    cases = figures_by_case(result.stdout, "vdd")
    assert list(cases) == [0.6]
    for name in FIGURES:
        assert cases[0.6][name] == 1000
