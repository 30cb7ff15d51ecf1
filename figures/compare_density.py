"""Compares two density runs decision by decision: a run at a looser solver setting against the same run
at the sign-off settings.

Each run folder holds the decision table (decisions.txt) and the printed
figures (figures.txt) that benches/density_bench.py writes. The comparison
prints the first decision whose DOUT differs, the reference's second-integrator
output there, both residue-corrected counts, the rms and peak differences of
both integrators before that decision, and the wake and common-mode
differences. It then judges the candidate by the adoption rule of a solver
setting (doc/design_notes.rst, Simulation budgets), and exits 0 when the rule
holds, 1 when it does not, and 2 when an input is missing or garbled.
"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from figures.density_figures import read_decisions
from figures.waveforms import WaveformError

# the common-mode figures that the density bench prints, in V
COMMON_MODES = ["o1_cm_at_release", "o2_cm_at_release", "o1_cm_reset_error", "o2_cm_reset_error", "o1_cm_at_ready",
                "vg2_cm_max", "vg2_cm_min"]
# the adoption rule: against the same run at the sign-off settings
RESIDUE_LIMIT = 0.05            # residue-corrected count
WAKE_LIMIT_NS = 10.0
COMMON_MODE_LIMIT_MV = 2.0
# before the first differing decision
INT1_PEAK_LIMIT_MV = 0.5        # at every phase end
INT2_RMS_LIMIT_MV = 4.0         # 3 % of the 125 mV that one decision moves the second integrator
INT2_PEAK_LIMIT_MV = 8.0        # and the reference within this of the threshold at the first differing decision


class CompareError(Exception):
    pass


def read_figures(path):
    """The 'name = value' lines of a run's figures."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not equals or not name.strip() or not math.isfinite(figure):
            raise CompareError(f"{path}:{number} is not 'name = number': {line!r}")
        figures[name.strip()] = figure
    if not figures:
        raise CompareError(f"{path} holds no figures")
    return figures


def read_run(folder):
    try:
        decisions = read_decisions(os.path.join(folder, "decisions.txt"))
    except WaveformError as error:
        raise CompareError(str(error)) from None
    figures = read_figures(os.path.join(folder, "figures.txt"))
    missing = [name for name in ["residue_count", "wake_us", *COMMON_MODES] if name not in figures]
    if missing:
        raise CompareError(f"{folder}: the figures lack {', '.join(missing)}")
    return decisions, figures


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values)) if values else 0.0


def compare(reference, candidate):
    """The comparison's figures, differences in mV and ns, and the list of the rule's limits that were broken."""
    (ref_rows, ref_figures), (new_rows, new_figures) = reference, candidate
    count = len(ref_rows["decision"])
    if len(new_rows["decision"]) != count or count == 0:
        raise CompareError(f"the runs hold {count} and {len(new_rows['decision'])} decisions, not one equal number")
    differing = [k for k in range(count) if ref_rows["dout"][k] != new_rows["dout"][k]]
    first = differing[0] if differing else count

    def differences(name, stop):
        return [(new_rows[name][k] - ref_rows[name][k]) * 1e3 for k in range(stop)]

    # the first integrator at every phase end before the first differing decision takes effect: the
    # decision instants up to and with it, the ends of phi2 before it; the second at the decisions before it
    int1 = differences("int1_v", min(first + 1, count)) + differences("int1_end_v", first)
    int2 = differences("int2_v", first)
    result = {
        "decisions": count,
        "differing_decisions": len(differing),
        "first_differing_decision": first if differing else None,
        "reference_int2_at_first_mv": ref_rows["int2_v"][first] * 1e3 if differing else None,
        "candidate_int2_at_first_mv": new_rows["int2_v"][first] * 1e3 if differing else None,
        "reference_residue_count": ref_figures["residue_count"],
        "candidate_residue_count": new_figures["residue_count"],
        "residue_count_difference": new_figures["residue_count"] - ref_figures["residue_count"],
        "int1_rms_difference_mv": rms(int1),
        "int1_peak_difference_mv": max((abs(value) for value in int1), default=0.0),
        "int2_rms_difference_mv": rms(int2),
        "int2_peak_difference_mv": max((abs(value) for value in int2), default=0.0),
        "wake_difference_ns": (new_figures["wake_us"] - ref_figures["wake_us"]) * 1e3,
    }
    for name in COMMON_MODES:
        result[f"{name}_difference_mv"] = (new_figures[name] - ref_figures[name]) * 1e3
    result["common_mode_peak_difference_mv"] = max(abs(result[f"{name}_difference_mv"]) for name in COMMON_MODES)

    # each limit of the rule: the figure's size, its limit, and what a miss says
    limits = [
        (abs(result["residue_count_difference"]), RESIDUE_LIMIT, "residue-corrected count moved by {:.4f}"),
        (abs(result["wake_difference_ns"]), WAKE_LIMIT_NS, "wake moved by {:.3f} ns"),
        (result["common_mode_peak_difference_mv"], COMMON_MODE_LIMIT_MV, "a common mode moved by {:.3f} mV"),
        (result["int1_peak_difference_mv"], INT1_PEAK_LIMIT_MV,
         "the first integrator moved by {:.3f} mV before the first differing decision"),
        (result["int2_rms_difference_mv"], INT2_RMS_LIMIT_MV,
         "the second integrator moved by {:.3f} mV rms before the first differing decision"),
        (result["int2_peak_difference_mv"], INT2_PEAK_LIMIT_MV,
         "the second integrator moved by {:.3f} mV peak before the first differing decision"),
    ]
    if differing:
        limits.append((abs(result["reference_int2_at_first_mv"]), INT2_PEAK_LIMIT_MV,
                       f"decision {first} moved where the reference's second integrator lay {{:.3f}} mV from "
                       "the threshold"))
    broken = [f"{words.format(size)}, more than {limit:g}" for size, limit, words in limits if size > limit]
    return result, broken


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="run folder at the sign-off settings")
    parser.add_argument("candidate", help="run folder of the same run at the setting judged")
    args = parser.parse_args(argv)
    try:
        result, broken = compare(read_run(args.reference), read_run(args.candidate))
    except CompareError as error:
        print(f"compare_density: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        if value is None:
            print(f"{name} = none")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    if broken:
        print("rule: fails; " + "; ".join(broken))
        return 1
    print("rule: holds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
