* Stand-in filter for the start-up deck

* vcm is half the supply behind 100 kOhm with 1 pF on the pin, so the 0.1 pC kick lifts it by 100 mV for
* about 100 ns. Every node's common mode follows vcm with a 50 ns lag, and the differential signal is one
* pole at 0.5 MHz at code 0 and 1 MHz at code 31 (200 kHz gain 0.928477 and 0.980581). The code is the
* sum of the pins over the supply, floored at 0.1 V so that it stays defined while the supply ramps.
.subckt chanfilt vdd vss inp inn outp outn vcm iptat iconst code[4] code[3] code[2] code[1] code[0]
rdd vdd vss 10k
rpt iptat vss 1k
rco iconst vss 1k
bref ref vss v = v(vdd, vss) / 2
rvcm ref vcm 100k
cvcm vcm vss 1p
xladder vdd vss inp inn outp outn vcm code[4] code[3] code[2] code[1] code[0] ladder
.ends

.subckt ladder vdd vss inp inn outp outn vcm b4 b3 b2 b1 b0
bcode code vss v = (16 * v(b4) + 8 * v(b3) + 4 * v(b2) + 2 * v(b1) + v(b0)) / max(v(vdd, vss), 0.1)
bpole vss d i = 2 * pi * (0.5e6 + 0.5e6 * v(code) / 31) * 1e-12 * (v(inp, inn) - v(d))
cpole d vss 1p
rleak d vss 1e12

* Common mode of each node
bcm1 vss cm1 i = 20e-6 * (v(vcm) - v(cm1))
ccm1 cm1 vss 1p
bcm2 vss cm2 i = 20e-6 * (v(vcm) - v(cm2))
ccm2 cm2 vss 1p
bcm3 vss cm3 i = 20e-6 * (v(vcm) - v(cm3))
ccm3 cm3 vss 1p
bcm4 vss cm4 i = 20e-6 * (v(vcm) - v(cm4))
ccm4 cm4 vss 1p
bcm5 vss cm5 i = 20e-6 * (v(vcm) - v(cm5))
ccm5 cm5 vss 1p
bcm6 vss cm6 i = 20e-6 * (v(vcm) - v(cm6))
ccm6 cm6 vss 1p
bcmo vss cmo i = 20e-6 * (v(vcm) - v(cmo))
ccmo cmo vss 1p

* Both sides of each node
b1p n1p vss v = v(cm1) + v(d) / 2
b1n n1n vss v = v(cm1) - v(d) / 2
b2p n2p vss v = v(cm2) + v(d) / 2
b2n n2n vss v = v(cm2) - v(d) / 2
b3p n3p vss v = v(cm3) + v(d) / 2
b3n n3n vss v = v(cm3) - v(d) / 2
b4p n4p vss v = v(cm4) + v(d) / 2
b4n n4n vss v = v(cm4) - v(d) / 2
b5p n5p vss v = v(cm5) + v(d) / 2
b5n n5n vss v = v(cm5) - v(d) / 2
b6p n6p vss v = v(cm6) + v(d) / 2
b6n n6n vss v = v(cm6) - v(d) / 2
bop outp vss v = v(cmo) + v(d) / 2
bon outn vss v = v(cmo) - v(d) / 2
.ends
