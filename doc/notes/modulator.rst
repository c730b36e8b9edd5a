Whole modulator
===============

The top level (spice/dsm2.spice) joins the leaves through the two integrator levels and adds the estimated
wire loads of the phase, reference, bias and loop lines. The benches of the whole circuit (power, startup,
modulator_dc) share one fixture, benches/dsm2_fixture.sp, which drives every pin through the source
impedances of the architecture. A running start (benches/dsm2_running.sp) places the integrators at vcm
and the common-mode control nodes near their settled level, so the operating point is solved from
``.ic``. The start-up bench instead ramps every source from zero.

Simulator settings
------------------

The decks of the whole circuit run with KLU, 1 fF from every node to ground (``cshunt``) and a time
step of at most 1 ns, at the configuration's reltol 1e-4, and with a charge tolerance (chgtol) of 5e-14
in the step control, five times ngspice's default; no other deck changes chgtol. A 288-cycle run of
modulator_dc took 6.1 to 7.4 s a clock cycle in CI before chgtol was raised (clean-clone run of
2b8a4fd, eight runs side by side) and 4.30 to 4.81 s after it (clean-clone run of 0a3e196).

Speed of the whole-modulator runs
---------------------------------

Nearly all of a whole-modulator transient is spent evaluating the transistor models (84% of the
analysis time of a 16-cycle run), so the cost of a setting is its count of Newton iterations. ngspice
prints the count with ``rusage``, and unlike the wall time it does not depend on the load of the
machine. At today's settings a clock cycle at tt takes about 1110 accepted and 290 rejected time points
and about 4450 iterations. About 440 of the points sit at the 1 ns step limit in the quiet part of the cycle,
and the rest fall in the 30 ns after each clock edge, while clkgen switches its phases in turn. The quiet
part holds about a sixth of the iterations, so a longer maximum step alone can't give much.

The whole-modulator decks (modulator_dc, startup, power and time_run, through
benches/dsm2_fixture.sp) take chgtol 5e-14. It cuts the Newton iterations by 1.37 times at tt and 1.40
times at ss_cold, less than the 1.5 times that was asked, and every run of the configuration finished
with it (table below). chgtol 1e-13 cuts them by 1.56 to 1.60 times and stopped two of the twelve
runs at ff_cold, so it is not used. The item stays on the list of open items (ci_speed_lever).

Lever on the extracted design
   All runs here use the header and netlists of the working tree of c4d8b19, whose circuit is that of
   the clean-clone CI run of 2b8a4fd: every leaf extracted, ota1 after the resize for offset. The 16-cycle
   counts come from ngspice run directly on one thread (``rusage``) on the header and netlist that
   signoff wrote for that CI run at vin 0.7 V; the full sets from
   ``signoff sim signoff/modulator.toml modulator_dc startup power --corner tt,ss_hot,ss_cold,ff_cold -j 8``
   with the option in the fixture. The bits and means are compared with those of the CI run of
   2b8a4fd (default chgtol).

.. list-table:: Newton iterations of 16 cycles at vin 0.7 V
   :header-rows: 1

   * - Corner
     - default chgtol
     - chgtol 5e-14
     - chgtol 1e-13
   * - tt
     - 90768
     - 66264 (1.37 times)
     - 58185 (1.56 times)
   * - ss_cold
     - 94265
     - 67358 (1.40 times)
     - 58897 (1.60 times)

.. list-table:: The twelve modulator_dc runs with chgtol 1e-13 (bits against the CI run of 2b8a4fd)
   :header-rows: 1

   * - Corner, vin
     - bit_mean before, after
     - First bit that differs
     - Bits that differ
   * - tt, -0.6
     - -0.599927, -0.599927
     - 222
     - 27
   * - tt, 0.05
     - 0.050145, 0.050145
     - 153
     - 4
   * - tt, 0.7
     - 0.700097, 0.699734
     - 150
     - 16
   * - ss_hot, -0.6
     - -0.599927, -0.599927
     - none
     - 0
   * - ss_hot, 0.05
     - 0.050145, 0.050145
     - 277
     - 4
   * - ss_hot, 0.7
     - 0.699855, 0.699855
     - 197
     - 18
   * - ss_cold, -0.6
     - -0.599927, -0.599927
     - 202
     - 32
   * - ss_cold, 0.05
     - 0.050145, 0.050145
     - 79
     - 8
   * - ss_cold, 0.7
     - 0.700097, 0.700097
     - 178
     - 28
   * - ff_cold, -0.6
     - stopped in cycle 271
     -
     -
   * - ff_cold, 0.05
     - 0.050145, 0.050024
     - 243
     - 5
   * - ff_cold, 0.7
     - stopped in cycle 57
     -
     -

