gm-C ladder
===========

The ladder cell holds the filter's sixteen OTA units and the MIM capacitors of its seven nodes. ``bbs map`` maps the chosen prototype in ``spec/prototype.tsv`` onto OTA units and capacitors, and ``bbs netlist --cell ladder`` writes the cell's schematic and symbol from that map. The bias inputs are pins: one ``ibias_NAME`` current for each OTA unit, and ``vrefn``, ``vrefp`` and ``vcm`` shared by every unit. The filter cell ``chanfilt`` joins them to the bias cell (Channel filter guide).

Runs
----

Every figure below comes from one of these runs.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
   * - m2-map
     - ``tclsh bin/bbs map`` on commit 3f386e0, with the tables of ``make tables`` and the prototype of run s2-study (Filter study, Runs).
   * - m2-check
     - ``make design`` on the same commit: the map, the schematics, their xschem netlists, then ``tclsh benches/ladder_ideal.tcl build/netlist/ladder.spice build/map/ladder.tsv``.
   * - t1
     - ``signoff sim signoff/chanfilt.toml tune --schematic --samples 10 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3 --out build/t1`` on commit 9036f2e: the tune bench on the ladder's schematic at the five corners and at 10 mismatch samples at each.
   * - f1
     - The same bench without samples on a copy of the tree at commit 555cb20 with ``tests/faults/halved_resonator.patch`` applied and built as its ``[[fault]]`` entry does.
   * - f2
     - ``signoff run signoff/chanfilt.toml --only faults`` on commit 86d1d3e: the planted fault as signoff plants it, at the 10 samples of the atten_900 row.

Mapping
-------

You write the map and the schematic with:

.. code-block:: sh

   tclsh bin/bbs map [--spec FILE] [--out FILE]
   tclsh bin/bbs netlist --cell ladder [--map FILE] [--out FOLDER]

``make design`` runs both, the xschem netlists and the check below. The map is written to ``build/map/ladder.tsv`` and printed. ``bbs netlist`` reads only the map file, so the schematic follows whatever the map step last wrote.

Every OTA unit has the transconductance gm_u that the tables give at tt and the nominal code, and every capacitor is a multiple of C_u = gm_u / (2 pi f_unit), where f_unit is the frequency unit the study chose. The realisation of each ladder element is:

.. list-table::
   :header-rows: 1

   * - Element
     - OTA units
     - Capacitors
   * - source and Rs
     - ``gin1`` and ``gin2`` in parallel from ``inp``, ``inn`` into node 1, and ``grs`` from node 1 back onto itself with its outputs crossed
     - none
   * - C1, C3, C5, C7
     - none
     - C_k C_u across the node, drawn as two halves whose bottom plates are on opposite sides
   * - L2, L4, L6
     - ``gKa`` and ``gKd`` into the gyrator node and out of it, ``gKb`` and ``gKc`` with crossed outputs
     - L_k C_u across the gyrator node, in two halves as above
   * - C2, C4, C6
     - none
     - 2 C_k C_u from plus to plus and from minus to minus of the two nodes
   * - RL
     - ``grl`` from the output node back onto itself with its outputs crossed
     - none
   * - every node
     - none
     - 1.25 pF from each side to vss for every OTA output on the node, top plate on the node

A capacitor from one side of a node to one side of another is worth half its value differentially, so the bridge capacitors are drawn at twice the prototype value. The same half applies to every capacitance that hangs on one side of a node.

Grounded capacitance
--------------------

Every OTA unit holds its outputs' common mode with its own CMFB loop, whose dominant pole lies on the outputs (OTA design guide, CMFB). That pole needs capacitance from each output to ground. The node and bridge capacitors carry none, because they are drawn across a node or between like sides of two nodes. Without it a unit's loop, measured with 10 pF across its outputs and nothing to ground, crosses unity at 8 MHz to 12 MHz with a negative margin, and the filter's common mode oscillates (run p1 of the Channel filter guide). The map therefore draws 1.25 pF of MIM from each side of a node to vss for each OTA output on it, a little more than the 1 pF per side of the OTA's loop bench. Node 1 carries four outputs and gets 5 pF on each side, and every other node gets 2.5 pF.

