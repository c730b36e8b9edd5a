Amplifiers and bias
===================

Design
------

Both integrator amplifiers are fully differential folded cascodes. The PMOS input pair sits in its own
well, tied to the common source. NMOS folding sources take the input current, and each fold node has two
sources in parallel: one on ``vbn`` and one on the common-mode control node ``cmc``. The switched-capacitor
common-mode feedback keeps Cc permanently between each output and ``cmc``. The refresh capacitors are
charged between ``vcm`` and ``vbn`` in phase 1 and placed across Cc in phase 2, so Cc holds the output
common mode in every phase and ``cmc`` settles at ``vbn`` plus the output common-mode error.

ota2 is ota1 at a quarter of the current, with Cc 0.1 pF and refresh capacitors of 0.05 pF.

The bias cell mirrors the reference into a PMOS unit (20/1 um in two fingers) and an NMOS unit
(10/2 um in two fingers). Both references are low-voltage cascoded, and their cascodes (20/0.5 um PMOS,
22/1 um NMOS) run at the current density of the ota1 cascodes, so the unit sees the same drain voltage as
the tail and source devices that copy it. ``vbcp`` and ``vbcn`` come from diodes (2.5/2 um PMOS and
1.7/4 um NMOS) fed from the reference.

ibias is 10 uA with a spread of 30%, and every current of both amplifiers follows it. The diodes set the
drain voltage of the PMOS sources and of the folding sources, and that voltage grows with the current
faster than the saturation voltage of the devices it protects. The diodes are sized so that at 13 uA and
ss_hot the PMOS cascode keeps 0.11 V and the NMOS cascode 0.08 V over their saturation voltage at a
2.3 V and a 0.7 V output, while at 7 uA and ss_cold the PMOS sources keep 0.13 V and the folding sources
0.1 V (operating points of the ota1_ac circuit at the ends of its sweep). The cascodes are wide (120/0.5 um PMOS, 120/1 um NMOS in ota1), so their own saturation voltage is
near 0.18 V at 13 uA and ss_hot. ota2 has cascodes of the same current density (30/0.5 um and 30/1 um).

.. list-table:: Devices of ota1
   :header-rows: 1

   * - device
     - function
     - W/L (um), fingers
   * - M1
     - tail, 11 bias units
     - 220/1, 22
   * - M2, M3
     - input pair
     - 240/1.5, 24
   * - M4, M5
     - PMOS sources
     - 252/2, 24
   * - M6, M7
     - PMOS cascodes
     - 120/0.5, 24
   * - M8, M9
     - NMOS cascodes
     - 120/1, 24
   * - M10, M11
     - folding sources on ``vbn``
     - 80/2.8, 8
   * - M12, M13
     - folding sources on ``cmc``
     - 64/2.8, 8
   * - M14 to M29
     - refresh switches
     - 1/0.45 NMOS, 2/0.45 PMOS
   * - C1, C2
     - Cc, 0.4 pF
     - 16.33 x 16.33
   * - C3, C4
     - refresh, 0.1 pF
     - 8.165 x 8.165

.. list-table:: Currents at tt, 3.3 V, 27 C
   :header-rows: 1

   * - cell
     - tail
     - each PMOS source
     - each fold node
     - supply current
   * - ota1
     - 118 uA
     - 58 uA
     - 66 uA on vbn, 50 uA on cmc
     - 233 uA
   * - ota2
     - 30 uA
     - 13 uA
     - 15 uA on vbn, the rest on cmc
     - 58.7 uA
   * - bias
     -
     -
     -
     - 32.1 uA

The currents of ota1 are from the operating point of the ota1_offset circuit on the schematic at tt
and 10 uA without mismatch (commit ae89da3), the bias current from that of the ota1_ac circuit before
the resize, and ota2's from its first-cut runs, since only its cascodes changed.

The input pair, the PMOS sources and both folding sources are sized for offset as well as for their
currents (see Offset). Their lengths differ from those of the bias units that they copy (PMOS 1 um,
NMOS 2 um), so their currents are set by width at tt and follow the units only to within a few
percent over the corners. The common-mode loop takes up the difference, and the output common mode
stays within 19 mV of vcm in every ac bench.

Testbenches
-----------

