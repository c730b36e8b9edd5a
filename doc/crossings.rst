Crossings
=========

The four corners of CI pair slow transistors with a low supply and worst-case passives, and fast
transistors with a high supply, best-case passives and cold. The specification's ranges also allow the
pairings in between. Slow and cold is ss_cold, which CI already runs. The other three crossings are run
once, outside CI, on the shortest bench of each block.

.. list-table:: Crossing corners (configuration offline/crossings.toml, which includes signoff/modulator.toml)
   :header-rows: 1

   * - Corner
     - Process
     - avdd (V)
     - dvdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ff_hot
     - ff
     - 3.0
     - 1.08
     - 105
     - bcs
   * - ss_hot_bcs
     - ss
     - 3.0
     - 1.08
     - 105
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.6
     - 1.32
     - -40
     - wcs

The run is ``make crossings``, which calls ``signoff sim offline/crossings.toml`` with clkgen_timing,
sc1_ron, ota1_ac, ota1_loop, ota2_loop, integ1_step, comp_offset and startup at the three corners,
without mismatch (``--samples 0``, so comp_offset runs once on the nominal models) and two simulations
at a time. The configuration lies outside signoff/, so CI does not run it. ``signoff validate`` accepts
it, and ``signoff sim`` judges every row of the specification and of the project at the extra corners.

Results
-------

Every figure below comes from the schematic netlists, in one run of ``make crossings`` at commit
7bdbea2. No operating point fell back to a transient one and no transient stopped.

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot
     - ss_hot_bcs
     - ff_cold_wcs
   * - clkgen_gap (ns)
     - ≥ 5
     - 6.55
     - 7.56
     - 7.55
   * - clkgen_p1d_lag (ns)
     - ≥ 3
     - 4.37
     - 5.02
     - 5.02
   * - clkgen_p2d_lag (ns)
     - ≥ 3
     - 4.17
     - 4.78
     - 4.86
   * - clkgen_current (uA)
     - ≤ 25
     - 14.1
     - 12.7
     - 21.1
   * - sc1_ron_vgnd, sc1_ron_ref (ohm, worst of 1.0, 1.5 and 2.0 V)
     - ≤ 500
     - 294
     - 431
     - 143
   * - sc1_ron_in, sc1_ron_vcm (ohm, same)
     - ≤ 1000
     - 589
     - 862
     - 286
   * - ota1_gain (dB)
     - ≥ 60
     - 66.6
     - 65.9
     - 69.9
   * - ota1_out_cm (mV)
     - ≤ 50
     - 11.1
     - 11.5
     - 10.3
   * - ota1_pm, ota1_pm_p1, ota1_pm_rst (deg)
     - ≥ 60
     - 94.5, 84.3, 82.1
     - 97.1, 86.0, 84.0
     - 93.2, 83.4, 81.4
   * - cmfb1_pm, cmfb1_pm_p1, cmfb1_pm_rst (deg)
     - ≥ 45
     - 92.9, 97.1, 96.7
     - 94.2, 98.6, 98.1
     - 91.8, 95.0, 94.7
   * - ota1_loop_cm (mV)
     - ≤ 50
     - 11.1
     - 11.5
     - 10.3
   * - ota2_pm, ota2_pm_p1, ota2_pm_rst (deg)
     - ≥ 60
     - 89.3, 76.0, 74.2
     - 90.8, 76.1, 74.0
     - 88.4, 76.0, 74.6
   * - cmfb2_pm, cmfb2_pm_p1, cmfb2_pm_rst (deg)
     - ≥ 45
     - 90.2, 86.8, 87.6
     - 91.0, 86.6, 87.5
     - 89.6, 86.1, 86.8
   * - ota2_loop_cm (mV)
     - ≤ 50
     - 20.8
     - 21.6
     - 17.5
   * - integ1_settle (ns)
     - ≤ 200
     - 94.0
     - 101.6
     - 85.6
   * - integ1_settle_large (ns)
     - ≤ 215
     - 107.7
     - 114.4
     - 103.9
   * - startup (cycles)
     - ≤ 32
     - 11
     - 9
     - 10
   * - startup_loop
     - ≥ 8
     - 20
     - 24
     - 25

Every row is met at every crossing, and no block stops working there.

.. list-table:: Figures without a row at the crossings (same run)
   :header-rows: 1

   * - Figure
     - ff_hot
     - ss_hot_bcs
     - ff_cold_wcs
   * - clkgen_timing window_ns
     - 228.2
     - 226.2
     - 225.3
   * - clkgen_timing edge_ns
     - 0.92
     - 1.23
     - 0.55
   * - comp_offset offset_mv, no mismatch
     - -0.10
     - -0.10
     - -0.10
   * - comp_offset decide_rise_ns, decide_fall_ns
     - 2.11, 2.03
     - 2.42, 2.31
     - 1.27, 1.21
   * - comp_offset decide_trip_ns
     - 4.06
     - 4.67
     - 2.87

The offset without mismatch is the same sample of the 0.2 mV fine ramp at every corner, so it lies within
±0.1 mV of -0.1 mV. comp_offset's row is the sigma of 30 mismatch samples at tt, which the crossings do
not repeat.

Observations
------------

The clock generator draws its most current at ff_cold_wcs, 21.1 uA against 18.3 uA at ff_cold, with
3.9 uA left to the 25 uA limit. The RC delay stages are about 38% slower there than at ff_cold (a gap of
7.55 ns against 5.47 ns), so the inverters behind them conduct through longer input ramps at 3.6 V.

The least non-overlap gap of the crossings is 6.55 ns at ff_hot, which lies between ff_cold (5.47 ns) and
tt (7.27 ns). The fast transistors set the gap, and the hot and low supply makes them slower than at
ff_cold.

At ss_hot_bcs the DC figures (ota1_gain, the output common modes and the switch resistances) equal those
of ss_hot, because only clkgen holds resistors. The smaller capacitors speed up settling (101.6 ns
against 123 ns at ss_hot in the CI run of commit 6847ed0) and move the phase margins by about a degree.