The value leaves room for the MIM's low corner (0.88 of nominal at ff), where the inner-node rows of the OTA's loop bench read 67.3 deg at worst (run s3 of the Channel filter guide). The bridge capacitors add to the common-mode load of n3 and n5, because their neighbours' loops hold the far plates at low frequencies, so a unit there sees up to about 9.5 pF per side. The OTA's trim capacitor is sized for that (OTA design guide, Trim path), and the least node margin on the filter is 71.9 deg (Channel filter guide, Common-mode loops).

The grounded capacitors are worth half their value across the node, which the node's two halves give up, so the differential response stays as mapped. They add 40 pF of MIM, about 19,700 um2 in 48 units and 14 fractions, and the halves give up 10 pF.

Capacitance taken off the nodes
-------------------------------

The OTA's own capacitance sits on the nodes, so it is taken off the drawn capacitors together with half the grounded capacitance. The map uses the OTA's measured figures at tt and the nominal bias from ``spec/ota_measured.tsv`` (run s1-ota of the Filter study), which are already differential: 80.6 fF across the inputs and 95.5 fF across the outputs, the latter interpolated in log current between the bench's two bias ends. The output load of 1 pF on each side counts as 0.5 pF on node 7. The study models only the move of the output capacitance away from this value over the corners and codes, so the map and the study agree on what is drawn.

.. list-table::
   :header-rows: 1

   * - Node
     - OTA outputs
     - OTA inputs
     - Grounded, each side (pF)
     - Taken off (pF)
   * - 1
     - 4 (``gin1``, ``gin2``, ``grs``, ``g2c``)
     - 2
     - 5.0
     - 3.043
   * - 2 to 6
     - 2
     - 2
     - 2.5
     - 1.602
   * - 7 (output)
     - 2
     - 2
     - 2.5
     - 2.102, with the load

The wiring of each node, the capacitors' bottom plates and the gate capacitance change over the corners are not taken off yet. They will be taken from the extracted ladder once it is drawn.

Units
-----

