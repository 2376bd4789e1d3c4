OTA design
==========

The OTA is the transconductor of the seventh-order elliptic gm-C channel filter. It is a fully differential telescopic cascode on sky130A at 1.2 V, with regulated cascodes on both sides and a gate-input common-mode feedback. It drives a 10 pF node across its outputs, and its outputs drive the inputs of other OTAs, so the output common mode equals the input common mode. The hand sizes are kept in ``spec/ota_hand.tsv``, and the bias stand-in for benches is the ``ota_bias`` subcircuit in ``benches/ota_bias.sp``.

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

Headroom
--------

The tail drop is set by the vcm replica, which stands one pair device on 0.15 V at the pair current density. The input common mode is the tail drop plus the pair VGS, and the outputs sit at the same level. At ss_cold and the highest bias the stack splits as follows: tail 0.14 V, pair 0.26 V, nfet cascode 0.29 V to the output, pfet cascode 0.15 V, pfet source 0.30 V. The output swing of +-0.06 V per side comes out of the two cascodes.

The node voltages below are from an ngspice operating point of the OTA with each output tied to the opposite input, at the highest bias (1.22 times nominal). The lowest bias moves every node by less than 35 mV.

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
     - ibias
   * - tt
     - 0.627
     - 0.627
     - 0.150
     - 0.420
     - 0.900
     - 0.970
     - 0.624
     - 0.690
     - 0.678
     - 0.127
     - 0.517
   * - ss_cold
     - 0.697
     - 0.689
     - 0.141
     - 0.399
     - 0.840
     - 1.011
     - 0.329
     - 0.426
     - 0.427
     - 0.128
     - 0.567
   * - ss_hot
     - 0.609
     - 0.608
     - 0.149
     - 0.415
     - 0.840
     - 0.951
     - 0.589
     - 0.628
     - 0.624
     - 0.124
     - 0.508
   * - ff_cold
     - 0.646
     - 0.646
     - 0.148
     - 0.424
     - 0.959
     - 0.990
     - 0.655
     - 0.749
     - 0.731
     - 0.130
     - 0.528
   * - ff_hot
     - 0.557
     - 0.566
     - 0.158
     - 0.439
     - 0.959
     - 0.928
     - 0.912
     - 0.947
     - 0.930
     - 0.126
     - 0.469

Input stage
-----------

The input stage is a plain pair in weak inversion, not a bias-offset doublet. The binding filter rows are small-signal, and the plain pair's gm depends on the pair offset only to second order, so its gm mismatch is set by the tail mirror alone and can be bought with mirror area outside the signal path. The doublet would reach +-106 mV to +-128 mV of 1 dB compression against about +-40 mV, but it moves gm by about 0.6% per mV of pair offset, and holding sigma(gm)/gm to 0.5% would take about 1100 um2 of pair gate and 3 pF to 4 pF per side on the inputs. Dynamic range is a stretch row, so the doublet's linearity does not pay for that capacitance.

Devices
-------

Sizes are per finger (w, l in um) with m fingers. The table holds 208 fingers.

.. list-table::
   :header-rows: 1

   * - Devices
     - Model
     - w / l x m
     - Reason
   * - MB0, MT
     - nfet_01v8_lvt
     - 5 / 12 x 15
     - Tail mirror at 1:1. MT must stay saturated at 0.14 V, which keeps gm/Id near 16, so sigma(gm)/gm is set by area alone (900 um2 each, see Mismatch).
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
     - 5 / 0.5 x 44
     - 0.019 uA/um at the highest bias, so VSD stays near 4 Ut with the 0.15 V left at ss_cold.
   * - M4A, M4B
     - pfet_01v8_lvt
     - 1 / 1 x 9
     - Current source at 0.30 V VSD. Narrow fingers keep the cmfb node capacitance low for the CM loop.
   * - MCD
     - pfet_01v8_lvt
     - 1 / 1 x 4
     - CMFB diode, 2.25:1 to M4.
   * - MC1, MC3
     - nfet_01v8_lvt
     - 1 / 1 x 1
     - CMFB sense devices (gates on the outputs).
   * - MC2, MC4
     - nfet_01v8_lvt
     - 2 / 1 x 2
     - CMFB reference devices, four times the sense devices (see CMFB).
   * - MCT1, MCT2
     - nfet_01v8_lvt
     - 5 / 10.5 x 2
     - CMFB tails, 1.1 uA each. A long unit close to MB0's keeps the tail current, and so the CM balance point, steady over the corners.
   * - MNA1, MNA2 (and B)
     - nfet_03v3_nvt
     - 2 / 0.9 x 1
     - Native booster pair, longest allowed L for gain.
   * - MNLA1, MNLA2 (and B)
     - pfet_01v8_lvt
     - 1 / 2 x 1
     - Booster mirror load.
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
     - 2 / 0.9 x 1
     - Native source follower from boa to gpa. An lvt follower put boa within 35 mV of vdd at tt.
   * - MNTA, MPTA, MPKA (and B)
     - nfet_01v8_lvt
     - 2 / 6 x 1
     - Booster tails and follower sinks, about 0.3 uA each.

