Filter study
============

The channel filter is a seventh-order elliptic lowpass with 0.45 dB of passband ripple, a stopband edge at 1.42 times the passband edge, its second notch moved down by 1.0% and its third moved up by 2.2%. The ladder is extracted with the lowest notch in the middle arm (L4 parallel C4), which puts that notch at 1.446 times the passband edge, close to where 900 kHz falls when the calibration tone sits 4.5 dB down. With the OTA's measured gm and output admittance, the three binding rows hold at every corner and over 100 mismatch samples at each corner, with at least 0.23 dB to spare on the calibration tone, 0.73 dB on atten_615 and 13.8 dB on atten_900 (run s2-study). The planted fault is the first OTA of the L4 gyrator (g4a). Halved, it leaves 38.7 dB to 40.2 dB at 900 kHz after calibration at tt and the fast corners, but passes atten_900 at the slow corners, where it fails atten_615 instead. Temperature drift (7.3 kHz) and dynamic range (55.3 dB) stay short of their stretch limits. On the transistor-level ladder's schematic, with testbench bias sources, the three binding rows hold at every corner and over 10 mismatch samples at each (run t1), and the differences from the predictions are traced to their causes below.

The chosen prototype is kept in ``spec/prototype.tsv``, written by ``tclsh bin/bbs study --write`` with its predicted rows. ``tclsh bin/bbs prototype`` reads it and prints its zeros, poles, ladder elements and window figures.

Runs
----

Every figure below comes from one of these runs.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
   * - s2-study
     - ``tclsh bin/bbs study --write`` on commit adb5250: every part of the study on the optimum of its window part, then the predicted rows over 100 mismatch samples at each corner, and ``spec/prototype.tsv``. ``tclsh bin/bbs study PART`` prints one part (window, integrator, mismatch, dac, fault, drift or dr) on the prototype in ``spec/prototype.tsv``, which holds the s2-study optimum with its frequency unit rounded to 1 Hz, so it prints the same figures to within one unit in the last digit.
   * - s2-proto
     - ``tclsh bin/bbs prototype`` on the ``spec/prototype.tsv`` written by s2-study.
   * - s2-halved
     - ``tclsh study/chanfilt/halved_ota.tcl``: the halved device table by the rule of ``lib/halving.tcl``, its schematic and xschem netlist, and ``signoff sim signoff/chanfilt.toml ota_gm ota_ac --schematic`` at the five corners on the whole, halved and round-down OTAs, which writes ``spec/ota_halved.tsv``.
   * - s1-ota
     - ``signoff sim signoff/study.toml ota_ac``, ``ota_noise`` and ``ota_comp`` on the extracted OTA at the five corners, ``signoff sim signoff/chanfilt.toml ota_gm --samples 30 --corner tt``, then ``tclsh study/chanfilt/ota_figures.tcl``, which writes ``spec/ota_measured.tsv``.
   * - s1-tables
     - ``tclsh bin/bbs tables --limits spec/study_corners.toml --device nfet_01v8_lvt``: tables of the input pair device at tt and 1.2 V at -30 C, 0 C, 55 C and 85 C, for the drift part.
   * - s1-check
     - ``tclsh tests/all.tcl prototype.test ladder.test``: the prototype against a published example and an ngspice run of the passive ladder, and the gm-C model against ngspice.
   * - g1
     - ``tclsh study/chanfilt/ladder_gap.tcl --jobs 7`` on commit 9228331: the tune bench at the five corners, the ota_ac bench on the extracted OTA, then at each corner's calibrated code and at code 31 an AC run of the ladder with the schematic OTA and one with the extracted OTA, each with two lone OTAs beside it for their admittances, and the split of the ladder's rows less the study's into causes, in ``build/study/ladder_gap/causes.tsv``.

You must build the s1-tables tables once before the drift part will run. They are not built by ``make tables``, because no row uses them.

Prototype
---------

``bbs prototype`` takes the order, the passband ripple Ap and either the stopband attenuation As or the stopband edge ws, with the passband edge at 1 rad/s. The zeros and poles of the standard response come from Jacobi elliptic functions (tcllib ``math::special`` for real arguments, the addition formulas for complex ones, and descending Landen steps for the inverse at j/eps). The characteristic function is then built from the zeros as the cosh of a sum of arccosh terms, one for each zero, which gives the same equiripple passband for any set of zeros above the passband edge. That is what lets the study move the notches. The poles of a moved response are the left-half-plane roots of ``|E|^2``, found by the Aberth iteration, and for a standard response the tool checks that these roots equal the Jacobi poles to 1e-6.

The ladder is extracted from the input admittance y11 = n2/m1 of Z = (E - F)/(E + F) by zero shifting. A shunt capacitor is taken so that the remaining admittance is zero at the next arm's notch, then that arm (L parallel C) is removed whole, and the last admittance must be a bare capacitor. The arrangement names which notch goes to which arm. The tool refuses a negative element. An odd-order response has no loss at DC, so the load equals the 1 ohm source.

The prototype is checked in two ways (run s1-check):

- The third-order example C 03 20 21 in "On the Design of Filters by Synthesis" by Saal and Ulbrich (IRE Transactions on Circuit Theory, December 1958, pp. 304 to 306) is reproduced to 3e-5 on every element, after moving its geometric-mean frequency scale to the passband edge. The values are kept in ``tests/fixtures/saal_ulbrich_c032021.tsv``. They were read as quoted from the paper in a public notebook, not from a copy of the paper.
- An ngspice AC run of the passive ladder of the 0.35 dB, 68 dB response with ideal L and C agrees with the analytic response to 0.01 dB at 20 frequencies from 0.05 to 4 times the passband edge.

The chosen prototype, as printed by run s2-proto:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Element
     - Value
   * - C1
     - 1.389511
     - C5
     - 2.125154
   * - L2, C2
     - 0.987512, 0.353368
     - L6, C6
     - 1.193506, 0.097292
   * - C3
     - 1.950723
     - C7
     - 1.603109
   * - L4, C4
     - 0.963200, 0.496749
     - zeros
     - 1.445684 (L4), 1.692838 (L2), 2.934596 (L6)

