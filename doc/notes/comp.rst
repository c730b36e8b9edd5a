Comparator
==========

comp is the one-bit quantizer. It is a StrongARM latch with an NMOS input pair, followed by two low-threshold inverters and a reset-dominant NOR SR latch that holds the decision while the StrongARM is precharged.

Operation
---------

While p1 is low, four PMOS switches precharge both latch outputs (sb, rb) and both drains of the input pair (xp, xn) to avdd, so no charge from the last decision is left on any internal node. When p1 rises, the tail (M7) turns on, the input pair discharges xp and xn, and the cross-coupled pairs regenerate. sb falls when inp is above inn, and rb falls otherwise.

The 1 um by 1 um tail makes the common-mode fall slow against the regeneration, so the losing output dips only to about 1.9 V at tt and 1.6 V at ss_cold before it returns to avdd. The inverters that follow (M12 to M15) switch near 1 V, so only the winning output reaches the SR latch. The latch sees active-high set (s) and reset (r) inputs. rst is a third input of the NOR gate that gives q, so q is held at 0 and y at 0 for as long as rst is high. yb is taken from q and y from yb, so y and yb are exact complements, even while the latch powers up.

p1b is not used by this cut. The comparator presents about 1 um of NMOS and 4 um of PMOS gate to p1.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - inp, inn
     - input
     - integrator 2 outputs, near vcm = 1.5 V, up to ±1.6 V differential
   * - p1
     - input
     - evaluate while high, precharge while low
   * - p1b
     - input
     - not used
   * - rst
     - input
     - active high, holds y at 0
   * - y, yb
     - output
     - y = 1 for inp above inn, valid a few ns after p1 rises and held until the next rising edge of p1
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V

Testbench
---------

comp_offset drives the inputs through 1 kohm each at a common mode of 1.5 V, and p1, p1b and rst through 50 ohm with 2 ns edges. y and yb are each loaded with 10 fF and two hv inverter gates. The first two cycles are in reset with +0.1 V in, then full-scale inputs of +1.6 V and -1.6 V check the decision time. A ramp of 2 mV a cycle from -30 mV finds the first sample that gives y = 1. A second transient from the same initial conditions ramps by 0.2 mV a cycle over the 6 mV around that sample. The offset is the first fine sample that gives 1, less half a step, so the resolution is ±0.1 mV. Both passes see the same mismatch sample. A single ramp of 300 cycles at 0.2 mV gave the same offsets within 5 uV on four samples and took twice as long.

.. list-table:: Results (schematic, comp_offset)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_cold
   * - offset_mv, sigma of 30 samples
     - 2.81
     - not run
     - not run
   * - offset_mv, mean of 30 samples
     - -0.56
     - not run
     - not run
   * - offset_mv, no mismatch
     - -0.1
     - -0.1
     - -0.1
   * - decide_rise_ns, decide_fall_ns (±1.6 V)
     - 1.7, 1.6
     - 1.7, 1.6
     - 1.3, 1.2
   * - decide_trip_ns (under 0.2 mV)
     - 3.2 to 3.7
     - 3.0
     - 2.8
   * - iavg_ua
     - 0.75
     - 0.59
     - 0.96

Design failures
---------------

The first cut fed sb and rb straight into a NAND SR latch and had a tail of 4 um by 0.45 um. Without mismatch it showed 12 mV of offset. The fast common-mode fall took both outputs down to 1.4 V, under the NAND threshold, before the latch NMOS (2 um by 1 um) had regenerated, so the NAND latch made part of the decision. The tail was cut to 1 um by 1 um and the latch pairs were made 4 um by 0.6 um.

The second cut still showed 15 mV. The input device of each NAND sat at the top of its stack, and in the NAND that was off its source floated, so sb and rb saw different gate capacitance depending on the last decision. This is hysteresis, and a slow ramp reads it as offset. With the input devices moved to the bottom of the stacks, an upward and a downward ramp still tripped at -0.9 mV and +0.9 mV, because the PMOS of one NAND was in triode and the other in saturation during the dip. The fix is the pair of identical inverters between the StrongARM and the latch, whose input load does not depend on the latch state. The two ramp directions then trip on the same 0.2 mV sample.

Offset and kickback on integrator 2
-----------------------------------

comp_in_place (run by ``make comp-in-place``, outside CI) places the comparator on the outputs of integrator 2 (sc2 and ota2 with bias, clkgen and dacsel). v1 comes from ideal sources through 100 ohm, and both references sit at vcm, so each decision switches dacsel and the reference gates but adds no charge. After reset, two cycles bring v2 to about -15 mV. A coarse run then steps v2 by 2 mV a cycle, and a fine run by 0.2 mV a cycle from 1 mV under the last coarse 0. The offset is the midpoint between the input at the comparator pins 2 ns before p1 reaches half supply in the last cycle that gives 0 and in the first that gives 1. A third run of the same mismatch sample disconnects the comparator from integrator 2 (1 Tohm) and drives it through 1 kohm from ideal sources, as comp_offset does, with a 0.2 mV step around the offset in place. The kickback is the largest deviation of the v2 common mode and of v2p - v2n from 2 ns before p1 rises until 2 ns before p1 falls, and the residue is the deviation at that end of phase 1, both worst over the ramp cycles and over four cycles at +1.6 V (y = 1) and -1.6 V (y = 0).

.. list-table:: comp_in_place, tt, schematic, ``make comp-in-place`` at commit 13cc865 (offsets in mV, resolution ±0.1 mV)
   :header-rows: 1

   * - Run
     - Offset in place
     - Offset on 1 kohm sources
   * - no mismatch
     - 0.10
     - 0.00
   * - sample 1
     - -0.57
     - -0.27
   * - sample 2
     - -2.40
     - -2.30
   * - sample 4
     - 2.19
     - 2.30
   * - sample 5
     - 3.45
     - 3.56
   * - sample 3
     - not found
     - not found

In place the offset lies within 0.3 mV of the offset on ideal sources, one to two steps of the fine ramp. Sample 3 tripped outside the ±15 mV of the coarse ramp, so the run gave no value; its offset is more than 5 sigma of comp_offset's 2.81 mV from the mean and has not been rerun.

.. list-table:: Kickback on v2 (same run, worst over the no-mismatch run and samples 1, 2, 4 and 5)
   :header-rows: 1

   * - Case
     - Common mode, peak (mV)
     - Common mode, end of phase 1 (mV)
     - Differential, peak (mV)
     - Differential, end of phase 1 (mV)
   * - v2 within ±15 mV
     - 146
     - 0.96
     - 16.0
     - 0.0004
   * - v2 at ±1.6 V
     - 178
     - 0.72
     - 127
     - 0.063
   * - integrator 2 alone, no comparator (no-mismatch run)
     - 27.6
     - 0.54
     - 0.0002
     - 0.00004

The decision pulls the v2 common mode down by about 145 mV, most of the 225 mV seen in the whole modulator. ota2 brings it back within 1 mV and the difference within 0.1 mV before phase 1 ends, so integrator 2 starts its phase 2 from a settled output.
