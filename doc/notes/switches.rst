Switch networks and reference select
====================================

sc1 and sc2 hold the sampling and integrating capacitors of the two integrators and their transmission gates. Both cells have the same network and differ only in capacitor and gate sizes. dacsel turns the decision y and the delayed phase p2d into the gate signals of the reference switches.

Network
-------

On the positive side the bottom plate of Cs is connected to vinp during p1d, to vrefp while dacp is high and to vrefn while dacn is high. The top plate of Cs goes to vcm during p1 and to sump during p2. Ci is placed between sump and outp, with a reset gate across it that is closed while rst is high. The negative side is the mirror image with vinn, summ and outn, and its reference gates are swapped, so dacp connects the negative bottom plate to vrefn and dacn connects it to vrefp.

Every capacitor has its MIM top plate (PLUS) on the summing side, that is top_p, top_n, sump and summ. The bottom plates, which carry the larger parasitic, are driven by the input, the references or the OTA output.

The reset gate is sized like the input gate because it only has to discharge Ci while rst is asserted.

Integrator sign
---------------

At the end of p1 the top plate of Cs_p holds Cs (vcm - vinp). In p2 it is joined to sump, which the OTA holds at vcm, while the bottom plate moves to the selected reference vref_p. Charge conservation on sump gives

.. math::

   \mathrm{outp}(n+1) = \mathrm{outp}(n) + \frac{C_s}{C_i}\,(\mathrm{vinp} - \mathrm{vref_p})

and the same for the negative side with vinn and vref_n, so the integrator is non-inverting and delaying. With y = 1 the selection is vref_p = vrefp and vref_n = vrefn, and with y = 0 it is the other way round. The difference is therefore

.. math::

   v_1(n+1) = v_1(n) + \frac{C_s}{C_i}\,\bigl(x(n) - y(n)\,(\mathrm{vrefp} - \mathrm{vrefn})\bigr)

with y taken as +1 or -1. With Cs/Ci = 1/2 and a 1.0 V reference this is v1(n+1) = v1(n) + (x - y)/2, in volts, so a positive decision subtracts.

The loop around the OTA is negative because ota1 has inp = summ and inn = sump. A rise of sump lowers outp, and Ci_p feeds outp back to sump. In the same way a rise of summ lowers outn, and Ci_n feeds outn back to summ. Integrator 2 uses the same connection with v1 on its inputs.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Item
     - sc1
     - sc2
   * - Cs per side
     - 3 units of 1 pF (25.8 um square)
     - 1 unit of 0.5 pF (18.26 um square)
   * - Ci per side
     - 6 units of 1 pF
     - 2 units of 0.5 pF
   * - Virtual-ground and reference gates (Wn / Wp, L 0.45 um)
     - 10 / 36 um
     - 3 / 10 um
   * - Input, vcm and reset gates
     - 5 / 18 um
     - 3 / 10 um
   * - Estimated wiring (bottom plate, top plate, summing node, output)
     - 60, 30, 30, 120 fF
     - 10, 10, 10, 20 fF

The PMOS is made 3.3 to 3.6 times wider than the NMOS because body effect cuts the NMOS off near 2 V at ss_cold, so the PMOS carries the upper part of the range alone.

Switch resistance
-----------------

sc1_ron holds one copy of sc1 for each group of gates, sets every terminal to vsw and injects a test current of ±10 uA into the far side of the group under test. Each copy closes the gates of its group together with the other gates of the same phase, as in operation (the input gate with the vcm gate in phase 1, a reference gate with the virtual-ground gate in phase 2), so both plates of Cs have a DC path. The bench prints the larger of the two sides for each gate group. It runs at reltol 1e-7, because the test signal is a few millivolts on a node at 1 to 2 V. sc2 was measured with a copy of the same deck in a scratch folder.