Its window figures are f(0.5) = 1.000807, f(3) = 1.022070, f(6) = 1.038176 and f(65) = 1.390013, and its least stopband attenuation above the first notch is 73.3 dB.

Tuning window
-------------

The window conditions of the plan are met by a code step ratio r when f(6)/f(0.5) <= 640/615, f(65)/f(3) <= 900/640 and r < f(6)/f(3). The study gives each condition a margin as a fraction of frequency, and takes r as the largest gm step of the DAC over the corners (1.25%, see DAC and capacitor spread). For a response with moved notches, f(65) is replaced by the last frequency below 65 dB, so a stopband that dips again above the first crossing is judged where it dips.

Over the standard family the passband and step margins pull against each other (run s2-study, 5 of its 24 points):

.. list-table::
   :header-rows: 1

   * - Ap (dB)
     - As (dB)
     - f(6)/f(0.5)
     - f(6)/f(3)
     - f(65)/f(3)
     - Pass margin
     - Stop margin
     - Step margin
   * - 0.10
     - 70
     - 1.0526
     - 1.0209
     - 1.3820
     - -1.14%
     - +1.75%
     - +0.82%
   * - 0.30
     - 68
     - 1.0386
     - 1.0160
     - 1.3109
     - +0.20%
     - +7.27%
     - +0.34%
   * - 0.35
     - 68
     - 1.0368
     - 1.0154
     - 1.3042
     - +0.37%
     - +7.83%
     - +0.28%
   * - 0.40
     - 70
     - 1.0365
     - 1.0153
     - 1.3202
     - +0.40%
     - +6.52%
     - +0.28%
   * - 0.45
     - 72
     - 1.0363
     - 1.0153
     - 1.3366
     - +0.42%
     - +5.21%
     - +0.27%

A larger ripple steepens the edge, which helps the passband condition and narrows the 3 dB to 6 dB window. The stopband has 2% to 10% to spare, so the study spends it. A pattern search over Ap (held at 0.45 dB or less, to keep 0.05 dB of the 0.5 dB row above the ripple), ws and a factor on each notch maximises the least of the three margins. It starts from the best standard response of a coarse grid (Ap 0.45 dB, ws 1.42, least margin 0.313%) and ends after 136 evaluations at Ap 0.45 dB, ws 1.42 and notch factors 1.00, 0.99 and 1.02195, with margins of +0.319% (pass), +3.40% (stop) and +0.319% (step) (run s2-study). The move of the notches gains little, because the two binding conditions are both set by the shape of the edge below 6 dB, and the notches mostly shape the response above it.

The lowest notch lands at 1.446. At the calibrated code 900 kHz falls at about 1.45 on the same scale, so the attenuation there is set by the notch and not by the stopband floor, which is what the paper's filter does.

Calibration model
-----------------

The rest of the study runs the gm-C ladder of the map step (15 OTAs, 16 units with the input OTA of two) as a nodal model in ``lib/ladder.tcl``, calibrated as the receiver does it. At a corner and code, every gm is the table gm of that code (``bbs::dac::gm_curve``, with the reference mix of the corner and the tail mirror) and every capacitor carries the MIM factor of the corner. The calibration search of ``lib/tune.tcl`` bisects for the code nearest 4.5 dB below code 31, checks the fall of the curve on the codes it visits and next to its result, and searches all 32 codes if the curve rises. A rise that ends below 1 dB (the passband ripple under the tone) or starts above 40 dB (the notches under the tone) is not taken for a fault of the curve.

Each OTA is modelled from its measured figures at 600 kHz (run s1-ota): gm with a phase that grows in proportion to frequency from arg(gm) at 600 kHz, and Re(Yout) moving from its 1 Hz value to its 600 kHz value with the square of frequency. The output capacitance enters only as its move from its value at tt and the nominal bias (it runs from 94 fF to 104 fF over the corners and code extremes), and the input capacitance (78 fF to 83 fF) is left out, because the map step takes both into the node capacitors at tt. Between the two code extremes of the OTA bench (0.8 and 1.22 times the nominal bias) the figures are interpolated in log current, and beyond them they are held.

The frequency unit (gm over 2 pi C_u at the nominal code and tt) is chosen to centre the calibrated codes between code 0 at the fastest corner and code 28 at the slowest, with every corner landing inside the window with ideal OTAs. This gives 649.88 kHz, so C_u is 9.642 pF for the 39.37 uS that the tables give at tt and the nominal code (run s2-study).

Integrator error
----------------

The measured OTA has a lag of 0.098 deg to 0.219 deg at 600 kHz over the corners and code extremes (run s1-ota). It is mostly arg(gm), -0.09 deg to -0.20 deg, and Re(Yout) at 600 kHz is slightly negative (-0.004 uS to -0.012 uS). The lag sharpens the band edge, so atten_615 falls and reads negative, while the calibrated code stays where the ideal OTA puts it at every corner (run s2-study).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, ideal OTA
     - Code, measured OTA
     - atten_615 (dB)
     - atten_900 (dB)
     - cal_tone (dB)
     - Code 31 at 640 kHz (dB)
   * - tt
     - 13
     - 13
     - -0.519
     - 86.89
     - 4.714
     - -0.177
   * - ss_cold
     - 26
     - 26
     - -0.487
     - 85.44
     - 5.316
     - -0.441
   * - ss_hot
     - 26
     - 26
     - -0.492
     - 85.81
     - 5.220
     - -0.455
   * - ff_cold
     - 1
     - 1
     - -0.417
     - 85.05
     - 4.724
     - 0.310
   * - ff_hot
     - 1
     - 1
     - -0.546
     - 83.06
     - 5.069
     - 0.278

Holding every OTA at the figures of its lowest or its highest bias moves atten_615 by at most 0.40 dB (ss_hot, low end) and leaves every calibrated code unchanged. At every corner the calibration curve falls at every code between 1 dB and 40 dB, and no calibration needed the full search. Code 31 keeps 640 kHz within its passband at the slowest corners (-0.441 dB and -0.455 dB, a peak).

