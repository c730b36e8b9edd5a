arlmonitoradc datasheet
=======================

arlmonitoradc is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator with a sinc3 decimator by 128, built on IHP SG13G2 for the diagnostics channel of an
optical-transceiver chip. It digitises slow signals such as laser bias, photodiode power, supply and
temperature. The modulator runs from a 3.0 to 3.6 V analog supply at fs = 2.048 MHz with an
oversampling ratio of 128, so the signal band is 8 kHz and the decimator gives 16,000 words a second.
Full scale (FS) is ±1.0 V differential, set by a 1.0 V differential reference, so 1% FS is 10 mV.
The junction range is -40 to 105 C.

Function
--------

Two delaying integrators in the Boser–Wooley arrangement weight their input and their feedback by
the same Cs/Ci = 1/2. With the comparator's effective gain of 4 the output is

.. math::

   Y(z) = X(z)\,z^{-2} + E(z)\,(1 - z^{-1})^2

so the signal passes with two clock periods of delay and the quantization noise is shaped by a
second-order high-pass. The loop is described in "Oversampling and Low-Order ΔΣ Modulators", section
"2nd-order modulator with two delaying integrators". A single-bit feedback DAC is inherently linear,
so the modulator needs no trimming or element matching.

The modulator delivers a bitstream bs with its clock clkd on the 1.2 V digital supply. The decimator
takes bs as 0 and 1 and delivers a 22-bit unsigned word, 2^20 at zero input.

Product choices
---------------

Fully differential path
   Input, reference, both integrators and the comparator are differential. Even-order distortion,
   charge injection and supply and substrate noise appear as common mode and are rejected.

Bottom-plate sampling
   The top-plate switches (to vcm in phase 1, to the virtual ground in phase 2) open before the
   bottom-plate switches on delayed phases p1d and p2d. The charge that the top-plate switch injects
   is then the same for every input and shows up as a small offset, not as distortion.

Switched-capacitor common-mode feedback
   Each folded-cascode amplifier sets its output common mode with a switched-capacitor CMFB (0.4 pF
   sense capacitors refreshed by 0.1 pF a side), which costs no static current and no output swing.

Cs sized for kT/C at 105 C
   Cs of integrator 1 is 3 pF a side (Ci 6 pF), so the in-band kT/C noise of both phases and both
   sides, 4kT/(Cs OSR), is 5.4e-11 V² at 105 C. The ideal loop leaves 4.0e-10 V² of quantization
   noise in band for a -6 dBFS tone (84.97 dB, ``make model`` on model/params/ideal.params, run on the
   model at commit 63ddada), so kT/C lies 8.7 dB under it. Integrator 2 (Cs 0.5 pF, Ci 1 pF) and the comparator are noise-shaped and are sized for
   settling and area.

Capacitors are cap_cmim units of 1 pF, transistors are sg13_hv devices, and the switches are
transmission gates.

Pins and levels
---------------

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V, 0 V
     - analog supply of every block but the output buffer
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - supply of the output buffer and of the decimator
   * - vinp, vinn
     - input
     - vcm ± 0.5 V
     - differential input, ±1.0 V full scale
   * - vrefp, vrefn
     - input
     - vcm + 0.5 V, vcm - 0.5 V
     - 1.0 V differential reference
   * - vcm
     - input
     - 1.5 V
     - common mode of input, reference, top plates and amplifier outputs
   * - ibias
     - input
     - 10 µA ± 30% into the pin
     - reference current of the bias tree, from an on-chip reference
   * - clk
     - input
     - avdd CMOS, 2.048 MHz
     - phase 1 while high, phase 2 while low
   * - rst_n
     - input
     - avdd CMOS
     - low shorts both integrating capacitors and holds the decision at 0
   * - bs
     - output
     - dvdd CMOS
     - bitstream, 1 for a positive decision
   * - clkd
     - output
     - dvdd CMOS
     - copy of clk for the decimator

Each pin was simulated through a real source: 200 Ω on each input, 100 Ω on vrefp, vrefn and vcm,
50 Ω and 2 ns edges on clk and rst_n, and 10 µA with 10 MΩ and 1 pF in parallel on ibias. The
reference pins draw fs Cs (1 - x²)/2 on average, about 3 µA a pin, so their source impedance must
stay near 100 Ω to keep the DC error under 0.03% FS.

Timing of bs and clkd
---------------------

The comparator decides in phase 1, while both integrators hold their outputs. clkgen starts phase 1
(p1) after the rising edge of clk, once phase 2 has ended and the non-overlap delays have passed, and
buffers clk for outbuf, which drives clkd. bs settles within 40 ns of the rising edge of clk and holds
its value for the whole cycle. The decimator registers bs on the falling edge of clkd, half a cycle
after bs changes.

