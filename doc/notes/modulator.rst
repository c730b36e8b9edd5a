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
step of at most 1 ns, at the configuration's reltol 1e-4. A 288-cycle run of modulator_dc takes about
5.6 s a clock cycle at tt on one thread, 27 minutes in all.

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
