* OTA start-up bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ota_bias.sp
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* Supply ramp over 10 us
* The DC value serves the operating point that the end of the ramp is compared with.
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vdd 0 ibias vcm vrefn vrefp code ota_bias_cell
vcode code 0 dc 17

* Integrator load, inputs at vcm
xdut vdd 0 vcm vcm outp outn vcm ibias vrefn vrefp ota
cloadp outp 0 1p
cloadn outn 0 1p
cnode outp outn 10p

.control
set wr_vecnames
set wr_singlescale
* Keep only what is written out
save v(outp) v(outn) v(vcm) v(xdut.xa) v(xdut.xb) v(xdut.ya) v(xdut.yb) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb) v(xdut.cmfb)

* Find the operating point at full supply
op
wrdata start_op.txt v(outp) v(outn) v(vcm) v(xdut.xa) v(xdut.xb) v(xdut.ya) v(xdut.yb) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb) v(xdut.cmfb)

* Ramp the supply from zero
tran 20n 30u
wrdata start_tran.txt v(outp) v(outn) v(vcm) v(xdut.xa) v(xdut.xb) v(xdut.ya) v(xdut.yb) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb) v(xdut.cmfb)
.endc

.end
