OTA design
==========

The OTA is the transconductor of the seventh-order elliptic gm-C channel filter. It is a fully differential telescopic cascode on sky130A at 1.2 V, with regulated cascodes on both sides and a gate-input common-mode feedback. It drives a 10 pF node across its outputs, and its outputs drive the inputs of other OTAs, so the output common mode equals the input common mode. The hand sizes are kept in ``spec/ota_hand.tsv``. The benches that judge the OTA over the tuning range take its bias current and references from the bias cell at code 0 and code 31 (the ``ota_bias_cell`` subcircuit in ``benches/ota_bias.sp``). The ota_gm, ota_noise and ota_comp benches judge the OTA alone and use the stand-in ``ota_bias`` in the same file, which holds exactly the nominal 6.8 uA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V nominal (1.14 V to 1.26 V over the corners)
   * - inp, inn
     - input
     - differential input, common mode at vcm
   * - outp, outn
     - output
     - differential current output, common mode held at vcm
   * - vcm
     - input
     - common-mode reference from the pair replica of the bias cell
   * - ibias
     - input
     - bias current into the pin, 6.8 uA nominal, tuned from 0.8 to 1.22 times nominal
   * - vrefn
     - input
     - nfet cascode source reference, 0.44 V
   * - vrefp
     - input
     - pfet cascode source reference, vdd - 0.30 V

Transconductance is defined as in the ota_gm bench: half the difference of the currents out of outp and outn per volt between inp and inn, with the outputs held at vcm. The phase error is the integrator lag -(arg(gm) + Re(Yout)/(wC)) at 600 kHz with C = 10 pF across the outputs, so a positive figure is a lag.

Topology
--------

A plain nfet_01v8_lvt pair (M1A, M1B) in weak inversion stands on the tail MT. Its drain currents pass through the nfet cascodes M2A and M2B into the outputs. The load is the pfet cascodes M3A and M3B, each in its own n-well tied to its source, on the pfet sources M4A and M4B, whose gates are on net cmfb. Every nfet tail and sink mirrors the diode MB0 on net ibias, so gm follows the tuning current.

The nfet cascode gate is driven by a booster that holds the cascode source (xa, xb) at vrefn. The pfet cascode gate is driven by a booster that holds ya and yb at vrefp, through a native source follower. A pair of native MOS capacitors (MXA, MXB) couples each input to the opposite cascode source and gives the phase lead that cancels most of the cascode lag.

Runs
----

Every figure below comes from one of these ngspice-45 runs. The committed table is the round-6 table, which has five fingers of the trim capacitor MSC where the round-5 table had one (see Trim path). MSC hangs on the trim path's high-impedance node alone, so the b runs, made on the round-5 table, still hold outside the CM loop. The round-5 table adds the trim path of the CMFB to the round-4 table (see CMFB). The k3 runs were made on the round-4 table. The k2 runs were made on the round-3 table, which differs from it only in the CMFB detector, the dummy branch and the M4 width (see CMFB). The k1 runs were made on the round-2 table, which differs from the round-3 table only in the CMFB branch (three times the fingers) and the M4 width (0.975 um against 0.97 um). That change moves cmfb by less than 1 mV and leaves every other node, the boosters and gm as they were, so the k1 figures outside the CM loop still hold. In the k1 runs drain and source diffusion areas are estimated at 0.29 um per finger, and every instance passes mult equal to m.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
   * - k1-ac
     - AC and operating point at every corner and at 0.8 and 1.22 times the nominal bias. Each output is tied to the opposite input through 1e12 H and held at AC ground through 1 F, so the operating point is the balanced point the CMFB sets. gm and the lag are at 600 kHz, the DC gain is gm/Yout at 10 Hz, and the booster gains are v(gna)/v(xa) and v(gpa)/v(ya) at 10 Hz with the outputs driven.
   * - k1-loops
     - Part of k1-ac. Each loop is broken at a gate through 1e12 H and driven through 1 F (boosters at the cascode gates, the CM loop at the sense gates), with no copy of the gate load on the driving net (see Loop margins by two methods).
   * - k1-start
     - Transient to 40 us from a supply ramp over 10 us, with 10 pF across the outputs and 1 pF per side, with a 1 ns step limit. It is run with the inputs on vcm (as in the ota_start bench) and with each output tied to the opposite input.
   * - k1-force
     - As k1-start with each output tied to the opposite input, but at full supply, with boa, bob, gna and gnb pulled to opposite rails through 1 kOhm for the first 2 us.
   * - k1-mc
     - gm at 1 kHz at tt and the nominal bias, mismatch on, seeds 1 to 30.
   * - k0-ac, k0-start
     - The same benches on the previous table (208 fingers), for the figures of the faults it had.
   * - k1-spec
     - ``signoff run signoff/chanfilt.toml --only spec`` on the extracted layout of the round-2 table. Every OTA row at the five corners, with sigma(gm)/gm over 30 mismatch samples.
   * - k1-probe
     - The ota_loops CM probe of k1-spec at ff_cold and 1.22 times the nominal bias, with its operating point solved afresh and v(outp) recorded against the drive at the M4 gates, once as extracted and once each with the wiring capacitors of cmfb, or of ya and yb, removed.
   * - k2-spec
     - As k1-spec, on the extracted layout of the round-3 table.
   * - k2-probe
     - As k1-probe, on the extracted layout of the round-3 table.
   * - k2-sch
     - ``signoff sim signoff/chanfilt.toml ota_ac ota_loops ota_start ota_gm --schematic --samples 0`` on the round-3 table.
   * - k3-sens
     - Operating point at tt and the nominal bias on the schematic, with a 0 V source in series with the gate of every mirror, pair and CMFB device. Each source is stepped by 1 mV in turn, and the shift of the output common mode from vcm is its sensitivity. The threshold sigma of each device is taken as 5.0 mV um (nfet) or 10.8 mV um (pfet) over the root of its gate area, fitted to the mismatch draw of the kit.
   * - k3-spec
     - As k2-spec, on the extracted layout of the committed table.
   * - k3-alt
     - As k3-spec, on two variants of the committed table (see CMFB).
   * - k3-nodummy
     - ``signoff sim signoff/chanfilt.toml ota_loops --schematic`` on a variant without the dummy branch (see CMFB).
   * - k4-first
     - As k3-spec, on the first form of the trim path, which drove its own pfet sources on ya and yb (see CMFB).
   * - k4-break
     - AC on the schematic of the k4-first table at tt, ss_cold and ff_cold and at both bias extremes, with the CM loop broken at the gates of the four sense devices through 1e12 H and driven through 1 F.
   * - k4-spec
     - As k3-spec, on the extracted layout of the committed table.
   * - k4-drc
     - ``signoff run signoff/chanfilt.toml --only drc,lvs,pex`` on the committed table.
   * - k5-spec
     - ``make netlist layout signoff`` on the committed table: the layout as reported by ``make layout``, and every OTA row and the wiring capacitance from ``signoff run signoff/chanfilt.toml`` on the extracted layout.
   * - k5-sch
     - ``signoff sim signoff/chanfilt.toml ota_loops --schematic`` on the committed table, at every corner.
   * - k5-break
     - ``signoff sim signoff/study.toml ota_break --corner tt`` and ``--corner ff_cold``, each on the extracted layout and with ``--schematic``, on the committed table.
   * - k5-wiring
     - ``tclsh study/ota_loops/wiring.tcl`` on the extracted netlist of k5-spec at tt, which runs ota_loops once as extracted and once each with every capacitor on gpa and gpb, on ya and yb, on boa and bob, or on gpa, gpb, ya and yb removed.
   * - t6-load
     - ``signoff sim signoff/chanfilt.toml ota_loops --schematic --corner tt`` with the bench's output load set to 1 pF, 4 pF and 9.5 pF on each side (10 pF across), on the round-5 table and on variants with three and five MSC fingers.
   * - b0-sch, b0-ext
     - ``signoff sim signoff/chanfilt.toml ota_ac ota_loops ota_start ota_offset ota_comp -j 2`` at commit 0df42ee, where every bench still used the stand-in at 0.8 and 1.22 times 6.8 uA, with ``--schematic`` (b0-sch) and on the extracted OTA (b0-ext). The b0-ext figures equal those of k5-spec.
   * - b1-sch, b1-ext
     - ``signoff sim signoff/chanfilt.toml ota_ac ota_loops ota_start ota_offset -j 2`` on the benches that take the bias cell at code 0 and code 31 (code 17 for the start-up and the nominal offset point), with ``--schematic`` (b1-sch) and on the extracted OTA with the bias cell's schematic (b1-ext).
   * - b1-rows
     - ``signoff run CONFIG --only spec -j 2``, where CONFIG includes ``signoff/chanfilt.limits.toml`` and ``signoff/ota.toml`` and gives the bias cell no layout, as ``signoff/filter.toml`` does. It runs every OTA row and nothing of the filter.
   * - b1-spec
     - ``signoff run signoff/chanfilt.toml --only spec -j 2 -v`` on this table: every row of the filter and the OTA, with the pending list applied.
   * - b1-nodes
     - Operating point on the schematic at every corner, with the outputs held at vcm, at code 0 and code 31 of the bias cell and at 0.8 and 1.22 times 6.8 uA on the stand-in.
   * - b1-comp, b1-start
     - The ota_comp deck (b1-comp, schematic) and the ota_start deck (b1-start, extracted OTA) with the bias cell fixed at code 0 and at code 31, at every corner.
   * - b1-s9
     - The ota_offset deck of b1-ext at tt, sample 9, rerun with the OTA instance placed before the bias instance, once with the bias cell and once with the stand-in at 5.44 uA, 6.8 uA and 8.16 uA.

