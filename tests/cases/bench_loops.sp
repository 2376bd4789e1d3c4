* Loop stand-in for the OTA

* Each loop is a ring of its own. The driving net has rdrive to ground and a return transconductance
* of gd times v(ibias). Each of the n gates on it has cg and pushes gm times its voltage into a ring
* node with ring_r and ring_c to ground, through its source (loop_fet) or its drain (loop_fet_drain).
* The loop gain is gd v(ibias) n gm ring_r rdrive / ((1 + s ring_r ring_c)(1 + s rdrive cg total)),
* where the total counts every gate on the driving net.

.param ring_r=1meg ring_c=10p rdrive=100k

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

* Common-mode ring through both pfet sources
rcm cmfb vss {rdrive}
bcm cmfb vss i = {cm_gd} * v(ibias) * v(cmo)
xm4a cmo cmfb ya vss loop_fet_drain
xm4b yb cmfb cmo vss loop_fet
xmcd cmfb cmfb vdd vdd loop_fet
rcmo cmo vss {ring_r}
ccmo cmo vss {ring_c}

* Booster rings, one through each cascode
rgna gna vss {rdrive}
bgna gna vss i = {gna_gd} * v(ibias) * v(xa)
xm2a outn gna xa vss loop_fet
rxa xa vss {ring_r}
cxa xa vss {ring_c}

rgnb gnb vss {rdrive}
bgnb gnb vss i = {gnb_gd} * v(ibias) * v(xb)
xm2b xb gnb outp vss loop_fet_drain
rxb xb vss {ring_r}
cxb xb vss {ring_c}

rgpa gpa vss {rdrive}
bgpa gpa vss i = {gpa_gd} * v(ibias) * v(ya)
xm3a outn gpa ya vss loop_fet
rya ya vss {ring_r}
cya ya vss {ring_c}

rgpb gpb vss {rdrive}
bgpb gpb vss i = {gpb_gd} * v(ibias) * v(yb)
xm3b outp gpb yb vss loop_fet
ryb yb vss {ring_r}
cyb yb vss {ring_c}

.ends
