* Behavioural bias cell stand-in

* Every output sources bias_nominal_ua * bias_low * bias_span^(code/31) uA times the reference mix
* bias_phi i(iptat)/25 uA + (1 - bias_phi) i(iconst)/50 uA, with the code read from the bits as
* fractions of vdd. vcm, vrefn and vrefp are fixed levels.
.subckt bias vdd vss iptat iconst c4 c3 c2 c1 c0 vcm vrefn vrefp o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16

* Reference inputs
vptat iptat vss dc 0
vconst iconst vss dc 0

* Code and the output current in uA as a voltage on iset
* The supply is floored at 1 mV so that the start of a supply ramp reads code 0.
bcode code vss v = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / max(v(vdd, vss), 1e-3)
bset iset vss v = {bias_nominal_ua*bias_low} * pow({bias_span}, v(code)/31)
+ * ({bias_phi}*i(vptat)/25e-6 + (1-{bias_phi})*i(vconst)/50e-6)

* References
vvcm vcm vss dc 0.6
vvrefn vrefn vss dc 0.44
vvrefp vdd vrefp dc 0.30

* Outputs
g1 vdd o1 iset vss 1u
g2 vdd o2 iset vss 1u
g3 vdd o3 iset vss 1u
g4 vdd o4 iset vss 1u
g5 vdd o5 iset vss 1u
g6 vdd o6 iset vss 1u
g7 vdd o7 iset vss 1u
g8 vdd o8 iset vss 1u
g9 vdd o9 iset vss 1u
g10 vdd o10 iset vss 1u
g11 vdd o11 iset vss 1u
g12 vdd o12 iset vss 1u
g13 vdd o13 iset vss 1u
g14 vdd o14 iset vss 1u
g15 vdd o15 iset vss 1u
g16 vdd o16 iset vss 1u

.ends
