Layout of integrator 1
======================

Integrator 1 is drawn as one top cell, integ1, by the Magic script layout/integ1.tcl (``make layout``,
which writes build/layout/integ1.gds) with the shared procedures of layout/draw.tcl. The cell holds two
subcells, sc1 and ota1, and joins them in the top cell. It is drawn the way integrator 2 is, with the
device sizes of integrator 1. Every transistor and capacitor comes from the kit's Magic generators
(sg13_hv_nmos, sg13_hv_pmos and cap_cmim through ``magic::gencell``), each transistor with its own
guard ring.

Floorplan
---------

The cell is 258.0 um wide and 389.8 um tall (100,561 um2). It is mirrored about its centre line, with
the p side on the left. sc1 fills the lower 221.6 um: the capacitor array at the bottom (y = 0 to
159 um), then the Metal3 tracks and TopMetal1 buses that take the plates to their trunks, a row of NMOS
switches (y = 183.6 to 191.4 um) and a row of PMOS switches (207.4 to 216.9 um). ota1 sits above in six
device rows: NMOS folding sources with the common-mode devices, NMOS cascodes, PMOS cascodes, PMOS
sources with the tail, the input pair in wells of its own tied to the tail, and the common-mode
switches. The four common-mode capacitors lie above the switches.

A substrate ring on avss (1 um of p+ tap) encloses the whole of ota1, 230.7 um wide on its centre line.
Its lower side runs at y = 225.4 um, 8.1 um above the PMOS switch row of sc1, and it joins the avss
trunk once, at that side.

Every net has a vertical Metal4 trunk in one column on the centre line. The middle of the column holds
the bias and common-mode nets with cmc in the centre (vbcn, vcm, vbn, cmc, vbp, tail, vbcp). The p/n
pairs follow outward, mirrored about cmc, then avss on the left and avdd on the right, and the phases and
reference selections are the outermost trunks, NMOS gates on the left and their complements on the
right. No clock trunk lies next to a signal or bias trunk. Each device takes its drain stripes up to a
Metal3 strap over its guard ring and its source, gate and body down, and Metal4 risers join them to a
Metal3 track of its net in the channel between two rows. In every channel the clock tracks lie next to
the gates they drive, with avss (NMOS) or avdd (PMOS) between them and the signal tracks. The only
amplifier channel that carries clocks is the one below the common-mode switches, whose sources are
outp, outn, vcm, vbn and cmc. In the channels of the amplifier rows every output track has a supply
track on both sides.

No trunk enters the capacitor array. The trunks of the plate nets end on their tracks and buses above
the array, and the others end at the switch rows.

Capacitor array
---------------

The 1 pF units are 25.8 um square (27.0 um with the Metal5 plate) with a gap of 6 um, a pitch of
33.0 um. Each side has Cs (3 units) in one column and Ci (6 units) in the two columns beside it, three
rows deep, so the core of the array is Ip Sp Ip In Sn In in each of its three rows. A ring of 22 dummy
units surrounds the core, with both plates of every dummy on avss. Each active unit takes its top plate
(TopMetal1) out to a TopMetal2 line and its bottom plate (Metal5) to a Metal4 line, both in the gap on
its outer side, and units of one column share these lines, since they are on the same nets. No line
runs over another unit's plate. The lines run up between the dummies of the top row to the tracks and
buses above the array. The centre gap holds only the avss riser of the dummies. Each dummy is strapped
to its neighbours in Metal5 and TopMetal1, with a TopVia1 in each strap.

Unit centres and nets were read from Magic's extraction of the flattened sc1 of build/layout/integ1.gds,
which gives the position and the terminal nets of every device. The plate nets of Cs carry no label in
sc1, and LVS matches them to top_p, bottom_p, top_n and bottom_n.

.. list-table:: Capacitor centroids of sc1 (um)
   :header-rows: 1

   * - capacitor
     - units (x, each at y = 46.5, 79.5 and 112.5)
     - centroid, redrawn
     - centroid, previous drawing
   * - Ci p (sump, outp)
     - -82.5, -16.5
     - (-49.50, 79.50)
     - (-5.00, 78.00)
   * - Cs p (top_p, bottom_p)
     - -49.5
     - (-49.50, 79.50)
     - (-22.20, 78.00)
   * - Ci n (summ, outn)
     - 16.5, 82.5
     - (49.50, 79.50)
     - (5.00, 78.00)
   * - Cs n (top_n, bottom_n)
     - 49.5
     - (49.50, 79.50)
     - (22.20, 78.00)
   * - dummies (avss)
     - the 16 units of the top and bottom rows and the two outer units of each core row
     - (0.00, 79.50)
     - (0.00, 78.00)

Cs and Ci of each side share one centroid, and the two sides are mirror images. In the previous
drawing the centroid of Ci p lay 5.0 um from the centre of the array and 17.2 um from that of Cs p,
because a 46 um channel of wiring split the array in two.

The neighbours of each active unit, on the same extraction (d is a dummy, Cs p and Cs n stand for the
top_p and top_n units):

.. list-table:: Four-side neighbours of the active units
   :header-rows: 1

   * - unit (x, y)
     - left
     - right
     - above
     - below
   * - Ci p (-82.5, 112.5), (-82.5, 79.5), (-82.5, 46.5)
     - d
     - Cs p
     - d, Ci p, Ci p
     - Ci p, Ci p, d
   * - Cs p (-49.5, 112.5), (-49.5, 79.5), (-49.5, 46.5)
     - Ci p
     - Ci p
     - d, Cs p, Cs p
     - Cs p, Cs p, d
   * - Ci p (-16.5, 112.5), (-16.5, 79.5), (-16.5, 46.5)
     - Cs p
     - Ci n
     - d, Ci p, Ci p
     - Ci p, Ci p, d
   * - Ci n (16.5, 112.5), (16.5, 79.5), (16.5, 46.5)
     - Ci p
     - Cs n
     - d, Ci n, Ci n
     - Ci n, Ci n, d
   * - Cs n (49.5, 112.5), (49.5, 79.5), (49.5, 46.5)
     - Ci n
     - Ci n
     - d, Cs n, Cs n
     - Cs n, Cs n, d
   * - Ci n (82.5, 112.5), (82.5, 79.5), (82.5, 46.5)
     - Cs n
     - d
     - d, Ci n, Ci n
     - Ci n, Ci n, d

Every active unit has a unit or a dummy on all four sides. The common-mode capacitors of ota1 are
mirrored as well: the sense capacitors (0.4 pF) at x = -30.400 and 30.400 um and the refresh capacitors
(0.1 pF) at x = -46.900 and 46.905 um, read from the instance positions. The 5 nm is the rounding of
the plate corner to the manufacturing grid.

Matching
--------

