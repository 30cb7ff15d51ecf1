"""Block benches at this corner, then the real-number model's amplitude sweep."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import model_parameters, model_run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not args.workdir or not header or not netlist:
        print("model bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST are needed", file=sys.stderr)
        return 1

    try:
        # three decks at a time: the comparator's beside the two loop decks, then the rest
        values = model_parameters.measure(header, netlist, os.path.join(args.workdir, "blocks"), workers=3)
        path = os.path.join(args.workdir, "model_params.txt")
        model_parameters.write_parameters(path, values, os.environ.get("SIGNOFF_CORNER", "unnamed"))
        # five tones at a time: the ten coarse levels in two rounds, the four fine ones in one
        figures = model_run.sndr_sweep(path, os.path.join(args.workdir, "model"), seed=1, processes=5)
    except (model_run.ModelError, model_parameters.MeasurementError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for name in model_run.NAMES:
        print(f"{name} = {values[name]:.6g}")
    for amplitude, sndr in zip(figures["amplitudes_dbfs"], figures["sndr_db"]):
        print(f"sndr at {amplitude:.1f} dBFS: {sndr:.2f} dB")
    print(f"peak_amplitude_dbfs = {figures['peak_amplitude_dbfs']:.2f}")
    print(f"peak_sndr_db = {figures['peak_sndr_db']:.2f}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