``ota1_ac`` closes ota1 in an inverting stage of gain -1 with 1 GOhm resistors, sweeps the differential
output from -1.6 V to +1.6 V in 0.2 V steps and takes the open-loop gain as the ratio of the differential
output to the differential input of a 1 Hz analysis at each point. ``gain_min_db`` is the least of these.

``ota1_loop`` and ``ota2_loop`` place the amplifier in sc1 or sc2 with every switch control held at a dc
level through 50 Ohm. The switches are frozen in phase 2, in phase 1, and in reset (reset with phase 1,
the lightest load). ota1 is also loaded by integrator 2's sampling capacitors. The differential loop is
broken between the summing nodes and the amplifier inputs, and the loop gain comes from a voltage and a
current injection (the double-injection method), because the input pair's gate capacitance is too large
for a plain voltage injection. The common-mode loop is broken at the gates of the two devices on ``cmc``:
their gm is cancelled in ac by controlled sources, and test sources of the same gain drive the fold nodes.
ota1_loop holds the drawn integ1, whose extracted netlist has no single device on ``cmc``, so that gm is
measured in a 1 Hz analysis before each loop: a test current drives ``cmc``, each fold node is held at ac
ground by 1 F, and gm is the current into that capacitor over the voltage on ``cmc``. The capacitor is
altered to 1e-21 F for every other analysis. The differential break of ota1_loop lies between the summing-node pins (sump, summ) and
the amplifier input pins (inn, inp) of integ1, which the level above joins.
Phase margin is 180 degrees plus the phase of the loop gain where its magnitude falls through 0 dB. The
loop-gain formulas sit in one control include, ``benches/loop_gain.inc``. The unit tests
(tests/test_loop_gain.py) run the same include and the same measure on two loops of ideal elements with
the breaks of the benches: a differential two-pole loop whose input capacitance equals Cs plus Cf, so
that both injections matter (60.066 degrees against 60.066 in closed form), and a common-mode two-pole
loop with its gm cancelled and replaced (57.204 against 57.204). The tolerance is 0.1 degree. The tests
also run copies of the include with the factor 2 dropped or a sign swapped, which must miss by more than
1 degree or fail, and a garbled deck and a missing include, which must fail.

Each phase is measured with the outputs at vcm, and phase 2 and phase 1 again with the outputs held at
vcm plus and minus 0.8 V (1.6 V differential, either sign), where the cascodes have least headroom. The
hold is a dc source in series with each summing-node tie, so the charge on Ci sets the outputs while the
summing nodes stay at vcm. Reset shorts Ci, so its outputs never sit off vcm and it is not held.
``hold_err_mv`` is the largest distance of the differential output from the held value.

In these ac benches the summing nodes and ``cmc`` have no dc path. Each summing node is tied to the output
of its side (across Ci) and ``cmc`` to ``vbn`` plus the output common-mode error, the dc equivalent of the
refresh branch. The ties are 1 TH inductors, so they act only at dc.

The benches ``ota1_ac``, ``ota1_loop``, ``ota2_loop``, ``ota1_noise`` and ``integ1_step`` take the
reference current as the parameter ``ibias`` (10 uA unless a row sets it), and rows of the project's own
hold the ota1 figures at 7 and 13 uA.

``ota1_offset`` closes ota1 in unity feedback and prints the differential output, which equals the input
offset within 1/gain. Each run is one mismatch sample of the kit's statistical models.

``ota1_noise`` closes ota1 in unity feedback with the noise input in series with one amplifier input and
reads the input-referred density of a .noise analysis, run without KLU because KLU breaks .noise. The
figures are an estimate from .noise, because ngspice has no periodic noise analysis and its devices make
no noise in a transient. ``density_1k_nv`` is the density at 1 kHz, ``white_nv`` the density at 1 MHz,
and ``inband_uv`` the rms integral from 31.25 Hz to 8 kHz. A second ota1 in the same deck sits in the
phase-2 network of integrator 1 (Cs 3 pF and Ci 6 pF a side, as plain capacitors) and gives the -3 dB
frequency from its input to its summing nodes. The noise bandwidth is pi/2 times that frequency, because
the summing nodes follow the input through the gate capacitance far above it, so an integral of the whole
transfer would count that floor. ``noise_snr_db`` is the SNR of a -6 dBFS tone (0.125 V^2 differential)
against three powers referred to the input in band:

