Channel filter
==============

The filter cell ``chanfilt`` joins the gm-C ladder to the bias and DAC cell. The bias cell takes the receiver's two reference currents (iptat and iconst, both flowing into their pins) and the 5-bit code, and it gives every OTA unit of the ladder its own bias current and the shared references vcm, vrefn and vrefp. The filter's own ports are the supplies, the differential input and output, vcm for the driving stage, the two reference currents and ``code[4:0]``.

The tune, drift, common-mode loop and start-up benches run on the filter's schematic, driven as the receiver drives it. No bias source of the testbench is left inside the filter. This guide covers these benches, the rows they measure, how those differ from the ladder's rows with testbench bias, and the planted fault on the filter.

Runs
----

Every figure below comes from one of these runs.

.. list-table::
   :header-rows: 1

   * - Run
     - What it does
   * - c1
     - ``signoff sim signoff/chanfilt.toml tune --schematic --samples 10 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out build/c1`` on commit ab8ae9d: the tune bench on the filter's schematic at the five corners and at 10 mismatch samples at each.
   * - d1
     - ``signoff sim signoff/chanfilt.toml drift --schematic --corner tt --samples 0 -j 1 --out build/d1`` on commit 8695559.
   * - d2
     - The same at the five corners (``--corner tt,ss_cold,ss_hot,ff_cold,ff_hot``, ``--out build/d2``).
   * - f3
     - ``signoff sim signoff/chanfilt.toml tune --schematic --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 1`` in a copy of the tree at commit 8695559 with ``tests/faults/halved_resonator.patch`` applied and built by its ``[[fault]]`` entry's build line.
   * - f4
     - ``signoff run signoff/chanfilt.toml --only faults -j 1 --out build/f4`` on the same commit: the planted fault as signoff plants it, at the 10 samples of the atten_900 row.
   * - g2
     - ``tclsh study/chanfilt/bias_gap.tcl --runs build/c1 --samples ff_cold,tt --drift build/d2 --jobs 1`` with the script of commit 3542452: the split of the filter's rows and drift into the causes below, from the decks of runs c1 and d2.
   * - s1
     - ``signoff run signoff/chanfilt.toml`` on commit 40aaccf, eight runs at a time: the whole sign-off on the bias cell as it now stands (the DAC's common drain cascoded on the reference gate), with every row of the filter on its schematic. It took 34 minutes.
   * - s2-klu
     - ``signoff run signoff/chanfilt.toml`` on the tree of commit 8906ef0, but with ``.option klu`` in the DAC deck: the whole sign-off after the benches were made faster (Run time). It took 13 minutes.
   * - ci2
     - ``bash .ci/run`` with an empty HOME on a fresh clone of commit 8906ef0: tables, own tests and the whole sign-off. It took 20 minutes and ended SIGNOFF OPEN. Every row item on the schematic reads as in run s1, but for ota_start_settle, which moved from 1.00342 mV to 1.00327 mV.
   * - ci3
     - The same on commit 90428a0, with the run log check of every post script: 17 minutes (tables 138 s, own tests 82 s, sign-off 785 s), SIGNOFF OPEN, the same row items as run ci2.

   * - p1
     - ``signoff sim signoff/chanfilt.toml ota_loops``, then ``cmloop``, then ``startup``, each at the five corners, on commit 1a677e9, where the map drew no grounded capacitance and MSC had one finger.
   * - st-step
     - The startup deck at tt and code 31 with the step limit at 5 ns against 50 ns, on the filter with ideal capacitors of 1 pF per unit and side to ground in place of the MIM.
   * - s3
     - ``signoff run signoff/chanfilt.toml`` on the tree of commit 3f386e0, eight runs at a time: the whole sign-off with the grounded capacitance and five MSC fingers. It took 21.6 minutes (spec 1119 s, 145 CPU minutes).

Runs t1 (the ladder with testbench bias) and g1 are described in the gm-C ladder guide and the Filter study.

Tune bench
----------

The tune bench (``benches/tune.sp``) calibrates the filter as the receiver does and reads the binding rows at the code it finds. You run it on the schematic with:

.. code-block:: sh

   signoff sim signoff/chanfilt.toml tune --schematic --corner tt [--samples 10] -j 2

The testbench feeds the filter as follows:

.. list-table::
   :header-rows: 1

   * - Port
     - Testbench source
   * - vdd
     - the corner's supply
   * - iptat
     - ideal current into the pin, iptat_ua x (T + 273.15)/300.15 at the simulation temperature, iptat_ua being the corner's value at 27 C
   * - iconst
     - ideal current of the corner's iconst_ua into the pin
   * - code[4:0]
     - B sources at 0 V or the corner's vdd, the binary digits of the voltage on ``vcode``, which the control loop sets to the code
   * - inp, inn
     - 0.5 V and -0.5 V of AC about the filter's own vcm output
   * - outp, outn
     - 1 pF to ground on each side

Each code is one AC sweep from 10 kHz to 900 kHz in 5 kHz steps, which holds 10 kHz, 615 kHz, 640 kHz and 900 kHz exactly. The calibration figure of a code is the 640 kHz gain at code 31 over the 640 kHz gain at that code. The control loop bisects the figure for the code nearest 4.5 dB, takes the wider code on a tie, and then reads both neighbours of the result. The figure must fall at every step over the codes read, in code order. A rise that ends under 1 dB (ripple of the passband under the tone) or starts above 40 dB (notches of the stopband) is not counted. If the figure rises anywhere else, the loop reads all 32 codes and takes the nearest of them. A bisection reads 6 to 8 codes (3 when code 0 is the result). The loop is kept in ``benches/tune_search.sp``, which the tune and drift decks include inside their control blocks, so that both calibrate alike.

The deck writes the gains of every code it reads to ``tune.txt``, then the code it chose and the filter's vcm and supply current at that code. Its post script, ``benches/tune_post.tcl``, runs the search of ``lib/tune.tcl`` again on those gains. The run fails if the search needs a code that the deck did not read, if the deck read a code that the search does not, or if the two choose different codes. The printed figures come from the post script:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``cal_code``
     - the code found
   * - ``cal_atten_db``
     - its calibration figure (row cal_tone)
   * - ``atten_615_db``, ``atten_900_db``
     - the attenuation at 615 kHz and 900 kHz relative to 10 kHz at that code (rows atten_615 and atten_900)
   * - ``ref_headroom_codes``
     - the codes above it (row ref_headroom)
   * - ``ref_floor_codes``
     - the codes below it (row ref_floor)
   * - ``cal_full_search``
     - 1 when all 32 codes were read
   * - ``codes_run``
     - the codes read
   * - ``vcm_v``, ``idd_ua``
     - the filter's vcm output and its supply current at the code found
   * - ``below_*``, ``above_*``
     - code, calibration figure and both attenuations of a neighbour whose figure lies from 3 dB to 6 dB, printed only for such a neighbour
   * - ``window_codes``, ``window_atten_615_db``, ``window_atten_900_db``
     - how many of the code found and its neighbours lie in the window, and the worst attenuation over the code found and the neighbours in the window, which a search that took any code in the window could meet

The bench does not print the bias current of an OTA unit. The ibias lines run between the bias cell and the ladder inside the filter, so the testbench has no element in series with them, and their current can only be read from a device's operating point. Device names change in an extracted netlist, so such a figure would break once the filter is drawn. The supply current is printed instead, and study script ``bias_gap.tcl`` reads the unit currents on the schematic (see below).

The tests in ``tests/tune_bench.test`` check the post script against a hand-checked run (the filter at tt from run c1) and against runs written by hand just inside and just past the window, the fall limits, the headroom (codes 28 and 29) and the floor (codes 2 and 1), and they check that each garbled, short or inconsistent run fails. They also run the deck's own control loop in ngspice on a stand-in filter (``tests/filter_standin.tcl``), a single pole whose frequency the code pins set, so that every code's calibration figure is known. The stand-in reads the code as the sum of the pins over its supply, so a pin off its CMOS level moves the pole. There the deck must take the same code as the search, whichever code of its bracket is nearer, search all 32 codes when a visited code rises just past the 1 dB floor or from just under the 40 dB ceiling, and read each of the 32 codes at its own figure. One run at ss_cold's supply, temperature and reference currents checks that the pins follow the 1.14 V supply and that vcm shows both reference currents, the PTAT one at its -30 C value.

Rows on the filter's schematic
------------------------------

The filter has no layout yet, so ``signoff/filter.toml`` gives it ``layout = ""`` and every row of the tune bench is held to the schematic as the item ROW/schematic. The rows stay in ``signoff/pending`` until the filter is extracted. Beside the locked rows, the project's own rows judge the binding figures at the five corners without mismatch and over 10 samples at ss_cold and ff_cold, the codes above the result at every corner (ref_headroom, at least 3) and the codes below it at ff_cold and ff_hot over 10 samples each (ref_floor, at least 2).

Run c1 beside run t1 of the ladder with testbench bias:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, ladder / filter
     - cal_tone (dB), ladder / filter
     - atten_615 (dB), ladder / filter
     - atten_900 (dB), ladder / filter
     - Codes above and below, filter
   * - tt
     - 13 / 14 (13 to 15)
     - 4.04 / 3.69 (3.49 to 5.65 / 3.29 to 5.57)
     - -0.220 / -0.250 (0.087 / 0.032)
     - 93.39 / 96.23 (79.89 / 81.06)
     - 17 above (16 to 18), 14 below
   * - ss_cold
     - 26 / 28 (27 to 29)
     - 4.00 / 3.69 (3.44 to 5.56 / 3.30 to 5.66)
     - -0.220 / -0.236 (0.093 / 0.083)
     - 93.18 / 96.40 (78.32 / 79.77)
     - 3 above (2 to 4)
   * - ss_hot
     - 26 / 26 (25 to 27)
     - 3.46 / 3.82 (3.50 to 5.69 / 3.44 to 5.69)
     - -0.253 / -0.242 (-0.018 / 0.038)
     - 95.72 / 94.38 (82.82 / 81.35)
     - 5 above (4 to 6)
   * - ff_cold
     - 1 / 2 (2 to 3)
     - 4.64 / 5.08 (3.77 to 5.75 / 3.38 to 5.71)
     - -0.121 / -0.089 (0.092 / 0.103)
     - 86.01 / 83.91 (81.20 / 80.03)
     - 2 below (2 to 3)
   * - ff_hot
     - 1 / 0 (0 to 1)
     - 5.05 / 5.19 (3.33 to 5.74 / 3.25 to 5.72)
     - -0.143 / -0.159 (0.045 / -0.041)
     - 83.72 / 83.07 (80.09 / 80.31)
     - 0 below (0 to 1)

In brackets are the codes of the filter's samples, and the range or the worst of the ladder's and the filter's 10 samples at that corner. No run needed the full search.

The three binding rows hold at every corner and sample. The least margins are 0.25 dB on the calibration tone (ff_hot, sample 4), 0.40 dB on atten_615 (ff_cold, sample 9) and 14.8 dB on atten_900 (ss_cold, sample 9). The code range is no longer centred. ss_cold calibrates at code 28, with 3 codes above it and 2 in one sample, and ff_hot at code 0, so the ref_floor row fails there with no code below the result. A ff_hot filter about one code step (1.3% of gm) faster than the nominal would read under 3 dB at code 0, and cal_tone would fail with no code left.

Rows in the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~

Runs c1, d1, d2, f3 and g2 were made on the bias cell of commit 0df42ee. The cell then changed in one place: the cascode of the DAC's common drain now takes its gate from the reference gate instead of a native diode above it, which moves the unit current by -0.4% to +0.3% over the corners (Bias and DAC cell guide). Run s3 judges every row on the present filter, with the grounded capacitance of the map and five MSC fingers in every OTA. Its corner figures are within 0.01 dB of run s1's in cal_tone and atten_615 and within 0.04 dB in atten_900, at the same codes. The samples moved further, because the kit draws mismatch in the order of the instances and the ladder now holds the grounded capacitors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - cal_tone (dB)
     - atten_615 (dB)
     - atten_900 (dB)
     - Codes above, below
   * - tt
     - 14
     - 3.94 (3.34 to 5.71)
     - -0.239 (0.009)
     - 94.38 (82.43)
     - 17, 14
   * - ss_cold
     - 27
     - 5.58
     - -0.050
     - 83.55
     - 4, 27
   * - ss_hot
     - 26
     - 3.76
     - -0.245
     - 95.00
     - 5, 26
   * - ff_cold
     - 3
     - 3.37
     - -0.271
     - 95.67
     - 28, 3
   * - ff_hot
     - 0
     - 5.29
     - -0.139
     - 82.74
     - 31, 0

In brackets are the range or the worst of the 10 samples at tt. Over the 10 samples at each of ss_cold and ff_cold the worst atten_615 is 0.213 dB, the worst atten_900 78.15 dB, and cal_tone runs from 3.24 dB to 5.69 dB. Every binding row holds. ref_headroom keeps 4 codes at ss_cold, and ref_floor fails at ff_hot, which calibrates at code 0, and in all 10 of its samples there. The filter draws 0.372 mA at tt and code 15 against the 0.5 mA budget (bench ``supply``).

Why the filter differs from the ladder
--------------------------------------

cal_tone differs from run t1 by more than 0.1 dB at every corner. atten_615 differs by 0.03 dB at most at the calibrated code and by 0.09 dB at most in the worst sample. Study script ``study/chanfilt/bias_gap.tcl`` finds out why (run g2). At each corner's codes of runs t1 and c1 and at code 31 it runs the filter with the bias cell and the ladder joined through ammeters, which reads the cell's 16 unit currents and its references and gives the same gains as run c1 to 1e-6 dB. It then runs the ladder alone with sources on its bias pins, switched one step at a time from the testbench bias of run t1 to the cell's values. The first step reproduces run t1 to the last printed digit at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit current against the ideal DAC
     - vcm (V), cell / stand-in
     - vrefn (V), cell / stand-in
     - vrefp (V), cell / stand-in
   * - tt
     - -0.22%
     - 0.599 / 0.616
     - 0.441 / 0.440
     - 0.855 / 0.900
   * - ss_cold
     - -1.36%
     - 0.663 / 0.687
     - 0.426 / 0.440
     - 0.811 / 0.840
   * - ss_hot
     - -0.85%
     - 0.619 / 0.610
     - 0.445 / 0.440
     - 0.805 / 0.840
   * - ff_cold
     - +0.23%
     - 0.589 / 0.628
     - 0.439 / 0.440
     - 0.906 / 0.960
   * - ff_hot
     - +1.78%
     - 0.539 / 0.546
     - 0.458 / 0.440
     - 0.906 / 0.960

The figures are at the ladder's code of run t1 at each corner. Without mismatch the 16 unit currents are equal to 0.001%. The stand-in vrefp sits 0.30 V under vdd and the cell's 0.33 V to 0.35 V under it, and the stand-in vcm is the replica of the OTA benches fed half the code's tail current.

The calibration figure at the ladder's code moves by the following, each step taken alone from the testbench bias:

.. list-table::
   :header-rows: 1

   * - Corner (code)
     - Testbench bias (dB)
     - Cell current
     - Cell vcm
     - Cell vrefn
     - Cell vrefp
     - All three references
     - Cell, current and references (dB)
   * - tt (13)
     - 4.04
     - +0.41
     - +1.74
     - 0.00
     - +0.01
     - +1.74
     - 6.21
   * - ss_cold (26)
     - 4.00
     - +2.79
     - +2.07
     - +0.01
     - +0.05
     - +2.11
     - 8.82
   * - ss_hot (26)
     - 3.46
     - +1.69
     - -1.15
     - 0.00
     - 0.00
     - -1.14
     - 3.82
   * - ff_cold (1)
     - 4.64
     - -0.44
     - +3.52
     - +0.01
     - +0.01
     - +3.53
     - 7.72
   * - ff_hot (1)
     - 5.05
     - -3.23
     - +0.85
     - +0.07
     - -0.02
     - +0.93
     - 2.66

The current and the references, each taken alone, add up to the whole within 0.18 dB (ss_hot). vrefn and vrefp move the figure by 0.07 dB at most, and vcm carries the whole effect of the references. vcm sets the OTA's input common mode and with it the drain voltage of the tail device MT, which stands on only about 0.15 V, so the move is consistent with a lower vcm giving less tail current from the same ibias. It comes to 0.09 dB to 0.13 dB of figure for each mV of vcm. The OTA's tail current was not read, so this is not shown directly.

The change of the calibration figure at a fixed code is close to 2 dB for each 1% of unit current, against a code step of 1.3% of current and 2.1 dB to 2.7 dB of figure near the window. The current and the references together move the curve by more than half a step at every corner but ss_hot, so the search takes the next code. The printed calibration figure is then that of the new code, and its difference from run t1 is the shift of the curve less one code step. At ss_hot the shifts from the current (+1.69 dB) and from the references (-1.14 dB) nearly cancel, and the code stays at 26 with a figure 0.36 dB higher. At the code each run chose, atten_615 lies from -0.25 dB to -0.09 dB on the filter, within 0.03 dB of run t1, because the chosen code puts the tone at a similar place in the window.

Over the samples the ends of the calibration figure's range differ from run t1 by more than 0.1 dB at tt (lowest 3.29 dB against 3.49 dB), ss_cold (3.30 dB against 3.44 dB, highest 5.66 dB against 5.56 dB) and ff_cold (3.38 dB against 3.77 dB). A sample's figure lies wherever its total gm puts the curve within one code step, so the lowest and highest of 10 samples are random points near the two ends of a step of 2.1 dB to 2.7 dB. For a figure spread evenly over a step of 2.4 dB, the lowest of 10 draws has a standard deviation of 0.2 dB, so these differences are within one to two standard deviations. The two runs' samples need not draw the same mismatch for the OTAs either, because their netlists hold different devices (the testbench's vcm replica is gone and the bias cell's 346 devices are added), and the cell adds its own mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean unit current of a sample against the ideal DAC
     - Spread over the 16 units of a sample
   * - tt
     - -0.82% to +1.38%, standard deviation 0.67%
     - 0.25% to 0.40%
   * - ff_cold
     - -0.47% to +2.11%, standard deviation 0.78%
     - 0.31% to 0.48%

These are the 10 samples of run c1 at each corner, read with the ammeters of run g2, which draws the same mismatch (vcm agrees with run c1 to 1e-6 V in every sample). The spread over the units is their standard deviation. In run t1 every OTA of a sample took the same ideal current. The cell's common term of about 0.7% is half a code step, and it spreads the samples' codes over three codes at tt and ss_cold (13 to 15 and 27 to 29), where run t1 kept them within one or two.

Drift bench
-----------

The drift bench (``benches/drift.sp``) feeds the filter as the tune bench does. It sets the temperature to 27 C, whatever the corner's own, and includes the tune bench's search to find the calibration code there. It then holds that code and sweeps the filter from 10 kHz to 900 kHz in 1 kHz steps at -30 C, 27 C and 85 C (``set temp`` in the control block), with the PTAT current following each temperature. Each sweep is written to ``drift_T.txt``, and the post script ``benches/drift_post.tcl`` finds the 3 dB frequency of each, the first point where the gain falls 3 dB under its 10 kHz value, interpolated linearly between the two sweep points around it. The post script also replays the calibration of ``tune.txt`` as the tune bench does, so a deck that chose another code fails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``drift_khz``
     - the largest move of the 3 dB frequency from its 27 C value, at -30 C or 85 C (row temp_drift, at most 5 kHz, a stretch row)
   * - ``f3_m30_khz``, ``f3_27_khz``, ``f3_85_khz``
     - the 3 dB frequency at each temperature
   * - ``cal_code``
     - the code found at 27 C and held

Because the bench sets its own temperatures, the two ss corners give the same run, and so do the two ff corners. ``tests/drift_bench.test`` checks the post script on a hand-checked run (the filter at tt from run d1) and on sweeps written by hand (a drift just past and just inside 5 kHz, the larger move at the cold end and at the hot end with the temperatures in either order) and checks that a missing, short, garbled, complex or flat sweep and a missing calibration fail. It also runs the deck on the stand-in filter, with the pole following the PTAT current, at ss_cold's corner temperature of -30 C. The deck must calibrate at 27 C and find each 3 dB point within 0.01 kHz of the one-pole formula.

Runs d1 and d2 miss the stretch row at every corner:

.. list-table::
   :header-rows: 1

   * - Corners
     - Code
     - f3 at -30 C, 27 C, 85 C (kHz)
     - drift_khz
   * - tt
     - 14
     - 627.11, 637.91, 640.39
     - 10.80
   * - ss_cold, ss_hot
     - 26
     - 622.77, 636.58, 637.41
     - 13.81
   * - ff_cold, ff_hot
     - 1
     - 624.53, 636.69, 639.88
     - 12.17

On the present bias cell, run s1 reads 10.53 kHz at tt (code 14, f3 626.57 kHz, 637.10 kHz and 640.07 kHz), 12.69 kHz at the ss corners (code 26) and 13.74 kHz at the ff corners (code 1).

The Filter study predicts 7.31 kHz at tt at the best fixed reference mix (Filter study, Temperature drift), with gm falling at both ends. Run g2 splits the filter's drift the same way as the rows, at the code each run calibrated to:

.. list-table::
   :header-rows: 1

   * - Corners (code)
     - Testbench bias (kHz)
     - Cell current
     - Cell vcm
     - Cell vrefn
     - Cell vrefp
     - All three references
     - Cell, current and references (kHz)
   * - tt (14)
     - 7.39
     - 8.00
     - 10.09
     - 7.47
     - 7.43
     - 10.21
     - 10.80
   * - ss (26)
     - 8.78
     - 10.64
     - 11.90
     - 8.83
     - 8.86
     - 12.00
     - 13.81
   * - ff (1)
     - 6.99
     - 9.78
     - 8.34
     - 7.19
     - 6.94
     - 8.44
     - 12.17

Each column is the drift with that part of the bias taken from the cell and the rest from the testbench bias of run t1.

With the ideal DAC and mix and the stand-in references the ladder drifts by 7.39 kHz at tt, which agrees with the study's 7.31 kHz. The cell adds 3.4 kHz at tt, 5.0 kHz at the ss corners and 5.2 kHz at the ff corners. On the filter the 3 dB frequency falls further at -30 C and rises at 85 C, where it fell with the testbench bias, and the largest move is at -30 C at every corner. Two parts of the cell do this:

- Its vcm moves less with temperature than the stand-in replica. At tt the stand-in falls by 79 mV from -30 C to 85 C and the cell's vcm by 47 mV, so against the stand-in the cell's vcm is 15 mV lower at -30 C and 18 mV higher at 85 C, both taken from 27 C. With the sensitivity above, that lowers gm at the cold end and raises it at the hot end.
- Its unit current does not follow the ideal mix exactly. Taken from 27 C, it lies 0.11% under the ideal mix at -30 C and 0.58% over it at 85 C at tt, 0.63% under and 0.90% over at the ff corners.

The best fixed mix of the study was chosen for the ideal references. With the cell's own temperature behaviour, another PTAT fraction would give a different drift, which was not studied.

Common-mode loops
-----------------

Every OTA unit holds the common mode of its outputs with its own CMFB loop, so each node carries one loop for every unit whose outputs are on it, four on n1 and two on every other node. The loops of a node close through its common mode, and the bridge capacitors couple the common modes of n1, n3, n5 and the output. The map draws 1.25 pF from each node side to vss for every unit (gm-C ladder guide, Grounded capacitance).

The cmloop bench (``benches/cmloop.tcl``) measures the loop of every node on the filter with its own node loads, with the inputs at vcm through 1 kOhm and 1 pF on each output. It copies the OTA with its CMFB loop opened at the M4A and M4B gates, as the OTA's loop bench does, places a Tian probe in every unit of the ladder, and drives all probes of one node together while the other nodes' loops stay closed. The loop gain is taken from the mean of the node's probes, which is exact for identical units. You run it with:

.. code-block:: sh

   signoff sim signoff/chanfilt.toml cmloop --corner tt

With a node's loops opened, a common-mode path through the inputs of the units on the neighbouring nodes leaves one open-loop pole in the right half plane, between 0.1 Hz and a few hundred hertz on n2 to n6. The loop gain then starts on the negative real axis with a phase of -180 deg, and its rise towards -90 deg is the counterclockwise turn that such a loop needs. The bench sweeps from 0.1 Hz and takes the margins above the frequency where the phase has risen over -135 deg. A low end that falls from -180 deg, or starts below -190 deg or with a gain under 1, fails the bench.

Row node_cm_margin takes the least margin over the seven nodes at code 0 and code 31. In run s3 it is met at every corner, and the least margin is always on n6 at code 31:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (deg)
     - Crossing (MHz)
   * - tt
     - 74.84
     - 2.34
   * - ss_cold
     - 77.21
     - 1.92
   * - ss_hot
     - 76.14
     - 2.02
   * - ff_cold
     - 73.34
     - 2.64
   * - ff_hot
     - 71.87
     - 2.74

The nodes without bridges (n2, n4 and n6) read 71.9 deg to 78.0 deg. The bridged nodes cross lower, at 0.22 MHz to 0.73 MHz on n3 and n5, and read 81.7 deg or more. n1 reads 87.4 deg or more and the output node 80.8 deg or more. The filter's rows run on the schematic of every cell in it, the OTA's included. On the OTA alone the extracted wiring lowers the CM margin by about 5 deg (OTA design guide, CMFB).

Each corner runs 28 AC sweeps, two for each node and code, and every one solves its operating point from nothing. In run s3 the bench took 135 s to 255 s per corner, eight runs at a time.

Start-up bench
--------------

The startup bench (``benches/startup.sp`` with ``benches/startup_post.tcl``) feeds the filter as the tune bench does, with each input at vcm through 1 kOhm and half of a 4 mV differential tone at 200 kHz in series, and 1 pF on each output. Nothing is placed on the inner nodes. At code 0 and code 31 it runs:

.. list-table::
   :header-rows: 1

   * - Run
     - Stimulus
     - Window judged
   * - ramp
     - supply from 0 V to vdd over 10 us, 40 us in all
     - 30 us to 40 us
   * - kick
     - an AC point at 200 kHz for the gain, then 20 us from the operating point with 0.1 pC into vcm at 1 us (10 uA for 10 ns)
     - 15 us to 20 us

Over the window the post takes each node's common mode less vcm, its largest value (cm_error_mv) and its peak to peak (cm_swing_mv), and the 200 kHz fundamental of the output over that of the input, against the AC gain (tone_error_pct). settled is 1 when every run keeps cm_error_mv within 5 mV and cm_swing_mv within 1 mV. The transients are trapezoidal with a 50 ns step limit, which does not damp a growing oscillation. A 5 ns limit gave the same common-mode error to 0.01 uV and the tone error to 0.006% (run st-step).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst in run s3
   * - filter_startup
     - settled
     - 1
     - 1 at every corner
   * - filter_cm_hold
     - cm_error_mv
     - at most 5 mV
     - 0.28 mV (ss_hot, n1, code 0, ramp)
   * - filter_tone
     - tone_error_pct
     - at most 1%
     - 0.17% (ss_cold)

The largest peak to peak of a node's common mode in any window is 0.017 mV (ss_cold). At tt and code 0 the kick lifts vcm by 19.4 mV and the common mode of n1 to n6 by 7.5 mV to 8.0 mV, and each is back within 0.1 mV of its operating point 0.4 us after the kick (run s3). The bench took about 75 s to 100 s per corner in run s3.

Planted fault
-------------

The planted fault (g4a halved, gm-C ladder guide, Planted fault) is rebuilt into the filter by its ``[[fault]]`` entry, whose build line netlists the ladder and the filter again (``make netlist-only SCHEMATICS='ladder chanfilt'``). ``tests/fault.test`` checks that after the patch and that build only g4a is ``ota_half``, in the ladder's netlist and in the filter's.

On the filter's schematic the fault fails atten_900 at four corners (run f3):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (whole filter)
     - atten_900 (dB)
     - atten_615 (dB)
     - cal_tone (dB)
   * - tt
     - 24 (14)
     - 39.68
     - 7.32
     - 4.17
   * - ss_cold
     - 0 (28)
     - 65.85
     - 46.75
     - 0.40
   * - ss_hot
     - 21 (26)
     - 57.82
     - 29.13
     - 4.33
   * - ff_cold
     - 14 (2)
     - 38.68
     - 6.70
     - 4.02
   * - ff_hot
     - 12 (0)
     - 38.54
     - 6.60
     - 4.06

At ss_cold the faulted curve never falls 4.5 dB below code 31 (code 0 reads 0.40 dB), so the search takes code 0. atten_900 passes there by 0.85 dB, while atten_615 and cal_tone fail. ff_cold needed the full search. signoff runs the fault on the atten_900 row with its 10 samples at tt, where it reads 38.99 dB to 40.25 dB (run f4).

Run time
--------

One tune run reads 6 to 8 codes, each an AC run of 179 points with its own operating point. In ngspice's HSPICE-compatible mode, which signoff selects, every operating point, and every point of a DC sweep, starts from nothing, and on this netlist a plain Newton start fails and falls back on gmin stepping. The operating points take most of a run. KLU (``.option klu`` in the tune and drift decks) runs this netlist about a fifth faster than the default solver, and the gains it gives differ by less than 1e-6 dB. Since run s1 the decks also

- go straight to gmin stepping (``.option noopiter``), which saves the hundred or so iterations of the failed plain start at each code;
- keep only the vectors they read (``save``), so that an AC run no longer stores every node of the filter at every frequency;
- read vcm and the supply current from the operating point of the AC run at the chosen code (``.option keepopinfo``), instead of solving it once more;
- and, in the OTA benches, set the code on a source with ``alter`` instead of a parameter of the bias cell, which needed a re-parse of the circuit at each code.

Every row figure of run ci2 equals that of run s1 but ota_start_settle, whose transient moved it from 1.00342 mV to 1.00327 mV. Eight runs at a time, a tune run took 60 s on average in run ci2 against 99 s in run s1, a drift run 89 s against 141 s, and a DAC run 34 s. The whole of ``.ci/run`` took 20 minutes: tables 154 s, own tests 106 s, sign-off 905 s (spec 811 s, faults 92 s).

The cmloop and startup benches add 28 AC sweeps and four transients at each corner. In run s3 the sign-off took 21.6 minutes (spec 1119 s, 145 CPU minutes), with cmloop at 135 s to 255 s per corner and startup at about 75 s to 100 s, eight runs at a time.

When gmin stepping and source stepping both fail, ngspice takes the end of a short transient from zero as the operating point and only notes it in the log. That point need not be a DC solution. In run s2-klu it happened once, at code 27 of the DAC bench at ss_cold (Bias and DAC cell guide, DAC), and the row failed on a unit current read 8.6% high. Every post script now fails a run whose log shows that note, or a failed source stepping, which always comes before it (``lib/runlog.tcl``). No deck of run ci3 shows either.

Not done yet
------------

The filter is not drawn, so its rows are met only on the schematic, the OTA's included. The bias cell's unit currents and references are read on the schematic only, by study script ``bias_gap.tcl``. The ref_floor row fails at ff_hot and the drift row at every corner. These items stand in ``signoff/pending``.
