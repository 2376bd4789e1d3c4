* OTA small-signal bench

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ota_bias.sp
.include ../build/netlist/bias.spice
.include ../build/netlist/ota.spice

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* Supply
vsup vdd 0 dc {vdd}

* Transconductance and output admittance, outputs held at vcm
xbias vdd 0 ibias_pin vcm vrefn vrefp code ota_bias_cell
vcode code 0 dc 17
vib ibias_pin ibias dc 0
vid vid 0 dc 0 ac 1
eip inp vcm vid 0 0.5
ein inn vcm vid 0 -0.5
eop outp_hold 0 vcm 0 1
eon outn_hold 0 vcm 0 1
vop outp outp_hold dc 0 ac 0
von outn outn_hold dc 0 ac 0
xdut vdd 0 inp inn outp outn vcm ibias vrefn vrefp ota

.control
set wr_vecnames
set wr_singlescale
* Keep only what is written out
save v(vdd) i(vib) v(inp) v(inn) v(outp) v(outn) i(vop) i(von) v(xdut.tail) v(xdut.xa) v(xdut.xb) v(xdut.ya) v(xdut.yb)
+ v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb) v(xdut.nsa) v(xdut.nsb) v(xdut.boa) v(xdut.bob) v(xdut.psa) v(xdut.psb)

* Set the lowest code
alter vcode dc = 0
op
wrdata low_op.txt v(vdd) i(vib) v(xdut.tail) v(xdut.xa) v(xdut.xb) v(xdut.ya) v(xdut.yb) v(xdut.gna) v(xdut.gnb) v(xdut.nsa) v(xdut.nsb) v(xdut.boa) v(xdut.bob) v(xdut.psa) v(xdut.psb)

* Drive the inputs
alter @vid[acmag] = 1
alter @vop[acmag] = 0
alter @von[acmag] = 0
ac lin 1 1 1
wrdata low_gm_1.txt v(inp) v(inn) i(vop) i(von)
ac lin 1 600k 600k
wrdata low_gm_600k.txt v(inp) v(inn) i(vop) i(von)

* Drive the outputs
alter @vid[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = -0.5
ac lin 1 1 1
wrdata low_yout_1.txt v(outp) v(outn) i(vop) i(von) v(xdut.xa) v(xdut.xb) v(xdut.gna) v(xdut.gnb) v(xdut.ya) v(xdut.yb) v(xdut.gpa) v(xdut.gpb)
ac lin 1 600k 600k
wrdata low_yout_600k.txt v(outp) v(outn) i(vop) i(von)

* Set the highest code
alter vcode dc = 31
op
wrdata high_op.txt v(vdd) i(vib) v(xdut.tail) v(xdut.xa) v(xdut.xb) v(xdut.ya) v(xdut.yb) v(xdut.gna) v(xdut.gnb) v(xdut.nsa) v(xdut.nsb) v(xdut.boa) v(xdut.bob) v(xdut.psa) v(xdut.psb)

* Drive the inputs
alter @vid[acmag] = 1
alter @vop[acmag] = 0
alter @von[acmag] = 0
ac lin 1 1 1
wrdata high_gm_1.txt v(inp) v(inn) i(vop) i(von)
ac lin 1 600k 600k
wrdata high_gm_600k.txt v(inp) v(inn) i(vop) i(von)

* Drive the outputs
alter @vid[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = -0.5
ac lin 1 1 1
wrdata high_yout_1.txt v(outp) v(outn) i(vop) i(von) v(xdut.xa) v(xdut.xb) v(xdut.gna) v(xdut.gnb) v(xdut.ya) v(xdut.yb) v(xdut.gpa) v(xdut.gpb)
ac lin 1 600k 600k
wrdata high_yout_600k.txt v(outp) v(outn) i(vop) i(von)
.endc

.end