Note that a transient with the default step control and the gear method at a 20 ns step damps the booster limit cycle numerically. You must limit the step to about 1 ns to see it.

Headroom
--------

The tail drop is set by the vcm replica, which stands one pair device on 0.15 V at the pair current density. The input common mode is the tail drop plus the pair VGS, and the outputs sit at the same level. At ss_cold and the highest bias the stack splits as follows: tail 0.15 V, pair 0.26 V, nfet cascode 0.29 V to the output, pfet cascode 0.15 V, pfet source 0.30 V. The output swing of +-0.06 V per side comes out of the two cascodes.

The node voltages below are from run k1-ac at the highest bias (1.22 times nominal). The lowest bias moves every node by less than 55 mV (cmfb at ff_hot).

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm
     - outp
     - tail
     - xa
     - ya
     - gna
     - gpa
     - boa
     - cmfb
     - cs1
   * - tt
     - 0.627
     - 0.625
     - 0.148
     - 0.425
     - 0.899
     - 0.975
     - 0.587
     - 0.722
     - 0.563
     - 0.144
   * - ss_cold
     - 0.697
     - 0.694
     - 0.145
     - 0.405
     - 0.839
     - 1.019
     - 0.294
     - 0.467
     - 0.332
     - 0.138
   * - ss_hot
     - 0.609
     - 0.606
     - 0.148
     - 0.422
     - 0.839
     - 0.959
     - 0.549
     - 0.681
     - 0.502
     - 0.142
   * - ff_cold
     - 0.646
     - 0.645
     - 0.148
     - 0.427
     - 0.959
     - 0.993
     - 0.621
     - 0.760
     - 0.624
     - 0.147
   * - ff_hot
     - 0.557
     - 0.557
     - 0.151
     - 0.442
     - 0.958
     - 0.933
     - 0.873
     - 0.967
     - 0.795
     - 0.150

With the bias cell
^^^^^^^^^^^^^^^^^^

The bias cell makes vcm, vrefn and vrefp from its own replica devices, so all three move with the corner and the code. The stand-in holds vrefn at 0.44 V, vdd - vrefp at 0.30 V and the tail near 0.15 V. The table below gives the nodes on the schematic with the outputs held at vcm, at both ends of the code range (run b1-nodes). The last column is the nfet cascode's room, vcm - xa, on the stand-in at 0.8 and 1.22 times 6.8 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - vcm
     - vrefn
     - vdd - vrefp
     - tail
     - xa
     - vcm - xa
     - vcm - xa, stand-in
   * - tt
     - 0
     - 0.590
     - 0.441
     - 0.346
     - 0.133
     - 0.428
     - 0.162
     - 0.182
   * - tt
     - 31
     - 0.613
     - 0.442
     - 0.343
     - 0.139
     - 0.427
     - 0.186
     - 0.202
   * - ss_cold
     - 0
     - 0.647
     - 0.426
     - 0.331
     - 0.125
     - 0.398
     - 0.249
     - 0.273
   * - ss_cold
     - 31
     - 0.666
     - 0.426
     - 0.328
     - 0.129
     - 0.395
     - 0.271
     - 0.291
   * - ss_hot
     - 0
     - 0.596
     - 0.444
     - 0.337
     - 0.152
     - 0.427
     - 0.168
     - 0.163
   * - ss_hot
     - 31
     - 0.623
     - 0.445
     - 0.334
     - 0.159
     - 0.426
     - 0.197
     - 0.186
   * - ff_cold
     - 0
     - 0.588
     - 0.439
     - 0.354
     - 0.116
     - 0.429
     - 0.159
     - 0.203
   * - ff_cold
     - 31
     - 0.607
     - 0.439
     - 0.351
     - 0.120
     - 0.427
     - 0.180
     - 0.220
   * - ff_hot
     - 0
     - 0.539
     - 0.458
     - 0.354
     - 0.144
     - 0.461
     - 0.078
     - 0.092
   * - ff_hot
     - 31
     - 0.566
     - 0.461
     - 0.354
     - 0.152
     - 0.460
     - 0.106
     - 0.115

vrefp stands 0.328 V to 0.354 V below vdd, which lifts the least pfet source VSD from 0.3009 V on the stand-in to 0.328 V. The tail stands 0.116 V to 0.159 V above vss, against about 0.15 V on the stand-in. It is lowest at the cold corners, and vcm is lower there too. vrefn is 18 mV to 21 mV above 0.44 V at ff_hot, where vcm is lowest, and the nfet cascode then keeps only 78 mV at code 0, against 92 mV on the stand-in. Its output conductance rises, and the DC gain at ff_hot and code 0 is 75.2 dB, the least of every corner and code (run b1-ext).

Input stage
-----------

The input stage is a plain pair in weak inversion, not a bias-offset doublet. The binding filter rows are small-signal, and the plain pair's gm depends on the pair offset only to second order, so its gm mismatch is set by the tail mirror alone and can be bought with mirror area outside the signal path. The doublet would reach +-106 mV to +-128 mV of 1 dB compression against about +-40 mV, but it moves gm by about 0.6% per mV of pair offset, and holding sigma(gm)/gm to 0.5% would take about 1100 um2 of pair gate and 3 pF to 4 pF per side on the inputs. Dynamic range is a stretch row, so the doublet's linearity does not pay for that capacitance.

