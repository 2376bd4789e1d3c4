* OTA integrator phase check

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

* Differential input about vcm
vid vid 0 dc 0 ac 1
eip inp vcm vid 0 0.5
ein inn vcm vid 0 -0.5

* Integrator on 10 pF across the outputs
xdut vdd 0 inp inn outp outn vcm ibias vrefn vrefp ota
cnode outp outn 10p

.control
set wr_vecnames
set wr_singlescale

* Run at code 0
alter vcode dc = 0
ac lin 1 600k 600k
wrdata low_integrator.txt v(inp) v(inn) v(outp) v(outn)

* Run at code 31
alter vcode dc = 31
ac lin 1 600k 600k
wrdata high_integrator.txt v(inp) v(inn) v(outp) v(outn)
.endc

.end
