* Behavioural OTA stand-in with set offsets

.subckt ota vdd vss inp inn outp outn vcm ibias vrefn vrefp

* Bias pin load
rbias ibias vss 100k

* Common-mode offset at the bias currents of codes 0, 17 and 31, as ratios to the nominal current
bset cmset vss v = v(vcm) + pwl(v(ibias) / {bias_nominal}, {ratio_low}, {cm_low}, {ratio_nominal}, {cm_nominal}, {ratio_high}, {cm_high})

* Transconductance with an input offset
bop vss outp i = {gm0} * (v(inp) - v(inn) + {input_offset})
bon outn vss i = {gm0} * (v(inp) - v(inn) + {input_offset})

* Output resistance to the common-mode level
rsetp outp cmset {rout}
rsetn outn cmset {rout}

.ends