Devices
-------

Sizes are per finger (w, l in um) with m fingers. The table holds 223 fingers.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - w / l x m
     - Reason
   * - MB0, MT
     - nfet_01v8_lvt
     - 5 / 12 x 15
     - Tail mirror at 1:1. MT must stay saturated at 0.15 V, which keeps gm/Id near 16, so sigma(gm)/gm is set by area alone (900 um2 each, see Mismatch).
   * - M1A, M1B
     - nfet_01v8_lvt
     - 4 / 0.5 x 8
     - Weak inversion at 0.1 uA/um (gm/Id about 24). Short L keeps the drain capacitance per gm small.
   * - M2A, M2B
     - nfet_01v8_lvt
     - 4 / 0.5 x 4
     - Short cascode. A smaller device would lower Cgs/gm but would push gna out of the booster load's range at ss_cold.
   * - MXA, MXB
     - nfet_03v3_nvt
     - 5 / 0.9 x 5
     - Lead capacitor from each input to the opposite cascode source. The native device is inverted at the 0.2 V between input and xa, so it acts as a gate capacitor.
   * - M3A, M3B
     - pfet_01v8_lvt
     - 5 / 0.5 x 22
     - 0.036 uA/um at the highest bias. VSD at ss_cold is 0.15 V, which still holds the device in saturation, and the DC gain keeps 8 dB of margin. Half the previous fingers also halve the gate load on gpa.
   * - M4A, M4B
     - pfet_01v8_lvt
     - 0.965 / 2 x 8
     - Current source at 0.30 V VSD. L = 2 um holds the ratio to MCD within 2% while the VSD of MCD moves from 0.4 V to 0.8 V over the corners. The width centres the CM offset over the corners (see CMFB).
   * - MCD
     - pfet_01v8_lvt
     - 1 / 2 x 6
     - CMFB diode on the reference drains and the dummy branch, 1.29:1 to M4. The low ratio keeps the pole on cmfb well above the CM crossover (see CMFB).
   * - MCE
     - pfet_01v8_lvt
     - 1 / 2 x 3
     - Diode on the sense drains, at the density of MCD, so every CMFB device works at the same VDS.
   * - MC1 to MC4
     - nfet_01v8_lvt
     - 2 / 1 x 6
     - Equal CMFB pairs (sense MC1, MC3 on the outputs, reference MC2, MC4 on vcm). 12 um2 each keeps their share of the CM offset near 1.4 mV (see CMFB).
   * - MC6
     - nfet_01v8_lvt
     - 2 / 1 x 6
     - Cascode of the dummy tail MCT3 into cmfb, gate on vcm, at the density of the CMFB pairs.
   * - MCT1, MCT2
     - nfet_01v8_lvt
     - 5 / 12 x 3 each
     - CMFB tails, the same unit as MT so that the ratio to the pair current holds within 0.1% over the corners.
   * - MCT3
     - nfet_01v8_lvt
     - 5 / 12 x 4
     - Dummy tail. The fourth unit is the nominal current of MSX, so MCD keeps its round-4 current.
   * - MS1 to MS4
     - nfet_01v8_lvt
     - 4 / 2 x 3
     - Trim detector pairs (MS1, MS3 on the outputs, MS2, MS4 on vcm), 24 um2 each. They set most of the CM offset (see CMFB).
   * - MST1, MST2
     - nfet_01v8_lvt
     - 1.25 / 12 x 1 each
     - Trim tails, about 0.11 uA each at the nominal bias by hand. Their ratio to MT does not matter, because a tail error moves both halves of its pair alike.
   * - MSL, MSO
     - pfet_01v8_lvt
     - 2 / 13 x 1 each
     - Mirror load of the trim detector. The long device runs near the current density of MCD, which keeps its gm/Id, and so its share of the offset, low.
   * - MSX
     - pfet_01v8_lvt
     - 1 / 2 x 1
     - Trim source into cmfb, gate on cms.
   * - MSC
     - pfet_01v8_lvt
     - 5 / 8 x 5
     - Gate capacitor from cms to vdd, about 1.5 pF. It sets the trim path's zero below the CM crossover of the most heavily loaded ladder node (see Trim path).
   * - MNA1, MNA2 (and B)
     - nfet_03v3_nvt
     - 2 / 0.9 x 1
     - Native booster pair, longest allowed L for gain.
   * - MNLA1, MNLA2 (and B)
     - pfet_01v8_lvt
     - 5 / 3 x 1
     - Booster mirror load in weak inversion, so it stays saturated on the 0.12 V that gna leaves it at ss_cold.
   * - MPA1, MPA2 (and B)
     - nfet_01v8_lvt
     - 2 / 1 x 1
     - pfet-side booster pair.
   * - MPLA1, MPLA2 (and B)
     - pfet_01v8_lvt
     - 1 / 2 x 1
     - Booster mirror load.
   * - MPFA, MPFB
     - nfet_03v3_nvt
     - 0.6 / 0.9 x 1
     - Native source follower from boa to gpa. The narrow device lifts boa towards the diode side of the booster load, which trims the booster offset so that the pfet source VSD stays at or above 0.30 V.
   * - MCA, MCB
     - nfet_03v3_nvt
     - 5 / 0.9 x 4
     - Compensation capacitor from boa to vss, 44 fF of gate at the operating point (see Boosters).
   * - MNTA, MPTA, MPKA (and B)
     - nfet_01v8_lvt
     - 2 / 6 x 1
     - Booster tails and follower sinks, about 0.3 uA each.

Note that the short aux mirrors do not carry the ratio of their W/L to MB0: a 1 / 3 unit carries 35% less than the ratio predicts. The 2 / 6 unit is within 15% over the corners, which is enough for the booster tails. The CMFB tails use the MT unit itself because the CM balance depends on their ratio to MT. The finger widths of M4, MCD and MCE must stay equal as well, because the narrow-width shift of the pfet threshold differs between corners.

Boosters
--------

The nfet-side booster is a native nfet_03v3_nvt pair at L = 0.9 um with its tail from ibias and a pfet mirror load. MNA1 takes vrefn, MNA2 senses xa, and the load output gna drives the gate of M2A. The pfet-side booster is an nlvt pair (MPA1 on vrefp, MPA2 on ya) with a pfet mirror load whose output boa drives the native follower MPFA into gpa, the gate of M3A.

On the previous table the pfet booster settled into a limit cycle near 16 MHz after start-up (run k0-start at tt: ya from 0.82 V to 1.05 V), although its small-signal margin was 46 deg at 61 MHz with 12 dB of gain margin (run k0-ac). The cause is slewing. In each cycle boa swung from 0.39 V to 0.90 V, and gpa could only fall at about 7 V/us, which is the 0.3 uA of the follower sink MPKA into the M3A gate. The loop then overshot on each fall. In run k0-ac the pfet loop margins with the outputs loaded by 1 pF per side and 10 pF across are within 1.2 deg of those with the outputs held, for both differential and common-mode excitation, so the loaded drain node did not set the cycle.

The fix is a dominant pole on boa. The native capacitors MCA and MCB bring the pfet loop unity down to 4.9 MHz to 10.0 MHz on the schematic of the committed table, with a margin of 71 deg or more (run k5-sch). By hand, boa can now slew at about 5 V/us, and gpa, with half the M3A gate load, can follow it in both directions. The booster keeps a closed-loop bandwidth well above the 0.6 MHz band, and the lag at 600 kHz is unchanged.