Note that the short aux mirrors do not carry the ratio of their W/L to MB0: a 1 / 3 unit carries 35% less than the ratio predicts. The 2 / 6 unit is within 15% over the corners, and the CMFB tails use a long unit close to MB0's for that reason.

Boosters
--------

The nfet-side booster is a native nfet_03v3_nvt pair at L = 0.9 um with its tail from ibias and a pfet mirror load. MNA1 takes vrefn, MNA2 senses xa, and the load output gna drives the gate of M2A. Its DC gain is limited by the native device's output conductance (gm/gds near 20). The pfet-side booster is an nlvt pair (MPA1 on vrefp, MPA2 on ya) with a pfet mirror load whose output boa drives the native follower MPFA into gpa, the gate of M3A.

The booster loop gains below are from an ngspice AC run with the loop broken at the cascode gate through a 1e12 H inductor and a 1 F capacitor, with the outputs held at AC ground.

.. list-table::
   :header-rows: 1

   * - Corner and bias
     - nfet loop gain
     - nfet unity, margin
     - pfet loop gain
     - pfet unity, margin
   * - ss_cold, 1.22
     - 17.5 dB
     - 125 MHz, 55 deg
     - 27.9 dB
     - 67 MHz, 44 deg
   * - ff_hot, 1.22
     - 21.9 dB
     - 118 MHz, 44 deg
     - 29.2 dB
     - 70 MHz, 49 deg
   * - ff_hot, 0.8
     - 21.9 dB
     - 82 MHz, 43 deg
     - 29.3 dB
     - 49 MHz, 48 deg

Over all ten points the nfet loop gain is 17.5 dB to 24.4 dB and the pfet loop gain 27.8 dB to 30.7 dB. The booster outputs stay in range at ss_cold: gna is 1.011 V, which leaves 0.13 V on the mirror load, and boa is 0.43 V, which leaves 0.14 V on MPA2 above psa.

CMFB
----

Each output drives the gate of a sense device (MC1, MC3) whose drain goes to vdd, against a reference device on vcm (MC2, MC4) whose drain goes into the pfet diode MCD. MCD sets cmfb, which drives M4A and M4B. The reference devices are four times the sense devices, so that at balance they carry four fifths of each tail. This lowers the loop transconductance to about 0.4 of an equal-size detector, and the loop settles near 2 MHz instead of 6 MHz with 1 pF per side. No resistive detector and no negative-conductance compensation are used.

The CM loop is broken at the sense gates in the same way as the boosters, with 1 pF per side and the inputs held at AC ground.

Mismatch
--------

The kit's threshold mismatch is enabled with ``.param mc_mm_switch=1`` after the ``.lib`` line of the combined library. Its delvto term is divided by sqrt(l*w*mult), where mult is a parameter of the device subcircuit, not the instance multiplier m. An instance written with m=15 and no mult therefore gets the mismatch of one finger, which overstates sigma by sqrt(m). Every mismatch bench must pass mult equal to m on each device.

With mult set, 40 fixed-seed samples (seeds 1 to 40) of gm at 1 kHz at tt and the nominal bias gave sigma(gm)/gm of 0.47%. The hand figure is gm/Id of MT (16.3) times the mirror's threshold sigma (5.456 mV um times sqrt(2/900 um2)), which is 0.42%.

Results
-------

