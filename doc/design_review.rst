Design review
=============

The channel filter plan went through two design reviews before design work started, a third after the filter study and a fourth after the ladder was measured, and a reading of the plan and the specification added two more cases. This page keeps every finding with the case that fails, how it was fixed, and the test or run that covers it. A covering run is marked *run* with its result, or *to come* where the block it needs is not built yet. Every row that is not met or not built stands in ``signoff/pending`` with its reason.

Severity is *high* where the finding would fail a binding row of the specification or sign-off itself, and *medium* where it fails a stretch row or a budget.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OTA DC gain far below 70 dB
     - With 0.10 V on the input pair and 0.15 V on the pfet source at ss_cold, nlvt gm/gds is 29 and plvt gm/gds 18 (8 to 10 at 85 C). The gain is about 58 dB and the worst atten_615 in the window about 0.75 dB.
     - high
     - Headroom goes to gain (pair VDS at least 0.25 V, pfet source at least 0.30 V) and both cascodes are regulated, with a native nfet pair as the nfet-side booster. Predistortion of the element values recovers only 0.07 dB to 0.1 dB, so it stays a trim.
     - OTA bench rows ``ota_gain_low``, ``ota_gain_high``, ``ota_pair_vds`` and ``ota_psrc_vsd`` at every corner (*run*, met, see below). The filter study runs the ladder with the OTA's measured gm and Yout at every corner and at both code extremes, and every binding row holds on the ideal ladder (*run*, see the Filter study guide, Integrator error).
   * - 2
     - A linear DAC cannot cover the spread
     - Iu x (77 + code) spans 1.40 in current and 1.35 in gm, because gm grows as current to the power 0.89. With the code-31 reference and the MIM edge term, no centring passed both ss and ff.
     - high
     - At least 1.45 in gm, every gm step under 1.3%, and at least 3 codes above the calibrated code at the slowest corner. The segmented DAC first chosen for this was replaced by a thermometer DAC (finding 13).
     - Rows ``dac_gm_range``, ``dac_gm_step``, ``dac_monotonic`` and ``ref_headroom`` (*to come*, pending while the bias and DAC cell is not built). From the tables, the filter study gives a gm range of 1.462 or more and a largest step of 1.253% at every corner, and 5 codes above the calibrated code at ss_cold and ss_hot (*run* s2-study, Filter study, DAC and capacitor spread).
   * - 3
     - Doublet gm mismatch of 1.1% to 3%, not 0.5%
     - The doublet's gm moves about 0.6% per mV of pair offset. With the kit's threshold mismatch at the planned sizes, sigma(gm)/gm is about 1.2%, and 2 of 10 ladder samples failed atten_615.
     - high
     - The input stage is a plain pair in weak inversion, whose gm depends on the pair offset only to second order, so sigma(gm) is set by the tail mirror, which is sized for it.
     - OTA bench row ``ota_gm_sigma`` over 30 fixed-seed mismatch samples (*run*, met, see below). On the ideal ladder, 10 and 100 mismatch samples with the measured sigma(gm) keep every binding row at every corner (*run*, Filter study, Mismatch). The 10-sample filter rows are *to come*.
   * - 4
     - The planted fault was not caught
     - With the notch nearest 900 kHz in the L2 branch and the fault in the L4 gyrator, the faulted copy still passed atten_900 after calibration.
     - high
     - The study fixes the extraction order, halves each of the twelve gyrator OTAs at every corner after calibration, and plants the one that fails atten_900 by at least 5 dB everywhere.
     - The filter study halves each of the twelve OTAs at every corner and names g4a, the first OTA of the L4 gyrator (*run* s2-study, Filter study, Planted fault). At the gm ratio measured on the halved OTA the study has it fail atten_900 at three corners only (finding 12). On the ladder's schematic the patch fails atten_900 at every corner, 38.6 dB to 59.6 dB (*run* f1, gm-C ladder guide, Planted fault), and the ``halved_resonator`` entry on ``spec:atten_900`` is caught (*run* f2).
   * - 5
     - Bridge capacitors counted at half value
     - A capacitor from one side of a node to the same side of another is worth half its value differentially. Mapped at C_k x C_u per side, the notches move to 1197, 1404 and 2328 kHz.
     - high
     - Bridge capacitors are drawn at 2 x C_k x C_u per side, and every per-side parasitic (the 1 pF output load among them) counts as half.
     - ``make design`` runs the mapped ladder's netlist with ideal transconductors beside the passive ladder in ngspice: 0.0026 dB apart where the passive loss is 65 dB or less, and every notch within 0.01% (*run* m2-check, gm-C ladder guide). The own test ``map-ideal-bridge-half`` draws the bridges at C_k C_u on each side as a deliberate test bug, and the check fails by 25 dB.
   * - 6
     - Linear range of plus and minus 106 mV to 128 mV, not 150 mV
     - The doublet is compressed by 1.5 dB to 2.4 dB at plus and minus 150 mV at every corner.
     - medium
     - The swing is restated from measurement, and C_u is set from the chosen stage's measured compression and noise.
     - OTA bench stretch row ``ota_compression`` (*run*, 52.7 mV at worst, see below). The filter study estimates 55.3 dB of dynamic range from the OTA's measured noise and compression (*run*, unmet, Filter study, Dynamic range). The ``dynamic_range`` row is *to come*.
   * - 7
     - CI would take about 140 CPU minutes
     - A 32-code search at 5 corners and 10 samples, compression by transient bisection and the fault rerun add up to about 140 CPU minutes.
     - high
     - The tune bench bisects, compression comes from 2 or 3 short transients, and CI prints a measured time for every stage.
     - The ``stage NAME SECONDS`` lines of ``make test`` (*run*, see below). With the filter benches on the filter's schematic, ``.ci/run`` took 20 minutes on 8 cores, 139 CPU minutes in all (*run* ci2, Channel filter guide, Run time). The common-mode loop and start-up benches raised the sign-off alone to 21.6 minutes and 145 CPU minutes (*run* s3). The drawn filter's extracted runs are *to come*.
   * - 8
     - Temperature drift above 5 kHz with a fixed reference mix
     - The PTAT fraction that equalises gm at -30 C and 85 C leaves gm 1.08% low at both ends, which moves the 3 dB frequency by 6.6 kHz to 6.9 kHz.
     - medium
     - The study predicts drift from the tables and tries a lower inversion level or a curvature term. The stretch row is printed with its best figure while unmet.
     - The filter study predicts 7.31 kHz at the best fixed mix and 5.85 kHz with four times the pair width (*run* s2-study, unmet, Filter study, Temperature drift). The ``temp_drift`` stretch row is *to come* with the filter.
   * - 9
     - Excess phase, not DC gain, sets the band edge
     - With L = 2 um cascodes and booster doublets in the band, arg(gm) at 600 kHz is -1.15 to -1.55 degrees, atten_615 shows 3.5 dB of peaking and the calibration curve is no longer monotonic. A bench of DC gain and booster stability alone passes this OTA.
     - high
     - The OTA's first target is its integrator phase error at 600 kHz, between 0.03 degrees of lead and 0.25 degrees of lag at the lowest and highest bias, with L = 0.5 um cascodes, booster doublets above the band, and a native MOS capacitor from each input to the opposite cascode source, whose lead scales with 1/gm as the lag does. The tune bench will check monotonicity and fall back to a full search.
     - OTA bench rows ``ota_lag_low`` and ``ota_lag_high`` (*run*, met, see below). In the filter study the calibration curve falls at every code between 1 dB and 40 dB at every corner, with the measured OTA and with up to 1 deg of added lag (*run*, Filter study, Integrator error). ``cal_full_search`` of the tune bench is *to come*.
   * - 10
     - The pfet-side booster has no room at ss_cold
     - With its well at vdd the pfet cascode gate must sit near 0.05 V at ss_cold. A booster built like the nfet side stops at 0.33 V, the pfet source is left with 0.08 V and the gain falls to 54 dB.
     - high
     - The pfet-side booster is level-shifted (an nlvt pair with a source follower), and each pfet cascode sits in its own n-well tied to its source.
     - OTA bench rows ``ota_psrc_vsd``, ``ota_pboost``, ``ota_boost_room`` and ``ota_boost_pm_high`` at the highest bias and every corner (*run*, met, see below).
   * - 11
     - The native booster works only as a reference-driven pair at L = 0.9 um
     - As a common-source stage the native device holds the cascode source at its own VGS (0.11 V or less). As a pair at L = 0.5 um its loop gain falls to 10.6 dB at ff_hot, and the load's systematic offset leaves the input pair 0.19 V to 0.22 V.
     - medium
     - The nfet-side booster is a reference-driven native pair at L = 0.9 um with a mirror load.
     - OTA bench rows ``ota_pair_vds`` and ``ota_nboost`` at every corner (*run*, met, see below). The native tables are *to come* with the table step.

