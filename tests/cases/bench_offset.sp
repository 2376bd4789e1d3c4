* Behavioural OTA stand-in with set offsets

.subckt ota vdd vss inp inn outp outn vcm ibias vrefn vrefp

* Bias pin load
rbias ibias vss 100k

* Common-mode offset at 0.8, 1 and 1.22 times the nominal bias
bset cmset vss v = v(vcm) + pwl(v(ibias) / {bias_nominal}, 0.8, {cm_low}, 1, {cm_nominal}, 1.22, {cm_high})

* Transconductance with an input offset
bop vss outp i = {gm0} * (v(inp) - v(inn) + {input_offset})
bon outn vss i = {gm0} * (v(inp) - v(inn) + {input_offset})

* Output resistance to the common-mode level
rsetp outp cmset {rout}
rsetn outn cmset {rout}

.ends