Each drawn capacitor is a number of 20 um x 20 um units (0.8120 pF each at tt, from the kit's C = ca (w + dw)(l + dw)) and at most one smaller square, whose side is solved from the same formula and put on a 0.01 um grid. A square under 2 um is not drawn: a rest under half of the 2 um square is dropped, and a larger one is drawn at 2 um. A rest that rounds to the full unit side becomes one more unit. The map prints each capacitor's target, units, fraction and drawn value, and the error the units leave.

From run m2-map, with gm_u 39.37 uS, f_unit 649.875 kHz and C_u 9.6425 pF:

.. list-table::
   :header-rows: 1

   * - Capacitor (each half or side)
     - Target (pF)
     - Units
     - Fraction (um)
     - Error (ppm)
   * - C1
     - 5.1777
     - 6
     - 12.21
     - +27.2
   * - L2
     - 3.9600
     - 4
     - 18.72
     - +87.6
   * - C3
     - 8.6039
     - 10
     - 15.40
     - +23.6
   * - L4
     - 3.8428
     - 4
     - 17.09
     - -41.4
   * - C5
     - 9.4448
     - 11
     - 15.86
     - +33.1
   * - L6
     - 4.9531
     - 6
     - 6.21
     - +6.9
   * - C7
     - 6.6779
     - 8
     - 9.38
     - +11.8
   * - C2 (bridge)
     - 6.8147
     - 8
     - 12.47
     - +32.4
   * - C4 (bridge)
     - 9.5798
     - 11
     - 17.84
     - +1.8
   * - C6 (bridge)
     - 1.8763
     - 2
     - 11.08
     - +22.4
   * - G1 (grounded)
     - 5.0000
     - 6
     - 7.84
     - -10.0
   * - G2 (grounded)
     - 2.5000
     - 3
     - 5.50
     - -8.0
   * - G3 (grounded)
     - 2.5000
     - 3
     - 5.50
     - -8.0
   * - G4 (grounded)
     - 2.5000
     - 3
     - 5.50
     - -8.0
   * - G5 (grounded)
     - 2.5000
     - 3
     - 5.50
     - -8.0
   * - G6 (grounded)
     - 2.5000
     - 3
     - 5.50
     - -8.0
   * - G7 (grounded)
     - 2.5000
     - 3
     - 5.50
     - -8.0

The arrays hold 161.86 pF in 188 whole units and 34 fractions, about 79,700 um2 of MIM before the gaps between units. The largest ratio error is 88 ppm (L2), set by the 0.01 um grid of the fraction.

Check against the passive ladder
--------------------------------

``benches/ladder_ideal.tcl`` runs the ladder's netlist, as xschem wrote it, in ngspice with every OTA replaced by an ideal transconductor of gm_u that carries back the input and output capacitance the map took off, and with the 1 pF load on each side. Beside it in the same deck is the passive LC ladder at the same scale (R0 = 1/gm_u, C_u for capacitors and R0^2 C_u for inductors), whose gain is doubled for its terminations. The MIM capacitors use the kit's model at tt. The ideal transconductor is an element of this testbench only.

The two responses are swept from 0.05 to 4 times the passband edge, 40 points a decade, and each notch of the prototype is swept again over plus and minus 1% in 200 steps. The check fails unless:

- the gap is at most 0.05 dB wherever the passive loss is 65 dB or less;
- the mapped loss exceeds 65 dB wherever the passive loss does;
- every notch of the mapped ladder lies within 0.1% of the passive one, and inside its sweep.

The gap in dB is not judged in the deep stopband, because near a transmission zero a notch moved by a few ppm changes the loss by any amount. There the notch frequencies carry the check instead.

Run m2-check passes. The largest gap is 0.0026 dB at 690 kHz, and the least mapped loss in the stopband is 73.17 dB at 921 kHz. The first and third notches (939.5 kHz and 1907.1 kHz) fall on the same step of their sweeps in both ladders, and the second lies one step (0.01%) lower in the mapped ladder, at 1100.02 kHz against 1100.13 kHz. Over every point the largest gap is 0.093 dB, at 1094.7 kHz next to the second notch, where the loss is about 99 dB.

The own tests in ``tests/map.test`` run the same check on a copy of the tree, and twice more with a deliberate test bug patched into the copy's map step. With the bridge capacitors drawn at C_k C_u on each side the gap reaches 25 dB near the band edge, and with the OTA capacitance left on the nodes 5.5 dB. Both fail.

Tune bench on the ladder
------------------------

The tune bench (``benches/tune.sp``) now runs on the filter, with the bias cell in place of testbench sources, and it is described in the Channel filter guide (Tune bench). Runs t1, f1 and f2 were made with its earlier form on the ladder alone. The search, the records and the post script were the same, but the ladder's bias pins were driven by ideal sources in the testbench. Each of the 16 ibias pins took the current of the code from the thermometer DAC and reference mix of ``spec/dac.tsv``, 6.8 uA x 0.8 x 1.5^(code/31) x (0.814 iptat(T)/25 uA + 0.186 iconst/50 uA), where iptat(T) is the corner's PTAT current scaled by (T + 273.15)/300.15. vrefn (0.44 V), vrefp (vdd - 0.30 V) and vcm came from ``ota_refs`` in ``benches/ota_bias.sp``, the stand-ins of the OTA benches, with the vcm replica fed half of the code's tail current. That form printed the ideal unit current as ``ota_current_ua`` and ``bench_bias = 1``.

Rows on the schematic
---------------------

The ladder has no layout yet, so ``signoff/chanfilt.toml`` gives it ``layout = ""``. While the tune bench ran on the ladder, signoff held every row that it judges to the schematic as the item ROW/schematic, and the row itself stays failed and in ``signoff/pending`` until the filter is extracted. Rows with mismatch samples are judged on their samples alone, so the project adds the binding rows at the five corners without mismatch (``atten_615_corners``, ``atten_900_corners``, ``cal_tone_corners``) and over 10 samples at ss_cold and ff_cold (``atten_615_cold``, ``atten_900_cold``, ``cal_tone_cold``), where the OTA's own gm sigma is largest, beside the locked rows with their 10 samples at tt.

Run t1 meets every row on the ladder's schematic with testbench bias:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (codes above)
     - atten_615 (dB)
     - atten_900 (dB)
     - cal_tone (dB)
   * - tt
     - 13 (18)
     - -0.220 (-0.280 to 0.087)
     - 93.39 (79.89)
     - 4.04 (3.49 to 5.65)
   * - ss_cold
     - 26 (5)
     - -0.220 (-0.282 to 0.093)
     - 93.18 (78.32)
     - 4.00 (3.44 to 5.56)
   * - ss_hot
     - 26 (5)
     - -0.253 (-0.242 to -0.018)
     - 95.72 (82.82)
     - 3.46 (3.50 to 5.69)
   * - ff_cold
     - 1 (30)
     - -0.121 (-0.245 to 0.092)
     - 86.01 (81.20)
     - 4.64 (3.77 to 5.75)
   * - ff_hot
     - 1 (30)
     - -0.143 (-0.350 to 0.045)
     - 83.72 (80.09)
     - 5.05 (3.33 to 5.74)

In brackets are the range or the worst of the 10 samples at that corner. The codes of the samples move by one code at most (26 to 27 at ss_cold, 25 to 26 at ss_hot, 1 to 2 at the fast corners), so the slowest corners keep at least 4 codes above the calibrated one. No run needed the full search.

Planted fault
-------------

``tests/faults/halved_resonator.patch`` halves g4a, the first OTA of the L4 gyrator, as the plan defines the fault. It adds the cell ``ota_half``, drawn from a device table that ``lib/halving.tcl`` makes from ``spec/ota_hand.tsv``, and places it at g4a. MB0 stays whole, so the tail current halves with MT (7 of 15 fingers) and gm falls to 0.469 of the whole OTA's. The native followers MPFA and MPFB stay whole because nfet_03v3_nvt has no model at their half width. The patch's header gives the same reasons. Its ``[[fault]]`` entry in ``signoff/filter.toml`` rewrites the schematics, netlists the ladder and the filter again, and must fail ``spec:atten_900``.

On the ladder's schematic with testbench bias the fault fails atten_900 at every corner (run f1). The same fault on the filter is in the Channel filter guide (Planted fault).


.. list-table::
   :header-rows: 1

   * - Corner
     - Code (whole ladder)
     - atten_900 (dB)
     - atten_615 (dB)
     - cal_tone (dB)
   * - tt
     - 23 (13)
     - 39.82
     - 7.42
     - 4.56
   * - ss_cold
     - 20 (26)
     - 59.62
     - 29.19
     - 4.28
   * - ss_hot
     - 22 (26)
     - 55.84
     - 29.63
     - 4.34
   * - ff_cold
     - 12 (1)
     - 39.39
     - 7.08
     - 5.00
   * - ff_hot
     - 13 (1)
     - 38.57
     - 6.66
     - 4.03

signoff catches it (run f2): the 10 samples at tt give 38.95 dB to 40.33 dB at 900 kHz, and three of them find a calibration curve that rises and search all 32 codes.

Not done yet
------------

The ladder is not drawn, so it has no DRC, LVS or extraction. These items stand in ``signoff/pending``.
