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

The decks of the whole circuit run with KLU, reltol 1e-3, a time step of at most 1 ns and 1 fF from every
node to ground (``cshunt``). The block benches keep the configuration's reltol 1e-4. A run takes about
3.4 s a clock cycle at tt on one thread, so the 288-cycle run of modulator_dc takes about 17 minutes.

Design failures
---------------

Operating point of the whole circuit
   With every source at its final value the operating point failed in gmin and source stepping, because
   the common-mode control nodes of both amplifiers connect only to capacitors. The running start gives
   them, the integrator outputs and the summing nodes an ``.ic``, and integ1_step does the same.

Clock input stage
   The first Schmitt trigger had feedback devices as strong as its input stack (0.9 V of hysteresis). Its
   flip took picoseconds, and at reltol 1e-3 every falling clock edge stopped the transient with a time
   step of 1e-21 s. The feedback devices are now 0.3/2 um, which leaves 0.1 V of hysteresis and an edge
   that the simulator follows.

Singular matrix in the non-overlap gap
   With the clock stage mended, runs still stopped at random clock edges (p1 and p2 rising, at tt and
   more often at ss_cold). ngspice always named vinp, the first free node, as the trouble node, and more
   Newton iterations or another pivot setting did not help. Replacing cap_cmim by a bare capacitor of the same model in a
   scratch copy made the failing ss_cold run pass, which placed the cause in the kit model's 55 mohm
   series resistor. In the gap a sampling capacitor and its series resistor form an island held only by
   the leakage of off switches, many orders of magnitude below the 18 S inside the island, so the matrix
   is singular to double precision. A floor of 1 fF on every node (``cshunt``) gives the island a path at every time
   step. KLU is still needed for the operating point, and a 2 ns maximum step still failed once in 16
   cycles at reltol 1e-4, so the step stays at 1 ns.

Saved vectors of the command benches
   The first cut of the run wrapper saved the names of the output files instead of the node expressions,
   so the start-up run would have written empty files. It now saves the expressions.
