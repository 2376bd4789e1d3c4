Bias and DAC cell
=================

The bias cell turns the receiver's two reference currents into one bias current for each of the filter's sixteen OTA units and into the three references every OTA takes. It mixes iptat and iconst in the fixed PTAT fraction the filter study chose, scales the mix with a 31-step thermometer DAC from code[4:0], and copies the result through a pfet distribution mirror, one output per OTA unit. ``tclsh bin/bbs size --cell bias`` sizes it from the device tables, and ``bbs netlist --cell bias`` writes ``xschem/bias.sch`` and its symbol from the sized table. The filter's top cell, ``chanfilt``, holds the ladder and the bias cell and carries the block's ports (``xschem/chanfilt.sch``). No element of either cell is ideal.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 V to 1.26 V
   * - iptat
     - input
     - 25 uA PTAT unit current into the pin, into a diode of 17 fingers
   * - iconst
     - input
     - 50 uA constant current into the pin, into a diode of 49 fingers
   * - code[4:0]
     - input
     - tuning code at CMOS levels, 0 narrowest, 31 widest
   * - ibias_NAME
     - output
     - one OTA unit's bias current out of the pin, one for each unit of the gm-C map (gin1 to grl)
   * - vcm
     - output
     - common-mode level, a replica of the input pair on the tail level
   * - vrefn
     - output
     - nfet cascode source reference of the OTA's native booster
   * - vrefp
     - output
     - pfet cascode source reference of the OTA's pfet booster

Design
------

The chain from the pins to the OTA units has four mirrors, and each is drawn so that both of its sides stand at nearly the same drain voltage, because the corners move the nodes of a 1.14 V stack by several hundred millivolts and a long device still changes its current by about 0.1 per volt of VDS.

1. Reference mix. iptat and iconst flow into nfet diodes (MRP, MRC) whose drains stand under native cascodes (MCP, MCC) with their gates on the mix node. Their outputs (MXP, 3 of 17 fingers, and MXC, 1 of 49) stand under a native diode (MCX) at the same current density and sum into the pfet diode MMX. The finger ratios give 5.43 uA at the nominal references with a PTAT fraction of 0.812 against the 0.814 the filter study chose (the nearest ratio of at most 60 fingers within 1%).
2. DAC reference. MMO copies the mix into the DAC's reference diode MDN. MDN stands under a native cascode (MCN) whose gate is on the DAC's common drain, which lowers MDN's drain at the slow corners where that drain is low, and the DAC's common drain stands under a native cascode (MCD) on the reference gate, which holds it near the gate voltage at the fast corners.
3. Thermometer DAC. The offset MD0 (60 fingers of 4 um by 20 um) carries four OTA units' worth of current at code 0, and cell k (MD1 to MD31) adds 1.5^(1/31) - 1 of the code below it, so every code step is the same ratio and changes exactly one cell. The cells are single devices of one length, graded in width from 3.24 um to 4.61 um inside the model's 3 um to 5 um W bin. Because a narrow device carries less current per micron, each width is solved from the tables at tt with the current density blended in 1/W between the 4 um and 5 um finger tables. Each cell and the offset sit behind an nfet switch into the common drain, the offset's switch always on and as wide as the cells' together, so that they share one drain voltage.
4. Distribution. The DAC's current flows into the pfet diode MDP, and each OTA unit's output (MO_NAME) is a copy of one quarter of it, 16 fingers of 5 um by 8 um. The reference branches take their currents from the same mirror in quarters of a unit.

The decoder from code[4:0] to the 31 lines is static CMOS of unit transistors (nfet 0.42 um and pfet 0.84 um wide, both 0.5 um long, which keeps the leakage of an off switch far below a cell). With the code split into a group R (code[4:2]) and a step C (code[1:0]), line 4r + c is high when R >= r + 1, or R >= r and C >= c. Lines 4, 8, ..., 28 are the group lines themselves (line 16 is code[4]), and the other 24 take one gate and an inverter each. The sizing step checks every line at all 32 codes before it writes the table.

