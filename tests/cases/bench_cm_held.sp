* OTA common-mode loop by Blackman's impedances

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../benches/ota_bias.sp
.include ../../build/netlist/ota.spice

.param vdd=1.2

* Supply and bias
vsup vdd 0 dc {vdd}
xbias vdd 0 ibias_pin vcm vrefn vrefp ota_bias
vib ibias_pin ibias dc 0

* Integrator load, inputs at vcm, a current into cmfb
* The hold capacitors are raised to 1 F to hold the outputs, which cuts the loop's return path.
xdut vdd 0 vcm vcm outp outn vcm ibias vrefn vrefp ota
cloadp outp 0 1p
cloadn outn 0 1p
cnode outp outn 10p
choldp outp 0 1e-18
choldn outn 0 1e-18
iinj 0 xdut.cmfb dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale

* Read the nominal bias current
op
let ibnom = i(vib)
set ibnom = "$&ibnom"

* Run at the lowest bias, with the loop closed and then with the outputs held
let ibias = 0.8*$ibnom
alterparam ota_bias ib = $&ibias
reset
ac dec 50 10k 3g
wrdata low_cm_free.txt v(xdut.cmfb)
alter @choldp[capacitance] = 1
alter @choldn[capacitance] = 1
ac dec 50 10k 3g
wrdata low_cm_held.txt v(xdut.cmfb)
alter @choldp[capacitance] = 1e-18
alter @choldn[capacitance] = 1e-18

* Run at the highest bias, with the loop closed and then with the outputs held
let ibias = 1.22*$ibnom
alterparam ota_bias ib = $&ibias
reset
ac dec 50 10k 3g
wrdata high_cm_free.txt v(xdut.cmfb)
alter @choldp[capacitance] = 1
alter @choldn[capacitance] = 1
ac dec 50 10k 3g
wrdata high_cm_held.txt v(xdut.cmfb)
.endc

.end
