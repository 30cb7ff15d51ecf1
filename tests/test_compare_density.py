import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from figures.compare_density import COMMON_MODES, CompareError, compare, main, read_figures, read_run
from figures.density_figures import DECISION_COLUMNS, write_decisions

PERIOD = 1953.125e-9
BITS = [1, 1, 1, 0] * 16
FIGURES = {"residue_count": 47.9871, "wake_us": 7.80345, "o1_cm_at_release": 0.5515, "o2_cm_at_release": 0.5521,
           "o1_cm_reset_error": 0.0027, "o2_cm_reset_error": 0.0032, "o1_cm_at_ready": 0.5515,
           "vg2_cm_max": 0.3271, "vg2_cm_min": 0.2986, "ones_density": 0.75}


def rows(bits=BITS, int2=None):
    """A decision table: the first integrator steps -0.125 V after a one and +0.375 V after a zero,
    the second integrator reads 20 mV at every decision unless int2 says otherwise."""
    table = {name: [] for name in DECISION_COLUMNS}
    int1 = 0.1
    for k, bit in enumerate(bits):
        table["decision"].append(k)
        table["time_s"].append(15e-6 + k * PERIOD)
        table["dout"].append(bit)
        table["int1_v"].append(int1)
        int1 += 0.375 - 0.5 * bit
        table["int1_end_v"].append(int1)
        table["int2_v"].append(0.02 if int2 is None else int2[k])
    return table


def write_run(folder, table, **changes):
    os.makedirs(folder, exist_ok=True)
    write_decisions(os.path.join(folder, "decisions.txt"), table)
    figures = {**FIGURES, **changes}
    with open(os.path.join(folder, "figures.txt"), "w") as handle:
        handle.writelines(f"{name} = {value!r}\n" for name, value in figures.items())
    return str(folder)


def judged(tmp_path, reference, candidate, **changes):
    return compare(read_run(write_run(tmp_path / "ref", reference)),
                   read_run(write_run(tmp_path / "new", candidate, **changes)))


def shifted(table, name, k, by):
    copy = {key: list(values) for key, values in table.items()}
    copy[name][k] += by
    return copy


def test_identical_runs_hold(tmp_path):
    result, broken = judged(tmp_path, rows(), rows())
    assert broken == []
    assert result["first_differing_decision"] is None and result["differing_decisions"] == 0
    assert result["int2_rms_difference_mv"] == 0 and result["residue_count_difference"] == 0