.. list-table::
   :header-rows: 1

   * - source
     - in-band power
   * - kT/C of both phases on Cs
     - 4kT/(Cs OSR), at the temperature of the corner
   * - OTA1 thermal noise, sampled once a cycle and folded into the Nyquist band
     - white density squared, times the noise bandwidth, over OSR
   * - OTA1 flicker noise
     - in-band integral squared, less the white density squared times the band

``thermal_ratio`` divides the white density squared by 4kT(2/3)/gm of the two input devices (gm measured
as in ota1_loop, from the current that the input pair drives into its 1 F fold-node short at 1 Hz), and shows
that the kit's devices make noise in .noise. A folded cascode adds the folding and PMOS sources, which
gives about 5. ``out_cm_err_mv`` guards the operating point as in the other ac benches.

Results
-------

The tables of this section hold ota1 before its resize for offset, whose figures are in Offset. All figures are from the schematic netlists, simulated with ``signoff sim`` and the bench at its commit.
Nothing is extracted. The benches now simulate the extracted ota1 and integ1, and their figures are in
Layout of integrator 1, section Modulator benches on the extracted cell. The ibias runs are ``--at ibias=7u,10u,13u``.

.. list-table:: ota1_ac gain_min_db in dB (signoff sim ota1_ac, every corner, commit bb828bb)
   :header-rows: 1

   * - ibias
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 7 uA
     - 71.56
     - 70.93
     - 71.58
     - 71.51
   * - 10 uA
     - 71.36
     - 69.93
     - 71.46
     - 71.46
   * - 13 uA
     - 70.82
     - 67.73
     - 71.17
     - 71.29

The output common-mode error of ota1_ac is 9.3 to 12.0 mV, the largest at ss_hot and 13 uA. Before the
change the gain at ss_hot was 68.2, 65.9 and 61.6 dB at 7, 10 and 13 uA (scratch runs of the ota1_ac
circuit on the first-cut netlists, and ``signoff sim ota1_ac --corner ss_hot --at ibias=13u`` for 13 uA).

.. list-table:: ota1_loop, least margin over the four corners in degrees (signoff sim ota1_loop, every corner, commit bb828bb)
   :header-rows: 1

   * - figure
     - 7 uA
     - 10 uA
     - 13 uA
   * - dm_pm_deg
     - 90.41 ff_cold
     - 91.39 ff_cold
     - 92.26 ff_cold
   * - dm_pm_p1_deg
     - 80.31 ff_cold
     - 80.33 ff_cold
     - 80.43 ff_cold
   * - dm_pm_rst_deg
     - 78.19 ff_cold
     - 78.04 ff_cold
     - 78.08 ff_cold
   * - cm_pm_deg
     - 91.12 ff_cold
     - 91.61 ff_cold
     - 92.06 ff_cold
   * - cm_pm_p1_deg
     - 95.31 ff_cold
     - 95.64 ff_cold
     - 95.98 ff_cold
   * - cm_pm_rst_deg
     - 95.13 ff_cold
     - 95.44 ff_cold
     - 95.75 ff_cold
   * - dm_pm_swing_deg
     - 90.40 ff_cold
     - 91.38 ff_cold
     - 92.25 ff_cold
   * - dm_pm_p1_swing_deg
     - 80.14 ff_cold
     - 80.15 ff_cold
     - 80.25 ff_cold
   * - cm_pm_swing_deg
     - 91.12 ff_cold
     - 91.61 ff_cold
     - 92.06 ff_cold
   * - cm_pm_p1_swing_deg
     - 95.27 ff_cold
     - 95.61 ff_cold
     - 95.95 ff_cold
   * - out_cm_err_mv
     - 10.47 ss_hot
     - 11.28 ss_hot
     - 11.96 ss_hot

hold_err_mv stays under 0.36 mV. At ss_hot and 10 uA the margins are 97.9 (p2), 86.7 (p1) and 84.9 (reset)
degrees differential and 94.9, 99.3 and 98.8 degrees common mode, and at ss_cold 97.3, 84.7, 82.9 and
94.1, 97.7, 97.3.