In ota1 every matched pair (input pair M2/M3, sources M4/M5, PMOS cascodes M6/M7, NMOS cascodes M8/M9,
folding sources M10/M11 and M12/M13) and the tail M1 are split into two halves of equal width, placed
A B on the left and B A on the right of the column, so each pair is common-centroid. Each of these rows
ends in a dummy on each side with all four terminals on the supply of its well (tail for the input
pair). Every device, dummies included, has its own guard ring, so no dummy shares a diffusion with a
signal net, and the cascode pairs have dummies of their own. The sc1 switches and the common-mode
switches are placed as mirrored pairs.

Coupling
--------

The table gives the wiring capacitance between the sensitive nets and their largest neighbours, summed
over the capacitors of Magic's netlist of integ1 (``make extracted``), for the cell of commit 1a012ad and
for the cell with ota1 resized for offset (commit ae89da3). Each p figure is set beside the mirrored n
figure.

.. list-table:: p/n coupling of integ1, extracted (fF), before and after the resize of ota1
   :header-rows: 1

   * - nets
     - 1a012ad
     - ae89da3
   * - sump / summ, total
     - 96.02 / 96.94
     - 96.02 / 96.94
   * - sump to summ
     - 1.56
     - 1.56
   * - sump / summ to avss
     - 44.33 / 44.60
     - 44.33 / 44.60
   * - sump / summ to the top plate of its own side, and of the other side
     - 20.64 / 20.87, 0.00 / 0.00
     - 20.64 / 20.87, 0.00 / 0.00
   * - sump / summ to outp / outn
     - 16.79 / 16.76
     - 16.79 / 16.76
   * - sump / summ to all clocks
     - 5.23 / 4.66
     - 5.23 / 4.66
   * - inn / inp to tail
     - 26.61 / 27.00
     - 54.82 / 55.42
   * - inn / inp to avss, to avdd
     - 2.11 / 4.53, 4.48 / 0.73
     - 3.82 / 7.19, 5.43 / 1.17
   * - inn to inp
     - 1.76
     - 2.20
   * - outp / outn, total
     - 203.30 / 191.59
     - 203.60 / 191.88
   * - outp to outn
     - 4.62
     - 4.62
   * - outp / outn to cmc
     - 1.70 / 1.89
     - 1.70 / 1.93
   * - outp / outn to vcm
     - 4.03 / 3.40
     - 4.09 / 3.40
   * - outp / outn to avss, to avdd
     - 96.58 / 87.78, 15.69 / 13.30
     - 96.70 / 87.88, 15.69 / 13.33
   * - foldp / foldn to tail
     - 22.62 / 26.36
     - 26.02 / 31.97
   * - foldp / foldn to vbcn
     - 14.77 / 15.04
     - 14.78 / 14.96
   * - foldp to foldn
     - 3.21
     - 4.66
   * - cmc to p2, p2b
     - 1.37, 1.16
     - 1.37, 1.16
   * - vbn to p2, p2b, p1, p1b
     - 0.07, 0.08, 1.44, 1.29
     - 0.07, 0.08, 1.46, 1.32
   * - vbcn to p1, vbcp to p1b
     - 0.05, 0.05
     - 0.05, 0.05
   * - wiring capacitance of integ1
     - 1935
     - 2218

cmc couples 1.70 fF to outp and 1.93 fF to outn, against its 0.4 pF sense capacitors. The clock
couplings of cmc and vbn are those at the common-mode switches that join these nets to their
capacitors, and the cascode bias lines have under 0.1 fF to all clocks together. The imbalance at inn
and inp to avss and avdd comes from the gate risers of the input pair, as in integ2: the inn risers
cross two avdd tracks and the inp track, the inp risers one avdd track. inn has 3.4 fF less to avss and
4.3 fF more to avdd than inp, 0.9 fF in all, under 0.02% of the capacitance at a summing node. The
larger input pair doubles the capacitance from inn and inp to tail, which is common to both sides. The
longer input and folding devices also lengthen the tail track beside the fold nodes, and foldn has
6.0 fF more to tail than foldp, against 3.7 fF before the resize. outp has 8.8 fF more to avss than
outn and 2.4 fF more to avdd, against the 6 pF of Ci on each output.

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
the same GDS (286 devices). LVS reads build/lvs/ (``make lvs-netlist``): sc1 and ota1 netlisted by xschem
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

``signoff run`` with a scratch copy of signoff/integ1.toml that lists integ1, ota1 and sc1 on the
redrawn GDS, ``--only drc,lvs,pex``, before the script replaced the previous one, gave:

.. list-table::
   :header-rows: 1

   * - check
     - redrawn
     - previous drawing (commit 3a311a1)
   * - DRC, the kit's KLayout deck
     - no violation
     - no violation
   * - LVS of integ1
     - match (netgen counts 90 devices and 43 nets on each side, 29 ports; Magic extracts 382 devices)
     - match (75 devices and 29 ports)
   * - LVS of ota1 and sc1, each extracted alone from the same GDS
     - match
     - match
   * - extraction, capacitance only
     - 1935 fF of wiring capacitance
     - 2294 fF
   * - area
     - 99,529 um2
     - 110,413 um2

``make layout extracted`` then built the cell from layout/integ1.tcl and gave the same netlists. The
benches that hold integrator 1 were run at tt on the extracted netlists before and after the redraw,
with ``signoff sim signoff/modulator.toml ota1_ac ota1_loop integ1_step --corner tt -j 2``. Every other
cell is simulated as in signoff/modulator.toml (clkgen from its schematic).

.. list-table:: Extracted integ1 and ota1 at tt, previous drawing and redrawn
   :header-rows: 1

   * - bench
     - figure
     - 7 uA
     - 10 uA
     - 13 uA
   * - ota1_ac
     - gain_min_db
     - 71.69, 71.70
     - 71.48, 71.49
     - 70.90, 70.93
   * - ota1_ac
     - out_cm_err_mv
     - 11.55, 11.55
     - 12.51, 12.51
     - 13.32, 13.32
   * - ota1_loop
     - dm_pm_deg
     - 92.50, 92.75
     - 93.87, 94.21
     - 95.09, 95.50
   * - ota1_loop
     - dm_pm_p1_deg, dm_pm_rst_deg
     - 83.11, 80.91 / 82.86, 80.84
     - 83.37, 81.10 / 83.17, 81.10
     - 83.66, 81.39 / 83.48, 81.43
   * - ota1_loop
     - cm_pm_deg
     - 91.87, 92.32
     - 92.52, 93.03
     - 93.09, 93.65
   * - ota1_loop
     - cm_pm_p1_deg, cm_pm_rst_deg
     - 94.54, 94.49 / 95.32, 95.20
     - 95.11, 95.04 / 95.95, 95.80
     - 95.64, 95.53 / 96.55, 96.36
   * - ota1_loop
     - out_cm_err_mv, hold_err_mv
     - 11.54, 0.330 / 11.54, 0.330
     - 12.50, 0.327 / 12.50, 0.327
     - 13.31, 0.328 / 13.31, 0.328
   * - integ1_step
     - settle_ns
     - 118.2, 115.4
     - 94.7, 92.5
     - 81.4, 79.6
   * - integ1_step
     - settle_large_ns
     - 142.6, 140.1
     - 111.1, 109.1
     - 93.5, 91.8

