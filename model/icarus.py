"""Icarus runs of the chip model and the reading of the figures they print."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHIP_SOURCES = [os.path.join(ROOT, "model", "reslume_chip.sv"),
                os.path.join(ROOT, "model", "reslume_model.sv"),
                os.path.join(ROOT, "rtl", "reslume_sequencer.sv")]


class IcarusError(Exception):
    pass


def compile_bench(sources, image):
    result = subprocess.run(["iverilog", "-g2012", "-o", image, *sources], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise IcarusError(f"iverilog failed ({result.returncode}):\n{result.stderr}")
    return image


def run_bench(image, plusargs=(), log=None):
    result = subprocess.run(["vvp", "-n", image, *plusargs], capture_output=True, text=True)
    if log:
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise IcarusError(f"vvp failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr}")
    if re.search(r"^\s*ERROR\b", result.stdout, re.MULTILINE):
        raise IcarusError(f"bench reported an error:\n{result.stdout[-2000:]}")
    return result.stdout


def figure(text, name, kind=float):
    """The one value printed as 'name = value'; missing, repeated or garbled raises."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise IcarusError(f"{name}: printed {len(values)} times, expected once")
    try:
        return kind(values[0])
    except ValueError:
        raise IcarusError(f"{name} = {values[0]!r} is not a number") from None
