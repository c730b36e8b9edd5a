Layout of integrator 1
======================

Integrator 1 is drawn as one top cell, integ1, by the Magic script layout/integ1.tcl (``make layout``,
which writes build/layout/integ1.gds). The cell holds two subcells, sc1 and ota1, and joins them in the
top cell. Every transistor and capacitor comes from the kit's Magic generators (sg13_hv_nmos,
sg13_hv_pmos and cap_cmim through ``magic::gencell``), each transistor with its own guard ring.

Floorplan
---------

The cell is 280 um wide and 394 um tall. sc1 fills the lower part: the capacitor array at
the bottom, a row of NMOS switches above it and a row of PMOS switches above that. ota1 sits on top in
five device rows (NMOS folding sources, NMOS cascodes with the common-mode switches, PMOS cascodes with
their switches, PMOS sources and tail, input pair) and one row with the four common-mode feedback
capacitors.

Every net has a vertical Metal4 trunk in one column at the centre line. Nets of the positive side
(sump, outp, top_p, bottom_p, vinp, foldp and so on) lie left of the shared nets and their negative
partners lie at the mirrored place on the right. Devices of the positive side are placed left of the
column and those of the negative side at the mirrored place on the right. Each device takes its drain
stripes up to a Metal3 strap over its guard ring and its source, gate and body down. Metal4 risers join
them to a Metal3 track of each net in the channel between two rows, and each track ends on its trunk.
In sc1 the two nets of each one-sided pair (sump and summ, outp and outn, the plate nets and the inputs)
share one track height, mirrored about the column.

The top plates (TopMetal1) of the capacitor units are joined by TopMetal2 lines over each column of
units to TopMetal1 buses above the array. The bottom plates (Metal5) have a Metal5 tab into the gap
below their row, where Metal3 lines run. The buses and lines end on the trunks. The two nets of the
virtual-ground pair (sump, summ) and of the output pair (outp, outn) never run next to each other: their
trunks lie on opposite sides of the column, their tracks in sc1 are mirrored on the two sides, and in
every channel of ota1 and every group of capacitor lines and buses at least two other nets lie between
them.

Matching
--------

The 18 units of sc1 (1 pF, 25.8 um square, Cs 3 and Ci 6 on each side) form a 6 by 3 core inside a ring
of 22 dummy units, whose plates are tied to avss. The core is the mirror image of itself about the
column, with the sides swapped:

.. list-table:: Capacitor core, top row first (Sp, Sn Cs; Ip, In Ci; positive, negative side)
   :header-rows: 0

   * - Sp
     - In
     - Ip
     - In
     - Ip
     - Sn
   * - Ip
     - Sn
     - In
     - Ip
     - Sp
     - In
   * - In
     - Ip
     - Sp
     - Sn
     - Ip
     - In

Each Ci has its centroid at the centre of the core. A Cs of three units cannot have it on a grid with
an even number of columns, so Cs_p and Cs_n sit half a column to either side of the centre, in the
middle row. Cs_p and Ci_p share their vertical centroid.

In ota1 every matched pair (input pair M2/M3, sources M4/M5, PMOS cascodes M6/M7, NMOS cascodes M8/M9,
folding sources M10/M11 and M12/M13) is split into two halves of equal width, placed A B on the left
and B A on the right of the column, so each pair is common-centroid. The tail M1 is split in the same
way. Every row of matched devices ends in a dummy device on each side, with drain, gate and source on
the supply of its well (tail for the input pair). The input pair and its dummies sit in wells of their
own, tied to tail by their guard rings.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vinp, vinn
     - input
     - differential input, sampled on the bottom plates of Cs
   * - vrefp, vrefn
     - input
     - reference, selected by dacp and dacn
   * - vcm
     - input
     - common mode of the Cs top plates in phase 1 and of the common-mode refresh
   * - outp, outn
     - output
     - integrator output, ota1 output and bottom plate of Ci
   * - sump, summ
     - inout
     - summing nodes of sc1, top plates of Ci
   * - inp, inn
     - input
     - ota1 inputs; the level above joins inp to summ and inn to sump
   * - vbp, vbcp, vbn, vbcn
     - input
     - bias of ota1
   * - p1, p1b, p1d, p1db, p2, p2b
     - input
     - phases and their complements
   * - dacp, dacpb, dacn, dacnb
     - input
     - reference selection
   * - rst, rstb
     - input
     - reset of Ci
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V, 0 V