Each cell gives the previous figure first. The output common-mode error of both benches is a DC figure
and does not move with the coupling of cmc. ota1_offset on the redrawn ota1 (``signoff sim
signoff/modulator.toml ota1_offset --corner tt -j 2``, 30 fixed-seed samples) gave a sigma of 1.63 mV and
a three-sigma figure of 4.78 mV, against 4.81 mV on the previous drawing and the row's 5 mV. The other
corners and signoff/integ1.toml as a whole were not run on the redrawn cell.

The three planted faults that change integ1 were applied, each to its own copy of the working tree, and
built with ``make layout``. integ1_ci_open erases the TopVia2 of the Ci unit at (-82.5, 112.5), and
``signoff run signoff/integ1.toml --only lvs`` fails on integ1 (9 kinds of cap_cmim in the layout
against 8 in the schematic, one floating top plate). With integ1_ci_three_units the outer Ci column of
each side becomes dummies, LVS still matches and ``make extracted`` gives three units a side on sump and
summ and 28 units with both plates on avss. ota1_cascode_bias is described below. The model and bench
runs that these two faults must fail were not repeated on the redrawn cell.

Benches on the previous drawing
-------------------------------

Every figure in this section comes from the extracted netlists of the previous drawing of integ1 and
ota1 (capacitance only), before the array and the channels were redrawn, with every other cell from its
schematic. Results above gives the redrawn cell at tt. The runs are ``signoff sim signoff/modulator.toml
BENCH --corner C -j 1`` at the commit named. Only tt was run for the whole-modulator benches, and tt,
ss_hot and ff_cold for ota1_ac and ota1_loop.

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
layout script alike. On the redrawn cell the patch also adds a vbn track to the channel below the
cascode row. Applied to a copy of the working tree with ``make layout``, ``signoff run
signoff/integ1.toml --only lvs`` and ``make extracted``, LVS of integ1, ota1 and sc1 still matches and
the extracted ota1 has the cascode gates on vbn. The figures below are those of the previous drawing.
Applied to a copy of the project at commit 6e4cca4 and built with its build line, LVS of ota1 and of
integ1 still matches uniquely (``signoff extract signoff/modulator.toml ota1 integ1``), and ota1_ac on
the extracted ota1 gives 40.8 dB of gain_min_db and 112 mV of out_cm_err_mv at ss_hot and 10 uA
(``signoff sim ota1_ac --corner ss_hot --at ibias=10u`` in that copy), so ota1_gain fails as it must.
With the merged netlist (build line ``make -B build/netlist/ota1.spice extracted``), the same check in a
clone of commit 4ed170e gave 40.5 to 41.0 dB at ss_hot, so the merge carries the slip too. ``signoff run
signoff/modulator.toml --only faults`` was not run.


Design failures
---------------

Folding row wider than the array
   With ota1 resized for offset, the folding sources kept their 5 um fingers at 2.8 um length
   (8 fingers a half for M10 and M11, 4 um fingers for M12 and M13), and their row grew to 296 um,
   wider than the 258 um of the capacitor array and of sc1. The row now has 10 um and 8 um fingers,
   4 a half, and ota1 is 231 um wide. The row is taller, and the total width and length of
   every device are those of the schematic, which is all that LVS and the mismatch models read.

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

Array and channels of the first drawing
   The first drawing split the array with a 46 um channel of wiring, so the centroid of Ci p lay 5.0 um
   from the centre of the array and 17.2 um from that of Cs p, six active units had no neighbour on
   their inner side, and top-plate lines ran over other units' plates (12 fF between sump and summ). In
   ota1 cmc coupled 12.1 fF to outn against 1.6 fF to outp, and p2 and p2b ran beside cmc and vbn. The
   cell was redrawn like integrator 2: Cs in a column between the two Ci columns of its side, lines in
   each unit's outer gap, channels mirrored about cmc with the clocks next to their gates behind a
   supply track, and one substrate ring around ota1.

Cascode-bias fault on the redrawn cell
   The fault patch rewritten for the redrawn script stopped with "no track of vbn down", because the
   nearest vbn track lay in the channel below the folding sources, more than 20 um from the cascode
   gates. The patch now adds a vbn track to the channel below the cascode row.


Layout of the comparator
========================

comp is drawn by layout/comp.tcl (``make build/layout/comp.gds``) with the shared procedures of
layout/draw.tcl. The cell is 86.4 um wide and 113.9 um tall. Every transistor comes from the kit's
generator with its own guard ring. Single fingers narrower than 0.8 um (M12 and M14) are drawn by
``narrow_mos``, which takes the gate via 0.25 um below the poly contact, and ``mixed_row`` picks it
for them.

Floorplan
---------

Five device rows are stacked from the bottom edge: the input pair with the tail M7 at its left end, the
NMOS latch pair, the PMOS latch pair with the four precharge switches outside it, the NMOS of the two
inverters and the SR latch, and the PMOS of the same. The trunks stand in one column on the centre line,
as in integ1. Nets of the positive side (inp, xp, sb, s) have their trunks left of the shared nets and
their partners lie at the mirrored place on the right. The inverter and latch devices of sb lie left of
the column and those of rb at the mirrored place.

The cell switches every cycle, so it sits in a double ring. A substrate tap ring 2.5 um outside the
devices and wiring is tied to avss, and an n-well ring (2 um of n-well with n taps along its centre)
6 um outside is tied to avdd. Each ring joins its own supply trunk at the bottom edge, next to the pin,
so the rings carry none of the devices' supply current.

Matching
--------

The input pair M1/M2 and both latch pairs M3/M4 and M5/M6 are split into two halves of equal width,
placed A B left and B A right of the column. Every one of these rows ends in a dummy on each side with
all four terminals on the rail of its well, so LVS drops it. The precharge switches and the inverters
are placed as mirrored pairs. Centres of the gates, read from the instance positions in
build/layout/comp.gds:

.. list-table:: Matched devices of comp (um)
   :header-rows: 1

   * - device
     - left half
     - right half
     - centroid
   * - M1 (xp, inp), 2 x 5 um / 1 um
     - (-12.46, 10.28)
     - (12.46, 10.28)
     - (0, 10.28)
   * - M2 (xn, inn), 2 x 5 um / 1 um
     - (-17.78, 10.28)
     - (17.78, 10.28)
     - (0, 10.28)
   * - M3 (sb), 2 x 2 um / 0.6 um
     - (-12.26, 30.82)
     - (12.26, 30.82)
     - (0, 30.82)
   * - M4 (rb), 2 x 2 um / 0.6 um
     - (-17.18, 30.82)
     - (17.18, 30.82)
     - (0, 30.82)
   * - M5 (sb), 2 x 2 um / 0.6 um
     - (-12.57, 47.98)
     - (12.57, 47.98)
     - (0, 47.98)
   * - M6 (rb), 2 x 2 um / 0.6 um
     - (-18.11, 47.98)
     - (18.11, 47.98)
     - (0, 47.98)
   * - dummies of the three rows
     - x = -23.10, -22.10, -23.65
     - x = 23.10, 22.10, 23.65
     - x = 0

The StrongARM reads a difference of wiring load on its latch nodes as offset, so the tracks of inp,
inn, tail, xp, xn, sb and rb are stretched across the widest matched row (``matched_channel`` and
``widen``), and in every channel each of them has the same kind of neighbour on both sides as its
partner. The one-sided tracks of the inverter inputs share one height, mirrored about the column. The
table gives the wiring capacitance of each net, summed over the capacitors of the netlist that
``signoff run signoff/comp.toml --only drc,lvs,pex`` extracts, and its largest couplings.

.. list-table:: p/n wiring capacitance of comp, extracted (fF)
   :header-rows: 1

   * - net pair
     - total
     - to avss
     - to avdd
     - to partner's opposite
     - other
   * - inp / inn
     - 13.98 / 13.91
     - 7.75 / 7.52
     - 0.12 / 0.29
     - 0.48 to xp / 0.48 to xn
     - 5.37 / 5.41 to tail
   * - xp / xn
     - 40.27 / 40.55
     - 19.46 / 19.71
     - 5.00 / 5.10
     - 12.60 to sb / 12.60 to rb
     - 0.46 between them
   * - sb / rb
     - 62.30 / 62.69
     - 23.82 / 22.63
     - 14.45 / 15.94
     - 3.71 to s / 3.68 to r
     - 4.40 / 4.50 to p1
   * - s / r
     - 13.21 / 15.60
     - 4.58 / 4.31
     - 1.71 / 3.88
     - 1.90 to qb1 / 1.12 to rst
     - the SR latch loads s and r unequally, as in the schematic

Pins
----

The ports follow the subcircuit line of the schematic: inp, inn, p1, p1b, rst, y, yb, avdd, avss.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - layer
     - neighbour
   * - inp, inn, p1, p1b, rst, avdd, avss
     - bottom, at the ends of their trunks
     - Metal4
     - the channel of phases below the strip, integrator 2
   * - y
     - left and right, at the top
     - Metal3
     - dacsel on the left, outbuf on the right
   * - yb
     - right, beside y
     - Metal3
     - outbuf

p1b is connected to nothing in the schematic and is drawn the same way, as a labelled Metal4 stub at the
bottom edge. LVS matches it as an open pin on both sides (9 ports), so the port is kept and the
schematic and dsm2 are unchanged.

Results
-------

.. list-table:: comp, uncommitted tree on commit 63ddada
   :header-rows: 1

   * - check or figure
     - result
     - run
   * - DRC, the kit's KLayout deck
     - no violation
     - ``signoff run signoff/comp.toml --only drc,lvs,pex``
   * - LVS
     - 29 devices and 9 ports match (41 extracted devices, halves merged and dummies dropped)
     - same
   * - extraction, capacitance only
     - 391.2 fF of wiring, 9841 um2
     - same
   * - offset_mv, no mismatch, extracted
     - -1.30 mV (schematic -0.1 mV)
     - ``signoff sim signoff/comp.toml comp_offset --corner tt --samples 0``
   * - decide_rise_ns, decide_fall_ns, iavg_ua, no mismatch, extracted
     - 3.83 ns, 3.52 ns, 1.76 uA (schematic 1.7 ns, 1.6 ns, 0.75 uA)
     - same
   * - comp_offset, sigma of 30 samples, extracted
     - 3.41 mV, mean -1.10 mV (schematic 2.81 mV, mean -0.56 mV)
     - ``signoff sim signoff/comp.toml comp_offset --corner tt --samples 30 -j 2``
   * - bs_delay, comp and outbuf extracted, ±5 mV on v2
     - 8.12 ns (bs rising 7.39 ns, falling 8.12 ns), clkd 0.68 ns after clk
     - ``signoff sim signoff/comp.toml comp_timing --corner tt``

Only tt was run. The wider tracks that balance the latch nodes more than double the decision time and
the precharge current of the schematic, and both stay far inside their budgets (y stable 20 ns after p1
rises, 10 uA).

Timing bench
------------

comp_timing (benches/comp_timing.sp, row bs_delay of signoff/comp.toml) drives p1 of comp and ck of
outbuf from one clock source through 50 ohm each with 2 ns edges, and the inputs through 1 kohm from
vcm ± 2.5 mV. After two cycles in reset the input changes sign in every phase 2, so bs rises at the
decisions of cycles 2 and 4 and falls at those of 3 and 5. The figure is the longest time from p1
crossing avdd/2 to bs crossing dvdd/2 over those four edges, held to 40 ns. It leaves out clkgen's
delay from clk to p1, which the datasheet's timing of bs and clkd adds. y carries the input gates of
dacsel and 10 fF, bs and clkd 20 fF each for the decimator. A decision that goes the wrong way leaves its measure empty, and the run then
gives no value.

Design failures
---------------

Narrow devices
   The single fingers of 0.5 um failed DRC (M2.b, M2.d, M3.b). The generator's gate Metal2 lies 0.19 um
   from the source and drain Metal2 at that width, and the gate pad of ``mos`` came within 0.14 um of
   the source strap. ``narrow_mos`` draws the gate via 0.25 um below the poly contact, with the
   generator's gate via left out, and covers each source and drain with one Metal2 rectangle of at
   least 0.15 um2.

Offset of the first layout
   The first extracted comparator had 7.1 mV of offset with no mismatch, against -0.1 mV on the
   schematic, and took 3.45 ns to decide. sb carried 44.0 fF of wiring and rb 40.6 fF, because the gate
   tracks of the outer latch halves are longer and the channels put avss next to sb but s next to rb.
   The latch and input tracks are now stretched across the matched rows with mirrored neighbours
   (sb 62.30 fF, rb 62.69 fF), and the offset is -1.30 mV.

