Design notes
============

Each entry records a design failure met while building Reslume, with its cause and the fix. Figures name the run that gave them and come from the schematic unless they say otherwise.

Simulation budgets
------------------

The whole circuit holds 381 MOS devices: the sequencer's kit cells 154, the clock generator 54, the second integrator 48, the first 30, the two OTAs 28 each, the comparator 26 and the bias 13. The sequencer went from five flip-flops and 192 devices to four and 154, while the clock-enable latch, the CMFB preset and the driven Cd2 units added 34.

The CPU time of one density run at tt, with the ramped bench edges, was 1,150 CPU-s for the first circuit (385 devices) and 1,210 CPU-s for the present one with both OTAs as schematics, each measured as the user time of two runs side by side (``signoff sim signoff/reslume.toml density --corner tt``, both inputs). With both OTAs extracted the netlist gains their wiring nodes, and three pairs of runs side by side (six runs on the eight cores) took these times per run:

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU-s per run
     - Ones densities (+0.5, -0.5 FS)
   * - Sign-off deck, 25 ns maximum step, reltol 1e-4
     - 1,800
     - 0.75, 0.2461
   * - Maximum step 100 ns
     - 1,744
     - 0.75, 0.2461
   * - reltol 3e-4 in the deck
     - 1,383
     - 0.75, 0.2461

The four-flip-flop sequencer was the first attempt and gained nothing, since the latch, the preset and the driven Cd2 units took back its devices. The looser reltol moved no count at tt, but it was not checked at the other corners and samples, so sign-off keeps reltol 1e-4. The budget of 12 CPU-min (720 s) is missed after these three attempts, with a best figure of 1,383 CPU-s, and stays open. The whole density set of sign-off (14 runs) took 66 minutes of wall time on seven cores.

With Magic's netlist of both OTAs the simulated netlist held 485 MOS (385 since their extraction is merged, below), as the density bench counts it through the cells and includes of each run (``simulated_mos``): the sequencer 154, the clock generator 54, the second integrator 48, the first 30, the comparator 26, the bias 13, and the two extracted OTAs 80 each, since Magic makes every finger and dummy a device of its own.

The agreement bench simulated six of the whole-circuit cases a second time. The density bench now runs the model's block benches and the model beside the transistors in its nominal runs and prints ``density_difference`` itself, so each case is simulated once, and it prints the transistor run's CPU time, Newton iterations and accepted and rejected points with its figures.

A fourth attempt put KLU and reltol 1e-3 in the density deck. Since the density figures move in their last digits even with the order of the deck's elements, a setting is adopted only where every figure of every run that uses it holds: all 14 density runs, power, restart and clkgen at every corner, with ones counts exact, wake within 10 ns, common-mode figures within 2 mV and power within 1 %. The ff_hot run at +0.5 FS stopped at 122.1 us with timestep too small (node vrefn, 842 CPU-s up to the stop with its block benches), which the old settings never did, so the setting was not adopted and the other runs of the attempt were ended unfinished. The comparison runs with the old settings were ended too, because signoff's 40-minute limit stopped the first ones when 14 runs shared the eight cores with other work, at more than 2,100 CPU-s each. Co-simulating the sequencer's flip-flops in the mismatch-sample runs was not tried.

The clean-clone ``.ci/run`` of commit a3d38e4 (empty HOME, eight cores) was stopped after 64 minutes, because its first eight density runs had reached the bench's 60-minute limit unfinished, at about 3,300 CPU-s each. The machine ran the density deck far slower than the one of the earlier measurements. A 20 us slice of the tt deck at +0.5 FS (22,247 iterations, 4,926 accepted points) took 117 and 142 CPU-s in two runs alone and 159 to 165 CPU-s each with eight side by side, so a whole run needs about 3,000 CPU-s alone and 4,000 with eight side by side, where six side by side had taken 1,800 before. The density bench now allows 90 minutes, power and the model 40. At this speed the 14 density runs alone need about 135 minutes of wall time on eight cores, over CI's 120 minutes, so a cheaper transient is no longer optional: the next attempt needs its reference runs at reltol 1e-4 for all 14 cases as well.

To see whether the stop of the KLU attempt came from KLU or from the tolerance, the ff_hot +0.5 FS case was run again by hand from the clean-clone run's deck, Sparse in both, with eight runs side by side. With reltol 1e-3 it reached its end in 2,966 CPU-s (412,843 iterations, 78,175 accepted and 12,777 rejected points), and with reltol 3e-4 in 3,684 CPU-s (519,611 iterations, 106,122 accepted and 23,699 rejected). Both gave a ones density of 0.75, wake 7.803 us, no sequence skip, OTA1 and OTA2 reset errors of 4.2 and 5.4 mV and an OTA2 virtual-ground common mode between 0.296 and 0.337 V. The six nominal reference runs at reltol 1e-4 (Sparse, the deck of the clean-clone run, run by hand beside them) took 4,360 to 4,430 CPU-s each and 643,000 to 648,000 iterations. Against its ff_hot +0.5 FS reference, reltol 1e-3 moved the wake by 0.01 ns, the reset errors by at most 0.03 mV and the virtual-ground common mode by at most 0.35 mV, and reltol 3e-4 by less, with the ones count exact in both. The other 13 cases are not yet run at either setting, so neither is adopted. The reference figures of the nominal runs, for the next attempt:

.. list-table::
   :header-rows: 1

   * - Run
     - Ones density
     - Wake (us)
     - OTA1, OTA2 reset error (mV)
     - VG2 common mode, lowest and highest (V)
   * - tt +0.5 FS
     - 0.75
     - 7.80333
     - 2.735, 3.221
     - 0.298766, 0.326805
   * - tt -0.5 FS
     - 0.246094
     - 7.80334
     - 2.743, 3.218
     - 0.298646, 0.327145
   * - ss_cold +0.5 FS
     - 0.746094
     - 7.80403
     - 3.098, 2.218
     - 0.300597, 0.316336
   * - ss_cold -0.5 FS
     - 0.25
     - 7.80403
     - 2.822, 2.218
     - 0.300451, 0.316702
   * - ff_hot +0.5 FS
     - 0.75
     - 7.80299
     - 4.281, 5.414
     - 0.296283, 0.336763
   * - ff_hot -0.5 FS
     - 0.246094
     - 7.80298
     - 4.301, 5.413
     - 0.296129, 0.337849

Every run in this and the following paragraphs is the whole-circuit density deck with both OTAs as their extracted layout and every other block as its schematic. A fifth attempt compared solver settings on 30 us slices of the tt +0.5 FS deck, rendered by the density bench from the header and cells of a ``signoff sim signoff/reslume.toml density --corner tt`` run of 92aec89 (power-up, READY at 8.8 us and about ten counted cycles), eight side by side, with an ``.option`` line after the header's. The figures over the slice (``figures/density_figures.py`` with 10 cycles) were read against the slice at the sign-off settings:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU-s
     - Iterations
     - Accepted, rejected points
     - What moved
   * - gear, reltol 1e-4 (sign-off)
     - 164
     - 34,586
     - 7,600, 2,068
     - reference
   * - reltol 1e-3
     - 110
     - 22,088
     - 4,300, 635
     - nothing beyond 0.3 mV
   * - reltol 3e-4
     - 130
     - 26,974
     - 5,688, 1,215
     - nothing beyond 0.1 mV
   * - trtol 20
     - 142
     - 27,803
     - 5,734, 1,243
     - nothing beyond 0.1 mV
   * - trtol 50
     - 135
     - 25,147
     - 4,673, 757
     - nothing beyond 0.2 mV
   * - vntol 1e-5, abstol 1e-10
     - 160
     - 32,567
     - 7,567, 2,037
     - nothing
   * - reltol 1e-3, maxord 1
     - 217
     - 47,445
     - 9,311, 4,911
     - not read, since it was slower
   * - reltol 1e-3, trap
     - 89
     - 16,964
     - 3,588, 273
     - one DOUT bit in ten cycles, VG2 high 3.5 mV lower
   * - reltol 1e-3, trtol 20
     - 87
     - 17,003
     - 3,542, 299
     - the tt +0.5 FS sample 1 slice stopped at 0.169 us (timestep too small)
   * - reltol 1e-3, trtol 50
     - 84
     - 12,495
     - 3,100, 88
     - at ff_hot +0.5 FS READY rose on the first sequencer edge, 1.94 us after PD
   * - reltol 1e-3, trtol 20, 50 ns maximum step
     - 81
     - 16,538
     - 3,060, 347
     - READY one period early (wake 5.85 us)
   * - reltol 1e-3, trtol 20, chgtol 1e-13
     - 59
     - 11,531
     - 2,946, 107
     - one DOUT bit in ten cycles
   * - reltol 2e-3, trtol 20
     - 62
     - 11,438
     - 3,162, 119
     - wake 2.8 ns early at ff_hot