.. list-table:: ota2_loop, least margin over the four corners in degrees (signoff sim ota2_loop, every corner, commit bb828bb)
   :header-rows: 1

   * - figure
     - 7 uA
     - 10 uA
     - 13 uA
   * - dm_pm_deg
     - 86.47 ff_cold
     - 86.76 ff_cold
     - 87.05 ff_cold
   * - dm_pm_p1_deg
     - 73.74 ff_cold
     - 73.24 ff_cold
     - 72.91 ff_cold
   * - dm_pm_rst_deg
     - 72.51 ff_cold
     - 71.76 ff_cold
     - 71.27 ff_cold
   * - cm_pm_deg
     - 88.20 ff_cold
     - 88.33 ff_cold
     - 88.48 ff_cold
   * - cm_pm_p1_deg
     - 85.51 ss_cold
     - 85.24 ss_cold
     - 85.08 ss_cold
   * - cm_pm_rst_deg
     - 86.12 ss_cold
     - 85.94 ss_cold
     - 85.83 ss_cold
   * - dm_pm_swing_deg
     - 86.44 ff_cold
     - 86.73 ff_cold
     - 87.03 ff_cold
   * - dm_pm_p1_swing_deg
     - 73.70 ff_cold
     - 73.19 ff_cold
     - 72.87 ff_cold
   * - cm_pm_swing_deg
     - 88.18 ff_cold
     - 88.31 ff_cold
     - 88.46 ff_cold
   * - cm_pm_p1_swing_deg
     - 85.48 ss_cold
     - 85.23 ss_cold
     - 85.08 ss_cold
   * - out_cm_err_mv
     - 19.29 ss_hot
     - 21.33 ss_hot
     - 23.07 ss_hot

.. list-table:: integ1_step settle_ns and settle_large_ns in ns (signoff sim integ1_step, every corner, commit bb828bb)
   :header-rows: 1

   * - ibias
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 7 uA
     - 114.7, 138.7
     - 152.0, 176.4
     - 120.1, 147.5
     - 88.4, 110.4
   * - 10 uA
     - 91.8, 108.0
     - 123.2, 139.0
     - 96.9, 115.2
     - 70.2, 85.3
   * - 13 uA
     - 79.0, 90.9
     - 107.2, 118.3
     - 83.9, 97.4
     - 60.0, 71.3

At 7 uA the tail and gm fall by 30%, so settling at ss_hot takes 152 and 176 ns against the 200 and 215 ns
of the rows.

.. list-table:: ota1_noise at 10 uA (signoff sim ota1_noise, every corner, commit bb828bb)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - density_1k_nv (nV/rtHz)
     - 134.2
     - 162.4
     - 117.2
     - 108.7
   * - white_nv (nV/rtHz)
     - 13.47
     - 16.95
     - 11.12
     - 10.62
   * - inband_uv (uV rms, 31.25 Hz to 8 kHz)
     - 10.30
     - 12.45
     - 9.00
     - 8.35
   * - noise bandwidth (MHz)
     - 36.8
     - 29.5
     - 40.8
     - 45.4
   * - p_ktc, p_thermal, p_flicker (1e-11 V^2)
     - 4.32, 5.21, 10.46
     - 5.44, 6.62, 15.28
     - 3.35, 3.94, 8.01
     - 3.35, 4.00, 6.88
   * - noise_snr_db
     - 87.96
     - 86.60
     - 89.12
     - 89.44
   * - thermal_ratio
     - 5.18
     - 5.33
     - 5.12
     - 5.01

At ss_hot the estimate is 86.73 dB at 7 uA and 86.48 dB at 13 uA (signoff sim ota1_noise, ss_hot,
``--at ibias=7u,13u``, commit 11f41b8). Flicker noise is the largest of the three at every corner. The wider cascodes leave it where the first
cut had it (12 uV rms at 105 C), because the cascodes add little noise. Larger input and folding devices
would lower it, at the cost of input capacitance and fold-node capacitance, and chopping is the later cure.

The analog supply power of the running modulator is 1.128 mW at tt (signoff sim power, tt, commit
bb828bb), against 1.13 mW for the first cut, because the wider cascodes and the re-centred diodes leave
every current as it was.