Gap between two groups of tracks
   After that change xn carried 2.75 fF more than xp. The first track of the upper group of a channel
   lies 1.6 um from the last of the lower group, so xp had its avss neighbour at 1.6 um and xn at
   0.8 um. A stretched avss track now opens the upper group.

Timing bench input
   comp_timing first used ±2 mV on v2. With the 7.1 mV offset of the first layout bs never changed and
   the run gave no value. The input is now ±5 mV, clear of the -1.3 mV offset of the drawn cell.


Layout of the output buffer
===========================

outbuf is drawn by layout/outbuf.tcl (``make build/layout/outbuf.gds``). The cell is 29.8 um wide and
26.6 um tall. It holds an NMOS row at the bottom and a PMOS row above, both on the trunk column. The
bitstream path (y, yb, bs) lies left of the column and the clock path (ck, ckb, clkd) at the mirrored
place on the right, so the two paths meet only at the supply trunks. The PMOS wells and bodies are on
dvdd and the NMOS bodies on avss. outbuf has no double ring of its own, because its supply is dvdd,
apart from the analog one.

.. list-table:: Pins of outbuf, in the order of the schematic
   :header-rows: 1

   * - pin
     - edge
     - layer
     - neighbour
   * - y
     - left
     - Metal3
     - comp
   * - ck
     - bottom
     - Metal4
     - the channel, from clkgen
   * - bs, clkd
     - top
     - Metal4
     - the far edge, to the decimator
   * - dvdd, avss
     - bottom
     - Metal4
     - supplies

.. list-table:: p/n wiring capacitance of outbuf, extracted (fF), bitstream / clock
   :header-rows: 1

   * - net pair
     - total
     - to avss
     - to dvdd
     - largest other
   * - y / ck
     - 7.37 / 7.29
     - 3.26 / 2.31
     - 2.22 / 3.10
     - 1.82 to yb / 1.81 to ckb
   * - yb / ckb
     - 10.96 / 10.78
     - 4.15 / 4.15
     - 2.22 / 2.17
     - 2.61 to bs / 2.49 to clkd
   * - bs / clkd
     - 5.96 / 5.76
     - 1.89 / 1.81
     - 1.40 / 1.40
     - 2.61 to yb / 2.49 to ckb

No capacitor of the extracted netlist joins the bitstream path to the clock path above 0.2 fF. In the
run of the comparator's table, DRC found no violation, LVS matched 8 devices and 6 ports, and the
extraction gave 42.1 fF of wiring and 792 um2. outbuf is listed in signoff/comp.toml, where
comp_timing holds it.


Layout of the reference selection
=================================

dacsel is drawn by layout/dacsel.tcl (``make build/layout/dacsel.gds``). The cell is 73.7 um wide and
51.1 um tall, with an NMOS row at the bottom and a PMOS row above. The gates that make dacp and dacpb
(M3 to M10) lie left of the column and those of dacn and dacnb (M11 to M18) at the mirrored places on
the right. The inverter that makes yb (M1, M2) ends the right side of each row. The cell switches every
cycle and sits in the same double ring as comp, with the rings joined to the avss and avdd trunks at
the bottom edge.

.. list-table:: Pins of dacsel, in the order of the schematic
   :header-rows: 1

   * - pin
     - edge
     - layer
     - neighbour
   * - y
     - right
     - Metal3
     - comp
   * - p2d, dacp, dacpb, dacn, dacnb, avdd, avss
     - bottom
     - Metal4
     - the channel of phases and reference selection

.. list-table:: p/n wiring capacitance of dacsel, extracted (fF), positive / negative side
   :header-rows: 1

   * - net pair
     - total
     - to avss
     - to avdd
     - largest other
   * - dacp / dacn
     - 24.25 / 25.73
     - 5.61 / 4.85
     - 3.96 / 4.13
     - 7.33 to dacpb / 7.17 to dacnb, 0.16 to y / 2.85 to yb
   * - dacpb / dacnb
     - 13.39 / 13.46
     - 3.69 / 3.22
     - 1.59 / 1.58
     - 7.33 to dacp / 7.17 to dacn
   * - selp_b / seln_b
     - 16.45 / 18.27
     - 3.95 / 3.55
     - 2.02 / 2.36
     - 6.88 to dacp / 6.20 to dacn, 0.20 to y / 3.42 to yb
   * - selp_mid / seln_mid
     - 6.21 / 7.20
     - 1.88 / 1.50
     - 0.00 / 1.16
     - 1.79 / 1.59 to p2d

yb exists only on the negative side, so dacn and seln_b carry about 3 fF to it that dacp and selp_b do
not carry to y, and dacn has 1.5 fF (6%) more wiring than dacp. What this does to the edges of dacn
against those of dacp was not simulated. The cell was checked in a run of
``signoff run signoff/comp.toml --only drc,lvs,pex`` with dacsel listed for that run alone: DRC found
no violation, LVS matched 18 devices and 8 ports, and the extraction gave 142.5 fF of wiring and
3763 um2. dacsel is judged with its layout where integ1_step holds it.

Layout of the bias
==================

bias is drawn by layout/bias.tcl (``make build/layout/bias.gds``) with the shared procedures of
layout/draw.tcl. The cell is 61.0 um wide and 64.4 um tall and holds no capacitor. Like integ1 it is
mirrored about its own centre line, where the trunks of its nine nets stand in one column.

Floorplan and matching
----------------------

Four device rows are stacked from the bottom: the NMOS mirror of ibias (M1, M2, M3), the NMOS cascode
bias (M10, M9, M11), the PMOS mirror of vbp (M4, M7, M8) and the PMOS cascode bias (M5, M6). Every
device is split into two halves of equal width, placed A B left and B A right of the column, so each
mirror is common-centroid. The two mirror rows end in a dummy on each side with all four terminals on
the rail of its well. Centres of the device outlines, read from the instance positions in
build/layout/bias.gds:

.. list-table:: Mirror devices of bias (um)
   :header-rows: 1

   * - device
     - halves
     - left half
     - right half
   * - M1 (ibias, diode)
     - 2 x 5 um / 2 um
     - (-8.16, 7.07)
     - (8.16, 7.07)
   * - M2 (vbp)
     - 2 x 5 um / 2 um
     - (-14.48, 7.07)
     - (14.48, 7.07)
   * - M3 (vbcp)
     - 2 x 2.5 um / 2 um
     - (-20.80, 5.82)
     - (20.80, 5.82)
   * - M4 (psrc)
     - 2 x 10 um / 1 um
     - (-8.66, 40.98)
     - (8.66, 40.98)
   * - M7 (vbn)
     - 2 x 10 um / 1 um
     - (-15.98, 40.98)
     - (15.98, 40.98)
   * - M8 (vbcn)
     - 2 x 5 um / 1 um
     - (-22.61, 40.98)
     - (22.61, 40.98)
   * - M10, M9, M11
     - 2 x 5, 2 x 11, 2 x 0.85 um
     - x = -8.16, -14.67, -22.18
     - x = 8.16, 14.67, 22.18
   * - M5, M6
     - 2 x 10, 2 x 1.25 um
     - x = -8.16, -14.79
     - x = 8.16, 14.79

