# Reslume

Reslume is a second-order, single-bit, switched-capacitor delta-sigma modulator hard macro on IHP SG13G2. It digitises the photodiode channel of a wearable pulse-oximetry chip and aims at 76 dB peak SNDR in a 2 kHz band, sampling at 512 kHz (OSR 128) from a 1.08 to 1.32 V supply over -10 to 70 C. It draws at most 150 uW running and 200 nA powered down.

What sets Reslume apart is its low-rail common-mode plan. Every virtual ground, top plate and reset level sits at VREFN (0.30 V) and every fixed level near a rail, so the switches on those nodes keep at least 0.78 V of gate drive at 1.08 V on the slow corner at -10 C, where an sg13_lv device at mid-rail barely conducts.

## Block diagram

```
          phi1 sample / phi2 integrate       phi2 sample / phi1 integrate
VINP/VINN --[TG]--Cs1--+--[OTA1]--+--[TG]--Cs2--+--[OTA2]--+--> [double-tail comparator + SR latch] --> DOUT
                       |   Ci1    |             |   Ci2    |                 |
VREFP/VREFN --[DAC]----+          |  Cd2 --[DAC]+          |                 |
                 ^                                                           |
                 +------------------------ D --------------------------------+
CLK --> NOR with PD --> non-overlap phases (phi1, phi1d, phi2, phi2d, comparator clock)
PD  --> sequencer (kit cells) --> bias enable, phase run, integrator reset, READY
        constant-gm bias (rsil) --> OTA1 2 uA, OTA2 1 uA reference currents
```

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| CLK | input | 512 kHz sampling clock, 50 % duty |
| PD | input | Power-down, high = off, asynchronous to CLK |
| VINP, VINN | input | Differential input, common mode 0.55 V, full scale +/-0.5 V |
| VREFP, VREFN | input | DAC references, 0.80 V and 0.30 V |
| DOUT | output | Bitstream, 1 for a positive input, changes after CLK falls, read on CLK rising |
| READY | output | High once the modulator runs from reset |

The circuits are hand-written SPICE under `circuits/`, one block a file. The sequencer is SystemVerilog (`rtl/`), synthesised by Yosys to the kit's standard cells, and simulated as their transistors. The benches are ngspice decks under `benches/`.

## Results

Every figure below comes from the schematic (no block is drawn yet) and from the sign-off run of a clean clone (`.ci/run`, `signoff run signoff/reslume.toml`). The model and the logic rows are not built yet, and the whole-circuit density runs do not finish (see below). `signoff/pending` lists everything that is open.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA1 DC gain in its phi2 loop | >= 60 dB | 70.6 dB | 70.9 dB | 69.1 dB |
| OTA1 phase margin | >= 55 deg | 74.5 deg | 81.9 deg | 67.7 deg |
| OTA1 CMFB phase margin | >= 45 deg | 61.8 deg | 64.8 deg | 58.8 deg |
| OTA2 phase margin in its phi1 loop | >= 55 deg | 70.0 deg | 74.2 deg | 65.4 deg |
| OTA2 CMFB phase margin | >= 45 deg | 67.6 deg | 70.5 deg | 64.1 deg |
| Bias start-up to within 5 % | <= 5 us | 0.30 us | 0.43 us | 0.27 us |
| Power-down current (VDD, references and inputs) | <= 200 nA at ff_hot | | | 148.5 nA |
| Active power | <= 150 uW at tt | 44.5 uW | | |
| Clock generator leakage in power-down | <= 30 nA | 0.45 nA | 0.06 nA | 10.9 nA |
| Ones-density error at +/-0.5 FS, 256 cycles | <= 0.01 (tt), 0.02 | not measured | 0.0039 and 0 | not measured |
| Power-down release to READY | <= 15 us | not measured | 11.71 us | not measured |
| Ones-density error, tt mismatch samples 2 and 3 at +0.5 FS | <= 0.02 | 0 and 0 | | |
| Power-down release to READY, same two samples | <= 15 us | 11.71 us | | |

The whole-circuit density runs stop in ngspice with `timestep too small` before their 256 cycles, at the typical corner after 128.9 us (+0.5 FS) and 137.7 us (-0.5 FS), in six of the eight mismatch runs, and at ff_hot after 245.1 us and 201.2 us. Both runs at ss_cold finish. The two mismatch runs that finish count a ones density of exactly 0.75, but they also show the OTA2 virtual ground climbing to 0.45 V, over the project's own 0.35 V row. An earlier run of the whole circuit at tt and +0.5 FS, with a first-cut phase generator, reached its 256 cycles with a ones density of exactly 0.75 and READY 13.66 us after PD fell. With the kit's MOS gate-current switch off, in a diagnostic copy of the model parameters and not in sign-off, both nominal tt runs finish with a ones-density error of 0. `doc/design_notes.rst` records what was tried.

## Tools

The project needs the machine's ngspice, Yosys (with `read_slang`), Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Commands

Build the sequencer netlist and run the main job, the ones density of the whole circuit at the typical corner:

```
make density
```

Run the offset sweep, 32 fixed mismatch seeds at the typical corner for the comparator and both OTAs, outside CI (about 7 minutes on two cores). Its rows (`sweeps/mismatch.toml`) print the mean and sigma of each offset, and the target lists every sample's figure:

```
make mismatch
```

Run the tests of the measurement scripts:

```
make test
```

Run each block's shortest bench at the crossings of the specification's ranges (slow and cold, fast and hot at low supply, passives against typical transistors). CI does not run it, and `doc/crossings.rst` has the results:

```
make crossings
```

`.ci/run` builds everything, runs the tests, and runs `signoff run` on each configuration in `signoff/`.