An extra lag added to every OTA, in proportion to frequency, gives the worst of each row over the five corners (run s2-study):

.. list-table::
   :header-rows: 1

   * - Added lag at 600 kHz (deg)
     - Worst atten_615 (dB)
     - Worst atten_900 (dB)
     - cal_tone (dB)
   * - -0.10
     - 0.026
     - 84.03
     - 4.94 to 5.34
   * - 0
     - -0.417
     - 83.06
     - 4.71 to 5.32
   * - 0.25
     - -1.593
     - 79.71
     - 4.05 to 5.24
   * - 0.50
     - -2.875
     - 76.69
     - 3.35 to 5.15
   * - 1.00
     - -5.781
     - 72.27
     - 4.70 to 6.25

The rows stand up to more lag than the plan feared, because the calibration takes out the mean error and 900 kHz sits on a notch. The calibration tone stays inside its window up to 0.5 deg of extra lag and leaves it at 1 deg (6.25 dB). A lead is the more dangerous side for atten_615, because 0.1 deg of lead on top of the measured lag brings the worst atten_615 to 0.026 dB. The calibration curve stayed monotonic in the sense above at every lag tried. Predistortion is not used, because the measured lag already helps the binding passband row. It remains a trim for the map step, should the extracted filter show a lead.

Mismatch
--------

Every OTA unit's gm error has two parts. The first (s_ota) comes from the OTA's tail mirror MB0:MT, and is taken from the tables as sigma(gm)/gm = (gm/ID of MT) A_VT sqrt(2/(m W L)), the estimate of the OTA sizing guide, with MT of 15 fingers of 5 um x 12 um and A_VT of 5.456 mV um. MT is looked up on the 0.15 V tail drop at the gate voltage that the diode MB0 settles to at the OTA's bias. The second is the distribution mirror. Each OTA unit takes its current from its own pfet output, with a relative current sigma s_d drawn independently for every unit (the input OTA has two). gm follows the current to the power n = d ln gm / d ln I, which the study takes from the tables at each corner and bias with the tail through MB0:MT. The sigma of one unit is therefore sqrt(s_ota^2 + (n s_d)^2). Every capacitor draws 0.02% for 1 pF, scaled by one over the root of its capacitance.

The bias of each code end is the DAC ratio at code 0 or code 31 times the reference mix of the corner and the nominal 6.8 uA. The calibration still picks its own code, so a code end means that the OTA's measured figures and its sigma are both taken at that end's bias (the ``end low`` or ``end high`` option of ``calibrate``). Each case is calibrated on seeds 1 to 30, and each binding row is judged by its worst margin over those samples. The present margin of a case is that worst margin with s_d = 0.

You can run the part alone with ``tclsh bin/bbs study mismatch``. It took 8.8 s in run s2-study.

Table and bench
~~~~~~~~~~~~~~~

At tt and the nominal bias the table gives 0.422%, against 0.396% from 30 samples of the ota_gm bench on the extracted OTA (run s1-ota), a ratio of 1.064 (run s2-study). The table figure is a sigma of the tail current, while the bench measures gm, whose relative change is n = 0.945 times that of the current at this point. The two agree within 1% once n is applied, well inside the sampling error of a sigma taken from 30 samples (about 13%). The study keeps the table figure without the factor n, which overstates the OTA term by 5% to 8%.

The exponent with the tail mirror is 0.92 to 0.95 (run s2-study). That is below the 0.96 of the pair alone at the hot corners, because MT on its 0.15 V drop copies a little less of the bias as the current rises.

Distribution budget
~~~~~~~~~~~~~~~~~~~

The distribution sigma is allowed as far as every case keeps at least half of its present margin on atten_615 and atten_900. The calibration tone is judged only by staying inside 3 dB to 6 dB. Its margin is set by where the tone lands within half a code step of 4.5 dB, and with fixed seeds it does not move steadily with s_d (run s2-study):

.. list-table::
   :header-rows: 1

   * - s_d
     - Least share kept, atten_615
     - Least share kept, atten_900
     - Least cal_tone margin (dB)
   * - 0%
     - 1.00
     - 1.00
     - 0.223
   * - 0.5%
     - 0.86
     - 0.85
     - 0.211
   * - 1.0%
     - 0.73
     - 0.62
     - 0.164
   * - 1.5%
     - 0.62
     - 0.41
     - 0.185
   * - 2.0%
     - 0.39
     - 0.31
     - 0.151

The worst margin of 30 fixed samples is not smooth in s_d either, because a sample's calibrated code can jump as its errors grow. The search therefore steps s_d up in 0.1% steps to the first failure and bisects only that step, to 0.01%. A plain bisection over 0% to 5% can step over an early failure.

With the OTA term alone and with the allowed s_d of 1.25%, the worst margins are (run s2-study):