Each pin is labelled on its Metal4 trunk in the top cell. The inner nodes that benches reach are
labelled there too, as extracted: xota_cmc, xota_foldp and xota_foldn. A deck writes them as
``xi1.xota.cmc`` and signoff renames them for the extracted cell. sump and inn, and summ and inp, are
separate pins so that a bench can break the loop between sc1 and ota1 on the drawn cell.

Netlists
--------

integ1 and ota1 are listed with their layout in signoff/modulator.toml as well as in
signoff/integ1.toml, so every bench of the modulator simulates the extracted netlists. The benches that
hold integ1 (integ1_step, ota1_loop, startup, power and modulator_dc) get the flat extracted integ1, and
those that hold ota1 alone (ota1_ac, ota1_noise, ota1_offset) get ota1 extracted from its own subcell of
the same GDS (270 devices). LVS reads build/lvs/ (``make lvs-netlist``): sc1 and ota1 netlisted by xschem
with ``lvs_ignore`` set, which drops their wire-load capacitors, and integ1 without its xw\_ loads. The
drawn cell carries its own wiring capacitance once extracted. spice/integ1.spice keeps the estimated
wire loads for reference, and no deck includes it.

signoff renames an inner node such as ``xi1.xota.cmc`` only where the instance of integ1 stands in the
deck itself. The running start of the whole-modulator benches reaches integ1 one level lower, through
dsm2, so it names the node as extracted (``xdut.xi1.xota_cmc``). integ1_step holds its circuit in a
subcircuit under the same instance names as the fixture (xdut, xi1, xi2) and includes the same running
start. Each whole-modulator run and integ1_step print the first line of the integ1 that they read into
their ngspice log, which is ``* integ1, extracted by Magic`` for the drawn cell.

Results
-------

The figures below come from ``signoff run -j 2 signoff/integ1.toml`` at commit 3a311a1, which ended
in SIGNOFF OPEN. integ1_step simulates integ1 from its extracted netlist and clkgen, bias, integ2 and
dacsel from their schematics.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS
     - 75 devices and 29 ports match (382 extracted devices, parallel halves merged and shorted dummies
       dropped)
   * - extraction, capacitance only
     - 2294 fF of wiring capacitance
   * - area
     - 110,413 um2
   * - integ1_settle, extracted integ1
     - 93.3 ns at tt, 124.6 ns at ss_hot, 97.8 ns at ss_cold, 71.7 ns at ff_cold (limit 200 ns)
   * - planted fault integ1_ci_open
     - caught by lvs:integ1 (9 units on outp in the layout against 8 in the schematic, one floating top
       plate)

The row integ1_settle itself fails in that run, because signoff holds a row on a drawn cell open while
its bench also contains cells that have no layout (clkgen, bias, sc2, ota2, dacsel). The item
integ1_settle/schematic passes at every corner. The row is listed in the open items.
After integ1_step took the shared running start, ``signoff run -j 1 signoff/integ1.toml`` at commit
a9c4e14 gave the same settling times at every corner and again ended in SIGNOFF OPEN, with the planted
fault caught.

Modulator benches on the extracted cell
---------------------------------------

Every figure in this section comes from the extracted netlists of integ1 and ota1 (capacitance only),
with every other cell from its schematic. The runs are ``signoff sim signoff/modulator.toml BENCH
--corner C -j 1`` at the commit named. Only tt was run for the whole-modulator benches, and tt, ss_hot
and ff_cold for ota1_ac and ota1_loop.

