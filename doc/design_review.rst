Design review
=============

The plan was reviewed before design work by reading and hand calculation, with short Python models of the loop and of a half-circuit integrator. No circuit was simulated for the review. The table keeps each finding, the change made to the plan and the test or run that now covers it. Rows R1 to R12 come from the first review, rows S1 to S3 from a second one, rows T1 to T6 from the review of the first cut, rows U1 to U7 from the review of the drawn integrator and the model plan, rows V1 to V9 from the review of the finished specification, rows W4 and W5 from the review of the plan to draw every block, rows X1 and X11 from the review of the drawn leaves, and row Z1 from a fault report on the timing of bs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Integrator 1 at ss_hot with wcs capacitors and a 1 V step slewed each output with the whole tail, left out the wrong-way jump through Ci and the two switches in series with Cs, and came out at 193 to 225 ns against 200 ns.
     - serious
     - Tail 120 uA, gm at least 400 uS at ss_hot, OTA1 at most 250 uA. The budget counts the transferred charge, the jump and 2 Ron Cs.
     - integ1_step (settle_ns at every corner, settle_large_ns held to 215 ns by the row integ1_settle_large)
   * - R2
     - Switch resistance was bounded only at ss_cold. At ss_hot the same gate is 1.4 to 1.8 times more resistive, and at ss_cold the NMOS half is cut off near 1.8 V by body effect.
     - serious
     - Virtual-ground and reference gates of sc1 at most 500 ohm, the others at most 1 kohm, from 1.0 to 2.0 V at ss_hot and ss_cold, with Wp near 3 Wn.
     - sc1_ron at 1.0, 1.5 and 2.0 V and every corner (rows sc1_ron_vgnd, sc1_ron_ref, sc1_ron_in, sc1_ron_vcm)
   * - R3
     - A halved OTA1 tail moves the model's SNDR only from about 84 to 82.6 dB, so as a model fault it would not fail model_sndr.
     - serious
     - The model fault is Ci of integrator 1 built from three of its six units, which the model reads from the netlist. A halved tail belongs to integ1_settle.
     - the fault tests/faults/integ1_ci_three_units.patch (schematic and layout alike), which must fail model_sndr at every corner in CI
   * - R4
     - With the switches frozen, the CMFB control node and the summing nodes have no DC path, and ngspice falls back to a transient operating point with the OTA at a rail.
     - serious
     - In AC benches only, each such node is tied to its settled DC level through a 1 TH inductor, which is open above 1 Hz. A 1 Tohm resistor, as first planned, still let the operating point latch with the tail at avdd. Each AC bench prints its output common-mode error. Transients start from .ic.
     - ota1_ac, ota1_loop and ota2_loop (rows ota1_out_cm, ota1_loop_cm, ota2_loop_cm, 50 mV)
   * - R5
     - Stability was shown only in phase 2. In phase 1 the feedback factor of OTA1 is 0.96 and the crossover 2.8 times higher, which leaves about 40 degrees.
     - serious
     - The loop benches freeze phase 1, phase 2 and reset in turn.
     - ota1_loop and ota2_loop (rows for phase 1 and reset beside the phase-2 rows)
   * - R6
     - The CPU time of the whole-modulator runs was estimated at 110 to 210 CPU minutes for the twelve runs.
     - serious
     - A whole-modulator run is timed at tt and ss_cold and the projection recorded. Drivers have edges near 1 ns, one RC stage a delay tap, and only bs and the supply current are saved.
     - the timing runs in the README, and the CI log
   * - R7
     - A NAND SR latch can power up with both outputs high. With dacn taken from yb, both reference gates would close and short vrefp to vrefn. A symmetric start-up bench can also pass on common mode while the loop never starts.
     - moderate
     - dacp and dacn both come from y. The start-up bench uses 0.05 V in and also counts decisions that change.
     - startup (settle_cycles and the row startup_loop)
   * - R8
     - settle_cycles could be negative when the common modes settle during the ramp.
     - moderate
     - Counted from the end of the supply ramp and never negative.
     - startup, and its unit tests
   * - R9
     - The decimator had no clock or reset of its own on dvdd and could take an unknown bitstream value before the first decision.
     - moderate
     - outbuf also gives clkd on dvdd, the decimator has its own reset, and bs is 0 during reset and until the first decision.
     - comp holds y at 0 during reset; decim_reset (X or Z on any output after reset, Icarus) and decim_tb, whose reset case releases the decimator and the model apart
   * - R10
     - The reference source impedance was not budgeted. The shared Cs draws about 3 uA a pin, and 2 kohm would break the model agreement.
     - moderate
     - Benches use 100 ohm on vrefp, vrefn and vcm and 200 ohm on each input.
     - modulator_dc (the fixture's sources)
   * - R11
     - The usable input range was not stated, and without clipping in the model the loop never recovers from overload.
     - moderate
     - Full scale is the 1.0 V amplitude. The model clips both integrators, and the datasheet gives the measured range.
     - model_sndr, and the overload and DC-transfer records of the model (make corner-records, doc/records), which give the datasheet's usable range. The ideal loop without clipping did recover in these records, in 500 to 600 cycles
   * - R12
     - The non-overlap gap spreads about two times between ff_cold and ss_hot, output swing was checked only cold, and OTA thermal noise was taken equal to the switch noise.
     - moderate
     - Gap and settling window per corner, swing at ss_hot and ss_cold, OTA noise at 1.5 times the switch noise.
     - integ1_step and ota1_ac at every corner; ota1_noise (row ota1_noise_snr)
   * - S1
     - Integrator 1 drawn as two separate leaves joins its most sensitive wires (virtual grounds, outputs) only in SPICE, so a crossed or coupled wire between sc1 and ota1 would pass DRC, LVS and extraction.
     - serious
     - Integrator 1 is to be drawn as one top cell holding ota1, sc1 and their routing, and that cell is checked and extracted as a whole.
     - DRC, LVS and extraction of integ1 and integ1_step on the extracted integ1 (signoff/integ1.toml)
   * - S2
     - The random offset of OTA1 adds directly to the reading, since the virtual grounds differ by it in phase 2. No bench had mismatch on OTA1.
     - serious
     - A fixed-seed mismatch bench measures the OTA1 input offset, with three sigma held to 5 mV, half of the 10 mV DC error. The model will take the measured value.
     - ota1_offset (row ota1_offset, 30 samples)
   * - S3
     - Settling measured against the value at the end of a normal phase 2 understates the error when phase 2 ends before settling does.
     - serious
     - integ1_step holds phase 2 several times longer for the step under test, takes the final value at its end, and times settling from the p2 edge.
     - integ1_step
   * - T1
     - OTA1 held its gain only at exactly 10 uA of ibias. At ss_hot the gain over the 1.6 V differential swing fell from 65.9 dB at 10 uA to 61.6 dB at 13 uA, while ibias comes from an on-chip reference that spreads by tens of percent.
     - serious
     - ibias is 10 uA plus or minus 30%. Wider cascodes in ota1 (and ota2 at the same density) and re-centred vbcp and vbcn diodes. The least gain is now 67.7 dB at ss_hot and 13 uA.
     - ota1_ac, ota1_loop and integ1_step at 7 and 13 uA (rows ending in _ibias), the locked rows at 10 uA
   * - T2
     - OTA1 flicker noise is 2.4 times the 5 uV first budgeted, and the noise estimate was not yet a bench.
     - moderate
     - The .noise bench gives kT/C, sampled thermal and flicker noise in band and their SNR for a -6 dBFS tone.
     - ota1_noise (rows ota1_noise_snr, ota1_noise_cm, ota1_noise_thermal), and model_sndr, which runs the same analysis at its corner and takes the flicker and thermal powers
   * - T5
     - The loop margins were measured with the outputs at vcm only, where the cascodes have most headroom.
     - moderate
     - The loop benches also hold the outputs at vcm plus and minus 0.8 V in phase 2 and phase 1. Their loop-gain arithmetic sits in one include that unit tests check on known two-pole loops.
     - ota1_loop and ota2_loop (rows ending in _swing, ota1_loop_hold, ota2_loop_hold), tests/test_loop_gain.py
   * - T3
     - comp_offset drives the comparator from ideal 1 kohm sources, while in the loop it sits on OTA2's outputs, which its decision kicks by up to 225 mV of common mode.
     - moderate
     - The offset and the kickback were measured once with integrator 2 as the source. In place the offset stays within 0.3 mV of the same sample's offset on ideal sources, and the kickback has settled to under 1 mV of common mode by the end of phase 1. One of five mismatch samples tripped outside the coarse ramp and gave no figure.
     - benches/comp_in_place.sp (make comp-in-place, outside CI), doc/notes/comp.rst
   * - T4
     - The rst_n Schmitt trigger of clkgen kept the full-strength feedback that had stopped whole-modulator transients at clk edges.
     - moderate
     - Its feedback devices are now 0.3/2 um, as in the clk stage.
     - integ1_step and startup, whose rst_n edges run without a stop at every corner
   * - T6
     - Whole-modulator runs at plus and minus 0.9 V clip integrator 2 near the rails, which the model must follow.
     - note
     - None for the circuit. The model takes its swing limits from the block runs.
     - model_agree at every corner and locked input, and the DC-transfer record of the model from -1 to +1 V
   * - U1
     - Once integ1 is a listed cell, a deck that still includes spice/integ1.spice holds two definitions, and an ``.ic`` on an inner node of the hand-written hierarchy names no node of the flat extracted netlist.
     - serious
     - No deck includes spice/integ1.spice. integ1 is a listed cell in both configurations, and its inner nodes cmc, foldp and foldn are labelled in the top cell under their extracted names. integ1_step prints the first line of the integ1 it holds.
     - the logs of integ1_step, startup, power and modulator_dc, which name the integ1 they read ("extracted by the project")
   * - U3
     - ota1_loop breaks the loop between sc1 and ota1, which are one flat cell once extracted.
     - serious
     - integ1 has pins of its own for the OTA inputs (inp, inn) beside the summing nodes (sump, summ), joined one level up, in the schematic and the layout alike.
     - LVS of integ1 (29 ports); ota1_loop on the extracted integ1, broken between those pins
   * - U2
     - The planted cascode-bias fault changed only the schematic of ota1, so an unpatched layout would keep the gain once ota1_ac simulates the extracted ota1.
     - serious
     - The patch changes xschem/ota1.sch and layout/integ1.tcl alike, and its build remakes the layout and the extracted netlists.
     - the fault run of signoff/modulator.toml (spec:ota1_gain on the extracted ota1)
   * - U4
     - Configurations run one after another and extracted runs are slower, which takes CI toward its 120-minute limit.
     - serious
     - The configurations run side by side. The extracted netlists have their parallel fingers merged, which brings a clock cycle from 10.8 s back to 4.8 s. modulator_dc runs only the block runs that a DC mean depends on (amplifier gains, swing limits and offsets, the integrator steps for Cs/Ci, the comparator's offset), about 65 s at tt, and leaves noise, slew and bandwidth to model_sndr.
     - the timing runs (make time-run) and the clean-clone wall time in the README
   * - U5
     - Each order holds more work than one session of runs.
     - serious
     - The parts land in order and what is not done stays on the list of open items.
     - signoff/pending
   * - U6
     - A 22-bit signed word cannot hold +2^21, which an all-ones window gives with bs taken as plus and minus 1.
     - moderate
     - The decimator takes bs as 0 and 1, and its 22-bit word is unsigned, 0 to 2^21.
     - decim_tb's cases with bs held at 1 and at 0, which must end at exactly 2^21 and 0
   * - U7
     - Ripple at fs/2 on the reference moves the bitstream's tones near fs/2 onto the signal's own harmonic bins, which a tone search that skips harmonics never reads.
     - moderate
     - ref_tone_dbfs subtracts the complex spectrum of the same run without ripple (same input and seed) bin by bin and takes the largest in-band lobe of the difference, harmonic bins included.
     - model_sndr's ref_tone_dbfs, and the tests of scripts/spectrum.py
   * - V1
     - The open row of integ1_settle gave a reason that started with 'tool:', but signoff applies its documented rule: a row of kind analog holds only on extracted netlists, and integ1_step also held cells with no layout.
     - serious
     - The pending row says so in plain words, and names the cells that are still schematic. It closes once every cell of integ1_step is drawn and listed with its layout in signoff/integ1.toml.
     - signoff/integ1.toml
   * - V2
     - ref_tone_dbfs ran only the -6 dBFS tone. DC inputs of 1 to 8 mV with 1 mV at fs/2 on the reference give in-band tones near -64 dBFS, and the channel mostly measures slow signals.
     - serious
     - model_sndr also runs 18 DC inputs from 0.5 mV to 0.9 V, six of them under 10 mV, and prints the worst tone of all as ref_tone_dbfs, with the tone's and the DC inputs' figures beside it. The stretch row stays open with that figure.
     - model_sndr at every corner (ref_tone_dbfs, ref_tone_dc_dbfs, ref_tone_sine_dbfs), and the tests of dc_tone_dbfs in scripts/spectrum.py
   * - V3
     - The capacitor array of integ1 was not common-centroid across its width, a 46 um wire channel split it, six active units had no neighbour on their inner side, and top-plate lines crossed other units' plates.
     - moderate
     - integ1 is redrawn: each side's Cs sits in one column between its two Ci columns, so both share the centroid read back from the GDS (x = -49.5 and +49.5 um, y = 79.5 um), 22 dummies surround the 18 units, and each unit's lines run in the gap on its outer side, so no line crosses another plate and no trunk enters the array (sump to summ 1.56 fF, was 12.25). integ2 follows the same rules.
     - DRC, LVS and extraction of integ1 and integ2; the centroid and neighbour tables in the layout notes
   * - V4
     - In ota1's channels cmc coupled 12.1 fF to outn but 1.6 fF to outp, clocks ran beside cmc and the bias lines, and no ring enclosed the amplifier.
     - moderate
     - ota1's channels are mirrored about cmc, the clocks run outermost behind the supplies with the common-mode switches in a row of their own, and one substrate ring encloses ota1 (cmc to outp and outn 1.70 and 1.89 fF, cmc to p2 1.37 fF, vbn to p2 0.07 fF). integ2 is drawn the same way.
     - the p/n coupling tables in the layout notes; ota1_loop_cm and ota2_loop_cm at plus and minus 0.8 V
   * - V5
     - decim_tb passed a decimation phase off by one, because its reference is aligned on the strobe itself.
     - moderate
     - The testbench checks that the first strobe after every release of rst_n comes on exactly the 130th rising edge of clkd.
     - decim_tb, and the planted fault tests/faults/decim_strobe_phase.patch (strobe at phase 126), which must fail it
   * - V6
     - scripts/setup.sh installed matplotlib with pip into whatever python3 came first, which Debian's own python3 refuses.
     - moderate
     - Where python3's standard library is marked externally managed, setup takes Debian's python3-numpy and python3-matplotlib; any other python3 takes them from PyPI.
     - clean-clone .ci/run with Debian's python3 alone put first on the PATH (a folder that holds a link to /usr/bin/python3), since /usr/bin first would also bring Debian's older Icarus 12 (README, CI time)
   * - V7
     - The datasheet put kT/C 4.6 dB under the ideal loop's quantization noise. The ideal loop leaves about 4e-10 V² in band, so kT/C lies about 8.6 dB under it.
     - minor
     - The sentence now gives 4.0e-10 V² and 8.7 dB from a named run of the model on its ideal parameters.
     - make model (84.97 dB on model/params/ideal.params)
   * - V8
     - The model's integrator slewed from its old output, while the circuit first jumps the wrong way (0.46 V at ss_hot) and slews about 14 ns. The gain curve was measured to 1.4 V and extrapolated to the row's 1.6 V.
     - moderate
     - The block runs measure the wrong-way jump as a fraction of the step (jump_ratio) and the model slews from it. The amplifier runs read the gain at plus and minus 1.6 V.
     - model_sndr and model_agree at every corner, and the tests of wrong_way_jump and of the model's integrator step
   * - V9
     - Both amplifier loops read about 91 degrees of phase margin, more than one pole allows.
     - note
     - The amplifier notes estimate the lead from the switch resistance in series with Cs and record a small-step response at ff_cold without overshoot.
     - offline/amplifier_step.toml (ota1_step at ff_cold), and ota1_loop
   * - W4
     - ota2_loop also holds bias, so a configuration that listed integ2 alone would fail its row.
     - moderate
     - signoff/integ2.toml lists integ2 and bias with their layouts, and every configuration of kind analog lists every cell that its benches hold.
     - signoff/integ2.toml, signoff/comp.toml and signoff/integ1.toml
   * - W5
     - A dummy finger that shares a diffusion with a cascode pair is an extra device on a signal net, because LVS drops only dummies whose terminals are all on one net.
     - moderate
     - Every device, dummy or not, is a generator instance of its own with its own diffusion, and every dummy has all its terminals on a rail.
     - LVS of every drawn cell
   * - X1
     - ota1_offset passed or failed by the seed: 300 samples gave three sigma of 4.84 mV on the extracted ota1 of commit 1a012ad against the 5 mV row, so 30 samples read above or below 5 mV by the draw. The spread came about equally from the input pair, the PMOS sources and both folding sources.
     - serious
     - Every group made longer and larger at about the same W/L: input pair 240/1.5 um, PMOS sources 252/2 um, folding sources 80/2.8 and 64/2.8 um. The row takes 100 samples at every corner. Margins, settling and the fold nodes were run again on the extracted integ1 (doc/notes/ota.rst, Offset).
     - ota1_offset at every corner on 100 samples; make offset-split (sigma by device group, 300 samples at tt, 1.61 mV before and 1.04 mV after); ota1_loop and integ1_step at 7, 10 and 13 uA
   * - X11
     - clkgen's four RC taps drive plain inverters, which conduct for 6 to 8 ns each edge on the avdd that the amplifiers share, and the open item that names a sharper edge there as the lever for the simulator was untested.
     - minor
     - Open in part. The lever idea was tried on a diagnostic copy outside the product: with the Schmitt stage of the clock input at the four taps, the two ff_cold runs that stopped with chgtol 1e-13 finished, with the same bits as the unmodified design at chgtol 5e-14 (doc/notes/modulator.rst, Speed of the whole-modulator runs). The Schmitt stages are not in the product yet, and clkgen_timing's supply current after them is not measured.
     - the diagnostic runs of doc/notes/modulator.rst; clkgen_timing's supply current before (18.6 to 24.3 uA over the corners, working tree of c4d8b19)
   * - Z1
     - Row bs_delay counts from p1, not from clk as the datasheet said, and the decimator's constraints took bs at least 30 ns after clkd, where ff_cold gives 15.6 ns.
     - moderate
     - Delays from clk measured in the whole modulator, minimum input delay 0 ns.
     - the datasheet's timing table; decim_flow