ota1_offset gave 3.25 mV three sigma over its 30 samples at tt (signoff sim ota1_offset, tt, commit
bb828bb), against 3.24 mV for the first cut, and 4.52 mV on the extracted ota1 with merged fingers (CI
run of commit 8ed61a4). The resize for offset came later (see Offset).

Phase margin near 90 degrees
----------------------------

Both loops read about 88 to 95 degrees of differential margin in the integrating phase, more than the
90 degrees that one pole allows, so at crossover a lead from the feedback network outweighs the lag of
the fold and cascode nodes. The switches in series with Cs (reference gate and virtual-ground gate,
about 450 ohm together at tt in sc1_ron) make the feedback factor rise from Ci/(Ci + Cs + Cin), about
0.61, toward Ci/(Ci + Cin), about 0.88, with a zero at 1/(2 pi R Cs), near 120 MHz, and a pole near
170 MHz. At the 19.3 MHz phase-2 crossover of ota1 at tt (ota1_loop log) that pair gives about 3
degrees of lead, and the non-dominant poles lie far enough above crossover that their lag is of the
same size. This attribution is an estimate from the element values, not a separate run.

The margin shows in time as a response without overshoot. ``signoff sim offline/amplifier_step.toml
ota1_step --corner ff_cold`` steps the references of integ1 by 10 mV differential with the switches
frozen in phase 2 (benches/ota1_step.sp, extracted integ1, working tree of commit 2256939). The output
moves by 5.01 mV, its 10 to 90% rise takes 14.6 ns, and it never passes its final value (overshoot
under 1e-6 %). A loop with 60 degrees of margin would overshoot by about 9%.

Offset
------

The kit's statistical models give every transistor instance a threshold shift of 4.5 mV um (PMOS) or
7 mV um (NMOS) over the root of its gate area, a mobility factor that scales the same way, and an
absolute shift of 3 nm in its width and length. The length shift does not shrink with width, so for a
1 um device it moves the current by 0.3% whatever the width, and only a longer channel reduces it.
Every matched pair whose current reaches a fold node adds to the input offset: the input pair directly,
the PMOS sources and both folding sources in the ratio of their gm (or their current, for the length
shift) to that of the input pair. The cascodes add almost nothing, because their source impedance
is high, and the tail is common to both sides.

``make offset-split`` (scripts/offset_split.py) runs every sample of ota1_offset again with the kit's
mismatch switch cleared on every transistor but one group of ota1, so each group's share of the
spread can be read alone. The table gives sigma of 300 fixed-seed samples at tt on the extracted ota1,
before the resize (commit 1a012ad) and after it (commit ae89da3).

.. list-table:: ota1 offset by device group, sigma in mV (make offset-split CORNER=tt, extracted)
   :header-rows: 1

   * - group
     - before: W/L (um)
     - sigma
     - after: W/L (um)
     - sigma
   * - input pair M2, M3
     - 160/1
     - 0.757
     - 240/1.5
     - 0.485
   * - PMOS sources M4, M5
     - 110/1
     - 0.761
     - 252/2
     - 0.353
   * - folding sources on vbn, M10, M11
     - 60/2
     - 0.814
     - 80/2.8
     - 0.594
   * - folding sources on cmc, M12, M13
     - 52/2
     - 0.706
     - 64/2.8
     - 0.503
   * - cascodes M6 to M9
     - 120/0.5, 120/1
     - 0.020
     - unchanged
     - 0.014
   * - all devices
     -
     - 1.614
     -
     - 1.035

Three sigma went from 4.84 to 3.14 mV on these 300 samples. Each group was made longer at about the
same W/L, so the saturation voltages, and with them the output swing, stay where they were. The PMOS
sources gained most, because their area grew 4.6 times and their length doubled. The input pair was
kept to 1.5 um, because its gate capacitance sets the feedback factor of integrator 1.

ota1_offset itself now takes 100 samples at every corner (signoff sim ota1_offset, commit ae89da3,
extracted). Mean plus and minus three sigma lie within -3.28 to 3.09 mV at tt, -3.47 to 3.30 mV at
ss_hot, -3.09 to 2.91 mV at ss_cold and -3.06 to 2.87 mV at ff_cold, against the row's 5 mV.