.. list-table::
   :header-rows: 1

   * - Corner, end
     - Bias (x 6.8 uA)
     - gm/ID of MT
     - s_ota
     - n
     - Present margins, atten_615 / atten_900 / cal_tone (dB)
     - Margins at 1.25% (dB)
     - Share kept, atten_615 / atten_900
   * - tt, low
     - 0.800
     - 17.43
     - 0.448%
     - 0.951
     - 0.933 / 13.38 / 0.275
     - 0.818 / 8.28 / 0.222
     - 0.88 / 0.62
   * - tt, high
     - 1.200
     - 15.48
     - 0.398%
     - 0.938
     - 0.735 / 16.01 / 0.386
     - 0.522 / 8.33 / 0.288
     - 0.71 / 0.52
   * - ss_cold, low
     - 0.658
     - 21.04
     - 0.541%
     - 0.940
     - 0.949 / 14.26 / 0.254
     - 0.872 / 8.41 / 0.222
     - 0.92 / 0.59
   * - ss_cold, high
     - 0.986
     - 19.11
     - 0.492%
     - 0.937
     - 0.745 / 14.42 / 0.277
     - 0.610 / 9.39 / 0.350
     - 0.82 / 0.65
   * - ss_hot, low
     - 0.900
     - 14.93
     - 0.384%
     - 0.950
     - 1.286 / 16.25 / 0.314
     - 1.066 / 8.36 / 0.259
     - 0.83 / 0.51
   * - ss_hot, high
     - 1.349
     - 12.99
     - 0.334%
     - 0.933
     - 0.890 / 16.32 / 0.338
     - 0.790 / 8.38 / 0.246
     - 0.89 / 0.51
   * - ff_cold, low
     - 0.695
     - 20.93
     - 0.538%
     - 0.940
     - 0.737 / 13.83 / 0.330
     - 0.537 / 7.58 / 0.229
     - 0.73 / 0.55
   * - ff_cold, high
     - 1.043
     - 18.92
     - 0.487%
     - 0.938
     - 0.513 / 13.93 / 0.316
     - 0.301 / 7.61 / 0.349
     - 0.59 / 0.55
   * - ff_hot, low
     - 0.952
     - 14.80
     - 0.381%
     - 0.943
     - 1.108 / 14.22 / 0.252
     - 0.848 / 7.66 / 0.190
     - 0.77 / 0.54
   * - ff_hot, high
     - 1.428
     - 12.83
     - 0.330%
     - 0.922
     - 0.701 / 14.66 / 0.223
     - 0.606 / 7.90 / 0.246
     - 0.86 / 0.54

The OTA term is largest at the cold corners and code 0 (0.54%, MT at gm/ID 21), as expected. The distribution mirror may add 1.25% of current sigma per output. atten_900 binds it in every case, and it fails first at ss_hot at the low end (7.54 dB against 16.25 dB present at 1.256%). At 1.25% both ss_hot ends keep 0.51 of their atten_900 margin and tt at the high end keeps 0.52. At the allowed s_d the distribution term (about 1.2% of gm) outweighs the OTA term, which then does not decide the binding corner. ss_hot starts with the most atten_900 margin (16.25 dB and 16.32 dB) and keeps the least share of it, while the fast corners end with the least (7.58 dB to 7.90 dB). No sample fails a row at 1.25%.

The allowed figure depends on the draws, because the worst atten_900 draw of a case decides it. The part uses 30 samples, the count of the OTA and DAC mismatch benches.

The predicted rows below draw with the OTA term at the bias of each corner's calibrated code, without the distribution term.

DAC and capacitor spread
------------------------

The DAC is thermometer coded. Code k switches on k of 31 increment cells above an offset, and cell k is sized to add 1.5^(1/31) - 1 (1.317%) to the current of code k - 1, so every code step is the same ratio and changes exactly one cell. Code 0 (the offset alone) is 0.8 times the nominal bias and code 31 is 1.2 times it, a span of 1.50. The cells carry from 0.0105 (cell 1) to 0.0156 (cell 31) of the nominal bias. ``bbs::dac::cells`` gives the offset and every cell, and the bias cell sizes its graded cells from them. The parameters and the reasons for them are in ``spec/dac.tsv``. The gm of each code comes from the pair device's table at its operating point, with the tail current through the MB0:MT mirror and the reference mix of the corner (PTAT fraction 0.814, see Temperature drift).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm range
     - Largest gm step
     - Its lower code
     - C/C(tt)
     - Calibrated code
     - Codes above it
   * - tt
     - 1.4678
     - 1.253%
     - 10
     - 1.0000
     - 13
     - 18
   * - ss_cold
     - 1.4638
     - 1.239%
     - 22
     - 1.1255
     - 26
     - 5
   * - ss_hot
     - 1.4641
     - 1.251%
     - 7
     - 1.1255
     - 26
     - 5
   * - ff_cold
     - 1.4626
     - 1.238%
     - 0
     - 0.8816
     - 1
     - 30
   * - ff_hot
     - 1.4623
     - 1.241%
     - 7
     - 0.8816
     - 1
     - 30

Every corner is monotonic and meets both DAC rows without mismatch, with 0.047% of step (tt) and 0.012 of range (ff_hot) to spare (run s2-study). Because gm grows a little slower than the current, the 1.317% current step gives largest gm steps of 1.238% to 1.253%, and the span of 1.50 gives a gm range of 1.462 to 1.468.

Mismatch of the DAC
~~~~~~~~~~~~~~~~~~~

Each sample draws an independent relative current error on the offset and on each of the 31 cells, all with the same sigma. Seeds are 1 to 30, and each sample's draws are held while the sigma changes. The currents of the sample's codes are summed from its cells, and gm at each code is read from a table of gm against current at each corner (121 points from 0.6 to 1.5 times nominal, straight in log current and log gm). That table agrees with the direct lookup at the codes within 0.0002%. A bisection then finds the largest sigma at which every sample meets both rows at every corner.

The cell sigma found is 0.90% (run s2-study). At that sigma the step row binds, with a step of 1.300% at tt from code 1 to code 2, while the least range is 1.454. When the offset is held exact and only the cells are drawn, the answer is 1.24%. The offset's error moves the current of every code by the same amount, so at the low codes it changes a step about as much as the cell's own error does. The offset carries 51 to 76 times the current of one cell, so it can be built with far less relative mismatch than a cell, and you should take 0.90% as the cell target unless the offset's own sigma is shown to be small.

Spans and lows near 1.50 and 0.8 were tried with the same samples (run s2-study). The gm figures are the worst over the corners without mismatch.

.. list-table::
   :header-rows: 1

   * - Span
     - Low
     - Least gm range
     - Largest gm step
     - Cell sigma
   * - 1.48
     - 0.80
     - 1.4443
     - 1.211%
     - 0 (range fails)
   * - 1.49
     - 0.80
     - 1.4533
     - 1.232%
     - 0.366%
   * - 1.495
     - 0.80
     - 1.4578
     - 1.242%
     - 0.861%
   * - 1.50
     - 0.80
     - 1.4623
     - 1.253%
     - 0.902%
   * - 1.505
     - 0.80
     - 1.4668
     - 1.263%
     - 0.704%
   * - 1.51
     - 0.80
     - 1.4713
     - 1.273%
     - 0.509%
   * - 1.52
     - 0.80
     - 1.4803
     - 1.294%
     - 0.126%
   * - 1.50
     - 0.78
     - 1.4626
     - 1.253%
     - 0.904%
   * - 1.50
     - 0.82
     - 1.4616
     - 1.253%
     - 0.900%