.. list-table:: Extracted figures at tt
   :header-rows: 1

   * - bench
     - figure
     - 7 uA
     - 10 uA
     - 13 uA
     - run
   * - integ1_step
     - settle_ns, settle_large_ns
     - 116.5, 140.6
     - 93.3, 109.4
     - 80.2, 92.1
     - commit 53ba487, 10 uA again at 20771ed
   * - ota1_ac
     - gain_min_db
     - 71.55
     - 71.36
     - 70.83
     - commit 6e4cca4
   * - ota1_ac
     - out_cm_err_mv
     - 8.84
     - 9.39
     - 9.85
     - commit 6e4cca4
   * - ota1_loop
     - dm_pm_deg, dm_pm_p1_deg, dm_pm_rst_deg
     - 92.51, 82.60, 80.41
     - 93.90, 82.81, 80.57
     - 95.13, 83.05, 80.83
     - commit 1a50846
   * - ota1_loop
     - cm_pm_deg, cm_pm_p1_deg, cm_pm_rst_deg
     - 91.96, 94.55, 94.52
     - 92.63, 95.12, 95.06
     - 93.24, 95.67, 95.57
     - commit 1a50846
   * - ota1_loop
     - dm_pm_swing_deg, dm_pm_p1_swing_deg
     - 92.51, 82.41
     - 93.90, 82.59
     - 95.12, 82.81
     - commit 1a50846
   * - ota1_loop
     - cm_pm_swing_deg, cm_pm_p1_swing_deg
     - 91.94, 94.47
     - 92.61, 95.03
     - 93.22, 95.57
     - commit 1a50846
   * - ota1_loop
     - out_cm_err_mv, hold_err_mv
     - 8.83, 0.34
     - 9.38, 0.33
     - 9.84, 0.33
     - commit 1a50846
   * - ota1_noise
     - noise_snr_db, thermal_ratio
     -
     - 88.01, 4.94
     -
     - commit 1a50846
   * - startup
     - settle_cycles, toggles
     -
     - 9, 21
     -
     - commit ff442e0
   * - power
     - avdd_mw
     -
     - 1.136
     -
     - commit 1a50846
   * - modulator_dc, vin 0.05 V
     - err_pct_fs, seconds_per_cycle
     -
     - 0.0145, 10.21
     -
     - commit 20771ed

Against the schematic, the extracted cell costs about 1 degree of differential margin in phase 2 at tt
(94.89 degrees on the schematic) and 1.2 degrees of common-mode margin (93.84). The gain of ota1 is that
of the schematic within 0.03 dB, since capacitance does not change it. The white noise density of
ota1_noise falls from 13.47 to 13.16 nV/rtHz, which lowers thermal_ratio from 5.17 to 4.94. The
schematic figures come from ``signoff sim ota1_loop`` and ``ota1_noise`` with ``--schematic`` at tt and
10 uA, on a copy of commit 1a50846 that also prints the gm of the devices by name. There the gm that the
benches measure at 1 Hz equals the device's own (441.006 against 441.005 uS for each ``cmc`` device,
629.9 against 630.4 uS for an input device).

.. list-table:: ota1_ac and ota1_loop, extracted, at ss_hot and ff_cold (commit 1a50846)
   :header-rows: 1

   * - figure
     - ss_hot 7 uA
     - ss_hot 10 uA
     - ss_hot 13 uA
     - ff_cold 7 uA
     - ff_cold 10 uA
     - ff_cold 13 uA
   * - gain_min_db
     - 70.94
     - 69.94
     - 67.74
     - 71.48
     - 71.44
     - 71.29
   * - ota1_ac out_cm_err_mv
     - 10.22
     - 10.96
     - 11.61
     - 7.98
     - 8.38
     - 8.70
   * - dm_pm_deg
     - 95.57
     - 97.64
     - 99.44
     - 90.21
     - 91.17
     - 92.04
   * - dm_pm_p1_deg
     - 85.50
     - 85.98
     - 86.35
     - 80.06
     - 80.06
     - 80.17
   * - dm_pm_rst_deg
     - 83.55
     - 84.14
     - 84.64
     - 77.80
     - 77.64
     - 77.65
   * - cm_pm_deg
     - 93.53
     - 94.58
     - 95.49
     - 90.94
     - 91.37
     - 91.76
   * - cm_pm_p1_deg
     - 96.55
     - 97.62
     - 98.57
     - 93.55
     - 93.81
     - 94.11
   * - cm_pm_rst_deg
     - 96.42
     - 97.43
     - 98.33
     - 93.58
     - 93.83
     - 94.10
   * - dm_pm_swing_deg
     - 95.53
     - 97.58
     - 99.35
     - 90.20
     - 91.16
     - 92.03
   * - dm_pm_p1_swing_deg
     - 84.76
     - 85.17
     - 85.51
     - 79.90
     - 79.89
     - 79.99
   * - cm_pm_swing_deg
     - 93.57
     - 94.64
     - 95.59
     - 90.93
     - 91.36
     - 91.76
   * - cm_pm_p1_swing_deg
     - 95.86
     - 96.80
     - 97.69
     - 93.52
     - 93.79
     - 94.06
   * - ota1_loop out_cm_err_mv
     - 10.21
     - 10.95
     - 11.60
     - 7.98
     - 8.37
     - 8.69
   * - hold_err_mv
     - 0.34
     - 0.34
     - 0.35
     - 0.34
     - 0.33
     - 0.33