The looser settings act mostly on the power-up: the sequencer's flip-flops and the PD release are where a large step turns into a wrong state. The next attempts therefore ran the power-up at the header's settings up to 10 us, 1.2 us after READY, and only the counted cycles at the new setting: ``stop when time > 10u``, ``delete all``, ``option ...``, ``resume`` in the deck's control block, which continues the same transient (a resume at the unchanged reltol gave 14,741 iterations to 14 us against 14,734 in one run). The density bench of commit 9e0f68c read the change time from the deck and failed a run whose READY rose after it. 40 us slices with the change at 10 us, cut from the decks of the clean-clone run of a3d38e4 (the same deck and cells), against the same slice at the old settings, DOUT bits and the phase-end values of the 14 cycles after 10.2 us compared cycle by cycle (the base took about 37,000 iterations for the 30 us after the change):

.. list-table::
   :header-rows: 1

   * - Setting after 10 us
     - Iterations after 10 us, tt +0.5 FS
     - DOUT bits changed (tt +0.5, ff_hot +0.5, ss_cold -0.5, tt -0.5 sample 2)
     - Largest change of the VG2 common mode, of the OTA2 output difference (mV)
   * - reltol 1e-3
     - 23,873
     - 0, 0, 0, 6 (count kept)
     - 0.90, 250 (the shifted bits)
   * - reltol 1e-3, trtol 20
     - 17,907
     - 0, 0, 0, 0
     - 0.39, 1.34
   * - reltol 2e-3, trtol 20
     - 12,455
     - 0, 0, 0, 0
     - 1.63, 1.74
   * - reltol 1e-3, trtol 50
     - 13,191
     - 0, 0, 0, 0
     - 1.37, 1.83
   * - trtol 20
     - 29,725
     - 0, 0, 0, 0
     - 0.18, 0.17
   * - trtol 50
     - 27,803
     - 0, 0, 0, 0
     - 0.22, 0.54

reltol 1e-3 with trtol 20 after 10 us was put to all 14 cases, beside the eight sample references at the old settings. Two of them stopped with timestep too small: ff_hot +0.5 FS at 403.4 us and the tt -0.5 FS sample 1 at 235.4 us, each 8 to 16 ns after a CLK rising edge (the ff_hot run had used 1,252 CPU-s up to its stop), so it was not adopted and the other twelve were ended at about 80 % of their run. With the earlier stops of reltol 1e-3 (KLU, and the first circuit) this places the stops with the Newton tolerance rather than the truncation-error ratio, so the next setting kept reltol 1e-4 and raised only trtol, to 50, after 10 us.

That setting ran in the clean-clone ``.ci/run`` of commit 9e0f68c, which ended in SIGNOFF PASS for both configurations after 129 minutes (``signoff/reslume.toml`` 126 minutes: its rows 116, its four faults 10). The eight sample references below ran beside it at the lowest priority throughout, and one more run at normal priority in its last hour, so the time is somewhat high. Its nominal density runs took 468,000 to 488,000 iterations and 2,837 to 2,994 CPU-s, against 643,000 to 648,000 and 4,360 to 4,430 CPU-s at the sign-off settings, and its sample runs 2,947 to 3,353 CPU-s. Against the nominal references (the table above, read again with ``figures/density_figures.py``):

.. list-table::
   :header-rows: 1

   * - Run
     - Ones (of 256), reference and trtol 50
     - Wake (us)
     - VG2 common mode, lowest and highest (V), trtol 50
     - Largest change of a common-mode figure (mV)
   * - tt +0.5 FS
     - 192, 192
     - 7.80333, 7.80333
     - 0.29877, 0.32689
     - 0.087
   * - tt -0.5 FS
     - 63, 63
     - 7.80334, 7.80334
     - 0.29865, 0.32699
     - 0.155
   * - ss_cold +0.5 FS
     - 191, 192
     - 7.80403, 7.80403
     - 0.30060, 0.31670
     - 0.359
   * - ss_cold -0.5 FS
     - 64, 64
     - 7.80403, 7.80403
     - 0.30045, 0.31674
     - 0.036
   * - ff_hot +0.5 FS
     - 192, 192
     - 7.80299, 7.80299
     - 0.29628, 0.33682
     - 0.059
   * - ff_hot -0.5 FS
     - 63, 63
     - 7.80298, 7.80298
     - 0.29613, 0.33757
     - 0.275

The ss_cold +0.5 FS count moved by one, from 191 to 192 (ones error 0.0039 to 0), so the setting is not adopted: the density deck keeps the sign-off settings, and the deck's pause and the bench's check of READY against it went with the setting. Every other figure held, the wake to 0.01 ns and the common-mode figures to 0.36 mV. As a control, the ss_cold +0.5 FS case ran once more at the sign-off settings with the same pause and resume at 10 us and no option changed (4,207 CPU-s, 641,742 iterations against 642,825): it gave 191 ones again and every figure equal to the reference to the ninth digit, so the pause alone does not move the count; the looser truncation-error ratio does.

The eight sample runs were compared with references at the sign-off settings, run by hand from the decks of the clean-clone run of a3d38e4 (3,799 to 3,872 CPU-s and 634,732 to 643,689 iterations each, beside other runs at changing load). All eight held: the same ones counts (192, 191, 193 and 192 at +0.5 FS, 63, 63, 65 and 64 at -0.5 FS for samples 1 to 4), the wake to 0.01 ns and every common-mode figure within 0.57 mV. So trtol 50 after READY moved one count in 14 runs, at ss_cold +0.5 FS, and stays not adopted.

The bench clock's breakpoints were measured as the next lever, on 40 us slices and not as an attempt: with the CLK ramps broken every 1 ns instead of every 0.5 ns (the same 5 ns linear edges), the tt +0.5 FS slice took 45,190 iterations against 46,896 at the sign-off settings (9,594 accepted points against 10,278), and 36,970 against 37,529 with trtol 50 after 10 us, with no DOUT bit changed in the 14 cycles at tt and ss_cold +0.5 FS. So the edges' breakpoints cost only about 4 % of the iterations, although about a third of the accepted points of a cycle lie in the two 5 ns ramps.

Co-simulating the sequencer's flip-flops in the sample runs was tried on a small deck first and not adopted: ngspice sets trtol to 1 in any deck that holds an XSPICE device, as its manual says, and an ``option trtol`` in the control block does not change that. An RC deck gave 51 accepted points at trtol 20, 164 at trtol 7 and 351 at trtol 20 with one ``adc_bridge`` added, so the bridges to the RTL would cost more steps than the flip-flops' 128 transistors (four kit ``sg13g2_dfrbpq_1`` of 32 each).

A ninth attempt took the fewer-devices lever in OTA1's extraction. Magic writes each of the drawn OTA's fingers and dummies as a MOS of its own, 80 in a copy, and ngspice evaluates each one at every iteration. ``layout/merge_parallel.py`` (``make pex``) reads the netlist that ``signoff extract signoff/ota1.toml`` writes from Magic and merges the fingers that share all four nets and every size (length, width, junction areas and perimeters) into one kit device with ``m`` equal to their count; the two dummies whose four terminals lie on one net, which carry no current and no charge, are left out. The kit's PSP model multiplies its currents and charges by ``m``, and its mismatch sigma falls as 1/sqrt(m w l), as for the sum of independent fingers. Every parasitic capacitance stays as Magic extracted it. A copy of the OTA goes from 80 MOS to 30 (28 in its schematic), and the whole-circuit netlist from 485 simulated MOS to 385. ``signoff/reslume.toml`` names the merged netlist as the cell's ``extracted`` netlist, which signoff matches against the schematic and checks for at least half of Magic's capacitance in every run; ``signoff/ota1.toml`` keeps Magic's own netlist. The OTA1 loop bench at tt (``signoff sim ... ota1_loop --corner tt``) printed the same figures to five digits from both netlists. On 30 us slices of the tt +0.5 FS density deck made from the decks of the ``signoff sim`` run of 92aec89 above, two side by side, the merged netlist took 113 CPU-s and 34,631 iterations against 140 CPU-s and 34,586.