Each figure is from an ngspice AC run of the OTA with each output tied to the opposite input through 1e12 H and held at AC ground through 1 F, so the operating point is the balanced point the CMFB sets, with drain and source diffusion areas estimated at 0.29 um per finger. gm and the lag are at 600 kHz, the gain is gm/Yout at 10 Hz, and the CM margin is from the broken CM loop with 1 pF per side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias
     - gm (uS)
     - Lag (deg)
     - DC gain (dB)
     - CM unity (MHz)
     - CM margin (deg)
   * - tt
     - 0.8
     - 31.9
     - 0.083
     - 84.5
     - 1.78
     - 79
   * - tt
     - 1.22
     - 47.5
     - 0.059
     - 84.0
     - 2.45
     - 78
   * - ss_cold
     - 0.8
     - 36.7
     - 0.083
     - 81.4
     - 1.68
     - 82
   * - ss_cold
     - 1.22
     - 54.4
     - 0.062
     - 80.0
     - 2.42
     - 81
   * - ss_hot
     - 0.8
     - 27.4
     - 0.109
     - 81.5
     - 1.50
     - 79
   * - ss_hot
     - 1.22
     - 40.7
     - 0.078
     - 80.6
     - 1.97
     - 79
   * - ff_cold
     - 0.8
     - 37.2
     - 0.070
     - 86.3
     - 2.04
     - 80
   * - ff_cold
     - 1.22
     - 55.1
     - 0.049
     - 85.9
     - 2.86
     - 78
   * - ff_hot
     - 0.8
     - 27.8
     - 0.107
     - 79.3
     - 1.80
     - 77
   * - ff_hot
     - 1.22
     - 41.3
     - 0.071
     - 79.9
     - 2.34
     - 77

At tt and the nominal bias of 6.8 uA, gm is 39.4 uS. The hand prediction is half the gm of one pair device, 78.9 uS from ngspice's ``@m...[gm]`` of M1A at the operating point, which gives 39.45 uS (the cascode loss is below 0.2%). The gm ratio from the lowest to the highest bias is 1.49 at every corner.

Phase error
-----------

Without the lead capacitors, the lag at the lowest bias was 0.21 deg to 0.27 deg over the corners, and it is proportional to 1/gm. Most of it is the gate current of the regulated cascode: the booster moves the M2A gate by about i/gm2, and the current through Cgs and Cgd of M2A is taken from the signal. The lead capacitor adds a lead of wCx/gm1, which scales with 1/gm in the same way, so the compensation holds over the tuning range. Three attempts were recorded:

1. A pfet_01v8_lvt capacitor (1 / 1 x 2) from each input to the opposite cascode source added only 0.025 deg, because the p+ gate on the n-well is depleted, not accumulated, at 0.2 V.
2. A native capacitor of 2 / 0.9 x 2 added 0.03 deg, because it is only weakly inverted at that size and bias.
3. The native capacitor at 5 / 0.9 x 5 brings the worst lag to 0.109 deg at ss_hot and the lowest bias, and the least to 0.049 deg at ff_cold and the highest bias.

The extracted layout will add lag from wiring on xa, gna and the outputs, which the 0.14 deg of margin to the 0.25 deg limit is meant to cover.

Unmet and open
--------------

- Start-up is not met. In a transient with a 10 us supply ramp, each output tied to the opposite input, 10 pF across the outputs and 1 pF per side, the pfet booster loop settles into a limit cycle near 15 MHz at tt: ya swings from 0.82 V to 1.05 V and the outputs by about 15 mV. The AC loop analysis with the outputs held does not show it, because the CM output impedance at 1 pF is not a short at 15 MHz. Halving the pfet booster tail current made it slower but did not remove it. The pfet booster needs a dominant pole on boa (or a lower follower impedance) and its stability must be checked with the outputs loaded by 1 pF per side.
- The output common mode sits 8 mV below vcm at ss_cold and 9 mV to 16 mV above it at ff_hot, from the drain asymmetry of the CMFB pairs. The start-up row allows 5 mV.
- The nfet booster loop gain is 17.5 dB at ss_cold and 18.8 dB at ss_hot at the highest bias. The native pair's gm/gds at L = 0.9 um limits it. DC gain still meets 70 dB with 9 dB of margin.
- sigma(gm)/gm is 0.47% over 40 samples, within the 0.5% limit but close to it.
