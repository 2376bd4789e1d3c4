* OTA common-mode loop by Blackman's impedances

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../benches/ota_bias.sp
.include ../../build/netlist/bias.spice
.include ../../build/netlist/ota.spice

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* Supply and bias
vsup vdd 0 dc {vdd}
xbias vdd 0 ibias_pin vcm vrefn vrefp code ota_bias_cell
vcode code 0 dc 17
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

* Run at code 0, with the loop closed and then with the outputs held
alter vcode dc = 0
ac dec 50 100 3g
wrdata low_cm_free.txt v(xdut.cmfb)
alter @choldp[capacitance] = 1
alter @choldn[capacitance] = 1
ac dec 50 100 3g
wrdata low_cm_held.txt v(xdut.cmfb)
alter @choldp[capacitance] = 1e-18
alter @choldn[capacitance] = 1e-18

* Run at code 31, with the loop closed and then with the outputs held
alter vcode dc = 31
ac dec 50 100 3g
wrdata high_cm_free.txt v(xdut.cmfb)
alter @choldp[capacitance] = 1
alter @choldn[capacitance] = 1
ac dec 50 100 3g
wrdata high_cm_held.txt v(xdut.cmfb)
.endc

.end