The clean-clone ``.ci/run`` of commit 5939ed3, which made that change alone, took 115 minutes (``signoff/reslume.toml`` 113 minutes: its rows 106, its four faults 7). Its density runs took 633,897 to 648,189 iterations, about as many as before, and 2,841 to 3,066 CPU-s a nominal run and 2,850 to 3,200 a sample run with eight side by side, against 4,360 to 4,430 and 3,799 to 3,872 with Magic's netlist: about a third less, more than the slices showed. Against the nominal references at the sign-off settings (the table above), all six nominal runs held every figure: the same ones counts, the wake to 0.01 ns and every common-mode figure to 0.018 mV. The sample runs are new draws of the same mismatch, since the merged netlist draws one value for a merged device where Magic's drew one a finger; they gave 192, 193, 192 and 192 ones at +0.5 FS and 64, 65, 64 and 64 at -0.5 FS (ones error at most 0.0039 against 0.02), and common-mode figures up to 9.2 mV from the old samples'. That run failed one row: the power bench at ss_cold stopped at 2.953 us, the end of the first CLK period, with timestep too small at vrefp, and gave no ``active_power_corners`` figure there (Whole circuit, below). A trial of trtol 50 after READY on the merged netlist ran beside it at the lowest priority and was ended unfinished, so it gives no figure.

The clean-clone ``.ci/run`` of commit f8f532c, which adds the power deck's fix (Whole circuit, below), ended in SIGNOFF PASS for both configurations after 94 minutes (``signoff/reslume.toml`` 92 minutes: its rows 88, its four faults 5), with every density figure equal to the 5939ed3 run's. Its first eight density runs took 2,812 to 2,884 CPU-s and the last six, with fewer runs beside them, 2,179 to 2,264 CPU-s. The 5939ed3 run had the fourteen trial runs beside it; its rows took 106 minutes and its faults 7. 94 minutes is under CI's 120 but over the 60-minute bar, so ``density_cpu_budget`` stays open. Judged by these runs, a 60-minute CI on this machine needs a density run of about 1,600 CPU-s with eight side by side, a little over half of the present one.

