OTA sizing from the device tables
=================================

``bbs size --cell ota`` sizes the main stack of the telescopic OTA from the gm/ID tables that ``bbs tables`` writes for each corner. It sizes the tail mirror, the input pair, the nfet and pfet cascodes and the pfet sources, holds the CMFB tails and diodes at their ratio to the devices they copy, and keeps every other device at its hand size from ``spec/ota_hand.tsv``. Both boosters are solved for their operating point at every corner and bias, so the cascode sources, the booster outputs and the booster gains come from the tables and are not placed by hand. From the same points the step predicts gm, DC gain, integrator lag, booster gains, booster room, sigma(gm)/gm and headroom, for the sized and the hand table. The result is a device table that ``bbs netlist --table`` reads like the hand table, so the sized OTA runs through the same schematic, netlist and testbenches.

Running the step
----------------

You run the step from the project root once the tables of all five corners are built:

.. code-block:: sh

   tclsh bin/bbs size --cell ota [--out FILE] [--targets FILE]

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--cell``
     - none
     - the cell to size, only ``ota`` for now
   * - ``--out``
     - ``build/size/ota.tsv``
     - the sized device table
   * - ``--targets``
     - ``spec/ota_size.tsv``
     - the sizing targets and fixed choices

The step also writes ``ota_predict.tsv`` beside the table, in the format of ``spec/ota_predict.tsv``, with the gm it predicts at tt. A missing table, a missing or unknown key in the targets or a value that is not a number stops the step with a message. In run s1 the fifteen tables loaded in 27.4 s and sizing with both predictions took 13.0 s after that. The tables now load from their parsed forms (Device tables, Parsed form), and a lookup blends every quantity only at the two grid gates around its answer, so in run s2 loading took 0.6 s and sizing 2.1 s, with the same sizes written. On that machine the code of run s1 took 12.0 s and 6.2 s.

Every target is read from ``spec/ota_size.tsv``, one key and value a line, with a comment line above each group. The file holds gm_u, the nominal and extreme bias, the headroom split at ss_cold, vrefn and the drop of vrefp below vdd, the least booster room and nfet booster gain, the band edge and the largest lag M2 may leave, the sigma(gm)/gm target, the kit's threshold mismatch, the pfet cascode density limit and the finger width and length of each group. Corners are read from the locked limits file.

Written table
-------------

The written table has the columns and the device order of the hand table. Above each sized group a comment line gives the corner, bias, L, VDS, VSB, gm/ID, id/W, gm/gds and VGS that set its size, and the figures it had to meet. Devices that the step does not size are marked ``hand size kept``. The table reads back with ``::bbs::devtable::read``, and every size is checked against the model bins before it is written.

Booster balance
---------------

The nfet booster is solved on its pair source nsa. At a trial nsa, MNA1 (gate on vrefn) takes its current from the tables, and MNA2 takes the rest of the MNTA tail, whose current is mirrored from MB0. The VGS of MNA2 at that current places xa, and M2A at the pair current, with its source and so its VSB at xa, places gna one VGS above xa. MNLA1 carries the MNA1 current as a diode and sets nda. The balance is the nsa at which MNLA2, at the gate voltage of MNLA1 and a VSD of vdd - gna, carries exactly the MNA2 current.

The pfet booster is solved the same way on psa. MPA2 places ya, M3A at the pair current places gpa, and the native follower MPFA on its sink MPKA places boa one VGS above gpa. MPLA2 must carry the MPA2 current at a VSD of vdd - boa. ya then sets the pfet source VSD, vdd - ya.

Every device is looked up at its own finger width, length and body bias. The search is regula falsi, repeated from its answer until two answers agree within 0.1 mV. The booster gains follow from the same points. The sensing device works into its own gds and that of the load, the pair source follows the driven gate, and the current the reference device loses comes back through the mirror at the ratio of the load gm to the diode gm. The pfet booster gain includes the native follower.

The tables reach a VSB of 0.9 V (1.0 V for the native device), and no point of either prediction is held at a table edge (run s1).

Lag prediction
--------------

The lag at 600 kHz is predicted as the sum of four parts, each from the tables at the balanced point:

.. list-table::
   :header-rows: 1

   * - Part
     - Figure (rad)
     - Cause
   * - cascode
     - w (Cgs + Cgd of M2A) / gm2
     - The booster moves the M2A gate by i/gm2, and the current through its gate capacitance is lost from the output.
   * - pair
     - w (Cgd + 0.4 (Cgs - Cgd) of M1A) / gm1
     - The drain current of M1A answers its own gate through the overlap and through the drain share of the channel charge. The kit's models use xpart = 0, the 40/60 partition.
   * - hold
     - (gds1 sin(a) + w Cxa cos(a)) / abs(G)
     - xa is held by G = gm2 (1 + A) + gmb2 + gds2, and the booster gain A has its pole on gna near the band. G lags by a, so xa swings in quadrature and M1A passes the swing on through its gds and the capacitance Cxa on xa.
   * - lead
     - -w Cx / gm1
     - MXA couples the opposite input into xa.

The cascode and lead parts alone sum to a lead at every corner (-0.075 deg at tt and the lowest bias, run s1), against a bench lag of 0.05 deg to 0.12 deg. Run probe found the missing part in M1A itself. At tt and the lowest bias its drain current lags by 0.15 deg. About 0.09 deg of it comes from the drain transcapacitance (ngspice's cdg of 18.0 fF plus 8.3 fF of overlap, against a gate-drain capacitance of 8.6 fF), and about 0.06 deg from its gds (1.17 uS) acting on the quadrature part of xa. In the same run the nfet booster gain at 600 kHz is 12.9 and lags by 50 deg. The gna pole predicted from the tables lies at 0.63 MHz to 0.79 MHz at the lowest bias (run s1).

The lag parts of the sized OTA at the lowest bias are listed below (run s1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Cascode (deg)
     - Pair (deg)
     - Hold (deg)
     - Lead (deg)
     - Total (deg)
     - gna pole (MHz)
   * - tt
     - 0.1212
     - 0.0939
     - 0.0657
     - -0.1958
     - 0.0850
     - 0.64
   * - ss_cold
     - 0.1083
     - 0.0836
     - 0.0668
     - -0.1790
     - 0.0796
     - 0.79
   * - ss_hot
     - 0.1378
     - 0.1065
     - 0.0805
     - -0.2179
     - 0.1069
     - 0.66
   * - ff_cold
     - 0.1091
     - 0.0837
     - 0.0562
     - -0.1774
     - 0.0716
     - 0.64
   * - ff_hot
     - 0.1508
     - 0.1070
     - 0.0747
     - -0.2160
     - 0.1165
     - 0.65

The prediction was compared with the bench on four tables at every corner and both bias extremes (run lag-check): the hand table, the sized table, the table of the previous round with M2 at 7 fingers, and that table with M3 back at 22 fingers. Over these 40 points it is within 6.1% of the bench, so the step uses it as a rule for M2. It leaves out the output admittance term of the bench and the wiring of a layout.

Sizing rules
------------

Voltages are magnitudes. The highest bias is 1.22 times the nominal 6.8 uA, where the headroom and booster rows are judged. The pair current at each corner is the tail current that the tables give for MT at the gate voltage of MB0, which at tt is 5% below ibias because MT stands on 0.15 V and MB0 on its own VGS.

.. list-table::
   :header-rows: 1

   * - Devices
     - Rule
     - Deciding figure (run s1)
   * - MB0, MT
     - Least gate area that keeps sigma(gm)/gm = (gm/ID of MT) A_VT sqrt(2/(W L)) at tt within the target, and keeps MT saturated, 2/(gm/ID) at most the 0.15 V tail drop, at every corner and the highest bias. The finger count moves in steps of 15, so that the CMFB tails (3, 3 and 4 units) stay whole. L is searched in 0.1 um steps, which the lookup interpolates between the grid lengths.
     - 0.419% at tt, gm/ID 16.35 at 0.0862 uA/um. Least gm/ID 13.45 at ss_hot against 13.33.
   * - M1A, M1B
     - gm of one device equal to 2 gm_u at half the tail current at tt, with VSB = 0.15 V and VDS = xa - 0.15 V at the balanced xa. The fingers are rounded to the nearest whole number.
     - VDS 0.276 V, gm/ID 24.39 at 0.101 uA/um, 78.80 uS against 78.90 uS.
   * - M2A, M2B
     - Fewest fingers that leave the nfet booster output at least 0.10 V to vdd and to nsa, and an nfet booster gain of at least 21 dB, at ss_cold and the highest bias. The worst predicted lag over the corners and both bias extremes must then be at most 0.14 deg, or the step stops. The lag grows with M2, so the fewest fingers also lag least.
     - gna 1.019 V, 0.121 V of room, 21.3 dB. Worst lag 0.117 deg at ff_hot and the lowest bias.
   * - M3A, M3B
     - Fingers for at most 0.02 uA/um at ss_cold and the highest bias, rounded up.
     - 3.909 uA each, 0.0196 uA/um, gm/gds 8.0 at 0.15 V.
   * - M4A, M4B
     - Fewest fingers that keep 2/(gm/ID) at most the least VSD of 0.30 V at every corner and the highest bias, in steps of 8, so that MCD (6) and MCE (3) keep their ratio to M4.
     - Least gm/ID 7.14 at ff_hot against 6.67.
   * - MCT1 to MCT3
     - The MT unit (finger width and L), at the hand ratio to MB0.
     - Their ratio to MT sets the CM balance.
   * - MCD, MCE
     - Their own unit, at the hand ratio to M4.
     - The M4 to MCD ratio centres the output common mode.

The gain floor of 21 dB is 1 dB above the ota_nboost row. It allows for the prediction error and for the references of the future bias cell, which the benches do not include yet. The lag limit of 0.14 deg keeps 0.11 deg of the 0.25 deg row for the layout, because the wiring and the trim detector raised the lag of the hand OTA at ss_hot and the lowest bias to 0.219 deg (OTA design, Phase error), 0.108 deg above its schematic figure in run sim-hand.

Sizes
-----

Sizes are per finger (w / l in um) with m fingers, from run s1.

.. list-table::
   :header-rows: 1

   * - Devices
     - Hand
     - Table
   * - MB0, MT
     - 5 / 12 x 15
     - 5 / 12.1 x 15
   * - M1A, M1B
     - 4 / 0.5 x 8
     - 4 / 0.5 x 8
   * - M2A, M2B
     - 4 / 0.5 x 4
     - 4 / 0.5 x 4
   * - M3A, M3B
     - 5 / 0.5 x 22
     - 5 / 0.5 x 40
   * - M4A, M4B
     - 0.965 / 2 x 8
     - 0.965 / 2 x 8
   * - MCT1, MCT2, MCT3
     - 5 / 12 x 3, 3, 4
     - 5 / 12.1 x 3, 3, 4
   * - MCD, MCE
     - 1 / 2 x 6, 3
     - 1 / 2 x 6, 3

Results
-------

The simulated figures are those of the schematic, hand from run sim-hand and table from run sim-table. Predicted figures are for the table sizes from run s1. Low and high are 0.8 and 1.22 times the nominal bias. The hand figures equal those of the previous round to the last printed digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm low (uS), hand / table / predicted
     - gm high (uS), hand / table / predicted
     - DC gain low (dB), hand / table / predicted
     - DC gain high (dB), hand / table / predicted
   * - tt
     - 31.85 / 31.85 / 31.88
     - 47.47 / 47.47 / 47.52
     - 87.3 / 87.5 / 87.3
     - 86.3 / 86.4 / 86.2
   * - ss_cold
     - 36.78 / 36.78 / 36.81
     - 54.58 / 54.59 / 54.70
     - 86.1 / 86.5 / 86.4
     - 84.2 / 84.5 / 84.4
   * - ss_hot
     - 27.39 / 27.39 / 27.37
     - 40.81 / 40.80 / 40.78
     - 83.7 / 83.8 / 84.0
     - 82.3 / 82.4 / 82.4
   * - ff_cold
     - 37.09 / 37.09 / 37.15
     - 55.06 / 55.06 / 55.16
     - 89.8 / 89.9 / 89.5
     - 88.9 / 89.0 / 88.6
   * - ff_hot
     - 27.49 / 27.49 / 27.55
     - 40.98 / 40.97 / 41.05
     - 78.1 / 77.8 / 77.3
     - 79.8 / 79.0 / 78.6

.. list-table::
   :header-rows: 1

   * - Corner
     - Lag low (deg), hand / table / predicted
     - Lag high (deg), hand / table / predicted
     - CM margin low / high (deg), hand
     - CM margin low / high (deg), table
     - Booster margin low / high (deg), hand
     - Booster margin low / high (deg), table
   * - tt
     - 0.0851 / 0.0874 / 0.0850
     - 0.0599 / 0.0617 / 0.0609
     - 69.9 / 69.2
     - 68.5 / 67.8
     - 59.4 / 59.3
     - 59.4 / 59.3
   * - ss_cold
     - 0.0828 / 0.0848 / 0.0796
     - 0.0608 / 0.0622 / 0.0601
     - 70.5 / 70.2
     - 69.1 / 68.9
     - 61.0 / 62.7
     - 61.0 / 62.6
   * - ss_hot
     - 0.1108 / 0.1138 / 0.1069
     - 0.0773 / 0.0796 / 0.0761
     - 70.0 / 69.4
     - 68.6 / 68.0
     - 61.5 / 61.9
     - 61.4 / 61.9
   * - ff_cold
     - 0.0698 / 0.0717 / 0.0716
     - 0.0503 / 0.0516 / 0.0529
     - 69.2 / 68.7
     - 67.8 / 67.3
     - 57.7 / 57.6
     - 57.7 / 57.6
   * - ff_hot
     - 0.1160 / 0.1183 / 0.1165
     - 0.0753 / 0.0765 / 0.0786
     - 69.2 / 68.6
     - 67.8 / 67.2
     - 64.5 / 63.0
     - 64.5 / 63.0

The headroom and booster figures are at the highest bias. The predicted room is the least of the four rooms the bench takes on one side (gna and boa to vdd and to their pair source).

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair VDS (V), hand / table / predicted
     - pfet source VSD (V), hand / table / predicted
     - nfet booster gain (dB), hand / table / predicted
     - pfet booster gain (dB), hand / table / predicted
     - Booster room (V), hand / table / predicted
   * - tt
     - 0.2757 / 0.2757 / 0.2748
     - 0.3012 / 0.3020 / 0.3020
     - 24.6 / 24.6 / 24.5
     - 31.5 / 31.5 / 31.5
     - 0.224 / 0.225 / 0.224
   * - ss_cold
     - 0.2573 / 0.2573 / 0.2550
     - 0.3011 / 0.3019 / 0.3019
     - 21.4 / 21.4 / 21.3
     - 30.0 / 30.5 / 30.5
     - 0.122 / 0.122 / 0.121
   * - ss_hot
     - 0.2721 / 0.2720 / 0.2715
     - 0.3014 / 0.3023 / 0.3024
     - 22.4 / 22.4 / 22.2
     - 31.2 / 31.2 / 31.1
     - 0.182 / 0.182 / 0.181
   * - ff_cold
     - 0.2784 / 0.2783 / 0.2768
     - 0.3009 / 0.3017 / 0.3017
     - 26.0 / 26.0 / 25.8
     - 31.4 / 31.5 / 31.5
     - 0.266 / 0.267 / 0.267
   * - ff_hot
     - 0.2918 / 0.2918 / 0.2921
     - 0.3015 / 0.3028 / 0.3028
     - 24.0 / 24.0 / 23.9
     - 29.2 / 27.2 / 27.3
     - 0.294 / 0.254 / 0.253

The predicted pair VDS is up to 2.3 mV low (ss_cold) because the prediction places the tail at 0.15 V, while the bench tail sits near 0.148 V. The pfet source VSD is predicted within 0.1 mV, and xa, gna, ya and boa within 2.1 mV at every corner (run lag-check).

The figures judged at tt are listed below. The ota_gm bench compares gm with the hand prediction in ``spec/ota_predict.tsv``, so the distance of the sized OTA from its own prediction (39.40 uS in ``build/size/ota_predict.tsv``) is worked out from the bench's gm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Table
     - Predicted (table sizes)
   * - gm at tt and the nominal bias (uS)
     - 39.357
     - 39.356, 0.11% from its prediction
     - 39.40
   * - sigma(gm)/gm, 30 samples
     - 0.465%
     - 0.462%
     - 0.419%
   * - CM offset, worst of 30 samples (mV)
     - 3.31 (sample 16)
     - 3.30 (sample 16)
     -
   * - CM offset at the corners, worst (mV)
     - 0.21 (ss_hot)
     - 0.20 (ss_hot)
     -

Both OTAs meet every row of the ota_gm, ota_ac, ota_loops, ota_offset and ota_start benches on the schematic. The worst figure of each row over the corners and both bias extremes is listed below (runs sim-hand, sim-table, start-hand and start-table).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hand
     - Table
   * - ota_lag_low, ota_lag_high
     - at most 0.25 deg
     - 0.1160 deg (ff_hot), 0.0773 deg (ss_hot)
     - 0.1183 deg (ff_hot), 0.0796 deg (ss_hot)
   * - ota_gain_low, ota_gain_high
     - at least 70 dB
     - 78.1 dB, 79.8 dB (ff_hot)
     - 77.8 dB, 79.0 dB (ff_hot)
   * - ota_pair_vds
     - at least 0.25 V
     - 0.2573 V (ss_cold)
     - 0.2573 V (ss_cold)
   * - ota_psrc_vsd
     - at least 0.30 V
     - 0.3009 V (ff_cold)
     - 0.3017 V (ff_cold)
   * - ota_nboost, ota_pboost
     - at least 20 dB
     - 21.4 dB (ss_cold), 29.2 dB (ff_hot)
     - 21.4 dB (ss_cold), 27.2 dB (ff_hot)
   * - ota_boost_room
     - at least 0.1 V
     - 0.122 V (ss_cold)
     - 0.122 V (ss_cold)
   * - ota_cm_pm_low, ota_cm_pm_high
     - at least 60 deg
     - 69.2 deg, 68.6 deg (ff_hot)
     - 67.8 deg (ff_cold), 67.2 deg (ff_hot)
   * - ota_boost_pm_low, ota_boost_pm_high
     - at least 45 deg
     - 57.7 deg, 57.6 deg (ff_cold)
     - 57.7 deg, 57.6 deg (ff_cold)
   * - ota_gm_predict
     - at most 1%
     - 0.236%
     - 0.239%
   * - ota_gm_sigma
     - at most 0.5%
     - 0.465%
     - 0.462%
   * - ota_cm_offset, ota_cm_offset_corners
     - at most 5 mV
     - 3.31 mV, 0.21 mV
     - 3.30 mV, 0.20 mV
   * - ota_start_cm, ota_start_settle
     - at most 5 mV, 2 mV
     - 0.172 mV, 0.00003 mV
     - 0.164 mV, 0.00005 mV

The sized OTA keeps the margins of the hand OTA on every row that M3 does not touch. Where M3 at 40 fingers acts, the pfet booster gain is 2.0 dB lower, the CM margin 1.4 deg lower, the DC gain at ff_hot 0.7 dB lower and the lag up to 0.003 deg higher, each still well clear of its limit. Its pfet source VSD has 1.7 mV of margin against 0.9 mV for the hand OTA.

The ota_start bench steps at 20 ns, which damps the booster limit cycle (OTA design, Runs). Run start-step repeats it with the step limited to 1 ns. Both OTAs settle at every corner. The CM error is at most 0.182 mV (hand) and 0.174 mV (table) at ss_hot, and ya, gpa and gna move by 1 nV or less from 25 us to 30 us, the resolution of the written data.

What differs and why
--------------------

M2 keeps the hand size of 4 fingers. With the booster balanced, the hand M2 leaves 0.121 V of room at ss_cold by the tables, against 0.122 V on the bench. The room alone would allow 3 fingers, with 0.112 V of room and a worst lag of 0.073 deg, but the nfet booster gain at ss_cold would fall to 20.1 dB, 0.1 dB above the row (run s-room). The gain floor therefore sets M2 at 4 fingers.

M3 at 40 fingers follows the 0.02 uA/um limit of Channel filter and gm/ID sizing tool, section OTA. It lowers the pfet booster gain at ff_hot from 29.2 dB to 27.2 dB, the CM margin by 1.3 deg to 1.5 deg and the DC gain at ff_hot by 0.3 dB to 0.7 dB, and it adds 0.001 deg to 0.003 deg of lag. At ss_cold it raises the DC gain by 0.4 dB. It doubles the gate load on gpa, but neither start-up run shows a limit cycle.

M4 sets the CM balance through its ratio to MCD. In single fingers the saturation rule gave 7 fingers (run sim-trial). That table raised the CM margin to 72.6 deg or more, but the corner offset rose from 0.21 mV to 2.92 mV (ss_cold) and the worst of 30 samples to 8.15 mV, with 3 samples above the 5 mV limit of ota_cm_offset. The step therefore moves M4 in steps of 8 fingers, and 8 fingers already meet the saturation rule.

The tail changed only in L, from 12 um to 12.1 um, which brings the formula to 0.419%. The 30-sample figure moved from 0.465% to 0.462%, well inside the spread of a 30-sample estimate. The formula reads about 0.04% below the sampled figure for both OTAs, so the 0.42% target leaves about 0.04% of margin to the 0.5% row in practice. At the cold corners the formula gives 0.487% to 0.489% for the sized tail, because gm/ID is higher there, but the row is judged at tt only.

The pair is the hand size. The simulated gm agrees with the tables within 0.25% at every corner and both bias extremes.

Runs
----

Every command is run from the project root, with ``OMP_NUM_THREADS=1`` for every ngspice run. ``build/netlist/ota.spice`` is the hand netlist that ``make netlist`` writes.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - s1
     - ``tclsh bin/bbs size --cell ota``, output kept in ``build/size/size.log`` (40.6 s)
   * - s2
     - ``tclsh bin/bbs size --cell ota`` twice after ``rm build/tables/*/*.cache``, the first run parsing the tables and writing their parsed forms (15.4 s), the second loading the parsed forms (2.8 s); its table equals that of the code of run s1, run on the same machine
   * - s-room
     - ``tclsh bin/bbs size --cell ota --targets build/size/room_only/ota_size.tsv --out build/size/room_only/ota.tsv``, where the targets copy sets ``nboost_min_db`` to 0.1, output in ``build/size/room_only/size.log``
   * - n-table
     - ``tclsh bin/bbs netlist --cell ota --table build/size/ota.tsv --out build/size/xschem``, then ``xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc -o build/size/netlist -N ota.spice build/size/xschem/ota.sch``
   * - sim-table
     - ``signoff sim signoff/chanfilt.toml ota_gm ota_ac ota_loops ota_offset --schematic -j 3 -D netlist=build/size/netlist --out build/size/sim_table`` (17.0 s)
   * - sim-hand
     - as sim-table with ``-D netlist=build/netlist --out build/size/sim_hand`` (17.1 s)
   * - start-table, start-hand
     - ``signoff sim signoff/chanfilt.toml ota_start --schematic -j 3 -D netlist=build/size/netlist --out build/size/start_table``, and the same with ``build/netlist`` into ``build/size/start_hand`` (2.8 s and 2.9 s)
   * - start-step
     - the ota_start decks of start-table and start-hand, copied to ``build/size/start_step/hand/CORNER/run.sp`` and ``build/size/start_step/table/CORNER/run.sp`` with ``tran 20n 30u`` replaced by ``tran 1n 30u 0 1n``, each run by ``bash study/ota_sizing/start_step.sh FOLDER``, three at a time (33 s for all ten), then ``tclsh study/ota_sizing/swing.tcl FOLDER ...`` for the movement of ya, gpa and gna from 25 us
   * - sim-m2x7, sim-m2x7-m3x22
     - ``build/size/m2x7/ota.tsv`` (the table of the previous round, M2 at 7 fingers) and ``build/size/m2x7_m3x22/ota.tsv`` (the same with M3 at 22), each netlisted as n-table into its own ``xschem`` and ``netlist`` folders, then ``signoff sim signoff/chanfilt.toml ota_ac --schematic -j 3 -D netlist=build/size/m2x7/netlist --out build/size/sim_m2x7`` and the same for ``m2x7_m3x22``
   * - sim-trial
     - ``build/size/trial/ota.tsv`` (the previous round's table with M4 at 7 fingers), netlisted as n-table, then the benches of sim-table with ``-D netlist=build/size/trial/netlist --out build/size/sim_trial``
   * - lag-check
     - ``tclsh study/ota_sizing/lag_check.tcl spec/ota_hand.tsv build/size/sim_hand build/size/ota.tsv build/size/sim_table build/size/m2x7/ota.tsv build/size/sim_m2x7 build/size/m2x7_m3x22/ota.tsv build/size/sim_m2x7_m3x22``, output in ``build/size/lag_check.log`` (39 s)
   * - probe
     - a copy of the ota_ac deck of sim-hand at tt, cut to the lowest bias and 600 kHz, with 0 V sources in series with the drain of M1A, the drain, gate and source of M2A and the joined drain and source of MXA, printing the capacitances of those devices. The deck was a one-off diagnostic and is not kept.

The tests of the step run with ``tclsh tests/all.tcl size.test`` (40 cases, 2.5 s in a whole run of the tests beside the other files).

Not run and open
----------------

- Only the schematic was simulated, with ota_gm, ota_ac, ota_loops, ota_offset and ota_start. The compression bench, layout, extraction and the filter benches were not run on the sized OTA.
- The lag prediction holds for the schematic. The extracted layout added about 0.1 deg to the hand OTA, and the 0.14 deg limit relies on that figure, not on a prediction.
- The headroom of the split does not close at ss_cold with the outputs at vcm, for either OTA. By the tables the pfet cascode has 0.146 V at rest there, and the least margin with the swing is -0.064 V (run s1).
- The pfet source VSD is 0.3017 V at ff_cold against the 0.30 V row. The prediction tracks it within 0.1 mV, but a change of vrefp or of the pfet booster offset will move it.
- The benches use ideal references. The gain floor and the lag limit are set with margin for the future bias cell, but its references have not been simulated with the OTA.
- MXA and MXB keep their hand size. The lag rule does not size them.
