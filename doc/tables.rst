Device tables
=============

``bbs tables`` sweeps each transistor model of the design once per corner of the specification and writes one table per device and corner. Every later sizing step reads its figures from these tables, not from hand estimates. The corners, their process, temperature and supply are read from ``signoff/chanfilt.limits.toml``.

Building
--------

You build every table from the project root:

.. code-block:: sh

   tclsh bin/bbs tables [--corner NAME ...] [--device NAME ...] [--limits FILE] [--jobs N] [--force]

One ngspice process runs for each device and corner, in its own folder under ``build/tables/run/CORNER/DEVICE``, with ``OMP_NUM_THREADS=1``. Up to ``--jobs`` processes run at once, ``nproc`` by default. Each table is written to ``build/tables/CORNER/DEVICE.tsv`` under a temporary name and renamed when it is complete. A table whose header equals the one this build would write (grid, finger widths, library and ngspice version) and which ends in its end line is kept, so an interrupted build resumes where it stopped. ``--force`` rebuilds every table. The deck and the ngspice log of each table stay in its run folder. ``--device`` builds only the devices named, and ``--limits`` reads the corners from another file in the same form. The filter study uses ``spec/study_corners.toml`` this way for the input pair at tt from -30 C to 85 C (``make study-tables``). A corner file that reuses a name of the specification's corners is refused, because its tables would replace the signed-off ones.