Findings after the filter study
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A halved OTA keeps its gm
     - Halving every width of the resonator OTA, MB0 included, leaves its tail current where it was, because each OTA takes its own reference current into MB0. In weak inversion gm follows the current (the pair's gm/ID is 24.4 at 0.101 uA/um and 23.5 at twice that), so the halved g4a keeps 96% of its gm and atten_900 holds. The native followers MPFA and MPFB have no model at half width, and the 15 fingers of MT cannot be halved.
     - high
     - An OTA's width is every device but MB0. Devices are halved by finger count, MT takes 7 of its 15 fingers, MPFA and MPFB stay whole, and the study's fault table uses the gm and output conductance ratios measured on the halved OTA instead of one half.
     - The hand OTA halved by the rule of ``lib/halving.tcl`` gives 0.469 of the whole OTA's gm at every corner, and 0.47 to 0.54 of its output conductance (*run* s2-halved, Filter study, Planted fault). At that ratio g4a and g4d fail atten_900 at tt, ff_cold and ff_hot (37.6 dB to 40.2 dB) but not at ss_cold and ss_hot (67.3 dB to 71.1 dB), where the filter with g4a halved calibrates to code 17 and fails atten_615 by 30 dB instead. The plan's rule of a fault that fails at every corner holds at ratios from 0.48 to 0.52, so g4a stays the planted fault on its three corners (*run* s2-study). The patch ``tests/faults/halved_resonator.patch`` halves g4a by this rule. On the ladder's schematic it fails atten_900 at all five corners, by 5.4 dB at ss_cold and by more elsewhere, and signoff catches it on ``spec:atten_900`` (*runs* f1 and f2, gm-C ladder guide, Planted fault).
   * - 13
     - The segmented DAC fails its step row over mismatch
     - The segmented DAC met the 1.3% step with 0.014% to spare before mismatch. At a coarse transition one mirror ratio is exchanged for another, and with 0.5% unit sigma the 16/13 ratio alone moves that step by about 0.19%, so the worst of 31 steps over 30 samples is near 1.7%.
     - high
     - A thermometer DAC of 31 graded increment cells on an offset, 1.50 in current from 0.8 times nominal, with a static CMOS decoder, so that each step switches one cell.
     - From the tables the gm range is 1.462 to 1.468 and the largest step 1.238% to 1.253% at every corner, and both rows hold over 30 samples while each cell's current sigma is 0.90% or less with the offset drawn alike, or 1.24% with the offset exact (*run* s2-study, Filter study, DAC and capacitor spread). The bias cell's DAC has single-device cells graded from 3.24 um to 4.61 um wide, 20 um long, with a predicted current sigma of 0.73% to 1.08%, and an offset of 70 cells' gate area (Bias and DAC cell guide, Sizing). The dac bench measures the gm of an OTA unit on the cell's output at all 32 codes. With the OTA extracted and the cell on its schematic the largest step is 1.235% to 1.260% and the range 1.461 to 1.470 at the five corners, and over 30 samples at tt and 30 at ff_hot every step rises and the largest is 1.286% (*run* d4, Bias and DAC cell guide, DAC). The rows ``dac_gm_step``, ``dac_gm_range`` and ``dac_monotonic`` and their ``_corners`` rows stay in ``signoff/pending`` until the cell is drawn.
   * - 14
     - The gm mismatch budget does not hold at the cold corners
     - The OTA's sigma(gm)/gm of 0.40% was taken at tt and the nominal code. At ss_cold and ff_cold at code 0 MT runs deeper in weak inversion, which gives about 0.51% from the OTA alone, and pfet distribution outputs held to 0.3% need more gate area than the bias cell's budget. signoff draws mismatch for the locked rows at tt only.
     - high
     - The study takes each corner's own OTA sigma at both code ends and adds a distribution term, and the distribution mirror is sized for the largest term that keeps half of each binding row's margin. Own rows for the binding figures with 10 samples at ss_cold and ff_cold.
     - From MB0:MT in the tables the OTA's own sigma runs from 0.33% (ff_hot, high end) to 0.54% (ss_cold, low end), and 0.42% at tt against 0.40% from the ota_gm bench. A distribution sigma of 1.25% of current keeps half of each binding row's margin at every corner and code end, and atten_900 at ss_hot, low end, sets it (*run* s2-study, Filter study, Mismatch). The bias cell's distribution mirror is sized for 0.6% at the worst corner and code, and the tables give 0.57% at ss_cold, code 0 (Bias and DAC cell guide, Sizing). The own rows ``atten_615_cold``, ``atten_900_cold`` and ``cal_tone_cold`` are met on the filter's schematic with its bias cell, whose own mismatch is drawn in every sample (*run* c1, Channel filter guide), and stay in ``signoff/pending`` until the filter is drawn and extracted.
   * - 15
     - The area plan does not add up
     - Sixteen OTAs of 28,658 um2 are 0.46 mm2. At 10,500 um2 each, with 82,000 um2 of arrays and a bias cell of at least 35,000 um2, the filter comes to about 285,000 um2 before top-level routing, and arrays over the OTA rows need the OTAs wired below metal 2.
     - medium
     - The split is fixed from trial layouts of the OTA from the tables and of the bias cell, with stacked MIM as a lever that halves the array footprint. The area row stays at 0.3 mm2.
     - The map gives 161.86 pF in 188 whole 20 um units and 34 fractions, about 79,700 um2 of MIM before the gaps, 40 pF of it grounded for the common-mode loops (*run* m2-map, gm-C ladder guide). The ``filter_area`` row and the trial layouts are *to come*.
   * - 18
     - The fastest corner has one code in reserve
     - ff_hot calibrates at code 1 (code 1 to 2 over 10 samples) with the tone 5.05 dB down, and the tone moves by 2.1 dB to 2.7 dB per code near the window. A filter 2.3% faster leaves code 0 under 3 dB, and nothing in the rows shows it, because ref_headroom counts only the codes above. The slow corners keep 5 codes above, so the range is not centred.
     - medium
     - The prototype's frequency unit is chosen so that the fastest corner keeps at least 2 codes below its calibrated code and the slowest at least 3 above over every sample, and the tune bench prints the codes below as ``ref_floor_codes``.
     - The tune bench prints ``ref_floor_codes``, and the own row ``ref_floor`` holds it to 2 over 10 samples at ff_cold and ff_hot. On the filter's schematic with its bias cell it fails: ff_hot calibrates at code 0 and ss_cold at code 28, so the range is 28 codes wide and off centre (*run* c1, Channel filter guide). The bias cell's current runs 0.9% under the ideal DAC at ss_cold and 1.7% over it at ff_hot (*run* b1, Bias and DAC cell guide), which the study did not hold in reserve. Re-centring the frequency unit needs the study re-run with the cell's figures (``open:study_model``).

Cases from a reading of the plan and the specification
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 24 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - DAC mismatch can open a gap with no valid code
     - From code 15 to 16 the coarse bits switch, and the current goes from 1.11 x 77 to 1.24 x 70 units, a gm step of 1.0138 against a window of 1.0154. A mirror branch 1.5% high makes the step about 1.0165, so a die whose scale lies between these codes has no code in the window. A DAC bench at corners without mismatch would not see it.
     - high
     - The DAC bench runs on 30 mismatch samples over all 31 steps and every gm step must stay under 1.3%. The thermometer DAC of finding 13 replaces the coarse mirrors, so that each step switches one cell.
     - Row ``dac_gm_step`` over 30 samples at tt and at ff_hot, the corner with the largest step, on every step of the bias cell's DAC: 1.286% at worst against 1.3%, with every step rising (*run* d4, Bias and DAC cell guide, DAC). It stays in ``signoff/pending`` until the cell is drawn.
   * - 17
     - Common-mode stability is checked on one OTA, but each filter node has several loops and little common-mode load
     - Node 1 joins four OTA outputs, each with its own common-mode loop, and its capacitor is connected plus to minus, so it carries no common-mode charge. An OTA bench that loads each side with half of a 12 pF node shows a margin the filter does not have.
     - high
     - The map draws 1.25 pF of MIM from each node side to vss for every OTA output on the node, and the node capacitors give up its differential half (gm-C ladder guide, Grounded capacitance). The bridges load the units on n3 and n5 with up to about 9.5 pF per side, so the OTA's trim capacitor MSC has five fingers (OTA design guide, Trim path). The first filter drew none, and its common mode oscillated at every corner (*run* p1, Channel filter guide).
     - Rows ``node_cm_margin`` (every node at codes 0 and 31), ``filter_startup``, ``filter_cm_hold`` and ``filter_tone`` on the filter's schematic, and the OTA rows ``ota_cm_pm_inner_low`` and ``ota_cm_pm_inner_high`` with an inner node's load (*run* s3, met: 71.9 deg, settled, 0.28 mV, 0.17%, 69.0 deg and 67.3 deg). ``ota_cm_pm_low`` and ``ota_cm_pm_high`` hold with 1 pF per side only. The filter rows stay in ``signoff/pending`` until the filter is drawn.

Results of the covering runs
----------------------------

Since the bias cell was built, the range-dependent OTA rows run on it at code 0 and code 31 of every corner, and signoff holds them to the cell's schematic until it is drawn. Every one of them holds in run s1 (Channel filter guide), and their figures are in the OTA design guide and ``signoff/pending``. The results below are from ``bash .ci/run`` on a fresh clone of commit 48845fb (``make test``, whose last stage is ``signoff run signoff/chanfilt.toml``). Every OTA row is judged on the extracted layout at the five corners of the specification, at 0.8 and 1.22 times the nominal bias where the row says so, and the rows with samples over 30 fixed-seed mismatch samples at tt. The run ended ``SIGNOFF OPEN``, with every open item on the pending list.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
   * - ``ota_lag_low``, ``ota_lag_high``
     - -0.03 deg to 0.25 deg of lag
     - 0.219 deg, 0.150 deg
     - ss_hot
   * - ``ota_gain_low``, ``ota_gain_high``
     - at least 70 dB
     - 78.1 dB, 79.8 dB
     - ff_hot
   * - ``ota_pair_vds``
     - at least 0.25 V
     - 0.257 V
     - ss_cold
   * - ``ota_psrc_vsd``
     - at least 0.30 V
     - 0.3009 V
     - ff_cold
   * - ``ota_nboost``, ``ota_pboost``
     - at least 20 dB
     - 21.4 dB, 29.2 dB
     - ss_cold, ff_hot
   * - ``ota_boost_room``
     - at least 0.1 V
     - 0.122 V
     - ss_cold
   * - ``ota_boost_pm_low``, ``ota_boost_pm_high``
     - at least 45 deg
     - 57.0 deg, 55.8 deg
     - ff_cold
   * - ``ota_gm_predict``
     - at most 1%
     - 0.22%
     - tt
   * - ``ota_gm_sigma``
     - at most 0.5%
     - 0.40%
     - tt, 30 samples
   * - ``ota_cm_pm_low``, ``ota_cm_pm_high``
     - at least 60 deg
     - 64.5 deg, 63.3 deg
     - ff_hot, ff_cold
   * - ``ota_cm_offset``
     - at most 5 mV in every sample
     - 2.48 mV
     - tt, 30 samples
   * - ``ota_cm_offset_corners``
     - at most 5 mV
     - 0.21 mV
     - ss_hot
   * - ``ota_start_cm``
     - at most 5 mV
     - 0.17 mV
     - ss_hot
   * - ``ota_start_settle``
     - at most 2 mV
     - 1.07 mV
     - ss_hot
   * - ``ota_compression`` (stretch)
     - at least 40 mV
     - 52.7 mV
     - ff_cold

The OTA is clean in DRC (the kit's KLayout deck and Magic's full rules), LVS (58 devices and 10 ports match) and extraction (1538 fF of wiring, 28658 um2) in the same run, and so is the MIM unit cell ``capunit``. The stages of that run took 0.2 s (netlists), 3.2 s (layout), 224 s (own tests) and 55 s (sign-off) on an 8-core machine.