.. list-table:: Delays after clk crosses avdd/2, whole modulator on the extracted leaves
   :header-rows: 1

   * - corner
     - p1 rises
     - clkd rises
     - bs changes
     - bs after clkd rises
   * - tt, 3.3 V, 27 C, dvdd 1.2 V
     - 18.3 ns
     - 2.7 ns
     - 23.7 to 27.1 ns
     - 21.0 to 24.5 ns
   * - ss_hot, 3.0 V, 105 C, dvdd 1.08 V
     - 25.6 ns
     - 4.1 ns
     - 33.6 to 38.8 ns
     - 29.5 to 34.8 ns
   * - ss_cold, 3.0 V, -40 C, dvdd 1.08 V
     - 21.5 ns
     - 3.7 ns
     - 27.9 to 29.6 ns
     - 24.3 to 26.0 ns
   * - ff_cold, 3.6 V, -40 C, dvdd 1.32 V
     - 13.6 ns
     - 1.8 ns
     - 17.4 to 19.3 ns
     - 15.6 to 17.5 ns

p1 and clkd are timed at avdd/2 and dvdd/2, and bs at dvdd/2. Each corner is one transient of 288
decisions after reset at one DC input, 0.05 V at tt and ss_hot (218 changes of bs) and -0.9 V at
ss_cold and ff_cold (29 changes). The runs took the deck of modulator_dc on the extracted leaves of
commit c6480b0, outside CI, with the pin sources above, dsm2.spice's wire loads and 20 fF on bs and
on clkd, and saved clk, p1, clkd and bs. The comparator and outbuf alone put bs at most 12.1 ns after
p1 rises (row bs_delay of signoff/comp.toml, ±5 mV on v2, worst at ss_hot, clean-clone CI run of
commit ab59c94). In the loop they took up to 13.3 ns after p1 (ss_hot).

While rst_n is low, bs is 0, and it stays 0 until the first decision after rst_n rises, so the
decimator never sees an unknown value.

.. include:: decimator.rst

Figures
-------

The table is generated from the values of one sign-off run. Each figure is the worst over the four
corners (tt at 3.3 V and 27 C, ss at 3.0 V and 105 C, ss at 3.0 V and -40 C, ff at 3.6 V and -40 C),
over the DC inputs, ibias values and switch voltages that a row takes, and over its mismatch samples.
The source column says what was simulated. Every bench simulates the extracted netlists of the drawn
cells (Magic's extraction with parallel fingers merged and shorted dummies dropped), with estimated
wire loads between the blocks, which are not drawn yet. Model rows take their parameters from block
simulations at the same corner on the same netlists. Figures
that come from .noise (the OTA1 noise rows) are estimates for a clocked circuit.

.. include:: figures.rst

Usable input range
------------------

The usable input range is measured on the model, because records this long cannot run on
transistors. The model takes its parameters from the block runs of model_sndr at tt and at ss_hot,
then the corner of the least SNDR, in the clean-clone CI run of commit 6dce352
(``make corner-records RUN=... WORST=ss_hot``), with the model as it was before it slewed from the
integrators' wrong-way jump and read the gain edge at ±1.6 V. These records were not run again on the
present model and the extracted leaves. The transistor runs hold the three locked DC inputs
from -0.6 to 0.7 V, where model and transistors agree within the model_agree row of the figures.

For a sine at 1 kHz the SNDR is 78 dB or more from -6 dBFS up to -2 dBFS at both corners and peaks
near -4 dBFS. At -1 dBFS it falls to 79.2 dB at tt and 77.6 dB at ss_hot, and at 0 dBFS the loop
overloads (43.7 dB). The usable range for an AC input is therefore up to -2 dBFS (0.79 V peak,
differential). For DC inputs the decoded mean stays within 0.033% FS of the input from -1.0 to
+1.0 V at both corners, because the measured swing limits of both integrators (±2.6 V differential at
ss_hot) are not reached. After 4096 cycles of +1.2 V, -1.2 V or a 1.5 V sine, the loop tracks a
-6 dBFS tone again from the first cycle after the overload (the overload record).

.. list-table:: Records of the model (doc/records, ``make corner-records``)
   :header-rows: 1

   * - record
     - tt
     - ss_hot
   * - SNDR at -6 dBFS
     - 83.7 dB
     - 82.9 dB
   * - peak SNDR
     - 84.7 dB at -4 dBFS
     - 84.3 dB at -4 dBFS
   * - SNDR at -1 dBFS and at 0 dBFS
     - 79.2 dB, 43.7 dB
     - 77.6 dB, 43.7 dB
   * - largest DC error from -1.0 to +1.0 V
     - 0.032% FS
     - 0.033% FS
   * - cycles to recover after overload (±1.2 V DC, 1.5 V sine)
     - 0
     - 0

.. figure:: model_spectrum.png
   :width: 100%

   Spectrum of the model for a -6 dBFS, 1 kHz tone at ss_hot, 2^16 bits, on the parameters that
   model_sndr took at that corner in the clean-clone CI run of commit 6dce352.

.. figure:: model_sndr.png
   :width: 100%

   SNDR of the model in 8 kHz against the input level, at tt and at ss_hot, on the same
   parameters (doc/records/sndr_level.csv).

.. figure:: dc_error.png
   :width: 100%

   Error of the sinc2-weighted mean of 256 bits on transistors (every leaf extracted) at the three
   locked inputs, every corner, from the clean-clone CI run of commit ab59c94.

Model
-----

The real-number SystemVerilog model (model/dsm2_model.sv, doc/model.rst) runs the loop one clock
period at a time with each integrator's finite gain, settling, slew, clipping and offset, the
comparator's offset, and the kT/C, white and flicker noise of integrator 1 as seeded samples. Every
parameter is taken at the corner from block simulations on the same netlists as the other benches
(doc/notes/model_params.rst): the amplifiers' gain over the swing, swing limits and offsets, the
step of each integrator for Cs/Ci, its time constant, slew rate and settling window, the
comparator's offset, and OTA1's noise from .noise. modulator_dc compares the model with the
transistors on the sinc2-weighted mean at each corner and input (model_agree). The parameters of
the clean-clone CI run of commit ab59c94 are:

.. include:: model_params.rst

OTA1's input-referred flicker noise is 8.2 µV rms from 31.25 Hz to 8 kHz at ss_hot (5.3 to 6.7 µV at
the other corners), from the .noise analysis that model_sndr runs at each corner in the same run
(noise_flicker_inband_v2 in the table above). It now lies near the kT/C and thermal terms. OTA1's
input offset from mismatch is the ota1_offset row of the figures, three sigma of 100 fixed-seed
samples at each corner on the extracted ota1: mean plus and minus three sigma lie within -3.5 and
3.3 mV at every corner. It adds directly to the input, so it is the main part of the untrimmed DC
offset of the converter.