References
~~~~~~~~~~

The OTA's tail drop, its pair VDS and its pfet source VSD need three levels that hold over the corners. ``tclsh study/bias/ota_window.tcl`` runs the OTA from the bench stand-in references over a grid of tail drop (0.10 V to 0.175 V), vrefn above the tail (0.26 V to 0.32 V) and vrefp drop (0.30 V and 0.34 V), at both code ends of every corner, and reads the operating-point rows and the DC gain (run w1, 320 points, about 25 minutes on two cores). The pair VDS row fails wherever vrefn stands 0.26 V above the tail, and at ss_cold also at 0.28 V on a tail of 0.175 V. The booster's room at ss_cold fails once vrefn reaches about 0.47 V. The DC gain at ff_hot falls under 70 dB only at 0.32 V above a tail of 0.10 V. Both vrefp drops hold every row. So vrefn must stand 0.28 V to 0.31 V above the tail, the tail must stay under about 0.16 V, and the vrefp drop can sit anywhere from just over 0.30 V to 0.34 V. The levels are made from differences of gate voltages, each branch fed from the distribution.

.. list-table::
   :header-rows: 1

   * - Level
     - Circuit
     - Why
   * - tail (internal)
     - the lvt diode MA in strong inversion less the wide lvt follower MB in weak inversion, on a sink of three units
     - the PTAT part of the difference is offset by MA's falling threshold, so the level stays within 0.12 V to 0.16 V, where the tail device of the OTA is saturated and the stack closes at ss_cold
   * - vcm
     - the pair replica MV (16 fingers of the pair device at one unit's current) on the tail level
     - the OTA's input common mode is its tail drop plus its pair VGS at the pair's current density
   * - vrefn
     - the wide lvt diode ML on the tail level, followed down by the native MN
     - the difference of an lvt and a native gate voltage at low densities is near 0.3 V and moves by only about 0.035 V over the corners, so the pair VDS holds without depending on the tail level
   * - vrefp
     - the lvt diode MQ from vdd against the native diode MR, both at low density
     - the same difference, taken below vdd, gives a drop of 0.33 V to 0.35 V, which keeps the pfet source row of 0.30 V with room at every corner

Sizing
------

``tclsh bin/bbs size --cell bias`` reads ``spec/bias_targets.tsv``, the DAC parameters of ``spec/dac.tsv``, the corners of the locked limits and the OTA units of the gm-C map (``build/map/ladder.tsv``), and writes ``build/size/bias.tsv`` with the choices and their table figures as comments. It takes about 11 s once the tables are built. The choices are:

- the fewest offset fingers, a multiple of four, that put the smallest cell in the W bin, with every cell's current sigma at every corner under the limit of the targets (gm/ID of the DAC device times 5.0 mV um over the root of its area);
- the cell widths, solved at tt as above;
- the mix ratios, the fewest diode fingers whose output is within 1% of the wanted share;
- the shortest distribution length and the fewest fingers per unit that hold the output sigma (gm/ID of the output times 10.8 mV um over the root of its area) under 0.6% at every corner and both code ends and leave at least 0.33 V on the DAC's common drain at the slowest corner and code 31;
- the finger counts of MA, MN and MR that centre the tail, vrefn - tail and vdd - vrefp on their targets over the corners and code ends.

The figures of the table written on commit 88445b9 (run b0, ``tclsh bin/bbs size --cell bias``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Current range
     - gm range
     - Largest gm step
     - Worst cell sigma
   * - tt
     - 1.4999
     - 1.4677
     - 1.254%
     - 0.87%
   * - ss_cold
     - 1.4990
     - 1.4630
     - 1.243%
     - 1.08%
   * - ss_hot
     - 1.4999
     - 1.4640
     - 1.251%
     - 0.74%
   * - ff_cold
     - 1.4999
     - 1.4624
     - 1.237%
     - 1.06%
   * - ff_hot
     - 1.5005
     - 1.4628
     - 1.253%
     - 0.73%

The cell sigma is largest at the cold corners, where the cells sit deeper in weak inversion. The filter study holds both DAC rows over 30 samples up to 1.24% with the offset exact, and the offset has 70 times a cell's gate area, so the limit in the targets is 1.15%. The distribution's worst output sigma is 0.57% (ss_cold, code 0), under half of the 1.25% the filter study allows.

The cell holds 345 devices with 28,700 um2 of gate, of which 14,700 um2 are the distribution mirror and 9,000 um2 the DAC.

Measured on the schematic
-------------------------

``signoff sim signoff/study.toml bias_refs --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` runs ``benches/bias_refs.sp``: the cell with every output into a copy of the OTA's bias diode, at codes 0 and 31 (run b1, 8 s for the five corners). The ideal current is the DAC of ``spec/dac.tsv`` times the reference mix at the corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit current, code 0 / 31 (uA)
     - Against the ideal at code 0
     - Tail (V)
     - vcm (V)
     - vrefn - tail (V)
     - vdd - vrefp (V)
     - DAC drain (V)
   * - tt
     - 5.425 / 8.123
     - -0.27%
     - 0.133 / 0.139
     - 0.590 / 0.613
     - 0.307 / 0.303
     - 0.346 / 0.343
     - 0.591 / 0.550
   * - ss_cold
     - 4.432 / 6.639
     - -0.87%
     - 0.126 / 0.131
     - 0.647 / 0.666
     - 0.300 / 0.296
     - 0.331 / 0.328
     - 0.377 / 0.345
   * - ss_hot
     - 6.078 / 9.098
     - -0.64%
     - 0.152 / 0.159
     - 0.596 / 0.623
     - 0.291 / 0.286
     - 0.337 / 0.334
     - 0.533 / 0.487
   * - ff_cold
     - 4.719 / 7.063
     - -0.16%
     - 0.116 / 0.121
     - 0.588 / 0.607
     - 0.322 / 0.318
     - 0.354 / 0.351
     - 0.648 / 0.613
   * - ff_hot
     - 6.587 / 9.853
     - +1.73%
     - 0.144 / 0.151
     - 0.539 / 0.566
     - 0.315 / 0.310
     - 0.354 / 0.354
     - 0.799 / 0.748

The tables predict the references within 5 mV of ngspice at tt (``tests/bias.test``, case bias-references-ngspice: tail 0.129 V against 0.133 V, vrefn - tail 0.307 V against 0.307 V, vrefp drop 0.344 V against 0.346 V).

The unit current differs from the ideal DAC and mix by -0.9% (ss_cold) to +1.7% (ff_hot). Every mirror of the chain adds to it. At ff_hot the two pfet diodes (MMX and MDP) stand at a VSG near 0.46 V while their outputs stand near 0.8 V, which alone gives +1.2%. At ss_cold the DAC's common drain is left with 0.35 V under the distribution's diode, below the reference gate at 0.57 V, and the native cascodes hold the reference diode's drain only near it. The native devices bring the spread down from about 10% (a first draft without them) to 2.6%, which costs about two codes of the tuning range that the filter study did not hold in reserve (see Unmet and open).

DAC
---

The dac bench (``benches/dac.sp``) measures the DAC as the filter sees it: one OTA unit on the cell's output ibias_gin1, with its vcm, vrefn and vrefp from the cell, its inputs driven about vcm and its outputs held at vcm through ammeters, and the other 15 outputs into copies of the OTA's bias diode. The control loop sets each code in turn and reads the OTA's gm at 1 kHz and the unit current from the same operating point. The post script (``benches/dac_post.tcl``) takes the curve of gm over the 32 codes and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``gm_step_max_pct``, ``gm_step_at``
     - the largest rise of gm from one code to the next over all 31 steps, and its lower code
   * - ``gm_range``
     - gm at code 31 over gm at code 0
   * - ``monotonic``
     - 1 when gm rises at every step
   * - ``gm_code0_us``, ``gm_code31_us``, ``unit_code0_ua``, ``unit_code31_ua``
     - gm and the unit current at the code ends
   * - ``unit_err_code0_pct``, ``unit_err_code31_pct``
     - the unit current against the ideal DAC and mix of ``spec/dac.tsv`` at the corner's temperature and references

The rows ``dac_gm_step_corners``, ``dac_gm_range`` and ``dac_monotonic_corners`` judge every corner without mismatch, and ``dac_gm_step`` and ``dac_monotonic`` judge 30 samples at tt and 30 at ff_hot, the corner whose run without mismatch has the largest step. Each sample draws the mismatch of the bias cell and of the OTA together. Run d4 is ``signoff sim signoff/chanfilt.toml dac -j 4 --out build/d4`` on commit 7effb39, with the OTA extracted and the bias cell on its schematic (65 runs, 8 minutes at four runs at a time). Its figures equal those of the sign-off run s1 (Channel filter guide, Runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest gm step (its code)
     - gm range
     - gm at code 0 / 31 (uS)
   * - tt
     - 1.251% (2)
     - 1.4681
     - 31.48 / 46.22
   * - ss_cold
     - 1.245% (29)
     - 1.4637
     - 30.02 / 43.93
   * - ss_hot
     - 1.256% (2)
     - 1.4703
     - 30.48 / 44.82
   * - ff_cold
     - 1.235% (2)
     - 1.4612
     - 31.92 / 46.65
   * - ff_hot
     - 1.260% (0)
     - 1.4675
     - 32.83 / 48.17

Over the 60 samples every step rises, and the largest step is 1.286% (tt, sample 12) against the 1.3% row, while the range stays between 1.464 and 1.471. The step row keeps only 0.014% of margin over the samples, close to what the filter study predicted at the cell sigma of the tables. The unit current of the samples moves by -3.0% to +3.7% against the ideal at code 0, from the mismatch of the mix and of the DAC's reference, which moves every OTA together and which the calibration takes up.

Each code is one operating point, which ngspice solves from nothing in the HSPICE-compatible mode that signoff selects, so the deck goes straight to gmin stepping (``.option noopiter``) and keeps only the five vectors it reads (``save``). It keeps ngspice's default solver. With KLU instead, gmin stepping and source stepping both failed at code 27 of ss_cold in run s2-klu (the whole sign-off on the tree of commit 8906ef0, but with KLU in this deck), and ngspice took the end of a short transient from zero as the operating point. That point read the unit current 8.6% high and gm 0.06% high, which made the step into code 27 1.303%, a failure of the row. The default solver finds the DC solution at every code of every corner and sample (runs d4 and ci2). The post script now fails any run whose log shows that fallback or the failed source stepping before it, as the tune, drift and OTA posts do (``lib/runlog.tcl``, ``tests/runlog.test``).

``tests/dac_bench.test`` checks the measurement on a hand-checked curve at tt and at ss_cold, steps just past and just inside 1.3%, ranges just past and inside 1.45, the largest step at a low and at a high code in both orders, a falling and a flat step, missing, short, garbled and non-positive records, a missing corner parameter, a missing run log and a log with the transient fallback, and runs the deck's own control loop on stand-in cells, where every code must read its ideal current.

Unmet and open
--------------

- The unit current spreads by 2.6% against the ideal DAC over the corners (run b1). The filter study took the bias as exact, so its centring of the code range must be re-run with the cell's own figures. On the filter ff_hot now calibrates at code 0, so the ref_floor row fails (Channel filter guide, run s1).
- The filter drifts by 10.5 kHz to 13.7 kHz with the cell against the 7.4 kHz of the ideal mix (Channel filter guide, Drift bench). The cell's vcm and current follow temperature differently from the ideal, and the PTAT fraction was not chosen again for the cell. Its finger ratio gives 0.812 instead of 0.814.
- The DAC step row keeps 0.014% of margin over the samples (run d4).
- The cell has 28,700 um2 of gate. With its wiring it is larger than the 35,000 um2 the area plan set aside for it, mostly because the distribution mirror is sized for headroom at ss_cold, not for its sigma.
- The cell is not drawn, so its rows are held to its schematic.