A tenth attempt took the lever that the mismatch-sample runs leave open, together with a looser truncation-error ratio after READY. Co-simulation had been put aside above because ngspice lowers trtol to 1 in a deck with an XSPICE device; ngspice's ``xtrtol`` variable sets the trtol that such a deck uses instead (``set xtrtol=7`` in the control block; the log says "Override trtol to 7 for xspice 'A' devices"), which the earlier small deck had not tried. In the sample runs alone, which feed only ``ones_error_mismatch``, the density bench now writes the cells with the sequencer's four kit flip-flops ``sg13g2_dfrbpq_1`` replaced by ``rtl/sequencer_register.spice``: an ``adc_bridge`` on each input pin at half the supply, one ``d_dff`` that takes D on a rising CLK and is cleared while RESET_B is low (the RTL's ``always_ff``), and a ``dac_bridge`` that drives Q rail to rail in 100 ps, with the Liberty's pin capacitances and its CLK-to-Q and clear delays at a light load (0.20 and 0.27 ns; the XSPICE models' own 1 ns defaults set to 1 ps). The sequencer's six gates stay kit transistors, so every net that reaches an analog block keeps its transistor driver. A sample run then simulates 257 MOS instead of 385; the corner runs, power and restart keep all 385, with the transistor sequencer that their wake, sequence, leakage and power-on rows need. ``tests/test_density_bench.py`` runs the register in ngspice: cleared through a rising edge while RESET_B is low, not taken on a falling edge, taken within a nanosecond of the rising edge, and cleared without a clock edge when RESET_B falls.

The settings were first measured on 40 us slices of the tt +0.5 FS sample 1 deck of the clean-clone run of f8f532c, cut by hand from its decks (``.tran 5n 40u 0 25n uic``), six side by side in two batches, with DOUT and the two integrators' output differences compared before each CLK rise in the 15 cycles after 10.2 us:

.. list-table::
   :header-rows: 1

   * - Slice
     - CPU-s
     - Iterations
     - Accepted, rejected points
     - Against the slice at the sign-off settings
   * - Sign-off settings
     - 157.5
     - 46,239
     - 10,210, 2,744
     - (the base)
   * - Flip-flops co-simulated, ``xtrtol=7``
     - 114.1
     - 46,291
     - 10,257, 2,749
     - no DOUT bit changed; integrator states up to 13.8 mV apart (new mismatch draws)
   * - trtol 50 after 10 us
     - 133.6
     - 37,534
     - 7,104, 1,394
     - no bit changed; OTA2 output 0.55 mV
   * - trtol 50 after 10 us, KLU
     - 128.8
     - 37,523
     - 7,102, 1,393
     - no bit changed; 0.55 mV
   * - Co-simulated, ``option trtol=50`` after 10 us
     - 112.0
     - 46,240
     - 10,251, 2,734
     - the option does not reach a deck with XSPICE devices
   * - trtol 100 after 10 us (second batch)
     - 114.7
     - 31,720
     - 6,258, 1,098
     - no bit changed; 0.70 mV
   * - reltol 2e-4 after 10 us (second batch)
     - 139.9
     - 41,248
     - 8,895, 2,221
     - no bit changed; 0.11 mV
   * - trtol 50 and reltol 2e-4 after 10 us (second batch)
     - 109.4
     - 31,290
     - 6,250, 1,092
     - no bit changed; 0.70 mV
   * - trtol 50 and chgtol 1e-13 after 10 us (second batch)
     - 94.1
     - 24,874
     - 5,588, 747
     - 5 of 15 DOUT bits changed: not usable
   * - Co-simulated, ``xtrtol=50`` after 10 us (second batch)
     - 86.9
     - 36,839
     - 7,131, 1,407
     - against the co-simulated slice: no bit changed; 0.08 mV

The co-simulated flip-flops take 27 % of a sample run's CPU with the same iterations, about what their third of the simulated MOS predicts. The candidate therefore co-simulates the flip-flops in the sample runs and raises trtol to 100 after 10 us in every density run (``set xtrtol=100`` and ``option trtol=100`` after the pause, so that it reaches the co-simulated decks as well); ``set xtrtol=7`` at the deck's start is idle in a deck without XSPICE devices. The density bench again reads the pause from the deck and fails a run whose READY rises after it.

The slices of the co-simulated deck used a first version of the register with the XSPICE models' default delays (1 ns in the input bridge and 1 ns on the flip-flop's output, so CLK to Q about 2.2 ns); the runs below use the register as committed. To judge trtol 100 after 10 us, the six nominal cases ran by hand, their decks rendered with the density bench's own functions from the header and cells of the clean-clone run of f8f532c (the deck with the pause), and the eight sample cases co-simulated at trtol 7 throughout as their references, 14 runs on the eight cores. Three nominal runs finished: tt -0.5 FS, ff_hot +0.5 FS and ff_hot -0.5 FS took 356,002 to 376,308 iterations (71,353 to 71,493 accepted and 10,116 to 10,917 rejected points) against 634,000 to 648,000 at the sign-off settings, 43 % fewer, and 1,451 to 1,546 CPU-s under that load. Against the nominal runs of that clean-clone run (ones counts exact, wake within 10 ns, common-mode figures within 2 mV), tt -0.5 FS held (63 ones, wake 7.80333 us, common mode within 0.24 mV) and ff_hot +0.5 FS held (192, within 0.08 mV), but ff_hot -0.5 FS moved from 63 to 64 ones (ones error 0.0039 to 0; common mode within 0.70 mV). So trtol 100 after READY is not adopted in the corner runs, and the three other nominal runs were ended unfinished: the corner runs keep ``benches/density.sp`` at the sign-off settings throughout. Like trtol 50 on Magic's netlist, which moved ss_cold +0.5 FS, it moves the count of a run that sits one decision from the next count.

The eight co-simulated references took 1,797 to 1,829 CPU-s each (637,995 to 652,273 iterations, about as many as the transistor sequencer's) with 14 runs on the eight cores. They gave 191, 192, 192 and 192 ones at +0.5 FS and 63, 65, 64 and 65 at -0.5 FS for samples 1 to 4 (ones error at most 0.0039 against 0.02), wake 7.80335 to 7.80347 us (7.80334 with the transistor sequencer at tt), no sequence skip and reset errors up to 11.6 mV.

trtol 100 after 10 us then ran in the eight co-simulated sample decks (``set xtrtol=100`` with the option, the bench's sample deck), eight side by side. Four of them aborted: samples 1 and 2 at -0.5 FS at 34.2 and 463.9 us, samples 3 and 4 at +0.5 FS at 140.7 and 175.8 us, each with about 1,230 iterations on its last time point and "simulation aborted" on ngspice's error output, which the density bench reads as a failed run (its log holds both outputs). The sample 2 -0.5 FS run had taken 657 CPU-s to 463.9 us, so such a run would need about 730 CPU-s, a quarter of the transistor sequencer's run at the sign-off settings; the four others were ended unfinished. The three corner decks that ran to their end at trtol 100, which hold no XSPICE device, did not stop, so the stops come with the event models at that ratio. trtol 100 is not adopted in the sample runs either.

trtol 50 after 10 us in the same co-simulated sample decks (``set xtrtol=50`` with the option) ran all eight to their end, eight side by side: 474,129 to 491,788 iterations against 637,995 to 652,273 at trtol 7, and 1,081 to 1,122 CPU-s each. Against the co-simulated references every figure held: the same ones counts, the wake to the fifth digit, no sequence skip and every common-mode figure within 0.37 mV (ones counts exact, wake within 10 ns, common-mode figures within 2 mV). This is adopted: the density bench co-simulates the flip-flops in the sample runs and runs their counted cycles at trtol 50 (commit c102eef). The corner runs simulate ``benches/density.sp`` unchanged at the sign-off settings, with the transistor sequencer, so their figures are those of the f8f532c references. A sample run of the density bench now simulates 257 MOS and a corner run 385.

The clean-clone ``.ci/run`` of commit c102eef ended in SIGNOFF PASS for both configurations after 65 minutes (``signoff/reslume.toml`` 63 minutes: its rows 59, its four faults 5). Its six corner density runs took 642,736 to 648,189 iterations and 2,299 to 2,355 CPU-s in 41 minutes of wall time, beside the four +0.5 FS sample runs two at a time, and gave every figure of the f8f532c runs to the last printed digit; its eight sample runs took 474,129 to 491,788 iterations and 1,040 to 1,204 CPU-s and gave every figure of the hand-run trial above. The corner runs are now the critical path: signoff starts them first, the +0.5 FS sample runs share the two other cores, and the four -0.5 FS sample runs start when the corner runs end, about 19 minutes more, before the 5 minutes of faults. With the work of this run (six runs of 2,300 CPU-s, eight of 1,150 and about 3,000 CPU-s of other benches) spread evenly over the eight cores, the rows would still take about 54 minutes and the whole run about 61, so a CI under 60 minutes needs the corner runs themselves cheaper, or another lever for all runs. The budget row stays open with 2,299 CPU-s a corner run and 1,040 a sample run.

The clean-clone ``.ci/run`` of commit 19604f3, whose one code change merges two identical error paths in the density bench's ``main``, ended in SIGNOFF PASS for both configurations after 64 minutes (``signoff/reslume.toml`` 62 minutes: its rows 58, its four faults 4), and every density figure of its 14 runs equals that of the c102eef run.

An eleventh attempt put a looser truncation-error ratio or reltol after READY into the six corner runs, which the sample runs' co-simulation does not reach, on the merged netlist, where only trtol 100 had been tried. Each candidate deck was rendered with the density bench's own functions from the header and cells of the clean-clone run of 19604f3, with the bench's pause at 10 us and the option lines after it, and judged against that run's corner figures (equal to the f8f532c references; 642,736 to 648,189 iterations) by the adoption rule: ones counts exact, wake within 10 ns, common-mode figures within 2 mV, no solver stop. Iterations are the whole run's. The runs went in four batches of 8 to 16 runs on the eight cores, so their CPU-s (1,300 to 2,070 each) compare only within a batch. trtol 50, with and without reltol 2e-4, ran on all six; trtol 12, 20 and 30 and reltol 2e-4 ran first on the two runs that those had moved, ss_cold +0.5 FS and ff_hot -0.5 FS, and the three that held both went on to the other four, beside trtol 20 with reltol 2e-4 on all six.

.. list-table::
   :header-rows: 1

   * - Setting after 10 us
     - Runs
     - Iterations
     - What moved
   * - trtol 12
     - all six
     - 570,531 to 579,743
     - tt -0.5 FS from 63 to 64 ones, with every common-mode figure within 0.011 mV
   * - trtol 20
     - all six
     - 509,992 to 542,928
     - tt -0.5 FS from 63 to 64 ones, ff_hot +0.5 FS from 192 to 191
   * - reltol 2e-4
     - all six
     - 533,789 to 555,442
     - ff_hot +0.5 FS from 192 to 191 ones
   * - trtol 20, reltol 2e-4
     - all six
     - 461,395 to 519,496
     - ss_cold +0.5 FS from 191 to 192 ones
   * - trtol 30
     - ss_cold +0.5 and ff_hot -0.5 FS
     - 485,565 and 528,593
     - ss_cold +0.5 FS from 191 to 192 ones
   * - trtol 50
     - all six
     - 450,213 to 488,104 in the four that ran to their end
     - ss_cold -0.5 FS stopped at 380.9 us and ff_hot +0.5 FS at 484.4 us (timestep too small at vrefp); ss_cold +0.5 FS from 191 to 192 ones
   * - trtol 50, reltol 2e-4
     - all six
     - 350,749 to 388,499
     - ss_cold +0.5 FS from 191 to 192 ones, ff_hot -0.5 FS from 63 to 64

Every one of the seven settings moved at least one of the six counts, and four of the six runs moved under one setting or another. The wake never moved by more than 0.01 ns and no common-mode figure by more than 0.8 mV; every moved count stayed within its row (ones error 0 or 0.0039 against 0.01 at tt and 0.02 at the corners). A count decides on the last of 256 cycles, and trtol 12, the smallest change, moved tt -0.5 FS while every common-mode figure stayed within 0.011 mV of the reference, so the corner runs' counts follow any change of the solver's step sequence, and a looser setting cannot hold them except by chance. The attempt compared the ones counts, the wake and the common-mode figures that the bench then printed, not the integrators' differential outputs, which a moved decision does change (RV-28). The corner runs therefore keep ``benches/density.sp`` at the sign-off settings throughout.

The sample runs were tried once more with reltol 2e-4 beside their trtol 50 after 10 us (the bench's co-simulated sample deck with the option after its own, eight side by side): sample 3 at +0.5 FS stopped at 334.0 us with timestep too small, so the setting is not adopted and the other seven were ended unfinished.

Two changes shorten the run without changing a deck. The model bench ran its ten block decks two at a time in a fixed order, with the comparator's 250 us ramp, the longest, fifth, and its fourteen model tones two at a time; in the clean-clone run of 19604f3 a model bench took 147 to 179 s and the Cs1 fault, which runs it at the three corners two at a time, 262 s, the last of the four faults to end. The bench now starts the comparator's deck first, runs three decks at a time and five tones at a time (commit dcd48fe). The decks, netlists and seeds are the same, and ``signoff sim signoff/reslume.toml model --corner tt`` of that commit printed every figure of the 19604f3 run's model bench at tt to the last digit. ``.ci/run`` also runs ``make test`` beside the sign-off configurations instead of before them, and fails when the tests fail (commit d526ab9); in the 19604f3 run the tests took 77 s before the first configuration started.

The clean-clone ``.ci/run`` of commit d526ab9, which holds both changes and no deck change, ended in SIGNOFF PASS for both configurations after 60 min 49 s (``signoff/ota1.toml`` 19 s, ``signoff/reslume.toml`` 60 min 22 s: its rows 57, its four faults 3), with the tests passing beside them in 130 s. Its six corner density runs took the same iterations as the c102eef run's (642,736 to 648,189) and 2,221 to 2,260 CPU-s, in 40 minutes of wall time; its eight sample runs took the same 474,129 to 491,788 iterations and 1,012 to 1,171 CPU-s, and every density figure of its 14 runs, and every model figure, equals that of the c102eef run. The model bench took 102 to 129 s a corner, and the faults ended with the Cs1 fault at 182 s, against 262 s. The run is 49 s over the 60-minute bar, so ``density_cpu_budget`` stays open: the corner runs, at the sign-off settings that no looser setting could replace above, take 40 minutes, and the four -0.5 FS sample runs that start when they end take 18 more.

A twelfth attempt changed the rule by which a solver setting is judged (design review RV-23 to RV-30). The ones count cannot judge a setting: at exactly +/-0.5 FS the loop settles into an eight-cycle pattern with the second integrator on the comparator's threshold once a pattern, and in the transistor runs a few decisions lie within millivolts of it, so any change of the solver's step sequence can move one of them and the count with it. The charge, on the other hand, is exact. The density bench now reads, in every run, both integrators' differential outputs at each of the 256 counted decisions (CLK falling before the rising edge where DOUT is read) and the first integrator's at the end of the phi2 that follows, writes them as ``decisions.txt`` into the run folder with its figures as ``figures.txt``, and prints the residue-corrected count: the ones count plus the first integrator's change over the window in units of its step per decision, measured from the run's own phase ends (the mean step after a zero less the mean step after a one, 0.4998 V at tt; the bench fails a run whose steps do not repeat within 2 % of that, as they would not if they were paired with the wrong decisions). Cs1 takes both the input and the DAC level, so this sum depends only on the charge integrated: a moved decision changes both terms by one in opposite directions. It also prints the near-ties, the decisions whose second-integrator output lay within 1 mV and 5 mV of the threshold. ``figures/compare_density.py`` reads two run folders and judges the second against the first by the rule: no run stops; the residue-corrected count within 0.05, the wake within 10 ns and every common-mode figure within 2 mV; DOUT compared bit by bit, and before the first differing decision the first integrator within 0.5 mV at every phase end and the second within 4 mV rms and 8 mV peak at every decision (3 % and 6 % of the 125 mV that one decision moves it by); and the first differing decision one at which the reference's second integrator lay within 8 mV of the threshold.

The sign-off settings' own numerical error, measured once on a 60 us slice of the ff_hot +0.5 FS deck (rendered from the header and cells of the ``signoff sim signoff/reslume.toml density`` run of 0503c71 below, 25 counted decisions) against the same slice at trtol 1 and reltol 1e-5: no DOUT bit differed, the second integrator was within 0.105 mV rms and 0.158 mV peak and the first within 0.8 uV. The slice took 205 CPU-s and 72,625 iterations at the sign-off settings and 566 CPU-s and 209,799 iterations at the tight ones, under load.

The model shows what an error of that rule's size at the quantizer input does. The model was run with 4 mV rms of white error added at the comparator's input (``cmp_noise_v`` raised in quadrature from the 0.18 to 0.33 mV that ``.noise`` gives), with each corner's block figures from the density runs below and the model bench's sweep (``model_run.sndr_sweep``), against the same model without it. With noise seed 1, the model bench's, the peak SNDR went from 81.19 to 81.10 dB at tt, from 81.57 to 81.25 dB at ss_cold and stayed at 81.15 dB at ff_hot, and the ones counts over 256 cycles at +/-0.5 FS (the density bench's model run) from 191 and 63 to 191 and 64 at tt, 191 and 64 to the same at ss_cold, and 192 and 64 to 192 and 63 at ff_hot: within one count everywhere. The peak SNDR held within 0.1 dB at tt and ff_hot but not at ss_cold. Since the seeds alone scatter the peak SNDR by 1.4 dB (seeds 1 to 5 at ff_hot: 80.77 to 82.18 dB), the same comparison ran with seeds 2 to 5 at every corner and 6 to 10 at ss_cold: over seeds 1 to 5 the mean moved by -0.06 dB at tt and +0.09 dB at ff_hot, and by -0.15 dB at ss_cold over seeds 1 to 10 (82.18 to 82.03 dB; -0.46 to +0.17 dB seed by seed). So at ss_cold, where the comparator's own noise is lowest, 4 mV rms at the quantizer costs about 0.15 dB of peak SNDR in the model; at the other corners it is lost in the seeds' scatter. No transistor run feeds an SNDR row (those come from the model with each corner's block figures), and the adopted setting's error below stays under 3.5 mV rms.

Reference runs at the sign-off settings: the six corner runs of ``signoff sim signoff/reslume.toml density --corner tt,ss_cold,ff_hot --samples 0`` on the circuits of 0503c71 (385 simulated MOS: both OTAs extracted with their fingers merged, every other block its schematic, the transistor sequencer), whose tables were read afterwards with the new functions. Their ones counts, wake, common-mode figures and iterations equal those of the clean-clone CI of 0503c71. They ran six side by side with the candidate runs below, 14 to 20 runs on the eight cores, and took 1,647 to 1,679 CPU-s each.

.. list-table::
   :header-rows: 1

   * - Run
     - Ones, residue-corrected count
     - Near-ties within 1 mV, 5 mV
     - Iterations
   * - tt +0.5 FS
     - 192, 191.9879
     - 2, 11
     - 648,189
   * - tt -0.5 FS
     - 63, 64.0121
     - 2, 10
     - 647,225
   * - ss_cold +0.5 FS
     - 191, 191.9826
     - 1, 12
     - 642,736
   * - ss_cold -0.5 FS
     - 64, 64.0173
     - 1, 9
     - 644,734
   * - ff_hot +0.5 FS
     - 192, 191.9863
     - 2, 9
     - 646,811
   * - ff_hot -0.5 FS
     - 63, 64.0139
     - 3, 12
     - 645,872

The residue-corrected densities are 0.749932 to 0.749953 at +0.5 FS and 0.250047 to 0.250068 at -0.5 FS, where the counts give 191 or 192 and 63 or 64.

The first candidate was trtol 100 after the pause at 10 us with KLU for the whole run (``.option klu``), six decks rendered with the density bench's own functions from the reference runs' headers and cells, run beside them: 885 to 979 CPU-s and 356,272 to 390,640 iterations each. Five of the six held the rule. At tt +0.5 FS DOUT fell just after CLK rose at 364.28 us, inside phi1, where decision 181's one should have held until the next decision; the second integrator then took a zero's DAC charge and lay 126 mV from the reference at decision 182 with every DOUT bit still equal, and decision 183 differed where the reference lay 50 mV from the threshold. In all six reference runs DOUT stays within 8 mV of its level through every phi1 of the counted cycles, and in the other five runs of this attempt within 6 mV, so the flip is the solver's. The run's ones count (192) and its residue-corrected count (within 0.0004) held: the old count rule would have passed it. KLU is not adopted. The density bench now prints ``dout_changes_in_phi1``, the changes of DOUT while CLK is high in the counted cycles, and the own row ``dout_held_in_phi1`` holds it at zero in every corner run, since DOUT changes only after CLK falls (the port table).

The second candidate was trtol 100 after the pause with Sparse, the one that the review's comparison runs favoured (RV-30): the tt runs through the density bench itself (``signoff sim signoff/reslume.toml density --corner tt --samples 4`` from the working tree while 4ad7b34 was written, beside other runs on the eight cores: the decks of 4ad7b34, with ``dout_changes_in_phi1`` read afterwards from their tables), the ss_cold and ff_hot runs rendered from the reference runs' headers and cells, six side by side. All six held, with no stop and no DOUT change inside phi1:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU-s, iterations
     - First differing decision, reference's second integrator there (mV)
     - Before it: first integrator peak, second rms and peak (mV)
     - Residue-corrected count, wake, common mode (largest change)
   * - tt +0.5 FS
     - 895, 380,399
     - none of 256
     - 0.10; 0.60, 1.29
     - +0.0002; 0 ns; 0.22 mV
   * - tt -0.5 FS
     - 894, 376,308
     - 63, 0.56
     - 0.03; 1.09, 1.49
     - -0.0002; 0 ns; 0.24 mV
   * - ss_cold +0.5 FS
     - 863, 390,106
     - 230, 2.62
     - 0.20; 1.62, 3.06
     - -0.0006; 0 ns; 0.14 mV
   * - ss_cold -0.5 FS
     - 874, 390,628
     - 222, -2.11
     - 0.19; 1.50, 2.92
     - +0.0005; 0 ns; 0.06 mV
   * - ff_hot +0.5 FS
     - 813, 356,002
     - 63, -1.05
     - 0.07; 3.43, 5.49
     - +0.0005; 0 ns; 0.08 mV
   * - ff_hot -0.5 FS
     - 838, 358,693
     - 55, 0.04
     - 0.06; 3.19, 5.15
     - -0.0004; 0 ns; 0.69 mV

Each first differing decision also lies within the second integrator's measured peak difference before it, the stricter reading of RV-30. The ones counts moved at tt -0.5 FS (63 to 64), ss_cold +0.5 FS (191 to 192) and ff_hot -0.5 FS (63 to 64), each from a near-tie, while the residue-corrected counts held within 0.0006. The iterations fell by 39 to 45 % against the references. This is adopted: the corner runs pause at 10 us, 1.2 us after READY, and run their 256 counted cycles at trtol 100 and reltol 1e-4 (commit 4ad7b34); the bench fails a run whose READY comes after the pause.

The eight mismatch-sample runs keep trtol 50 after the pause, adopted under the count rule (tenth attempt), and were judged again by the new rule: the bench's own sample runs of that ``signoff sim`` run (co-simulated flip-flops, 257 simulated MOS, trtol 50 after 10 us) against references rendered from their headers and the bench's co-simulated cells at trtol 7 throughout (the bench's rerun deck), 14 to 16 runs on the eight cores. All eight held, with no stop:

.. list-table::
   :header-rows: 1

   * - Run
     - Reference: ones, residue-corrected count, near-ties within 1 mV and 5 mV
     - trtol 50: CPU-s, iterations (reference's)
     - First differing decision; before it, first integrator peak, second rms and peak (mV)
     - Residue-corrected count, wake, common mode (largest change)
   * - sample 1, +0.5 FS
     - 191, 191.8280, 1 and 7
     - 856, 476,644 (642,155)
     - none; 0.11, 0.45, 0.90
     - +0.0002; 0 ns; 0.11 mV
   * - sample 1, -0.5 FS
     - 63, 63.8521, 2 and 9
     - 853, 476,539 (641,019)
     - none; 0.04, 1.67, 2.18
     - -0.0001; 0 ns; 0.11 mV
   * - sample 2, +0.5 FS
     - 192, 192.1220, 3 and 14
     - 857, 480,797 (647,138)
     - none; 0.17, 0.87, 1.62
     - +0.0003; 0 ns; 0.36 mV
   * - sample 2, -0.5 FS
     - 65, 64.1475, 5 and 12
     - 859, 474,129 (648,077)
     - none; 0.11, 0.89, 1.58
     - -0.0002; 0 ns; 0.32 mV
   * - sample 3, +0.5 FS
     - 192, 191.9413, 4 and 12
     - 843, 481,618 (640,909)
     - none; 0.09, 0.24, 0.63
     - +0.0002; 0 ns; 0.32 mV
   * - sample 3, -0.5 FS
     - 64, 63.9661, 0 and 5
     - 847, 478,034 (637,995)
     - 107, at -1.85 mV; 0.03, 1.41, 1.99
     - -0.0002; 0 ns; 0.33 mV
   * - sample 4, +0.5 FS
     - 192, 192.2068, 3 and 10
     - 879, 491,788 (652,273)
     - none; 0.04, 0.15, 0.34
     - +0.0001; 0 ns; 0.17 mV
   * - sample 4, -0.5 FS
     - 65, 64.2309, 1 and 11
     - 853, 480,939 (651,980)
     - none; 0.09, 1.09, 1.67
     - -0.0002; 0 ns; 0.16 mV

The references took 1,124 to 1,163 CPU-s each. Over the samples the residue-corrected densities span 0.749328 to 0.750808 at +0.5 FS and 0.249422 to 0.250902 at -0.5 FS, where the counts give 191 or 192 and 63 to 65.

Whether a run stops depends on the netlist as well as the setting: trtol 50 after READY ran all 14 runs on Magic's OTA netlist and stopped two corner runs on the merged one. An adopted setting is therefore judged again, by this rule and against runs at the sign-off settings, after every change to a simulated cell, in the work that makes the change (the chopper and every drawn block). The density bench runs a run that the solver stopped after its pause (timestep too small, or aborted) again whole at the sign-off settings in a folder of its own and prints ``rerun_at_signoff_settings = 1``, so that a stop costs time, about 40 minutes, and not the verdict; it never reruns a run that failed in any other way.

The clean-clone ``.ci/run`` of commit 4662316 (empty HOME, eight cores), the first with the adopted setting in the corner runs, ended in SIGNOFF PASS for both configurations after 40 min 13 s (``signoff/ota1.toml`` 18 s, ``signoff/reslume.toml`` 39 min 45 s: its rows 2,250 s, its four faults 134 s), with the tests passing beside them, and used 17,172 CPU-s in all (user 17,075, system 97; ``.ci/run`` now prints it). Its six corner density runs took the iterations of the trial runs above (356,002 to 390,628) and 992 to 1,094 CPU-s each, and its eight sample runs the iterations of the sample trials (474,129 to 491,788) and 836 to 897 CPU-s; every density run's decision table equals its trial's, so ``figures/compare_density.py`` against the references gives the tables above, and no run was rerun. The clean-clone CI of 0503c71, measured at the review, had taken 59 min 03 s and 26,321 CPU-s. Each corner run simulates 385 MOS and each sample run 257 (``simulated_mos``).

The clean-clone ``.ci/run`` of commit 19b06ae, whose one code change lets the decision table find READY and the counted edges through the density figures' own helpers, ended in SIGNOFF PASS for both configurations after 34 min 43 s (``signoff/reslume.toml`` 34 min 18 s: its rows 1,932 s, its four faults 126 s) and 15,074 CPU-s (user 14,987, system 86). Every density run's decision table is byte-identical to that of the 4662316 run, with the same figures; the same work simply ran faster on the machine that day: 878 to 969 CPU-s a corner run and 717 to 769 a sample run.

On two cores the whole CI would need under about 13,000 CPU-s to end inside CI's 120 minutes (RV-27); 15,074 to 17,172 CPU-s is over that, so CI needs the eight cores of this machine, and ``density_cpu_budget`` stays open: a corner run costs 878 to 1,094 CPU-s and a sample run 717 to 897, against the 720 CPU-s (12 CPU-min) that would let a whole-circuit run fit the two-core condition.

The power-down current at ff_hot is 128.9 nA (power bench, both OTAs extracted), against 200 nA: 117.4 nA from VDD and 11.4 nA from the references. The first circuit drew 148.5 nA. The active power at tt is 48.3 uW, of which the preset replicas of the two OTAs take about 3.6 uW.

Whole circuit
-------------

Bench decks ran their transient twice
   ngspice in batch mode runs the netlist's analysis again after a ``.control`` block that has its own ``run``. Every bench deck now ends its control block with ``quit``, which halves the CPU time of each bench.

Whole-circuit operating point did not converge
   The density deck stopped at its first step because the DC solution of the whole circuit, with its floating switch and capacitor nodes, did not converge. The whole-circuit decks now ramp the supply, references and inputs up in 0.5 us with PD high and start the transient with ``uic``. The modulator therefore starts from a powered-down state, as it does on the chip.

Whole-circuit runs stopped at clock edges
   With ``pulse`` sources the whole-circuit transients stopped with ``timestep too small`` 2 to 3 ns into a CLK edge, about once per 100 us at tt, and always named node VREFP, which says nothing about the cause. Shunts, gmin, Newton iterations, pivot tolerances, trapezoidal integration, KLU, current tolerances, reltol, plain resistors and pin wiring each failed or only moved the stop. Every 5 ns bench edge (CLK and PD) is now a linear PWL ramp with a breakpoint every 0.5 ns, repeated each period, which bounds the solver's step across the edge. The edge time, the 200 ohm source and the 50 fF pin wiring are unchanged. With it both tt runs of the first circuit ran their 517 us (ones densities 0.75 and 0.2461, READY 11.71 us after PD), and so does every density, power and restart run of the present circuit at the corners that its rows use. The power bench forced to ss_cold, where it then carried no row, once stopped 0.14 us into its supply ramp, before any clock edge. The stop did not come back in any later run at ss_cold, with the drawn or the schematic OTAs, nor in the tree of the commit that had recorded it, so its cause is not known. The power bench now runs at every corner under the row ``active_power_corners``, where a stop voids the row. The kit's models are used unchanged.

Power run stopped with the merged OTA extraction
   With OTA1's extraction merged finger by finger (commit 5939ed3), the power bench at ss_cold stopped at 2.953 us, where the bench clock's first period ends and its PWL repeats, with ``timestep too small`` at vrefp. Its deck allowed 100 ns steps, the density and restart decks 25 ns, with which the density runs had stopped less often. The power deck now allows 25 ns as well. Run by hand from that CI's decks (the merged netlist, three side by side, 630 to 643 CPU-s each), ss_cold ran to its end with 33.90 uW active and 15.76 nA in power-down, and tt and ff_hot gave 48.3222 and 69.8756 uW and 20.857 and 128.759 nA, against 48.3225 and 69.8758 uW and 20.849 and 128.751 nA with 100 ns steps.

Co-simulated register two nanoseconds late
   The first XSPICE register of the sample runs gave Q 2.25 ns after the CLK edge, where the kit flip-flop takes 0.2 ns: the ``adc_bridge`` delays its output by 1 ns unless told otherwise, and ``d_dff`` adds a 1 ns output delay to its ``clk_delay``. The register's test in ``tests/test_density_bench.py`` caught it (Q still low 1.5 ns after the edge). Both defaults are now 1 ps, so CLK to Q is the Liberty's 0.2 ns and clear to Q its 0.27 ns, and the co-simulated wake at tt is 7.8034 us against 7.8033 us with the transistor sequencer. The reference runs that had started with the slow register were ended after three minutes and run again.

Co-simulated sample runs aborted at trtol 100
   With the flip-flops as XSPICE event models and trtol raised to 100 after READY, four of the eight sample runs aborted between 34 and 464 us, each after about 1,230 iterations on one time point, with "simulation aborted" on ngspice's error output only. The same ratio ran three corner decks without XSPICE devices to their end. The sample runs now raise trtol to 50 after READY, where all eight reached their end with every figure of trtol 7. The density bench writes ngspice's error output into the same log as its output, where it looks for "aborted".

OTA2 virtual ground climbed
   In the first circuit the OTA2 virtual-ground common mode climbed to 0.44 V at tt over the 256 cycles. The OTA outputs sat at 0.36 to 0.46 V in reset, where the second stage was diode-connected, so Ci2 stored a common-mode error, and in phi1 only the Cd2 unit that moved pulled it back, since the resting unit and Cs2's shorted bottom plates floated. Each Cd2 unit now sits on a reference in both phases, and the outputs are held at 0.55 V in reset (see the OTA section). The highest OTA2 virtual-ground common mode at the phase ends over the 256 cycles is now 0.313 V at tt with the schematic OTA.

OTA2 virtual ground with the drawn OTA
   With both OTAs as their extracted layout, the OTA2 virtual-ground common mode climbed over about 40 cycles to 0.339 V at tt and 0.351 to 0.355 V at ff_hot, over the project's 0.35 V row at ff_hot. Diagnostic 120 us runs at ff_hot with a copy of the extracted netlist took it apart: removing the coupling between nb and x1 or x2 changed nothing (0.351 V), removing the couplings of the CMFB sample plates tsp and tsn gave 0.345 V, and removing every signal-to-signal coupling capacitor gave 0.320 V. The drawn cell coupled the two halves unequally (outn to tail 7.7 fF with no outp counterpart, outn to tsp 14 fF, phi1 to x2 7.1 fF), which turned the output swing and the phase edges into a common-mode charge on the inputs each cycle. A 200 fF restore capacitor on each Int2 top plate, which doubles the pull of Cd2 toward VREFN, only moved it to 0.3495 V and was not kept.

   The fix is in the layout (``layout/reslume_ota.py``): every routing channel is now ordered as a mirror image about its centre, with the tail between outp and outn, vctrl between them in the second-stage and CMFB channels, tsp and tsn outside them, x1, xr and x2 between quiet nets, and a VSS shield track between bcm and the first-stage outputs. The first try put bcm beside tsn alone, which gave 16.6 fF on one 100 fF sample capacitor and none on the other, and the shields replaced it. In the extracted cell outp and outn now each couple 7.7 fF to the tail, 15 fF to vctrl and 21.5 fF to their own sample plate; tsp-vctrl, tsn-xr and phi1-x2 are under 2 fF. The density bench at ff_hot (``signoff sim signoff/reslume.toml density --corner ff_hot``, both OTAs extracted) gives 0.337 V at +0.5 FS (was 0.351 V) and 0.338 V at -0.5 FS (was 0.355 V), so the row is met. With vctrl between the outputs, the OTA1 CMFB phase margin at ff_hot fell from 61.1 to 57.2 deg (row 45 deg), the DC gain (69.1 dB) and differential margin (65.4 deg) did not move (``signoff sim signoff/ota1.toml ota1_loop --corner ff_hot``).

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
   With the CMFB control node forced in reset, the output common mode had no feedback and railed, leaving Ci1 charged wrongly. The first fix diode-connected the second stage in reset, which put the output common mode at 0.36 to 0.46 V and wrote that error into Ci1 and Ci2.

CMFB preset sensed nothing
   A CMFB held at its preset while the integrators are in reset senses nothing, and a preset made in power-down uses a bias that is off. Now, from PD falling until the phases start, the integrator holds the OTA outputs on VREFP and VREFN, the control node sits on nb and the sample capacitors on VREFP, VREFN and nb, so both capacitor pairs take their working charge from the running bias. For the following period the phases run, the integrator shorts the outputs, a switch shorts the first-stage outputs so that the differential path is held, and the CMFB alone sets the common mode.

Second stage started from VSS after the preset
   The first preset pulled the first-stage outputs to VSS, so that only M7's current ran through the preset switches. When the preset ended, the second stage had to slew back, and the output common mode ran up to 0.77 V for about half a period (0.24 V of error over the last period of reset at tt). The first-stage outputs now rest on a replica of the second stage's gate (a third of M6 fed by a third of M7), so M6 carries M7's current during the preset, the switches carry almost none, and the output common mode stays within 23 mV of 0.55 V through the handover in a 12 us run at tt.

Switching kicks in the reset check
   The first check of the output common mode in reset took its largest distance from 0.55 V over the whole last period and read 48 to 71 mV. The excess came from kicks of a few ns after each phase edge (the comparator's kickback on OTA2 and Cs2 joining OTA1 on phi2d), which settle long before the phase ends. The check now reads the common mode at the phase ends, as the integrators sample it, and gives 6 to 11 mV.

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

Loop benches drifted from the circuits
   The loop benches copied the integrator devices by hand, and their Cs2 sampling gate and Int2 top-plate switch had drifted from the cells. They now instantiate ``reslume_int1`` and ``reslume_int2`` (and the comparator as OTA2's load) with static phase levels and break the loop between the integrator's virtual-ground port and the OTA input. The hand-added 100 fF and 300 fF wire loads that no cell carried went with them, which raised OTA2's margin by about 2.5 deg.

Loop benches under mismatch
   Both virtual grounds sat on one 0.3 V choke source, so the differential loop was open at DC and a mismatch sample drove the outputs to the OTA gain times its offset. The DC gain then read 52.8 to 53.3 dB in some tt samples. The choke sources now follow the output difference at DC, which leaves the nominal figures unchanged and gives 70.57 to 70.76 dB (OTA1) and 71.78 to 71.90 dB (OTA2) in four tt samples.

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

Offsets
-------

``make mismatch`` runs 32 fixed-seed mismatch samples at tt of the comparator bench and of ``ota_offset``, a bench of both OTAs (2 uA and 1 uA) with their CMFB in a DC feedback that holds the outputs at balance, so the input difference is the input-referred offset. The figures come from the schematic, from one run of the target (476 s on two cores).

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
   * - Comparator offset
     - 0.211 mV
     - 1.793 mV
   * - OTA1 input offset (2 uA)
     - 0.096 mV
     - 0.623 mV
   * - OTA2 input offset (1 uA)
     - -0.086 mV
     - 0.592 mV

With no mismatch the bench gives offsets under 1e-9 mV, and with a known 2 mV or -0.5 mV in series with the input it reads exactly that, which ``tests/test_offset_bench.py`` checks. The comparator bench finds its offset with 0.5 mV steps, so its values lie on a 0.25 mV grid, which adds about 0.14 mV in quadrature to its sigma.

Clock generator
---------------

Off PMOS leakage in the stacks
   The off PMOS in the NOR stacks leaked about 1.8 nA each at ff_hot. PMOS that are off in power-down use L = 0.2 um, and the block leakage fell from 14.4 to 10.9 nA.

Clock-generator bench measured nothing
   An ``if`` on a string inside a ``foreach`` in the bench's control block never ran its ``let``, so the release measurements found no vector. The three PD releases are now written out as separate measurement blocks.

PD made a sequencer clock edge
   The sequencer clock was nor(clkn, pd), so when PD fell while CLK was high it rose at the very moment PD released the flip-flops, and the count depended on picoseconds. A latch that PD sets off and that releases only while CLK is low now gates the sequencer clock, which is buffered into the flip-flops. The first edge after PD falls is the next CLK rising edge. The latch is clocked by clkn, which PD holds low, so nothing behind the CLK input gate toggles in power-down.

Sequencer
---------

Synthesis with the buffer excluded
   Excluding sg13g2_buf_1 from synthesis made abc fail. It is allowed again and is not used.

Outputs seen as undriven
   Yosys ``check -assert`` saw the outputs as undriven until the Liberty file was read with ``read_liberty -lib`` first.

Five flip-flops for the count
   The Johnson count used five flip-flops, 160 of the whole circuit's 385 devices. With the clock-enable latch the reset release needs only one resynchronising stage, so four flip-flops in a shift chain give the phases on the second edge, the reset release on the third and READY on the fourth, each a whole period apart.

Power-on with PD low
   With PD low from power-on the flip-flops are never reset, so the chain counts through the supply ramp and READY can rise before VDD has settled. The restart bench showed READY 7.8 us after the start of a 10 us ramp at tt, but only because the simulator's zero start cleared the chain, which nothing does on silicon. A power-on reset of the sequencer is not part of the macro, so PD must now be high while VDD ramps up, and the restart bench ramps VDD with PD following it and releases PD 0.78 us after the ramp, 10 ns after a CLK rising edge.

   With PD high through the ramp, ``signoff sim signoff/reslume.toml power restart clkgen --corner tt,ss_cold,ff_hot`` (both OTAs extracted, reltol 1e-4) gave these figures of the new and the power rows:

   .. list-table::
      :header-rows: 1

      * - Row (limit)
        - tt
        - ss_cold
        - ff_hot
      * - ``power_on_ready_held`` (<= 0.1 V)
        - 0.0634
        - 0.0514
        - 0.0490
      * - ``power_on_wake`` (<= 15 us)
        - 7.803
        - 7.804
        - 7.803
      * - ``power_on_sequence_skips`` (<= 0)
        - 0
        - 0
        - 0
      * - ``power_on_cm_at_ready`` (0.5 to 0.6 V)
        - 0.5515
        - 0.5515
        - 0.5537
      * - ``active_power_corners`` (<= 150 uW)
        - 48.32
        - 33.90
        - 69.88
      * - ``pd_current`` (<= 200 nA, row at ff_hot)
        - 20.85
        - 15.75
        - 128.75

   Two rows went with the old bench. ``power_on_ready`` timed the last READY rise from the start of the ramp with PD low, so it rested on that zero start. It is replaced by ``power_on_ready_held`` (READY under 0.1 V through the ramp and until the release), ``power_on_wake`` and ``power_on_sequence_skips``. ``power_on_cm`` read OTA1's output common mode after a power-on in which the bias and the CMFB started without a PD edge. It is replaced by ``power_on_cm_at_ready``, which holds the same 0.5 to 0.6 V at READY after the release. READY rises to about a fifth of VDD while VDD is under 0.33 V and then falls to 0, which gives the row's figure of 49 to 63 mV (restart bench, every corner, the largest at tt).

OTA1 layout
-----------

Magic crashed on the load array
   Magic 8.3 crashed in its extraction on the first-stage load array, where one poly strap tied ten fingers of L = 8 um next to a separate dummy finger. Gate straps now cover at most two fingers each and are joined on Metal2.

Gate straps overlapped the active area
   The straps were placed from the PCell's bounding box, which holds its N-well or poly overhang, so the poly bars crossed the active area. LVS saw wrong W/L and inp shorted to x1. The straps are now placed from the bottom of the source and drain stripes.

Minimum-area errors in via stacks
   The middle levels of via stacks broke the 0.144 um^2 minimum area on Metal2 to Metal4. Those levels now get 0.4 um square pads.

Tie-ring corners
   Where the ntap strips of the N-well ring abutted at the corners, contact spacing and Metal1 notch errors appeared. The side strips stop 0.6 um short, and patches with no contacts join the corners. The VDD rail also entered the ring's Metal1 by only 0.03 um and is now drawn at the strip centre.

Coupling between the first-stage outputs
   Adjacent buses and tracks gave 59 fF from x1 to x2. A VDD bus between them, quiet nets in the channels and trimmed buses bring it to 10 fF, and the ff_hot phase margin of the extracted loop rose from 63.3 to 65.1 deg.

Extracted rows refused with the integrator cells listed
   With the integrator cells listed as cells in the OTA1 configuration, signoff held the extracted loop rows to the schematic, since those cells have no layout. They are the OTA's feedback network and load, not the block under test, so the loop deck now includes them itself, and in the whole-circuit configuration, where they are listed cells, signoff supplies them as before.

Rule-check bench refused
   signoff refused the command bench of the rule script because it never read the netlist of the cell it measures. The script now takes ``--netlist`` and fails unless that netlist holds the checked cell.

Model, sequencer bench and flow
-------------------------------

The chip model first left DOUT at its last decision in power-down, because the
model's comparator acted only on clock edges while the phases were stopped. The
comparator's clear input acts at once in the circuit, so the model now clears
DOUT on the rising integrator reset. The sequencer bench found it.

In Icarus the sequencer's flip-flops stayed unknown when PD was high from time
zero, since no rising PD edge reached the asynchronous reset and the clock is
gated off in power-down. The reset test now drives PD from unknown to high after
time zero, as at power-on, and checks both the RTL and the synthesised cells,
whose kit models are read without their specify blocks.

In the parameter benches the 1e12 H chokes of the loop decks turned the
operating-point current error into tens of volts in a transient, so the step
decks hold the operating-point currents with transconductance servos instead.
The first noise bandwidth read 32 kHz at ff_hot because its reference was taken
at 1 Hz where the chokes still act; it is now taken at 1 kHz.

A bias start-up fault (kick capacitor on the wrong enable phase) was tried as a
planted case and not kept, because the core still started in under 0.5 us from
leakage. The clock generator at minimum length was kept: it leaks 36.5 nA at
ff_hot against the 30 nA row.

Stretch SNDR
   The 82 dB stretch row is missed: 81.06, 81.52 and 81.25 dB at tt, ss_cold and ff_hot (model bench, seed 1, with the symmetric OTA layout; 81.4, 81.3 and 81.0 dB with the first layout, whose block figures differ by under 4 %). Model runs with the tt figures of the first layout and one noise source at a time place the budget: with every noise source off the loop gives 86.2 dB, with kT/C alone 83.6 dB, with OTA1 flicker alone 83.0 dB and with OTA1 white noise alone 84.5 dB. kT/C and OTA1 flicker each take about a third of the noise at the peak, and the loop's own quantisation noise most of the rest. The figure also moves with the noise seed by more than the gap: with the same ff_hot figures seed 1 gave 81.92 dB and seed 2 82.76 dB.

   Three attempts, each a model bench run with OTA1 extracted (``signoff sim signoff/reslume.toml model``), none kept:

   1. Input pair at 160 um^2 a device (W 80 um, L 2 um), which halves its flicker: the OTA1 flicker coefficient at ff_hot fell from 2.60e-11 to 1.67e-11 V^2, and the model gave 81.98 dB at ff_hot, 81.43 dB at tt and 81.82 dB at ss_cold. In ``.noise`` the pair then gave half of the output flicker, the first-stage loads 27 % and the output current sources 19 %.
   2. With Cs1 and Ci1 at 2.5 and 5.0 pF as well, for 20 % less kT/C: 81.92 dB at ff_hot, 82.41 dB at tt.
   3. With the first-stage loads and their replicas at L = 16 um as well (W doubled): flicker 1.16e-11 V^2 at ff_hot, 81.86 dB at ff_hot, 82.09 dB at tt. The OTA grew from 31,200 to 45,400 um^2.

   None meets 82 dB at ff_hot: the best misses by 0.02 dB, well inside the scatter between seeds, so none shows a margin, and each adds input capacitance, area and reference charge that the whole-circuit rows were not rerun for. With OTA1 flicker removed altogether the ff_hot figure is 83.85 dB, so the row needs OTA1 chopped, or a larger first stage and Cs1 together with more power, a change of the plan. It stays printed as unmet, at 81.06 dB for the present circuit (tt, with the symmetric OTA layout; best attempt 81.98 dB).

Agreement bench read its table without its columns
   The first agreement runs at tt finished their transistor run and then failed in the script, which still called the table reader without the column names it takes since the last change to the waveform reader (now ``figures/waveforms.py``). The bench now passes the density bench's columns, and ``tests/test_density_bench.py`` (the agreement bench is now part of the density bench) runs the script's steps on a synthetic finished run, on failed ones and on the ideal model at both inputs.

The datasheet table first showed the residue-corrected rows, which have both a
lower and an upper bound, by their largest figure, as for a row with a maximum
alone: at tt it showed +4.645e-05 where -4.647e-05 lay as near its bound. A
row with two bounds now shows the figure with the least margin to either
(``doc/datasheet_table.py``, tested in both orders), and the tables of the
4662316 run were generated again with it.