The resize was checked on the extracted integ1 at every corner and at 7, 10 and 13 uA of ibias
(signoff sim, commit ae89da3), against the clean-clone CI run of commit 1436448 before it:

.. list-table:: ota1 and integrator 1 before and after the resize for offset (extracted, worst corner)
   :header-rows: 1

   * - figure
     - before
     - after
   * - gain over the 1.6 V swing, 10 uA and 13 uA (dB, ss_hot)
     - 70.03, 67.65
     - 72.59, 70.79
   * - differential margin in phase 2, 10 uA and 7 uA (deg, ff_cold)
     - 91.37, 90.35
     - 88.20, 87.53
   * - differential margin in phase 1 and in reset (deg, ff_cold)
     - 80.11, 77.92
     - 78.29, 74.79
   * - common-mode margin in phase 2, 10 uA (deg, ff_cold)
     - 91.71
     - 91.30
   * - integ1_settle, 10 uA and 7 uA (ns, ss_hot)
     - 125.8, 154.4
     - 132.4, 162.5
   * - settling of the largest step, 10 uA and 7 uA (ns, ss_hot)
     - 141.9, 179.3
     - 148.1, 186.9
   * - noise estimate at ss_hot (dB)
     - 86.59
     - 88.41
   * - output common-mode error of the ac benches (mV)
     - 14.37
     - 18.48

The longer PMOS sources and folding sources have a higher output resistance, so the gain rose. The
larger input pair and the longer folding devices load the fold nodes and lower the feedback factor of
integrator 1, so the margins and the settling lost a little. OTA1's in-band flicker noise was 10.3 uV rms at tt and
12.5 uV rms at ss_hot on the schematic before, and is 6.8 and 8.4 uV rms on the extracted ota1 after.

Design failures
---------------

Offset on the fully extracted design. ota1_offset read 4.78 mV three sigma on the redrawn integ1 with
bias extracted finger by finger, and 5.47 mV, over its 5 mV row, once bias's 34 extracted devices were
merged back into 11 (clean-clone CI runs of commits a579b27 and 1436448). The circuit had not changed,
but the fixed-seed draws fell on other instances. On 300 samples the circuit's own three sigma was
4.84 mV, so 30 samples passed or failed by the seed. The spread came about equally from the input
pair, the PMOS sources and both folding sources. Every group was made longer and larger (see Offset), and the row now takes
100 samples at every corner.

Device gm on the extracted cell. The loop and noise benches read the gm of the ``cmc`` devices and of the
input pair by device name, which the extracted netlists renumber and split into fingers. A 1 Hz analysis
now measures it (see Testbenches). The first version held the fold nodes at ac ground by a 1 kS
conductance fed back from the node's own dc value through an inductor. That left the dc solution alone in
principle, but the ac operating point of ota1_loop on the schematic then failed to converge at tt. A 1 F
capacitor, which has no dc part, replaced it.

Gain at ss_hot. The first cut gave 56.3 dB at a 1.6 V differential output at ss_hot. At 2.3 V out the
PMOS cascode had 0.16 V across it, because the PMOS sources (0.5 um long) took 0.56 V. The ``vbcp`` diode
was widened, the PMOS sources and tail were made 1 um long, and the folding sources 2 um long. The gain is
now 65.9 dB at ss_hot.

Tail current. The 0.5 um tail ran 131 uA at tt because its drain sat 1 V from the supply while its
reference sat at 0.5 V. At 1 um and eleven units the tail is 118 uA.

Operating point of the ac benches. With 1 TOhm resistors as the dc ties, gmin and source stepping failed
and the transient operating point latched with the tail at ``avdd``. Inductors of 1 TH in place of the
resistors give the same dc ties and converge. A fixed tie voltage on ``cmc`` cannot work either, because
the open common-mode gain would turn a microvolt of tie error into volts at the output. The tie therefore
follows ``vbn`` plus the output common-mode error.

Voltage injection at the amplifier inputs. A series source alone read 95 to 111 degrees of margin. The
input pair has about 0.8 pF of gate capacitance a side against 9 pF of Cs and Ci, so the measured ratio
flattened at -12 dB with zero phase above 100 MHz. The benches use the double injection instead. On an
ideal two-stage loop with the same capacitive feedback it gave 79.74 degrees at 28.82 MHz, equal to the
closed-form result.

