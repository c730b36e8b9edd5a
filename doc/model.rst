Real-number model
=================

model/dsm2_model.sv is a clock-by-clock model of the modulator in SystemVerilog reals. It runs the
two delaying integrators of the loop with the non-idealities that the block simulations measure, and
gives the bitstream on the same pin and with the same timing as the circuit's bs. It runs in Icarus
(``iverilog -g2012``) and in Verilator 5 (``--binary --timing``), lint-clean with ``-Wall``, and both
give the same bits for the same seed.

Operation
---------

At every rising edge of clk the comparator decides from integrator 2, then both integrators advance
by one clock period. All voltages are differential.

.. list-table:: One clock period n
   :header-rows: 1

   * - Step
     - Value
   * - decision
     - y = +1 if v2 + comp_offset ≥ 0, otherwise -1
   * - reference
     - vref = ref_v + ripple_v (-1)^n
   * - input
     - x = vin_v + tone_v sin(2π tone_hz n / clock_hz)
   * - integrator 1 input
     - u1 = x + integ1_offset + noise - y vref
   * - integrator 2 input
     - u2 = v1 + integ2_offset - y vref
   * - both integrators
     - v ← step(v, u), from the old v1 and v2

n counts the decisions from 0 at the first rising edge after rst_n rises. bs takes the decision
40 ns after the rising edge and holds it for the cycle (1 for y = +1). While rst_n is low both
integrators are held at 0 and bs is 0, so the first decision after reset is +1.

Each integrator step follows the finite-gain and settling formulas of "Oversampling and Low-Order
ΔΣ Modulators" (sections "finite op-amp gain" and "finite slew rate and bandwidth"). With g the
integrator's gain and A the OTA gain at the present output:

- A in dB falls from the mid value at 0 V to the edge value at ±1.6 V, quadratic in v / 1.6 V,
  and goes on falling along the same curve beyond.
- The target is t = (1 + A) / (1 + A + g) v + g A / (1 + A + g) u, and the step is d = t - v.
- When the bottom plates move, the output first jumps the wrong way by j \|d\| (j is jump_ratio),
  so the amplifier travels D = (1 + j) \|d\| from v - sign(d) j \|d\| to t.
- With τ = 0 the output reaches t.
- For D ≤ SR τ the settling is linear and leaves sign(d) D exp(-Tw / τ) of the travel.
- Otherwise the output slews for t_slew = D / SR - τ and leaves SR τ exp(-(Tw - t_slew) / τ).
  A window shorter than t_slew ends the step at t - sign(d) (D - SR Tw).
- The output is clipped to [out_min_v, out_max_v].

The input noise of integrator 1 is the sum of white Gaussian samples and a flicker sample. The white
samples carry noise_ktc_inband_v2 + noise_thermal_inband_v2, spread evenly up to clock_hz / 2, so
each sample has that power times (clock_hz / 2) / band_hz. The flicker sample is the sum of 16
first-order sections with equal variance and corners an octave apart from 1.95 Hz to 64 kHz, which
gives a 1/f density through the band. Its scale is set from the exact band power of each sampled
section, so that the power from 31.25 Hz to band_hz is noise_flicker_inband_v2. The generator is
splitmix64 with Box-Muller, seeded by +seed, so Icarus and Verilator draw the same numbers.

Parameter file
--------------

The file holds one ``name = number`` line for each name below. ``#`` starts a comment and blank
lines are allowed. A number is a decimal with an optional exponent (no nan or inf). A missing file,
a missing, repeated or unknown name, a line of another form, and a value out of range (a gain, slew
or window that is not positive, a negative τ, jump ratio or noise power, out_max_v not above out_min_v, a band
outside 31.25 Hz to clock_hz / 2) stop the model with ``$fatal``.

