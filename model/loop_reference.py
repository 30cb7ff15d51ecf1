"""Ideal difference-equation run of the Reslume loop, in the circuit's phase order."""

import numpy as np


def run_loop(vin, a1=0.5, a2=0.25, b2=0.125, vref=0.5):
    """Bits decided in each cycle from the reset release, for one vin a cycle.

    The comparator output is 0 through the reset, so the first phi1 after it
    integrates the Cd2 DAC with D = 0.
    """
    v1 = 0.0
    v2 = 0.0
    bit = 0
    bits = np.empty(len(vin), dtype=np.int8)

    for cycle, sample in enumerate(vin):
        # phi1: Cs1 samples, Int2 takes Cs2's charge and its DAC
        v2 = v2 + a2 * v1 - b2 * (vref if bit else -vref)

        # phi2: comparator decides, Int1 integrates, Cs2 follows OTA1
        bit = 1 if v2 > 0.0 else 0
        v1 = v1 + a1 * (sample - (vref if bit else -vref))
        bits[cycle] = bit

    return bits


def sine(amplitude, tone_cycles, record, settle, offset=0.0):
    """The testbench's input: cycle n carries sin(2 pi k (n - settle) / N)."""
    cycles = np.arange(settle + record)
    return offset + amplitude * np.sin(2.0 * np.pi * tone_cycles * (cycles - settle) / record)