The nfet booster gain was limited at ss_cold by its mirror load, not by the native pair. In run k0-ac the 1 / 2 load at that corner needs 0.72 V VSG and sits on 0.13 V VSD, which puts it near the linear region (gds 0.31 uS against 0.18 uS for the native device). The 5 / 3 load runs in weak inversion and stays saturated, which lifts the worst gain from 18.9 dB (run k0-ac) to 21.4 dB and moves the loop unity at that corner from 125 MHz to 65 MHz with a better margin (run k1-ac, both by the plain break of Loop margins by two methods). Halving the booster tail current also raises the gain, but it slows the booster and adds lag, so the load was changed instead.

The ota_loops bench measures each booster loop with a Tian probe between the booster output (gna, gnb, gpa or gpb) and the cascode gates it drives, with the integrator load of 1 pF per side and 10 pF across. The table below gives the least margin of the two sides of each booster with its unity-gain frequency, on the schematic (run k5-sch) and on the extracted layout (run k5-spec) of the committed table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias
     - nfet loop, schematic: unity (MHz), margin (deg)
     - nfet loop, extracted
     - pfet loop, schematic
     - pfet loop, extracted
   * - tt
     - 0.8
     - 11.9, 59.4
     - 4.7, 75.5
     - 5.9, 73.3
     - 3.9, 57.4
   * - tt
     - 1.22
     - 17.3, 59.3
     - 6.9, 75.6
     - 8.6, 71.2
     - 5.8, 55.8
   * - ss_cold
     - 0.8
     - 13.2, 61.0
     - 5.1, 78.0
     - 6.0, 73.6
     - 4.0, 58.6
   * - ss_cold
     - 1.22
     - 19.0, 62.7
     - 7.4, 79.4
     - 8.7, 71.7
     - 5.8, 57.5
   * - ss_hot
     - 0.8
     - 9.8, 61.5
     - 4.0, 76.2
     - 4.9, 73.4
     - 3.3, 58.2
   * - ss_hot
     - 1.22
     - 14.4, 61.9
     - 5.9, 76.9
     - 7.3, 71.1
     - 4.9, 56.5
   * - ff_cold
     - 0.8
     - 14.3, 57.7
     - 5.7, 75.1
     - 6.9, 73.5
     - 4.6, 57.0
   * - ff_cold
     - 1.22
     - 20.4, 57.6
     - 8.1, 75.0
     - 10.0, 71.6
     - 6.7, 55.8
   * - ff_hot
     - 0.8
     - 8.4, 64.5
     - 3.8, 75.0
     - 5.3, 74.0
     - 3.6, 58.4
   * - ff_hot
     - 1.22
     - 13.2, 63.0
     - 5.9, 74.8
     - 7.9, 72.0
     - 5.3, 56.9

The layout moves the two loops in opposite directions. The nfet loop crosses unity at 3.8 MHz to 8.1 MHz instead of 8.4 MHz to 20.4 MHz, and its margin rises from 57.6 deg or more to 74.8 deg or more. The pfet loop loses about 15 deg, because the wiring on gpa (70.8 fF) loads the source of the native follower MPFA and puts a pole near the crossover. In run k5-wiring at tt and the highest bias, the pfet margin is 56.0 deg as extracted, 71.5 deg with every extracted capacitor on gpa and gpb removed, and 61.6 deg with those on ya and yb removed. Removing the wiring on boa and bob lowers it to 48.0 deg, because boa carries the dominant pole. A larger follower current would move the pole on gpa out, but this was not tried, because the worst margin (55.8 deg at tt and the highest bias) is above its 45 deg limit.

The booster gains, v(gna)/v(xa) and v(gpa)/v(ya), are listed under Results. In run k1-ac the booster outputs stay in range at ss_cold: gna is 1.019 V, which leaves 0.12 V on the weak-inversion load, and boa is 0.47 V.

Loop margins by two methods
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The second method is the classic break at a gate. The ota_break bench breaks a loop at the same gates as ota_loops, through 1e12 H for the operating point, drives the moved gates through 1 F and reads T = -v(net)/v(net_loop). A plain break leaves the moved gates off their driving net, which then loses their load. The bench therefore places a second OTA, broken in the same way and on its own bias, whose moved gates hang on the driving net. That net then carries the same load as in the closed loop, including the part of Cgs that the cascode source follows. You run it with ``signoff sim signoff/study.toml ota_break --corner tt``, and with ``--schematic`` for the schematic.

The table below compares the two methods at the highest bias (runs k5-break, k5-sch and k5-spec). Each figure is the margin in degrees.

.. list-table::
   :header-rows: 1

   * - Loop
     - Corner
     - View
     - Tian probe
     - Break, load copied
     - Break, plain
   * - pfet booster (gpa)
     - tt
     - schematic
     - 71.20
     - 71.24
     - 76.79
   * - pfet booster (gpa)
     - tt
     - extracted
     - 56.03
     - 55.98
     - 59.82
   * - pfet booster (gpa)
     - ff_cold
     - schematic
     - 71.63
     - 71.66
     - 76.71
   * - pfet booster (gpa)
     - ff_cold
     - extracted
     - 56.01
     - 55.95
     - 59.60
   * - nfet booster (gna)
     - tt
     - schematic
     - 59.30
     - 59.32
     - 65.30
   * - nfet booster (gna)
     - tt
     - extracted
     - 76.65
     - 76.69
     - 80.74
   * - nfet booster (gna)
     - ff_cold
     - schematic
     - 57.63
     - 57.70
     - 62.09
   * - nfet booster (gna)
     - ff_cold
     - extracted
     - 76.14
     - 76.16
     - 80.30
   * - CM loop (cmfb)
     - tt
     - schematic
     - 69.19
     - 69.20
     - 74.66
   * - CM loop (cmfb)
     - tt
     - extracted
     - 63.96
     - 63.99
     - 69.08
   * - CM loop (cmfb)
     - ff_cold
     - schematic
     - 68.74
     - 68.76
     - 74.63
   * - CM loop (cmfb)
     - ff_cold
     - extracted
     - 63.31
     - 63.33
     - 68.80

With the load copied, the two methods agree within 0.11 deg, and their crossings within 0.6%, for all five loops at both biases in every run of k5-break. The plain break reads 3.4 deg to 6.0 deg high, and it also moves the nfet crossing from about 17 MHz to 63 MHz at tt on the schematic, because the M2A gates are most of the load on gna.

The margins of 76 deg to 79 deg that this guide gave for the pfet booster were taken in run k1-loops with the plain break, on the schematic. The Tian figure that the rows judge, 55.8 deg at worst (run k5-spec), is on the extracted layout. Of the difference of about 20 deg, about 5.6 deg is the missing gate load and about 15 deg is the gpa wiring above. The Tian figure was right, so the rows do not change, and the k1-loops margins are no longer quoted. The other margins of runs k0-ac, k1-ac, k1-loops and k4-break were taken with the plain break as well and are likely to read high by a similar amount. They were not repeated, and they are kept only where they compare two designs measured alike.

The test benches-ota-break-tian of the project's tests repeats the comparison on the schematic at tt and the highest bias for gpa, gna and cmfb and fails at a difference above 3 deg.

CMFB
----

Each output drives the gate of a sense device (MC1, MC3) against an equal reference device on vcm (MC2, MC4). The reference drains go into the pfet diode MCD, which sets cmfb and drives M4A and M4B. The sense drains go into an equal diode MCE, so that at balance the sense and reference devices see the same VDS and split their tail exactly in half. A dummy branch, the tail MCT3 under the cascode MC6 with its gate on vcm, adds a fixed current to MCD. A slow trim path with gain sets the DC balance (see Trim path).

