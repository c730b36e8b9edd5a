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

The bias cell mirrors the 10 uA reference into a PMOS unit (20/1 um in two fingers) and an NMOS unit
(10/2 um in two fingers). Both references are low-voltage cascoded, so the unit sees the same drain
voltage as the tail and source devices that copy it. ``vbcp`` is set about 1.3 V below ``avdd`` so the
PMOS sources keep 0.35 V and the PMOS cascodes keep 0.34 V at an output of 2.3 V and a 3.0 V supply.
``vbcn`` places the fold nodes near 0.37 V.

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
     - 60 uA on vbn, the rest on cmc
     - 234.5 uA
   * - ota2
     - 30 uA
     - 13 uA
     - 15 uA on vbn, the rest on cmc
     - 58.7 uA
   * - bias
     -
     -
     -
     - 32 uA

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
Phase margin is 180 degrees plus the phase of the loop gain where its magnitude falls through 0 dB.

In these ac benches the summing nodes and ``cmc`` have no dc path. Each summing node is tied to the output
of its side (across Ci) and ``cmc`` to ``vbn`` plus the output common-mode error, the dc equivalent of the
refresh branch. The ties are 1 TH inductors, so they act only at dc.

``ota1_offset`` closes ota1 in unity feedback and prints the differential output, which equals the input
offset within 1/gain. Each run is one mismatch sample of the kit's statistical models.

Results
-------

All figures are from the schematic netlists.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
   * - ota1_ac gain_min_db
     - 69.07
     - 65.85
   * - ota1_ac out_cm_err_mv
     - 10.6
     - 11.5
   * - ota1_loop dm_pm_deg, p1, rst
     - 94.7, 84.5, 82.5
     - 98.4, 87.8, 86.0
   * - ota1_loop cm_pm_deg, p1, rst
     - 92.8, 96.4, 96.1
     - 94.9, 99.2, 98.7
   * - ota1_loop out_cm_err_mv
     - 10.6
     - 11.5
   * - ota2_loop dm_pm_deg, p1, rst
     - 89.3, 76.1, 74.5
     - not run
   * - ota2_loop cm_pm_deg, p1, rst
     - 90.2, 86.3, 87.1
     - not run
   * - ota2_loop out_cm_err_mv
     - 19.0
     - not run
   * - ota1_offset, 3 sigma of 30 samples
     - 3.24 mV
     - not run

Design failures
---------------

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

Cascode bias fault
------------------

With the NMOS cascode gates of ota1 on ``vbn`` in place of ``vbcn``, ``gain_min_db`` falls to 28.6 dB
at tt and the output common mode moves by 560 mV. With the PMOS cascode gates on ``vbp`` in place of
``vbcp`` it falls to 56.7 dB.

ota1_loop at ss_cold
   In the first CI run the operating point of the phase-1 common-mode loop of ota1_loop failed at ss_cold
   with the sparse solver, in dynamic and true gmin stepping and in source stepping. The deck now uses
   KLU, which finds it (97.9 degrees differential and 94.3 degrees common-mode in phase 2), and the
   figures at tt are unchanged.
