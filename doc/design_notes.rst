Design notes
============

Each entry records a design failure met while building Reslume, with its cause and the fix. Figures name the run that gave them and come from the schematic unless they say otherwise.

Simulation budgets
------------------

The whole circuit holds 385 MOS devices: the sequencer's kit cells 192, the clock generator 42, the two OTAs 25 each, the second integrator 34, the first 28, the comparator 26 and the bias 13.

The CPU time of one density run at tt was measured on part of the run, since no full run finishes yet (see below). With a 25 ns maximum step the deck took 120 CPU-s for its first 62 us, of which 15 us are the wake from power-down. At that rate the 517 us run needs about 17 CPU-min, over the budget of 12. The two diagnostic runs with gate current switched off that finished took 1108 and 1118 CPU-s (18.5 CPU-min). With an earlier phase generator and the same step the run took about 450 time points a cycle, most of them within 50 ns after each clock edge, and a 100 ns maximum step saved little (139 CPU-s for the first 60 us). The budget stays open.

The power-down current at ff_hot is 148.5 nA (power bench, sign-off run of a clean clone, schematic), against 200 nA and the plan's 120 nA. Of this 138.6 nA is drawn from VDD and 9.9 nA from the references. The active power at tt is 44.5 uW.

Whole circuit
-------------

Bench decks ran their transient twice
   ngspice in batch mode runs the netlist's analysis again after a ``.control`` block that has its own ``run``. Every bench deck now ends its control block with ``quit``, which halves the CPU time of each bench.

Whole-circuit operating point did not converge
   The density deck stopped at its first step because the DC solution of the whole circuit, with its floating switch and capacitor nodes, did not converge. The whole-circuit decks now ramp the supply, references and inputs up in 0.5 us with PD high and start the transient with ``uic``. The modulator therefore starts from a powered-down state, as it does on the chip.

Whole-circuit runs stop with timestep too small (open)
   The whole-circuit transients stop with ``timestep too small`` at points that differ with the input and the mismatch sample, from 0.1 us to 224 us. Each failing run fails again at the same time when it is repeated, so the results are reproducible. In the sign-off run of the clean clone every density run at tt stopped, the nominal ones at 128.9 us (+0.5 FS) and 137.7 us (-0.5 FS). One earlier run at tt with +0.5 FS and a first-cut phase generator reached its 256 cycles and gave a ones density of exactly 0.75 (wake 13.66 us), so the loop itself works.

   ngspice names node VREFP every time. With VREFP split into four nets behind 1 ohm resistors, and with every block but the sequencer removed, it still names the bench's VREFP node, which then hangs only on a 50 ohm resistor. The name therefore does not point at the cause. A dump of every node before one failure showed the circuit at rest. In a diagnostic copy with only the sequencer's kit cells the failure came during the supply ramp at 0.15 us. We take this as a device evaluation that goes bad at some state, so that no step size converges. A diagnostic copy of the kit's MOS parameters with the gate-current switch off (``swigate = 0``) let that case and both nominal tt density runs finish: ones densities of exactly 0.75 and 0.25 (error 0), READY 11.71 us after PD, 1108 and 1118 CPU-s. Switching off GIDL, impact ionisation or the full junction model did not change the failing case. So the failures come with the PSP gate-current model, though it is not yet known at which device or bias. The sign-off runs keep the kit's models unchanged, since gate current is real leakage in the power-down figures.

   These changes each failed or only moved the failure: a 100 Tohm shunt on every node, a larger gmin, more Newton iterations, tighter pivot tolerances, trapezoidal integration, DC references, an ideal capacitor in place of the MIM decoupling, 50 fF of pin wiring on CLK and PD, a smooth clock without breakpoints, the KLU solver, current tolerances of 100 pA and 1 nA, a looser and a tighter reltol, and plain resistors in place of every rsil. A maximum step of 25 ns let more 60 us runs through than 10, 50 or 100 ns, so the density deck uses it. The density rows stand in the pending list until the cause is found.

OTA2 virtual ground climbs (open)
   With Cd2 split into units resting on VREFP and VREFN, the DAC step carries no common mode. Yet in the two tt mismatch runs that finish (+0.5 FS, samples 2 and 3) the OTA2 virtual-ground common mode rises from 0.31 V after reset to 0.45 V and 0.44 V over the 256 cycles, past the project's own 0.35 V row. The diagnostic runs with gate current switched off show the same climb (0.445 V and 0.444 V at tt), so gate current is not the cause. The charge injected by the NMOS top-plate switches of Int2 is a candidate that has not been checked. The row ``ota2_vg_cm_high`` stays pending.