.. list-table:: The twelve modulator_dc runs with chgtol 5e-14 (bits against the CI run of 2b8a4fd)
   :header-rows: 1

   * - Corner, vin
     - bit_mean before, after
     - err_pct_fs before, after
     - First bit that differs
     - Bits that differ
   * - tt, -0.6
     - -0.599927, -0.599927
     - 0.0073, 0.0073
     - none
     - 0
   * - tt, 0.05
     - 0.050145, 0.050145
     - 0.0145, 0.0145
     - none
     - 0
   * - tt, 0.7
     - 0.700097, 0.699855
     - 0.0097, 0.0145
     - 150
     - 14
   * - ss_hot, -0.6
     - -0.599927, -0.599927
     - 0.0073, 0.0073
     - none
     - 0
   * - ss_hot, 0.05
     - 0.050145, 0.050145
     - 0.0145, 0.0145
     - 277
     - 4
   * - ss_hot, 0.7
     - 0.699855, 0.699855
     - 0.0145, 0.0145
     - 229
     - 12
   * - ss_cold, -0.6
     - -0.599927, -0.599927
     - 0.0073, 0.0073
     - none
     - 0
   * - ss_cold, 0.05
     - 0.050145, 0.050145
     - 0.0145, 0.0145
     - none
     - 0
   * - ss_cold, 0.7
     - 0.700097, 0.700097
     - 0.0097, 0.0097
     - 181
     - 4
   * - ff_cold, -0.6
     - -0.599927, -0.599927
     - 0.0073, 0.0073
     - none
     - 0
   * - ff_cold, 0.05
     - 0.050145, 0.050145
     - 0.0145, 0.0145
     - none
     - 0
   * - ff_cold, 0.7
     - 0.699855, 0.699855
     - 0.0145, 0.0145
     - 238
     - 12

With chgtol 5e-14 the start-up run gave 5 to 6 cycles over the corners and the power run 1.0154 to
1.2643 mW (1.1437 mW at tt, 1.1439 mW in the CI run of 2b8a4fd). The set ran in two waves of about 25
minutes on 8 cores, eight runs side by side and then four beside the start-up and power runs, at 4.6
to 5.1 s a cycle against 6.1 to 7.4 s in the CI run of 2b8a4fd.

A change of the step sequence changes the bits of this loop after some cycles, as any small numerical
difference does in a loop that keeps its errors; the decoded mean then moves by one step of the
sinc2 decoder at most. With chgtol 5e-14 only the run at tt and 0.7 V moved (err_pct_fs 0.0097 to
0.0145), with 1e-13 that run moved by 0.036% FS and the one at ff_cold and 0.05 V by 0.012% FS, against
the 1% FS of dc_track. Both ff_cold runs with chgtol 1e-13 stopped 12 to 13 ns after a rising clock edge. A rerun of the
0.7 V case that saved clkgen's nodes stopped at the same time (27.945 us): the RC node e2 was ramping
through 1.86 V (vdd 3.6 V) with its inverter's output f2 at 2.04 V and the NOR output n1 starting to
rise, and the step had grown to 1.4 ns across that ramp before every retry failed.

Schmitt stages at the taps, a diagnostic copy
   Review row X11 asks for the weak-feedback Schmitt stage of the clock input at clkgen's four RC taps,
   and for the lever idea to be tried outside the product first. In a copy of the CI netlist (not a
   product file) the eight tap devices of the extracted clkgen were replaced by four such stages
   (1.0/0.45 um PMOS and 0.5/0.45 um NMOS stacks, 0.3/2 um feedback devices, no wiring added). At the
   default chgtol their bits at tt and ss_cold (0.7 V, 288 cycles) were the same as the unmodified
   design's, bit for bit. With chgtol 1e-13 they finished both runs that had stopped at ff_cold (-0.6 and
   0.7 V), with the same bits as chgtol 5e-14 on the unmodified design, and at tt and ss_cold with the same
   bits as chgtol 1e-13 without them, at 3% more iterations (800775 against 776728 at tt, 288 cycles).
   So on these runs the sharper edge carries the 1.5-times setting through; the change to the product
   and the rest of the set are not made or run.