.. list-table:: Parameters
   :header-rows: 1

   * - Name
     - Meaning
   * - clock_hz, band_hz, ref_v
     - clock, band edge, differential reference
   * - integ1_gain
     - Cs/Ci of integrator 1 (ideal 0.5)
   * - integ1_ota_gain_mid_db, integ1_ota_gain_edge_db
     - OTA1 DC gain at 0 V and at ±1.6 V differential output
   * - integ1_tau_ns, integ1_slew_v_per_us, integ1_window_ns
     - settling time constant (0 settles fully), slew rate, settling window
   * - integ1_out_max_v, integ1_out_min_v
     - clipping levels
   * - integ1_offset_mv
     - OTA1 input offset, added to integrator 1's input
   * - integ1_jump_ratio
     - wrong-way jump of the output when the bottom plates move, over the step (0 for none)
   * - integ2\_...
     - the same for integrator 2
   * - comp_offset_mv
     - comparator offset
   * - noise_ktc_inband_v2, noise_thermal_inband_v2, noise_flicker_inband_v2
     - in-band input-referred noise powers of integrator 1

model/params/ideal.params is the ideal loop. model/params/estimate.params holds hand-set estimates
of the first cut (OTA gain 70 dB at mid swing and 66 dB at the edge, τ 15 ns, 50 V/µs, window
215 ns, clipping ±1.6 V, offsets 1.5 mV and 2.8 mV, noise from the noise budget, and wrong-way
jumps of 0.93 and 0.63 of the step, near those of the ss_hot block runs). It is not taken from block
simulations.

.. list-table:: Plusargs
   :header-rows: 1

   * - Plusarg
     - Default
     - Function
   * - +params=FILE
     - required
     - parameter file
   * - +vin_v=X
     - 0
     - DC input
   * - +tone_v=A, +tone_hz=F
     - 0
     - sine input, peak amplitude and frequency
   * - +ripple_v=R
     - 0
     - amplitude of the fs/2 tone on the reference
   * - +seed=N
     - 1
     - noise seed
   * - +overload_cycles=N, +overload_v=X, +overload_tone_v=A
     - 0
     - input X plus a sine of A at tone_hz for the first N cycles after reset

A testbench can wait for ``ready``, which the model sets once the parameters are read, and then take
``clock_hz`` from the instance. model/model_top.sv is the standalone testbench. It clocks the model at clock_hz, holds reset for two
cycles and writes the decision read at each falling edge to +bits=FILE, one a line, for +cycles=N
cycles.

Runner and measurements
-----------------------

scripts/model.py compiles the model once per folder and runs it with Icarus. ``run(params, folder,
cycles, ...)`` returns the decisions after reset and raises MeasurementError on a compile error, a
``$fatal``, a vvp error or a bit file of the wrong length. ``read_params`` and ``write_params``
follow the reader's rules.

scripts/spectrum.py takes the bits as ±1 through a 4-term Blackman-Harris window (main lobe 4 bins
either side). ``sndr_db`` sums the tone's main lobe as signal and every other bin from bin 4 to
band_hz as noise and distortion. 0 dBFS is a full-scale sine.

The reference ripple is judged on two kinds of run, each with 1 mV of fs/2 ripple. For the -6 dBFS
tone, ``ref_tone_dbfs`` compares the run against one with the same input and seed and no ripple. The
complex spectra are subtracted bin by bin, and the largest lobe of the difference in the band (outside
the DC and signal lobes) is the reference tone. This catches the bitstream's tones near fs/2 that the
ripple moves onto the signal's harmonic bins. The two runs' quantization noise decorrelates, so the
floor of the difference is about 3 dB above either run's. For DC inputs, which are the channel's main
use, ``dc_tone_dbfs`` takes the largest lobe of the rippled run itself from bin 8 to band_hz, since a
DC run has no harmonics of its own. model_sndr runs 18 DC inputs from 0.5 mV to 0.9 V, six of them
under 10 mV, and prints the worst of all as ref_tone_dbfs, with the tone's and the DC inputs' figures
and the worst input beside it.

