* OTA output offset bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ota_bias.sp
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* Supply and bias
vsup vdd 0 dc {vdd}
xbias vdd 0 ibias_pin vcm vrefn vrefp code ota_bias_cell
vcode code 0 dc 17
vib ibias_pin ibias dc 0

* Each output tied to the opposite input, integrator load
xdut vdd 0 outn outp outp outn vcm ibias vrefn vrefp ota
cloadp outp 0 1p
cloadn outn 0 1p
cnode outp outn 10p

.control
set wr_vecnames
set wr_singlescale
* Keep only what is written out
save v(outp) v(outn) v(vcm)

* Find the operating point at the nominal code 17
op
wrdata nominal.txt v(outp) v(outn) v(vcm)

* Step to the lowest code
alter vcode dc = 0
op
wrdata low.txt v(outp) v(outn) v(vcm)

* Step to the highest code
alter vcode dc = 31
op
wrdata high.txt v(outp) v(outn) v(vcm)
.endc

.end