Shunt on ``cmc``. The first low-pass that feeds the gm cancellation loaded ``cmc`` with 1 GOhm, which cut
the common-mode loop gain at 1 Hz to 14 dB. A buffer now drives the low-pass.

ota2 current. Scaled by four, ota2 drew 61.9 uA. Its PMOS sources were cut to 25 um, which gives 58.7 uA.

Operating point of ota1_loop at ss_cold. In the first CI run the operating point of the phase-1
common-mode loop of ota1_loop failed at ss_cold with the sparse solver, in dynamic and true gmin stepping
and in source stepping. The deck now uses KLU, which finds it (97.9 degrees differential and 94.3 degrees
common-mode in phase 2), and the figures at tt are unchanged.

Gain over the ibias range. The first cut held 65.9 dB at ss_hot only at 10 uA of ibias, and 61.6 dB at
13 uA. At 13 uA and a 0.7 V output the NMOS cascode had 0.27 V against a saturation voltage of 0.23 V,
and at 2.3 V the PMOS cascode 0.29 V against 0.21 V, while the folding sources and the PMOS sources had
0.16 and 0.21 V to spare. The ``vbcn`` diode was a 1.3/4 um device at a high overdrive, so the fold nodes
rose with the current much faster than the saturation voltage of the folding sources, and the ``vbcp``
diode did the same to the PMOS sources. The cascodes were widened (PMOS 60 to 120 um, NMOS 40 to 120 um),
the ``vbcn`` diode widened to 1.7 um, which lowers the fold nodes, and the ``vbcp`` diode to 2.5 um. The
``vbcp`` diode width moved the gain by less than 0.3 dB between 2 and 4.5 um, because the NMOS side set
the limit. A 3 um ``vbcn`` diode put the folding sources into triode (59 dB at ss_hot). The least gain is
now 67.7 dB, at ss_hot and 13 uA. ota2 shares the bias, and with its first-cut cascodes the new
``vbcn`` cut its gain at 13 uA and ss_hot to 63.2 dB, so its cascodes follow the ota1 density.

False operating point of the common-mode break. At ff_cold and 13 uA the phase-1 common-mode loop of
ota1_loop read -8.4 dB at 1 Hz and no crossover, with KLU, and the first-cut netlists did the same. The
operating point of that ac analysis had the outputs at 2.37 V and the low-passed copy of ``cmc`` at 7 mV
instead of 1.35 V. The 1 MOhm and 1 F low-pass leaves that node weakly defined at dc, so the cancelling
sources drew current. An inductor of 1 MH into 1 Ohm gives the same low-pass with the node pinned to
``cmc`` at dc, and the margins agree with a run on the sparse solver (95.96 against 95.98 degrees).
Without KLU the operating point of the phase-1 common-mode loop still fails at ss_cold and 13 uA, so KLU
stays in ota1_loop.

Held outputs in reset. The first held runs also held the outputs in reset, where the reset gates short Ci,
so the hold source drove current through the gates and gave 64 to 79 degrees for a state that never
occurs. Reset is now measured at vcm only.

Noise bandwidth. The first estimate integrated the squared transfer from the amplifier input to the
summing nodes up to 10 GHz and gave 139 MHz at ss_hot. Far above the loop bandwidth the summing nodes
still follow the input source by about 8% through the gate capacitance, and the integral counted that
floor. The bench now takes pi/2 times the -3 dB frequency (29.5 MHz at ss_hot).

Planted fault. The patch of the cascode-bias fault carries the sizes of its context lines, so it was
made again against the new schematic.

Cascode bias fault
------------------

With the NMOS cascode gates of ota1 on ``vbn`` in place of ``vbcn`` (tests/faults/ota1_cascode_bias.patch),
``gain_min_db`` falls to 41.8 dB at tt, 40.9 dB at ss_hot, 42.6 dB at ss_cold and 43.0 dB at ff_cold with
the present sizes (the ota1_ac circuit on the patched schematic, run outside signoff, commit 796b2a9). With
the first-cut sizes it fell to 28.6 dB at tt. With the PMOS cascode gates on ``vbp`` in place of ``vbcp``
the first cut fell to 56.7 dB.
