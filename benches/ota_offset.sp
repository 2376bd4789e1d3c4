* OTA output offset bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ota_bias.sp
.include ../build/netlist/ota.spice

.param vdd=1.2

* Supply and bias
vsup vdd 0 dc {vdd}
xbias vdd 0 ibias_pin vcm vrefn vrefp ota_bias
vib ibias_pin ibias dc 0

* Each output tied to the opposite input, integrator load
xdut vdd 0 outn outp outp outn vcm ibias vrefn vrefp ota
cloadp outp 0 1p
cloadn outn 0 1p
cnode outp outn 10p

.control
set wr_vecnames
set wr_singlescale

* Find the operating point at the nominal bias
op
wrdata nominal.txt v(outp) v(outn) v(vcm)
let ibnom = i(vib)
set ibnom = "$&ibnom"

* Step to the lowest bias
* Each bias step is written out because ngspice fails to re-parse the circuit after reset inside a foreach loop.
let ibias = 0.8*$ibnom
alterparam ota_bias ib = $&ibias
reset
op
wrdata low.txt v(outp) v(outn) v(vcm)

* Step to the highest bias
let ibias = 1.22*$ibnom
alterparam ota_bias ib = $&ibias
reset
op
wrdata high.txt v(outp) v(outn) v(vcm)
.endc

.end
