Model parameters from block runs
================================

The real-number model takes every parameter of its file from ngspice runs of the blocks at the corner that signoff gives, on the same netlists as the other benches: integ1 and ota1 extracted, the rest schematic. scripts/model_params.py composes each deck from the corner's header, the bench's netlist and a deck body, runs it in its own folder under the bench's run folder, and writes model.params there. model_sndr runs the full set and modulator_dc the dc set.

Block runs
----------

.. list-table::
   :header-rows: 1

   * - Deck body
     - Circuit
     - Parameters
   * - benches/model/amplifier.sp (once for ota1, once for ota2)
     - bias and the amplifier with the switches frozen in phase 2. One copy sits in a gain -1 stage of 1 GΩ resistors, the other in unity feedback.
     - ota_gain_mid_db, ota_gain_edge_db, out_max_v, out_min_v, offset_mv
   * - benches/model/integrators.sp
     - clkgen, bias, integ1, integ2 and dacsel as in integ1_step, references at vcm, y held at 0. A 1 V input step is integrated in a phase 2 held for 1 µs, then integrator 2 integrates the result in the next phase 2, also held for 1 µs.
     - gain, tau_ns, slew_v_per_us, window_ns of both integrators
   * - benches/comp_offset.sp, as it stands
     - comp with its slow ramp, no mismatch
     - comp_offset_mv
   * - benches/ota1_noise.sp, as it stands
     - ota1 in unity feedback and in the phase-2 network of integrator 1
     - noise_ktc_inband_v2, noise_thermal_inband_v2, noise_flicker_inband_v2 (p_ktc, p_thermal, p_flicker)

The dc set leaves out the noise run and the fits. It writes zero noise, tau_ns = 0, slew_v_per_us = 1e6 and a window of half a clock period, since a DC mean depends on none of them.

Extraction
----------

The gains are read from a 1 Hz AC analysis at differential outputs of 0 and ±1.6 V, the swing of the gain row. The edge gain is the lesser of the two sides. The first cut read the edge at ±1.4 V and let the model extrapolate to ±1.6 V.

An amplifier in a resistive gain -1 stage keeps following its drive long after its gain has collapsed, because the stage still holds gain 1 at 30 dB of loop gain. The maximum output of the sweep is therefore no clipping level (it reached 2.96 V at tt with 3.2 V asked). The limits are taken instead from DC sweeps that ask for ±3.2 V, as the output at which the input error, less the offset at zero output, reaches 1% of the output (40 dB large-signal gain).

The offset is the differential output of the unity-feedback copy. With the amplifier's inputs wired as in the integrators (inp on summ), a positive figure adds to the integrator's input, as the model takes it. The comparator bench prints the input at which y first turns 1. The model decides 1 for v2 + comp_offset_mv ≥ 0, so the bench's figure is written with its sign turned.

The charge gain is the settled output step over the sampled input step. The step still carries the finite-gain error that the model applies itself (step/vin = g a/(1 + a + g)), so g is solved with the amplifier's gain at mid swing. Integrator 2's input is integrator 1's output held in phase 1, so its gain is read against the measured v1.

The time constant is a least-squares line through the logarithm of the settling error, over the part where the error lies between 10% and 0.2% of the step. The slew rate is the steepest 5 ns slope toward the final value, so the jump the wrong way through Ci when p2d moves the bottom plates is left out of it. The jump itself is measured as the largest excursion against the step within the window, over the step (jump_ratio), and the model slews from it. The first cut left the jump out of the model, which then slewed about 2 ns where the circuit at ss_hot jumps 0.46 V and slews about 14 ns. At tt the block runs read a jump of 1.00 of the step for integrator 1 and 0.68 for integrator 2, and at ss_hot 0.93 and 0.63 (model_sndr runs at the working tree of commit 63ddada). The window runs from p2d rising to p2 falling in a plain cycle, because the charge transfer starts when the bottom plates move and stops when the top plates open.

Results at tt
-------------

Run with ``signoff sim signoff/modulator.toml model_sndr --corner tt``. The block runs took 64 s (integrators 41 s, comparator 17 s, amplifiers 2 to 3 s each, noise 1 s) and the two model runs 24 s.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Integrator 1
     - Integrator 2
   * - gain
     - 0.50106
     - 0.50029
   * - ota_gain_mid_db
     - 74.32
     - 74.89
   * - ota_gain_edge_db
     - 72.50
     - 73.16
   * - tau_ns
     - 9.08
     - 9.18
   * - slew_v_per_us
     - 38.0
     - 36.3
   * - window_ns
     - 226.0
     - 226.0
   * - out_max_v, out_min_v
     - ±2.726
     - ±2.719
   * - offset_mv
     - 5e-12
     - -1e-11

The comparator offset is 0.096 mV. The noise powers are 4.32e-11 V² (kT/C), 5.20e-11 V² (OTA1 thermal) and 1.05e-10 V² (OTA1 flicker). The offsets are systematic only, since these runs have no mismatch.

The model gave sndr_db = 83.73 and ref_tone_dbfs = -84.57 at tt. The first meets the 78 dB row and misses the 84 dB stretch row by 0.27 dB. The reference-ripple figure misses its -90 dBFS stretch row.

Agreement with the transistors
------------------------------

modulator_dc runs the dc set before its transistor run and then the model for the same 288 decisions at the same input. ``signoff sim signoff/modulator.toml modulator_dc --corner tt --at vin=0.05`` gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - bit_mean (transistors)
     - 0.050145
   * - model_bit_mean
     - 0.050024
   * - model_agree_pct_fs
     - 0.0121
   * - err_pct_fs
     - 0.0145
   * - block_seconds
     - 65.4
   * - seconds_per_cycle
     - 8.164

The whole bench took 40.8 min with one other simulation beside it. The model's list of decisions starts one decision earlier than the transistor bench's: decision k + 1 of the model equals decision k of the transistors for all but 8 of the 287 pairs. The first model decision is taken from v2 = 0 and is 1. A shift of one decision moves a sinc2-weighted mean by a few parts in 10^5 of full scale, so the agreement row is not affected at this input, but the two benches count the first decision after reset differently.

Model fault
-----------

tests/faults/integ1_ci_three_units.patch wires three of the six Ci units of each side as dummies, in sc1.sch and in the drawn array alike. Applied to a copy of the project and rebuilt with ``make -B build/netlist/sc1.spice extracted``, the extracted integ1 held three Ci units a side and 28 dummies, LVS of integ1 still matched (``signoff run signoff/integ1.toml --only lvs``), and model_sndr at tt read integ1_gain = 1.0014 and gave sndr_db = 28.57. The other corners were not run.

Failures met
------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The output limits came out at the sweep's end (±2.96 V at 3.2 V asked).
     - The gain -1 stage holds its output while the amplifier's gain collapses.
     - Limits taken where the large-signal gain falls to 40 dB.
   * - The fit of integrator 1's tail failed with a rising error.
     - The fit ran on to the second held phase, where v1 steps again.
     - The fit stops at the end of its own held phase.