A span of 1.50 gives the largest cell sigma. Below it the range row is the first to fail over the samples, and from 1.50 up the step row is. The least margin of the two rows without mismatch is larger at 1.49 (0.068% of step), but its range is only 0.23% above the limit, which costs more than half of the cell sigma. The low code changes the cell sigma by less than 0.01%, so 0.8 is kept, which puts code 17 at the nominal bias.

Capacitor spread
~~~~~~~~~~~~~~~~

The capacitance factors come from the kit's MIM model, C = ca (w + dw)(l + dw), with ca 2.00, 2.23 and 1.78 fF/um2 and dw 0.15, 0.245 and 0.055 um at nominal, high and low capacitance. For the 20 um x 20 um unit of ``capunit`` the spread is 1.277, against 1.301 for a 10 um x 10 um unit, which is worth about one and a half codes of headroom. The gm/C spread over the five corners at code 15 is 1.357 (run s2-study). With a gm range of 1.462 this leaves about 6.1 codes, of which 3 are held above the code at the slowest corner, and the calibrated codes run from 1 (ff) to 26 (ss).

Planted fault
-------------

The planted fault is one resonator OTA drawn at half width on the same reference current. Every device of the OTA is halved except MB0, the diode that takes the reference current, so the halved OTA runs at about half the current and the same current densities. The study needs its gm and output admittance relative to the whole OTA, and these are measured with the OTA benches, not assumed to be one half.

Halving rule
~~~~~~~~~~~~

A device is halved by its finger count where the count allows, because a narrower finger does not scale its current in proportion (MT at 2.5 um instead of 5 um gives a tail ratio of 0.44 to 0.46). The hand OTA has odd counts and single fingers, so ``lib/halving.tcl`` applies the following rule.

- MB0 stays whole.
- An even count is halved.
- An odd count of 13 or more is rounded down, because one finger in 13 costs less than a half-width finger does. MT goes from 15 fingers to 7.
- A smaller odd count, and a single finger, keeps its count at half the finger width, if the kit has a model at that width. Otherwise an odd count is rounded down and a single finger stays whole.

The kit's continuous models of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt have W bins that run without a gap from 0.42 um upwards at every length the OTA uses, so a model exists exactly when half the finger width is at least 0.42 um. Only the native followers MPFA and MPFB (0.6 um) fall below it, and they stay whole. Their current comes from MPKA and MPKB, which are halved.

.. list-table::
   :header-rows: 1

   * - Choice
     - Devices, whole and halved (fingers x finger width in um)
   * - Kept, bias input
     - MB0 15 x 5
   * - Half the fingers
     - M1A, M1B 8 x 4 to 4 x 4. M2A, M2B 4 x 4 to 2 x 4. M3A, M3B 22 x 5 to 11 x 5. M4A, M4B 8 x 0.965 to 4 x 0.965. MCA, MCB 4 x 5 to 2 x 5. MC1 to MC4 and MC6 6 x 2 to 3 x 2. MCT3 4 x 5 to 2 x 5. MCD 6 x 1 to 3 x 1
   * - Odd, rounded down
     - MT 15 x 5 to 7 x 5
   * - Odd, half width
     - MXA, MXB 5 x 5 to 5 x 2.5. MCT1, MCT2 3 x 5 to 3 x 2.5. MCE 3 x 1 to 3 x 0.5. MS1 to MS4 3 x 4 to 3 x 2
   * - One finger, half width
     - MNA1, MNA2, MNB1, MNB2, MNTA, MNTB, MPA1, MPA2, MPB1, MPB2, MPTA, MPTB, MPKA, MPKB, MSL and MSO 2 to 1. MNLA1, MNLA2, MNLB1, MNLB2 and MSC 5 to 2.5. MPLA1, MPLA2, MPLB1, MPLB2 and MSX 1 to 0.5. MST1, MST2 1.25 to 0.625
   * - Kept, no model at half width
     - MPFA, MPFB 1 x 0.6

Measured ratios
~~~~~~~~~~~~~~~

``tclsh study/chanfilt/halved_ota.tcl`` writes the halved device table (``build/study/halved/half/ota.tsv``), draws its schematic with ``bbs netlist --table``, netlists it with xschem as ``make netlist`` does, and runs the ota_gm and ota_ac benches with ``signoff sim --schematic`` at the five corners, pointing ``-D netlist=`` at the halved netlist. The whole OTA is drawn and run the same way from ``spec/ota_hand.tsv``, so both figures come from schematics with the same bias stand-in. Each variant keeps its own folder under ``build/study/halved``, and the script checks that every run holds the device sizes of its own table. It writes ``spec/ota_halved.tsv``. With ``--collect`` it reads the runs already made, without simulating.

.. list-table::
   :header-rows: 1

   * - Corner
     - gm, whole (uS)
     - gm, halved (uS)
     - gm ratio
     - Re(Yout) ratio at 1 Hz
     - Cout change (fF)
   * - tt
     - 39.36
     - 18.45
     - 0.4688
     - 0.504
     - -31.8
   * - ss_cold
     - 45.34
     - 21.27
     - 0.4692
     - 0.540
     - -35.2
   * - ss_hot
     - 33.85
     - 15.87
     - 0.4688
     - 0.518
     - -32.4
   * - ff_cold
     - 45.73
     - 21.45
     - 0.4692
     - 0.492
     - -31.8
   * - ff_hot
     - 33.98
     - 15.93
     - 0.4688
     - 0.474
     - -34.1