Every centroid lies on the centre line.

Pins
----

ibias, vbp, vbcp, vbn, vbcn, avdd and avss are labelled on their Metal4 trunks, in that port order.

Results
-------

``signoff run signoff/integ2.toml --only drc,lvs,pex``, which lists bias with its layout, found no DRC
violation, an LVS match (netgen counts 18 devices and 9 nets on each side, 7 ports; Magic extracts 34
devices), 171.6 fF of wiring capacitance and 3931 um2. The cell was clean at its first build.

Layout of integrator 2
======================

Integrator 2 is drawn as one top cell, integ2, by layout/integ2.tcl (``make build/layout/integ2.gds``),
as integ1 is: sc2 and ota2 are subcells of their own and are joined in the top cell, and ota2 carries
its own pin labels so that it can be extracted alone. The cell is 197.7 um wide and 274.1 um tall
(54,174 um2). It is mirrored about its centre line with the p side on the left.

Floorplan
---------

sc2 fills the lower 130 um: the capacitor array at the bottom, then the Metal3 tracks and TopMetal1
buses that take the plates to their trunks, a row of NMOS switches and a row of PMOS switches. ota2
sits above in six device rows: NMOS folding sources with the common-mode devices, NMOS cascodes, PMOS
cascodes, PMOS sources with the tail, the input pair in wells of its own tied to the tail, and the
common-mode switches. The four common-mode capacitors lie above the switches. A substrate ring on avss
(1 um of p+ tap) encloses the whole of ota2, and its lower side runs between ota2 and the PMOS switch
row of sc2. It joins the avss trunk once, at that side.

The trunks stand in one column on the centre line. The middle of the column holds the bias and
common-mode nets with cmc in the centre (vbcn, vcm, vbn, cmc, vbp, tail, vbcp), the p/n pairs follow
outward mirrored about it, then avss on the left and avdd on the right, and the phases and reference
selections are the outermost trunks, nmos gates on the left and their complements on the right. No
clock trunk lies next to a signal or bias trunk. In every channel the clock tracks lie next to the
gates they drive, with avss (NMOS) or avdd (PMOS) between them and the signal tracks. The only
amplifier channel that carries clocks is the one below the common-mode switches, whose sources are
outp, outn, vcm, vbn and cmc. In the channels of the amplifier rows every output track has a supply
track on both sides.

No trunk enters the capacitor array. The trunks of the plate nets end on their tracks and buses above
the array, and the others end at the switch rows.

Capacitor array
---------------

sc2 has 0.5 pF units (18.26 um square). Ci is two units a side and Cs one, placed in one row as
Ip Sp Ip and In Sn In about the centre line, inside a ring of 18 dummy units whose plates are all tied
to avss. Every active unit thus has a unit or a dummy on all four sides. The gap between units is 6 um.
Each active unit takes its top plate (TopMetal1) out to a TopMetal2 line and its bottom plate (Metal5)
to a Metal4 line, both in the gap on its outer side, so no line runs over another unit's plate. The
lines run up between the dummies of the top row to the tracks and buses above the array. The centre
gap holds only the avss riser of the dummies, so the p and n units are 6 um apart with nothing between
them. Each dummy is strapped to its neighbours in Metal5 and TopMetal1, with a TopVia1 in each strap.

Unit centres were read from the instance positions in build/layout/integ2.gds and the net of each
unit from the extracted netlist (the rows are at y = 60.65, 35.19 and 9.73 um):

.. list-table:: Capacitor centroids of sc2 (um)
   :header-rows: 1

   * - capacitor
     - units (x at y = 35.19)
     - centroid
   * - Ci p (sump, outp)
     - -63.65, -12.73
     - (-38.19, 35.19)
   * - Cs p (top_p, bottom_p)
     - -38.19
     - (-38.19, 35.19)
   * - Ci n (summ, outn)
     - 12.73, 63.65
     - (38.19, 35.19)
   * - Cs n (top_n, bottom_n)
     - 38.19
     - (38.19, 35.19)
   * - dummies (avss)
     - the 16 units of the top and bottom rows and the two outer units of the middle row
     - (0.00, 35.19)

Cs and Ci of each side share one centroid, and the two sides are mirror images. The common-mode
capacitors of ota2 are mirrored as well: the sense capacitors (0.1 pF) at x = -26.300 and 26.305 um and
the refresh capacitors (0.05 pF) at x = ±37.500 um. The 5 nm is the rounding of the plate corner to the
manufacturing grid.

Matching
--------

Every matched pair of ota2 (input pair M2/M3, sources M4/M5, PMOS cascodes M6/M7, NMOS cascodes M8/M9,
folding sources M10/M11 and M12/M13) and the tail M1 are split into two halves of equal width, placed
A B left and B A right of the column. Each of these rows ends in a dummy on each side with all four
terminals on the supply of its well (tail for the input pair). Every device, dummies included, has its
own guard ring, so no dummy shares a diffusion with a signal net. The sc2 switches and the common-mode
switches are placed as mirrored pairs.

Coupling
--------

The table gives the wiring capacitance between the sensitive nets and their largest neighbours, summed
over the capacitors of the extracted integ2 that ``signoff sim signoff/integ2.toml ota2_loop --corner
tt`` simulated. Each p figure is set beside the mirrored n figure.

.. list-table:: p/n coupling of integ2, extracted (fF)
   :header-rows: 1

   * - net pair
     - to avss
     - to avdd
     - largest others, p / n
     - between them
   * - sump / summ
     - 21.20 / 21.34
     - 0.54 / 0.69
     - top 9.60 / 9.76, out 5.07 / 5.02, vin 3.18 / 3.55
     - 0.36
   * - inn / inp
     - 1.40 / 3.21
     - 4.03 / 0.52
     - tail 8.79 / 9.11, fold 2.08 / 2.09
     - 1.54
   * - outp / outn
     - 40.16 / 34.85
     - 10.16 / 9.41
     - bottom plate 12.27 / 12.29, fold 9.77 / 8.88, vcm 3.93 / 3.38, cmc 1.09 / 1.26
     - 3.32
   * - foldp / foldn
     - 23.10 / 21.87
     - below 0.1
     - tail 10.51 / 12.95, out 9.77 / 8.88, vbcn 7.07 / 7.19, cmc 1.11 / 1.36
     - 2.23

