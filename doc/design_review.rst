Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and with difference-equation runs of the loop. A second reading of the plan and the specification added cases R2-1 to R2-4, which were then checked against the circuits. The first whole circuit was reviewed from its netlists, benches and waveforms, which gave RV-1 to RV-7, and the signed-off circuit with the plan for a chopped OTA1 and drawn blocks gave RV-8 to RV-22, and the record of the solver attempts gave RV-23 to RV-30. The table keeps the failing case, its severity, the fix and the run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Power-down at ff_hot with the bench clock running. Kit flip-flops, clocked synchroniser flops, crowbar current in the CLK input gate and an unswitched clock generator add up to 300 to 400 nA against 200 nA.
     - serious
     - CLK enters a NOR gate with PD, the sequencer has four flip-flops reset by PD, every analog branch is cut from VDD by a PMOS of L >= 0.5 um or has its mirror gate pulled off, and every phase line is driven to its off level in power-down.
     - ``pd_current`` row (power bench at ff_hot, clock running, entered from a running modulator)
   * - DR-2
     - Power-down current read before any comparator decision. A latch left at mid-rail by the operating point draws 50 to 200 uA.
     - serious
     - The SR output latch is forced to 0 by the integrator reset, which is high in power-down. The power bench enters power-down from a running modulator.
     - ``pd_current`` row, and the own row ``dout_in_pd`` (DOUT under 0.1 V in power-down at ff_hot)
   * - DR-3
     - A PD pulse of 1 us between two CLK rising edges is not seen by a synchroniser, so READY stays high over wrong bits.
     - serious
     - PD resets the sequencer asynchronously. READY falls with PD and the whole sequence restarts.
     - Own rows ``ready_fall_at_pd`` and ``wake_after_pulse`` (restart bench, a 1 us PD pulse after READY, every corner); the sequencer bench's 1 us PD pulse case (``sequencer_bench_failures``)
   * - DR-4
     - After a long power-down the SC CMFB capacitors drift, and OTA1's output common mode is 0.13 to 0.17 V off at READY.
     - minor
     - After PD falls and until the phases start, the CMFB sample and hold capacitors are preset to their working charge with the bias running (RV-5).
     - ``ones_error`` rows at every corner; own rows ``ota1_cm_in_reset`` and ``ota2_cm_in_reset``; the density bench prints ``o1_cm_at_ready``
   * - DR-5
     - Loop benches held in phase 2 have no DC path at the virtual grounds or the CMFB control node, and a resistor across Ci1 puts the virtual ground at 0.55 V, where the PMOS pair has no headroom.
     - serious
     - DC is set from bench sources at the working levels through 1e12 H chokes, since gate tunnelling through 1 Tohm would move the virtual grounds by volts, and the bench checks the operating point before it measures.
     - ``ota1_loop`` and ``ota2_loop`` benches (they print ``vg_cm`` and ``out_cm``)
   * - DR-6
     - The second integrator samples OTA1 while it integrates, so with a single capacitor in Int2 the NTF is not (1-z^-1)^2.
     - minor
     - Int2 has its own DAC capacitor, Cs2/Cd2/Ci2 = 0.4/0.2/1.6 pF, so b2 = a1 a2.
     - ``ones_error`` rows; the ``model_peak_sndr`` row, and the model's test against an ideal difference-equation loop (``tests/test_model.py``)
   * - DR-7
     - About 800 devices and 600 time points per cycle give 19 to 32 minutes per 256-cycle input, past the bench and CI time limits.
     - serious
     - At most 500 devices, single RC delays, at most four flip-flops, one run for each input, four mismatch samples and no planted fault on a whole-circuit row.
     - CPU time of the density bench at tt, in the design notes; CI wall time
   * - DR-8
     - The quantization noise at -6 dBFS is 1.2e-10 V^2 in a difference-equation run, so the peak SNDR is about 81 dB, not 82 dB.
     - minor
     - The plan expects about 81 dB. The 76 dB row keeps its margin and the 82 dB stretch row is printed as it falls.
     - ``model_peak_sndr`` row (met at every corner); the stretch row ``model_peak_sndr_stretch`` is missed and stays in ``signoff/pending`` after three recorded attempts
   * - R2-1
     - In phi1 each Cd2 bottom plate steps from VREFN to VREFP or stays, a mean step of +0.25 V, so every cycle pumps 50 fC of common-mode charge into each OTA2 virtual ground. The CMFB fixes only the output, and the virtual ground climbs toward 0.5 V, where the NMOS switches and the PMOS pair lose their headroom at ss_cold.
     - serious
     - Each Cd2 is two 100 fF units. In phi2 unit a rests on VREFP and unit b on VREFN. In phi1 the decision moves one unit on each side to the other reference, so the differential charge is unchanged and the common-mode step is zero.
     - Own rows ``ota2_vg_cm_high`` and ``ota2_vg_cm_low`` (density bench, every corner, both inputs)
   * - R2-2
     - Presetting the CMFB hold capacitors from VREFP and VREFN in power-down ties the OTA outputs to the references, and the off second-stage NMOS is then the only device between a reference and VSS. The row read only VDD.
     - serious
     - ``pd_current_na`` is the current into VDD plus the magnitudes of the currents into VREFP, VREFN, VINP and VINN. The OTA outputs are tied to the references only in the preset after PD falls, with the bias running, and every preset switch is open in power-down.
     - ``pd_current`` row, and the own row ``pd_reference_current`` (at most 20 nA from the references at ff_hot)
   * - R2-3
     - Clamps that pull active-low phase lines to VDD in power-down back-feed a switched-off clock rail through the drivers, and a stopped non-overlap generator fights the clamp on one line.
     - serious
     - The clock generator forces every phase line to its off level from its own gates on VDD, with no clamp and no switched rail.
     - ``pd_current`` row, and the own row ``clkgen_pd_leak`` (at most 30 nA, every corner)
   * - R2-4
     - Both loop benches were planned in phi2, but OTA2 integrates in phi1, where its feedback factor is lower and its load higher. A bench in phi2 shows about 1.5 times the margin ratio of the integrating phase.
     - serious
     - ``ota2_loop`` is held in phi1, with Cs2 and Cd2 on the virtual ground and the comparator as load. ``ota1_loop`` stays in phi2.
     - ``ota2_phase_margin`` and ``ota2_cm_phase_margin`` rows
   * - RV-1
     - Whole-circuit transients stopped with timestep too small 2 to 3 ns into a CLK edge, at about one stop per 100 us at tt, in 10 of 14 density runs.
     - serious
     - Every 5 ns bench edge (CLK, PD) is a linear PWL ramp with a breakpoint every 0.5 ns, repeated each period. Source impedance, pin wiring and edge time are unchanged.
     - Every density, power and restart run reaches its end; a stop is an error of its row
   * - RV-2
     - The OTA2 virtual-ground common mode climbed to 0.44 V at tt, because the outputs sat at 0.36 to 0.46 V in reset with the second stage diode-connected, and only the moving Cd2 unit pulled the common mode back in phi1.
     - serious
     - The CMFB holds the shorted outputs at 0.55 V in reset, and each Cd2 unit sits on a reference in both phases.
     - Own rows ``ota2_vg_cm_high`` and ``ota2_vg_cm_low`` (read at the end of both phases), met at every corner with the drawn OTA after its routing channels were mirrored
   * - RV-3
     - The loop benches copied the integrator devices by hand and had drifted from the circuits.
     - minor
     - The loop benches instantiate ``reslume_int1`` and ``reslume_int2`` with static phase levels and break the loop between the virtual-ground port and the OTA input.
     - ``ota1_loop`` and ``ota2_loop`` rows
   * - RV-4
     - One density run took 18.5 CPU-min at tt against 12, and CI took 46 minutes.
     - serious
     - The sequencer has four flip-flops, and the CPU time is measured again with the ramped edges.
     - CPU time of the density bench at tt, in the design notes; pending row ``density_cpu_budget`` while it misses
   * - RV-5
     - A CMFB preset while the integrators are in reset senses nothing, so the outputs sit at their open-loop level, and a preset made in power-down uses a bias that is off.
     - serious
     - From PD falling until the phases start, the OTA outputs are held on VREFP and VREFN with the second stage off, the control node on nb and the sample capacitors on VREFP, VREFN and nb, so both capacitor pairs take their working charge from the running bias. Then, for one period with the phases running, the outputs and the first-stage outputs are shorted while the CMFB sets the common mode.
     - Own rows ``ota1_cm_in_reset`` and ``ota2_cm_in_reset`` (0.55 V within 30 mV at the phase ends of the last period before the reset release, every corner)
   * - RV-6
     - The plan's CPU arithmetic gave 8 CPU-min where 500 devices give 12.8.
     - serious
     - Budget restated as 12 CPU-min per input; the sequencer is cut to four flip-flops first.
     - As RV-4
   * - RV-7
     - With PD released while CLK was high, the clock gate made a sequencer edge at the release itself, and the count depended on picoseconds.
     - serious
     - A latch that PD sets off and that releases only while CLK is low gates the sequencer clock, which is buffered into the flip-flops. The first edge after PD falls is the next CLK rising edge.
     - Own rows ``sequence_skips`` (density bench, PD released while CLK is high) and ``sequence_skips_edge`` (restart bench, PD released just before a CLK rising edge); ``clkgen`` bench
   * - RV-8
     - With PD low while VDD ramps, the sequencer's flip-flops start in whatever state the ramp leaves, since the kit cells have no power-on state. The restart bench showed READY 7.8 us after the start of a 10 us ramp only because the simulator's zero start cleared the chain.
     - serious
     - PD must be high while VDD ramps up, which the README and the datasheet say. The restart bench ramps VDD with PD following it, releases PD 0.78 us after the ramp, and then pulses PD for 1 us.
     - Own rows ``power_on_ready_held`` (READY under 0.1 V through the ramp and until the release), ``power_on_wake``, ``power_on_sequence_skips`` and ``power_on_cm_at_ready`` (restart bench, every corner)
   * - RV-9
     - The power bench stopped 0.14 us into its supply ramp at ss_cold, where no row ran it, so active power was known at one corner only.
     - minor
     - The power bench runs at every corner. The stop did not come back in any run of the present circuit, at ss_cold with the drawn or the schematic OTAs, so nothing was changed for it, and a stop now voids the row below.
     - Own row ``active_power_corners`` (at most 150 uW, every corner)
   * - RV-10
     - ``make datasheet`` failed on a new machine because nothing installed matplotlib.
     - minor
     - ``.ci/run`` installs matplotlib with the other Python packages.
     - The install line in ``.ci/run``, and ``tests/test_datasheet_plots.py``, which draws the wake plot from a synthetic table in ``make test``; ``make datasheet`` itself was not run on a clean clone, since it simulates thirteen whole-circuit cases
   * - RV-11
     - This table called the OTA2 virtual-ground row pending, named renamed rows and called the model and the sequencer bench pending.
     - minor
     - Every row was read against ``signoff/pending`` and the configurations and brought up to date.
     - This table
   * - RV-12
     - CI took 90 to 115 minutes on eight cores, with 530 accepted and 21 % rejected points a cycle, 82 % of them just after the CLK edges, device evaluation at 85 % of the time, and six whole-circuit cases simulated twice.
     - serious
     - The density bench runs the model beside the transistors in its nominal runs, so each case is simulated once; the short configurations run side by side before the whole circuit and the tests beside both; OTA1's extraction runs with its parallel fingers merged (485 simulated MOS to 385, about a third less CPU a density run); the mismatch-sample runs co-simulate the sequencer's flip-flops (257 MOS) and run their counted cycles at trtol 50; the model bench runs three decks and five tones at a time; the corner runs pause after READY and run their counted cycles at trtol 100, adopted on the decisions and the charge (RV-23). The clean-clone CI of 4662316 took 40 min 13 s and 17,172 CPU-s, under the 50-minute bar; a whole-circuit run still costs more than 12 CPU-min, so CI needs eight cores (RV-27).
     - Clean-clone CI time in the README; attempts with their CPU time in the design notes; pending row ``density_cpu_budget`` while it misses
   * - RV-13
     - The circuit faults patch schematics, which a drawn int1 or clock generator would no longer simulate, so they would be reported as not caught.
     - serious
     - A fault on a drawn block patches its schematic and its layout script alike.
     - Not built yet: int1 and the clock generator are not drawn, so the three circuit faults still patch schematics that the benches simulate
   * - RV-14
     - The choppers, their phases and the other drawn blocks would bring about 595 simulated MOS and 36 CPU-min a run.
     - serious
     - The simulated netlist is budgeted at 480 MOS and counted with each change; the density bench prints ``simulated_mos``.
     - Not built yet for the chopper and the drawn blocks; OTA1's extraction is simulated with its parallel fingers merged (80 MOS a copy to 30), and today's count (385) is in the design notes
   * - RV-15
     - Switching nets on shared buses beside the virtual-ground pairs would couple unequally into the two halves.
     - serious
     - Each pair runs between VSS shields, mirrored, with no switching net in its channel; the macro's rows check it.
     - Not built yet: the macro is not drawn
   * - RV-16
     - The output chopper sized by its pole alone would drop 0.4 V in a DAC step and push the first stage out of saturation.
     - minor
     - 3 uA times the switch resistance stays under 0.1 V.
     - Not built yet: OTA1 is not chopped
   * - RV-17
     - The model would chop all of OTA1's flicker, though the second stage lies outside the choppers.
     - minor
     - The parameter bench splits the flicker into a chopped and an unchopped part.
     - Not built yet: OTA1 is not chopped
   * - RV-18
     - With the agreement bench removed, no bench printed ``agreement.density_difference`` and the met agreement row would fail.
     - serious
     - The row reads ``density.density_difference``, which the density bench prints in its nominal runs.
     - ``model_agreement`` row, and ``signoff lock`` in CI
   * - RV-19
     - In a mismatch-sample run the model's block benches would draw a mismatch of their own, and the model's comparator ramp of +/-2 mV finds no threshold for about 28 % of draws.
     - serious
     - The density bench runs the block benches and the model only in nominal runs (signoff sets ``SIGNOFF_SEED`` only in a sample run). The model's comparator ramp covers +/-8 mV.
     - ``ones_error_mismatch`` runs of the density bench; ``tests/test_density_bench.py`` checks that a sample run skips the model
   * - RV-20
     - Co-simulated flip-flops in the corner runs would take the wake and sequence rows from RTL.
     - serious
     - Only the density bench's eight mismatch-sample runs, which feed only ``ones_error_mismatch``, co-simulate the four flip-flops, as the RTL's register in XSPICE event models (``rtl/sequencer_register.spice``), with ``set xtrtol=7`` so that ngspice does not lower trtol to 1; the sequencer's gates stay transistors. Every corner run of the density bench, power, restart and clkgen keep the transistor sequencer: 385 simulated MOS there, 257 in a sample run.
     - ``wake_time`` and ``sequence_skips`` rows at every corner; ``tests/test_density_bench.py`` checks that a nominal run simulates signoff's cells as they are, and runs the register in ngspice
   * - RV-21
     - A tolerance accepted on the nominal runs alone would also drive the sample runs unseen.
     - serious
     - A setting is adopted only when every run that uses it holds against the same run at the sign-off settings, judged by the rule of RV-23, in all the density runs it reaches, and in power, restart and clkgen where it reaches them. Adopted: trtol 50 after READY in the eight co-simulated sample runs (all eight held, first under the count rule and again under RV-23) and trtol 100 after READY in the six corner runs (all six held; with KLU one of them flipped DOUT inside phi1 and failed). Power, restart and clkgen keep the sign-off settings.
     - Attempt record and the comparison of the density runs in the design notes (Simulation budgets)
   * - RV-22
     - One PD waveform cannot serve the four decks that share the clock.
     - minor
     - ``benches/clock_pins.inc`` holds CLK and the PD pin network, ``benches/reslume_pins.inc`` the supplies, references, inputs and output loads; each deck keeps its own PD breakpoints.
     - The density, power, restart and clkgen runs at every corner; the density deck's table is byte-identical before and after the change (a 20 us run at tt)
   * - RV-23
     - The rule for a solver setting demanded equal ones counts. At exactly +/-0.5 FS the ideal loop runs an eight-cycle pattern with the second integrator on the comparator's threshold once a pattern, so a few decisions of each transistor run lie within millivolts of it, and trtol 12 after READY moved the tt -0.5 FS count with every common-mode figure within 0.011 mV. The rule judged chaos, not accuracy.
     - serious
     - A setting is judged on the decisions and the charge, against the same run at the sign-off settings: no stop, the residue-corrected count (ones count plus the first integrator's change over the window in its steps per decision) within 0.05, the wake within 10 ns, every common-mode figure within 2 mV, and before the first differing decision the first integrator within 0.5 mV and the second within 4 mV rms and 8 mV peak (RV-30).
     - The density bench prints ``residue_count`` and writes ``decisions.txt`` in every run (``tests/test_figures.py``); ``figures/compare_density.py`` judges two runs by the rule (``tests/test_compare_density.py``); the comparison of the six corner runs at trtol 100 after READY and of the eight sample runs at trtol 50 in the design notes (Simulation budgets)
   * - RV-24
     - Stops depend on the netlist: trtol 50 after READY ran all 14 runs on Magic's OTA netlist and stopped two corner runs on the merged one, so a setting adopted today can stop CI after the chopper or a drawn block changes the netlist.
     - serious
     - An adopted setting is judged again after every change to a simulated cell, in the work that makes the change. The density bench runs a run that the solver stopped after its tolerance change again, whole, at the sign-off settings and prints ``rerun_at_signoff_settings = 1``; it never reruns a run that failed in any other way.
     - ``tests/test_density_bench.py`` (a stop after the change is told apart from another error, a failed status, a stop before the change and a stop at the sign-off settings; the rerun's deck and folder; a second stop fails); the statement in the design notes (Simulation budgets)
   * - RV-25
     - ngspice integrates charge, so with every switch settled within its phase the residue-corrected count moves only by Newton and settling residue; alone it cannot reject a setting that scrambles decisions (trtol 50 with chgtol 1e-13 changed 5 of 15 DOUT bits in a slice).
     - minor
     - DOUT is compared bit by bit, and a difference is accepted only from a first differing decision at which the reference's second integrator lay near the threshold (within 8 mV, RV-30).
     - ``figures/compare_density.py`` reads both integrators at each decision from ``decisions.txt`` (``tests/test_compare_density.py``: a moved tie holds, a decision moved 20 mV from the threshold fails, in both orders)
   * - RV-26
     - A 50-minute bar and the 480-MOS cap contradict each other once the chopper and the drawn blocks add devices.
     - serious
     - The bar is 50 minutes for the sign-off-time change and 60 once the chopper and the drawn blocks are in; the 480-MOS cap stands.
     - Clean-clone CI time in the README with its commit; the simulated MOS count that the density bench prints, in the design notes
   * - RV-27
     - Recording totals does not keep CI inside the wall on two cores: two cores need the whole CI under about 13,000 CPU-s.
     - serious
     - The plan states that no measured setting lets CI run on two cores; a whole-circuit run of about 720 CPU-s is the condition.
     - ``.ci/run`` prints the whole run's CPU time (user and system); the design notes record it for each clean-clone run
   * - RV-28
     - The plan said that trtol 12 kept the integrator states within 11 uV, but the run compared the common-mode figures only, which a moved decision does not change.
     - minor
     - The design notes say what the eleventh attempt compared; the density bench writes both integrators' differential values at every decision.
     - Design notes (Simulation budgets, eleventh attempt); ``decisions.txt`` of every density run
   * - RV-29
     - The plan put about 104 MOS in the sequencer's four flip-flops; four ``sg13g2_dfrbpq_1`` hold 128, which is also 385 less 257.
     - minor
     - Corrected to 128.
     - The plan; RV-20 above; ``simulated_mos`` of a corner run (385) and a sample run (257)
   * - RV-30
     - The 1 mV tie window of RV-25 rejects every setting that saves enough: the second integrator's numerical difference before the first moved decision was 3.2 to 3.5 mV rms at ff_hot for trtol 100, and first moved decisions came at reference outputs up to 2.6 mV.
     - serious
     - The second integrator is held within 4 mV rms and 8 mV peak (3 % and 6 % of the 125 mV that one decision moves it by), the first within 0.5 mV, and the first differing decision must lie within 8 mV of the threshold; the model with 4 mV rms added at the comparator input shows whether the loop shapes that error away.
     - ``figures/compare_density.py`` and its tests; the model run with the added comparator error in the design notes (Simulation budgets)

Cases worked in the review that showed no fault: overload to 1.2 of full scale recovers within 64 cycles in a difference-equation run with clipped integrators, comparator metastability leaves e^-48 of the input after 225 ns, the reset residual costs at most 0.003 of density, and mid-rail transmission gates of L >= 0.3 um stay within 5 to 10 kohm at ss_cold.