The gm figures are at the nominal bias (run s2-halved). The output figures are interpolated to the nominal bias between the bench's two bias ends, as the study's OTA model does (run s2-study). The gm ratio is 0.5% above 7/15, the finger ratio of MT, because the pair keeps its current density and so its gm/ID. Cout falls to about 0.49 of the whole OTA's, 30 fF to 34 fF against 61 fF to 70 fF (schematics, without the wiring of a layout). Re(Yout) at 600 kHz is within 0.0035 uS of zero for both OTAs, about 1e-4 of gm, so its ratio carries no information and the ratio at 1 Hz is used instead.

The same script runs a third variant with every odd count rounded down, for comparison (run s2-halved). Its gm is the same as the rule's to four digits, but MXA and MXB drop to 2 of 5 fingers, so the lag at 600 kHz at tt and the low bias end rises to 0.130 deg, against 0.092 deg with the rule and 0.085 deg for the whole OTA. That is why small odd counts are halved in width.

Fault table
~~~~~~~~~~~

Each of the twelve resonator OTAs is halved in turn with the measured figures of its corner, and the filter is calibrated at every corner (run s2-study). The halved instance takes the gm ratio on its transconductance, the ratio of Re(Yout) on its output admittance, and the Cout change as a capacitor at its output node. The table lists atten_900 in dB, and the last column counts the corners where it fails by 5 dB or more (60 dB or less).

.. list-table::
   :header-rows: 1

   * - OTA
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Failing corners
   * - g2a
     - 58.01
     - 68.99
     - 73.38
     - 54.78
     - 63.70
     - 2
   * - g2b
     - 67.10
     - 72.05
     - 71.88
     - 64.23
     - 64.69
     - 0
   * - g2c
     - 77.05
     - 78.03
     - 77.79
     - 78.34
     - 79.34
     - 0
   * - g2d
     - 60.84
     - 68.79
     - 68.63
     - 54.84
     - 54.68
     - 2
   * - g4a
     - 40.17
     - 67.59
     - 67.33
     - 39.45
     - 38.65
     - 3
   * - g4b
     - 60.31
     - 71.61
     - 71.49
     - 63.97
     - 64.39
     - 0
   * - g4c
     - 60.50
     - 72.08
     - 71.90
     - 64.25
     - 64.73
     - 0
   * - g4d
     - 39.21
     - 71.13
     - 70.76
     - 37.61
     - 37.72
     - 3
   * - g6a
     - 74.78
     - 75.54
     - 75.36
     - 71.19
     - 67.93
     - 0
   * - g6b
     - 76.88
     - 77.87
     - 77.62
     - 78.17
     - 79.17
     - 0
   * - g6c
     - 71.29
     - 72.04
     - 71.86
     - 67.83
     - 68.39
     - 0
   * - g6d
     - 80.57
     - 81.57
     - 81.33
     - 81.88
     - 82.91
     - 0

At the measured ratios no resonator OTA fails atten_900 by 5 dB or more at every corner. Halving g4a or g4d, which feed the internal node of the L4 gyrator, moves the lowest notch down by the square root of the gm ratio (0.685 times). At tt, ff_cold and ff_hot this leaves atten_900 at 37.6 dB to 40.2 dB, 24.8 dB to 27.4 dB below the 65 dB limit. At ss_cold and ss_hot both pass atten_900 (67.3 dB to 71.1 dB). There the calibration of the filter with g4a halved stops at code 17, where atten_615 is 30.7 dB and 30.6 dB, so the faulted filter is plainly broken and fails atten_615 while it passes atten_900. The faulted g4a fails atten_615 at every corner, with 6.51 dB or more against the 0.5 dB limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - cal_tone (dB)
     - atten_615 (dB)
     - atten_900 (dB)
   * - tt
     - 23
     - 4.86
     - 7.40
     - 40.17
   * - ss_cold
     - 17
     - 4.31
     - 30.74
     - 67.59
   * - ss_hot
     - 17
     - 4.17
     - 30.64
     - 67.33
   * - ff_cold
     - 12
     - 4.94
     - 6.93
     - 39.45
   * - ff_hot
     - 13
     - 3.98
     - 6.51
     - 38.65

g4a stays the planted fault. The ``halved_resonator`` entry of ``signoff/filter.toml`` must fail ``spec:atten_900``, which fails when any corner fails, and the halved g4a fails it at three corners.