The output common mode is at vcm when M4 delivers exactly the pair current. With equal pairs in weak inversion, a current ratio error e moves the common mode by about 2nUt times e (73 mV per unit of e). The earlier design had three sources of offset. The unequal 4:1 pairs raised this factor 2.5 times, the sense drains at vdd and the reference drains at cmfb split the tails unequally through DIBL, and the CMFB tails (5 / 10.5) did not track MT. The offset was 8 mV low at ss_cold and up to 16 mV high at ff_hot (run k0-ac). The equal pairs, the second diode and the MT-unit tails remove them. What remains is the VSD of MCD against the 0.30 V of M4, which the L = 2 um mirror holds to about 2%. Note that the dummy branch doubles the factor above. The M4 width centres the residue over the corners. Between runs k1-spec (0.97 um) and k2-spec, 0.975 um raised the extracted common mode by 0.7 mV to 1.0 mV at every corner. The longer CMFB pairs of the round-4 table stand their tails on 0.17 V instead of 0.15 V, which raises the MCT current against MT and the common mode with it, so the width is now 0.965 um.

The dummy branch sets the loop transconductance. It supplies half the MCD current at every corner, so the CMFB pairs control only half of it. This halves the loop transconductance of equal pairs and keeps the CM crossover below the pole on cmfb. Because the dummy current comes from the MT unit at the bias of the reference current, it tracks it. No resistive detector and no negative-conductance compensation are used.

The CM loop has its dominant pole on the outputs and its first non-dominant pole on cmfb, where the gates of M4A and M4B and the wiring load the 1/gm of MCD. On the round-2 table MCD carried a quarter of the M4 current (3.88:1), so this pole lay just above the crossover. The margin at ff_cold and the highest bias was 61.4 deg on the schematic (run k1-ac) and 54.5 deg on the extracted layout (run k1-spec). In run k1-probe the output voltage stays within 3.3 deg of an integrator at the 3.46 MHz crossover, so M4, ya and the pfet cascode with its booster add little, and the remaining 32 deg of lag arise between the outputs and cmfb. Removing the 45 fF of wiring on cmfb raises that margin by 5.1 deg, and removing the wiring on ya and yb by 1.2 deg.

The dominant pole on the outputs needs about 1 pF from each output to ground, which the loop bench gives every output. With only the 10 pF across the outputs the loop crosses unity at 8 MHz to 12 MHz with a negative margin at every corner and at both ends of the code range (run p1 of the Channel filter guide). The ladder's node capacitors are drawn across a node or between like sides of two nodes and carry no common mode. The map therefore draws 1.25 pF of MIM from each node side to vss for every OTA output on the node (gm-C ladder guide, Grounded capacitance). The loop bench measures a second unit with that load and 10 pF across, as on an inner ladder node, in rows ota_cm_pm_inner_low and ota_cm_pm_inner_high. On the round-6 table they read 69.0 deg and 67.3 deg at worst, and the rows with 1 pF per side 67.4 deg and 65.6 deg, all at ff_hot (run s3 of the Channel filter guide).

The CMFB branch therefore carries three times its former current at the same density. The sense, reference and dummy pairs, their tails and both diodes have three times the fingers, and the ratio of M4 to MCD falls from 3.88:1 to 1.30:1. The gm of MCD triples, while the capacitance on cmfb grows only by the added MCD gate and wiring (71 fF of wiring in run k2-spec). The pair gm and the MCD gm scale together, so the loop gain, the crossover and the CM offset stay where they were. A shorter M4 and MCD would also cut the gate capacitance, but the ratio error from the VSD of MCD grows as L falls, and the start-up CM error has no room for that.

.. list-table::
   :header-rows: 1

   * - Corner
     - CM unity (MHz), bias 0.8 / 1.22
     - CM margin (deg), bias 0.8 / 1.22, extracted
     - CM margin (deg), bias 0.8 / 1.22, schematic
     - CM margin (deg), bias 0.8 / 1.22, round-2 table extracted
   * - tt
     - 2.15 / 3.09
     - 71.7 / 69.3
     - 76.3 / 74.1
     - 59.6 / 55.9
   * - ss_cold
     - 2.42 / 3.49
     - 72.5 / 70.2
     - 77.1 / 75.0
     - 61.2 / 57.5
   * - ss_hot
     - 1.79 / 2.54
     - 72.1 / 70.2
     - 76.4 / 74.7
     - 60.5 / 57.5
   * - ff_cold
     - 2.56 / 3.71
     - 71.1 / 68.5
     - 76.0 / 73.7
     - 58.5 / 54.5
   * - ff_hot
     - 1.84 / 2.63
     - 71.4 / 69.3
     - 76.0 / 74.0
     - 59.1 / 55.8

The unity frequencies and the extracted margins are from run k2-spec, the schematic margins from run k2-sch and the last column from run k1-spec. In run k2-probe the output stays within 2.7 deg of an integrator at ff_cold and the highest bias, and the cmfb wiring costs 3.6 deg. The extra current is 8 MT units, 3.6 uA at the nominal bias, and the layout grows by about 3400 um2 (26560 um2 as reported by ``make layout``). On the round-4 table the extracted CM margin is 69.9 deg or more at the lowest bias and 67.6 deg or more at the highest (both at ff_cold and ff_hot, run k3-spec), and the layout is 69.3 um x 359.6 um (24934 um2 as reported by ``make layout``).

Offset over mismatch
^^^^^^^^^^^^^^^^^^^^

The CM loop gain is high at DC, so the output common mode settles where the CMFB chain balances, and every threshold error in the chain, referred to the detector input, appears at the output. A sense or reference device passes half of its error to the output. An error after the detector is referred by the ratio of the gm of the device that carries it to the detector gm, so the pfet mirror (MCD against M4A and M4B, gm/Id near 9) is referred about 1.4 times. The dummy branch doubles that referral, because the detector controls only half of the MCD current.

On the round-3 table the dummy was a balanced pair (MC5, MC6, 4 / 0.5 x 3) whose drains went one into each diode. Its tail was fixed, but the split between the two drains followed the threshold difference of the two devices, so each referred about 1 mV per mV of its own threshold. The round-4 table replaces the pair with the cascoded tail MC6 on its own 3-unit MCT3, with the whole current into MCD. The current is then set by MCT3 alone, and the dummy share of MCE is dropped, which saves 3 MT units (1.4 uA at the nominal bias). The CMFB pairs are four times their former gate area at the same W/L.

The per-device budget at tt and the nominal bias (run k3-sens) is given below, as 1-sigma contributions to the output common mode. MT adds 0.45 mV and MCT1 and MCT2 0.25 mV each on both tables.

.. list-table::
   :header-rows: 1

   * - Devices
     - Sensitivity (mV per mV), round 3 / round 4
     - Threshold sigma (mV), round 3 / round 4
     - Contribution (mV each), round 3 / round 4
   * - MCD
     - 1.45 / 1.39
     - 3.1 / 3.1
     - 4.5 / 4.3
   * - M4A, M4B
     - 0.75 / 0.71
     - 2.7 / 2.8
     - 2.0 / 2.0
   * - MC1 to MC4
     - 0.47 / 0.47
     - 2.9 / 1.4
     - 1.4 / 0.7
   * - MC5, MC6
     - 0.96 / 0.03
     - 2.0 / 1.4
     - 2.0 / 0.04
   * - MCT3
     - 1.34 / 1.25
     - 0.26 / 0.37
     - 0.35 / 0.47
   * - Total
     -
     -
     - 6.7 / 5.4