cmc couples 1.09 fF to outp and 1.26 fF to outn, against its 0.1 pF sense capacitors. The largest clock
couplings of the amplifier nets are cmc to p2 (1.37 fF) and vbn to p1 (1.44 fF), both at the
common-mode switches that join those nets to their capacitors. Every other bias line (vbp, vbcp,
vbcn) has under 0.2 fF to all clocks together, and sump and summ have 4.5 and 3.9 fF. The remaining
imbalance at inn and inp comes from the gate risers of the input pair: the inn risers cross two avdd
tracks and the inp risers one. It is under 0.3% of the capacitance at the summing nodes.

Pins
----

The ports are those of integ1 (see its table above), with ota2 in place of ota1, in the order of
spice/integ2.spice. Each is labelled on its Metal4 trunk in the top cell. sump and summ (sc2) and inn
and inp (ota2) are separate pins, which dsm2 joins (inp to summ, inn to sump). The inner nodes that
benches reach are labelled in the top cell as extracted: xota_cmc, xota_foldp and xota_foldn. The phase
and reference-selection pins sit on the outermost trunks at the height of the switch rows of sc2.

Netlists and benches
--------------------

LVS reads build/lvs/integ2.spice (spice/integ2.spice without its xw\_ loads, made by a rule of the
Makefile like that of integ1) with build/lvs/sc2.spice and build/lvs/ota2.spice. signoff/integ2.toml
lists integ2 and bias with their layouts, because ota2_loop holds both. ota2_loop holds integ2 and
breaks the loop between its summing-node pins and amplifier-input pins, as ota1_loop does on integ1,
and reads the gm of the common-mode devices from a 1 Hz run with cmc driven. It includes
spice/integ2.spice, which signoff drops where integ2 is listed with its layout. dsm2, integ1_step, the
integrator block run of the model and comp_in_place join the new pins, and the running start names the
summing nodes of integrator 2 by their nets one level up (xdut.sum2p, xdut.sum2m).

Results
-------

``signoff run signoff/integ2.toml --only drc,lvs,pex`` on the working tree based on commit 63ddada,
before it was committed, gave:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the kit's KLayout deck
     - no violation in integ2 and bias
   * - LVS
     - integ2 matches uniquely (netgen counts 90 devices and 43 nets on each side, 29 ports; Magic
       extracts 170 devices); ota2 extracted alone from the same GDS also matches
   * - extraction, capacitance only
     - 1133 fF of wiring capacitance in integ2
   * - area
     - 54,174 um2

ota2_loop on the extracted integ2 and bias, one corner a run (``signoff sim signoff/integ2.toml
ota2_loop --corner C``), 10 uA:

.. list-table:: ota2_loop, extracted integ2 and bias
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - dm_pm_deg (row ota2_pm, at least 60)
     - 88.04
     - 90.62
     - 89.52
     - 86.02
   * - cm_pm_deg
     - 89.16
     - 90.31
     - 89.78
     - 88.38
   * - dm_pm_p1_deg, dm_pm_rst_deg
     - 74.24, 72.06
     - 75.32, 72.90
     - 74.00, 71.69
     - 72.78, 70.78
   * - cm_pm_p1_deg, cm_pm_rst_deg
     - 87.13, 87.50
     - 87.33, 87.78
     - 86.88, 87.30
     - 86.95, 87.27
   * - dm_pm_swing_deg, dm_pm_p1_swing_deg
     - 88.04, 74.20
     - 90.57, 75.31
     - 89.49, 73.97
     - 85.99, 72.74
   * - out_cm_err_mv, hold_err_mv
     - 19.55, 0.30
     - 21.19, 0.31
     - 19.09, 0.31
     - 18.97, 0.31

On the schematic (``--schematic``, the netlists that LVS reads, so without the leaves' wire loads)
dm_pm_deg is 89.12 degrees at tt, so the drawn cell costs about 1.1 degrees. The whole configuration
was not run at every corner, and signoff/integ2.toml has no planted fault.

Design failures
---------------

Common-mode capacitor tracks
   The first build failed LVS of integ2 and of ota2: refbp and refbn were merged into outp. The
   bottom-plate tracks under the common-mode capacitors are placed a fixed offset below each plate, and
   with the two plate sizes of ota2 (8.17 and 5.77 um) the tracks of outp and refbp came 0.19 um apart
   and overlapped. The offsets now put the tracks 0.81 um apart, p and n at one height each.

p/n coupling of the first cut
   The first clean build coupled outn 1.39 fF to vbp against 0.04 fF for outp, and foldn 14.3 fF to
   tail against 10.6 fF for foldp, because one output track had a bias track beside it and the
   innermost trunks of the column had tail on one side and vbcn on the other. The amplifier channels now
   give every output track a supply track on both sides, and the middle of the column ends in a cascode
   bias line on each side. foldn still has 2.4 fF more to tail than foldp.


Layout of the clock generator
=============================

clkgen is drawn by layout/clkgen.tcl (``make build/layout/clkgen.gds``) with the shared procedures of
layout/draw.tcl. The cell is 206.4 um wide and 114.6 um tall (23,643 um2). Its 80 transistors come
from the kit's generator, each with its own guard ring, and so do the four rppd resistors (0.5 by
76 um, ``bar 0``, no guard ring) and the four cap_cmim capacitors.

Floorplan
---------

Phase 1 and the clock input stage lie left of the trunk column, and phase 2 and the rst_n stage at the
mirrored places on the right. Two pairs of device rows are stacked from the bottom edge, each an NMOS
row under a PMOS row:

.. list-table:: Device rows, left side from the column outward (the right side holds the phase 2 and reset devices in the same places)
   :header-rows: 1

   * - rows
     - slots 0 to 9
   * - lower pair
     - csb inverter, ck buffer, the two halves of the non-overlap NOR, x1a inverter, p1 driver, x1b
       inverter, p1b driver, d1r inverter, f1 inverter
   * - upper pair
     - clk Schmitt stage (three slots), cs inverter, p1db and p1d drivers, d1d, d1c and d1b inverters,
       e1r inverter

Every device sits in a slot that starts at the same distance from the column in every row (5.6 um
pitch, 7.2 um for the slot of the 2 um gates), so the gaps between slots line up into lanes from the
bottom row to the top one. Only the pins and the nets that cross sides (avss, avdd, cs, f1, f2, rstb)
have Metal4 trunks in the column, at a pitch of 1.6 um. Every other net has a trunk of its own in the
lane nearest the middle of its pins, three trunks to a lane. Each channel between two rows holds the
tracks of the drains below it under those of the gates, sources and bodies above it, so the risers of
the two rows never meet, and the tracks that run to the column alternate with short ones. The phases,
f1, f2 and cs reach their devices in a second row or on the far side through a lane trunk of their
own, which joins the net once (names ending in + in the script). With the lanes alone the cell drew
26.0 uA at ff_cold. The column pitch, the alternating tracks and these lane trunks brought it to
24.3 uA.

