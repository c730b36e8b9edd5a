Clock generator and output buffer
=================================

clkgen makes the two non-overlapping phases, their delayed copies for bottom-plate sampling, the integrator reset and a buffered clock. outbuf moves the decision and the clock to the dvdd domain of the decimator.

Clock generator
---------------

clk and rst_n each enter through a six-transistor Schmitt trigger, so slow or noisy edges give one clean transition. In both triggers the feedback devices are 0.3/2 um, which leaves about 0.1 V of hysteresis and a flip that the simulator can follow. Phase 1 follows clk high and phase 2 follows clk low. Two cross-coupled NOR gates form the non-overlap generator. Each NOR takes the clock (or its complement) and the delayed phase of the other side, so p1 can only rise after p2d has fallen and an RC delay has passed, and p2 can only rise after p1d has fallen.

Each phase drives two inverter chains. One gives p1 and p1b (p2 and p2b) directly. The other passes through an RC stage and gives p1d and p1db (p2d and p2db), so the top-plate switches open before the bottom-plate switches. The same kind of RC stage sits in each cross-coupling path and sets the gap. Every RC stage is a small inverter driving a 40 kohm rppd resistor into a MIM capacitor (about 130 fF for the lag taps, 200 fF for the gap paths).

rst is the inverted, buffered rst_n and rstb is its complement. They are not synchronized to the clock, because the reset only shorts Ci and holds the comparator. ck is a buffered copy of clk for outbuf.

.. list-table:: Outputs and loads used in clkgen_timing
   :header-rows: 1

   * - Port
     - Function
     - Load in the testbench
   * - p1, p1b
     - phase 1, top-plate switches, CMFB and comparator
     - sc1, sc2, 8/16 um of CMFB gates, 4/4 um of comparator gates, 60 fF
   * - p1d, p1db
     - phase 1 delayed, input switches
     - sc1, sc2, 60 fF
   * - p2, p2b
     - phase 2, virtual-ground switches and CMFB
     - sc1, sc2, 8/16 um of CMFB gates, 60 fF
   * - p2d, p2db
     - phase 2 delayed, to dacsel
     - dacsel, 20 fF
   * - rst, rstb
     - integrator reset, active high
     - sc1, sc2, 60 fF
   * - ck
     - buffered clk, avdd level
     - outbuf, 20 fF

dacsel is supplied from the same avdd source in the testbench, so iavg_ua contains the reference select as well.

Timing
------

clkgen_timing runs clk through 50 ohm with 2 ns edges and measures after four cycles. The gap is the time from the fall of a delayed phase to the rise of the other phase, at half supply, over both phases and their complements. The lag is the time from the fall of p1 (p2) to the fall of p1d (p2d). The window (window_ns) is the time from the rise of p2d to the fall of p2, which is what integrator 1 has to settle.

.. list-table:: clkgen_timing, clkgen with sc1, sc2, dacsel and outbuf loads (schematic, ``signoff sim signoff/modulator.toml clkgen_timing``, tt and ff_cold at commit 2fca8ae, ss_hot and ss_cold at commit b620c23 with the same clkgen)
   :header-rows: 1

   * - Corner
     - gap_min_ns
     - p1d_lag_ns
     - p2d_lag_ns
     - edge_ns
     - skew_max_ns
     - iavg_ua
     - window_ns
   * - tt
     - 7.27
     - 4.83
     - 4.64
     - 0.80
     - 0.28
     - 15.9
     - 226
   * - ff_cold
     - 5.47
     - 3.64
     - 3.48
     - 0.55
     - 0.21
     - 18.3
     - 231
   * - ss_hot
     - 9.97
     - 6.62
     - 6.37
     - 1.23
     - 0.49
     - 14.1
     - 220
   * - ss_cold
     - 8.68
     - 5.74
     - 5.55
     - 0.94
     - 0.35
     - 13.8
     - 223

The targets are a gap of at least 5 ns and lags of at least 3 ns at ff_cold, and at most 25 uA. At tt p1 rises 13 ns after clk and ck follows clk by 1 ns.

Output buffer
-------------

outbuf has two inverters in series for bs (from y) and for clkd (from ck), all on dvdd. The first inverter takes the avdd-level signal on its gates, so its NMOS has the full avdd overdrive and its PMOS only dvdd. The first PMOS is therefore four times the NMOS width. Gate oxide of the sg13_hv devices tolerates the 3.6 V input on a 1.32 V rail.

.. list-table:: outbuf with 20 fF loads (scratch testbench)
   :header-rows: 1

   * - Corner
     - ck to clkd, rise / fall (ns)
     - y to bs, rise / fall (ns)
     - clkd edges (ns)
     - dvdd current (uA, 5 MHz)
   * - tt, 1.2 V
     - 0.30 / 1.61
     - 0.45 / 1.19
     - 0.67 / 0.66
     - 0.39
   * - ss_hot, 1.08 V
     - 0.72 / 2.30
     - 0.80 / 1.87
     - 1.07 / 1.40
     - 0.35
   * - ss_cold, 1.08 V
     - 0.86 / 2.24
     - 0.96 / 1.79
     - 1.36 / 1.01
     - 0.34

Design failures
---------------

Stale netlist
   The clkgen netlist in build/netlist listed every transistor as missing. It had been written before the kit's symbols were found, and a fresh ``make`` gave the full netlist. A netlist must be checked for "IS MISSING" after it is built.

Drivers sized for the wrong load
   clkgen_timing loaded every phase with a 0.6 pF MIM capacitor, far more than the real switch gates. With sc1 and sc2 as the load the 10/4 um drivers gave 0.2 to 0.3 ns edges. The testbench now instantiates sc1, sc2, dacsel and outbuf and adds the CMFB and comparator gates and the wiring, and the drivers were reduced to 3.5/1.5 um (p1d 2.5/1 um), which gives 0.55 to 1.23 ns edges.

Delay stage below the minimum width
   The first delay stages were long-channel inverters with a 0.15 um NMOS, under the 0.30 um minimum of the sg13_hv_nmos cell.

Gap spread of the long-channel delay
   Widening that NMOS to 0.30 um with a 4 um length kept the function, but the delay of a starved inverter spread 2.8 times from ff_cold to ss_hot. A gap of 6.0 ns at ff_cold became 16.9 ns at ss_hot and left a window of 208.5 ns. Each delay is now a plain inverter driving an rppd resistor into a MIM capacitor, which spreads 1.8 times, so the gap is 5.5 ns at ff_cold and 10.0 ns at ss_hot and the window is 220 ns.

Reset input stage
   When the clk stage was weakened, the rst_n Schmitt trigger kept its full-strength feedback (M15
   1.0/0.45 um, M18 0.5/0.45 um), the strength that had stopped whole-modulator transients at clk edges.
   Its feedback devices are now 0.3/2 um, as in the clk stage. The rst_n stage drives none of the rows
   of clkgen_timing, so gap, lags, window and edges are unchanged at tt and ff_cold, and the current
   fell by at most 0.2 uA. integ1_step, whose rst_n rises, falls and rises again at full supply, ran
   without a stop at tt (settle_ns 91.8 ns, settle_large_ns 107.8 ns), and so did startup (10 cycles, 26
   changing decisions), both at commit 2fca8ae.
