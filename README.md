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
CLK --> NOR with PD --> clock-enable latch --> non-overlap phases (phi1, phi1d, phi2, phi2d, comparator clock)
                                           --> sequencer clock
PD  --> sequencer (four kit flip-flops) --> bias enable, CMFB preset, phase run, integrator reset, READY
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

## Power-up

PD resets the four flip-flops of the sequencer and enables the bias as soon as it falls. Until the phases start, the OTA outputs are held on VREFP and VREFN and the CMFB capacitors take their working charge from the running bias. The sequencer clock comes through a latch that releases only while CLK is low, so PD's release never makes a clock edge. The phases start on the second CLK rising edge after the release, the integrators leave reset one period later with the CMFB holding the shorted outputs at 0.55 V, and READY rises one period after that, 7.8 us after PD falls at the slowest phase.

## Results

The figures below come from `signoff sim signoff/reslume.toml BENCH` runs of this commit's circuits, one bench at a time at each corner (the density bench with `--samples 4`, which adds the four mismatch samples at tt). Both OTAs run as their extracted layout and every other block as its schematic. The model rows come from the `model` command bench at each corner and the logic rows from the `sequencer` and `sequencer_flow` benches. The `agreement` bench runs the model beside the transistors at each corner and input. `signoff/pending` lists everything that is open. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Ones-density error at +/-0.5 FS, 256 cycles after READY | <= 0.01 (tt), 0.02 | 0 and 0.0039 | 0.0039 and 0.0039 | 0 and 0.0039 |
| Ones-density error, 4 mismatch samples at tt, both inputs | <= 0.02 | 0.0039 in all 8 | | |
| Power-down release to READY | <= 15 us | 7.80 us | 7.80 us | 7.80 us |
| OTA1 DC gain in its phi2 loop (extracted) | >= 60 dB | 70.6 dB | 70.9 dB | 69.1 dB |
| OTA1 phase margin (extracted) | >= 55 deg | 72.3 deg | 80.1 deg | 65.3 deg |
| OTA1 CMFB phase margin (extracted) | >= 45 deg | 62.9 deg | 64.7 deg | 61.1 deg |
| OTA2 phase margin in its phi1 loop (extracted) | >= 55 deg | 69.2 deg | 73.9 deg | 64.4 deg |
| OTA2 CMFB phase margin (extracted) | >= 45 deg | 63.6 deg | 65.7 deg | 60.9 deg |
| Bias start-up to within 5 % | <= 5 us | 0.30 us | 0.43 us | 0.27 us |
| Power-down current (VDD, references and inputs) | <= 200 nA at ff_hot | | | 128.9 nA |
| Active power | <= 150 uW at tt | 48.3 uW | | |
| Peak SNDR in 2 kHz, model | >= 76 dB | 81.4 dB | 81.3 dB | 81.0 dB |
| SFDR at the peak, model (stretch 85 dB) | | 93.1 dB | 91.9 dB | 91.6 dB |
| Sequencer bench failures and unknown outputs in reset | 0 | 0 and 0 | | |
| Sequencer route violations, setup and hold slack (ORFS, slow and fast, 5 % derate) | 0, >= 0, >= 0 | 0, 14.75 ns, 0.257 ns | | |

The project's own rows, for the cases found in the design reviews:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA2 virtual-ground common mode, highest at a phase end | <= 0.35 V | 0.339 and 0.341 V | 0.326 and 0.328 V | 0.351 and 0.355 V (missed) |
| OTA2 virtual-ground common mode, lowest at a phase end | >= 0.25 V | 0.291 V | 0.293 V | 0.287 V |
| OTA1 and OTA2 output common mode in the last period of reset, from 0.55 V | <= 30 mV | 8 mV | 6 mV | 11 mV |
| Power-up steps out of place, PD released while CLK is high | 0 | 0 | 0 | 0 |
| Power-up steps out of place, PD released 5 ns before a CLK rising edge | 0 | 0 | 0 | 0 |
| READY falling after PD rises, 1 us pulse | <= 50 ns | 1.4 ns | 2.1 ns | 1.0 ns |
| End of a 1 us PD pulse to READY | <= 15 us | 5.87 us | 5.87 us | 5.87 us |
| Start of a 10 us VDD ramp with PD low to READY | <= 25 us | 7.8 us | 9.8 us | 7.8 us |
| OTA1 output common mode after that power-on | 0.5 to 0.6 V | 0.538 V | 0.548 V | 0.547 V |
| Power-down current from VREFP and VREFN | <= 20 nA at ff_hot | | | 11.4 nA |
| DOUT in power-down | <= 0.1 V at ff_hot | | | 1.2 uV |
| Clock generator leakage in power-down | <= 30 nA | 0.54 nA | 0.08 nA | 12.7 nA |
| Clock-generator PD releases with a sequencer edge of their own | 0 | 0 | 0 | 0 |

The OTA2 virtual-ground common mode climbed to 0.355 V at ff_hot with the first drawn OTA, whose two halves coupled unequally to the tail, the CMFB nodes and phi1. With the routing channels ordered as mirror images (`doc/design_notes.rst`), the density bench at ff_hot (`signoff sim signoff/reslume.toml density --corner ff_hot`) gives 0.337 V at +0.5 FS and 0.338 V at -0.5 FS, and the row is met there; the other corners are in CI's run.

The drawn OTA1 with its CMFB has its own configuration, `signoff/ota1.toml`, with zero DRC errors, an LVS match, the three locked loop rows on the extracted cell at every corner and two own rule checks. Its run of this commit (`signoff run signoff/ota1.toml`) ended in SIGNOFF PASS, with 70.6, 70.9 and 69.1 dB, 72.3, 80.1 and 65.3 deg, and 62.9, 64.7 and 61.1 deg at tt, ss_cold and ff_hot, the same figures as in the table above.

![OTA1 layout](doc/reslume_ota_layout.png)

## Tools

The project needs the machine's ngspice, Yosys (with `read_slang`), Icarus Verilog, KLayout's Python module (`$PYTHON_EXE`), Magic and Netgen through `signoff`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Commands

Build the sequencer netlist and the OTA1 layout (`make`), and run the main job, the ones density of the whole circuit at the typical corner:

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

Draw OTA1 and plot it (`doc/reslume_ota_layout.png`):

```
make layout layout-plot
```

`.ci/run` builds everything, runs the tests, and runs `signoff run` on each configuration in `signoff/`.