The ota_cm_offset row reads the largest offset over the three biases in each of 30 samples. On the extracted layout it falls from 13.1 mV to 10.2 mV (run k3-spec), with 5 samples above 5 mV against the former 16. The corner offset without mismatch runs from 3.9 mV low at ss_cold to 3.5 mV high at ff_hot (run k3-spec).

What remains is the pfet mirror. It is not a matter of sizing. The CM crossover is set by the detector gm over the MCD gm times the M4 gm, and the margin is set by the pole on cmfb, the MCD gm against the gates of M4 and MCD and the wiring on cmfb (71 fF on the round-3 table in run k2-spec, 91.4 fF on the committed table in run k5-spec). A mirror error of sigma_p moves the output by about (gm/Id of the mirror) times sigma_p times the pair current over the loop transconductance. With the crossover held to the pole, gm/Id cancels, and the offset scales with sigma_p times the cmfb capacitance over the MCD current. A larger mirror adds gate capacitance faster than it removes mismatch, and the present M4 and MCD areas are already near the best balance against the wiring. Halving the mirror share therefore takes about twice the MCD current together with four times the detector gm.

Three variants were tried on the extracted layout:

1. The round-4 branch with a 4:4:2 split of the 10 CMFB tail units and 2 / 1 x 8 pairs reached 9.0 mV, but the CM margin fell to 60.1 deg at ff_cold and the highest bias (run k3-alt).
2. The committed sizes with M4 at 0.975 um reached 8.7 mV, but the corner offset rose to 4.9 mV at ff_hot and the start-up CM error to 4.3 mV (run k3-alt).
3. Without the dummy branch, with 6-unit detector tails, the sigma at tt falls to 3.4 mV by hand (run k3-sens), but the schematic CM margin is 58.2 deg at ff_cold and the highest bias (run k3-nodummy), and the extracted layout loses about 5 deg more.

Round 5 changed the topology. Two forms were judged by hand against a sigma of 1.7 mV, which keeps 30 samples within 5 mV.

The first form splits M4 into a large fixed source, biased from its own pfet diode fed by an nfet mirror of ibias, and a small part on cmfb that carries a share k of the pair current. It was not built, because the hand estimate does not reach 1.7 mV. The CM crossover must stay where it is, so the loop transconductance from the detector input to the source current keeps its round-4 value, and every current error after the detector still moves the output by 148 mV per unit (1.39 mV per mV on a pfet diode at gm/Id near 9). The estimate is as follows:

- The fixed part refers its diode at 1.39(1 - k) mV per mV, each fixed source at 0.71(1 - k) mV per mV and its nfet feed (MT unit, gm/Id near 16) at 2.4(1 - k) mV per mV. At k = 0.25, holding the fixed part to 1.0 mV takes about 730 um2 of added gate.
- Holding the crossover with a small k needs a detector gm of 6.8/k per V of MCD current. A detector pair gives at most about 13.5 per V without the dummy, so k cannot fall below 0.5 unless a fixed source shares the MCD current, and that source adds its own error in the same way.
- At k = 0.5, with the pole on cmfb held and MCD and the controlled sources sized for the least offset, those two give 2.8 mV at the present detector current and 1.8 mV at twice that current.
- With the fixed part at 1.0 mV and the detector pairs at 1.0 mV (twice their area), the total is about 2.4 mV.

The split moves gate area off cmfb, but the sources that set the DC balance still carry the pair current, and their error is still referred through the same small loop transconductance.

The second form is committed. It keeps the round-4 CMFB as the fast path and adds a slow trim path with gain, so that the DC balance no longer depends on MCD, M4 or the fast detector. By hand the offset is set by the trim detector alone. The load referral is the gm/Id of MSL over that of the trim pairs, and the fast path's round-4 budget is divided by the trim gain, about 60 by hand.

.. list-table::
   :header-rows: 1

   * - Devices
     - Referral (mV per mV)
     - Threshold sigma (mV)
     - Contribution (mV each)
   * - MS1 to MS4
     - 0.5
     - 1.02
     - 0.51
   * - MSL, MSO
     - 0.3
     - 2.1
     - 0.63
   * - Fast path
     -
     -
     - 0.1
   * - Total
     -
     -
     - 1.36

In run k4-spec the worst of 30 samples is 2.48 mV (sample 12), the rms of the 30 per-sample figures is 1.12 mV, and no sample is above 5 mV. The corner offset without mismatch is 0.21 mV at most (ss_hot).

Trim path
^^^^^^^^^

The trim detector is a copy of the CMFB detector at low current with a mirror load. The sense devices MS1 and MS3 on the outputs and the reference devices MS2 and MS4 on vcm stand on the tails MST1 and MST2. The reference drains go into the diode MSL, and the sense drains and MSO meet on cms, a high-impedance node. cms drives MSX, a pfet source into cmfb. When the output common mode rises, cms falls and MSX delivers more current into cmfb, so MCD carries less, cmfb rises and M4A and M4B deliver less. The fast path through MCD sets the loop near the crossover, and the trim path integrates on MSC and takes over below its zero.

Note that the trim path must act through cmfb. The first form drove its own pfet sources on ya and yb. The ota_loops bench breaks the CM loop at the M4A and M4B gates only, so it saw the trim loop closed around its probe, the loop gain at 10 kHz was below 1, and the CM and booster margin rows gave no value (run k4-first). Broken at the sense gates, the loop of that form had 70.7 deg or more on the schematic (run k4-break). With MSX on cmfb every path passes the M4 gates, and the bench measures the whole loop.

At the nominal bias cms sits within 20 mV of the diode node sd at every corner, which leaves the trim pairs 0.13 V or more of VDS (ss_cold, run k4-spec). The trim path lowers the worst CM margin by 5.4 deg at the lowest bias and 4.3 deg at the highest, to 63.3 deg at ff_cold and the highest bias. The trim path also settles slowly after start-up, and the settle figure is 1.07 mV at ss_hot against 2 mV. The trim gates and their wiring on the outputs raise the worst lag from 0.197 deg to 0.219 deg (ss_hot, lowest bias). The CMFB takes 10 MT units and the two trim tails, about 4.8 uA at the nominal bias. The layout is 69.3 um x 415.9 um (28842 um2 as reported by ``make layout``), 3908 um2 more than the round-4 table, in three more device rows.

Below the trim path's zero the loop has a second integrator, so its phase sits near -150 deg from about 3 kHz to 60 kHz, and a loop whose crossover comes down towards the zero loses margin. On the ladder the bridge capacitors tie n3 and n5 to their neighbours, whose own loops hold them at low frequencies, so each unit on those nodes sees up to about 9.5 pF per side. With one MSC finger the loop had 30.5 deg at 9.5 pF and 49.0 deg at 4 pF, on the schematic at tt and code 0. Five fingers move the zero down about five times and give 67.3 deg and 77.8 deg at those loads, and 73.9 deg at 1 pF against 69.3 deg (run t6-load). Three fingers gave 56.4 deg at 9.5 pF. The round-6 layout is 69.3 um x 430.9 um (29882 um2 as reported by ``make layout``), 1040 um2 more than the round-5 one.

Mismatch
--------

The kit's threshold mismatch is enabled with ``.param mc_mm_switch=1`` after the ``.lib`` line of the combined library. Its delvto term is divided by sqrt(l*w*mult), where mult is a parameter of the device subcircuit, not the instance multiplier m. An instance written with m=15 and no mult therefore gets the mismatch of one finger, which overstates sigma by sqrt(m). Every mismatch bench must pass mult equal to m on each device, and the vcm replica in ``benches/ota_bias.sp`` now does the same.

