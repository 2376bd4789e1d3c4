* Filter stand-in for the common-mode loop bench

* The OTA is the loop stand-in with its common-mode ring closed through the outputs. Each unit pushes
* gm times the voltage on its moved gates into both outputs (through ya and yb) and pulls cm_gd v(ibias)
* times the output common mode, sensed through 1 kOhm and sense_c, out of cmfb, which has rdrive to
* ground and three gates of cg. A node with N units, 1 MOhm per unit from each side to vcm and C from
* each side to ground has the loop gain
* cm_gd v(ibias) gm 1meg rdrive / ((1 + s 1meg C / N)(1 + s rdrive 3 cg)(1 + s 1k sense_c)).
* Node n1 holds one unit and node_c per side, the output two units and out_c per side, to which the
* bench adds its own load.

.param rdrive=100k

.subckt loop_fet d g s b gm=10u cg=1p
cgate g b {cg}
gdrive b s g b {gm}
.ends

.subckt loop_fet_drain d g s b gm=10u cg=1p
cgate g b {cg}
gdrive b d g b {gm}
.ends

.subckt ota vdd vss inp inn outp outn vcm ibias vrefn vrefp

* Bias pin load and output paths
rbias ibias vss 100k
routp outp vcm 1meg
routn outn vcm 1meg

* Common-mode ring through the outputs
bsense cmr vss v = (v(outp) + v(outn)) / 2 - v(vcm)
rsense cmr cms 1k
csense cms vss {sense_c}
rcm cmfb vss {rdrive}
bcm cmfb vss i = {cm_gd} * v(ibias) * v(cms)
xm4a ya cmfb vss vss loop_fet_drain
xm4b yb cmfb vss vss loop_fet_drain
xmcd cmfb cmfb vdd vdd loop_fet
vya ya outp dc 0
vyb yb outn dc 0
.ends

.subckt ladder vdd vss inp inn outp outn vcm vrefn vrefp ibias_a ibias_b ibias_c
xga vdd vss inp inn n1p n1n vcm ibias_a vrefn vrefp ota
xgb vdd vss inp inn outp outn vcm ibias_b vrefn vrefp ota
xgc vdd vss inp inn outn outp vcm ibias_c vrefn vrefp ota
cn1p n1p vss {node_c}
cn1n n1n vss {node_c}
cn1 n1p n1n 10p
cop outp vss {out_c}
con outn vss {out_c}
.ends

.subckt chanfilt vdd vss inp inn outp outn vcm iptat iconst code[4] code[3] code[2] code[1] code[0]
xladder vdd vss inp inn outp outn vcm vrefn vrefp o1 o2 o3 ladder
xbias vdd vss iptat iconst code[4] code[3] code[2] code[1] code[0] vcm vrefn vrefp o1 o2 o3 o4 o5 o6 o7 o8 o9
+ o10 o11 o12 o13 o14 o15 o16 bias

* Load the bias outputs that no unit takes
r4 o4 vss 100k
r5 o5 vss 100k
r6 o6 vss 100k
r7 o7 vss 100k
r8 o8 vss 100k
r9 o9 vss 100k
r10 o10 vss 100k
r11 o11 vss 100k
r12 o12 vss 100k
r13 o13 vss 100k
r14 o14 vss 100k
r15 o15 vss 100k
r16 o16 vss 100k
.ends