.. list-table:: sc1 on resistance in ohm (schematic, ``signoff sim signoff/modulator.toml sc1_ron --corner`` at each corner, commit bb9f2b7)
   :header-rows: 1

   * - Corner
     - vsw (V)
     - ron_vgnd_ohm
     - ron_ref_ohm
     - ron_in_ohm
     - ron_vcm_ohm
   * - tt
     - 1.0 / 1.5 / 2.0
     - 201 / 240 / 247
     - 201 / 240 / 247
     - 402 / 479 / 494
     - 402 / 479 / 494
   * - ss_hot
     - 1.0 / 1.5 / 2.0
     - 350 / 431 / 401
     - 350 / 431 / 401
     - 700 / 862 / 802
     - 700 / 862 / 802
   * - ss_cold
     - 1.0 / 1.5 / 2.0
     - 195 / 302 / 328
     - 195 / 302 / 328
     - 391 / 604 / 656
     - 391 / 604 / 656
   * - ff_cold
     - 1.0 / 1.5 / 2.0
     - 127 / 143 / 143
     - 127 / 143 / 143
     - 254 / 285 / 286
     - 254 / 285 / 286

The limits are 500 ohm for the virtual-ground and reference gates and 1 kohm for the others. The sc2 gates measure at most 1.44 kohm (ss_hot, 1.5 V) and 1.17 kohm at ss_cold against the 2 kohm limit.

Reference select
----------------

dacsel computes dacp = p2d AND y and dacn = p2d AND NOT y with two static NAND gates, each followed by an inverter for the NMOS gate signal and a second inverter for the PMOS gate signal. The NOT y is made by an inverter inside the cell, so dacp and dacn come from the one node y and can never be high together, even when the comparator latch starts with both outputs high. y changes only during phase 1, while p2d is low.

Each output drives the reference gates of sc1 and sc2 (26 um of NMOS gate on dacp and dacn, 92 um of PMOS gate on dacpb and dacnb) and about 50 fF of wiring.

.. list-table:: dacsel into sc1 and sc2 with 50 fF wiring (scratch testbench, p2d through 50 ohm)
   :header-rows: 1

   * - Corner
     - dacp rise / fall (ns)
     - dacpb rise / fall (ns)
     - p2d to dacp, rise / fall (ns)
     - dacn while y = 1 (mV)
   * - tt
     - 0.76 / 0.74
     - 0.63 / 0.65
     - 0.45 / 0.76
     - 2.4
   * - ss_hot
     - 1.06 / 1.00
     - 0.94 / 0.95
     - 0.68 / 0.94
     - 2.1
   * - ff_cold
     - 0.55 / 0.59
     - 0.44 / 0.49
     - 0.30 / 0.64
     - 2.9

Design failures
---------------

dacsel first sizes
   The first drivers (2/6 um and 4/12 um) gave 0.3 to 0.4 ns edges on the reference gates, which costs simulation time and supply current for nothing. They were reduced to 0.8/2.4 um and 1.5/4.5 um, which gives edges near 1 ns at ss_hot.

Floating top plate in sc1_ron
   The first sc1_ron closed only the gate group under test. In the copies that test the input and
   reference gates, the top plates of Cs were then held by open gates alone, and at ss_cold and ff_cold
   their leakage was too small for an operating point. gmin and source stepping failed and ngspice fell
   back to a transient operating point, which signoff reported. Each copy now closes the other gates of
   the same phase as well, so the top plate sits at vcm or at the virtual ground and the bottom plates of
   the vcm and virtual-ground copies at the input or a reference. The operating point now converges by
   gmin stepping at every corner. A ``signoff run --only spec`` of a scratch configuration that holds
   sc1_ron alone at the four corners printed the note on the transient fallback with the first deck and
   no such note with the deck of commit bb9f2b7.

Newton tolerance of sc1_ron
   At the configuration's reltol of 1e-4 the two sweep points of sc1_ron were solved only to about
   100 uV, against a test signal of 4 to 9 mV, so the resistances moved by up to 1% with the starting
   point (ron_in_ohm at ss_hot and 2.0 V read 807.7 ohm, and 802.2 ohm with a tighter tolerance in
   either form of the bench). The deck now sets reltol 1e-7 and vntol 1 nV. The figures at 1.0 V and at
   the cold corners are unchanged to 0.1 ohm.
