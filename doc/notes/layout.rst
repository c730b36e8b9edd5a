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

The schematic that the benches of signoff/modulator.toml simulate, spice/integ1.spice, keeps the
estimated wire loads. LVS reads build/lvs/ (``make lvs-netlist``): sc1 and ota1 netlisted by xschem with
``lvs_ignore`` set, which drops their wire-load capacitors, and integ1 without its xw\_ loads. The
drawn cell carries its own wiring capacitance once extracted.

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

Extracted on its own, with a [[cell]] entry that names the same GDS, ota1 gets a netlist of its own
(build/extracted/ota1.spice, 270 devices), and integ1 stays one flat netlist that contains ota1's
devices. That run used a copy of the configuration and is not part of the project.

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