Run k1-mc gives sigma(gm)/gm of 0.466% (mean gm 39.33 uS). The hand figure is gm/Id of MT (16.3) times the mirror's threshold sigma (5.456 mV um times sqrt(2/900 um2)), which is 0.42%. On the extracted layout the sign-off draw gives 0.390% (run k2-spec). With 30 samples the estimate itself spreads by about 13%, so you should not read a change of a few hundredths of a percent between tables as a change of the design.

Results
-------

The rows of the tuning range are judged with the bias cell at code 0 and code 31 of each corner, where the OTA current is least and largest. The bias current runs from 4.42 uA at ss_cold and code 0 (0.650 times 6.8 uA) to 9.86 uA at ff_hot and code 31 (1.450 times). The figures below are from run b1-ext, on the extracted OTA with the bias cell's schematic. The stand-in columns are from run b0-ext, at 0.8 times 6.8 uA for code 0 and 1.22 times for code 31. The booster margin is the least of the four booster loops.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Bias (uA)
     - Over 6.8 uA
     - gm (uS)
     - Lag (deg)
     - Lag, stand-in (deg)
     - DC gain (dB)
     - DC gain, stand-in (dB)
     - CM margin (deg)
     - Booster margin (deg)
   * - tt
     - 0
     - 5.43
     - 0.799
     - 31.5
     - 0.174
     - 0.170
     - 88.1
     - 87.3
     - 64.8
     - 57.3
   * - tt
     - 31
     - 8.13
     - 1.196
     - 46.3
     - 0.121
     - 0.118
     - 87.6
     - 86.3
     - 63.7
     - 55.8
   * - ss_cold
     - 0
     - 4.42
     - 0.650
     - 29.9
     - 0.199
     - 0.169
     - 87.8
     - 86.1
     - 66.0
     - 58.9
   * - ss_cold
     - 31
     - 6.62
     - 0.973
     - 43.8
     - 0.142
     - 0.121
     - 86.5
     - 84.2
     - 65.4
     - 57.9
   * - ss_hot
     - 0
     - 6.08
     - 0.894
     - 30.5
     - 0.199
     - 0.219
     - 84.2
     - 83.7
     - 65.5
     - 57.8
   * - ss_hot
     - 31
     - 9.09
     - 1.337
     - 44.8
     - 0.139
     - 0.150
     - 82.6
     - 82.3
     - 64.5
     - 56.2
   * - ff_cold
     - 0
     - 4.74
     - 0.697
     - 32.0
     - 0.163
     - 0.140
     - 90.4
     - 89.8
     - 63.5
     - 57.1
   * - ff_cold
     - 31
     - 7.09
     - 1.043
     - 46.8
     - 0.115
     - 0.098
     - 90.4
     - 88.9
     - 62.7
     - 56.1
   * - ff_hot
     - 0
     - 6.59
     - 0.969
     - 32.8
     - 0.186
     - 0.212
     - 75.2
     - 78.1
     - 63.6
     - 57.1
   * - ff_hot
     - 31
     - 9.86
     - 1.450
     - 48.2
     - 0.121
     - 0.138
     - 80.1
     - 79.8
     - 62.5
     - 55.5

The headroom and booster rows take the least of both codes. The pfet booster gain is least at code 0 at every corner, and the pfet source VSD at code 0 at ff_hot. Every other headroom figure is least at code 31.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Pair VDS (V)
     - pfet source VSD (V)
     - nfet booster gain (dB)
     - pfet booster gain (dB)
     - Booster room (V)
   * - tt
     - 0
     - 0.295
     - 0.345
     - 25.0
     - 31.2
     - 0.237
   * - tt
     - 31
     - 0.288
     - 0.343
     - 24.6
     - 31.5
     - 0.223
   * - ss_cold
     - 0
     - 0.273
     - 0.330
     - 24.8
     - 29.4
     - 0.153
   * - ss_cold
     - 31
     - 0.266
     - 0.328
     - 23.6
     - 29.7
     - 0.142
   * - ss_hot
     - 0
     - 0.276
     - 0.337
     - 23.0
     - 30.9
     - 0.189
   * - ss_hot
     - 31
     - 0.267
     - 0.335
     - 21.7
     - 31.3
     - 0.172
   * - ff_cold
     - 0
     - 0.313
     - 0.353
     - 26.3
     - 31.1
     - 0.284
   * - ff_cold
     - 31
     - 0.307
     - 0.351
     - 26.1
     - 31.3
     - 0.272
   * - ff_hot
     - 0
     - 0.316
     - 0.353
     - 23.9
     - 30.8
     - 0.314
   * - ff_hot
     - 31
     - 0.308
     - 0.354
     - 23.8
     - 30.9
     - 0.298

The start-up rows run at code 17, the nominal point. The start-up CM error is the largest output common-mode error from vcm from 25 us to 30 us, and the settle figure the largest distance of the listed nets from their operating point in that window. Run b1-start repeats the start-up at code 0 and code 31 and gives at most 0.27 mV of CM error (ss_hot, code 0) and 1.08 mV of settle (ff_cold, code 31). The CM offset without mismatch is the largest of codes 0, 17 and 31.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up CM error (mV)
     - Stand-in (mV)
     - Start-up settle (mV)
     - Stand-in (mV)
     - CM offset (mV)
     - Stand-in (mV)
   * - tt
     - 0.09
     - 0.02
     - 0.56
     - 0.33
     - 0.09
     - 0.03
   * - ss_cold
     - 0.06
     - 0.12
     - 0.22
     - 0.01
     - 0.08
     - 0.13
   * - ss_hot
     - 0.25
     - 0.17
     - 0.34
     - 1.07
     - 0.27
     - 0.21
   * - ff_cold
     - 0.02
     - 0.08
     - 1.00
     - 0.01
     - 0.04
     - 0.08
   * - ff_hot
     - 0.17
     - 0.07
     - 0.09
     - 0.11
     - 0.19
     - 0.11

The worst figure of each row over the corners and codes is given below, on the bias cell (run b1-ext) and on the stand-in (run b0-ext).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst on the bias cell
     - Corner and code
     - Worst on the stand-in
     - Corner
   * - ota_lag_low, ota_lag_high
     - 0.199 deg, 0.142 deg
     - ss_cold, codes 0 and 31
     - 0.219 deg, 0.150 deg
     - ss_hot
   * - ota_gain_low, ota_gain_high
     - 75.2 dB, 80.1 dB
     - ff_hot, codes 0 and 31
     - 78.1 dB, 79.8 dB
     - ff_hot
   * - ota_pair_vds
     - 0.266 V
     - ss_cold, code 31
     - 0.257 V
     - ss_cold
   * - ota_psrc_vsd
     - 0.328 V
     - ss_cold, code 31
     - 0.3009 V
     - ff_cold
   * - ota_nboost
     - 21.7 dB
     - ss_hot, code 31
     - 21.4 dB
     - ss_cold
   * - ota_pboost
     - 29.4 dB
     - ss_cold, code 0
     - 29.2 dB
     - ff_hot
   * - ota_boost_room
     - 0.142 V
     - ss_cold, code 31
     - 0.122 V
     - ss_cold
   * - ota_cm_pm_low, ota_cm_pm_high
     - 63.5 deg, 62.5 deg
     - ff_cold, code 0, and ff_hot, code 31
     - 64.5 deg, 63.3 deg
     - ff_hot, ff_cold
   * - ota_boost_pm_low, ota_boost_pm_high
     - 57.1 deg, 55.5 deg
     - ff_hot, codes 0 and 31
     - 57.0 deg, 55.8 deg
     - ff_cold
   * - ota_start_cm
     - 0.25 mV
     - ss_hot, code 17
     - 0.17 mV
     - ss_hot
   * - ota_start_settle
     - 1.00 mV
     - ff_cold, code 17
     - 1.07 mV
     - ss_hot
   * - ota_cm_offset
     - 5.19 mV (fails)
     - tt, sample 9, code 0
     - 2.48 mV
     - tt, sample 12
   * - ota_cm_offset_corners
     - 0.27 mV
     - ss_hot
     - 0.21 mV
     - ss_hot

