Crossings
=========

The two outer sign-off corners pair slow transistors with the cold end, the low supply and worst-case passives, and fast transistors with the hot end, the high supply and best-case passives. A part can also land on the other combinations that the specification's ranges (1.08 to 1.32 V, -10 to 70 C) allow. Before the corners count as closed we run each block's shortest bench once at four such crossings.

``make crossings`` runs them from ``crossings/reslume_crossings.toml``. That configuration includes ``signoff/reslume.toml`` and only adds corners, so the benches, the cells and the rows are exactly those of sign-off. CI does not run it. Its runs are kept in ``build/crossings`` and its log in ``build/crossings.log``.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives (res, cap)
   * - ss_cold_typical
     - ss
     - 1.08 V
     - -10 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 70 C
     - typical
   * - tt_passives_wcs
     - tt
     - 1.2 V
     - 27 C
     - wcs
   * - tt_passives_bcs
     - tt
     - 1.2 V
     - 27 C
     - bcs

The design has no bipolar device, so hbt is left typical.

Results
-------

Every figure below comes from one run of ``make crossings`` on the circuits of this commit, with both OTAs as their extracted layout and every other block as its schematic. Every row is met at every crossing.

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold_typical
     - ff_hot_low
     - tt_passives_wcs
     - tt_passives_bcs
   * - ota1_dc_gain (ota1_loop)
     - at least 60 dB
     - 70.9
     - 68.1
     - 70.6
     - 70.6
   * - ota1_phase_margin (ota1_loop)
     - at least 55 deg
     - 73.6
     - 72.6
     - 78.8
     - 65.6
   * - ota1_cm_phase_margin (ota1_loop)
     - at least 45 deg
     - 62.3
     - 63.2
     - 65.3
     - 60.6
   * - ota2_phase_margin (ota2_loop)
     - at least 55 deg
     - 69.2
     - 69.5
     - 74.1
     - 64.3
   * - ota2_cm_phase_margin (ota2_loop)
     - at least 45 deg
     - 62.6
     - 63.8
     - 66.8
     - 60.3
   * - bias_startup (bias_startup)
     - at most 5 us
     - 0.42
     - 0.32
     - 0.31
     - 0.30
   * - clkgen_pd_leak (clkgen)
     - at most 30 nA
     - 0.079
     - 10.7
     - 0.54
     - 0.54
   * - clkgen_release_edges (clkgen)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - clkgen_release_first_edge (clkgen)
     - 0
     - 0
     - 0
     - 0
     - 0

The comparator bench carries no row. Its figures and a few others that show how far each block moves are printed by the same run.

.. list-table:: Other figures of the same run
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_typical
     - ff_hot_low
     - tt_passives_wcs
     - tt_passives_bcs
   * - wrong_decisions (comparator)
     - 0
     - 0
     - 0
     - 0
   * - decision_ns (comparator)
     - 3.54
     - 2.31
     - 2.37
     - 2.27
   * - nonoverlap_ns (clkgen)
     - 12.8
     - 10.1
     - 11.2
     - 8.05
   * - PD release with CLK high, first clk_seq edge after the next CLK edge, ns (clkgen)
     - 1.15
     - 0.55
     - 0.59
     - 0.58
   * - ib1_ua (bias_startup)
     - 1.89
     - 1.94
     - 1.66
     - 2.49
   * - ib2_ua (bias_startup)
     - 0.95
     - 0.97
     - 0.83
     - 1.26
   * - pd_leak_na (bias_startup)
     - 0.020
     - 5.32
     - 0.32
     - 0.32

The passives move the blocks most. The rsil resistor of the constant-gm bias sets the OTA currents, which range from 1.66 uA (res wcs) to 2.49 uA (res bcs) for OTA1 against 2 uA at tt, and the RC stages of the phase generator set the non-overlap, which is shortest with bcs passives (8.05 ns against 9.57 ns at tt). The lowest margins of both OTA loops are at tt_passives_bcs, where the smaller capacitors raise the crossover (OTA1 2.29 MHz against 2.14 MHz at tt). The fast corner at low supply gives the lowest OTA1 gain (68.1 dB) and most of the clock generator's leakage at the fast sign-off corner (10.7 nA against 12.7 nA at ff_hot). The tt and ff_hot figures in this paragraph come from single runs of the same benches, ``signoff sim signoff/reslume.toml BENCH --corner tt`` (and ``ff_hot``).

Bias current in the loop benches
--------------------------------

Note that the two loop benches feed the OTA from an ideal reference current (2 uA for OTA1, 1 uA for OTA2) and not from the bias generator, so the figures above do not see the bias drift at the crossings. To check that drift we ran the two loop benches once more in a scratch copy of the project, with the bench current set to the bias bench's ib1 and ib2 of the same corner (``signoff sim crossings/reslume_crossings.toml ota1_loop ota2_loop --corner CORNER``, one corner at a time). These runs are not part of ``make crossings`` and their decks are not committed. Every row is still met.

.. list-table:: Loop rows with the bias generator's current, diagnostic runs
   :header-rows: 1

   * - Row
     - ss_cold_typical
     - ff_hot_low
     - tt_passives_wcs
     - tt_passives_bcs
   * - ota1_dc_gain (dB)
     - 71.0
     - 68.1
     - 71.0
     - 70.0
   * - ota1_phase_margin (deg)
     - 74.3
     - 74.1
     - 76.1
     - 72.7
   * - ota1_cm_phase_margin (deg)
     - 60.8
     - 61.8
     - 63.0
     - 60.5
   * - ota2_phase_margin (deg)
     - 68.9
     - 69.8
     - 71.5
     - 68.4
   * - ota2_cm_phase_margin (deg)
     - 66.4
     - 67.4
     - 69.4
     - 65.6

With bcs passives the larger current raises the margins (OTA1 72.7 deg against 67.9 deg with the ideal 2 uA), which points to a second pole that moves with the current. OTA1 then draws 27.6 uA from VDD against 22.2 uA at tt. These diagnostic runs were made on the schematic OTA before its preset replica was added, which draws 2 uA more in OTA1 (24.2 uA at tt); they were not repeated.

Not run
-------

The whole-circuit benches (density and power) were not run at the crossings, so the ones density, the wake time, the active power and the power-down current of the whole macro are known only at the sign-off corners. The sequencer's kit cells are in none of the block benches. The crossings were run without mismatch.
