* Behavioural OTA stand-in

.subckt ota vdd vss inp inn outp outn vcm ibias vrefn vrefp

* Bias pin load
rbias ibias vss 100k

* Transconductance with a pole or a zero
gin vss drive inp inn 1
rdrive drive vss 1
cdrive drive vss {pole_tau}
ecopy copy vss inp inn 1
clead copy lead_sense {zero_tau}
vlead lead_sense vss dc 0
hlead lead vss vlead 1
bsum sum vss v = v(drive) + v(lead)
bop vss outp i = {gm0} * (v(sum) - {cubic} * v(sum) * v(sum) * v(sum))
bon outn vss i = {gm0} * (v(sum) - {cubic} * v(sum) * v(sum) * v(sum))

* Differential output conductance
rout outp outn {1 / gout}

* Common-mode loop through cmfb
bsense sense vss v = (v(outp) + v(outn)) / 2 - v(vcm) - {cm_offset}
gdetect vss cmfb sense vss {detector_gm}
rcmfb cmfb cref {cmfb_r}
ccmfb cmfb vss {cmfb_c}
vcref cref vss dc 0.6
gdrivep vss outp cref cmfb {drive_gm}
gdriven vss outn cref cmfb {drive_gm}

* Headroom nets, with a small pick-up from the outputs
vtail tail vss dc 0.15
vxa xa_rest tail dc {pair_vds_a}
vxb xb_rest tail dc {pair_vds_b}
exa xa xa_rest outn vcm 1e-3
exb xb xb_rest outp vcm 1e-3
vya vdd ya_rest dc {source_drop_a}
vyb vdd yb_rest dc {source_drop_b}
eya ya ya_rest outn vcm 1e-2
eyb yb yb_rest outp vcm 1e-2

* Booster outputs, the nfet gates following the supply through an RC
egate gate_supply vss vdd vss 0.75
rgate gate_supply gate_rest 1k
cgate gate_rest vss {gate_tau / 1k}
egna gna gate_rest xa xa_rest {-nboost_a}
egnb gnb gate_rest xb xb_rest {-nboost_b}
vgp gp_rest vss dc 0.5
egpa gpa gp_rest ya ya_rest {-pboost_a}
egpb gpb gp_rest yb yb_rest {-pboost_b}

* Booster pair sources and pfet-side booster outputs
vnsa nsa vss dc {pair_source_n}
vnsb nsb vss dc {pair_source_n}
vpsa psa vss dc {pair_source_p}
vpsb psb vss dc {pair_source_p}
vboa boa psa dc {boa_room}
vbob bob psb dc {bob_room}

.ends
