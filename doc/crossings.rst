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

Every figure below comes from one run of ``make crossings JOBS=6`` at commit f296f7a, with ota1 resized
for the ibias range and integ1 drawn. ota1_ac holds the extracted ota1 and every other bench that holds
integ1 holds its extracted netlist (parallel fingers merged); the other blocks are schematics, which is
why signoff labels each row "on the schematic". No operating point fell back to a transient one and no
transient stopped. Every row of the specification and of the project is met at every crossing, and no
block stops working there.

.. list-table:: Rows at the crossings, worst over ibias, swing and switch voltage where a row has them
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot
     - ss_hot_bcs
     - ff_cold_wcs
   * - ota1_gain (dB)
     - ≥ 60
     - 70.26
     - 69.94
     - 71.44
   * - ota1_pm (deg)
     - ≥ 60
     - 93.68
     - 96.14
     - 92.52
   * - cmfb1_pm (deg)
     - ≥ 45
     - 92.69
     - 93.76
     - 91.72
   * - integ1_settle (ns)
     - ≤ 200
     - 96.37
     - 104.3
     - 86.26
   * - ota2_pm (deg)
     - ≥ 60
     - 88.8
     - 90.34
     - 87.82
   * - cmfb2_pm (deg)
     - ≥ 45
     - 89.45
     - 90.25
     - 88.76
   * - startup (cycles)
     - ≤ 32
     - 10
     - 8
     - 9
   * - ota1_out_cm (mV)
     - ≤ 50
     - 10.06
     - 10.96
     - 8.375
   * - ota1_pm_p1 (deg)
     - ≥ 60
     - 82.86
     - 84.29
     - 81.79
   * - ota1_pm_rst (deg)
     - ≥ 60
     - 80.43
     - 82.09
     - 79.66
   * - cmfb1_pm_p1 (deg)
     - ≥ 45
     - 95.34
     - 96.48
     - 94.09
   * - cmfb1_pm_rst (deg)
     - ≥ 45
     - 95.29
     - 96.4
     - 94.05
   * - ota1_loop_cm (mV)
     - ≤ 50
     - 10.05
     - 10.95
     - 8.366
   * - ota2_pm_p1 (deg)
     - ≥ 60
     - 74.98
     - 75.26
     - 74.63
   * - ota2_pm_rst (deg)
     - ≥ 60
     - 73.17
     - 73.11
     - 73.25
   * - cmfb2_pm_p1 (deg)
     - ≥ 45
     - 86.27
     - 86.06
     - 85.21
   * - cmfb2_pm_rst (deg)
     - ≥ 45
     - 86.89
     - 86.77
     - 85.81
   * - ota2_loop_cm (mV)
     - ≤ 50
     - 20.4
     - 21.33
     - 17.19
   * - integ1_settle_large (ns)
     - ≤ 215
     - 110.2
     - 117.2
     - 104.7
   * - sc1_ron_vgnd (ohm)
     - ≤ 500
     - 294.3
     - 430.7
     - 143.2
   * - sc1_ron_ref (ohm)
     - ≤ 500
     - 294.3
     - 430.7
     - 143.2
   * - sc1_ron_in (ohm)
     - ≤ 1000
     - 588.6
     - 861.5
     - 286.5
   * - sc1_ron_vcm (ohm)
     - ≤ 1000
     - 588.6
     - 861.5
     - 286.5
   * - startup_loop
     - ≥ 8
     - 14
     - 22
     - 25
   * - clkgen_gap (ns)
     - ≥ 5
     - 6.546
     - 7.56
     - 7.549
   * - clkgen_p1d_lag (ns)
     - ≥ 3
     - 4.368
     - 5.023
     - 5.017
   * - clkgen_p2d_lag (ns)
     - ≥ 3
     - 4.169
     - 4.783
     - 4.857
   * - clkgen_current (uA)
     - ≤ 25
     - 14.07
     - 12.75
     - 21.07
   * - ota1_gain_ibias (dB)
     - ≥ 60
     - 68.56
     - 67.73
     - 71.29
   * - ota1_out_cm_ibias (mV)
     - ≤ 50
     - 10.66
     - 11.61
     - 8.697
   * - ota1_pm_ibias (deg)
     - ≥ 60
     - 92.31
     - 94.29
     - 91.4
   * - ota1_pm_p1_ibias (deg)
     - ≥ 60
     - 82.71
     - 83.96
     - 81.64
   * - ota1_pm_rst_ibias (deg)
     - ≥ 60
     - 80.34
     - 81.66
     - 79.65
   * - cmfb1_pm_ibias (deg)
     - ≥ 45
     - 92.06
     - 92.91
     - 91.17
   * - cmfb1_pm_p1_ibias (deg)
     - ≥ 45
     - 94.81
     - 95.69
     - 93.67
   * - cmfb1_pm_rst_ibias (deg)
     - ≥ 45
     - 94.8
     - 95.65
     - 93.65
   * - ota1_loop_cm_ibias (mV)
     - ≤ 50
     - 10.64
     - 11.6
     - 8.69
   * - ota1_pm_swing (deg)
     - ≥ 60
     - 92.28
     - 94.25
     - 91.39
   * - ota1_pm_p1_swing (deg)
     - ≥ 60
     - 82.34
     - 83.31
     - 81.48
   * - cmfb1_pm_swing (deg)
     - ≥ 45
     - 92.07
     - 92.96
     - 91.17
   * - cmfb1_pm_p1_swing (deg)
     - ≥ 45
     - 94.58
     - 95.17
     - 93.6
   * - ota1_loop_hold (mV)
     - ≤ 20
     - 0.3502
     - 0.3532
     - 0.339
   * - ota2_pm_swing (deg)
     - ≥ 60
     - 88.77
     - 90.29
     - 87.8
   * - ota2_pm_p1_swing (deg)
     - ≥ 60
     - 74.96
     - 75.25
     - 74.59
   * - cmfb2_pm_swing (deg)
     - ≥ 45
     - 89.46
     - 90.29
     - 88.75
   * - cmfb2_pm_p1_swing (deg)
     - ≥ 45
     - 86.31
     - 86.1
     - 85.19
   * - ota2_loop_hold (mV)
     - ≤ 20
     - 0.3064
     - 0.3078
     - 0.3059
   * - integ1_settle_ibias (ns)
     - ≤ 200
     - 120.4
     - 128.9
     - 108.2
   * - integ1_settle_large_ibias (ns)
     - ≤ 215
     - 141.2
     - 149
     - 135.1

An earlier run at commit 7bdbea2, on the first-cut ota1 and bias and with integ1 as a schematic, also met
every row. Its least OTA1 gain was 65.9 dB at ss_hot_bcs against 69.9 dB now.

.. list-table:: Figures without a row at the crossings (run of commit 7bdbea2)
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
of ss_hot, because only clkgen holds resistors. The smaller capacitors speed up settling (104.3 ns
against 124.6 ns at ss_hot on the extracted integ1 in ``signoff run signoff/integ1.toml`` of commit
3a311a1) and move the phase margins by about a degree.
