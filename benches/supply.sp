* Filter supply current at code 15

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/chanfilt.spice

.param vdd=1.2
.param iptat_ua=25.0 iconst_ua=50.0

* Supply; the reference currents come from the receiver's bias block, not from this supply
vsup vdd 0 dc {vdd}
bip 0 iptat i = {iptat_ua*1e-6*(temper+273.15)/300.15}
iic 0 iconst dc {iconst_ua*1e-6}

* Code 15 at CMOS levels
ec4 code[4] 0 vdd 0 0
ec3 code[3] 0 vdd 0 1
ec2 code[2] 0 vdd 0 1
ec1 code[1] 0 vdd 0 1
ec0 code[0] 0 vdd 0 1

* Inputs on vcm, 1 pF on each output
eip inp 0 vcm 0 1
ein inn 0 vcm 0 1
cop outp 0 1p
con outn 0 1p

xdut vdd 0 inp inn outp outn vcm iptat iconst code[4] code[3] code[2] code[1] code[0] chanfilt

.control
op
let idd_ma = -i(vsup) * 1e3
let vcm_v = v(vcm)
let out_cm_v = (v(outp) + v(outn)) / 2
print idd_ma vcm_v out_cm_v
.endc

.end