def test_moved_tie_holds_and_is_found(tmp_path):
    # decision 9 lies 0.4 mV from the threshold in the reference and moves; the second integrator
    # differed by 1 mV at decisions 0 to 8, and the runs part after decision 9
    int2 = [0.02] * len(BITS)
    int2[9] = 0.4e-3
    moved = list(BITS)
    moved[9] = 1 - moved[9]
    reference = rows(BITS, int2)
    candidate = rows(moved, [value + (1e-3 if k < 9 else -5e-3) for k, value in enumerate(int2)])
    result, broken = judged(tmp_path, reference, candidate, residue_count=47.9875)
    assert broken == []
    assert result["first_differing_decision"] == 9
    assert result["reference_int2_at_first_mv"] == pytest.approx(0.4)
    assert result["int2_rms_difference_mv"] == pytest.approx(1.0)
    assert result["int2_peak_difference_mv"] == pytest.approx(1.0)
    # the first integrator is compared only up to decision 9's instant, not after its step
    assert result["int1_peak_difference_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["residue_count_difference"] == pytest.approx(0.0004)


@pytest.mark.parametrize("order", ["reference first", "candidate first"])
def test_moved_decision_far_from_the_threshold_fails(tmp_path, order):
    # decision 9 lies 20 mV from the threshold in one run and 0.4 mV in the other: the reference decides
    int2 = [0.02] * len(BITS)
    tie = list(int2)
    tie[9] = 0.4e-3
    moved = list(BITS)
    moved[9] = 1 - moved[9]
    if order == "reference first":
        result, broken = judged(tmp_path, rows(BITS, int2), rows(moved, tie))
        assert result["reference_int2_at_first_mv"] == pytest.approx(20.0)
        assert len(broken) == 1 and "decision 9 moved" in broken[0]
    else:
        result, broken = judged(tmp_path, rows(moved, tie), rows(BITS, int2))
        assert result["reference_int2_at_first_mv"] == pytest.approx(0.4)
        assert broken == []


@pytest.mark.parametrize("k", [0, 40])
def test_peak_of_the_second_integrator_found_anywhere(tmp_path, k):
    result, broken = judged(tmp_path, rows(), shifted(rows(), "int2_v", k, -9e-3))
    assert result["int2_peak_difference_mv"] == pytest.approx(9.0)
    assert any("mV peak" in reason for reason in broken)


def test_second_integrator_rms_over_the_limit_fails(tmp_path):
    # 4.5 mV at every decision: under the 8 mV peak, over the 4 mV rms
    candidate = rows(int2=[0.02 + 4.5e-3] * len(BITS))
    result, broken = judged(tmp_path, rows(), candidate)
    assert result["int2_rms_difference_mv"] == pytest.approx(4.5)
    assert len(broken) == 1 and "mV rms" in broken[0]


@pytest.mark.parametrize("name, k", [("int1_v", 3), ("int1_end_v", 60)])
def test_first_integrator_over_half_a_millivolt_fails(tmp_path, name, k):
    result, broken = judged(tmp_path, rows(), shifted(rows(), name, k, 0.6e-3))
    assert result["int1_peak_difference_mv"] == pytest.approx(0.6)
    assert len(broken) == 1 and "first integrator" in broken[0]


@pytest.mark.parametrize("changes, words", [
    ({"residue_count": 47.9871 + 0.06}, "residue-corrected count"),
    ({"residue_count": 47.9871 - 0.06}, "residue-corrected count"),
    ({"wake_us": 7.80345 + 0.011}, "wake"),
    ({"wake_us": 7.80345 - 0.011}, "wake"),
    ({"vg2_cm_max": 0.3271 + 2.1e-3}, "common mode"),
    ({"o1_cm_reset_error": 0.0027 - 2.1e-3}, "common mode")])
def test_figures_over_their_limits_fail(tmp_path, changes, words):
    _, broken = judged(tmp_path, rows(), rows(), **changes)
    assert len(broken) == 1 and words in broken[0]


@pytest.mark.parametrize("changes", [{"residue_count": 47.9871 + 0.04}, {"wake_us": 7.80345 + 0.009},
                                     {"vg2_cm_min": 0.2986 - 1.9e-3}])
def test_figures_under_their_limits_hold(tmp_path, changes):
    assert judged(tmp_path, rows(), rows(), **changes)[1] == []


def test_common_mode_peak_in_either_order(tmp_path):
    # the largest of two unequal moves, whichever figure carries it
    for first, second in ((0.5e-3, -1.5e-3), (-1.5e-3, 0.5e-3)):
        result, _ = judged(tmp_path, rows(), rows(), o1_cm_at_ready=0.5515 + first, vg2_cm_min=0.2986 + second)
        assert result["common_mode_peak_difference_mv"] == pytest.approx(1.5)


def test_runs_of_other_lengths_fail(tmp_path):
    with pytest.raises(CompareError, match="decisions"):
        judged(tmp_path, rows(), rows(BITS[:-4]))


@pytest.mark.parametrize("text", ["", "residue_count 47.98\n", "residue_count = many\n", "= 3\n",
                                  "residue_count = nan\n"])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(CompareError):
        read_figures(str(path))


def test_figures_without_a_common_mode_fail(tmp_path):
    folder = write_run(tmp_path / "ref", rows())
    lines = (tmp_path / "ref" / "figures.txt").read_text().splitlines()
    (tmp_path / "ref" / "figures.txt").write_text("\n".join(line for line in lines if COMMON_MODES[3] not in line))
    with pytest.raises(CompareError, match=COMMON_MODES[3]):
        read_run(folder)


def test_command_exit_status(tmp_path, capsys):
    reference = write_run(tmp_path / "ref", rows())
    holding = write_run(tmp_path / "holds", rows())
    failing = write_run(tmp_path / "fails", rows(), wake_us=7.9)
    assert main([reference, holding]) == 0
    out = capsys.readouterr().out
    assert "first_differing_decision = none\n" in out and out.endswith("rule: holds\n")
    assert main([reference, failing]) == 1
    assert "rule: fails; wake moved by 96.550 ns" in capsys.readouterr().out
    # a missing decision table
    os.remove(os.path.join(holding, "decisions.txt"))
    assert main([reference, holding]) == 2
    assert main([reference, str(tmp_path / "absent")]) == 2


def test_command_line(tmp_path):
    reference = write_run(tmp_path / "ref", rows())
    result = subprocess.run([sys.executable, os.path.join(ROOT, "figures", "compare_density.py"), reference, reference],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "decisions = 64\n" in result.stdout