The first search, on schematic leaves
   The study below was made before the leaves were drawn. Its stops at tt and ss_cold did not come back
   on the extracted design, where chgtol 1e-13 finished every run but the two at ff_cold; the cause of
   the difference was not isolated.

The reference runs were made with ``signoff sim signoff/modulator.toml modulator_dc --at vin=0.7`` on
the working tree of commit 63ddada, with the schematic leaves and the extracted integ1. Each candidate
run used the header and netlist that signoff wrote for the reference run at the same corner and the
fixture of the same commit, with the candidate's options read after those of solver.inc, and ran
ngspice directly on one thread. Four to seven simulations shared the 8 cores throughout, so the seconds
a cycle are those of a loaded machine. A cycle is counted from the first clock edge, and the bits of a
stopped run are compared with the reference over the bits it reached.

.. list-table:: Full-length runs of modulator_dc at vin 0.7 V (schematic leaves, extracted integ1)
   :header-rows: 1

   * - Corner
     - Settings
     - Seconds a cycle
     - bit_mean
     - err_pct_fs
     - Bits that differ
   * - tt
     - today's
     - 7.08
     - 0.700097
     - 0.0097
     - reference
   * - ss_cold
     - today's
     - 7.16
     - 0.699734
     - 0.0266
     - reference
   * - tt
     - chgtol 1e-13
     - stopped in cycle 70
     -
     -
     - 13 of the first 67
   * - ss_cold
     - chgtol 1e-13
     - stopped in cycle 163
     -
     -
     - none of the first 161
   * - ss_cold
     - trap
     - stopped in cycle 212
     -
     -
     - none of the first 209
   * - ss_cold
     - trap, chgtol 1e-13
     - stopped in cycle 61
     -
     -
     - 13 of the first 58
   * - tt
     - trap, chgtol 5e-14
     - stopped in cycle 15
     -
     -
     - 4 of the first 13
   * - ss_cold
     - trap, chgtol 5e-14
     - stopped in cycle 76
     -
     -
     - none of the first 73

The candidates were first compared on 16 cycles at tt and vin 0.7 V, against 83521 iterations at
today's settings (85317 at ss_cold).