model_sndr runs its 20 records of 2^16 bits on one Verilator image of the model, which takes about
20 s to build and 0.2 s a run, where Icarus takes 17 s a run with noise. Both give the same bits for
a seed.

scripts/model_records.py runs the tone (``make model PARAMS=file``) and the records. Both take the
-6 dBFS tone as 0.5 V at 1 kHz, 2^16 bits after 256 settling bits and seed 1.

.. list-table:: Tone figures (``make model``)
   :header-rows: 1

   * - Parameters
     - sndr_db
     - ref_tone_dbfs
   * - ideal
     - 84.97
     - -85.42
   * - estimate
     - 82.99
     - -87.49

A noise-limited SNDR from one record scatters by about ±1 dB from seed to seed. With integ1_gain at
1.0, as a Ci of three units instead of six gives, the SNDR falls to 45.7 dB on the ideal file and
25.2 dB on the estimate.

Records
-------

``make model-records PARAMS_TT=file PARAMS_WORST=file`` writes doc/records/sndr_level.csv,
dc_transfer.csv and overload.csv, each labelled with the stem of its parameter file. A point whose
run fails is a row that says so, and the command then exits non-zero. ``make model-plots
PARAMS=file`` draws doc/model_spectrum.png from a -6 dBFS run and doc/model_sndr.png from the
records. The committed records come from the parameters that model_sndr took at tt and at ss_hot in the
clean-clone CI run of commit 6dce352 (``make corner-records``), and the datasheet quotes them.

The DC transfer is the mean of 2^15 bits after 512 settling bits. Overload recovery drives the loop
for 4096 cycles and then applies the -6 dBFS tone. It is the first cycle after the overload from
which every 256-bit sinc2 mean of the bits agrees within 0.1% FS with the run that had no overload
(two seeds of the same tone differ by under 0.05% FS through this filter).

.. list-table:: Records of an earlier run of the same target on the ideal and estimate files
   :header-rows: 1

   * - Figure
     - ideal
     - estimate
   * - peak SNDR
     - 87.5 dB at -4 dBFS
     - 84.3 dB at -3 dBFS
   * - SNDR at -1 and 0 dBFS
     - 78.3 dB, 39.4 dB
     - 78.3 dB, 48.1 dB
   * - SNDR at -80 dBFS
     - 12.2 dB
     - 9.2 dB
   * - largest DC error from -0.99 to +0.99 V
     - 0.0083% FS at -0.96 V
     - 0.50% FS at -0.99 V (0.15% of it is the 1.5 mV offset)
   * - DC input where every bit is the same
     - ±1.0 V
     - +1.0 V
   * - overload recovery, +1.2 V, -1.2 V, 1.5 V sine
     - 536, 580, 505 cycles
     - 0, 0, 0 cycles

Usable range
------------

With the estimate parameters SNDR peaks at -3 dBFS, is still 78 dB at -1 dBFS and collapses at
0 dBFS. The DC error stays within 0.6% FS from -1.0 to +0.99 V. At +1.0 V the loop saturates and
every bit is the same, so the tracked DC range is ±0.99 V. The clipped integrators of the estimate recover from overload within the first
sinc2 window. With the ideal, unclipped integrators the loop winds up and needs about 500 to
600 cycles.

Reference ripple
----------------

1 mV at fs/2 on the reference multiplies the bitstream by (-1)^n, which moves its large quantization
noise near fs/2 into the band unshaped. The in-band floor rises broadly, not at one tone: SNDR falls
from 85.0 to 70.0 dB with the ideal parameters, while the largest single lobe of the added content
is -85.4 dBFS. Small DC inputs fare worse. Their idle tones near fs/2 are moved into the band as
single tones: with the parameters of tt, inputs from 1 to 5 mV give tones of -64 to -66 dBFS,
while inputs from 8 mV to 0.9 V stay between -87 and -91 dBFS (model_sndr at tt on the working tree
of commit 63ddada, schematic leaves and extracted integ1).