The outcome at the slow corners hangs on the exact ratio. With g4a's gm ratio swept and its output figures held (run s2-study), every corner fails atten_900 by 5 dB or more at a ratio of 0.42 and from 0.48 to 0.52, the top of the sweep (at 0.50 the slow corners calibrate to code 30 with 47.4 dB). From 0.43 to 0.47 the slow corners pass, and the hand OTA's 0.469 falls inside that window. The plan's every-corner criterion is therefore met at ratios of 0.48 to 0.52 and not at the hand OTA's ratio. An OTA with even finger counts on every scaled device (the plan's table-sized OTA) would halve to a ratio in that range and meet it.

Temperature drift
-----------------

The bias current is a fixed mix of iptat and iconst, and the study takes the PTAT fraction that keeps gm flattest at tt from -30 C to 85 C, with the code held (run s2-study, on the tables of run s1-tables). The 3 dB frequency is 634.8 kHz with the tone at 4.5 dB.

.. list-table::
   :header-rows: 1

   * - Input pair
     - Best PTAT fraction
     - Worst gm error
     - Drift of the 3 dB frequency
   * - 8 fingers (the OTA)
     - 0.814
     - -1.15% at -30 C
     - 7.31 kHz
   * - 16 fingers
     - 0.859
     - -1.03% at -30 C
     - 6.53 kHz
   * - 32 fingers
     - 0.897
     - -0.92% at 85 C
     - 5.85 kHz

gm falls at both ends, as the plan expected. A lower inversion level helps, but even four times the pair width stays above the 5 kHz stretch limit. A curvature term was not tried. About 2.4 kHz of the drift comes from the MB0:MT mirror, whose ratio bends with temperature because MB0 is a diode and MT stands on the 0.15 V tail drop. With the tail taken as an exact copy of ibias the best mix (0.825) gives 4.93 kHz for 8 fingers (run s2-study), under the limit but with no mirror that could be built. Matching the drain voltages of MB0 and MT was not studied.

On the filter's schematic, with its bias cell, the drift bench measures 10.80 kHz at tt, 13.81 kHz at the ss corners and 12.17 kHz at the ff corners (Channel filter guide, Drift bench). The ladder with the ideal DAC and mix of ``spec/dac.tsv`` and the OTA benches' reference stand-ins drifts by 7.39 kHz at tt, which agrees with the 7.31 kHz above, and the bias cell's current and references add the rest.

Dynamic range
-------------

The input-referred noise of the OTA at tt and the nominal bias is 25.6 nV/sqrt(Hz) at 600 kHz and 32.0 nV/sqrt(Hz) at 10 kHz, a flicker corner of 5.6 kHz (run s1-ota). Each OTA's noise is put in as a current at its output node, and the output noise is integrated from 1 kHz to 615 kHz at the calibrated code (13). It is 51.5 uV rms (run s2-study). The OTA compresses by 1 dB at 61.1 mV peak at tt (run s1-ota), and at 200 kHz the largest OTA input is the internal node of the L2 gyrator, 1.44 times the output. The output at compression is therefore 30.0 mV rms, and the dynamic range 55.3 dB, short of the 60 dB stretch limit. The noise agrees with the plan's hand estimate of 51 uV. Raising the range by 4.7 dB would need three times the capacitance and the current, which the 0.5 mA supply budget does not allow, or a linearised input stage.

Predicted rows
--------------

Predicted rows of the chosen prototype, at the calibrated code with the measured OTA, and in brackets the worst of 100 mismatch samples (run s2-study, also in ``spec/prototype.tsv``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (codes above)
     - atten_615 (dB, at most 0.5)
     - atten_900 (dB, at least 65)
     - cal_tone (dB, 3 to 6)
   * - tt
     - 13 (18)
     - -0.519 (-0.396)
     - 86.89 (80.93)
     - 4.71 (3.23 to 5.45)
   * - ss_cold
     - 26 (5)
     - -0.487 (-0.359)
     - 85.44 (79.34)
     - 5.32 (3.24 to 5.72)
   * - ss_hot
     - 26 (5)
     - -0.492 (-0.388)
     - 85.81 (81.23)
     - 5.22 (3.38 to 5.70)
   * - ff_cold
     - 1 (30)
     - -0.417 (-0.233)
     - 85.05 (78.84)
     - 4.72 (3.44 to 5.64)
   * - ff_hot
     - 1 (30)
     - -0.546 (-0.405)
     - 83.06 (79.23)
     - 5.07 (3.36 to 5.73)

The least margins are 0.23 dB on the calibration tone (tt), 0.73 dB on atten_615 (ff_cold, 0.5 dB less -0.233 dB) and 13.8 dB on atten_900 (ff_cold). The slowest corners keep 5 codes above their calibrated code against the 3 the design holds.

Rows measured on the ladder's schematic
---------------------------------------

The tune bench runs the calibration search on the transistor-level ladder (gm-C ladder guide, Tune bench). The ladder is not drawn yet, so it runs on the schematic, with testbench sources in place of the bias cell. Every binding row holds there at every corner and over 10 mismatch samples at each corner (run t1 of the gm-C ladder guide). Beside the prediction of the study above, at the code both calibrate to:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, study and ladder
     - atten_615 (dB), study / ladder
     - atten_900 (dB), study / ladder
     - cal_tone (dB), study / ladder
   * - tt
     - 13 / 13
     - -0.519 / -0.220 (-0.396 / 0.087)
     - 86.89 / 93.39 (80.93 / 79.89)
     - 4.71 / 4.04 (3.23 to 5.45 / 3.49 to 5.65)
   * - ss_cold
     - 26 / 26
     - -0.487 / -0.220 (-0.359 / 0.093)
     - 85.44 / 93.18 (79.34 / 78.32)
     - 5.32 / 4.00 (3.24 to 5.72 / 3.44 to 5.56)
   * - ss_hot
     - 26 / 26
     - -0.492 / -0.253 (-0.388 / -0.018)
     - 85.81 / 95.72 (81.23 / 82.82)
     - 5.22 / 3.46 (3.38 to 5.70 / 3.50 to 5.69)
   * - ff_cold
     - 1 / 1
     - -0.417 / -0.121 (-0.233 / 0.092)
     - 85.05 / 86.01 (78.84 / 81.20)
     - 4.72 / 4.64 (3.44 to 5.64 / 3.77 to 5.75)
   * - ff_hot
     - 1 / 1
     - -0.546 / -0.143 (-0.405 / 0.045)
     - 83.06 / 83.72 (79.23 / 80.09)
     - 5.07 / 5.05 (3.36 to 5.73 / 3.33 to 5.74)

In brackets are the worst of the study's 100 samples and of the ladder's 10. The least margins on the ladder are 0.25 dB on the calibration tone (ff_cold, sample 10), 0.41 dB on atten_615 (ss_cold, sample 8) and 13.3 dB on atten_900 (ss_cold, sample 8). The samples move the calibrated code by one code at most, and the slowest corners keep at least 4 codes above it.

Why the ladder differs from the study
-------------------------------------

atten_615 differs from the prediction by more than 0.1 dB at every corner, cal_tone at tt, ss_cold and ss_hot, and atten_900 by more than 3 dB at tt, ss_cold and ss_hot. ``tclsh study/chanfilt/ladder_gap.tcl`` finds out why (run g1). At each corner's calibrated code and at code 31 it sweeps the ladder once with the schematic OTA and once with the extracted one. Two more OTAs stand beside the ladder on the same bias current, one with its inputs driven and one with its outputs driven, so that each sweep also gives the four differential admittances of a lone OTA. A nodal model of the mapped ladder then takes one assumption at a time from the study's to the bench's. It ends within 0.015 dB of the ladder in cal_tone, 0.003 dB in atten_615 and 0.09 dB in atten_900 at every corner (cause G below), so the steps account for the whole difference.

.. list-table::
   :header-rows: 1

   * - Cause
     - cal_tone (dB)
     - atten_615 (dB)
     - Notch (kHz)
   * - A. The study scales the OTA and load capacitance that the map took off with the MIM corner, although it does not follow it.
     - -0.57 (ss), +0.66 to +0.68 (ff)
     - -0.05 to +0.13
     - +1.7 (ss), -2.1 (ff)
   * - B. The study takes gm from the device tables. At 640 kHz the OTA gives 0.08% more (ss_hot) to 0.23% less (ff_hot).
     - -0.17 to +0.52
     - -0.01 to +0.15
     - -2.0 to +0.7
   * - C. The study leaves out the OTA's input conductance (about 3e-4 of gm at 640 kHz), which damps every node, and the move of its input capacitance over the corners.
     - -0.03 to +0.13
     - +0.06 to +0.15
     - -0.2 to +0.2
   * - D. The study's other OTA terms (phase of gm, output admittance, reverse admittance). ff_cold calibrates at 0.70 of the nominal current, below the OTA bench's low end, whose figures the study holds.
     - -0.09 to 0
     - -0.10 to +0.02
     - 0 to +0.2
   * - E. The schematic OTA has 33 fF less output and 12.5 fF less input capacitance than the extracted OTA whose capacitance the map took off, so each node holds 0.34% to 0.99% too little.
     - -1.21 to -1.59
     - -0.03 to -0.34
     - +4.0 to +5.1
   * - F. The schematic OTA has about half the excess phase of the extracted one (phase of gm -0.08 deg against -0.15 deg at 640 kHz), so the edge poles have less Q and the ripple peak before the edge is lower.
     - +0.26 to +0.44
     - +0.25 to +0.36
     - -1.4 to -1.9

The ranges run over the five corners. The first notch lies 0.5 kHz to 8 kHz from 900 kHz, where atten_900 changes by about 4 dB for each kHz the notch moves, so its causes are given as notch shifts. They add up to the ladder's shift (-0.4 kHz to +5.3 kHz) to within 0.07 kHz, and the rest of the change in atten_900 is the notch's depth, which F sets. Taken in the reverse order the steps change by at most 0.07 dB in cal_tone and 0.12 dB in atten_615.

E and F are the largest causes, and both come from the bench running the schematic OTA. They go once the ladder is drawn and extracted with its OTAs. With the extracted OTA in the ladder, run g1 gives cal_tone 4.40 dB to 6.22 dB, atten_615 -0.47 dB to -0.17 dB and atten_900 80.99 dB to 89.02 dB at the calibrated codes, without mismatch. Those differ from the study by A to D alone. At ff_hot the code the study chose would then put the tone 6.22 dB down, outside the window, so the search would move one code. A to D are errors of the study's model. A is the largest of them and is corrected by scaling only the drawn MIM capacitance with the corner. The study is not re-run with these corrections yet, because the chosen prototype, the map and every figure above would move with it (``open:study_model`` in ``signoff/pending``).

Over the mismatch samples, atten_615 follows the calibration figure. Least squares over each corner's 10 samples give 0.08 dB to 0.145 dB of atten_615 for each dB of calibration figure, with 0.04 dB to 0.07 dB about the line (run t1). The worst sample at each corner is therefore the one calibrated highest in the window. Because the ladder's nominal figure sits 0.67 dB to 1.76 dB lower in the window than the study's at tt and the slow corners (cause E), its samples rise further before the next code, and they start from a higher atten_615 (cause F). For these two reasons the worst atten_615 over the samples is 0.33 dB to 0.48 dB above the study's. The spread of the calibration figure over the samples, 2.0 dB to 2.4 dB, is close to the study's (2.2 dB to 2.5 dB), because the step between codes sets it rather than the mismatch.

Unmet and open
--------------

- The rows are met on the ladder's schematic with testbench bias sources (run t1) and on the filter's schematic with its bias cell (run c1 of the Channel filter guide). They must still be met on the extracted filter, and every row stays in ``signoff/pending`` until they are.
- The study's model has four known errors (causes A to D above). Its predictions are not re-run with them corrected.
- The reference mix moves the bias current from 0.66 times nominal (ss_cold, code 0) to 1.43 times nominal (ff_hot, code 31), outside the 0.8 to 1.22 that the OTA benches cover. The study holds the OTA's figures at the bench extremes beyond that range, so the lag at the lowest current is not measured. The OTA rows must be taken over the real range, or the nominal current moved, when the bias cell is built.
- The fastest corners calibrate at code 1 on the ladder with testbench bias, so one code is the whole reserve at that end. On the filter with its bias cell ff_hot calibrates at code 0 and ss_cold at code 28 (Channel filter guide, Rows on the filter's schematic).
- The thermometer DAC meets its limits with 0.047% of step and 0.012 of range to spare before its own mismatch. Over 30 samples it holds them only while each cell's current sigma is 0.90% or less with the offset drawn alike, or 1.24% with the offset exact.
- The distribution mirror may add at most 1.25% of current sigma to each OTA unit before a case keeps less than half of its atten_900 margin (ss_hot, low end). The bias cell must be built to that figure.
- At the measured gm ratio of 0.469 the study has the halved g4a fail atten_900 at tt, ff_cold and ff_hot only, and pass it at ss_cold and ss_hot while it fails atten_615 by about 30 dB. On the ladder's schematic the patched g4a fails atten_900 at every corner, by 5.4 dB at ss_cold (59.6 dB) and 9.2 dB at ss_hot (55.8 dB), and signoff catches the fault (runs f1 and f2 of the gm-C ladder guide). There the study's figures (67.59 dB and 67.33 dB) are 8.0 dB and 11.5 dB higher, and the ladder calibrates at codes 20 and 22 against the study's 17. The cause was not traced further.
- Temperature drift is 7.31 kHz against the 5 kHz stretch limit (10.80 kHz to 13.81 kHz measured on the filter), and dynamic range 55.3 dB against 60 dB. Both stay printed as unmet.
- The calibration search checks the fall of the curve only on the codes it visits and next to its result, so a nearer code on a rise elsewhere on the curve is not seen. The case is kept as a listed miss (tune-non-monotonic-far).