Layout
------

Every leaf is drawn in Magic by a script of its own under layout/, from the kit's device generators
and a few shared drawing procedures (layout/draw.tcl). Integrator 1 is one cell, integ1, that holds
ota1 with its common-mode feedback, the sc1 switches and the 1 pF unit capacitors. Cs and Ci of each
side share one centroid, every active unit has a unit or a dummy on all four sides, and the routing
channels of ota1 are mirrored about its common-mode net with the clocks outside them. Integrator 2
(integ2, with ota2 and sc2) is drawn the same way with 0.5 pF units. bias, clkgen, comp, dacsel and
outbuf are drawn as they are, and clkgen, comp and dacsel, which switch every cycle, sit in a double
ring. The layout notes (doc/notes/layout.rst) give each cell's floorplan, centroid and coupling
tables. The top cell that places and joins the leaves is not drawn yet.

.. list-table:: Drawn cells in the clean-clone CI run of commit ab59c94 (signoff/integ1.toml, integ2.toml and comp.toml)
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - Wiring capacitance (fF)
     - LVS
     - DRC
   * - integ1
     - 100,561
     - 2218
     - 75 devices and 29 ports match
     - no violation
   * - integ2
     - 54,174
     - 1133
     - 63 devices and 29 ports match
     - no violation
   * - clkgen
     - 23,643
     - 593
     - 88 devices and 15 ports match
     - no violation
   * - comp
     - 9,841
     - 391
     - 29 devices and 9 ports match
     - no violation
   * - bias
     - 3,931
     - 172
     - 11 devices and 7 ports match
     - no violation
   * - dacsel
     - 3,763
     - 143
     - 18 devices and 8 ports match
     - no violation
   * - outbuf
     - 792
     - 42
     - 8 devices and 6 ports match
     - no violation

.. figure:: integ1_layout.png
   :width: 100%

   Layout of integ1, drawn by layout/integ1.tcl (scripts/layout_png.py).

.. figure:: integ2_layout.png
   :width: 100%

   Layout of integ2, drawn by layout/integ2.tcl (scripts/layout_png.py).

.. figure:: cells_layout.png
   :width: 100%

   bias, clkgen, comp, dacsel and outbuf side by side, each drawn by its own script (scripts/layout_png.py).