The worst lag is now at the lowest current, ss_cold and code 0, 0.051 deg below the 0.25 deg limit. At ss_hot the bias cell gives 6.08 uA at code 0, more than the 5.44 uA of the stand-in, so the lag there falls from 0.219 deg to 0.199 deg.

The ota_cm_offset row fails in sample 9 at tt, with -5.19 mV at code 0 and -4.99 mV at code 17. The offset is the OTA's own. In run b1-s9 the OTA is placed before the bias cell, so that its draw no longer depends on the cell, and the bias cell and the stand-in then give offsets within 0.10 mV of each other. The samples differ from those of run k4-spec only because the kit draws mismatch in the order of the instances, and the bias cell's devices are now drawn first. Over the 30 samples of run b1-ext the common-mode offset at code 17 has a sigma of 1.72 mV, against 1.02 mV in run b0-ext. That is the sigma of 1.7 mV that round 5 was judged against (see Offset over mismatch), so whether 30 samples stay within 5 mV depends on the draw.

At tt and the nominal bias of 6.8 uA, gm is 0.22% from the predicted 39.45 uS, and sigma(gm)/gm is 0.396% over 30 samples (run b1-rows, where both rows still run on the stand-in). The hand prediction is half the gm of one pair device, 78.8 uS from ngspice's ``@m...[gm]`` of M1A at the operating point, which gives 39.40 uS (run k1-ac). The 1 dB compression point is 52.7 mV or more on the stand-in (ff_cold, run b1-rows). With the bias cell at code 0 and code 31 it is 51.5 mV or more (ss_cold, code 0, run b1-comp on the schematic), so the ota_comp bench keeps the stand-in.

Signoff judges a bench that holds a cell without layout against that cell's schematic. Every row above except ota_gm_predict, ota_gm_sigma and ota_compression therefore fails as ROW with "bias has no layout yet", and is judged as the item ROW/schematic, which still uses the extracted OTA (run b1-rows). These rows stand in ``signoff/pending`` until the bias cell is drawn. Run b1-rows took 9.4 min on 2 cores (18.0 CPU min), against 2.5 min (4.4 CPU min) for ota_ac, ota_loops, ota_start, ota_offset and ota_comp on the stand-in (run b0-ext). Most of the time goes to the ota_offset samples, because the operating points with the bias cell need gmin stepping. The deck of run b1-s9 takes 18 s with the bias cell on the extracted OTA, against 4 s for the same sample on the stand-in. The whole spec group took 31.8 min on 2 cores (61.5 CPU min) and ends with spec open, every failing item on the pending list (run b1-spec).

Start-up
--------

In run k1-start every corner at both bias extremes settles, with either input connection, and every net listed in the ota_start bench is within 0.1 mV of its operating point from 35 us on. A 30 us run at four of the points gives the same from 25 us on, the window the ota_start bench uses. In run k1-force the circuit is started with gna and boa at vdd and gnb and bob at 0 V, and also the other way round, at tt, ss_cold, ss_hot, ff_cold and ff_hot. Every case reaches the same ya and the same common-mode error as the plain start, to 0.1 mV.

With the inputs on vcm and no path from the outputs back to the inputs, the OTA is an open integrator in differential mode. After a forced start its differential output drifts with a time constant of about C/Gout (some milliseconds), so you must check forced starts with each output tied to the opposite input.

Phase error
-----------

Without the lead capacitors, the lag at the lowest bias was 0.21 deg to 0.27 deg over the corners, and it is proportional to 1/gm. Most of it is the gate current of the regulated cascode: the booster moves the M2A gate by about i/gm2, and the current through Cgs and Cgd of M2A is taken from the signal. The lead capacitor adds a lead of wCx/gm1, which scales with 1/gm in the same way, so the compensation holds over the tuning range. Three options were tried:

1. A pfet_01v8_lvt capacitor (1 / 1 x 2) from each input to the opposite cascode source added only 0.025 deg, because the p+ gate on the n-well is depleted, not accumulated, at 0.2 V.
2. A native capacitor of 2 / 0.9 x 2 added 0.03 deg, because it is only weakly inverted at that size and bias.
3. The native capacitor at 5 / 0.9 x 5 brings the worst lag to 0.113 deg at ff_hot and the lowest bias, and the least to 0.049 deg at ff_cold and the highest bias (run k1-ac).

The wiring of the extracted layout on xa, gna and the outputs raises the worst lag to 0.198 deg at ss_hot and the lowest bias (run k2-spec). The trim detector on the outputs raises it to 0.219 deg (run k4-spec), 0.031 deg below the 0.25 deg limit. On the bias cell the worst lag is 0.199 deg, at ss_cold and code 0 (see Results).

Unmet and open
--------------

- The ota_cm_offset row holds or fails by the draw. On the bias cell of commit 0df42ee it fails, 5.19 mV at tt, sample 9 and code 0, against 5 mV (run b1-ext). On the present bias cell and table, whose devices shift the kit's draws, it holds at 4.09 mV (run s3 of the Channel filter guide). The offset is the OTA's own (run b1-s9), and its sigma over the draw (1.72 mV) leaves no margin (``open:ota_cm_offset_margin``).
- Every other OTA row is met at every corner and at code 0 and code 31, on the extracted OTA with the bias cell's schematic (run b1-ext). Signoff holds these rows to the bias cell's schematic until the cell is drawn, so they stand in ``signoff/pending``. ota_gm_predict, ota_gm_sigma and ota_compression run on the stand-in and are met on the extracted OTA alone (run b1-rows).
- The OTA is clean in DRC, LVS and extraction (run k4-drc).
- The lag is 0.201 deg at ss_cold and code 0 against 0.25 deg, the start-up settle figure 1.64 mV at ss_cold against 2 mV, and the DC gain 75.2 dB at ff_hot and code 0 against 70 dB (run s3 of the Channel filter guide). The five MSC fingers slow the trim path's settling, which raised the settle figure from 1.00 mV (run b1-ext). The gain depends on the room that vrefn leaves the nfet cascode, so a change of vrefn in the bias cell moves it.
- The layout grew by 3908 um2 for the trim path and 1040 um2 more for its five MSC fingers (see Trim path), which the filter's area budget must allow for.
- sigma(gm)/gm has little margin to 0.5%. Raising it needs a larger MB0 and MT, and then every mirror unit that copies them, including the CMFB tails, must change with them, because the CM balance depends on the MCT to MT ratio.
- The CMFB takes 10 MT units and the two trim tails (about 4.8 uA at the nominal bias), which the filter's supply budget must allow for.
- The OTA rows on the bias cell take 18 CPU min (run b1-rows), most of it in the ota_offset samples, which the sign-off time budget must allow for.