The build prints a line for each table as it starts and ends, with the wall time and the processor time of the worker and its ngspice run, and then the processor time of each corner. Built one at a time, a corner of all three devices took 77 s (ff_hot) to 104 s (tt) of processor time (``make test`` in a fresh clone, whose run found one core because nproc counted the flow's OMP_NUM_THREADS=1; the count now ignores it). Tables that run side by side on one machine take longer each.

Grid
----

Voltages are magnitudes, so a pfet row at vgs 0.5 was simulated with its gate 0.5 V below its source. The body bias reaches 0.9 V (1.0 V for the native device) because the source followers and pairs of the boosters sit that far above vss at the fast corners. Every device is swept at every finger width in the grid, each finger drawn as one device with ``nf=1``.

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - Finger width (um)
     - VSB (V)
     - VGS (V)
   * - nfet_01v8_lvt
     - 0.35, 0.5, 0.7, 1, 1.5, 2, 3, 4, 6, 8, 12, 20
     - 5 and every width of that model in ``spec/ota_hand.tsv``
     - 0 to 0.5 in 0.1 steps, 0.7, 0.9
     - 0 to 1.3 in 25 mV steps
   * - pfet_01v8_lvt
     - as nfet_01v8_lvt
     - as nfet_01v8_lvt
     - 0 to 0.5 in 0.1 steps, 0.7, 0.9
     - 0 to 1.3 in 25 mV steps
   * - nfet_03v3_nvt
     - 0.5, 0.6, 0.7, 0.8, 0.9
     - as nfet_01v8_lvt
     - 0 to 0.6 in 0.1 steps, 0.8, 1.0
     - -0.4 to 1.3 in 25 mV steps

VDS takes the values 0.025 V to 0.15 V in 25 mV steps, then 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0 and 1.3 V, so that the steep part of gm/gds below 0.2 V is resolved. Each finger is drawn with 0.29 um of diffusion on either side (ad and as of 0.29 w, pd and ps of w + 0.58), the shared-diffusion estimate of the leaf cells.

Finger width
------------

The kit's models depend on the finger width well beyond W/L, so a table of 5 um fingers cannot stand in for the narrow units of the layout. At L = 1 um, VDS 0.3 V, VSB 0 and VGS 0.45 V at tt (``tclsh bin/bbs lookup DEVICE --corner tt --l 1 --w W --vds 0.3 --vsb 0 --vgs 0.45``):

.. list-table::
   :header-rows: 1

   * - Device
     - Finger width (um)
     - id/W (nA/um)
     - gm/ID (1/V)
   * - nfet_01v8_lvt
     - 1.25
     - 106.7
     - 23.38
   * - nfet_01v8_lvt
     - 5
     - 142.8
     - 23.26
   * - pfet_01v8_lvt
     - 1
     - 181.4
     - 13.75
   * - pfet_01v8_lvt
     - 5
     - 85.5
     - 16.31

You must therefore look up every device at its own finger width.

Intrinsic gain at low VDS
-------------------------

The headroom split of the OTA rests on how fast gm/gds collapses at low VDS. The tables give it directly, here at 0.1 uA/um, L = 2 um, 5 um fingers and VSB 0 (``tclsh bin/bbs lookup DEVICE --corner C --l 2 --w 5 --vds V --vsb 0 --id_w 1e-7``):

.. list-table::
   :header-rows: 1

   * - Device, corner
     - gm/gds at VDS 0.10 V
     - 0.15 V
     - 0.30 V
   * - nfet_01v8_lvt, ss_cold
     - 30.6
     - 63.2
     - 93.0
   * - nfet_01v8_lvt, ss_hot
     - 16.5
     - 50.3
     - 98.5
   * - pfet_01v8_lvt, ss_cold
     - 4.5
     - 14.3
     - 75.4
   * - pfet_01v8_lvt, ss_hot
     - 2.4
     - 7.8
     - 57.6

These agree with the figures behind the headroom split in Channel filter and gm/ID sizing tool, section OTA (nlvt 29, 58 and 87, plvt 18 at 0.15 V, 8 to 10 at 85 C, and 88 at 0.30 V at ss_cold) to within about 20%, and show the same collapse below 0.15 V.

Format
------

A table is plain text with tab-separated fields. It starts with a title line, ``# bbs device table, written by bbs tables``, and then header lines of the form ``# KEY<tab>VALUE``, in this order:

.. list-table::
   :header-rows: 1

   * - Key
     - Value
   * - device
     - model name without the kit prefix, for example ``nfet_01v8_lvt``
   * - corner
     - corner name of the specification
   * - process, temp, vdd
     - the corner's process section, temperature (C) and supply (V)
   * - kit
     - ``sky130A``
   * - library
     - model library and section, for example ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt``
   * - ngspice
     - the version line of the simulator, for example ``ngspice-45``
   * - finger_width
     - finger widths in um, space separated, ascending
   * - l, vsb, vds, vgs
     - the grid of each axis, space separated, ascending
   * - diffusion
     - the diffusion estimate used
   * - rows
     - the number of data rows

The column line follows, then the data rows, then the line ``# end<tab>ROWS``.

.. code-block:: text

   l  w  vsb  vds  vgs  id  gm  gds  gmb  cgg  cgs  cgd  cdd  vth

Rows are ordered by l, then w, vsb, vds and vgs, each ascending, and every combination of the grid appears exactly once. l and w are in um, voltages in V, id in A, conductances in S and capacitances in F, all for one finger. id, gm, gds and gmb are positive. vth is the model's threshold magnitude at that point.

The capacitances are the totals a circuit sees, not the intrinsic values that BSIM4 reports. ngspice gives the intrinsic cgg, cgs, cgd and cdd and, apart from them, the bias-dependent overlaps cgso and cgdo and the drain junction capbd. The table holds:

.. list-table::
   :header-rows: 1

   * - Column
     - Written as
   * - cgg
     - cgg + cgso + cgdo
   * - cgs
     - cgso - cgs (ngspice's cgs is dQg/dVs, which is negative)
   * - cgd
     - cgdo - cgd
   * - cdd
     - cdd + cgdo + capbd

Note that pfet_01v8_lvt has a much smaller overlap than nfet_01v8_lvt in the kit's models (cgdo of 2e-11 F/m against 2.4e-10 F/m), so its cgd is small.

Parsed form
-----------

Parsing and checking a table of 305,280 rows takes about a second, so every step would spend most of its time reading the fifteen tables. The tool therefore keeps the parsed rows beside each table in ``build/tables/CORNER/DEVICE.cache``, as little-endian doubles in file order, with the header, the grid and the size and CRC-32 of the table they were made from. The table step writes it when a table is complete, and any step that loads a table writes it again when it is missing or refused.

A step takes the parsed form only when its own length and checksum are whole and the table it was made from has the same size and CRC-32 as the table on disk. Otherwise it prints a line naming the reason (stale, truncated, garbled or made for another device, corner or kit), reads the table with every check of the parser and writes a new parsed form. The table stays the only source, so you can delete the ``.cache`` files at any time. In run s2 of OTA sizing from the device tables, the fifteen tables loaded in 0.6 s from their parsed forms, and in 13.5 s from the text, which includes writing the parsed forms.

Lookup
------

.. code-block:: sh

   tclsh bin/bbs lookup DEVICE --corner C --l L --vds V --vsb V [--w FINGER] (--gmid X | --vgs V | --id_w X) [--limits FILE]

The lookup answers one design question at a fixed length, finger width and bias. It prints ``vgs``, ``id_w`` (A/um), ``gm_id`` (1/V), ``gm_gds``, ``ft`` (Hz, gm/(2 pi cgg)) and ``cgg_w`` (F/um), one per line. The finger width is 5 um unless ``--w`` gives one of the table's widths. Between grid points L is interpolated in log L, and VDS and VSB linearly. id, gm, gds and gmb are interpolated in their logarithm, the capacitances and vth linearly, and then the same is done along VGS. A gm/ID is searched on the branch above the VGS of the largest gm/ID, where gm/ID falls with VGS.

The corner must be one of ``signoff/chanfilt.limits.toml``, or of the file that ``--limits`` names (``spec/study_corners.toml`` for the drift study's corners), and a corner that is not there fails with the list of those that are. A size with no model bin fails first, then any value outside the table, with a message that names the value and the table's range. A table that is cut short, garbled, or written for another device, corner or kit is refused by the parser, which every step uses.

Checks
------

The lookup was compared with ngspice at off-grid points of the tt tables (``tclsh tests/all.tcl lookup.test capacitance.test``). id/W agrees within 0.4%, VGS solved back from the simulated current within 0.3 mV and gm/gds within 1.1% in an operating point of one finger. cgg, cgd, cdd and ft agree within 0.8% with a 1 MHz AC run of one finger of each device, with the gate and then the drain driven.