The resistors stand upright in a column outside the rows on each side, 2 um apart. R1 takes d1r in
at its lower end and gives d1a at the top, where C1 (9.3 um) sits outside it. R2 takes e1r in at the
top and gives e1 at its lower end, beside C2 (11.5 um). A top plate leaves by TopMetal1 and TopVia1 on
the outer side and a bottom plate by a Metal5 tab on the inner side, each down to a Metal4 pad.

Magic writes rppd without EXTBlock (111/0). ``write_gds`` keeps Magic's file apart
(clkgen_magic.gds) and has KLayout write clkgen.gds with an EXTBlock box 0.18 um around each resistor,
so a failed KLayout step leaves no GDS behind. A copy of the cell without those boxes passes DRC and
fails LVS (no rppd in the layout against 4 in the schematic).

The cell switches every cycle, so it sits in a double ring as comp does: a substrate tap ring 2.5 um
outside the devices and wiring, tied to avss, and an n-well ring 6 um outside, tied to avdd. Each ring
joins its own supply trunk at the bottom edge next to the pin.

Pins
----

The ports follow the subcircuit line of the schematic: clk, rst_n, p1, p1b, p1d, p1db, p2, p2b, p2d,
p2db, rst, rstb, ck, avdd, avss. Each is labelled on the end of its Metal4 trunk in the top cell.

.. list-table:: Pins of clkgen, x of the trunk centre (um, cell centre at 0)
   :header-rows: 1

   * - edge
     - pins from left to right
     - neighbour
   * - bottom
     - ck -12.0, p1db -10.4, p1d -8.8, p1b -7.2, p1 -5.6, avss -4.0, rstb 2.4, avdd 4.0, p2 5.6,
       p2b 7.2, p2d 8.8, p2db 10.4, rst 12.0
     - the channel toward the integrators
   * - top
     - clk -13.6, rst_n 13.6
     - the far edge of the switching strip

p1 and p1b, p1d and p1db, p2 and p2b, and p2d and p2db are neighbours at 1.6 um, and the two phases
are mirrored about avss, rstb and avdd.

.. list-table:: p/n wiring capacitance of the phase pairs in clkgen, extracted (fF)
   :header-rows: 1

   * - net pair
     - total
     - to avss
     - to avdd
     - between them
     - largest other
   * - p1 / p1b
     - 11.29 / 12.09
     - 4.10 / 3.44
     - 2.16 / 2.57
     - 2.14
     - 0.92 to n1 / 1.13 to p1d
   * - p2 / p2b
     - 12.05 / 12.43
     - 2.93 / 3.42
     - 3.22 / 2.64
     - 2.11
     - 1.46 to f2 / 1.13 to p2d
   * - p1d / p1db
     - 27.29 / 13.19
     - 13.53 / 4.53
     - 2.78 / 2.38
     - 2.62
     - 5.30 to d1c / 1.95 to ck
   * - p2d / p2db
     - 27.19 / 12.56
     - 13.30 / 4.55
     - 2.90 / 1.71
     - 2.69
     - 5.24 to d2c / 1.95 to rst

p1d and p2d also drive the e1r and e2r inverters of the upper rows, as in the schematic, so they
carry twice the wiring of their complements.

Results
-------

The figures come from a scratch configuration that lists clkgen with its layout and every other
cell of clkgen_timing (sc1 from build/layout/integ1.gds, sc2 from build/layout/integ2.gds, dacsel,
outbuf) with its layout too, so the bench runs on extracted netlists alone (capacitance only), on the
uncommitted tree over commit 92e8a12. The rows are those of signoff/modulator.toml.

.. list-table:: clkgen, drawn and extracted
   :header-rows: 1

   * - check or figure
     - result
     - run
   * - DRC, the kit's KLayout deck
     - no violation
     - ``signoff run CONFIG --only drc,lvs,pex``
   * - LVS
     - 88 devices and 15 ports match
     - same
   * - extraction, capacitance only
     - 593.4 fF of wiring, 23,643 um2
     - same
   * - clkgen_gap (at least 5 ns)
     - 9.40 ns at tt, 7.01 ns at ff_cold, 12.99 ns at ss_hot
     - ``signoff sim CONFIG clkgen_timing --corner C``
   * - clkgen_p1d_lag, clkgen_p2d_lag (at least 3 ns)
     - 6.32, 6.24 ns at tt; 4.73, 4.64 ns at ff_cold; 8.75, 8.67 ns at ss_hot
     - same
   * - clkgen_current (at most 25 uA)
     - 21.27 uA at tt, 24.33 uA at ff_cold, 18.84 uA at ss_hot
     - same

Only tt, ff_cold and ss_hot were run. At ff_cold the whole bench on schematics gives 18.33 uA and a gap
of 5.47 ns; with clkgen as a schematic and the drawn loads it gives 20.46 uA, so the wiring of the
loads costs 2.1 uA and that of clkgen 3.9 uA. The wiring of clkgen also slows its inner nodes, which
widens the gap and the lags. The current leaves 0.67 uA (2.7%) of margin at ff_cold.

Design failures
---------------

Narrow fingers
   The fingers of 0.3 um had 0.063 um2 of Metal1 on each contact (M1.d, 40 places). ``narrow_pads``
   lengthens each pad upward, away from the gate contact, to 0.096 um2.

Supply current of the first floorplan
   The first clean cell had one NMOS and one PMOS row on each side and every net on a trunk in the
   column, with a track in each channel out to its devices. It carried 1076 fF of wiring and drew
   28.4 uA at tt, against 17.96 uA with clkgen as a schematic and the same drawn loads. Local nets now have lane trunks next to their
   devices, and each inverter sits next to the nodes it drives. That cell drew 22.6 uA at tt and
   25.8 uA at ff_cold, still over the row. A column pitch of 1.6 um instead of 0.8 um, tracks of the
   long nets kept apart by short ones, and the lane trunks of the + names brought the wiring to
   593 fF and ff_cold to 24.3 uA.

Lanes too few
   With ten slots a side the left side had 21 lane nets for 20 places. ``lane_trunks`` put the last
   one (f2g+) at x = 1 um in the column and its partner at -1 um. Their tracks share a height, so they
   overlapped and joined f1 to f2, and LVS found 47 nets against 48.
   A lane now takes three trunks, and a net with no lane left stops the script.

Channel pitch
   Tracks at 1.2 um instead of 0.8 um made the rows taller than the resistors allow. The bottom-plate
   tab of C1, at the height of the upper resistor heads, ended more than 20 um below its avss track
   ("no track of avss up near -79.3 86.81"). The channels keep 0.8 um.