.. list-table:: Candidates on 16 cycles at tt, vin 0.7 V (changes from today's settings)
   :header-rows: 1

   * - Change
     - Iterations
     - Speed-up
     - Outcome
   * - maximum step 2 ns
     - 76414
     - 1.09
     - dropped, small gain and a stop at ss_cold seen before
   * - maximum step 5 ns
     - 73184
     - 1.14
     - dropped, the truncation error keeps quiet steps near 2 ns anyway
   * - itl4 25 or 100
     - 83521
     - 1.00
     - no effect, the same run
   * - maxord 3 or 4
     - 83521
     - 1.00
     - no effect, the gear order never rises above 2
   * - vntol 1e-5
     - 82416
     - 1.01
     - dropped
   * - pivrel 1e-5 or 1e-2
     - 83521, 83640
     - 1.00
     - dropped (pivrel 0.1 made Newton far slower)
   * - reltol 1e-3 with trtol 0.7 or 1
     - 79827, 73565
     - 1.05, 1.14
     - dropped, the iterations a point hardly fall
   * - trtol 20
     - 67570
     - 1.24
     - dropped, loosens the same step control that stops runs
   * - chgtol 3e-14
     - 68558
     - 1.22
     - dropped, below the aim
   * - method trap
     - 69754
     - 1.20
     - rejected, full run stopped at ss_cold
   * - chgtol 1e-13
     - 57071
     - 1.46
     - rejected, full runs stopped at tt and ss_cold (1.49 at ss_cold)
   * - trap, chgtol 3e-14
     - 59802
     - 1.40
     - dropped, trap with chgtol 5e-14 stopped at both corners
   * - trap, chgtol 1e-13
     - 51971
     - 1.61
     - rejected, full run stopped at ss_cold
   * - reltol 1e-5, trtol 70, chgtol 1e-13, maximum step 5 ns
     - 49706
     - 1.68
     - rejected, stopped at ss_cold within 16 cycles, as it did with a maximum step of 1 or 2 ns
   * - chgtol 1e-12
     -
     -
     - rejected, stopped in cycle 17
   * - chgtol 1e-13 with a maximum step of 2 or 5 ns
     -
     -
     - rejected, stopped within 10 cycles at tt and ss_cold
   * - the sparse solver
     -
     -
     - rejected, the operating point fails

Every stopped run stopped 11 to 16 ns after a clock edge, except one that stopped 1 ns after the
falling edge. That is where the RC-delayed node e1 (or e2) of clkgen crosses the threshold of the
inverter that drives the non-overlap NOR. In the stop that was recorded in full (chgtol 1e-13 with a
5 ns maximum step, tt, 4.26 us) the step had doubled up to 2 ns while e1 ramped, and the last accepted
point had f1 halfway, at 2.45 V. Every retry from that point used 101 Newton iterations without
converging, through 13 cuts of the step down to 6e-21 s. With ideal resistors in place of the four rppd
delay resistors (a diagnosis only) the run still stopped at such a crossing, 12 ns after an edge. ngspice 45 allowed each transient point
100 iterations whatever itl4 said, which is why itl4 made no difference.

Settings that change the step also change the first decision at tt (1111... instead of 0011...),
because the loop starts from cleared integrators and the first decision is made on almost no input.
Those bitstreams then differ from the first bit, while runs whose first decision held kept every bit
up to their stop.

Design failures
---------------

Operating point of the whole circuit
   With every source at its final value the operating point failed in gmin and source stepping, because
   the common-mode control nodes of both amplifiers connect only to capacitors. The running start gives
   them, the integrator outputs and the summing nodes an ``.ic``, and integ1_step does the same. Even so
   the default sparse solver failed the operating point, at reltol 1e-4 and 1e-3 alike, and KLU solves it.

Clock input stage
   The first Schmitt trigger had feedback devices as strong as its input stack (0.9 V of hysteresis). Its
   flip took picoseconds, and at reltol 1e-3 every falling clock edge stopped the transient with a time
   step of 1e-21 s. The feedback devices are now 0.3/2 um, which leaves 0.1 V of hysteresis and an edge
   that the simulator follows.

Runs that stop at a clock edge
   With the clock stage mended, runs still stopped at random clock edges (p1 and p2 rising, at tt and
   more often at ss_cold) with a step of 1e-21 s. ngspice always named the first free node of the deck
   (vinp, or vrefp once vinp was driven directly) as the trouble node, so the report says nothing about
   the place. More Newton iterations, other pivot settings, trapezoidal integration, a
   larger gmin, shunt resistors and extra load on the clock generator's delay nodes each moved the stop
   but did not remove it. In the last accepted steps before a stop the solver was taking its largest
   step of 1 ns across a clock-generator edge, which points at a loosely converged point that the next
   step can't leave. Tighter acceptance carried the runs through: reltol 1e-3 with trtol 1 ran 288 cycles at
   -0.6 V, and so does reltol 1e-4 with KLU and a 1 ns step (0.05 V at tt, 16 cycles at ss_cold). A 2 ns
   step at reltol 1e-4 stopped once in 16 cycles at ss_cold. The 1 fF floor (``cshunt``) was added during
   this search. Its own effect is not shown (a 48-cycle power run at reltol 1e-4 also passed without it),
   and it is kept as a floor of wire capacitance that every node has anyway.

Speed settings that stop the run
   Looser step control (a larger chgtol, trapezoidal integration, a longer maximum step, or these
   together) cut the iterations of a whole-modulator run by up to 1.7 times. On the schematic leaves every
   such setting that was run at full length, and every one near 1.5 times, stopped with "Timestep too
   small" where e1 or e2 of clkgen crosses its inverter's threshold, and a tighter Newton tolerance did
   not carry them through. On the extracted design chgtol 1e-13 stopped only at ff_cold, at the same
   kind of crossing, and chgtol 5e-14 finished every run; 5e-14 is used.

Saved vectors of the command benches
   The first cut of the run wrapper saved the names of the output files instead of the node expressions,
   so the start-up run would have written empty files. It now saves the expressions.

Start-up common mode
   The first start-up measure read the output common mode at every time point and found 64 cycles, the
   whole run, because of glitches of 90 mV (v1) and 225 mV (v2) lasting some 10 ns at the switch edges
   and at the comparator's decision, while the settled common mode was within 23 mV. No stage samples
   an integrator output during those glitches, so the measure now reads the common mode 5 ns before
   every clock edge, and gives 10 cycles at tt.

Run check of the command benches
   The first CI run failed the start-up run at ss_cold as "singular matrix", although the transient had
   finished. ngspice prints that warning during gmin stepping of an operating point that then succeeds
   (here with every supply at zero). The check no longer treats the warning as a failure. A stopped
   transient still fails it through "Timestep too small" or an "Error" line, and unit tests cover these
   cases.