The least margins are those of ff_cold, as on the schematic: 77.6 degrees differential in reset against
78.0 on the schematic (ota1_loop at ff_cold, commit bb828bb), and every figure is inside its row. The
runs are ``signoff sim ota1_ac`` and ``signoff sim ota1_loop`` with ``--corner ss_hot`` and
``--corner ff_cold``.

Time
^^^^

The simulated netlist is Magic's extraction with every set of parallel fingers merged back into one
device (``make extracted``, scripts/merge_fingers.py), and with the shorted dummies left out. The match
and the wiring capacitance are those of Magic's netlist, and signoff checks the merged one against the
schematic (``extracted`` of integ1 and ota1). A timed run of 16 cycles on it (``make time-run``, one
thread, the tree of commit 4ed170e) took 4.80 s a clock cycle at tt and 4.82 s at ss_cold,
which projects 23 minutes for the 291 cycles of a modulator_dc run. integ1_step gives the same settling
times on the merged netlist as on Magic's own (93.3 ns at tt), and the 16 bits of the timed run at tt are
those of the schematic run. The bench ``minutes`` allow 7 s a cycle, the rate of eight runs side by side
in the first CI run, twice over: 68 for modulator_dc, 16 for startup (68 cycles) and 12 for power (48
cycles).

Planted fault
^^^^^^^^^^^^^

The fault ota1_cascode_bias puts the gates of the NMOS cascodes on ``vbn`` in xschem/ota1.sch and in the
layout script alike. Applied to a copy of the project at commit 6e4cca4 and built with its build line,
LVS of ota1 and of integ1 still matches uniquely (``signoff extract signoff/modulator.toml ota1 integ1``),
and ota1_ac on the extracted ota1 gives 40.8 dB of gain_min_db and 112 mV of out_cm_err_mv at ss_hot and
10 uA (``signoff sim ota1_ac --corner ss_hot --at ibias=10u`` in that copy), so ota1_gain fails as it
must. With the merged netlist (build line ``make -B build/netlist/ota1.spice extracted``), the same
check in a clone of commit 4ed170e gave 40.5 to 41.0 dB at ss_hot, so the merge carries the slip too.
``signoff run signoff/modulator.toml --only faults`` was not run.


Design failures
---------------

Stale generator cells
   The second run of the script read the device cells that the first run had written into its folder,
   and Magic then could not name the new instances. ``make layout`` now empties build/layout first.

pSD enclosure of the gates
   With the top gate contact left out, the generator placed the guard ring 0.22 um above the gates. The
   PSD mask was cut back at the n-tap rings of the PMOS devices (pSD.i, 192 places) and the p-tap rings'
   PSD came within 0.22 um of the NMOS gates (pSD.j, 90 places). ``set_y_to_guard 0.7`` moves the ring
   away on both sides.

Metal2 at the gate strap
   The generator's Metal2 gate strap of multi-finger devices lies 0.195 um from the Metal2 of the source
   and drain vias (M2.b, 358 places). The source and drain vias now cover 80% of the finger width.

Metal3 area
   The drain strap of a single-finger device was one via pad, 0.09 um2 (M3.d, 22 places). Every strap
   now runs 0.3 um past its outer stripes.

Metal1 notches
   76 Metal1 notches (M1.b) near the body contacts were gone once the guard ring moved away from the
   gate contact row. Their exact shape was not looked at.

Labels of ota1
   ota1 extracted on its own failed LVS on five gate-only pins, whose label boxes reached past the end of
   their trunk. Each label now has its own Metal4 under it.

Run time of the extracted cell
   Magic extracts every finger as a device of its own, 338 transistors where the schematic has 53, and
   whole-modulator runs took 10.8 s a cycle on that netlist against about 5 s on the schematic, which
   would have taken CI past two hours. The fingers of each device are now merged into one instance with
   ``ng`` fingers and summed junction areas, and dummies whose four terminals share one net are left
   out, which is exact for them. Run time is back at 4.8 s a cycle.