Bottom-plate phases raced the comparator
   The first phase generator put phi2d only a few gate delays after phi2, so the comparator's latch could still change while the first integrator's DAC switches were closed. For a moment the PMOS switch to VREFP and the NMOS switch to VREFN on one bottom plate are then both on. The comparator now evaluates from the CLK falling edge, and phi2d follows through two RC stages, so D is settled before any DAC switch closes.

Bias generator
--------------

Resistor-side NMOS was the only off device
   Pulling the PMOS mirror gate to VDD in power-down left the NMOS on the rsil side as the only off device between the rails. A PMOS header of L = 0.5 um now cuts the whole core from VDD.

Cut on the wrong side starved the core
   A PMOS switch in the drain of that NMOS had almost no gate drive at ss_cold, and ib1 fell to 0.51 uA. The cut moved to the VDD side.

Start-up recharger leaked
   Powering the start-up recharger from the header node opened a leakage path of 11.9 nA at ff_hot. It is now powered from VDD (5.9 nA for the whole block in the bias_startup bench).

Kick node lifted above the supply
   On power-down entry the start-up capacitor lifted its node to 1.85 V at ff_hot. A slow 0.15/2 um PMOS in the enable inverter now limits it to 1.42 V.

OTA and CMFB
------------

Output common mode was open loop in reset
   With the CMFB control node forced in reset, the output common mode had no feedback and railed, leaving Ci1 charged wrongly. The second stage is now diode-connected in reset. The output common mode is 0.36 to 0.46 V in reset and reaches 0.55 V about five cycles after reset falls.

Triode nulling resistor
   A triode NMOS as the Miller nulling resistor varied about 3x with supply and threshold, which gave a flat loop gain and a 17 MHz crossover at ss_cold. It is now a 25 kohm rsil.

Replica mismatch moved the output common mode
   The output common mode was up to 86 mV low at ff_hot, because the load and replica NMOS had different finger widths. The loads, md and mc now use identical 0.3 um fingers.

DC gain at ff_hot
   The DC gain was 56 dB at ff_hot, with the first-stage node at 0.24 V and the loads near triode. A denser and longer second-stage NMOS (3/3 um) fixed it.

Flicker noise
   The flicker coefficient was 7.8e-11 V^2 with a small input pair. An 80 um^2 pair with 8 um loads lowered it, which cost common-mode phase margin (44.5 deg), restored by doubling md and mc for 1 uA more.

Miller capacitor length
   The Miller capacitor was first entered as 0.25 pF, giving an 11 MHz crossover. Its length is now 202.8 um (2.5 pF).

Loop bench latched at ss_cold
   The loop bench's operating point latched with the outputs at VSS at ss_cold. A 50 mV clamp on the CMFB DC source and ``.nodeset`` lines fixed it.

Loop bench DC paths
   The 1 Tohm paths planned for the loop benches move the virtual grounds by volts, because the gate tunnelling current of the input pair is 40 pA at tt and 160 pA at ff_hot. The benches set DC through 1e12 H chokes instead, which are open above 1 Hz. The CMFB control node gets its DC from a bench source that follows the output common mode, as the switching sample capacitors would.

Comparator
----------

Stored bit loaded the latch inputs
   In the SR latch the PMOS gated by the comparator outputs sat at the output end of their stacks, so their gate load depended on the stored bit. That gave about 0.9 mV of systematic offset, and a -1 mV input decided 1. Those PMOS now sit at the VDD end, and the two NOR PMOS are the same size.

Starved first-stage tail
   A narrow, current-limited first-stage tail made decisions near the threshold move by about 1 mV. The tail is a 1.5 um minimum-length device.

Offset from the latch
   With minimum-size latch, reset and precharge devices the offset sigma was 5.4 mV, because the first stage gains only 6 to 8. Long-channel latch, reset and precharge devices and a 16 um^2 input pair bring it to about 1.8 mV (ten seeds at tt, outside sign-off).

Gate leakage in clear
   The comparator drew 23 nA in clear at ff_hot, mostly gate tunnelling of the reset NMOS whose gates sit at VDD in power-down. Reset NMOS of 2/0.5 um bring it to 15 nA.

Offset defeated the 1 mV test
   The +/-1 mV decision checks failed whenever the mismatch offset passed 1 mV. The comparator bench now ramps the input to find the offset and tests +/-1 mV about it.

Clock generator
---------------

Off PMOS leakage in the stacks
   The off PMOS in the NOR stacks leaked about 1.8 nA each at ff_hot. PMOS that are off in power-down use L = 0.2 um, and the block leakage fell from 14.4 to 10.9 nA.

Sequencer
---------

Synthesis with the buffer excluded
   Excluding sg13g2_buf_1 from synthesis made abc fail. It is allowed again and is not used.

Outputs seen as undriven
   Yosys ``check -assert`` saw the outputs as undriven until the Liberty file was read with ``read_liberty -lib`` first.
